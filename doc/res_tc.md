# res_xhigh_po temperature coefficient include

ngspice gives the kit's res_xhigh_po no temperature coefficient on its body (design review R11), so every corner run sees the resistors at their 25 C value. `design/iv/sky130/res_xhigh_po_tc.spice` puts the model card's coefficient back. A configuration takes it with

```toml
[spice]
include = ["design/iv/sky130/res_xhigh_po_tc.spice"]
```

and signoff places it after the corner's model library in every deck. The body then follows the card at every corner and temperature, the heads keep the coefficient ngspice already gave them, and a mismatch sample draws the same numbers as without the include.

## How it works

The body in the kit is `rbody t1 t2 resbody r = {expression of v(t1,t2)}`. ngspice turns any resistor whose value reads a node voltage into a B source and keeps only instance tc1 and tc2, so the `resbody` card's tc1 (-1.47e-3 - 5e-7 rs) and tc2 (2.7e-6, about 25 C) are lost. The one global value the body reads is the sheet resistance `sw_sky130_fd_pr__res_xhigh_po_rs`, so the include redefines it as

    rs(T) = rs (1 + tc1 (T - 25) + 2.7e-6 (T - 25)^2),   tc1 = -1.47e-3 - 5e-7 rs

with rs the corner's own level: 2000 Ohm/sq for res nom, 2300 for res high and 1700 for res low. Four properties of ngspice 45 shape the file:

| What we tried | What ngspice did |
|---|---|
| `.param sw_sky130_fd_pr__res_xhigh_po_rs = 1000` after the library | No effect. The unit still reads 19992 Ohm (tt, -40 C, 0.1 V across), because the kit's line holds GAUSS, which makes the name a function that the body calls |
| `.func sw_sky130_fd_pr__res_xhigh_po_rs() {1000}` after the library | Takes effect (10086 Ohm). The last .func of a name serves every call, also in the kit's subcircuit |
| the corner's level read back, `{sw_sky130_fd_pr__res_xhigh_po_rs * factor}` or through a copy made before the new definition | Fails with a circular dependency or an undefined parameter. Top-level .param and .func are sorted by dependency and the last definition wins everywhere, so the copy reads the new definition |
| `temper` in the .param or the .func | The expression is copied into the kit's subcircuit parameters and the call fails ("Subckt call, symbol ( not understood"), or numparam stops at "Undefined parameter [temper]" |

So the level comes from `sw_m1_dw`, which the same corner file sets to -2.5e-8 k against the sheet's 2000 + 300 k (k = 1, -1 and 0 for high, low and nom), giving rs = 2000 - 300 sw_m1_dw / 2.5e-8. We chose it because it draws no random number. Every parameter that sits closer to res_xhigh_po (`sw_poly_head_res`, for example) holds a GAUSS term, and one extra draw shifts every mismatch number after it. For the same reason the new function keeps the kit's own `process_mc_factor * MC_PR_SWITCH * GAUSS(0, 0.04, 1)`, one draw per call as before.

The temperature comes from ngspice's control language, which knows the deck's `.temp` as `$temp`. The include's `.control` block runs before the bench's own, passes `$temp` into `xhigh_tc_temperature` with `alterparam` and reads the circuit again with `reset`. ngspice seeds its random numbers again on a reset, so the mismatch draw is unchanged, and the resets in the op and ac benches keep the altered value. The cost is one more parse of the deck, a fraction of a second. Without a `.temp` the block does nothing and the parameter stays at 27 C, ngspice's own default.

## Check

`tclsh tests/run.tcl res_tc.test` runs the converter's 0.69 x 6.34 um unit and a 1.41 x 10 um one (`tests/cases/res_tc_units.spice` under `tests/cases/res_tc_bench.sp`) at res nom, high and low and at -40, 27 and 85 C, each with and without the include. The expected value is the card's body, rs leff / weff (1 + tc1 dT + tc2 dT^2), plus the two heads with their own card (tc1 = -4.3e-4, tc2 = -1.3e-5). The test reads rs, the head level and all coefficients from the kit's files.

