res_xhigh_po unit bodies read apart from their heads at 0.1 V
Vnarrow narrow 0 0.1
Vwide wide 0 0.1
Xdut narrow wide 0 res_tc_units

.control
set num_threads=1
set numdgt=10
op
let body_narrow = (v(xdut.xrnarrow.x0.t1) - v(xdut.xrnarrow.x0.t2)) / -i(vnarrow)
let body_wide = (v(xdut.xrwide.x0.t1) - v(xdut.xrwide.x0.t2)) / -i(vwide)
print body_narrow body_wide
.endc
.end
