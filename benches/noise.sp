iv_converter input-referred noise at 10 nA
Vdd vdd 0 {vdd}
Vpd vpd 0 3.0
Iin vpd in dc 10n ac 1
Cpd vpd in 5p
Cload out 0 1p
Xdut vdd 0 in out iv_converter

.control
set num_threads=1
op
* lin, so that the sweep ends on 2 MHz exactly
noise v(out) iin lin 400 30k 2meg
setplot noise2
let total = inoise_total * 1e9
echo "in_rms_na = $&total"
setplot noise1
let density = inoise_spectrum * 1e12
let low = density[0]
let high = density[length(density) - 1]
echo "in_30k_pa = $&low"
echo "in_2meg_pa = $&high"
.endc
.end
