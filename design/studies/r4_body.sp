dcpath impedance at IN at 300 uA, A held and A tracking IN (R4 body-effect study)
.param vdd=3.0
.param i_path=300u
.param a_dc=0.6
.param track=0.97
.csparam i_path={i_path}
.csparam a_dc={a_dc}
.csparam track={track}

* the runner adds the tt models, .temp 27 and the dcpath netlist under test

* With A tracking IN, an error in the path drop moves A by track/(1 - track), about 32 times
* as much, so the op is solved well past the default tolerance.
.option reltol=1e-6

* 1 A of AC into IN, so v(in) reads the impedance in ohms
Iin 0 in dc {i_path} ac 1
Vwell nw 0 {vdd}

* A = gain * v(in) + offset; gain 0 holds A at a_dc
Etrack a_track 0 in 0 0
Voffset a a_track {a_dc}

Xdut in a nw 0 dcpath

.control
set num_threads=1
set numdgt=7

* bias, A held
op
let path_current = i_path
let v_in = v(in)
let v_n2 = v(xdut.n2)
let v_n1 = v(xdut.n1)
let v_a = v(a)
print path_current v_in v_n2 v_n1 v_a
let id_mn1 = @m.xdut.xmn.xm1_1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gm_mn1 = @m.xdut.xmn.xm1_1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmbs_mn1 = @m.xdut.xmn.xm1_1.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let gds_mn1 = @m.xdut.xmn.xm1_1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let id_mn2 = @m.xdut.xmn.xm2_1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gm_mn2 = @m.xdut.xmn.xm2_1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmbs_mn2 = @m.xdut.xmn.xm2_1.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let gds_mn2 = @m.xdut.xmn.xm2_1.msky130_fd_pr__nfet_g5v0d10v5[gds]
print id_mn1 gm_mn1 gmbs_mn1 gds_mn1 id_mn2 gm_mn2 gmbs_mn2 gds_mn2

* A tracking IN; the offset keeps A at a_dc, so both cases share one bias
let offset = a_dc - track * v(in)
alter voffset dc = offset
alter etrack gain = track
op
let v_in_tracking = v(in)
let v_a_tracking = v(a)
print v_in_tracking v_a_tracking

ac lin 1 1k 1k
let z_tracking_re_1k = real(v(in))
let z_tracking_mag_1k = mag(v(in))
print z_tracking_re_1k z_tracking_mag_1k
ac lin 1 40k 40k
let z_tracking_re_40k = real(v(in))
let z_tracking_mag_40k = mag(v(in))
print z_tracking_re_40k z_tracking_mag_40k

* A held again
alter etrack gain = 0
alter voffset dc = a_dc
ac lin 1 1k 1k
let z_held_re_1k = real(v(in))
let z_held_mag_1k = mag(v(in))
print z_held_re_1k z_held_mag_1k
ac lin 1 40k 40k
let z_held_re_40k = real(v(in))
let z_held_mag_40k = mag(v(in))
print z_held_re_40k z_held_mag_40k
.endc
.end
