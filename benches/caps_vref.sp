caps_vref: VREF's filter capacitance to VSS
.param vdd=3.0

Vref vref 0 dc 2.2 ac 1
Xdut vref 0 caps_vref

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_pf = 1e12 * abs(imag(i(vref)))/2/pi/1e6
print c_pf
.endc
.end
