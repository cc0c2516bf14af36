* a netlist without res_tc_units, so the bench finds no cell
.subckt res_tc_unit NARROW VSS
XRnarrow NARROW VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34
.ends res_tc_unit
