# ragcell

ragcell is a Tcl library, run inside Magic 8.3, that draws the analog layout primitives our optical front ends need, on SKY130 and later on IHP SG13G2. Every procedure reads its layers, widths, spacings and device names from the kit's table (`ragcell/kit/sky130.tcl`), so one procedure serves both kits. Its proving block is the dual-compensation I-V converter of an infrared receiver, whose DC path needs the first cells drawn here.

## What is built

| Procedure | Draws |
|---|---|
| `ragcell::array` | a ratioed array of unit devices, placed point-symmetrically so that every device shares one centroid, with a dummy finger at each end of every row, in an isolated p-well on its own source pin |
| `ragcell::ladder` | a tapped res_xhigh_po ladder of equal unit segments, sections in series and parallel, a shorted dummy strip at each end of each row, in one or two rows |
| `ragcell::mirror` | an NMOS or PMOS (g5v0d10v5) current mirror from a ratio list, the first device diode connected, interdigitated common-centroid, a dummy at each end of every row, with its body ring (p-tap in the substrate, or an n-well with an n-tap ring) and an optional p-tap guard ring |
| `ragcell::pair` | a common-centroid differential pair, A B B A in a row or cross-coupled in two rows, with end dummies and the same rings as the mirror |
| `ragcell::caps` | a cap_mim_m3_1 unit array with counts per terminal, common-centroid, in a ring of dummy units on VSS, with the terminals or the common net on the bottom plate |
| `ragcell::guard` | a p-tap (or n-tap) ring around a region, on a pin of its own |

The SKY130 recipe (`cells/sky130.tcl`) makes these cells from the same parameters for the layout and the netlist:

| Cell | Devices | Unit | Placement |
|---|---|---|---|
| `mn_array_1_6` | MN1:MN2 = 1:6, the converter's DC path | 20/2 um nfet_g5v0d10v5, two fingers | B B B A B B B |
| `mn_array_2_2` | 1:1, four units | 10/2 um | B A A B |
| `mn_array_2_2r2` | 1:1, cross-coupled in two rows | 10/2 um | A B / B A |
| `mn_array_2_6` | 1:3 | 5/2 um | B B B A A B B B |
| `ladder_path` | R3, R2, R1 of the DC path: 40 in parallel, 4 in parallel, 50 in series | 0.69 x 6.34 um, 20 kOhm | two rows of 47 |
| `ladder_tap8` | eight steps of two units | 1.41 x 10 um, 14.8 kOhm | one row |
| `ladder_1_2_4` | sections of 1/2, 2 and 4 units | 1.41 x 10 um | one row |
| `dcpath` | the DC path: `mn_array_1_6`'s array and `ladder_path`'s ladder, routed and guarded | | array left, ladder right |
| `mn_mirror_bias` | NMOS mirror 2:2, VBN's diode and its copy in the bias | 2.5/2 um | B A A B |
| `mn_mirror_tail` | NMOS mirror 1:10, a diode and the TIA's tail | 5/2 um | B B B B B A B B B B B |
| `mp_mirror_bias` | PMOS mirror 1:4, VBP's diode and the buffer's tail | 10/2 um | B B A B B |
| `mp_mirror_load` | PMOS mirror 2:2, the TIA's load | 10/1 um | B A A B |
| `mn_pair_tia` | NMOS pair, the TIA's input pair | 20/1 um, 4 a side | A B B A A B B A |
| `mn_pair_buffer` | NMOS pair, the buffer's | 10/0.5 um, 2 a side | A B / B A |
| `mp_pair_buffer` | PMOS pair, the buffer's | 20/0.5 um, 2 a side | A B B A |
| `caps_boot` | the bootstrap capacitor C, 20.4 pF, IN on the bottom plate and G on the top | 12 MIM of 29 x 29 um | 3 x 4 in a ring of 18 dummies |
| `caps_vref` | VREF's filter capacitor, VSS on the bottom plate | 12 MIM of 29 x 29 um | 3 x 4 in a ring of dummies |
| `caps_f` | Cf, IN on the bottom plate and OUT on the top | 1 MIM of 9 x 9 um | in a ring of 8 dummies |
| `caps_1_2_4` | a 1:2:4 array on a common top plate T | MIM of 10 x 10 um | C3 C3 C2 C1 C2 C3 C3 in a ring of dummies |

The plan's 10/1 unit missed the 5% ratio limit in the Monte Carlo; the note on the current ratio of the arrays gives the figures and why the unit is 20/2. The DC path cell's note gives its values, the drop at 300 uA on the schematic and the extracted netlist, and the resistors' missing temperature coefficient in simulation.

Every array cell has these pins:

| Pin | Use |
|---|---|
| G | shared gate |
| D1, D2 | drains, one per device of the ratio list |
| A | sources, dummies and the isolated p-well |
| NW | n-tap ring of the deep n-well, tied to VDD by the user |
| VSS | substrate guard ring, the only substrate tie |

The bodies sit on A because the converter bootstraps A: with the bodies on VSS the path's current would fall as A rises, and the DC path would become a negative resistance (finding R4 of the design review, measured at -6.56 kOhm in the R4 study).

