# SKY130 converter schematic

`iv_converter` is the infrared receiver's I-V converter, written directly in SPICE in `design/iv/sky130/iv_converter.spice` from nfet_g5v0d10v5, pfet_g5v0d10v5, res_xhigh_po and cap_mim_m3_1 only. Photocurrent enters IN, the summing node of a shunt-feedback TIA whose output OUT sits at VREF (2.2 V). The ambient part of the current leaves IN through the DC path (`dcpath`, the cell that `cells/sky130.tcl` draws and netlists), whose far node A is driven by a unity-gain buffer from node G. The bootstrap capacitor C joins IN to G, so at the signal frequency A follows IN and the path carries almost no signal current. At DC a low-transconductance OTA integrates OUT - VREF onto G, so under steady ambient the path takes the whole ambient current and no DC flows in Rf.

```
            Cf
        +---||---+
        |   Rf   |
IN -----+--/\/\--+---- OUT        TIA: OTA with + at VREF, - at IN
 |  |                  |
 |  C (20 pF)          +--> loop OTA (+ OUT, - VREF) --> G
 |  |
 |  G --> buffer --> A
 |                   |
 +---- dcpath -------+            IN - R3 - n2 - R2 - n1 - R1 - A, MN1:MN2 = 1:6
```

| Pin | Use |
|---|---|
| VDD | 3.0 V |
| VSS | ground, the only substrate tie |
| IN | photodiode anode |
| OUT | TIA output, quiescent at VREF |

The deep n-well of the DC path (its NW pin) is tied to VDD inside the converter.

## Blocks

| Block | Subcircuit | Build | Current (tt, 27 C) |
|---|---|---|---|
| Bias | `iv_bias` | ten 20 kOhm units from VDD into an nfet 5/2 diode (VBN), mirrored into a pfet 10/2 diode (VBP) | 2 x 9.7 uA |
| Reference | `iv_vref` | 4:11 divider of 20 kOhm units to 2.2 V, then 14.4 MOhm (28 units of 0.35 x 70 um) and 20.4 pF to VSS | 9.8 uA |
| TIA amplifier | `iv_tia` | nfet pair 4 x 20/1 a side, pfet mirror 2 x 10/1 a side, tail 10 x nfet 5/2 on VBN | 97 uA |
| Rf | 8 x res_xhigh_po 0.69 x 6.34 um in series | 160 kOhm | |
| Cf | one MIM 9 x 9 um | 0.17 pF | |
| DC path | `dcpath` | the drawn cell's netlist | |
| Buffer | `iv_buffer` | complementary folded-cascode input, NMOS common-source output, 50 uA standing | 240 uA |
| DC-loop OTA | `iv_loop` | degenerated nfet pair, 1:64 split, cascoded output | 0.32 uA |
| C | 12 x MIM 29 x 29 um, top plate on G, bottom plate on IN | 20.4 pF | |

The supply budget of the plan was 0.65 mA; the schematic draws 0.36 mA at tt_27 and 0.43 mA at ff_85 (op bench, run a0fb732). The block currents in the table are from a probe of the same netlist at tt_27.

### Rf and Cf

Rf is sized from its lowest corner including temperature (finding R5). The kit's model gives res_xhigh_po no temperature coefficient in ngspice (finding R11), so the corner runs see res low (0.85 of nominal) but not the card's coefficient. `tclsh design/studies/rf_value.tcl` probes the eight-unit chain at the nine corners and applies the card's tc1 and tc2 by hand:

| Corner | Model (kOhm) | With the card's coefficient (kOhm) | Of nominal |
|---|---|---|---|
| tt_27 | 159.97 | 159.19 | 0.995 |
| ss_m40 | 183.89 | 217.30 | 1.358 |
| ff_85 | 135.92 | 118.32 | 0.740 |

The plan's hand figure for res low at 85 C was 0.785 of nominal. The card gives 0.740, because its tc1 is -1.47e-3 - 5e-7 rs per kelvin and res low is 0.85, not 0.91. With 118.3 kOhm and the TIA's loop gain of about 48, the 40 kHz transimpedance at ff_85 would be 101.2 dBOhm, still above 100. The corner runs read 102.4 dBOhm there.

Cf was chosen with ideal stand-ins for the buffer and the loop as the smallest MIM that keeps the closed loop's peaking under 0.5 dB at every corner; with the real blocks the largest peaking over the nine corners, 40 samples and six points is 0.39 dB (same run as the results below). With 0.17 pF the input pole (Rf with the 5 pF photodiode) and the OTA's gain-bandwidth set the upper edge at 3.3 to 5.8 MHz. The gain-bandwidth is gm1/(2 pi c_out) = 782 uS/(2 pi x 1.03 pF), about 120 MHz at tt_27, where c_out is the bench's 1 pF load plus the drains on OUT (Equation (13) beside the SKY130 converter). The feedback factor Cf/(Cf + c_in) is about 1/31 with c_in = 5.15 pF, which puts the closed loop near 3.9 MHz.

