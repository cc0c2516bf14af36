* dcpath cut off after its first element, with no .ends
.subckt dcpath IN A NW VSS
R3 IN n2 500
Rwell NW
