# Current mirrors and differential pairs

`ragcell::mirror` and `ragcell::pair` draw their devices as equal units in rows, with the same row engine as `ragcell::array` (`ragcell::mos_rows`). Each unit is an even number of fingers in the order source, gate, drain, gate, source, so neighbouring units share a source column and no two devices share a drain. Every row has a dummy finger at each end whose gate, source and drain sit on the source net. Drains and sources drop on metal1 columns to metal2 buses below the row, each gate net has its own metal2 bus above it, and several rows are joined by metal1 straps on the left.

A mirror takes a ratio list whose first device is the reference. With `-diode 1` (the default) a metal1 column left of the rows joins the gate bus to the reference's drain bus, so D1 is both the reference drain and the gate, and the cell has no G pin. With `-diode 0` the gate is a pin of its own, as for a tail that mirrors a diode in another block. Units are placed point-symmetrically by the array's placement, so a ratio that cannot share a centroid (1:1 in single units, two odd counts) is refused; we draw a 1:1 mirror as 2:2 units.

A pair has two sides, A on G1 and D1 and B on G2 and D2, with a common source S. `-pattern abba` places one row of A B B A groups, `-pattern cross` two rows of A B ... over B A ..., so every 2 x 2 group is cross-coupled. Both need an even number of units a side.

## Wells and rings

An NMOS block sits in the substrate. The p-tap ring 0.38 um outside everything drawn is its body tie and its guard ring, on the substrate pin (VSS). A PMOS block sits in an n-well: an n-tap ring 0.27 um outside everything drawn ties the well to its pin (NW) and guards it, the well encloses the ring by 0.33 um, and the p-tap guard ring on VSS stands 0.76 um outside the n-tap ring. `-guard 0` leaves out the p-tap ring, for a block that draws one ring around several cells; an NMOS cell then has no body tie of its own. The gate contact pads keep 0.235 um from p-diffusion (licon.9 with psdm.5a), against 0.22 um from n-diffusion; every spacing comes from the kit table.

## Parameters and pins

| Parameter | Mirror | Pair |
|---|---|---|
| `-type` | nmos5 or pmos5 (g5v0d10v5) | nmos5 or pmos5 |
| `-w`, `-l`, `-fingers` | unit width and length, fingers a unit (even, 2 by default) | the same |
| `-ratio` | units of the reference and of each output | |
| `-units`, `-pattern` | | units a side (even), abba or cross |
| `-rows` | rows (must divide the units) | set by the pattern |
| `-diode` | 1 ties the reference drain to the gate | |
| `-guard` | 1 draws the p-tap ring on the substrate pin | the same |
| nets | `-drains` (D1 ...), `-gate` (G), `-source` (S), `-well` (NW), `-substrate` (VSS) | `-gates` (G1 G2), `-drains` (D1 D2), `-source`, `-well`, `-substrate` |

Every bad parameter is refused with an error that names it before anything is painted, including an unknown kit. Pins are on metal2 at the right end of the first row's buses and on metal1 on the left side of each ring. A PMOS cell has the NW pin; VSS is present wherever the p-tap ring is drawn.

## Cells

The SKY130 recipe draws the sizes of the converter schematic, at the bias the converter gives them.

| Cell | Devices | Unit | Placement | Converter use |
|---|---|---|---|---|
| `mn_mirror_bias` | 2:2, diode | 2.5/2 um | B A A B | VBN's diode and its copy MS in iv_bias, 5/2 each |
| `mn_mirror_tail` | 1:10, diode | 5/2 um | B B B B B A B B B B B | a 5/2 diode and the TIA's ten-unit tail |
| `mp_mirror_bias` | 1:4, diode | 10/2 um | B B A B B | VBP's diode and the buffer's 40 uA tail |
| `mp_mirror_load` | 2:2, diode | 10/1 um | B A A B | the TIA's PMOS load |
| `mn_pair_tia` | 4 units a side | 20/1 um | A B B A A B B A | the TIA's input pair |
| `mn_pair_buffer` | 2 units a side | 10/0.5 um | A B / B A | the buffer's NMOS pair |
| `mp_pair_buffer` | 2 units a side | 20/0.5 um | A B B A | the buffer's PMOS pair |

Each cell's netlist lists every finger with the junction areas of a contacted source and drain, and two dummies a row on the source net. `checks/layout_checks.py` checks the p-tap ring of every cell, the n-tap ring of the PMOS cells, the common centroid of the drain groups and the end dummies of every row.

## Benches

