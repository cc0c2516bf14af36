* ladder_path stand-in of ideal resistors: R2 3% high and R3 7% low, the larger error on R3
.subckt ladder_path IN n2 n1 A VSS
R3 IN n2 465
R2 n2 n1 5150
R1 n1 A 1e+06
.ends ladder_path
