# SKY130 converter: schematic results over corners and mismatch

This note covers the SKY130 I-V converter schematic (SKY130 converter schematic) with its six benches at the nine corners and under 40 fixed-seed mismatch samples. Every binding row of `iv_sky130` holds at every corner and every sample, and no mend of the schematic was needed. The margins below are what the layout has to keep.

Runs:

- **A**: `signoff sim signoff/iv_sky130.toml op ac noise tran buffer_stab loop_gm --schematic --samples 40 -j 5 --out build/char/schematic` at 9c8f414, 39 minutes. Every figure of it is in "SKY130 converter schematic: every figure at the nine corners and under mismatch", written by `design/studies/figure_tables.tcl`. signoff sim draws the mismatch samples of op, ac and noise at tt_27, where the rows ask for them. It draws those of tran, buffer_stab and loop_gm, which have no mismatch row, at tt_m40.
- **B**: `signoff sim signoff/iv_sky130.toml tran --schematic --samples 9 -j 3 --out build/char/tran_samples`, after the tran bench's fix (below), 4 minutes.
- **C**: `signoff run signoff/iv_sky130.toml` at a0fb732. The schematic items there take the DC path from its extracted layout in buffer_stab, whose rows name the cell iv_buffer. In the converter benches it is the path's schematic, as in A.

## Rows

The margin is the distance to the limit in the row's unit.

| Row | Limit | Worst of 9 corners (A) | Margin | Worst of 40 samples (A) | Margin | tt_27 |
|---|---|---|---|---|---|---|
| tz_midband | >= 100 dBOhm | 102.44 (ff_85) | 2.44 dB | 103.79 (sample 8) | 3.79 dB | 103.90 |
| tz_change | <= 1.5 dB | 0.261 (ss_27) | 1.24 dB | 0.749 (sample 19) | 0.75 dB | 0.258 |
| bandwidth | >= 2 MHz | 3.313 (ss_85) | 1.31 MHz | 3.715 (sample 6) | 1.71 MHz | 4.289 |
| dc_shift | <= 150 mV | 0.651 (ss_m40) | 149.3 mV | 0.769 (sample 14) | 149.2 mV | 0.516 |
| noise | <= 2 nA | 0.725 (ss_85) | 1.27 nA | 0.651 (sample 3) | 1.35 nA | 0.617 |
| noise, resistor bodies added (R14) | <= 2 nA | 0.925 (ff_85) | 1.08 nA | 0.814 (sample 3) | 1.19 nA | 0.787 |
| supply | <= 1.2 mA | 0.428 (ff_85) | 0.77 mA | 0.379 (sample 13) | 0.82 mA | 0.357 |
| tran_confirm | <= 0.5 dB | 0.0035 (tt_85) | 0.50 dB | | | 0.0028 |
| buffer_track (own) | <= 30 mV | 0.328 (ff_85) | 29.7 mV | 17.4 (sample 1, no row) | 12.6 mV | 0.157 |
| buffer_pm (own) | >= 55 deg | 75.3 (ff_85); 73.6 in C | 20.3 deg; 18.6 | 78.8 (tt_m40, sample 19, no row) | 23.8 deg | 80.1 |
| buffer_bw (own) | >= 50 MHz | 81.5 (ss_85); 83.0 in C | 31.5 MHz | 113.9 (tt_m40, sample 29, no row) | 63.9 MHz | 104.5 |
| loop_gm (own) | <= 12 nS | 9.31 (ff_m40) | 2.69 nS | 9.89 (tt_m40, sample 31, no row) | 2.11 nS | 7.96 |
| loop_gain (own) | >= 40 | 524 (ss_85) | 484 | 1568 (tt_m40, sample 4, no row) | 1528 | 1227 |

Notes on the table:

