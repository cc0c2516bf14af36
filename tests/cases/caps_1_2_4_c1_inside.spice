* caps_1_2_4 stand-in: ideal capacitors to T of 201.6, 400 and 800 fF, as a test case for the ratio bench
.subckt caps_1_2_4 C1 C2 C3 T VSS
CT1 T C1 201.6f
CT2 T C2 400f
CT3 T C3 800f
CS1 C1 VSS 20f
CS2 C2 VSS 30f
CS3 C3 VSS 50f
.ends caps_1_2_4
