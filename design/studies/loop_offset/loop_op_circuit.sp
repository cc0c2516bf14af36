* bench circuit of loop_offset.sp, inputs at 2.2 V and the output held at 1.3 V
Vdd vdd 0 {vdd}
Vbias bias 0 {vdd}
Ibn bias vbn 10u
XMBN vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
Ibp vbp 0 10u
XMBP vbp vbp bias bias sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
Vinp inp 0 dc 2.2
Vinn inn 0 dc 2.2
Vout out 0 dc 1.3
Xdut vdd 0 inp inn out vbn vbp iv_loop
