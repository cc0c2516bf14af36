iv_converter input-referred noise at 10 nA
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
let settled = 0
let tries = 0
let lift = 0

* as in the op bench, the operating point is checked for a state that breaks
* KCL and solved again with other gmin-stepping settings
foreach attempt 1 2 3 4 5
  if const.settled eq 0
    if $?seeded
      alterparam seed_point = 0
    end
    reset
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
    * lin, so that the sweep ends on 2 MHz exactly
    noise v(out) iin lin 400 30k 2meg
    setplot previous
    setplot previous
    let outside = (v(out) lt -0.05) + (v(out) gt 3.05) + (v(in) lt -0.05) + (v(in) gt 3.05)
    let outside = outside + (v(xdut.a) lt -0.05) + (v(xdut.a) gt 3.05)
    let outside = outside + (v(xdut.g) lt -0.05) + (v(xdut.g) gt 3.05)
    let divider = abs(v(xdut.vref) - v(xdut.xref.tap))
    if outside eq 0 & divider lt 1m
      let const.settled = 1
      let const.lift = (v(xdut.a) - v(in)) * 1e3
      if $?seed_write
        write seed_{0}.raw
      end
    end
    setplot next
    setplot next
  end
end

echo "op_solves = $&const.tries"
if const.settled eq 1
  let total = inoise_total * 1e9
  echo "in_rms_na = $&total"

  * A above IN forward-biases the path's n+ drains into the p-well on A
  let lift_signed = const.lift
  let lift_size = abs(lift_signed)
  echo "a_in_signed_mv = $&lift_signed"
  echo "a_in_mv = $&lift_size"
  setplot previous
  let density = inoise_spectrum * 1e12
  let low = density[0]
  let high = density[length(density) - 1]
  echo "in_30k_pa = $&low"
  echo "in_2meg_pa = $&high"
else
  echo "no settled operating point at 10n"
end
.endc
.end
