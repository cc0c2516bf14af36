* res_tc_units cut off in its second element, with no .ends
.subckt res_tc_units NARROW WIDE VSS
XRnarrow NARROW VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XRwide WIDE VSS
