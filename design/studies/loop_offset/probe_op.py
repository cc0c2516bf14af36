#!/usr/bin/env python3
"""Operating point of every MOS in an iv_loop netlist, with the output held at 1.3 V.

usage: probe_op.py HEADER NETLIST [WORKDIR]

HEADER is the model and corner part of a signoff run deck (everything before
its '.include cells.spice'), with MC_MM_SWITCH set to 0 for the nominal point.
Prints one row per device: w, l, id, gm, gm/id, vgs, vds, vdsat and the
single-device Vt sigma from the kit's matching constant.
"""
import math
import os
import re
import subprocess
import sys

AVT_MV_UM = {"nfet": 8.2, "pfet": 12.0}

header, netlist = sys.argv[1], sys.argv[2]
workdir = sys.argv[3] if len(sys.argv) > 3 else "build/study_loop/probe"
os.makedirs(workdir, exist_ok=True)

# devices of the iv_loop subcircuit
devices = []
for line in open(netlist):
    fields = line.split()
    if not fields or not fields[0].upper().startswith("XM"):
        continue
    kind = re.search(r"sky130_fd_pr__([np]fet)_g5v0d10v5", line).group(1)
    size = dict(re.findall(r"(\w+)=([\d.]+)", line))
    devices.append((fields[0].lower(), kind, float(size["w"]), float(size["l"])))

# deck
lines = [open(header).read(), f".include {os.path.abspath(netlist)}"]
lines.append(open("design/studies/loop_offset/loop_op_circuit.sp").read())
lines.append(".control\nset num_threads=1\nop")
lines.append("print -i(vdd) i(vout)")
for name, kind, _, _ in devices:
    model = f"@m.xdut.{name}.msky130_fd_pr__{kind}_g5v0d10v5"
    for parameter in ("id", "gm", "vgs", "vds", "vdsat"):
        lines.append(f"print {model}[{parameter}]")
lines.append(".endc\n.end\n")
deck = os.path.join(workdir, "probe.sp")
open(deck, "w").write("* iv_loop operating point probe\n" + "\n".join(lines))
log = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True).stdout

values = {}
for match in re.finditer(r"^@m\.xdut\.(\w+)\.\S+\[(\w+)\] = (\S+)", log, re.M):
    values[(match.group(1), match.group(2))] = float(match.group(3))
supply = re.search(r"^-i\(vdd\) = (\S+)", log, re.M)
output = re.search(r"^i\(vout\) = (\S+)", log, re.M)
print(f"idd_ua {float(supply.group(1)) * 1e6:.4f}  iout_pa {float(output.group(1)) * 1e12:.3f}")
print(f"{'device':8} {'w':>5} {'l':>5} {'id_na':>9} {'gm_ns':>9} {'gm/id':>7} {'vgs':>7} {'vds':>7} {'vdsat':>7} {'svt_mv':>7}")
for name, kind, w, l in devices:
    current = abs(values[(name, "id")]) * 1e9
    gm = values[(name, "gm")] * 1e9
    sigma = AVT_MV_UM[kind] / math.sqrt(w * l)
    print(f"{name:8} {w:5g} {l:5g} {current:9.3f} {gm:9.3f} {gm / current:7.2f} "
          f"{values[(name, 'vgs')]:7.3f} {values[(name, 'vds')]:7.3f} {values[(name, 'vdsat')]:7.3f} {sigma:7.3f}")
