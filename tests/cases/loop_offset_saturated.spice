* iv_loop stand-in: offset +200 mV with a 10 mV linear range, so its output is saturated at zero input
.subckt iv_loop VDD VSS INP INN OUT VBN VBP
Bout VSS OUT I = 8e-9*0.01*tanh((v(INP) - v(INN) - 0.2)/0.01)
Rout OUT rest 1g
Vrest rest VSS 1.3
Rsupply VDD VSS 10meg
.ends iv_loop