A mirror bench feeds the reference a fixed current and holds the output at the voltage it sees in the converter, so the figure holds the output conductance's systematic error as well as the mismatch. It prints `ratio`, the signed deviation `dev_pct` and `err_pct = |dev_pct|`. A pair bench forces the tail current into S, holds both drains at their converter voltage and sweeps G1 against G2 over +-300 mV in 0.5 mV steps, wide enough that the planted 1:3 pair reads a figure. The offset is the step at which the drain currents balance (`offset_mv`, signed, and `vos_mv = |offset_mv|`); a pair with no balance point in the sweep gives no figure and fails its row.

| Bench | Cell | Bias | Held at |
|---|---|---|---|
| `mirror_mn_bias` | `mn_mirror_bias` | 10 uA into D1 | D2 at VBP, 1.67 V |
| `mirror_mn_tail` | `mn_mirror_tail` | 10 uA into D1 | D2 at the TIA's tail, 1.01 V |
| `mirror_mp_bias` | `mp_mirror_bias` | 10 uA out of D1 | D2 at the buffer's tail, 1.97 V |
| `mirror_mp_load` | `mp_mirror_load` | 50 uA out of D1 | D2 at OUT, 2.2 V |
| `offset_mn_tia` | `mn_pair_tia` | 100 uA tail | inputs at 2.2 V, drains at 1.68 V |
| `offset_mn_buffer` | `mn_pair_buffer` | 40 uA tail | inputs at 2.15 V, drains at 2.4 V |
| `offset_mp_buffer` | `mp_pair_buffer` | 40 uA tail | inputs at 0.75 V, drains at 0.35 V |

The voltages are the converter schematic's operating point at tt and 27 C: the buffer's PMOS pair at 300 uA, its NMOS pair at 10 nA, the rest at either point.

## Limits

Each bench has a row at the nine corners and a row over 40 mismatch samples at tt_27, both with the same bound.

| Figure | Limit | Reason |
|---|---|---|
| `mn_mirror_bias`, `mp_mirror_bias` error | 10% | MS sets VBP and so every PMOS-biased current of the buffer. 10% of the buffer's 81.5 MHz worst-corner bandwidth is a quarter of buffer_bw's 31.5 MHz margin, even if the bandwidth followed the current one for one |
| `mn_mirror_tail` error | 10% | the TIA's gm follows its tail, and 10% of the 3.31 MHz worst-corner bandwidth is a quarter of the bandwidth row's 1.31 MHz margin |
| `mp_mirror_load` error | 10% | a load error of x% is an input offset of x% over the TIA pair's gm/Id of 16 /V (50 uA a side, tt_27), so 10% is 6.2 mV |
| `mn_pair_tia` offset | 5 mV | the TIA's offset adds to the DC loop's across Rf, and at 10 nA the path carries the sum backwards and lifts A 6.2 times the sum above IN (design review S6). 0.3 V of lift is 48 mV of offset; the loop takes 3 x 10 mV and the TIA 18 mV, of which the pair 5 mV and its load 6.2 mV |
| `mn_pair_buffer`, `mp_pair_buffer` offset | 15 mV | the buffer's offset appears as A - G; half of buffer_track's 30 mV bound, the other half left to the folded cascode's mirrors |

The buffer's offset budget does not cover the hand-over of its tail between the pairs under mismatch (design review S5), which depends on both pairs' offsets at once and is judged on the converter.

## Results

From `signoff run signoff/prims_sky130.toml` at commit 03fa045, and again on the tree of 3c0ca8b with the same figures (extracted netlists, mismatch seeds 1 to 40). Corner figures are the row's figure; the sampled mean and sigma are of the signed figure (`dev_pct` or `offset_mv`), read from the same run's logs by `benches/mismatch_hand.tcl`.

| Bench | Limit | tt_27 | Worst corner | Worst sample | Sampled mean | Sampled sigma |
|---|---|---|---|---|---|---|
| `mirror_mn_bias` | 10% | 1.75 | 2.03 (ff_85) | 9.08 (sample 5) | +1.73 | 2.70 |
| `mirror_mn_tail` | 10% | 0.23 | 0.45 (ss_m40) | 3.89 (sample 1) | -0.07 | 1.62 |
| `mirror_mp_bias` | 10% | 1.19 | 2.57 (ss_m40) | 5.65 (sample 8) | -1.12 | 1.85 |
| `mirror_mp_load` | 10% | 4.82 | 5.54 (ss_m40) | 9.47 (sample 9) | -4.67 | 2.19 |
| `offset_mn_tia` | 5 mV | 0.00 | 0.00 | 2.89 (sample 18) | +0.23 | 1.37 |
| `offset_mn_buffer` | 15 mV | 0.00 | 0.00 | 7.65 (sample 18) | -0.32 | 3.93 |
| `offset_mp_buffer` | 15 mV | 0.00 | 0.00 | 11.36 (sample 30) | -0.40 | 4.64 |

