* tf_values case: Rf's chain from OUT to IN is broken at f2
.subckt iv_converter VDD VSS IN OUT
XRF_1 OUT f1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRF_2 f1 f2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRF_3 f3 IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XCF OUT IN sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XC_1 G IN sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends iv_converter
