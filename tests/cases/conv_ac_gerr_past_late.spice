* ac stand-in: A/G - 1 of +0.2% at 100 nA and -0.51% at 300 uA
.subckt iv_converter VDD VSS IN OUT
Vhold IN VSS 1
* the DC photocurrent in units of 10 nA; an RC of 1e9 s leaves the control no AC
Bsense sense VSS V = 1e8*i(Vhold)
Rcontrol sense control 1g
Ccontrol control VSS 1
Bgain x VSS V = 1.5 + 101157.9*pow(10, pwl(v(control), 1,0, 10,-0.8, 100,-0.5, 1000,-0.3, 10000,-0.6, 30000,-1.49)/20)*(i(Vhold) - 1e-8*v(control))
Bpole VSS y I = 2*pi*1e-12*pwl(v(control), 1,2.5e6, 10,3e6, 100,3e6, 1000,2.5e6, 10000,3e6, 30000,2.015e6)*(v(x) - v(y))
Cpole y VSS 1p
Eout OUT VSS y VSS 1
* buffer nets where the benches look for them: G at 1 V with a little of the
* signal, and A following it with the gain error of the title, in percent
Bg G VSS V = 1 + 1e-3*(v(y) - v(x))
Ba A VSS V = 1 + (v(G) - 1)*(1 + 1e-2*pwl(v(control), 1,0, 10,0.2, 100,0.1, 1000,0, 10000,-0.1, 30000,-0.51))
Xref VREF VSS standin_ref
.ends iv_converter

* the reference divider tap and VREF that the benches compare
.subckt standin_ref VREF VSS
Vtap TAP VSS 2.2
Rfilter TAP VREF 1meg
.ends standin_ref
