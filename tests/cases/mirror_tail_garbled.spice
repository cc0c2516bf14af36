* stand-in for mn_mirror_tail, cut off inside the subcircuit
.subckt mn_mirror_tail D1 D2 S VSS
Rdiode D1 sense 100k
Vsense sense S
