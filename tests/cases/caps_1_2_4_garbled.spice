* caps_1_2_4 cut off inside its subcircuit: the bench must fail and print no figure
.subckt caps_1_2_4 C1 C2 C3 T VSS
CT1 T C1 200f
CT2 T C2 400f
CT3 T C3 8
