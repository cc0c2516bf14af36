buffer_stab: iv_buffer loop gain and closed-loop bandwidth driving the DC path, at the converter's own G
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

* the whole converter, whose operating point gives G at each current; it is
* switched off while the buffer is benched
Vsupply_conv vdd_conv 0 {vdd}
Vphoto_conv photo_conv 0 {vdd}
Iphoto_conv photo_conv in_conv 10n
Cdiode_conv photo_conv in_conv 5p
Cload_conv out_conv 0 1p
Xconv vdd_conv 0 in_conv out_conv iv_converter

.option keepopinfo

.control
set num_threads=1
setplot const
let setting = 1
let pms = vector(6) * 0
let bws = vector(6) * 0
let pm_found = vector(6) * 0
let bw_found = vector(6) * 0
let missing = 0
let settled = 0
let level = 0
let vdd_level = 0
let tries = 0
set track_max = 0
set idd_max = 0
let k = 0
let a_last = 3.05
foreach point 10n 30u 100u 150u 200u 300u

  * G from the converter's operating point, solved from a clean circuit and
  * checked as in the op bench, with the buffer's side off
  let const.settled = 0
  foreach attempt 1 2 3 4 5
    if const.settled eq 0
      if $?seeded
        alterparam seed_point = $&const.k
      end
      reset
      let const.vdd_level = @vsupply_conv[dc]
      alter iphoto_conv dc = $point
      foreach source vsupply vphoto vsupply_closed vsupply_bias vgate vgate_closed
        alter $source dc = 0
      end
      foreach source iphoto iphoto_closed ibn ibp ibn_closed ibp_closed
        alter $source dc = 0
      end
      * a rerun of the first pass starts from another setting
      let const.setting = $attempt
      if $?attempt_shift
        let const.setting = $attempt + $attempt_shift
        if const.setting gt 5
          let const.setting = const.setting - 5
        end
      end
      if const.setting eq 1
        option gminsteps=1 rshunt=1e15 gminfactor=10 reltol=1e-4
      end
      if const.setting eq 2
        option gminsteps=1 rshunt=1e15 gminfactor=3 reltol=1e-4
      end
      if const.setting eq 3
        option gminsteps=1 rshunt=1e14 gminfactor=10 reltol=1e-4
      end
      if const.setting eq 4
        option gminsteps=1 rshunt=1e15 gminfactor=5 reltol=1e-4
      end
      if const.setting eq 5
        option gminsteps=1 rshunt=1e15 gminfactor=10 reltol=1e-3
      end
      if $?seeded eq 0
        option noopiter
      end
      let const.tries = const.tries + 1
      op
      let outside = (v(out_conv) lt -0.05) + (v(out_conv) gt 3.05) + (v(in_conv) lt -0.05) + (v(in_conv) gt 3.05)
      let outside = outside + (v(xconv.a) lt -0.05) + (v(xconv.a) gt 3.05)
      let outside = outside + (v(xconv.g) lt -0.05) + (v(xconv.g) gt 3.05)
      let divider = abs(v(xconv.vref) - v(xconv.xref.tap))
      * A falls as the current rises, so an A above the last point's is a
      * false state, one that holds a DC path body far past the rails
      let outside = outside + (v(xconv.a) gt const.a_last + 1m)
      if outside eq 0 & divider lt 1m
        let const.settled = 1
        let const.a_last = v(xconv.a)
        if $?seed_write
          write seed_{$&const.k}.raw
        end
        let const.level = v(xconv.g)
      end
    end
  end
  if const.settled eq 0
    echo "no settled operating point at $point"
    let const.missing = 1
  end

  if const.settled eq 1
    * Newton fails from zero on the closed loop and gmin stepping takes twice
    * as long as source stepping alone, so only source stepping is used with
    * the converter off. Should that fail, ngspice falls back to a transient
    * op that can settle wrong; the tracking figures then read hundreds of mV.
    if $?seeded
      alterparam seed_point = -1
      reset
    end
    alter vsupply_conv dc = 0
    alter vphoto_conv dc = 0
    alter iphoto_conv dc = 0
    foreach source vsupply vphoto vsupply_closed vsupply_bias
      alter $source dc = $&const.vdd_level
    end
    foreach source ibn ibp ibn_closed ibp_closed
      alter $source dc = 10u
    end
    alter iphoto dc = $point
    alter iphoto_closed dc = $point
    alter vgate dc = $&const.level
    alter vgate_closed dc = $&const.level
    option noopiter gminsteps=0 rshunt=1e15 reltol=1e-3
    echo "g_$point = $&const.level"
    ac dec 20 100k 10g

    * tracking and supply current, from the operating point kept beside the .ac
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
      let j = first - 1
      let t = gain[j] / (gain[j] - gain[j + 1])
      let pm = 180 + phase[j] + t * (phase[j + 1] - phase[j])
      let ugb = real(frequency[j]) * (real(frequency[j + 1]) / real(frequency[j]))^t / 1e6
      echo "pm_$point = $&pm"
      echo "ugb_{$point}_mhz = $&ugb"
      let const.pms[const.k] = pm
      let const.pm_found[const.k] = 1
    end

    * closed-loop -3 dB of A against G
    let response = db(v(a_closed) / v(g_closed))
    let peak = vecmax(response) - response[0]
    let peak = peak * (peak gt 0.01)
    echo "peak_{$point}_db = $&peak"
    let floor = response[0] - 3
    let first = vecmin(position + steps * (response ge floor))
    if first > 0 & first < steps
      let j = first - 1
      let t = (response[j] - floor) / (response[j] - response[j + 1])
      let bw = real(frequency[j]) * (real(frequency[j + 1]) / real(frequency[j]))^t / 1e6
      echo "bw_{$point}_mhz = $&bw"
      let const.bws[const.k] = bw
      let const.bw_found[const.k] = 1
    end
    setplot const
  end
  let const.k = const.k + 1
end
setplot const
echo "op_solves = $&tries"
echo "track_max_mv = $track_max"
echo "idd_max_ua = $idd_max"

* smallest over every point; a point without a crossing or an edge leaves no figure
if missing eq 0
  if vecmin(pm_found) > 0
    let pm_min = vecmin(pms)
    echo "pm_min = $&pm_min"
  end
  if vecmin(bw_found) > 0
    let bw_min = vecmin(bws)
    echo "bw_min_mhz = $&bw_min"
  end
end
.endc
.end
