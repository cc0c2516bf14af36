# Layout checks

Signoff's DRC, LVS and extraction tell us that a cell is legal and wired as its netlist says. They do not tell us that a matched group shares a centroid, that a row ends in dummies, that a ring really guards or ties what it should, that every resistor head is contacted, or that a device carries the implants its model assumes. These are checked by `checks/layout_checks.py`, which reads each cell's GDS with KLayout and the marks file that `cells/build.tcl` writes beside it (`build/KIT/marks/CELL.marks`). `make layout-checks` runs it on every cell of every kit, and so does CI through `make check`.

## Marks

Each line of a marks file asks for one check. The recipe writes the marks for what it drew, and the build adds two lines to every cell.

| Line | Written by | Asks for |
|---|---|---|
| `kit sky130` | build, every cell | the layer table of the kit the cell was drawn for |
| `implants` | build, every cell | implant coverage (below) |
| `guard [ptap\|ntap\|body] x0 y0 x1 y1 [PIN]` | recipe | a closed tap ring round the rectangle, strapped on li and metal1, on PIN (`body`: the p-tap ring inside deep n-well that ties an isolated p-well) |
| `centroid NET NET ...` | recipe | one centroid for the devices of each drain net, within 0.01 um |
| `dummies NET` | recipe | a dummy on NET at both ends of every MOS row |
| `resistor_dummies` | recipe | a shorted dummy body at both ends of every resistor row |
| `resistor_heads` | recipe | a licon inside every poly resistor head, under the li that straps the head |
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
| `guard.py` | guard rings and the body ring of an isolated p-well |
| `devices.py` | MOS extraction, centroid and dummies |
| `resistors.py` | resistor-row dummies |
| `heads.py` | resistor head contacts |
| `mim.py` | MIM plate tracing, centroid and dummy ring |
| `implants.py` | implant coverage |

## Implant coverage

On SKY130 the library draws only g5v0d10v5 devices, so every gate (diffusion under poly, less poly resistor bodies) must lie inside hvi. Every n-diffusion outside n-well that holds a gate is the source and drain of an HV NMOS, and it must lie inside hvntm with at least 0.185 um of enclosure, measured edge to edge as the kit's deck measures it. Every diffusion and every tap must lie inside its select implant and clear of the other one: psdm for p-diffusion in n-well and for p-tap outside it, nsdm for n-diffusion outside n-well and for n-tap in it.

The kit's KLayout deck tests the hvntm enclosure only for diffusion inside n-well (its rule hvntm.3), which an HV NMOS never is, and LVS identifies the device from hvi, diffusion and poly, so a missing hvntm reaches no other check. Magic writes hvntm from its own device layers, so the recipes cannot lose it today. The check is there for a hand edit or a change of the technology file.

On the built cells the implant check passes with Magic's enclosure of exactly 0.185 um. The synthetic cases in `tests/cases/make_layout_cases.py` cover a clean HV NMOS row and a clean PMOS mirror, hvntm removed, hvntm at exactly 0.185 um and 0.01 um short of it, the least of two short sides in both orders, hvi removed from NMOS and PMOS gates, each tap ring under the wrong select implant, nsdm removed, and the missing, garbled and wrong-kit inputs. One test deletes hvntm from the built `mn_array_1_6` and expects the check to fail.

## Body ring

An array draws its devices in a p-well isolated by deep n-well, and a p-tap ring inside that well ties it to the sources on A. The guard check refuses such a ring as a guard ring, because a tap in deep n-well does not reach the substrate. The mark `guard body x0 y0 x1 y1 A` asks for it by itself: a closed ring of tap under psdm, inside deep n-well and clear of n-well, round the rectangle. It must be strapped as a guard ring is (licon and mcon along every side, at most 2 um apart, li and metal1 over them, one net from tap to metal1) and its net must carry A and no other name. `ragcell::array` returns the ring in its `rings` list with the rectangle of its core, so `mark_rings` writes the mark for the four arrays and for `dcpath`.

A ring with one side missing still ties the well from the other three sides, so nothing electrical shows the loss. The check sees it as an open ring, whether the side lost its tap or its psdm.

The synthetic cases cover a clean ring on A, the tap of one side removed, the psdm of one side removed, no licon on one side, no mcon on one side, licon gaps of 2.01 and 1.99 um, two gaps over the limit with the wider one at the bottom and then on the left, a ring labelled VSS, the same ring with no deep n-well and under n-well, a missing GDS and garbled marks. On the built cells, one test deletes the tap of the right side of `mn_array_1_6`'s ring and another the psdm of that side in `dcpath`. Both must fail the ring, and the psdm case fails the implant check as well.

## Resistor heads

A res_xhigh_po strip ends in a poly head at each end (poly outside the resistor marker 66/13, touching a body), and the head reaches its li strap only through licon. Magic reads a poly head under urpm back from GDS as contacted whether or not a licon is drawn, so a head without its licon gives the same extracted netlist as a good one. It passes DRC, LVS and every row, while in silicon the strip is open. The mark `resistor_heads` asks that every head hold at least one licon lying wholly inside it and wholly under li, and that every piece of li over the head be the one on such a licon. The recipe writes it for the three ladder cells and `dcpath`.

Magic draws each licon flush with the marker's edge, so the check counts a cut on the edge as inside. The pass message gives the number of heads (196 on `ladder_path` and `dcpath`, 36 on `ladder_tap8`, 20 on `ladder_1_2_4`), and a built-cell test requires two heads for every res_xhigh_po in the cell's netlist.

The synthetic cases cover a clean row of five strips, one and two heads without a licon, a licon moved one 5 nm step past the head's edge into the body (bottom and top head, failing) and one step back inside (passing), a licon with no li over it, li over the head split from the li on the licon, a cell with no resistor body, a missing GDS and a garbled mark. On the built cells, one test deletes a single head licon from `ladder_path` with `tests/cases/drop_shape.py`, which must fail the check and nothing else.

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

## What a deleted shape reaches

A second review deleted one shape at a time from the built `dcpath` and `ladder_path` and ran everything CI runs on each copy. Three findings came out of it (R18 to R20 of the design review):

- A head licon deleted passed DRC, LVS, extraction and every row, and the extracted netlist was byte-identical to the good one.
- An open R1 reached only the row at 300 uA, where R1 carries about 1 uA, and moved it by 4 mV. The rows at 10 nA and 100 nA in the DC path cell's note now catch it.
- One side of an array's body ring deleted, its tap or its psdm, passed, because the other three sides still tie the well.

On the current tree the implant check fails the psdm case too, and the head and body ring checks catch all three layout cases. We repeated them by hand with `tests/cases/drop_shape.py` on top of 617ab92, running signoff's DRC and LVS on a scratch configuration as for the layer table:

| Shape deleted | Cell | Layout checks | DRC | LVS |
|---|---|---|---|---|
| one head licon (66/44) | `ladder_path` | fail: resistor_heads | pass | pass |
| tap of the body ring's right side (65/44) | `mn_array_1_6` | fail: body ring | pass | pass |
| psdm of the body ring's right side (94/20) | `mn_array_1_6` | fail: body ring, implants | pass | pass |
