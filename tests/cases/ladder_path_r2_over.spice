* ladder_path stand-in of ideal resistors: R2 5.2% high, a section share error of 5.17%
.subckt ladder_path IN n2 n1 A VSS
R3 IN n2 500
R2 n2 n1 5260
R1 n1 A 1e+06
.ends ladder_path
