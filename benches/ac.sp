iv_converter transimpedance and bandwidth over the twelve DC photocurrents
Vdd vdd 0 {vdd}
Vpd vpd 0 3.0
Iin vpd in dc 10n ac 1
Cpd vpd in 5p
Cload out 0 1p
Xdut vdd 0 in out iv_converter

.control
set num_threads=1
setplot const
let setting = 1
let gains = vector(12) * 0
let bands = vector(12) * 0
let errors = vector(12) * 0
let found = vector(12) * 0
let settled = 0
let tries = 0
let missing = 0
let k = 0
let a_last = 3.05
foreach point 10n 30n 100n 300n 1u 3u 10u 30u 100u 150u 200u 300u
  * as in the op bench, each operating point is checked for a state that
  * breaks KCL and solved again with other gmin-stepping settings
  let const.settled = 0
  foreach attempt 1 2 3 4 5
    if const.settled eq 0
      * every solve starts from a clean circuit, since one that began at the
      * last point's state has landed on a false one in a mismatch sample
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
        option keepopinfo rshunt=1e15 gminfactor=10 reltol=1e-4
      end
      if const.setting eq 2
        option keepopinfo rshunt=1e15 gminfactor=3 reltol=1e-4
      end
      if const.setting eq 3
        option keepopinfo rshunt=1e14 gminfactor=10 reltol=1e-4
      end
      if const.setting eq 4
        option keepopinfo rshunt=1e15 gminfactor=5 reltol=1e-4
      end
      if const.setting eq 5
        option keepopinfo rshunt=1e15 gminfactor=10 reltol=1e-3
      end
      if $?seeded eq 0
        option noopiter
      end
      let const.tries = const.tries + 1
      ac dec 50 100 1g
      setplot previous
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
      setplot next
    end
  end

  if const.settled eq 1
    meas ac tz find vdb(out) at=40k
    let const.gains[const.k] = tz
    echo "tz_$point = $&tz"
    let peak = vecmax(vdb(out)) - tz
    echo "peak_$point = $&peak"

    * the buffer's closed-loop gain A/G at 40 kHz, in the converter: its
    * departure from 1, in percent, in phase and in quadrature together
    let gain_error = mag(v(xdut.a) / v(xdut.g) - 1) * 100
    meas ac gerr find gain_error at=40k
    let const.errors[const.k] = gerr
    echo "gerr_$point = $&gerr"

    * upper -3 dB point by a walk from 40 kHz, so that a response that never
    * falls 3 dB leaves this point without a figure instead of an error
    let mag = vdb(out)
    let f = real(frequency)
    let n = length(f)
    let i = 0
    let hit = 0
    while i < n
      if f[i] > 40e3
        if mag[i] < tz - 3
          let hit = 1
          break
        end
      end
      let i = i + 1
    end
    if hit
      let slope = (tz - 3 - mag[i-1]) / (mag[i] - mag[i-1])
      let edge = 10^(log10(f[i-1]) + slope * (log10(f[i]) - log10(f[i-1])))
      let bw = edge / 1e6
      let const.bands[const.k] = bw
      let const.found[const.k] = 1
      echo "bw_$point = $&bw"
    end
  else
    echo "no settled operating point at $point"
    let const.missing = 1
  end
  let const.k = const.k + 1
end
setplot const
echo "op_solves = $&tries"
if missing eq 0
  let change = vecmax(abs(gains - gains[0]))
  let reference = gains[0]
  echo "tz_db = $&reference"
  echo "tz_change_db = $&change"
  let gerr_worst = vecmax(errors)
  echo "gain_error_pct = $&gerr_worst"
  if vecmin(found) > 0
    let lowest = vecmin(bands)
    echo "bw_mhz = $&lowest"
  end
end
.endc
.end
