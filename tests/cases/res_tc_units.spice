* the converter's 0.69 x 6.34 res_xhigh_po unit and a 1.41 x 10 one, each from its node to VSS
.subckt res_tc_units NARROW WIDE VSS
XRnarrow NARROW VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRwide WIDE VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=10
.ends res_tc_units
