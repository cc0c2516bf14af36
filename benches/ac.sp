iv_converter transimpedance and bandwidth over the six DC photocurrents
Vdd vdd 0 {vdd}
Vpd vpd 0 3.0
Iin vpd in dc 10n ac 1
Cpd vpd in 5p
Cload out 0 1p
Xdut vdd 0 in out iv_converter

.control
set num_threads=1
setplot const
let gains = vector(6) * 0
let bands = vector(6) * 0
let found = vector(6) * 0
let k = 0
foreach point 10n 100n 1u 10u 100u 300u
  alter iin dc = $point
  ac dec 50 100 1g
  meas ac tz find vdb(out) at=40k
  let const.gains[const.k] = tz
  echo "tz_$point = $&tz"
  let peak = vecmax(vdb(out)) - tz
  echo "peak_$point = $&peak"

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
  let const.k = const.k + 1
end
setplot const
let change = vecmax(abs(gains - gains[0]))
let reference = gains[0]
echo "tz_db = $&reference"
echo "tz_change_db = $&change"
if vecmin(found) > 0
  let lowest = vecmin(bands)
  echo "bw_mhz = $&lowest"
end
.endc
.end
