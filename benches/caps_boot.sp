caps_boot bottom-plate capacitance: IN and G driven alike, so the MIM carries no current
.param vdd=3.0

Vbottom in 0 dc 0 ac 1
Vtop g 0 dc 0 ac 1

Xdut in g 0 caps_boot

.control
set num_threads=1
let omega = 2*pi*1e6

* both plates driven: what flows into each plate goes to VSS
ac lin 1 1meg 1meg
let bottom_pf = 1e12 * abs(imag(i(vbottom)))/omega
let top_pf = 1e12 * abs(imag(i(vtop)))/omega
print bottom_pf top_pf

* IN held still: the capacitor itself, which mismatch moves while bottom_pf cannot
alter vbottom acmag = 0
ac lin 1 1meg 1meg
let c_pf = 1e12 * abs(imag(i(vbottom)))/omega
print c_pf
.endc
.end
