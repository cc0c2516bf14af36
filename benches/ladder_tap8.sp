ladder_tap8 tap ratio: eight equal sections one at a time at about 0.1 V
.param vdd=3.0

* each section is driven alone; the others float, so carry no current
Vground t0 0 0
Isection1 t1 t0 0
Isection2 t2 t1 0
Isection3 t3 t2 0
Isection4 t4 t3 0
Isection5 t5 t4 0
Isection6 t6 t5 0
Isection7 t7 t6 0
Isection8 t8 t7 0

Xdut t0 t1 t2 t3 t4 t5 t6 t7 t8 0 ladder_tap8

.control
set num_threads=1
* unit segments per section: two in series each
let drawn = vector(8)
let drawn[0] = 2
let drawn[1] = 2
let drawn[2] = 2
let drawn[3] = 2
let drawn[4] = 2
let drawn[5] = 2
let drawn[6] = 2
let drawn[7] = 2
let measured = vector(8)

alter isection1 dc = 3u
op
let measured[0] = (v(t0) - v(t1)) / 3u

alter isection1 dc = 0
alter isection2 dc = 3u
op
let measured[1] = (v(t1) - v(t2)) / 3u

alter isection2 dc = 0
alter isection3 dc = 3u
op
let measured[2] = (v(t2) - v(t3)) / 3u

alter isection3 dc = 0
alter isection4 dc = 3u
op
let measured[3] = (v(t3) - v(t4)) / 3u

alter isection4 dc = 0
alter isection5 dc = 3u
op
let measured[4] = (v(t4) - v(t5)) / 3u

alter isection5 dc = 0
alter isection6 dc = 3u
op
let measured[5] = (v(t5) - v(t6)) / 3u

alter isection6 dc = 0
alter isection7 dc = 3u
op
let measured[6] = (v(t6) - v(t7)) / 3u

alter isection7 dc = 0
alter isection8 dc = 3u
op
let measured[7] = (v(t7) - v(t8)) / 3u

let share = measured / mean(measured)
let drawn_share = drawn / mean(drawn)
let section_err = 100 * abs(share / drawn_share - 1)
let err_pct = vecmax(section_err)
print err_pct
.endc
.end
