* a netlist without caps_1_2_4: the bench must fail and print no figure
.subckt caps_1_4 C1 C2 T VSS
CT1 T C1 200f
CT2 T C2 800f
.ends caps_1_4
