# DC-loop OTA offset study

`iv_loop` held OUT at VREF plus an offset of sigma 41 mV (40 samples, tt_27). This study
brings it to 7.5 mV at the same Gm and keeps the OTA's phase at 40 kHz within 30 degrees.
Every figure below is on the schematic.

## Files

| File | What |
|---|---|
| `loop_offset.sp` | bench: Gm and a0 at OUT = 0.45, 1.3 and 2.2 V as loop_gm does, and `vos_mv`, the INP - INN that zeroes the output current at 1.3 V (five Newton steps on the Gm at 1.3 V) |
| `make_config.sh`, `run_study.sh`, `summary.py` | scratch configuration (`build/study_loop/NAME.toml`, run name `study_loop`), one run through `signoff sim`, its runs kept in `build/study_loop/runs/NAME.MODE` |
| `make_loop.py` | writes a candidate; its docstring gives the keys of the installed `iv_loop` |
| `budget.py` | offset budget by hand, term by term, from an .op of the nominal corner |
| `probe_op.py`, `loop_ac_probe.sh`, `loop_op_circuit.sp` | device operating points; Gm magnitude and phase against frequency, and INP's capacitance |
| `iv_loop_before.spice` | the OTA as it was |
| `iv_loop_long_strings.spice` | the series-parallel cell without the follower (below) |

    sh design/studies/loop_offset/run_study.sh NAME CELL.spice mc        # 40 samples, tt_27
    CORNERS='"tt_85", "ff_85"' sh design/studies/loop_offset/run_study.sh NAME CELL.spice mc
    sh design/studies/loop_offset/run_study.sh NAME CELL.spice corners   # nine corners
    python3 design/studies/loop_offset/budget.py HEADER CELL.spice [GM_NS]

HEADER is the part of a signoff run deck before its `.include cells.spice`, with
MC_MM_SWITCH set to 0.

## Budget

Each term is sigma_vt (the kit's 8.2 and 12 mV um over the root of the gate area, nfet and
pfet) times the group's gm over Gm. A string of units in series counts as one long device,
with the gm/Id of its load units. In the old cell the tails' difference flows through R, so
each tail adds n R/2 gm sigma_vt. In the new cell one tail feeds the middle of R and the halves'
mismatch adds n I_tail (R1 - R2). Hand Gm is used below; with the bench's Gm the new total is
9.0 mV.

| Term | Before | After |
|---|---|---|
| pair, each side | 2.59 | 0.92 |
| tails, each / degeneration halves | 3.10 / - | - / 1.27 |
| PMOS copy, each side | 25.10 (1 unit) | 4.14 (8 in series) |
| PMOS loads, each side | 3.14 (64) | 2.84 (17) |
| sink mirror, each device | 10.64 | 2.69 (20 in parallel) |
| total by hand | 39.2 | 8.25 |
| simulated sigma, 40 samples, tt_27 | 41.4 (mean -4.3) | 7.48 (mean -0.24) |
| simulated sigma, tt_85 / ff_85 | 33.8 / 30.6 | 6.51 / 5.96 |

Output over Gm is 300 mV before and 253 mV after: R fell from 2.52 to 1.01 MOhm while the
tail doubled, so n I_tail R/2 is 0.20 V beside 1/gm's 0.05 V (80% of the degeneration is R,
84% before). Gm then follows 1/R a little less: ff_85 over tt_27 is 1.22, against 1.26.

## Speed

Copies at 2 nA are slow. The gate and junction charge of a string's inner nodes, and the
sink mirror's gates, are charged by the output current alone. A cell with 14 x 20 um
strings and a 16-unit sink string (`iv_loop_long_strings.spice`) reads 5.6 mV of sigma,
but its Gm lags 45 degrees at 10 kHz and 90 at 40 kHz. The DC loop crosses at up to
10 kHz, and the old cell's 17 degrees at 40 kHz already sets tz_change (design review R7).
So the installed cell drives the sink mirror's gates from an NMOS follower (160 nA) and
keeps the strings to 8 x 12 um. Phase of Gm (`loop_ac_probe.sh`):

| Corner | Before, 10 / 40 / 100 kHz | After | Long strings |
|---|---|---|---|
| tt_27 | -4.4 / -17.0 / -37.6 | -7.1 / -27.4 / -63.2 | -44.5 / -90.5 / 178.6 |
| ss_m40 | -3.9 / -15.2 / -34.4 | -6.3 / -24.2 / -56.9 | -44.8 / -84.8 / -169.1 |
| ff_85 | -4.7 / -18.3 / -39.9 | -7.7 / -29.7 / -67.8 | -44.6 / -94.8 / 173.2 |
| ff_m40 | -4.0 / -15.5 / -34.8 | -6.1 / -23.4 / -55.3 | -43.9 / -81.7 / -162.0 |

Longer units trade one for the other along a smooth curve. With all else as installed,
1 x 12 um units give 8.25 mV by hand and -27.4 degrees at 40 kHz (7.48 mV simulated),
1 x 13 um 7.89 mV and -30.2 degrees (7.12 mV simulated), 1 x 14 um 7.57 mV and -33.1 degrees.

tz_change from the converter's ac bench, one corner per run, no samples:

| Corner | Before | After |
|---|---|---|
| tt_27 | 0.257 | 0.468 |
| tt_m40 | 0.276 | 0.458 |
| ss_27 | 0.261 | 0.436 |
| ff_m40 | 0.260 | 0.483 |
| ff_85 | 0.220 | 0.486 |

The samples' tz_change, up to 0.75 dB before, came from the offset lifting A over IN; it has
not been run with the new cell.

## The installed cell

| Corner | gm_ns (largest) | a0 (smallest) | idd_ua | vos_mv (no mismatch) |
|---|---|---|---|---|
| tt_m40 | 7.27 | 1890 | 0.751 | -0.15 |
| tt_27 | 7.94 | 1476 | 0.799 | -0.05 |
| tt_85 | 8.55 | 730 | 0.831 | 0.01 |
| ss_m40 | 6.34 | 1674 | 0.735 | -0.22 |
| ss_27 | 7.01 | 1331 | 0.778 | -0.09 |
| ss_85 | 7.64 | 668 | 0.809 | -0.01 |
| ff_m40 | 8.47 | 2174 | 0.765 | -0.13 |
| ff_27 | 9.12 | 1663 | 0.817 | -0.04 |
| ff_85 | 9.69 | 811 | 0.851 | 0.02 |

The smallest a0 is at OUT = 0.45 V everywhere. Before, Gm ran from 6.12 (ss_m40) to
10.06 nS (ff_85) and the supply was 0.30 to 0.35 uA.

Gate area is 1686 um2 (nfet 1070, pfet 616) and resistor body 221 um2, 1907 um2 in all,
against 1156 and 552 um2, 1708 in all. The four pair units of 10 x 2 um a side raise INP's
capacitance from 11 to 81 fF at tt_27; INP is the converter's OUT.

Units: PMOS loads and copies 1 x 12 um (17 loads a side, strings of 8, split 1:136); NMOS
tail, sink mirror and follower bias 1 x 20 um; the pair 10 x 2 um.

## Left for later

- `design/iv/analysis/loop_gm.tcl` and doc/converter.md, "DC-loop OTA", still describe the
  1:64 cell (split, 40 resistor units, two tails).
- The largest output current is twice the quiescent 2.2 nA, against twice 2.4 nA before; the
  class-AB issue can boost the single tail or add output devices beside the strings.
- Not run: the converter benches other than ac at the five corners above, and none with
  samples.
