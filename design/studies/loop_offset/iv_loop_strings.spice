* iv_loop: DC-loop OTA, degenerated NMOS pair with a 1:136 split, about 8 nS
* MOS junctions: ad = as = 0.29 w and pd = ps = 2 (w + 0.29), a contacted source and drain as drawn
* Each side's 17 load units are copied by a string of 8 units in series, so the
* copy averages many units at a large split. Longer strings match better but lag more at 40 kHz.
.subckt iv_loop VDD VSS INP INN OUT VBN VBP

* tail, into the middle of the degeneration
* One tail feeds both halves, so its mismatch cannot set the offset; the halves' mismatch can, through I_tail.
XMT1 tail VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 tail VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 tail VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 tail VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
XM1_1 drain_inp INP source_inp VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1_2 drain_inp INP source_inp VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1_3 drain_inp INP source_inp VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1_4 drain_inp INP source_inp VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_1 drain_inn INN source_inn VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_2 drain_inn INN source_inn VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_3 drain_inn INN source_inn VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_4 drain_inn INN source_inn VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* degeneration, two halves of 8 x 20 um
XR1_1 source_inp half1_1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
XR1_2 half1_1 half1_2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
XR1_3 half1_2 half1_3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
XR1_4 half1_3 half1_4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
XR1_5 half1_4 half1_5 VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
XR1_6 half1_5 half1_6 VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
XR1_7 half1_6 half1_7 VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
XR1_8 half1_7 tail VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
XR2_1 source_inn half2_1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
XR2_2 half2_1 half2_2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
XR2_3 half2_2 half2_3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
XR2_4 half2_3 half2_4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
XR2_5 half2_4 half2_5 VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
XR2_6 half2_5 half2_6 VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
XR2_7 half2_6 half2_7 VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
XR2_8 half2_7 tail VSS sky130_fd_pr__res_xhigh_po_0p69 l=20

* loads, INP side
XMLP1 drain_inp drain_inp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP2 drain_inp drain_inp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP3 drain_inp drain_inp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP4 drain_inp drain_inp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP5 drain_inp drain_inp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP6 drain_inp drain_inp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP7 drain_inp drain_inp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP8 drain_inp drain_inp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP9 drain_inp drain_inp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP10 drain_inp drain_inp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP11 drain_inp drain_inp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP12 drain_inp drain_inp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP13 drain_inp drain_inp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP14 drain_inp drain_inp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP15 drain_inp drain_inp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP16 drain_inp drain_inp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP17 drain_inp drain_inp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads, INN side
XMLN1 drain_inn drain_inn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN2 drain_inn drain_inn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN3 drain_inn drain_inn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN4 drain_inn drain_inn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN5 drain_inn drain_inn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN6 drain_inn drain_inn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN7 drain_inn drain_inn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN8 drain_inn drain_inn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN9 drain_inn drain_inn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN10 drain_inn drain_inn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN11 drain_inn drain_inn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN12 drain_inn drain_inn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN13 drain_inn drain_inn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN14 drain_inn drain_inn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN15 drain_inn drain_inn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN16 drain_inn drain_inn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN17 drain_inn drain_inn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output source, 8 units in series
XMSU1 source_string1 drain_inp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSU2 source_string2 drain_inp source_string1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSU3 source_string3 drain_inp source_string2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSU4 source_string4 drain_inp source_string3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSU5 source_string5 drain_inp source_string4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSU6 source_string6 drain_inp source_string5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSU7 source_string7 drain_inp source_string6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSU8 source_top drain_inp source_string7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSC OUT VBP source_top VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INN copy into the sink mirror, 8 units in series
XMFU1 feed_string1 drain_inn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFU2 feed_string2 drain_inn feed_string1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFU3 feed_string3 drain_inn feed_string2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFU4 feed_string4 drain_inn feed_string3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFU5 feed_string5 drain_inn feed_string4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFU6 feed_string6 drain_inn feed_string5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFU7 feed_string7 drain_inn feed_string6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFU8 feed_top drain_inn feed_string7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFC mirror_in VBP feed_top VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink mirror, low-voltage cascode, 20 units in parallel a side
XMMC mirror_in VBN mirror_bottom VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMU1 mirror_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMU2 mirror_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMU3 mirror_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMU4 mirror_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMU5 mirror_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMU6 mirror_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMU7 mirror_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMU8 mirror_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMU9 mirror_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMU10 mirror_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMU11 mirror_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMU12 mirror_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMU13 mirror_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMU14 mirror_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMU15 mirror_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMU16 mirror_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMU17 mirror_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMU18 mirror_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMU19 mirror_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMU20 mirror_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOU1 sink_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOU2 sink_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOU3 sink_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOU4 sink_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOU5 sink_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOU6 sink_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOU7 sink_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOU8 sink_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOU9 sink_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOU10 sink_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOU11 sink_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOU12 sink_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOU13 sink_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOU14 sink_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOU15 sink_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOU16 sink_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOU17 sink_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOU18 sink_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOU19 sink_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOU20 sink_bottom mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOC OUT VBN sink_bottom VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower driving the sink mirror's gates
* It carries the gates' charge, so the mirror's area adds no pole at the 2 nA output current.
XMH VDD mirror_in mirror VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHB mirror VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends iv_loop
