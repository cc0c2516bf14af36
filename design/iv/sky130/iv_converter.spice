* SKY130 I-V converter: TIA, DC path, bootstrap buffer, DC loop, bias and reference
* MOS junctions: ad = as = 0.29 w and pd = ps = 2 (w + 0.29), a contacted source and drain as drawn
* Needs iv_buffer, iv_loop and dcpath (build/sky130/spice/dcpath.spice, written by cells/build.tcl).

* bias: 20 kOhm units from VDD into the NMOS diode, about 10 uA
.subckt iv_bias VDD VSS VBN VBP
XR_1 VDD r1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR_2 r1 r2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR_3 r2 r3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR_4 r3 r4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR_5 r4 r5 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR_6 r5 r6 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR_7 r6 r7 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR_8 r7 r8 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR_9 r8 r9 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XR_10 r9 VBN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XMN VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS VBP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends iv_bias

* reference: 4:11 divider to 2.2 V, then 14.4 MOhm and 20 pF, about 550 Hz
.subckt iv_vref VDD VSS VREF
XRT_1 VDD t1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRT_2 t1 t2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRT_3 t2 t3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRT_4 t3 TAP VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRB_1 TAP b1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRB_2 b1 b2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRB_3 b2 b3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRB_4 b3 b4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRB_5 b4 b5 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRB_6 b5 b6 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRB_7 b6 b7 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRB_8 b7 b8 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRB_9 b8 b9 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRB_10 b9 b10 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRB_11 b10 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRF_1 TAP f1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_2 f1 f2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_3 f2 f3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_4 f3 f4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_5 f4 f5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_6 f5 f6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_7 f6 f7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_8 f7 f8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_9 f8 f9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_10 f9 f10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_11 f10 f11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_12 f11 f12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_13 f12 f13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_14 f13 f14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_15 f14 f15 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_16 f15 f16 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_17 f16 f17 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_18 f17 f18 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_19 f18 f19 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_20 f19 f20 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_21 f20 f21 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_22 f21 f22 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_23 f22 f23 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_24 f23 f24 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_25 f24 f25 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_26 f25 f26 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_27 f26 f27 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XRF_28 f27 VREF VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
XC_1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_4 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_5 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_6 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_7 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_8 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_9 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_10 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_11 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_12 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends iv_vref

* TIA amplifier: NMOS pair, PMOS mirror load, 100 uA tail
.subckt iv_tia VDD VSS INP INN OUT VBN
XM1_1 D1 INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1_2 D1 INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1_3 D1 INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1_4 D1 INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2_1 OUT INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2_2 OUT INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2_3 OUT INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2_4 OUT INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_1 D1 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3_2 D1 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4_1 OUT D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4_2 OUT D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5_1 TAIL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5_2 TAIL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5_3 TAIL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5_4 TAIL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5_5 TAIL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5_6 TAIL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5_7 TAIL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5_8 TAIL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5_9 TAIL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5_10 TAIL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends iv_tia

.subckt iv_converter VDD VSS IN OUT
Xbias VDD VSS VBN VBP iv_bias
Xref VDD VSS VREF iv_vref
Xtia VDD VSS VREF IN OUT VBN iv_tia

* Rf 160 kOhm and Cf
XRF_1 OUT f1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRF_2 f1 f2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRF_3 f2 f3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRF_4 f3 f4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRF_5 f4 f5 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRF_6 f5 f6 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRF_7 f6 f7 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRF_8 f7 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XCF OUT IN sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* DC path, bootstrap buffer on A, DC loop onto G
Xpath IN A VDD VSS dcpath
Xbuf VDD VSS G A A VBN VBP iv_buffer
Xloop VDD VSS OUT VREF G VBN VBP iv_loop

* bootstrap capacitor C, about 20 pF
XC_1 G IN sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_2 G IN sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_3 G IN sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_4 G IN sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_5 G IN sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_6 G IN sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_7 G IN sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_8 G IN sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_9 G IN sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_10 G IN sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_11 G IN sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC_12 G IN sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends iv_converter
