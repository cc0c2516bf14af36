* mn_array_1_6 with MN2's fingers 6% too narrow
.subckt mn_array_1_6 G D1 D2 A NW VSS
XM1_1 D1 G A A sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2
XM1_2 D1 G A A sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2
XM2_1 D2 G A A sky130_fd_pr__nfet_g5v0d10v5 w=9.4 l=2
XM2_2 D2 G A A sky130_fd_pr__nfet_g5v0d10v5 w=9.4 l=2
XM2_3 D2 G A A sky130_fd_pr__nfet_g5v0d10v5 w=9.4 l=2
XM2_4 D2 G A A sky130_fd_pr__nfet_g5v0d10v5 w=9.4 l=2
XM2_5 D2 G A A sky130_fd_pr__nfet_g5v0d10v5 w=9.4 l=2
XM2_6 D2 G A A sky130_fd_pr__nfet_g5v0d10v5 w=9.4 l=2
XM2_7 D2 G A A sky130_fd_pr__nfet_g5v0d10v5 w=9.4 l=2
XM2_8 D2 G A A sky130_fd_pr__nfet_g5v0d10v5 w=9.4 l=2
XM2_9 D2 G A A sky130_fd_pr__nfet_g5v0d10v5 w=9.4 l=2
XM2_10 D2 G A A sky130_fd_pr__nfet_g5v0d10v5 w=9.4 l=2
XM2_11 D2 G A A sky130_fd_pr__nfet_g5v0d10v5 w=9.4 l=2
XM2_12 D2 G A A sky130_fd_pr__nfet_g5v0d10v5 w=9.4 l=2
XDUMMY1 A A A A sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2
XDUMMY2 A A A A sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2
.ends mn_array_1_6
