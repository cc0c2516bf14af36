mn_pair_tia input offset: the gate step that balances the drain currents
.param vdd=3.0

* the TIA's 100 uA tail, inputs at VREF, drains at the PMOS load diode's 1.68 V (tt_27)
.param i_tail=100u
.param v_cm=2.2
.param v_drain=1.68

Itail s 0 {i_tail}
Vcm g2 0 {v_cm}
Vstep g1 g2 0
Vdrain1 d1 0 {v_drain}
Vdrain2 d2 0 {v_drain}

Xdut g1 g2 d1 d2 s 0 mn_pair_tia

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
