res_xhigh_po units read as resistances at 0.1 V
Vnarrow narrow 0 0.1
Vwide wide 0 0.1
Xdut narrow wide 0 res_tc_units

.control
set num_threads=1
set numdgt=10
op
let r_narrow = -0.1 / i(vnarrow)
let r_wide = -0.1 / i(vwide)
print r_narrow r_wide
.endc
.end
