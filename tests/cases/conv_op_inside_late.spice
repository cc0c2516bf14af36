* op stand-in: OUT +60 mV at 100 nA and -149.5 mV at 300 uA, IDD 1.195 mA at 300 uA, A-G 30.2 mV at 300 uA
.subckt iv_converter VDD VSS IN OUT
Vhold IN VSS 1
* the photocurrent in units of 10 nA, so the pwl corners sit on DC points
Bsense sense VSS V = 1e8*i(Vhold)
Bout OUT VSS V = 1.5 + pwl(v(sense), 1,0, 10,0.06, 100,0.02, 1000,-0.03, 10000,-0.1, 30000,-0.1495)
Bsupply VDD VSS I = 1e-3*pwl(v(sense), 1,0.9, 10,0.95, 100,1.0, 1000,1.0, 10000,1.1, 30000,1.195)
Bgate G VSS V = 2.2 - 0.1*log10(v(sense))
Bsource A VSS V = v(G) + pwl(v(sense), 1,0.005, 10,0.005, 100,0.01, 1000,0.015, 10000,0.02, 30000,0.0302)
Xref VREF VSS standin_ref
.ends iv_converter

* the reference divider tap and VREF that the benches compare
.subckt standin_ref VREF VSS
Vtap TAP VSS 2.2
Rfilter TAP VREF 1meg
.ends standin_ref
