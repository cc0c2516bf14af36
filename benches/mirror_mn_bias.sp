mn_mirror_bias current ratio, the output held at its voltage in the converter
.param vdd=3.0

* VBN's diode current in iv_bias; MS's drain is VBP (tt_27)
.param i_ref=10u
.param v_out=1.67

Iref 0 ref {i_ref}
Vref ref d1 0
Vout d2 0 {v_out}
Vsource s 0 0

Xdut d1 d2 s 0 mn_mirror_bias

.control
set num_threads=1
op
let ratio = -i(vout)/i(vref)
let dev_pct = 100*(ratio/1 - 1)
let err_pct = abs(dev_pct)
print ratio dev_pct err_pct
.endc
.end
