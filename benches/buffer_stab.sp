buffer_stab: iv_buffer loop gain and closed-loop bandwidth driving the DC path
.param vdd=3.0

* loop broken at INN
Vsupply vdd 0 {vdd}
Vphoto photo 0 {vdd}
Iphoto photo in 10n
Cdiode in 0 5p
Xpath in a vdd 0 dcpath
Vgate g 0 2.19
Xbuffer vdd 0 g inn a vbn vbp iv_buffer
Lbreak a inn 1k
Cinject inject inn 1
Vinject inject 0 dc 0 ac 1

* closed loop
Vsupply_closed vdd_closed 0 {vdd}
Iphoto_closed photo in_closed 10n
Cdiode_closed in_closed 0 5p
Xpath_closed in_closed a_closed vdd_closed 0 dcpath
Vgate_closed g_closed 0 dc 2.19 ac 1
Xbuffer_closed vdd_closed 0 g_closed a_closed a_closed vbn_closed vbp_closed iv_buffer

* bias diodes of the shared bias block, one pair per buffer
Vsupply_bias vdd_bias 0 {vdd}
Ibn vdd_bias vbn 10u
XMBN vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
Ibp vbp 0 10u
XMBP vbp vbp vdd_bias vdd_bias sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
Ibn_closed vdd_bias vbn_closed 10u
XMBN_closed vbn_closed vbn_closed 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
Ibp_closed vbp_closed 0 10u
XMBP_closed vbp_closed vbp_closed vdd_bias vdd_bias sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2

* Newton fails from zero on the closed loop and gmin stepping takes twice as long
* as source stepping alone, so only source stepping is used. Should that fail,
* ngspice falls back to a transient op that can settle wrong; the tracking
* figures then read hundreds of mV. Each .ac keeps its operating point as a
* plot of its own, read for tracking and supply current.
.option keepopinfo noopiter gminsteps=0

.control
set num_threads=1
* G of the converter at each current
compose levels values 2.19 2.10 1.60 1.40 1.10 0.55
compose currents values 10n 100n 1u 10u 100u 300u
let index = 0
set track_max = 0
set idd_max = 0
foreach point 10n 100n 1u 10u 100u 300u
  let level = levels[index]
  let current = currents[index]
  alter vgate dc = $&level
  alter vgate_closed dc = $&level
  alter iphoto dc = $&current
  alter iphoto_closed dc = $&current
  ac dec 20 100k 10g

  * tracking and supply current
  setplot previous
  let track = 1000 * abs(v(a) - v(g))
  let supply = -1e6 * i(vsupply)
  echo "track_{$point}_mv = $&track"
  echo "idd_{$point}_ua = $&supply"
  let worst = ($track_max gt track) * $track_max + ($track_max le track) * track
  set track_max = $&worst
  let worst = ($idd_max gt supply) * $idd_max + ($idd_max le supply) * supply
  set idd_max = $&worst
  setplot next

  let steps = length(frequency)
  let position = vector(steps)

  * phase margin at the first 0 dB crossing
  let loop = -v(a) / v(inn)
  let gain = db(loop)
  let phase = 180 / pi * cph(loop)
  let first = vecmin(position + steps * (gain ge 0))
  if first > 0 & first < steps
    let k = first - 1
    let t = gain[k] / (gain[k] - gain[k + 1])
    let pm = 180 + phase[k] + t * (phase[k + 1] - phase[k])
    let ugb = real(frequency[k]) * (real(frequency[k + 1]) / real(frequency[k]))^t / 1e6
    echo "pm_$point = $&pm"
    echo "ugb_{$point}_mhz = $&ugb"
    set pm_$point = $&pm
  end

  * closed-loop -3 dB of A against G
  let response = db(v(a_closed) / v(g_closed))
  let peak = vecmax(response) - response[0]
  let peak = peak * (peak gt 0.01)
  echo "peak_{$point}_db = $&peak"
  let floor = response[0] - 3
  let first = vecmin(position + steps * (response ge floor))
  if first > 0 & first < steps
    let k = first - 1
    let t = (response[k] - floor) / (response[k] - response[k + 1])
    let bw = real(frequency[k]) * (real(frequency[k + 1]) / real(frequency[k]))^t / 1e6
    echo "bw_{$point}_mhz = $&bw"
    set bw_$point = $&bw
  end
  let index = index + 1
end
echo "track_max_mv = $track_max"
echo "idd_max_ua = $idd_max"

* worse of the two ends
if $?pm_10n
  if $?pm_300u
    let pm_min = ($pm_10n lt $pm_300u) * $pm_10n + ($pm_10n ge $pm_300u) * $pm_300u
    echo "pm_min = $&pm_min"
  end
end
if $?bw_10n
  if $?bw_300u
    let bw_min = ($bw_10n lt $bw_300u) * $bw_10n + ($bw_10n ge $bw_300u) * $bw_300u
    echo "bw_min_mhz = $&bw_min"
  end
end
.endc
.end
