* res_xhigh_po body with its model card's temperature coefficient; include after the kit's corner

* ngspice makes the body a B source and drops the resbody card's tc1 and tc2, so we scale the sheet
* resistance instead: rs (1 + tc1 (T - 25) + 2.7e-6 (T - 25)^2), with tc1 = -1.47e-3 - 5e-7 rs.
* The kit's rs holds GAUSS, which makes it a function in ngspice, so only a later .func replaces it.
* The corner's own level (2000 + 300 k) can't be read back, so it comes from sw_m1_dw (-2.5e-8 k)
* in the same corner file, with k = 1, -1 and 0 for res high, low and nom. sw_m1_dw draws no random
* number, and the kit's GAUSS term is kept, so a mismatch sample draws the same numbers as without
* this file.
.param xhigh_tc_temperature = 27
.param xhigh_tc_rs = {2000 - 300 * sw_m1_dw / 2.5e-8}
.param xhigh_tc_step = {xhigh_tc_temperature - 25}
.func sw_sky130_fd_pr__res_xhigh_po_rs() {xhigh_tc_rs * (1 + (-1.47e-3 - 5e-7 * xhigh_tc_rs) * xhigh_tc_step + 2.7e-6 * xhigh_tc_step * xhigh_tc_step) + process_mc_factor * MC_PR_SWITCH * GAUSS(0, 0.04, 1)}

* ngspice has no temper in a .param, so the deck's .temp is passed in and the circuit read again.
* The bench's own resets keep it, but a temperature set later in its .control is not followed.
.control
if $?temp
  alterparam xhigh_tc_temperature = $temp
  reset
end
.endc
