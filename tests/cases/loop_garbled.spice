* iv_loop stand-in that ngspice cannot read
.subckt iv_loop VDD VSS INP INN OUT VBN VBP
Bout VSS OUT I = 1e-9*(v(INP) - 
.ends iv_loop
