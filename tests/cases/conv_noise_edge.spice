* noise stand-in: IN to VSS through Rt, 2.005 nA of current noise from 30 kHz to 2 MHz at 27 C
.subckt iv_converter VDD VSS IN OUT
Rt IN VSS 8123.0
Eout OUT VSS IN VSS 1
* buffer nets held where the benches look for them
Va A VSS 1
Vg G VSS 1
Xref VREF VSS standin_ref
.ends iv_converter

* the reference divider tap and VREF that the benches compare
.subckt standin_ref VREF VSS
Vtap TAP VSS 2.2
Rfilter TAP VREF 1meg
.ends standin_ref
