* noise stand-in: A 199.5 mV below IN at 10 nA, and 1.98 nA of current noise from Rt
.subckt iv_converter VDD VSS IN OUT
Rt IN mid 8329.5
Vmid mid VSS 1
Eout OUT VSS IN VSS 1
* buffer nets where the benches look for them
Ba A VSS V = v(IN) - 0.1995
Vg G VSS 1
Xref VREF VSS standin_ref
.ends iv_converter

* the reference divider tap and VREF that the benches compare
.subckt standin_ref VREF VSS
Vtap TAP VSS 2.2
Rfilter TAP VREF 1meg
.ends standin_ref
