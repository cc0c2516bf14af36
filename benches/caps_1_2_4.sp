caps_1_2_4 ratio: each terminal's capacitance to the common plate against its drawn share
.param vdd=3.0

* the common top plate carries the drive; the terminals and VSS sit at AC ground,
* so each terminal's current is its capacitance to T alone
Vcommon t 0 dc 0 ac 1
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0

Xdut c1 c2 c3 t 0 caps_1_2_4

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
* units per terminal
let drawn = vector(3)
let drawn[0] = 1
let drawn[1] = 2
let drawn[2] = 4
let measured = vector(3)
let measured[0] = abs(imag(i(vc1)))/omega
let measured[1] = abs(imag(i(vc2)))/omega
let measured[2] = abs(imag(i(vc3)))/omega

let share = measured / mean(measured)
let drawn_share = drawn / mean(drawn)
let deviation = 100 * (share / drawn_share - 1)
let err_pct = vecmax(abs(deviation))
let dev1_pct = deviation[0]
let dev2_pct = deviation[1]
let dev3_pct = deviation[2]
let c1_ff = 1e15 * measured[0]
let c2_ff = 1e15 * measured[1]
let c3_ff = 1e15 * measured[2]
print err_pct dev1_pct dev2_pct dev3_pct c1_ff c2_ff c3_ff
.endc
.end
