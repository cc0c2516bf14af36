* noise stand-in: IN to VSS through Rt, 2.005 nA of current noise from 30 kHz to 2 MHz at 27 C
.subckt iv_converter VDD VSS IN OUT
Rt IN VSS 8123.0
Eout OUT VSS IN VSS 1
.ends iv_converter
