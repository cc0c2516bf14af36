* req.test: the small dcpath with R1 left open at its A end
.subckt small_mn G D1 D2 A NW VSS
XM1_1 D1 G A A sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2
XM2_1 D2 G A A sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2
XM2_2 D2 G A A sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2
XM2_3 D2 G A A sky130_fd_pr__nfet_g5v0d10v5
+ w=10.0 l=2
XDUMMY1 A A A A sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2
.ends small_mn
.subckt small_r IN n2 n1 A VSS
XRDUMMY1 IN IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR1 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR2 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR3 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR4 IN n2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR5 n2 n1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR6 n1 n2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR7 node3 n1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR8 node3 node4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRDUMMY2 node4 node4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR9 node5 node4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
.ends small_r
.subckt dcpath IN A NW VSS
Xmn n1 n1 n2 A NW VSS small_mn
Xr IN n2 n1 A VSS small_r
.ends dcpath
