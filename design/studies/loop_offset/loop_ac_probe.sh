#!/bin/sh
# Gm of an iv_loop netlist against frequency at tt_27, output held at 1.3 V:
# its magnitude and phase, with the input capacitance of INP.
# usage: sh design/studies/loop_offset/loop_ac_probe.sh HEADER NETLIST
header=$1
netlist=$2
deck=${PROBE_DIR:-build/study_loop/probe}/ac_probe.sp
mkdir -p "$(dirname "$deck")"
{
  echo "* iv_loop Gm against frequency"
  cat "$header"
  echo ".include $(realpath "$netlist")"
  sed 's/^Vinp inp 0 dc 2.2$/Vinp inp 0 dc 2.2 ac 0.5/; s/^Vinn inn 0 dc 2.2$/Vinn inn 0 dc 2.2 ac 0.5 180/' design/studies/loop_offset/loop_op_circuit.sp
  cat <<'CONTROL'
.control
set num_threads=1
op
foreach f 10 1e3 1e4 4e4 1e5 3e5 1e6
  ac lin 1 $f $f
  let magnitude = abs(i(vout)) * 1e9
  let phase = 180 / pi * cph(i(vout))
  echo "f = $f  gm_ns = $&magnitude  phase_deg = $&phase"
end
* INP alone at 10 kHz, INN quiet
alter vinn acmag = 0
alter vinp acmag = 1
ac lin 1 1e4 1e4
let cin = imag(-i(vinp)) / (2 * pi * 1e4) * 1e15
echo "cin_inp_ff = $&cin"
.endc
.end
CONTROL
} > "$deck"
ngspice -b "$deck" 2>&1 | grep -E "^(f =|cin)"
