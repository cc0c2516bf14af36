* iv_converter cut off in its second element, with no .ends
.subckt iv_converter VDD VSS IN OUT
Vhold IN VSS 1
Bsense sense VSS V = 1e8*i(Vh