- **Noise with the bodies added.** The second noise line adds, by hand, the thermal noise of the res_xhigh_po bodies in Rf and in the path, which the kit's model gives no noise (R14). It comes from `tclsh design/studies/noise_completed.tcl build/char/schematic`. That row is the one the layout has to hold.
- **Rf's temperature coefficient.** Rf with the card's coefficient (R5, R11) would lower tz_midband at ff_85 from 102.44 to about 101.2 dBOhm.
- **"No row".** A figure marked "no row" comes from a bench that has no mismatch row.
  - The buffer's tracking under mismatch (op at tt_27, mean 6.6 mV, sigma 3.5 mV) is the buffer's input offset. It stays inside the own row's 30 mV.
  - The loop OTA's Gm under mismatch reaches 9.89 nS at tt_m40, 2.1 nS short of its bound.
- **Runs A and C.** buffer_pm and buffer_bw differ between them. In C the extracted path adds its 313 fF of wiring to the buffer's output, which takes 1.7 degrees from the margin at ff_85.

## Budgets of architecture section 1.5

| Figure | Plan | tt_27 (A) | Worst (A) | What the numbers say |
|---|---|---|---|---|
| Transimpedance, 10 nA | 103 dBOhm, with A >= 30 | 103.90 | 102.44 (ff_85) | As planned. The TIA's loop gain is 54 (equation (13) study), and the low corner is Rf's (R5) |
| Change 10 nA to 300 uA | 1.0 dB: 0.7 bootstrap leakage, 0.26 loop, 0.1 bottom plate; total tracking error at or below 4.9% at ss_m40 | 0.258 | 0.261 (ss_27), 0.749 (sample 19) | **The budget is wrong in make-up.** Bootstrap leakage is 0.002 dB: the buffer's 1 - A/G is 1.5e-4 + j4.9e-4 at 300 uA. The whole 0.26 dB is the loop, and it raises the gain rather than lowering it (Equation (13) beside the SKY130 converter, "Where the paper's model and our circuit differ", item 4). The 4.9% tracking line is the wrong measure. \|1 - A/IN\| at 40 kHz and 300 uA is 7.8% at tt_27 and ss_m40 and 12.8% at ff_m40, yet tz_change is 0.22 to 0.26 dB there: most of it is in quadrature, and its real part is negative. The bottom plate is not in the schematic yet, and it lies on IN, where it adds to the photodiode's capacitance instead of dividing the bootstrap |
| Bandwidth | 3 MHz at 10 nA, 2.4 MHz at 300 uA on ss_m40 | 4.29 | 3.31 (ss_85) | Better than planned. The slowest corner is ss_85, not ss_m40 (4.20 MHz at 10 nA, 3.84 at 300 uA there). The passives set it (Crossings) |
| DC shift | 45 mV at a loop gain of 40 | 0.52 | 0.65 (ss_m40), 0.77 (sample 14) | The budget took the least gain the loop is allowed. The loop OTA's DC gain is 524 to 1935 with its output at 0.45 V and 2300 to 3100 at 1.3 and 2.2 V, over which G swings (2.15 V at 10 nA, about 0.7 V at 300 uA). At tt_27, 1.46 V over gains of 1227 to 2736 is 0.5 to 0.6 mV; 0.516 mV was measured |
| Input noise | 0.9 nA: Rf 0.46, OTA at 10 nV/rtHz times 2 pi f Cin 0.67, ladder 0.18, flicker and VREF the rest | 0.617 (.noise), 0.785 with the bodies | 0.725 (ss_85), 0.925 with the bodies (ff_85) | **The budget is wrong in make-up**, and the simulator leaves out two of its terms. The TIA's thermal noise is 0.34 nA by hand (en = 6.2 nV/rtHz) and 0.45 nA in .noise, and its flicker adds 0.39 nA. Rf and the ladder give 0.45 and 0.18 nA by hand, but 0.044 and 0.018 nA in .noise (R14). The plan's total of 0.9 nA holds once the bodies are added (0.79 nA) |
| Supply | 0.65 mA: TIA 200 uA, buffer 300 uA, bias and reference 80 uA | 0.357 | 0.428 (ff_85) | Below plan: the TIA runs on 100 uA and the buffer on about 230 uA |

## Second simulations

These are the kinds of figure that signoff does not re-simulate, each compared once.

### Noise against a hand sum