| Case | Expected |
|---|---|
| with the include, 9 corner and temperature pairs | both units within 0.5% of the card (measured -0.002% and -0.001%) |
| without it, at -40 and 85 C | both units off the card (-13.8% to -15.3% at -40 C, +14.7% to +17.1% at 85 C) |
| plain-resistor stand-ins 0.52% above and below the card | fail |
| a stand-in 0.48% above on one unit and below on the other | passes |
| a cut-off netlist, a netlist without the cell, a reading never printed, a garbled or nan reading | fail |
| mismatch seed 2 at 85 C (`tests/cases/res_tc_body.sp`) | each body with the include is the body without it times the card factor 0.86152, within 1e-6, and the draw is at least 0.5% off nominal |

Without the include, res high at 27 C reads 0.52% above the card (the card's factor there is 0.9948), so the test judges the bare runs only at -40 and 85 C.

## Results

The figures below are from scratch copies of the two configurations (commit 617ab92, with the op and ac benches at twelve DC points as they stood in the working tree). `build/tc_probe/iv.toml` is `signoff/iv_sky130.toml` with `name = "tc_probe"` and the `[spice]` table above, and `iv_base.toml` the same with `name = "tc_probe_base"` and no table. `prims.toml` and `prims_base.toml` are made the same way from `signoff/prims_sky130.toml`.

| Row | Corner | Without | With | Commands |
|---|---|---|---|---|
| tz_midband | ff_85 | 102.443 dBOhm | 101.238 dBOhm | `signoff sim build/tc_probe/iv.toml ac --corner ff_85 --schematic --samples 0`, and `iv_base.toml` |
| bandwidth | ss_m40 | 3.839 MHz | 3.293 MHz | `signoff sim build/tc_probe/iv.toml ac --corner ss_m40 --schematic --samples 0`, and `iv_base.toml` |
| dc_shift | ss_m40 | 0.651 mV | 0.784 mV | `signoff sim build/tc_probe/iv.toml op --corner ss_m40 --schematic --samples 0`, and `iv_base.toml` |
| supply | ss_m40 | 0.3036 mA | 0.2602 mA | the same op runs |
| path_drop, extracted | ss_m40 | 1.5690 V | 1.6440 V | `signoff sim build/tc_probe/prims.toml path --corner ss_m40,ff_85,tt_27 --samples 0`, and `prims_base.toml` |
| path_drop, extracted | ff_85 | 1.3457 V | 1.3061 V | the same runs |
| path_drop, extracted | tt_27 | 1.4565 V | 1.4548 V | the same runs |

Each run was given its own `--out build/tc_probe/out/...` folder and `-j 1`. Every row still holds its limit. tz_midband at ff_85 is the 101.24 dBOhm that R11 found with Rf's coefficient applied by hand, and bandwidth at ss_m40 the 3.30 MHz. The supply falls at ss_m40 because the bias chain is ten res_xhigh_po units from VDD, now 18% higher.

On the schematic, `signoff sim build/tc_probe/prims.toml path --corner tt_m40,tt_85,ss_m40,ff_85 --schematic --samples 0` gives 1.5407, 1.3692, 1.6354 and 1.2971 V at 300 uA, the same four drops that `tclsh design/studies/res_tc.tcl` gets by scaling a copy of the kit's parameter file.

## Limits

- The include rests on ngspice's handling of GAUSS, .func and alterparam, and on the kit keeping sw_m1_dw in step with the sheet resistance. A new kit or ngspice can break either, and `res_tc.test` then fails.
- Only the deck's `.temp` (or `.options temp`) at load time is followed. A temperature set later inside a bench's `.control`, or a temperature sweep, is not.
- The body is still a noiseless B source (R12), so `noise_completed.tcl` is still needed for the body noise.
- The hand studies (`res_tc.tcl`, `rf_value.tcl`) scale a copy of the kit's parameter file and do not read the include. Adding the include to them would apply the coefficient twice.
