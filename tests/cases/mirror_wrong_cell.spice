* a netlist that holds another cell than the bench instantiates
.subckt mn_mirror_bias D1 D2 S VSS
Rdiode D1 S 100k
Rout D2 S 100k
.ends mn_mirror_bias
