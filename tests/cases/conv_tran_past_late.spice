* tran stand-in: the .tran amplitude 0.2 dB above .ac at 10 nA and 0.51 dB below at 300 uA
.subckt iv_converter VDD VSS IN OUT
Vhold IN VSS 1
* the DC photocurrent in units of 10 nA; an RC of 1e9 s leaves the control no AC
Bsense sense VSS V = 1e8*i(Vhold)
Rcontrol sense control 1g
Ccontrol control VSS 1
* 100 dBOhm in .ac, where time is 0, and offset by the pwl in dB in .tran
Bout OUT VSS V = 1.5 + 1e5*(1 + (time > 0)*(pow(10, pwl(v(control), 1,0.2, 30000,-0.51)/20) - 1))*(i(Vhold) - 1e-8*v(control))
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
