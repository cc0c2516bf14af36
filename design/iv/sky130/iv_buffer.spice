* iv_buffer: rail-to-rail unity-gain buffer that bootstraps A to G
* MOS junctions: ad = as = 0.29 w and pd = ps = 2 (w + 0.29), a contacted source and drain as drawn
.subckt iv_buffer VDD VSS INP INN OUT VBN VBP

* PMOS tail, 40 uA
XM1_1 tail_p VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1_2 tail_p VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1_3 tail_p VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1_4 tail_p VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS pair
XM2 bottom_out INP tail_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM3 bottom_diode INN tail_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* tail switch: above switch_level the tail current moves to the NMOS pair
XM4 switch_mirror switch_level tail_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM5_1 switch_mirror switch_mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5_2 switch_mirror switch_mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5_3 switch_mirror switch_mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5_4 switch_mirror switch_mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6_1 tail_n switch_mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6_2 tail_n switch_mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6_3 tail_n switch_mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6_4 tail_n switch_mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS pair
XM7 top_out INP tail_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM8 top_diode INN tail_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* folded cascode top sources, 60 uA a side
XM9_1 top_diode VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM9_2 top_diode VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM9_3 top_diode VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM9_4 top_diode VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM9_5 top_diode VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM9_6 top_diode VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM10_1 top_out VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM10_2 top_out VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM10_3 top_out VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM10_4 top_out VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM10_5 top_out VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM10_6 top_out VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascodes
XM11 mirror cascode_p top_diode VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM12 stage cascode_p top_out VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM13 mirror cascode_n bottom_diode VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM14 stage cascode_n bottom_out VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bottom mirror
XM15 bottom_diode mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM16 bottom_out mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* output stage, 50 uA standing
XM17_1 OUT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM17_2 OUT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM17_3 OUT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM17_4 OUT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM17_5 OUT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM18_1 OUT stage VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM18_2 OUT stage VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM18_3 OUT stage VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM18_4 OUT stage VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* compensation, 0.52 pF
* Cc goes to the NMOS cascode source, not to stage, so nothing feeds forward
* through it to OUT and the loop has no right-half-plane zero.
XC1 bottom_out OUT sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* PMOS cascode bias
* res_xhigh_po has no temperature coefficient in the kit's simulation. With the
* card's -2.5e-3/K the three bias drops below move +17% at -40 C and -14% at 85 C;
* every device keeps 0.09 V above saturation there.
XM19 cascode_p VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1 VDD cascode_p_source VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
XM20 cascode_p cascode_p cascode_p_source VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS cascode bias
XM21 cascode_n VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR2 cascode_n cascode_n_diode VSS sky130_fd_pr__res_xhigh_po_0p69 l=13
XM22 cascode_n_diode cascode_n_diode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* switch level, one NMOS gate drop plus 0.25 V
XM23 switch_level VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR3 switch_level switch_level_diode VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XM24 switch_level_diode switch_level_diode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends iv_buffer
