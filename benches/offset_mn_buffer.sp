mn_pair_buffer input offset: the gate step that balances the drain currents
.param vdd=3.0

* the buffer's 40 uA tail on the NMOS pair, G at 2.15 V (10 nA), drains at the folded cascode's 2.4 V (tt_27)
.param i_tail=40u
.param v_cm=2.15
.param v_drain=2.4

Itail s 0 {i_tail}
Vcm g2 0 {v_cm}
Vstep g1 g2 0
Vdrain1 d1 0 {v_drain}
Vdrain2 d2 0 {v_drain}

Xdut g1 g2 d1 d2 s 0 mn_pair_buffer

.control
set num_threads=1
dc vstep -0.3 0.3 0.0005
let unbalance = i(vdrain1) - i(vdrain2)
meas dc offset when unbalance=0
let offset_mv = 1000*offset
let vos_mv = abs(offset_mv)
print offset_mv vos_mv
.endc
.end
