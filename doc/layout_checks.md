# Layout checks

Signoff's DRC, LVS and extraction tell us that a cell is legal and wired as its netlist says. They do not tell us that a matched group shares a centroid, that a row ends in dummies, that a ring really guards what it should, or that a device carries the implants its model assumes. These are checked by `checks/layout_checks.py`, which reads each cell's GDS with KLayout and the marks file that `cells/build.tcl` writes beside it (`build/KIT/marks/CELL.marks`). `make layout-checks` runs it on every cell of every kit, and so does CI through `make check`.

## Marks

Each line of a marks file asks for one check. The recipe writes the marks for what it drew, and the build adds two lines to every cell.

| Line | Written by | Asks for |
|---|---|---|
| `kit sky130` | build, every cell | the layer table of the kit the cell was drawn for |
| `implants` | build, every cell | implant coverage (below) |
| `guard [ptap\|ntap] x0 y0 x1 y1 [PIN]` | recipe | a closed tap ring round the rectangle, strapped on li and metal1, on PIN |
| `centroid NET NET ...` | recipe | one centroid for the devices of each drain net, within 0.01 um |
| `dummies NET` | recipe | a dummy on NET at both ends of every MOS row |
| `resistor_dummies` | recipe | a shorted dummy body at both ends of every resistor row |
| `mim_centroid NET ...` | recipe | the units of each terminal centred on the array, within 0.01 um |
| `mim_dummies NET` | recipe | a complete outer ring of MIM units with both plates on NET |

A marks file without a kit line, with a kit that has no table (`kit nokit`), or with a line that does not parse fails, and every check it asks for is reported as not checked. A missing or unreadable GDS fails the same way. The tolerance of 0.01 um is two grid steps, because a common-centroid placement gives every group the same centre and snapping can move each centre by up to a step.

## Code

The entry point reads the marks and hands each one to its module in `checks/layoutcheck/`.

| Module | Holds |
|---|---|
| `kits.py` | one table per kit: GDS layers, the thick-oxide and HV N implant layers, the HV N enclosure |
| `marks.py` | the marks parser |
| `geometry.py` | GDS reading (flattened, as LVS sees it) and region helpers |
| `guard.py` | guard rings |
| `devices.py` | MOS extraction, centroid and dummies |
| `resistors.py` | resistor-row dummies |
| `mim.py` | MIM plate tracing, centroid and dummy ring |
| `implants.py` | implant coverage |

## Implant coverage

On SKY130 the library draws only g5v0d10v5 devices, so every gate (diffusion under poly, less poly resistor bodies) must lie inside hvi. Every n-diffusion outside n-well that holds a gate is the source and drain of an HV NMOS, and it must lie inside hvntm with at least 0.185 um of enclosure, measured edge to edge as the kit's deck measures it. Every diffusion and every tap must lie inside its select implant and clear of the other one: psdm for p-diffusion in n-well and for p-tap outside it, nsdm for n-diffusion outside n-well and for n-tap in it.

The kit's KLayout deck tests the hvntm enclosure only for diffusion inside n-well (its rule hvntm.3), which an HV NMOS never is, and LVS identifies the device from hvi, diffusion and poly, so a missing hvntm reaches no other check. Magic writes hvntm from its own device layers, so the recipes cannot lose it today. The check is there for a hand edit or a change of the technology file.

On the built cells the implant check passes with Magic's enclosure of exactly 0.185 um. The synthetic cases in `tests/cases/make_layout_cases.py` cover a clean HV NMOS row and a clean PMOS mirror, hvntm removed, hvntm at exactly 0.185 um and 0.01 um short of it, the least of two short sides in both orders, hvi removed from NMOS and PMOS gates, each tap ring under the wrong select implant, nsdm removed, and the missing, garbled and wrong-kit inputs. One test deletes hvntm from the built `mn_array_1_6` and expects the check to fail.

## What a deleted layer reaches

We deleted each layer in turn from the built `mn_array_1_6`, `mp_mirror_bias`, `ladder_tap8` and `caps_1_2_4` with `tests/cases/strip_layer.py` and ran the layout checks on each copy. For every layer that the layout checks passed, we ran signoff's DRC and LVS on the copy as well (`signoff run probe.toml --only drc,lvs` on a scratch configuration naming the one cell; the pin boxes on `mn_array_1_6` and `caps_1_2_4`). Both were probes outside CI, at the commit that added the implant check. Every layer that the table does not name fails at least one layout check.

| Layer | Cells | Layout checks | DRC | LVS |
|---|---|---|---|---|
| dnwell (64/18) | arrays | pass | pass | fail: A and VSS shorted through the substrate (the `no_isolation` fault) |
| npc (95/20) | MOS cells, ladders | pass | pass | fail: 80 poly contacts open for want of npc |
| via1 (68/44) | ladders | pass | pass | fail: the taps lose their resistors |
| metal2 label (69/5) | ladders | pass | pass | fail: the tap ports have no label |
| urpm (79/20) | ladders | pass | pass | fail: the bodies read as res_generic_po |
| metal4 label (71/5) | MIM arrays | pass | pass | fail: the port T has no label |
| hvi (75/20) | ladders, MIM arrays | pass | pass | pass |
| metal1, metal2 and metal4 pin boxes (68/16, 69/16, 71/16) | all | pass | pass | pass |

Two kinds of layer reach no check, and neither matters. The pin boxes only mark where a pin is, and the labels on the drawing layers still name the ports. In the ladders and MIM arrays, hvi covers nothing but the p-tap ring on VSS. Without it the ring is a legal low-voltage tap of the same net, because a tap has no gate oxide to protect.
