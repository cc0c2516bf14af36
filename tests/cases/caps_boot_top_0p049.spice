* caps_boot stand-in: one 29 x 29 um MIM from G to IN, 0.15 pF from IN and 0.049 pF from G to VSS
.subckt caps_boot IN G VSS
XC1_1 G IN sky130_fd_pr__cap_mim_m3_1 w=29 l=29
CIN IN VSS 0.15p
CG G VSS 0.049p
.ends caps_boot