A mirror cell has the pins D1 (the reference drain, which is also the gate), D2 and on, S (sources and dummies), NW on a PMOS cell's n-tap ring and VSS on the p-tap ring. A pair cell has G1, G2, D1, D2, S, NW on a PMOS cell and VSS. The note on mirrors and pairs gives their benches, limits and figures.

A capacitor cell has its bottom-plate nets on metal2 at its lower edge, its top-plate net on metal4 at its upper edge and VSS on its p-tap ring. The note on the MIM capacitor arrays gives their benches, limits and figures.

A ladder cell has its taps as pins on metal2 at its edge, and VSS on its guard ring. `dcpath` has the pins IN, A, NW and VSS, and the probe nets n1 and n2 labelled in its top cell.

Besides signoff's DRC, LVS and extraction, every cell passes our own layout checks: its guard rings and the body ring of an isolated well, the shared centroid and end dummies of matched groups, a licon in every resistor head, and the implants of every device and tap. The layout checks note describes them and what a deleted layer reaches.

## The converter schematic

`design/iv/sky130/iv_converter.spice` is the SKY130 I-V converter (`iv_converter`, pins VDD, VSS, IN and OUT), written directly in SPICE from nfet_g5v0d10v5, pfet_g5v0d10v5, res_xhigh_po and cap_mim_m3_1. It holds the TIA, the bias and the filtered reference, and uses `iv_buffer` (the bootstrap buffer), `iv_loop` (the DC-loop OTA) and the drawn `dcpath` netlist. The benches `op`, `ac`, `noise` and `tran` measure the specification's rows, and `buffer_stab` and `loop_gm` the blocks alone; `signoff/iv_sky130.toml` runs them on the schematic until the converter layout exists. The SKY130 converter schematic note gives the blocks, the operating-point check of the benches and the figures.

## Commands

```
make          # builds every layout and netlist, runs the layout checks and signoff on SKY130
make check    # unit tests, the build, and signoff run on every configuration
```

`make check` is what `.ci/run` calls. Both need the tools listed below; `.ci/run` installs the Debian packages it uses.

`make analysis` prints Req(I) of the DC path by equations (3) to (5) of the combined-compensation paper beside the path bench (tt, 27 C). The studies under `design/studies/` run once outside CI: `tclsh design/studies/r4_body.tcl` (path impedance with the bodies on A and on VSS), `tclsh design/studies/res_tc.tcl` (path drop with res_xhigh_po's temperature coefficient applied by hand) and `tclsh design/studies/rf_value.tcl` (Rf at the nine corners, as modelled and with the coefficient). `make analysis` also prints the DC-loop OTA's Gm and gain by hand beside its bench, equation (13) with our element values beside the .ac at 40 kHz (`tf.tcl`, values from `tf_values.tcl`), the input noise's three main terms by hand beside the .noise breakdown (`noise_sum.tcl`) and dc_shift from one .dc sweep beside the op bench (`dc_sweep.tcl`), the mirrors' and pairs' mismatch sigma from the kit's threshold mismatch beside their 40 samples (`benches/mismatch_hand.tcl`), and the bootstrap capacitor's bottom plate by area and perimeter beside its bench, with the MIM arrays' mismatch (`benches/caps_hand.tcl`); it takes about 5 minutes. The schematic's characterisation over corners, samples and crossings runs outside CI, as "SKY130 converter: schematic results over corners and mismatch" and "SKY130 converter: crossings" say, with `design/studies/figure_tables.tcl` writing their figure tables and `design/studies/noise_completed.tcl` adding the resistor body noise that .noise leaves out.

## Tools

| Tool | Use |
|---|---|
| Magic 8.3 | draws the cells (`cells/build.tcl`), with the kit's magicrc from `$PDK_ROOT` |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows over corners and Monte Carlo. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on `signoff/pending` |
| KLayout Python (`$PYTHON_EXE`) | the project's own layout checks (`checks/layout_checks.py`): p-tap and n-tap guard rings, common centroid, end dummies of transistor rows and resistor rows, centroid and dummy ring of MIM arrays, implant coverage of every cell, and the layer-by-layer XOR of two builds (`checks/gds_xor.py`) |
| ngspice 45 | benches, through signoff, the hand-calculation comparisons and the studies |
| tclsh with tcltest | unit tests (`tests/run.tcl`, last line `N passed, N failed`) |

The PDK is read from `$PDK_ROOT` (default `/opt/pdk`).

## Layout

```
ragcell/      the package: core helpers, kit tables, procedures
cells/        recipes per kit and the runner that writes GDS, netlists and marks
checks/       the project's own layout checks
design/iv/    the converter: the DC path's layout procedure, sky130/ (the schematic), analysis/ (Req, the loop OTA, equation (13), noise and dc_shift by hand or by a second simulation), crossings/ (the crossing corners, run outside CI)
design/studies/  one-off studies: centroid gradient, R4 body effect, resistor temperature coefficient, Rf over corners
benches/      ngspice decks
signoff/      configurations, the copied limits, the pending list
tests/        unit tests, cases/ (inputs we write), faults/ (planted bugs)
doc/          design notes, the design review, CI time
```

Built files go to `build/` and are never committed.

## Open items

Everything of the specification that is not met or not built yet stands in `signoff/pending`, which CI prints.
