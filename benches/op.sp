iv_converter operating point over the six DC photocurrents
Vdd vdd 0 {vdd}
Vpd vpd 0 3.0
Iin vpd in 10n
Cpd vpd in 5p
Cload out 0 1p
Xdut vdd 0 in out iv_converter

.control
set num_threads=1
setplot const
let outs = vector(6) * 0
let supplies = vector(6) * 0
let tracks = vector(6) * 0
let k = 0
foreach point 10n 100n 1u 10u 100u 300u
  alter iin dc = $point
  op
  let const.outs[const.k] = v(out)
  let const.supplies[const.k] = -i(vdd)
  let const.tracks[const.k] = abs(v(xdut.a) - v(xdut.g))
  echo "out_$point = $&v(out)"
  echo "a_$point = $&v(xdut.a)"
  let const.k = const.k + 1
end
setplot const
let shift = vecmax(abs(outs - outs[0])) * 1000
let idd = vecmax(supplies) * 1000
let worst_track = vecmax(tracks) * 1000
echo "dc_shift_mv = $&shift"
echo "idd_ma = $&idd"
echo "buf_track_mv = $&worst_track"
.endc
.end