### Bootstrap capacitor

The kit's cap_mim_m3_1 takes its top plate (capm, strapped on metal4) first and its bottom plate (metal3) second, so `XC_n G IN` puts the top plate on G and the bottom plate on IN. The bottom plate's capacitance to the substrate, about 125 fF by area plus its fringe, therefore sits on IN. The kit's model leaves it out, so the schematic has none of it. The layout keeps the same orientation (`caps_boot`, IN on the bottom plate), which measured 0.167 pF on IN and 0.028 pF on G extracted (MIM capacitor arrays, Results). On IN the plate adds about 3% to the photodiode's 5 pF. On G it would divide the bootstrap: G would follow IN by C/(C + C_plate), 0.992 with 0.17 pF, an in-phase tracking error of 0.8% on its own, larger than the buffer's whole gain-error bound of 0.5%.

### Bootstrap buffer

The buffer follows G from 2.19 V (10 nA) down to about 0.55 V (300 uA) and 0.45 V at ss_m40, so neither pair alone can do it (finding R2). One 40 uA PMOS tail feeds a PMOS pair and, through a PMOS switch whose gate sits one NMOS gate drop plus 0.25 V above ground, a 1:1 NMOS mirror that tails the NMOS pair. The two tail currents therefore add to 40 uA at every input level, and the loop's bandwidth moves by at most 20% over G. Both pairs fold into one cascode branch that drives the NMOS common-source output, which sinks the path current plus 50 uA from a PMOS source (finding R3). Cc (0.52 pF) returns from A to the NMOS cascode's source rather than to the output stage's gate, so nothing feeds forward to A through it. With a plain Miller capacitor behind the path's load the loop gain flattened near 0.5 and the closed-loop bandwidth fell to about 39 MHz at 300 uA.

### DC-loop OTA

The loop's crossover at 300 uA must stay at or below 10 kHz on the fastest case, which needs Gm of 12 nS or less (finding R1). The pair runs from two 160 nA tails with 2.52 MOhm of res_xhigh_po between its sources, and each side's 64 PMOS load units are copied into the output by one unit, so Gm is about 1/(64 (n R/2 + 1/gm)) with n = 1.25 for the pair's body effect. Gm then follows 1/R, which tracks Rf over the resistor corners. The output units are cascoded, which gives a DC gain above 500 at every corner and output level. `make analysis` prints the hand figure beside the bench: 8.01 against 7.96 nS at tt_27 and 9.31 against 9.26 nS at ff_m40. A probe of the loop_gm bench with the sheet resistance scaled by the card's coefficient, as `res_tc.tcl` does it (the probe deck is not in the repository), read at most 10.1 nS, at ff_85.

The DC loop is slow by design. G moves across C only on the few nanoamps of the OTA's output units, so after a step of ambient OUT is saturated or off VREF for milliseconds while G slews and settles. The specification's rows hold for steady ambient, and no recovery time is specified.

The loop holds OUT at VREF plus this OTA's offset, so Rf carries the offset and at 10 nA the DC path multiplies it by about 6.2 onto A - IN (design review R13). This cell copies each side's 64 load units by one unit at 2.5 nA, deep in weak inversion, and its offset sigma is 41 mV over 40 samples at tt_27. A repaired cell is sized in `design/studies/loop_offset/` (`iv_loop_strings.spice`) but is not in the product yet. It copies each side's 17 load units of 1/12 by a string of eight such units in series (a 1:136 split), feeds one 640 nA tail into the middle of the degeneration, and drives a 20-unit sink mirror from a follower. Its hand budget falls from 39 to 8.3 mV, and 40 samples read 7.5 mV at tt_27, 6.5 mV at tt_85 and 6.0 mV at ff_85 (study runs `before.mc` and `final.mc`). With it the noise bench held A within 83 mV above IN and 169 mV below it over 40 samples at tt_85 and ff_85 (`signoff sim` at f0edc7a, run `newloop`), against 290 mV above and 424 mV below with this cell. The strings cost speed: the OTA's current lags OUT by 27 degrees at 40 kHz where this cell lags 17, and tz_change at the corners rises from 0.26 to about 0.47 dB. In the CI run at 5f16af5 its tran bench printed "out of range for sqrt" from the buffer's XR1 body after a time step too small at 3.4 us, at ss_27 and ss_m40, and the 300 uA transient read 80 dB against 107 dB from .ac, so the cell went back to the study until that is understood.