Every row is met. The least margins are `mirror_mp_load` (9.47% against 10%) and `mirror_mn_bias` (9.08%). The load mirror's 4.8% at tt_27 is systematic: the diode sits at 1.68 V and the output at 2.2 V, and the 0.5 V difference in drain voltage across 1 um devices costs that much current. It is the TIA's own systematic input offset, about 3 mV at the pair's gm/Id. The bias mirror's 1.75% comes the same way from its 0.6 V step. Both mismatch sigmas follow from 10 um2 devices at gm/Id near 6 /V, as the hand comparison shows. A larger unit would buy margin; the cells keep the schematic's sizes, and the converter layout settles them (its own benches judge the blocks).

The pairs' corner offsets are zero to 1e-9 mV, since the two sides are drawn alike and nothing in the extracted netlist's capacitances acts at DC.

## Pelgrom comparison

`tclsh benches/mismatch_hand.tcl` predicts each sampled sigma from the kit's threshold mismatch, A_VT = 8.2 mV um for nfet_g5v0d10v5 and 12 mV um for pfet_g5v0d10v5 (`sw_mm_vth0` in the continuous models' global parameters, the mismatch that signoff's samples draw on every finger). A pair's offset sigma is A_VT sqrt(1/WL_A + 1/WL_B). A mirror's sigma is that times the reference finger's gm/Id, from one .op of one finger diode connected at its share of the reference current. The script reads the 40 sample logs of the last signoff run and fails if prediction and sample differ by more than 30%, which catches a factor of 2 with room for the 11% sampling error of a 40-sample sigma.

| Bench | Gate area A / B (um2) | gm/Id (/V) | Predicted sigma | Sampled sigma | Predicted / sampled |
|---|---|---|---|---|---|
| `mirror_mn_bias` | 10 / 10 | 6.52 | 2.39% | 2.70% | 0.89 |
| `mirror_mn_tail` | 10 / 100 | 6.63 | 1.80% | 1.62% | 1.12 |
| `mirror_mp_bias` | 20 / 80 | 5.78 | 1.73% | 1.85% | 0.94 |
| `mirror_mp_load` | 20 / 20 | 5.64 | 2.14% | 2.19% | 0.98 |
| `offset_mn_tia` | 80 / 80 | | 1.30 mV | 1.37 mV | 0.95 |
| `offset_mn_buffer` | 10 / 10 | | 3.67 mV | 3.93 mV | 0.93 |
| `offset_mp_buffer` | 20 / 20 | | 3.79 mV | 4.64 mV | 0.82 |

The kit's continuous models draw only this threshold term, so the prediction has no missing term. The PMOS pair's sampled sigma is 18% above it, inside the bound; the sigma of 40 samples has a standard error near 11%. No gradient is modelled, so neither the benches nor this comparison see the common-centroid placement; the layout check and `design/studies/centroid_gradient.sp` cover it for the arrays.

## Faults

| Fault | Patch | Caught by |
|---|---|---|
| `mirror_tail_ratio` | the recipe draws and netlists `mn_mirror_tail` as 1:8 | `mirror_mn_tail` (20%) |
| `pair_uneven` | the ABBA placement deals A B B B | `offset_mn_tia`: 56.7 to 85.3 mV over the nine corners (ss_85 highest). With the first sweep of +-50 mV it had no balance point and voided its runs, a catch that any broken bench would also have given |
| `no_ntap_ring` | PMOS blocks get their n-well and no n-tap ring | the n-tap guard-ring check on `mp_mirror_bias` |
| `no_end_dummies` | the row engine leaves out the end dummies (arrays, mirrors and pairs) | the dummy check on `mn_array_1_6` |

## Tests

`tests/procedures.test` checks every parameter of both procedures in tclsh (placements, pins, netlist lines, and each refusal with its message). `tests/magic.test` draws an NMOS and a two-row PMOS mirror, a cross-coupled NMOS pair and a PMOS pair without its p-tap ring in Magic, DRC clean with their pins, and shows that bad parameters and the kit `nokit` leave no cell. `tests/prims_bench.test` runs the 1:10 mirror bench on stand-ins that copy 11.01, 10.99, 8.99 and 9.01 times the reference (just past and inside 10% on both sides), the TIA pair bench on stand-ins with +5.01, +4.99 and -5.01 mV of offset, and netlists without the cell, cut off, with 60 mV of offset or with no gain, which must give no figure. It also runs the Pelgrom script on made-up sample logs just inside and past 30% on both sides, a factor of 2, 39 samples, a log with nan and a missing run, and checks that every bench has both rows at one bound.
