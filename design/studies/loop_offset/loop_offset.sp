iv_loop input offset with the output held at 1.3 V, beside its transconductance, DC gain and supply current
Vdd vdd 0 {vdd}
Vbias bias 0 {vdd}

* shared bias diodes, fed apart from the OTA's supply
Ibn bias vbn 10u
XMBN vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
Ibp vbp 0 10u
XMBP vbp vbp bias bias sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2

Vinp inp 0 dc 2.2 ac 0.5
Vinn inn 0 dc 2.2 ac 0.5 180
Vout out 0 dc 1.3 ac 0
Xdut vdd 0 inp inn out vbn vbp iv_loop

.control
set num_threads=1
setplot const
let gms = vector(3)
let gains = vector(3)
let supplies = vector(3)
let gm = 0
let gout = 0
let k = 0

* Gm, gain and supply at three output levels
foreach level 045 130 220
  setplot const
  let held = $level / 100
  alter vout dc = $&held
  op
  let const.supplies[const.k] = -i(vdd) * 1e6
  alter vinp acmag = 0.5
  alter vinn acmag = 0.5
  alter vout acmag = 0
  ac lin 1 0.1 0.1
  let const.gm = real(i(vout)) * 1e9
  alter vinp acmag = 0
  alter vinn acmag = 0
  alter vout acmag = 1
  ac lin 1 0.1 0.1
  let const.gout = -real(i(vout)) * 1e9
  setplot const
  let gain = gm / gout
  let gms[k] = gm
  let gains[k] = gain
  echo "gm_ns_$level = $&gm"
  echo "a0_$level = $&gain"
  let k = k + 1
end

* offset at 1.3 V
* Each step moves the input difference by -i_out/Gm with the Gm read at zero
* difference, so the steps converge linearly; four leave well under 1 pA.
setplot const
let offset = 0
let residual = 0
alter vout dc = 1.3
foreach step 1 2 3 4 5
  let high = 2.2 + const.offset / 2
  let low = 2.2 - const.offset / 2
  alter vinp dc = $&high
  alter vinn dc = $&low
  op
  let const.residual = i(vout) * 1e12
  let const.offset = const.offset - i(vout) / (const.gms[1] * 1e-9)
end
setplot const
let offset_mv = offset * 1e3
echo "vos_mv = $&offset_mv"
echo "vos_residual_pa = $&residual"

setplot const
let gm_worst = vecmax(gms)
let a0_worst = vecmin(gains)
let idd_worst = vecmax(supplies)
echo "gm_ns = $&gm_worst"
echo "a0 = $&a0_worst"
echo "idd_ua = $&idd_worst"
.endc
.end
