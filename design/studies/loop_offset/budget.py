#!/usr/bin/env python3
"""Input offset budget of an iv_loop netlist, term by term, by hand.

usage: budget.py HEADER NETLIST [GM_NS]

Each term is the sigma of the input-referred offset from one group of devices:
sigma_vt (the kit's A_vt / sqrt(w l), divided by the root of the units in a
composite) times the group's transconductance, over Gm. A string of K units in
series with one gate counts as one device of length K l, so its gm/Id is that
of one unit at K times the string's current; the diode-connected loads give it
for the PMOS strings, and a unit at that current gives it for the NMOS sink.
Gm is the hand figure 1 / (split (n R / 2 + 1 / gm_pair)) times the copy's
current over the split of the load current, or GM_NS when it is given.
"""
import math
import os
import re
import subprocess
import sys

AVT_MV_UM = {"nfet": 8.2, "pfet": 12.0}
AR_PCT_UM = 4.64
UT = 0.025852 * (273.15 + 27) / 300.0

header, netlist = sys.argv[1], sys.argv[2]
gm_given = float(sys.argv[3]) * 1e-9 if len(sys.argv) > 3 else None
workdir = os.environ.get("PROBE_DIR", "build/study_loop/probe")
os.makedirs(workdir, exist_ok=True)

# devices
devices = {}
resistors = []
for line in open(netlist):
    fields = line.split()
    if not fields:
        continue
    name = fields[0].lower()
    if name.startswith("xm"):
        kind = re.search(r"sky130_fd_pr__([np]fet)_g5v0d10v5", line).group(1)
        size = dict(re.findall(r"(\w+)=([\d.]+)", line))
        devices[name] = {"kind": kind, "w": float(size["w"]), "l": float(size["l"]),
                         "drain": fields[1].lower(), "gate": fields[2].lower(), "source": fields[3].lower()}
    elif name.startswith("xr"):
        resistors.append((fields[1].lower(), fields[2].lower(), float(re.search(r"l=([\d.]+)", line).group(1))))


def group(pattern):
    return sorted(n for n in devices if re.fullmatch(pattern, n))


pair_p, pair_n = group(r"xm1(_\d+)?"), group(r"xm2(_\d+)?")
tails = group(r"xmt\d+")
loads_p, loads_n = group(r"xmlp\d+"), group(r"xmln\d+")
copy_p, copy_n = group(r"xmsu\d*"), group(r"xmfu\d*")
sink_in, sink_out = group(r"xmmu\d*"), group(r"xmou\d*")
sink = devices[sink_out[0]]
# sink units in series (a string) or in parallel
sink_parallel = len({devices[n]["drain"] for n in sink_out}) == 1 and len(sink_out) > 1
sink_series, sink_parallel = (1, len(sink_out)) if sink_parallel else (len(sink_out), 1)

# operating point, and one NMOS unit at the sink string's current times its length
probe = os.path.join(workdir, "budget.sp")
deck = ["* iv_loop offset budget probe", open(header).read(),
        f".include {os.path.abspath(netlist)}",
        open("design/studies/loop_offset/loop_op_circuit.sp").read(),
        "Iequivalent vdd sense 1n",
        f"XMequivalent sense sense 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={sink['w']:g} l={sink['l']:g}",
        ".control", "set num_threads=1", "op",
        f"let equivalent = {sink_series / sink_parallel} * abs(@m.xdut.{sink_out[-1]}.msky130_fd_pr__nfet_g5v0d10v5[id])",
        "alter iequivalent dc = $&equivalent", "op", "print -i(vdd) i(vout)",
        "print @m.xmequivalent.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xmequivalent.msky130_fd_pr__nfet_g5v0d10v5[id]"]
for name, device in devices.items():
    model = f"@m.xdut.{name}.msky130_fd_pr__{device['kind']}_g5v0d10v5"
    deck += [f"print {model}[{p}]" for p in ("id", "gm", "gmbs")]