## Benches

| Bench | Deck | Prints |
|---|---|---|
| op | .op at 10, 30, 100 and 300 nA, 1, 3, 10, 30 and 100 uA, and 150, 200 and 300 uA | dc_shift_mv, idd_ma, buf_track_mv (largest of A - G) |
| ac | .ac at the same points, 100 Hz to 1 GHz, 50 points a decade | tz_db, tz_change_db, bw_mhz, and each point's tz, bw and peaking |
| noise | .noise at 10 nA, 30 kHz to 2 MHz on a linear sweep that ends on 2 MHz | in_rms_na |
| tran | 40 kHz sine of 5 nA peak on 10 nA and on 300 uA, 150 us, amplitude over the last two cycles against .ac at 40 kHz | ac_delta_db |
| buffer_stab | `iv_buffer` alone behind the DC path, loop broken at INN with 1 kH and 1 F, at 10 nA and at 30, 100, 150, 200 and 300 uA, each at the G that a whole converter in the same deck settles to at that current and corner | pm_min, bw_min_mhz (least over the six points), and each point's G, margin, bandwidth and tracking |
| loop_gm | `iv_loop` alone, inputs at 2.2 V, output held at 0.45, 1.3 and 2.2 V | gm_ns (largest), a0 (smallest), idd_ua |

The twelve DC points sample the buffer's hand-over of its tail current from the PMOS to the NMOS pair, which lies between 100 and 300 uA and moves with the corner. Six points a decade apart left it unseen: a mismatch sample at ff_85 read 0.39 dB over them and 0.59 dB at 200 uA. The stand-in tests hold a change at 200 uA alone, which the twelve points catch and the six read as 0 dB. buffer_stab solves the converter first, with the buffer's own circuits off, reads G, then switches the converter off and benches the buffer alone at that G by source stepping. Its picks are tested on stand-ins (`tests/buffer_stab.test`) with the least margin and the least bandwidth at either end of the sweep.

Every converter bench feeds the photodiode as a current source from its own 3.0 V supply (VPD) with 5 pF, loads OUT with 1 pF and runs on one thread. The bandwidth is found by a walk up from 40 kHz, so a point that never falls 3 dB gives no figure and the row fails for want of one, while tz_db and tz_change_db are still printed (finding R6).

### Operating points

ngspice can report a converged operating point of this circuit that breaks KCL: OUT or IN past the rails, or VREF away from its divider tap although its filter carries no DC (design review R12). With the default homotopy it did so at ss_27 and ff_27, and in mismatch samples later. Where direct Newton or true gmin stepping ran the kit's res_xhigh_po expression into an overflow, ngspice printed an error, which voids the run. Each converter bench therefore solves every point from a clean circuit (`reset`, then the point's current) by dynamic gmin stepping with a 1 fS shunt at every node (10 fS in one retry), checks those nets, and solves again with another gminfactor, shunt or reltol if they fail, up to five solves. A point that never settles prints no figure, so its rows fail. `op_solves` counts the solves. The MOS devices of every netlist carry junction areas (ad = 0.29 w), without which the same runs failed three times as often. The converter benches' tests (`tests/converter_bench.test`) hold stand-ins that break the check, and each bench must print no figure on them.

The configuration sets `enable_noisy_r`, without which ngspice gives the res_xhigh_po bodies no thermal noise (design review R14). With it, gmin stepping from a clean circuit drives some bodies past about 50 V, where the kit's expression makes their resistance negative, and ngspice prints an error that voids the run. So op, ac, noise, tran and buffer_stab run through `benches/two_pass.py`. The first pass runs the deck without the flag and writes each settled point, and the second runs it with the flag from a nodeset on every node of that point, by Newton alone; only the second pass prints figures. A point where A rises with the photocurrent is rejected as well, since A falls as the current rises. That false state held a DC path body near 1.4 kV in three mismatch samples, and the rail checks on IN, OUT, A and G did not see it. The second pass adds 15% (op) to 100% (buffer_stab) to a run.

The tran bench solves an op with the same settings before each transient and runs the transient only on a state that passes the check, then checks its first time point as well. Before that change one mismatch sample started its transient at IN = 70.8 kV and ran until signoff stopped it (SKY130 converter: schematic results).

## Results on the schematic

From `signoff run signoff/iv_sky130.toml` at 489c778, schematic items, 9 corners and 40 mismatch samples at tt_27, with the op and ac benches at twelve DC points, buffer_stab at the converter's own G and the res_xhigh_po temperature include (res_tc note). The column before is the run at a0fb732, with six points and no coefficient:

