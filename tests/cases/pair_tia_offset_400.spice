* stand-in for mn_pair_tia: 1 mS a side about the tail's half, input offset 400 mV, outside the sweep
.subckt mn_pair_tia G1 G2 D1 D2 S VSS
B1 D1 S I = 50u + 1m*(v(G1) - v(G2) - 400m)
B2 D2 S I = 50u - 1m*(v(G1) - v(G2) - 400m)
Rs S VSS 1meg
.ends mn_pair_tia
