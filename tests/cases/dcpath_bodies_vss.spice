* dcpath with the MOS bodies on VSS, the variant of the R4 study: build/sky130/spice/dcpath.spice with the fourth terminal of every nfet_g5v0d10v5 line in dcpath_mn changed to VSS
* dcpath: written by cells/build.tcl from cells/sky130.tcl
.subckt dcpath_mn G D1 D2 A NW VSS
XM1_1 D1 G A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1_2 D1 G A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_1 D2 G A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_2 D2 G A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_3 D2 G A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_4 D2 G A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_5 D2 G A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_6 D2 G A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_7 D2 G A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_8 D2 G A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_9 D2 G A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_10 D2 G A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_11 D2 G A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_12 D2 G A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDUMMY1 A A A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDUMMY2 A A A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends dcpath_mn
.subckt dcpath_r IN n2 n1 A VSS
XRDUMMY1 IN IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR1 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR2 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR3 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR4 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR5 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR6 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR7 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR8 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR9 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR10 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR11 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR12 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR13 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR14 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR15 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR16 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR17 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR18 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR19 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR20 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR21 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR22 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR23 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR24 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR25 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR26 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR27 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR28 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR29 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR30 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR31 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR32 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR33 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR34 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR35 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR36 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR37 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR38 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR39 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR40 n2 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR41 n2 n1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR42 n2 n1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR43 n2 n1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR44 n2 n1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR45 node3 n1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR46 node3 node4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR47 node5 node4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRDUMMY2 node5 node5 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRDUMMY3 A A VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR48 A node51 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR49 node50 node51 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR50 node50 node49 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR51 node48 node49 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR52 node48 node47 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR53 node46 node47 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR54 node46 node45 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR55 node44 node45 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR56 node44 node43 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR57 node42 node43 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR58 node42 node41 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR59 node40 node41 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR60 node40 node39 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR61 node38 node39 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR62 node38 node37 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR63 node36 node37 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR64 node36 node35 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR65 node34 node35 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR66 node34 node33 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR67 node32 node33 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR68 node32 node31 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR69 node30 node31 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR70 node30 node29 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR71 node28 node29 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR72 node28 node27 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR73 node26 node27 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR74 node26 node25 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR75 node24 node25 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR76 node24 node23 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR77 node22 node23 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR78 node22 node21 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR79 node20 node21 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR80 node20 node19 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR81 node18 node19 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR82 node18 node17 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR83 node16 node17 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR84 node16 node15 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR85 node14 node15 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR86 node14 node13 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR87 node12 node13 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR88 node12 node11 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR89 node10 node11 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR90 node10 node9 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR91 node8 node9 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR92 node8 node7 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR93 node6 node7 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR94 node6 node5 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRDUMMY4 node5 node5 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
.ends dcpath_r
.subckt dcpath IN A NW VSS
Xmn n1 n1 n2 A NW VSS dcpath_mn
Xr IN n2 n1 A VSS dcpath_r
.ends dcpath
