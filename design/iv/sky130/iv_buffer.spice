* iv_buffer: rail-to-rail unity-gain bootstrap buffer for A
.subckt iv_buffer VDD VSS INP INN OUT VBN VBP

* PMOS tail, 40 uA
XMPT_1 tail_p VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
XMPT_2 tail_p VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
XMPT_3 tail_p VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
XMPT_4 tail_p VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2

* PMOS pair
XMPP bottom_out INP tail_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5
XMPM bottom_diode INN tail_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5

* tail current switch to the NMOS pair
XMPS switch VSW tail_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5
XMNS_1 switch switch VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XMNS_2 switch switch VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XMNS_3 switch switch VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XMNS_4 switch switch VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XMNT_1 tail_n switch VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XMNT_2 tail_n switch VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XMNT_3 tail_n switch VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XMNT_4 tail_n switch VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2

* NMOS pair
XMNP top_out INP tail_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
XMNM top_diode INN tail_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5

* folded cascode top sources, 40 uA each
XMTD_1 top_diode VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
XMTD_2 top_diode VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
XMTD_3 top_diode VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
XMTD_4 top_diode VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
XMTO_1 top_out VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
XMTO_2 top_out VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
XMTO_3 top_out VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
XMTO_4 top_out VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2

* cascodes
XMCPD mirror VCP top_diode VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5
XMCPO stage VCP top_out VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5
XMCND mirror VCN bottom_diode VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XMCNO stage VCN bottom_out VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5

* bottom mirror
XMBD bottom_diode mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1
XMBO bottom_out mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1

* output stage, 50 uA standing
XMPO_1 OUT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
XMPO_2 OUT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
XMPO_3 OUT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
XMPO_4 OUT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
XMPO_5 OUT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
XMNO_1 OUT stage VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XMNO_2 OUT stage VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XMNO_3 OUT stage VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XMNO_4 OUT stage VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XMNO_5 OUT stage VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XMNO_6 OUT stage VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XMNO_7 OUT stage VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XMNO_8 OUT stage VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5

* Miller compensation
XRC stage zero VSS sky130_fd_pr__res_xhigh_po_0p69 l=0.7
XCC zero OUT sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* cascode bias VCP
XMBP_1 VCP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XRP VDD drop_p VSS sky130_fd_pr__res_xhigh_po_0p69 l=14
XMDP VCP VCP drop_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5

* cascode bias VCN
XMBN_1 VCN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
XRN VCN drop_n VSS sky130_fd_pr__res_xhigh_po_0p69 l=10
XMDN drop_n drop_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5

* switch level VSW
XMBS_1 VSW VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
XRS VSW drop_s VSS sky130_fd_pr__res_xhigh_po_0p69 l=14
XMDS drop_s drop_s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.ends iv_buffer
