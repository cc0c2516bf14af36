mn_array_2_2 current ratio at the DC path's operating point
.param vdd=3.0

* 43 uA for each of MN1's two units, and the 1:6 path's 0.215 V step, so that
* every array cell is judged at one bias per unit
.param i_ref=86u
.param drain_step=0.215

* bias
Vsource a 0 0.6
Vwell nw 0 {vdd}
Iref 0 g {i_ref}
Vdiode g d1 0
Eshift d2s step d1 0 1
Vstep step 0 {drain_step}
Vdrain d2s d2 0

Xdut g d1 d2 a nw 0 mn_array_2_2

.control
set num_threads=1
op
let ratio = i(vdrain)/i(vdiode)
let err_pct = 100*abs(ratio/1 - 1)
print ratio err_pct
.endc
.end
