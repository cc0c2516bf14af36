mp_mirror_bias current ratio, the output held at its voltage in the converter
.param vdd=3.0

* VBP's 10 uA gives the buffer's 40 uA tail; tail_p sits at 1.97 V at 300 uA (tt_27)
.param i_ref=10u
.param v_out=1.97

Vsupply s 0 {vdd}
Iref ref 0 {i_ref}
Vref d1 ref 0
Vout d2 0 {v_out}

Xdut d1 d2 s s 0 mp_mirror_bias

.control
set num_threads=1
op
let ratio = i(vout)/i(vref)
let dev_pct = 100*(ratio/4 - 1)
let err_pct = abs(dev_pct)
print ratio dev_pct err_pct
.endc
.end
