* stand-in: a plain 20 kOhm resistor in the unit's place, noisy under any start-up file
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub w=1 l=1
Rplain r0 r1 20k
.ends sky130_fd_pr__res_xhigh_po
