* caps_1_2_4 stand-in: 1, 2 and 4 MIM units of 10 x 10 um on T, no wiring
.subckt caps_1_2_4 C1 C2 C3 T VSS
XC1_1 T C1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2_1 T C2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2_2 T C2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3_1 T C3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3_2 T C3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3_3 T C3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3_4 T C3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDUMMY1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends caps_1_2_4
