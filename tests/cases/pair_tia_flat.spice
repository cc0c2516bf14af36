* stand-in for mn_pair_tia whose drain currents do not follow the inputs
.subckt mn_pair_tia G1 G2 D1 D2 S VSS
B1 D1 S I = 60u
B2 D2 S I = 40u
Rs S VSS 1meg
.ends mn_pair_tia
