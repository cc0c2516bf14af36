* caps_boot cut off inside its subcircuit: the bench must fail and print no figure
.subckt caps_boot IN G VSS
XC1_1 G IN sky130_fd_pr__cap_mim_m3_1 w=29 l=
