* ladder_path stand-in of ideal resistors: R2 7% high and R3 3% low, the larger error on R2
.subckt ladder_path IN n2 n1 A VSS
R3 IN n2 485
R2 n2 n1 5350
R1 n1 A 1e+06
.ends ladder_path
