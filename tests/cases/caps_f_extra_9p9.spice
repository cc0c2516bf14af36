* caps_f stand-in: the kit's 9 x 9 um MIM from OUT to IN with 9.9 fF of wiring beside it
.subckt caps_f IN OUT VSS
XC1_1 OUT IN sky130_fd_pr__cap_mim_m3_1 w=9 l=9
CWIRE OUT IN 9.9f
CIN IN VSS 5f
.ends caps_f