deck += [".endc", ".end", ""]
open(probe, "w").write("\n".join(deck))
log = subprocess.run(["ngspice", "-b", probe], capture_output=True, text=True).stdout
values = {}
for match in re.finditer(r"^@m\.(?:xdut\.)?(\w+)\.\S+\[(\w+)\] = (\S+)", log, re.M):
    values[(match.group(1), match.group(2))] = float(match.group(3))

# copy of the INN current into the output, through the sink only at balance
fixed = {}
for name in devices:
    fixed[name] = {p: values[(name, p)] for p in ("id", "gm", "gmbs")}
    fixed[name]["id"] = abs(fixed[name]["id"])


def sigma_vt(names):
    """composite Vt sigma: units in parallel or in series average alike"""
    device = devices[names[0]]
    return AVT_MV_UM[device["kind"]] / math.sqrt(device["w"] * device["l"] * len(names)) * 1e-3


i_pair = sum(fixed[n]["id"] for n in pair_p)
gm_pair = sum(fixed[n]["gm"] for n in pair_p)
n_pair = 1 + sum(fixed[n]["gmbs"] for n in pair_p) / gm_pair
i_out = fixed[copy_p[-1]]["id"]
split = len(loads_p) * len(copy_p)
gm_id_load = fixed[loads_p[0]]["gm"] / fixed[loads_p[0]]["id"]
gm_id_sink = values[("xmequivalent", "gm")] / abs(values[("xmequivalent", "id")])

# degeneration: chain units from source_inp to source_inn, or two halves to the tail
unit_ohm = 2000 * (20 - 0.0592) / (0.69 - 0.056) + 2 * 188.2 / (0.69 - 0.056 + 1.41)
single_tail = len({devices[n]["drain"] for n in tails}) == 1
units = len(resistors)
resistance = units * unit_ohm
gm_hand = (i_out / (i_pair / split)) / (split * (n_pair * resistance / 2 + 1 / gm_pair))
gm = gm_given or gm_hand

terms = []
terms.append(("pair, INP side", sigma_vt(pair_p)))
terms.append(("pair, INN side", sigma_vt(pair_n)))
if single_tail:
    # a tail current through unequal halves: n I (R1 - R2)
    half = units // 2
    sigma_half = AR_PCT_UM / 100 / math.sqrt(0.69 * 20 * half) * half * unit_ohm
    terms.append(("degeneration halves", n_pair * i_pair * sigma_half * math.sqrt(2)))
else:
    # unequal tails: the difference flows through R, n R / 2 per unit of tail current each
    for name in tails:
        terms.append((f"tail {name}", n_pair * resistance / 2 * fixed[name]["gm"] * sigma_vt([name])))
gm_copy = i_out * gm_id_load
for label, copy, loads in (("INP", copy_p, loads_p), ("INN", copy_n, loads_n)):
    terms.append((f"{label} copy, {len(copy)} in series", gm_copy / gm * sigma_vt(copy)))
    terms.append((f"{label} loads, {len(loads)} in parallel", gm_copy / gm * sigma_vt(loads)))
gm_sink = i_out * gm_id_sink
arrangement = "in parallel" if sink_parallel > 1 else "in series"
terms.append((f"sink input, {len(sink_in)} {arrangement}", gm_sink / gm * sigma_vt(sink_in)))
terms.append((f"sink output, {len(sink_out)} {arrangement}", gm_sink / gm * sigma_vt(sink_out)))

print(f"split 1:{split}, R {resistance / 1e6:.3f} MOhm, pair {i_pair * 1e9:.1f} nA a side, "
      f"gm/Id {gm_pair / i_pair:.2f}, n {n_pair:.3f}, output {i_out * 1e9:.3f} nA")
print(f"gm/Id: loads {gm_id_load:.2f}, one sink unit at {sink_series}/{sink_parallel} of the output current {gm_id_sink:.2f}")
print(f"Gm hand {gm_hand * 1e9:.3f} nS" + (f", used {gm * 1e9:.3f} nS" if gm_given else "")
      + f"; output over Gm {i_out / gm * 1e3:.1f} mV")
total = 0
for label, sigma in terms:
    total += sigma ** 2
    print(f"  {label:32} {sigma * 1e3:7.2f} mV")
print(f"  {'total':32} {math.sqrt(total) * 1e3:7.2f} mV")
