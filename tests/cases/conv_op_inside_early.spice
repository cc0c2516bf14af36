* op stand-in: OUT +149.5 mV at 100 nA and +60 mV at 300 uA, IDD 1.205 mA at 10 nA, A-G 29.8 mV at 300 uA
.subckt iv_converter VDD VSS IN OUT
Vhold IN VSS 1
* the photocurrent in units of 10 nA, so the pwl corners sit on DC points
Bsense sense VSS V = 1e8*i(Vhold)
Bout OUT VSS V = 1.5 + pwl(v(sense), 1,0, 10,0.1495, 100,0.1, 1000,0.05, 10000,0.04, 30000,0.06)
Bsupply VDD VSS I = 1e-3*pwl(v(sense), 1,1.205, 10,1.1, 100,1.0, 1000,1.0, 10000,0.95, 30000,0.9)
Bgate G VSS V = 2.2 - 0.1*log10(v(sense))
Bsource A VSS V = v(G) + pwl(v(sense), 1,0.005, 10,0.005, 100,0.01, 1000,0.015, 10000,0.02, 30000,0.0298)
Xref VREF VSS standin_ref
.ends iv_converter

* the reference divider tap and VREF that the benches compare
.subckt standin_ref VREF VSS
Vtap TAP VSS 2.2
Rfilter TAP VREF 1meg
.ends standin_ref