| Row | Limit | Worst corner | Worst sample | Before | Plan |
|---|---|---|---|---|---|
| tz_midband | >= 100 dBOhm | 101.24 (ff_85) | 103.75 | 102.44 (ff_85) | 103 |
| tz_change | <= 1.5 dB | 0.28 (tt_m40) | 0.76 | 0.26 (ss_27) | 1.0 |
| bandwidth | >= 2 MHz | 3.29 (ss_m40) | 4.20 | 3.31 (ss_85) | 2.4 at 300 uA, ss_m40 |
| dc_shift | <= 150 mV | 0.78 (ss_m40) | 0.79 | 0.65 (ss_m40) | 45 |
| noise | <= 2 nA | 0.92 (ff_85) | 0.82 | 0.73 (ss_85) | 0.9 |
| supply | <= 1.2 mA | 0.48 (ff_85) | 0.38 | 0.43 (ff_85) | 0.65 |
| tran_confirm | <= 0.5 dB | 0.0035 (ss_85) | | 0.0035 (tt_85) | |
| buffer_track | <= 30 mV | 0.35 (ff_85) | | 0.33 (ff_85) | |
| buffer_pm | >= 55 deg | 75.2 (ff_85) | | 73.6 (ff_85) | |
| buffer_bw | >= 50 MHz | 81.9 (ss_85) | | 83.0 (ss_85) | |
| loop_gm | <= 12 nS | 10.06 (ff_85) | | 9.31 (ff_m40) | |
| loop_gain | >= 40 | 597 (ss_85) | | 524 (ss_85) | |

The figures are from the clean-clone CI run at ea5db51, which adds the resistor body noise through two passes (below); the worst samples are new draws there, because ngspice draws each body's mismatch anew with the flag (design review R14). The temperature coefficient moves the -40 and 85 C corners. Rf falls 14% at ff_85, so tz_midband loses 1.2 dB there. At ss_m40 Rf rises 17%, which lowers the input pole, and the bias chain's resistors rise as much, which lowers the supply current from 0.30 to 0.26 mA, and the bandwidth falls from 3.84 to 3.29 MHz (res_tc note). The loop OTA's degeneration resistor falls at 85 C, so its Gm now peaks at ff_85. We have not run the twelve points without the coefficient, so the two changes are not separated here. The worst tz_change sample is still number 19, at 0.75 dB.

The last five are rows of our own. Until the converter layout exists they are stretch rows, and a goal holds the schematic figure of each to its bound, because the layout item of a row cannot stand on the locked pending list. Every layout item of the specification's rows stands on `signoff/pending`.

dc_shift is far below the plan's 45 mV because the loop OTA's gain is above 500, not 40. Under mismatch, the loop's offset appears on OUT, and Rf carries the difference between it and the TIA's offset. With the first loop OTA (sigma 41 mV) that current exceeded the photocurrent at 10 nA and lifted A up to 0.29 V above IN at 85 C, into the path's drain junctions (design review R13). The repaired cell of the loop OTA study, not yet in the product, held A within 83 mV above IN and 169 mV below it over 40 samples at tt_85 and ff_85. tz_change rises from 0.26 dB at the corners to 0.75 dB in the samples for another reason: the buffer's gain A/G departs from 1 across its tail hand-over, by up to 6% in the samples (design review R23). The noise row leaves out the thermal noise of every res_xhigh_po body (design review R14); with Rf's and the path's added by hand the worst corner is 0.92 nA. Every figure is on the schematic; the extracted layout will add the isolated well's junction on A, the MIM bottom plate on IN and the resistors' wiring.

The margins over every corner, sample and crossing, the budgets against these figures, and the second simulations of noise and dc_shift are in "SKY130 converter: schematic results over corners and mismatch" and "SKY130 converter: crossings". Equation (13) of the combined-compensation paper is set beside this circuit in "Equation (13) beside the SKY130 converter".

## Faults

| Fault | Patch | Caught by (same run) |
|---|---|---|
| mn2_ratio | `cells/sky130.tcl` draws and netlists MN2 as one 20/2 unit, so the mirror is 1:1 | dc_shift, 1244 mV at ss_m40, six corners outside |
| opened_c | both plates of every C unit stay on G in the converter schematic | tz_change, 39.0 dB at ff_m40, all nine corners outside |

Both runs complete; opened_c moves the -3 dB point of the high-current points to 18 to 46 MHz (a probe at tt_27), which the 1 GHz sweep still finds. The opened_c cut in the layout recipe follows the converter layout.
