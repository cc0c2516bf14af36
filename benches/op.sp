iv_converter operating point over the twelve DC photocurrents
Vdd vdd 0 {vdd}
Vpd vpd 0 3.0
Iin vpd in 10n
Cpd vpd in 5p
Cload out 0 1p
Xdut vdd 0 in out iv_converter

.control
set num_threads=1
setplot const
let setting = 1
let outs = vector(12) * 0
let supplies = vector(12) * 0
let tracks = vector(12) * 0
let missing = 0
let settled = 0
let tries = 0
let k = 0
let a_last = 3.05
foreach point 10n 30n 100n 300n 1u 3u 10u 30u 100u 150u 200u 300u

  * ngspice can report convergence on a state that breaks KCL (a node past
  * the rails, or VREF off its divider while its filter carries no DC), so
  * each point is checked and, if need be, solved again with other
  * gmin-stepping settings
  let const.settled = 0
  foreach attempt 1 2 3 4 5
    if const.settled eq 0
      * every solve starts from a clean circuit, since one that began at the
      * last point's state has landed on a false one in a mismatch sample.
      * rshunt (1 or 10 fS at every node) keeps nodes that only gates reach
      * from going singular in gmin stepping, where they ran the kit's
      * res_xhigh_po expression into an overflow; it is under 0.3% of G's own
      * conductance. The rail check assumes the corners' 3 V supply.
      if $?seeded
        alterparam seed_point = $&const.k
      end
      reset
      alter iin dc = $point
      * a rerun of the first pass starts from another setting
      let const.setting = $attempt
      if $?attempt_shift
        let const.setting = $attempt + $attempt_shift
        if const.setting gt 5
          let const.setting = const.setting - 5
        end
      end
      if const.setting eq 1
        option rshunt=1e15 gminfactor=10 reltol=1e-4
      end
      if const.setting eq 2
        option rshunt=1e15 gminfactor=3 reltol=1e-4
      end
      if const.setting eq 3
        option rshunt=1e14 gminfactor=10 reltol=1e-4
      end
      if const.setting eq 4
        option rshunt=1e15 gminfactor=5 reltol=1e-4
      end
      if const.setting eq 5
        option rshunt=1e15 gminfactor=10 reltol=1e-3
      end
      if $?seeded eq 0
        option noopiter
      end
      let const.tries = const.tries + 1
      op
      let outside = (v(out) lt -0.05) + (v(out) gt 3.05) + (v(in) lt -0.05) + (v(in) gt 3.05)
      let outside = outside + (v(xdut.a) lt -0.05) + (v(xdut.a) gt 3.05)
      let outside = outside + (v(xdut.g) lt -0.05) + (v(xdut.g) gt 3.05)
      let divider = abs(v(xdut.vref) - v(xdut.xref.tap))
      * A falls as the current rises, so an A above the last point's is a
      * false state, one that holds a DC path body far past the rails
      let outside = outside + (v(xdut.a) gt const.a_last + 1m)
      if outside eq 0 & divider lt 1m
        let const.settled = 1
        let const.a_last = v(xdut.a)
        if $?seed_write
          write seed_{$&const.k}.raw
        end
      end
    end
  end

  if const.settled eq 1
    let const.outs[const.k] = v(out)
    let const.supplies[const.k] = -i(vdd)
    let const.tracks[const.k] = abs(v(xdut.a) - v(xdut.g))
    echo "out_$point = $&v(out)"
    echo "a_$point = $&v(xdut.a)"
  else
    echo "no settled operating point at $point"
    let const.missing = 1
  end
  let const.k = const.k + 1
end
setplot const
if missing eq 0
  let shift = vecmax(abs(outs - outs[0])) * 1000
  let idd = vecmax(supplies) * 1000
  let worst_track = vecmax(tracks) * 1000
  echo "dc_shift_mv = $&shift"
  echo "idd_ma = $&idd"
  echo "buf_track_mv = $&worst_track"
end
echo "op_solves = $&tries"
.endc
.end
