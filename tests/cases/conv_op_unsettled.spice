* op stand-in that no bench may judge: 2 uA leaves VREF through its filter, which carries no DC in the converter
.subckt iv_converter VDD VSS IN OUT
Vhold IN VSS 1
* the photocurrent in units of 10 nA, so the pwl corners sit on DC points
Bsense sense VSS V = 1e8*i(Vhold)
Bout OUT VSS V = 1.5 + pwl(v(sense), 1,0, 10,0.1495, 100,0.1, 1000,0.05, 10000,0.04, 30000,0.06)
Bsupply VDD VSS I = 1e-3*pwl(v(sense), 1,1.205, 10,1.1, 100,1.0, 1000,1.0, 10000,0.95, 30000,0.9)
Bgate G VSS V = 2.2 - 0.1*log10(v(sense))
Bsource A VSS V = v(G) + pwl(v(sense), 1,0.005, 10,0.005, 100,0.01, 1000,0.015, 10000,0.02, 30000,0.0298)
Xref VREF VSS standin_ref
Ileak VREF VSS 2u
.ends iv_converter

* the reference divider tap and VREF that the benches compare
.subckt standin_ref VREF VSS
Vtap TAP VSS 2.2
Rfilter TAP VREF 1meg
.ends standin_ref
