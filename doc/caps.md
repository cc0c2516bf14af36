# MIM capacitor arrays

`ragcell::caps` draws an array of equal sky130_fd_pr__cap_mim_m3_1 units. Each unit is a MIM (Magic's mimcap) over a metal3 bottom plate, with the MIM contact (mimcapcontact) up to a metal4 top plate. The units of several terminals share one common net, and the procedure places them with the arrays' point-symmetric placement (`ragcell::centroid_placement`), so every terminal has its centroid at the middle of the array. A complete ring of dummy units surrounds the units, and a p-tap ring on VSS surrounds everything.

Either side can carry the terminals. With `-bottom terminals` (the default) every terminal has its own bottom plates and the common net is the top plate, which is how the bootstrap capacitor hangs IN on the bottom plate and G on the top. With `-bottom common` the common net is the bottom plate and the single terminal the top, as for VREF's filter capacitor with VSS underneath. Several terminals on top plates would need routing above metal4, so that case is refused.

## Wiring

Every unit is drawn alike. Its metal3 plate reaches 0.14 um past the MIM on three sides and 0.43 um on the lower side, where one via2 drops it onto a metal2 bus under its column. Each column has a bus for every bottom-plate net it holds, the substrate's first. The buses of a terminal run down to a metal1 trunk of their own below the array, and the bus of the terminal's first column continues to a metal2 pin at the lower edge. When the bottom side is one net, its plates are one metal3 sheet and a single bus from the middle column's lowest unit reaches the pin. A bus under every column, with its trunk, measured 0.049 pF more on IN of the bootstrap capacitor, since every metal2 edge adds fringe to the substrate.

The top plates of the units are one metal4 sheet over the whole inner block. It leaves by a metal4 strap that passes between two dummies of the top row to a metal4 pin at the upper edge. With one column of units the strap stands beside the sheet and a short bar joins them.

Each dummy has its top plate dropped by a via3 onto its own bottom plate, and its bottom plate on a metal2 bus to the VSS ring. The top row's buses run up, the bottom row's down and the side columns' along their whole height, so no substrate bus passes under a unit of another net. A dummy is then a shorted MIM on VSS. It adds nothing between the terminals and the common net, and none of its plate loads a signal net. Tied to G instead, the bootstrap capacitor's 18 dummies would put about 0.28 pF from G to VSS, a divider of 1.4% against C.

The spacings come from the kit's Magic rules, all of them in the kit table.

| Rule | Value | Sets |
|---|---|---|
| capm.1 | 1.0 um | least MIM side (the kit's generator offers 30 um at most) |
| capm.2a | 0.84 um | MIM to MIM |
| capm.3 | 0.14 um | metal3 round the MIM |
| capm.11 | 1.34 um | MIM to any metal3 that does not surround it |
| capm.4 less via3.4 | 0.08 um | MIM round its contact |
| capm.8 less via2.4 | 0.10 um | via2 to MIM |
| capm.5 less via3.4 | 0.08 um | a dummy's via3 to its MIM |
| met4.5b | 0.40 um | the strap to the dummies' top plates |

capm.11 sets the pitch. Plates of different nets can sit side by side, so the columns are 1.48 um apart (0.14 + 1.34) and the rows 1.77 um (0.43 + 1.34). The strap in a column gap is then 0.83 um wide.

## Parameters and pins

| Parameter | Meaning |
|---|---|
| `-w`, `-l` | the unit's MIM, across and up, 1 to 30 um on the 5 nm grid |
| `-counts` | units of each terminal |
| `-nets` | one net per terminal (default C1, C2, ...) |
| `-common` | the common net (default COM) |
| `-bottom` | `terminals` or `common`, the side on the bottom plate |
| `-rows` | rows of units inside the ring, a divisor of the units |
| `-substrate` | the dummies' and the ring's net (default VSS) |

Every bad parameter, an unknown kit included, is refused with an error that names it before any cell exists. A column too narrow for its buses is refused on `-w`. The nets must differ, except that `-common` may be the substrate when it is the bottom plate.

| Pin | Layer | Where |
|---|---|---|
| each bottom-plate net | metal2 | lower edge |
| the top-plate net | metal4 | upper edge |
| substrate | metal1 | on the ring's left side |

`ragcell::caps_netlist` writes one line per unit with the top plate first, `XC1_1 G IN sky130_fd_pr__cap_mim_m3_1 w=29 l=29`, and one shorted line per dummy.

## Cells

| Cell | Units | Bottom plate | Top plate | Array in its ring | Area |
|---|---|---|---|---|---|
| `caps_boot` | 12 of 29 x 29 um, 20.4 pF | IN | G | 3 x 4 in 5 x 6 | 28,482 um2 |
| `caps_vref` | 12 of 29 x 29 um | VSS | VREF | 3 x 4 in 5 x 6 | 28,390 um2 |
| `caps_f` | 1 of 9 x 9 um, Cf | IN | OUT | 1 in 3 x 3 | 1,079 um2 |
| `caps_1_2_4` | 1, 2 and 4 of 10 x 10 um | C1, C2, C3 | T | C3 C3 C2 C1 C2 C3 C3 in 3 x 9 | 3,960 um2 |

The first three are the converter schematic's capacitors at its sizes. `caps_1_2_4` gives the ratio figure something to measure.

## Benches and limits

`benches/caps_1_2_4.sp` drives T with 1 V at 1 MHz while C1, C2, C3 and VSS sit at AC ground, so each terminal's current is its capacitance to T alone. It divides each capacitance by the mean, compares it with its drawn share of 1:2:4, and prints the largest deviation as `err_pct`, with each signed deviation (`dev1_pct` to `dev3_pct`) beside it.

`benches/caps_boot.sp` drives IN and G with the same source. The MIM then carries no current, and the current into IN is its capacitance to VSS, `bottom_pf`, and the current into G is G's, `top_pf`. A second analysis holds IN still and reads the capacitor itself as `c_pf`. The extracted parasitics do not move with corner or mismatch, so `bottom_pf` and `top_pf` read the same everywhere. Signoff refuses a mismatch row whose samples show nothing, and `c_pf` is what shows that the samples differ.

`benches/caps_f.sp` drives OUT and reads the current into IN, which is Cf with everything the extraction puts beside it (`cf_ff`). The same deck drives a lone kit MIM of the same size (`mim_ff`), so `extra_ff = cf_ff - mim_ff` is what the layout adds from OUT to IN. `benches/caps_vref.sp` reads VREF's capacitance to VSS (`c_pf`).

| Row | Limit | Reason |
|---|---|---|
| `caps_1_2_4_err`, at the nine corners | 1% | As a 3-bit binary trim, 1% on every share keeps the worst code step (011 to 100) within 0.07 LSB. A stray 2 fF on the one-unit terminal reads 1%, so a routing fault shows. |
| `caps_1_2_4_err_mismatch`, 40 samples at tt_27 | 1% | the same bound under mismatch |
| `caps_boot_bottom`, at the nine corners | 0.2 pF | The plan gives IN about 0.15 pF of the bottom plate beside the photodiode's 5 pF. 0.2 pF keeps IN within 0.05 pF of that, under 1% of the 6.5 pF that sets the input pole and the OTA's noise term. |
| `caps_boot_bottom_mismatch`, 40 samples at tt_27 | 0.2 pF | the same bound, which the MIM's mismatch must leave alone since its plates move together |
| `caps_boot_top`, at the nine corners, and `caps_boot_top_mismatch` | 0.05 pF | G's capacitance to VSS takes Cg/C of the bootstrap from A. The plan's 3% tracking error cost 0.7 dB of leakage, so 0.05 pF (0.25% of C) costs about 0.06 dB of tz_change. A bootstrap capacitor drawn with G on the bottom plate puts 0.17 pF there and fails. |
| `caps_f_extra`, at the nine corners, and `caps_f_extra_mismatch` | 10 fF | The converter keeps the coupling from OUT to IN outside Cf under 10 fF, 6% of Cf. |
| `caps_vref_c`, at the nine corners, and `caps_vref_c_mismatch` | at least 14.1 pF | VREF must be filtered below 1 kHz. Its 14.4 MOhm resistor falls to 0.785 of nominal at res low and 85 C (11.3 MOhm), which needs 14.1 pF. |

The bottom plate reads 0.167 pF, 11% over the plan's 0.15 pF. Area and edge fringe of the metal3 sheet alone give 0.153 pF, so the plan's figure was near the bare plate, and the rest is the plate's coupling to the dummy ring and the pin's bus. We keep the plan's 0.15 pF as the budget and hold the row at 0.2 pF. In the converter the metal1 VSS plane under `caps_boot` replaces the substrate below the plate and adds about 0.35 pF more.

## Results

From `signoff run signoff/prims_sky130.toml` on the tree of commit 3c0ca8b (signoff 1.6c, extracted netlists, mismatch seeds 1 to 40). DRC (KLayout and Magic's full rules), LVS and extraction passed for all four cells, and every row was met.

| Figure | Limit | tt_27 | Worst corner | Worst sample | Sampled sigma |
|---|---|---|---|---|---|
| `caps_1_2_4.err_pct` | 1% | 0.049% | 0.056% (ff_m40) | 0.128% (sample 7) | 0.045% (C1's signed deviation) |
| `caps_boot.bottom_pf` | 0.2 pF | 0.1671 pF | 0.1671 pF | 0.1671 pF | 0 |
| `caps_boot.top_pf` | 0.05 pF | 0.0279 pF | 0.0279 pF | 0.0279 pF | 0 |
| `caps_f.extra_ff` | 10 fF | 7.34 fF | 7.34 fF | 7.59 fF (sample 7) | 0.12 fF |
| `caps_vref.c_pf` | at least 14.1 pF | 21.34 pF | 18.98 pF (ff) | 21.34 pF (sample 36) | 0.001 pF |

The ratio error at the corners is wiring. Each unit picks up about 9.5 fF of metal to T, the one-unit terminal in the middle a little more than the four-unit ends, and the MIM's corners only scale the 206 fF units against it, so ff reads highest. Temperature moves nothing. `caps_f`'s added 7.3 fF is almost all the extraction's metal4-over-metal3 term below (84 aF/um2 over the 8.85 um square of its top plate is 6.6 fF), so the real coupling outside Cf is under 1 fF.

Other figures of the same run:

| Figure | Value |
|---|---|
| `caps_boot` capacitor (`c_pf`) | 21.32 pF at tt_27, 23.81 pF at ss, 18.95 pF at ff, sampled sigma 0.001 pF |
| `caps_f` IN to VSS, OUT to VSS (extracted) | 5.4 fF, 4.6 fF |

Magic extracts the metal4 top plate over the metal3 bottom plate as if the MIM did not lie between them. On `caps_boot` that adds 0.92 pF from G to IN (84 aF/um2 over 10,870 um2 of sheet), so the extracted capacitor reads 4.5% above the MIM's 20.39 pF. It scales with unit area and leaves the ratio alone.

## Hand comparison

`tclsh benches/caps_hand.tcl build/signoff/caps_try` reads the run's logs and exits 1 on a disagreement beyond its tolerance, 2 when a log is missing.

The bottom plate is the merged metal3 sheet, 120.72 x 91.11 um, at the densities of the Magic tech file's extract section (nominal style, `defaultareacap allm3 metal3 12.37` and `defaultperimeter allm3 metal3 40.99`, sky130A.tech lines 5242 and 5243). That gives 136.0 fF of area and 17.4 fF of fringe, 0.1534 pF, against 0.1671 pF from the bench, 1.09 times. The script allows 25%.

Each unit's MIM varies on its own, with a relative sigma of k / sqrt(area), so terminal i of n_i units among N spreads in share by k / sqrt(area) x sqrt(1/n_i - 1/N). The script allows 40% between that and the sampled sigma of 40 samples, whose own scatter is about 11%.

| Terminal | Hand, 0.47% um | Sampled | Ratio | Model card, 2.8% um |
|---|---|---|---|---|
| C1 (1 unit) | 0.0429% | 0.0447% | 1.04 | 0.259% |
| C2 (2 units) | 0.0277% | 0.0310% | 1.12 | 0.167% |
| C3 (4 units) | 0.0152% | 0.0169% | 1.11 | 0.092% |

The model card in libs.ref (`sky130_fd_pr__cap_mim_m3_1.model.spice`, 2.8% / sqrt(area)) is not what ngspice samples. The kit's combined library, which signoff loads, defines the MIM only in `continuous/models_capacitors.spice`, with `sw_mm_cmim = 4.7e-3` from `models_global.spice` on a unit grown by `sw_cap_mim_dw` (0.15 um). The script compares with that, and prints the card's figure beside it, 5.4 to 5.8 times the sampled sigma. Were the card's 2.8% right for silicon, the one-unit share would spread by 0.26% and the worst of 40 samples would land between 0.6% and 0.7%, still under the 1% row.

## Tests

`tests/caps.test` with `tests/cases/magic_caps.tcl` checks each bad parameter listed in `tests/cases/caps_bad.tcl`, in tclsh and inside Magic. The error must name the parameter, and neither the procedure nor the netlist may leave a cell or paint in the open cell. The made-up kit `nokit` is refused the same way. Five good arrays draw clean under Magic's full rules with all their pins, namely the 1:2:4 row, a one-net bottom plate, VSS on the bottom plate, a cross-coupled 2:2 and a single unit. Over nine placements every terminal keeps its count and the array's centre, the dummy ring is complete, and the netlists put the top plate first.

The benches run on stand-in netlists in tests/cases. MIM units at 1:2:4 read no error and C1 0.8% high passes. C1 1.2% high, C1 1.2% low and C2 1.5% high each read just past 1%, from the terminal that is off and equal to the share error worked out in the test. IN at 0.19 pF passes and at 0.21 pF fails, and with the values swapped G's 0.21 pF is never read as IN's. G at 0.049 pF passes the top-plate row and at 0.051 pF fails. Cf's bench reads 9.9 fF of wiring beside the kit's MIM as passing and 10.1 fF as failing, and VREF's reads 14.2 pF as passing and 14.0 pF as failing. A netlist without the cell, or one cut off inside it, fails with no figure. The hand script runs on made-up run folders, once agreeing, once with twice the bottom plate, once with twice the spread and once without logs, and only the first passes.

## Layout checks

`checks/layout_checks.py` checks each cell's p-tap ring, that the units of every terminal share the array's centre (`mim_centroid`, within 0.01 um), and that every MIM of the outer ring is a dummy with both plates on VSS while no inner MIM is (`mim_dummies`). The plates are traced through the metal stack from each MIM; a via3 over the MIM is its contact and joins only the top plate, while a via3 beside it drops a dummy's top plate onto its bottom plate. On the four cells every centroid distance is 0.0000 um.

## Faults

| Fault | Patch | Caught by |
|---|---|---|
| `caps_ratio` | the recipe draws and netlists `caps_1_2_4` as 2:2:4 | `caps_1_2_4_err` |
| `caps_boot_flipped` | the recipe puts G on the bottom plate and IN on the top | `caps_boot_top` |
| `caps_loose_dummies` | the dummies' top plates are not dropped onto their bottom plates | `mim_dummies` on `caps_boot` |
| `sequential_placement` | the shared placement puts the units side by side | `mim_centroid` on `caps_1_2_4` (a second fault entry) |

## Not run

Wire resistance is not extracted (parasitics "c"). Magic extracts no MIM top-plate fringe, and it overestimates the top-to-bottom plate capacitance as the Results say (design review R15). The SG13G2 kit table has no CMIM entries yet, so `ragcell::caps` serves SKY130 only.
