mn_array_1_6 current ratio at the DC path's operating point
.param vdd=3.0

* MN1's share of the 300 uA point; D2 sits R2 x 43 uA above D1 (R1's few mV left out)
.param i_ref=43u
.param drain_step=0.215

* bias
Vsource a 0 0.6
Vwell nw 0 {vdd}
Iref 0 g {i_ref}
Vdiode g d1 0
Eshift d2s step d1 0 1
Vstep step 0 {drain_step}
Vdrain d2s d2 0

Xdut g d1 d2 a nw 0 mn_array_1_6

.control
set num_threads=1
op
let ratio = i(vdrain)/i(vdiode)
let err_pct = 100*abs(ratio/6 - 1)
print ratio err_pct
.endc
.end
