* a netlist without iv_converter, so the converter benches find no cell
.subckt iv_buffer VDD VSS IN OUT
Vhold IN VSS 1
Eout OUT VSS IN VSS 1
.ends iv_buffer
