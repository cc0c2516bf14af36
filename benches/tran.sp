iv_converter 40 kHz sine against .ac at 10 nA and 300 uA
Vdd vdd 0 {vdd}
Vpd vpd 0 3.0
Iin vpd in dc 10n ac 1 sin(10n 5n 40k)
Cpd vpd in 5p
Cload out 0 1p
Xdut vdd 0 in out iv_converter

* a 0.5 mV output swing on 2.2 V needs tighter tolerances than the defaults
.options reltol=1e-4 vntol=1e-7 abstol=1e-14 method=gear

.control
set num_threads=1
setplot const
let deltas = vector(2)
let flats = vector(2)
let k = 0
foreach point 10n 300u
  alter @iin[sin] = [ $point 5n 40k ]
  alter iin dc = $point
  ac lin 3 39k 41k
  meas ac flat find vdb(out) at=40k
  let const.flats[const.k] = flat
  echo "ac_db_$point = $&flat"
  tran 250n 150u 0 250n
  * vectors, not meas, which keeps only seven digits of a 2.2 V level
  let early = time lt 100u
  let top = vecmax(v(out) - 10 * early)
  let bottom = vecmin(v(out) + 10 * early)
  let large = db((top - bottom) / 2 / 5n)
  let delta = abs(large - const.flats[const.k])
  let const.deltas[const.k] = delta
  echo "tran_db_$point = $&large"
  let const.k = const.k + 1
end
setplot const
let worst = vecmax(deltas)
echo "ac_delta_db = $&worst"
.endc
.end
