caps_f: Cf from OUT to IN, and what the extraction adds beside the MIM
.param vdd=3.0

* OUT carries the drive, IN and VSS sit at AC ground
Vin in 0 dc 0 ac 0
Vout out 0 dc 0 ac 1
Xdut in out 0 caps_f

* the kit's MIM alone at the same size, for the wiring's share
Vmodel top 0 dc 0 ac 1
Vsense sense 0 0
Xmodel top sense sky130_fd_pr__cap_mim_m3_1 w=9 l=9

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let cf_ff = 1e15 * abs(imag(i(vin)))/omega
let mim_ff = 1e15 * abs(imag(i(vsense)))/omega
let extra_ff = cf_ff - mim_ff
print cf_ff mim_ff extra_ff
.endc
.end
