* caps_boot stand-in: one 29 x 29 um MIM from G to IN, 0.03 pF from IN and 0.21 pF from G to VSS
.subckt caps_boot IN G VSS
XC1_1 G IN sky130_fd_pr__cap_mim_m3_1 w=29 l=29
CIN IN VSS 0.03p
CG G VSS 0.21p
.ends caps_boot
