mp_mirror_load current ratio, the output held at its voltage in the converter
.param vdd=3.0

* half the TIA's 100 uA tail on each side; the output side is OUT at VREF
.param i_ref=50u
.param v_out=2.2

Vsupply s 0 {vdd}
Iref ref 0 {i_ref}
Vref d1 ref 0
Vout d2 0 {v_out}

Xdut d1 d2 s s 0 mp_mirror_load

.control
set num_threads=1
op
let ratio = i(vout)/i(vref)
let dev_pct = 100*(ratio/1 - 1)
let err_pct = abs(dev_pct)
print ratio dev_pct err_pct
.endc
.end
