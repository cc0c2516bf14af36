iv_converter input-referred noise at 10 nA
Vdd vdd 0 {vdd}
Vpd vpd 0 3.0
Iin vpd in dc 10n ac 1
Cpd vpd in 5p
Cload out 0 1p
Xdut vdd 0 in out iv_converter

.control
set num_threads=1
option noopiter keepopinfo
setplot const
let settled = 0
let tries = 0

* as in the op bench, the operating point is checked for a state that breaks
* KCL and solved again from other tolerances
foreach tolerance 1e-4 1e-5 3e-5 3e-4
  if const.settled eq 0
    option reltol=$tolerance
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
    end
    setplot next
    setplot next
  end
end

echo "op_solves = $&const.tries"
if const.settled eq 1
  let total = inoise_total * 1e9
  echo "in_rms_na = $&total"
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
