#!/usr/bin/env python3
"""Figures of the loop_offset runs kept in one folder: a row per corner or
sample, then the mean and sigma of each figure over the samples.

usage: summary.py FOLDER
"""
import math
import os
import re
import sys

folder = sys.argv[1]
names = ("vos_mv", "gm_ns", "a0", "idd_ua", "gm_ns_045", "gm_ns_220", "a0_045", "a0_220")
rows = {}
for run in sorted(os.listdir(folder), key=lambda n: [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", n)]):
    log = os.path.join(folder, run, "run.log")
    if not os.path.exists(log):
        continue
    figures = dict(re.findall(r"^(\w+) = (\S+)", open(log).read(), re.M))
    rows[run] = {n: float(figures[n]) for n in names if n in figures}

print(f"{'run':20} " + " ".join(f"{n:>10}" for n in names[:4]))
for run, figures in rows.items():
    print(f"{run:20} " + " ".join(f"{figures.get(n, float('nan')):10.4g}" for n in names[:4]))

samples = {run: f for run, f in rows.items() if "_sample_" in run}
if samples:
    for name in names[:4]:
        values = [f[name] for f in samples.values() if name in f]
        if len(values) < 2:
            continue
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        print(f"{name}: {len(values)} samples, mean {mean:.4g}, sigma {sigma:.4g}, "
              f"least {min(values):.4g}, greatest {max(values):.4g}")
    print(f"runs without figures: {len([f for f in samples.values() if 'vos_mv' not in f])}")
