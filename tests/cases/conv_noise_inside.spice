* noise stand-in: IN to VSS through Rt, 1.98 nA of current noise from 30 kHz to 2 MHz at 27 C
.subckt iv_converter VDD VSS IN OUT
Rt IN VSS 8329.5
Eout OUT VSS IN VSS 1
.ends iv_converter
