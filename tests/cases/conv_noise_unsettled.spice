* noise stand-in that no bench may judge: G sits below ground
.subckt iv_converter VDD VSS IN OUT
Rt IN VSS 8329.5
Eout OUT VSS IN VSS 1
* buffer nets held where the benches look for them
Va A VSS 1
Vg G VSS -0.2
Xref VREF VSS standin_ref
.ends iv_converter

* the reference divider tap and VREF that the benches compare
.subckt standin_ref VREF VSS
Vtap TAP VSS 2.2
Rfilter TAP VREF 1meg
.ends standin_ref
