# Current ratio of the MN1:MN2 arrays

The ratio bench holds an array cell at the operating point of the converter's DC path and measures how far its current ratio I(D2)/I(D1) lies from the drawn one. MN1 is diode connected (D1 tied to G) and fed a fixed current; D2 is held a fixed step above D1, the drop that R2 (5 kOhm) gives at the 300 uA point with 43 uA through it; A sits at 0.6 V, NW at `{vdd}` and VSS at 0. The deck prints `ratio` and `err_pct = 100*abs(ratio/drawn - 1)`, so an error of either sign reads as a positive percentage.

The step is fixed rather than taken from a model of R2 and the path's currents. A modelled R2 would move the step only by the change in MN1's current, a percent or two of 0.215 V, and R1's few mV are left out; both are small against the step itself.

## Bias

`mn_array_1_6` runs at its own point in the path. The other cells keep 43 uA for each unit of MN1 and the same 0.215 V step, so every cell is judged at one bias per unit.

| Cell | Bench | Drawn ratio | MN1 | MN1 current | D2 above D1 |
|---|---|---|---|---|---|
| `mn_array_1_6` | `ratio_1_6` | 6 | 1 unit, 20/2 | 43 uA | 0.215 V |
| `mn_array_2_2` | `ratio_2_2` | 1 | 2 units, 10/2 | 86 uA | 0.215 V |
| `mn_array_2_2r2` | `ratio_2_2r2` | 1 | 2 units, 10/2 | 86 uA | 0.215 V |
| `mn_array_2_6` | `ratio_2_6` | 3 | 2 units, 5/2 | 86 uA | 0.215 V |

## Limit

Every cell is held to `err_pct` of at most 5%, at all nine corners and in each of 40 mismatch samples at tt_27. With MN2 at 1:6 the path drops 1.43 V at 300 uA (tt, 27 C), with MN2 at 1:1 it drops 2.21 V, so the drop moves about 0.78 V over ln(6) of ratio: about 4.4 mV for each 1% of ratio error. The DC loop has 1.85 V, and at ss, -40 C the path takes about 1.6 V, which leaves about 0.25 V. A 5% error costs 22 mV, under a tenth of that margin. The drop follows the logarithm of the ratio, so 1% costs the same 4.4 mV at 1:1 and 1:3, and the other cells take the same limit.

## Unit size

The plan's first cut was a 10/1 unit. On that unit the corners sat near 0.5%, but the worst of the 40 mismatch samples read 5.39% for `mn_array_1_6` (sample 1) and 5.10% for the 1:1 cell (sample 15), with a sampled sigma of 2.1% (signoff run of the 10/1 recipe, `--only spec`). That is what the kit's threshold mismatch predicts: 8.2 mV um over MN1's 10 um2 against MN2's 60 um2 is a sigma of 2.8 mV between the two, and at a gm/Id of 6.6 /V it is 1.9% of ratio. The worst of forty samples lands near 2.4 sigma, right on the limit.

Threshold mismatch scales with one over the square root of the gate area, while gm/Id follows W/L, so the unit was grown to 20/2. That keeps W/L, and so the bias, and quarters the mismatch variance. MN1's gate-source voltage at 43 uA rises from 1.061 V to 1.081 V (tt, 27 C, one device alone), which adds 20 mV to the path's drop against the 0.25 V margin. The 1:1 and 1:3 cells moved to L = 2 um for the same reason; at 5/0.5 the 1:3 cell read 6.2% at tt_27 from output conductance alone.

## Results

From `signoff run signoff/prims_sky130.toml --only drc,lvs,spec -v` on the extracted netlists (signoff 1.6c, mismatch seeds 1 to 40). The corner figures are `err_pct`; the mismatch mean and sigma are of the signed deviation of the ratio, read from the same run's logs.

| Cell | tt_27 | Worst corner | Mismatch mean | Mismatch sigma | Mismatch median of abs | Worst sample |
|---|---|---|---|---|---|---|
| `mn_array_1_6` | 0.237 | 0.258 (ff_85) | +0.27 | 0.99 | 0.68 | 2.61 (sample 18) |
| `mn_array_2_2` | 0.220 | 0.242 (ff_85) | +0.21 | 0.92 | 0.63 | 2.70 (sample 5) |
| `mn_array_2_2r2` | 0.220 | 0.242 (ff_85) | +0.12 | 0.96 | 0.63 | 2.48 (sample 5) |
| `mn_array_2_6` | 0.574 | 0.611 (ff_85) | +0.55 | 0.64 | 0.61 | 2.07 (sample 16) |

All eight rows are met. For `mn_array_1_6` the same estimate as above gives 8.2 mV um over 40 um2 against 240 um2, a sigma of 1.40 mV between the two, and at gm/Id of 6.35 /V that is 0.89% of ratio against 0.99% sampled. The bench does not see the placement, since no gradient is modelled; `design/studies/centroid_gradient.sp` covers that.

## Hand calculation

`tclsh benches/ratio_hand.tcl mn_array_1_6 mn_array_2_2 mn_array_2_2r2 mn_array_2_6` simulates one finger of MN1 at its share of the bias (tt, 27 C, one thread), takes lambda from gds/Id at that point, and predicts I2/I1 = drawn (1 + lambda V_DS2)/(1 + lambda V_DS1) with V_DS2 = V_DS1 + 0.215 V. It then runs the bench deck on the schematic netlist with the same models and compares the two deviations from the drawn ratio; it fails if they differ by more than 30%. Its runs are under build/ratio_hand.

| Cell | V_DS1 | gds/Id at MN1 | Predicted | Simulated | Deviation, predicted over simulated |
|---|---|---|---|---|---|
| `mn_array_1_6` | 1.081 V | 0.0126 /V | 6.0163 | 6.0142 | 1.14 |
| `mn_array_2_2`, `mn_array_2_2r2` | 1.211 V | 0.0117 /V | 1.00252 | 1.00220 | 1.15 |
| `mn_array_2_6` | 1.398 V | 0.0296 /V | 3.0191 | 3.0172 | 1.11 |

The first-order form reads 11 to 15% high because gds/Id falls along the step, from 0.0126 /V at MN1's drain to 0.0097 /V at MN2's for the 20/2 unit. With gds/Id averaged over both ends, drawn exp(0.215 V x mean gds/Id), the prediction is 6.0144, within 2% of the simulated deviation; the script prints it as `averaged`.

## Tests

`tests/ratio_bench.test` runs the 1:6 bench on netlists in tests/cases, at tt and 27 C: the cell as drawn passes; MN2 6% too wide and 6% too narrow both read past the limit (runs under build/ratio_tests), with `err_pct` equal to the printed ratio's error; a netlist without the cell or cut off inside it makes ngspice fail with no figure. It also runs the hand script on the drawn netlist and checks that every cell has both rows at the same limit.
