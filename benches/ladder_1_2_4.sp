ladder_1_2_4 tap ratio: sections of 1/2, 2 and 4 units one at a time at about 0.1 V
.param vdd=3.0

* each section is driven alone; the others float, so carry no current
Vground t0 0 0
Isection1 t1 t0 0
Isection2 t2 t1 0
Isection3 t3 t2 0

Xdut t0 t1 t2 t3 0 ladder_1_2_4

.control
set num_threads=1
* unit segments per section: two in parallel, two in series, four in series
let drawn = vector(3)
let drawn[0] = 1/2
let drawn[1] = 2
let drawn[2] = 4
let measured = vector(3)

alter isection1 dc = 13u
op
let measured[0] = (v(t0) - v(t1)) / 13u

alter isection1 dc = 0
alter isection2 dc = 3u
op
let measured[1] = (v(t1) - v(t2)) / 3u

alter isection2 dc = 0
alter isection3 dc = 1.5u
op
let measured[2] = (v(t2) - v(t3)) / 1.5u

let share = measured / mean(measured)
let drawn_share = drawn / mean(drawn)
let section_err = 100 * abs(share / drawn_share - 1)
let err_pct = vecmax(section_err)
print err_pct
.endc
.end
