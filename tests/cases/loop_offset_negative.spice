* iv_loop stand-in: offset -40 mV, Gm 11.9 nS at 0.45 V beside 8 nS at 1.3 and 12.1 nS at 2.2 V
.subckt iv_loop VDD VSS INP INN OUT VBN VBP
Bout VSS OUT I = 1e-9*pwl(v(OUT), 0.45,11.9, 1.3,8, 2.2,12.1)*3*tanh((v(INP) - v(INN) - (-0.040))/3)
* the output conductance carries no current at 1.3 V, where the offset is read
Rout OUT rest 1g
Vrest rest VSS 1.3
Rsupply VDD VSS 10meg
.ends iv_loop
