* a netlist without dcpath, so the path deck finds no cell
.subckt ladder_path IN n2 n1 A VSS
R3 IN n2 500
R2 n2 n1 5k
R1 n1 A 1meg
.ends ladder_path
