* caps_f cut off inside its subcircuit: the bench must fail and print no figure
.subckt caps_f IN OUT VSS
XC1_1 OUT IN sky130_fd_pr__cap_mim_m3_1 w=9
