iv_converter 40 kHz sine against .ac at 10 nA and 300 uA
Vdd vdd 0 {vdd}
Vpd vpd 0 3.0
Iin vpd in dc 10n ac 1 sin(10n 5n 40k)
Cpd vpd in 5p
Cload out 0 1p
Xdut vdd 0 in out iv_converter

* a 0.5 mV output swing on 2.2 V needs tighter tolerances than the defaults
.options vntol=1e-7 abstol=1e-14 method=gear

.control
set num_threads=1
setplot const
let setting = 1
let deltas = vector(2) * 0
let levels = vector(2) * 0
let settled = 0
let tries = 0
let missing = 0
let k = 0
let a_last = 3.05
foreach point 10n 300u

  * as in the op bench, the operating point (the first time point here) is
  * checked for a state that breaks KCL and solved again with other gmin-stepping settings
  let const.settled = 0
  foreach attempt 1 2 3 4 5
    if const.settled eq 0
      if $?seeded
        alterparam seed_point = $&const.k
      end
      reset
      alter @iin[sin] = [ $point 5n 40k ]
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
      * the same solve as an op first, so that a false state is refused before
      * a transient runs on it (one at IN = 70 kV crawled for 30 minutes)
      op
      let outside = (v(out) lt -0.05) + (v(out) gt 3.05) + (v(in) lt -0.05) + (v(in) gt 3.05)
      let outside = outside + (v(xdut.a) lt -0.05) + (v(xdut.a) gt 3.05)
      let outside = outside + (v(xdut.g) lt -0.05) + (v(xdut.g) gt 3.05)
      let divider = abs(v(xdut.vref) - v(xdut.xref.tap))
      * A falls as the current rises, so an A above the last point's is a
      * false state, one that holds a DC path body far past the rails
      let outside = outside + (v(xdut.a) gt const.a_last + 1m)
      if outside eq 0 & divider lt 1m
        if $?seed_write
          write seed_{$&const.k}.raw
        end
        tran 250n 150u 0 250n
        let outside = (v(out)[0] lt -0.05) + (v(out)[0] gt 3.05) + (v(in)[0] lt -0.05) + (v(in)[0] gt 3.05)
        let outside = outside + (v(xdut.a)[0] lt -0.05) + (v(xdut.a)[0] gt 3.05)
        let outside = outside + (v(xdut.g)[0] lt -0.05) + (v(xdut.g)[0] gt 3.05)
        let divider = abs(v(xdut.vref)[0] - v(xdut.xref.tap)[0])
        if outside eq 0 & divider lt 1m
          let const.settled = 1
          let const.a_last = v(xdut.a)[0]
        end
      end
    end
  end

  if const.settled eq 1
    * vectors, not meas, which keeps only seven digits of a 2.2 V level
    let early = time lt 100u
    let top = vecmax(v(out) - 10 * early)
    let bottom = vecmin(v(out) + 10 * early)
    let large = db((top - bottom) / 2 / 5n)
    let const.levels[const.k] = large
    echo "tran_db_$point = $&large"

    ac lin 3 39k 41k
    meas ac flat find vdb(out) at=40k
    echo "ac_db_$point = $&flat"
    let const.deltas[const.k] = abs(const.levels[const.k] - flat)
  else
    echo "no settled operating point at $point"
    let const.missing = 1
  end
  let const.k = const.k + 1
end
setplot const
echo "op_solves = $&tries"
if missing eq 0
  let worst = vecmax(deltas)
  echo "ac_delta_db = $&worst"
end
.endc
.end
