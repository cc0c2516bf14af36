#!/usr/bin/env python3
"""Write an iv_loop candidate: one tail into the middle of the degeneration,
PMOS loads of P units in parallel copied by strings of S units in series, and
an NMOS sink mirror of K units a side, in series or in parallel, whose gates a
follower may drive.

usage: make_loop.py OUT.spice key=value ...
keys (defaults in SIZES): tail_units, pair_units, pair_w, pair_l, half_units,
load_units (P), copy_units (S), unit_w, unit_l, sink_units (K in series),
sink_parallel (K in parallel), sink_w, sink_l, helper (1 adds the follower)

The installed iv_loop is
  make_loop.py OUT tail_units=4 pair_units=4 pair_w=10 pair_l=2 half_units=8 \
    load_units=17 copy_units=8 unit_w=1 unit_l=12 \
    sink_units=1 sink_parallel=20 sink_w=1 sink_l=20 helper=1
"""
import sys

SIZES = {
    "tail_units": 4,
    "pair_units": 4, "pair_w": 10, "pair_l": 2,
    "half_units": 10,
    "load_units": 8, "copy_units": 16, "unit_w": 1, "unit_l": 20,
    "sink_units": 16, "sink_w": 1, "sink_l": 20,
    "helper": 0, "sink_parallel": 1,
}

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def mos(name, drain, gate, source, bulk, model, w, l):
    area = 0.29 * w
    perimeter = 2 * (w + 0.29)
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={w:g} l={l:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def string(prefix, start, end, node, gate, bulk, model, w, l, count):
    """count units in series from start to end, sources toward start"""
    lines = []
    for index in range(1, count + 1):
        lower = start if index == 1 else f"{node}{index - 1}"
        upper = end if index == count else f"{node}{index}"
        lines.append(mos(f"{prefix}{index}", upper, gate, lower, bulk, model, w, l))
    return lines


def netlist(s):
    ratio = s["load_units"] * s["copy_units"]
    out = [
        f"* iv_loop: DC-loop OTA, degenerated NMOS pair with a 1:{ratio} split, about 8 nS",
        "* MOS junctions: ad = as = 0.29 w and pd = ps = 2 (w + 0.29), a contacted source and drain as drawn",
        f"* Each side's {s['load_units']} load units are copied by a string of {s['copy_units']} units in series, so the",
        "* copy averages many units at a large split. Longer strings match better but lag more at 40 kHz.",
        ".subckt iv_loop VDD VSS INP INN OUT VBN VBP",
        "",
        "* tail, into the middle of the degeneration",
        "* One tail feeds both halves, so its mismatch cannot set the offset; the halves' mismatch can, through I_tail.",
    ]
    for index in range(1, s["tail_units"] + 1):
        out.append(mos(f"XMT{index}", "tail", "VBN", "VSS", "VSS", NFET, 1, 20))

    out += ["", "* input pair"]
    for side, gate, drain, source in (("1", "INP", "drain_inp", "source_inp"),
                                      ("2", "INN", "drain_inn", "source_inn")):
        for index in range(1, s["pair_units"] + 1):
            out.append(mos(f"XM{side}_{index}", drain, gate, source, "VSS", NFET,
                           s["pair_w"], s["pair_l"]))

    half = s["half_units"]
    out += ["", f"* degeneration, two halves of {half} x 20 um"]
    for side, source in (("1", "source_inp"), ("2", "source_inn")):
        for index in range(1, half + 1):
            upper = source if index == 1 else f"half{side}_{index - 1}"
            lower = "tail" if index == half else f"half{side}_{index}"
            out.append(f"XR{side}_{index} {upper} {lower} VSS sky130_fd_pr__res_xhigh_po_0p69 l=20")

    w, l = s["unit_w"], s["unit_l"]
    for side, drain in (("INP", "drain_inp"), ("INN", "drain_inn")):
        out += ["", f"* loads, {side} side"]
        tag = "P" if side == "INP" else "N"
        for index in range(1, s["load_units"] + 1):
            out.append(mos(f"XML{tag}{index}", drain, drain, "VDD", "VDD", PFET, w, l))

    copy = s["copy_units"]
    out += ["", f"* output source, {copy} units in series"]
    out += string("XMSU", "VDD", "source_top", "source_string", "drain_inp", "VDD", PFET, w, l, copy)
    out.append(mos("XMSC", "OUT", "VBP", "source_top", "VDD", PFET, 1, 8))
    out += ["", f"* INN copy into the sink mirror, {copy} units in series"]
    out += string("XMFU", "VDD", "feed_top", "feed_string", "drain_inn", "VDD", PFET, w, l, copy)
    mirror_in = "mirror_in" if s["helper"] else "mirror"
    out.append(mos("XMFC", mirror_in, "VBP", "feed_top", "VDD", PFET, 1, 8))

    sink = s["sink_units"]
    arrangement = f"{s['sink_parallel']} units in parallel" if s["sink_parallel"] > 1 else f"{sink} units in series"
    out += ["", f"* sink mirror, low-voltage cascode, {arrangement} a side"]
    out.append(mos("XMMC", mirror_in, "VBN", "mirror_bottom", "VSS", NFET, 1, 4))
    if s["sink_parallel"] > 1:
        for index in range(1, s["sink_parallel"] + 1):
            out.append(mos(f"XMMU{index}", "mirror_bottom", "mirror", "VSS", "VSS", NFET, s["sink_w"], s["sink_l"]))
        for index in range(1, s["sink_parallel"] + 1):
            out.append(mos(f"XMOU{index}", "sink_bottom", "mirror", "VSS", "VSS", NFET, s["sink_w"], s["sink_l"]))
    else:
        out += string("XMMU", "VSS", "mirror_bottom", "mirror_string", "mirror", "VSS", NFET,
                      s["sink_w"], s["sink_l"], sink)
        out += string("XMOU", "VSS", "sink_bottom", "sink_string", "mirror", "VSS", NFET,
                      s["sink_w"], s["sink_l"], sink)
    out.append(mos("XMOC", "OUT", "VBN", "sink_bottom", "VSS", NFET, 1, 4))
    if s["helper"]:
        out += ["", "* follower driving the sink mirror's gates",
                "* It carries the gates' charge, so the mirror's area adds no pole at the 2 nA output current."]
        out.append(mos("XMH", "VDD", "mirror_in", "mirror", "VSS", NFET, 2, 1))
        out.append(mos("XMHB", "mirror", "VBN", "VSS", "VSS", NFET, 1, 20))
    out.append(".ends iv_loop")
    return "\n".join(out) + "\n"


sizes = dict(SIZES)
for argument in sys.argv[2:]:
    key, value = argument.split("=")
    if key not in sizes:
        sys.exit(f"make_loop: unknown key {key}")
    sizes[key] = float(value) if "." in value else int(value)
open(sys.argv[1], "w").write(netlist(sizes))
