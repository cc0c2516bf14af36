ladder_path tap ratio: R3, R2 and R1 one at a time at 0.1 V each
.param vdd=3.0

* each section is driven alone; the others float, so carry no current
Vground in 0 0
Isection1 n2 in 0
Isection2 n1 n2 0
Isection3 a n1 0

Xdut in n2 n1 a 0 ladder_path

.control
set num_threads=1
* unit segments per section: 40 in parallel, 4 in parallel, 50 in series
let drawn = vector(3)
let drawn[0] = 1/40
let drawn[1] = 1/4
let drawn[2] = 50
let measured = vector(3)

alter isection1 dc = 200u
op
let measured[0] = (v(in) - v(n2)) / 200u
alter isection1 dc = 0
alter isection2 dc = 20u
op
let measured[1] = (v(n2) - v(n1)) / 20u
alter isection2 dc = 0
alter isection3 dc = 100n
op
let measured[2] = (v(n1) - v(a)) / 100n

let share = measured / mean(measured)
let drawn_share = drawn / mean(drawn)
let section_err = 100 * abs(share / drawn_share - 1)
let r3_ohm = measured[0]
let r2_ohm = measured[1]
let r1_ohm = measured[2]
let err_pct = vecmax(section_err)
print r3_ohm
print r2_ohm
print r1_ohm
print err_pct
.endc
.end