Run: `tclsh design/iv/analysis/noise_sum.tcl` (tt, 27 C, 10 nA), at 6436f6d. It sums by hand the three terms of architecture section 1.5 from the element values of `tf_values.tcl`. Beside them it groups ngspice's per-device integrated noise (pts_per_summary) into the same terms.

| Term | Hand, nA | .noise, nA |
|---|---|---|
| Rf thermal, 4kT/Rf | 0.452 | 0.044 |
| Path thermal, 4kT/Rp0 (Rp0 = 991 kOhm) | 0.182 | 0.018 |
| TIA thermal, en^2 \|1/Rf + j 2 pi f (c_in + Cf)\|^2, pair and mirror | 0.341 | 0.447 |
| TIA flicker | | 0.391 |
| Buffer | | 0.153 |
| All else | | 0.053 |
| Sum of the three / total | 0.594 | 0.617 |

- **TIA term.** The hand figure is 0.76 of the .noise figure, with gamma = 2/3 in moderate inversion. The script fails outside a factor of 1.5, so a factor of 2 or a wrong shaping by the input capacitance would be caught.
- **Rf and the path.** These two terms are ten times lower in .noise than by hand. Only the resistor heads carry noise in the kit's model: 1.5 kOhm of Rf's 160 kOhm, which predicts sqrt(1.5/160) = 0.096 of the hand figure, as seen (R14).
- **Totals.** The near agreement of the totals (0.594 against 0.617) is a coincidence of two errors, and the term-by-term table is the comparison. The completed figure, 0.785 nA at tt_27, adds the missing body noise to the .noise total.

### dc_shift against a .dc sweep

Run: `tclsh design/iv/analysis/dc_sweep.tcl` (tt, 27 C), at 6436f6d.

The sweep drives IN with 10^v(x) A and runs it in 0.1-decade steps from 10 nA to 100 uA, then in five steps on to 300 uA. Every point starts from the last one, where the op bench solves each point from a clean circuit. The six points of the op bench are points of the sweep.

| Point | Op bench OUT, V | Sweep OUT, V |
|---|---|---|
| 10 nA | 2.201030 | 2.201030 |
| 100 nA | 2.200990 | 2.200990 |
| 1 uA | 2.200820 | 2.200820 |
| 10 uA | 2.200750 | 2.200750 |
| 100 uA | 2.200650 | 2.200650 |
| 300 uA | 2.200510 | 2.200510 |

- **The two dc_shift figures.** The op bench gives 0.5163 mV and the sweep gives 0.5163 mV over the same six points. Both fall from 10 nA to 300 uA. The script fails at a difference of more than 0.1 mV or on opposite senses.
- **Between the six points.** The largest change over all good sweep points is 0.516 mV, at 300 uA, so no current between the six points is worse.
- **False states.** 2 of the 47 sweep points landed (12.6 nA and 12.6 uA, as a probe of the same first sweep printed them) on a false state with OUT at 4.10 V and IN at -2.70 V. ngspice reported them as converged. They are left out and counted; this is R12 again, in a second method.

## Mismatch and the tran bench

- **tran sample 9 (run A).** At tt_m40, mismatch sample 9 of the tran bench started from a false initial solution with IN at 70.8 kV. It was still running when signoff stopped it after 30 minutes. The tran bench now solves an op with the same settings first, checks it, and runs the transient only on a state that passes. In run B the same sample refused one false solve and finished in the usual time (103.99 dBOhm at 10 nA). The tran bench has no mismatch row, so CI never ran that sample.
- **tz_change under mismatch (R23).** tz_change under mismatch reaches 0.75 dB against 0.26 dB at the corners. The cause is the buffer's tail hand-over: each input pair has its own offset, so A/G departs from 1 where the tail moves between them (design review R23). An earlier version of this note blamed the loop OTA's offset. That offset does drive a DC current through Rf and the path at low light (R13), but a -100 mV loop offset at tt_85 leaves tz at 10 nA, 100 nA and 1 uA within 0.005 dB. It is the row with the least relative margin under mismatch, half its limit.

## Crossings

The crossings are in "SKY130 converter: crossings". Every row holds there, and the worst crossing is no more than 0.007 MHz or 0.006 dB past the worst corner.
