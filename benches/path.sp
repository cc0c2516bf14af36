dcpath drop from IN to A at the converter's six DC points
.param vdd=3.0

* A held where the buffer leaves it at 300 uA; the isolated well rides on A
Vsource a 0 0.6
Vwell nw 0 {vdd}
Iin 0 in 10n

Xdut in a nw 0 dcpath

.control
set num_threads=1
foreach point 10n 100n 1u 10u 100u 300u
  alter iin dc = $point
  op
  let drop = v(in) - v(a)
  let gate = v(xdut.n1) - v(a)
  let step = v(xdut.n2) - v(xdut.n1)
  echo "drop_$point = $&drop"
  echo "vgs_$point = $&gate"
  echo "vr2_$point = $&step"
end
.endc
.end
