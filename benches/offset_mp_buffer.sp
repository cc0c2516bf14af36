mp_pair_buffer input offset: the gate step that balances the drain currents
.param vdd=3.0

* the buffer's 40 uA tail on the PMOS pair, G at 0.75 V (300 uA), drains at the bottom mirror's 0.35 V (tt_27)
.param i_tail=40u
.param v_cm=0.75
.param v_drain=0.35

Vsupply nw 0 {vdd}
Itail nw s {i_tail}
Vcm g2 0 {v_cm}
Vstep g1 g2 0
Vdrain1 d1 0 {v_drain}
Vdrain2 d2 0 {v_drain}

Xdut g1 g2 d1 d2 s nw 0 mp_pair_buffer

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
