* dcpath stand-in: ideal resistors, 5.84 kOhm from IN to A in all, 1.752 V at 300 uA
.subckt dcpath IN A NW VSS
R3 IN n2 500
R2 n2 n1 300
R1 n1 A 5040
Rwell NW VSS 1meg
.ends dcpath
