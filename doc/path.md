# DC path cell

`dcpath` is the converter's variable-resistance path: the MN1:MN2 array and the R3/R2/R1 ladder, wired as below and guarded on VSS. Its equivalent resistance falls from about 1 MOhm at 10 nA to about 4.8 kOhm at 300 uA, so the DC loop can sink the ambient photocurrent through it while A swings only about 1.45 V.

```
IN -- R3 -- n2 -- R2 -- n1 -- R1 -- A
MN1: drain and gate on n1          MN2: drain on n2, gate on n1
sources, dummies and the isolated p-well on A, deep n-well on NW
```

| Pin | Use |
|---|---|
| IN | the TIA's summing node |
| A | far end of the path, driven by the bootstrap buffer |
| NW | the deep n-well's n-tap ring, tied to VDD by the user |
| VSS | substrate guard ring, also the resistors' substrate terminal |

The probe nets n1 and n2 are labelled in the top cell, so a bench can read `v(xdut.n1)` and `v(xdut.n2)` on the extracted netlist as well as on the schematic.

## Values

| Element | Drawn | Value (tt, 27 C) | Why |
|---|---|---|---|
| R1 | 50 units in series | 999.5 kOhm | sets Req at low current and the ladder's noise, 0.18 nA from 30 kHz to 2 MHz |
| R2 | 4 units in parallel | 5.0 kOhm | puts MN2's drain 0.218 V above n1 at 300 uA and gives the last term of equation (5) |
| R3 | 40 units in parallel | 500 Ohm | the linear part of the path at high current, 0.15 V at 300 uA |
| MN1 | one 20/2 um unit | | diode, the reference of the mirror |
| MN2 | six 20/2 um units | | the 1:6 mirror of the combined-compensation paper |

The unit is a res_xhigh_po segment of 0.69 x 6.34 um, 20 kOhm. One unit for all three resistors keeps their ratios set by counts, and 20 kOhm is close to the value that needs the fewest strips: R1/u + u/R2 + u/R3 strips is least at u = 21 kOhm, where it is 94. The plan's first cut (1 MOhm, 5 kOhm, 500 Ohm) fits the headroom, as the results below show, so we kept it.

## Layout

The array (the `mn_array_1_6` parameters, as subcell `dcpath_mn`) sits on the left and the ladder (`ladder_path`'s parameters, as subcell `dcpath_r`) on the right, in two rows of 47 units. The array's buses continue on metal2 to three metal3 trunks between the blocks (A, n2, n1 from left to right). Each trunk turns into a metal3 track, below the ladder for n1 and n2 and above it for A, and each ladder tap drops on metal2 to its track. Wherever two nets cross, one is on metal2 and the other on metal3. The trunk nearer the ladder takes the track nearer the ladder, so no trunk crosses another net's track. IN leaves on its own track to a pin on the right edge. The cell is 91 x 27 um with its ring (signoff's area figure 2438 um2).

Magic reports "parent and child disagree on CIF" for the HVI layer along the array's left edge when it writes the GDS, where the array's own HVI meets the guard ring's. The GDS it writes passes both DRC decks and LVS.

## Path drop

The bench `path` forces 10 nA, 100 nA, 1 uA, 10 uA, 100 uA and 300 uA into IN with A held at 0.6 V and NW at 3 V, and prints the drop from IN to A at each point, with the voltages n1 - A and n2 - n1. The row `path_drop` holds the drop at 300 uA to 1.75 V at every corner and in each of 40 mismatch samples. The DC loop has 1.85 V for the drop, between IN at VREF (2.2 V) and the buffer's lowest output (0.35 V), and the remaining 0.1 V is kept for the buffer's tracking error and VREF's spread.

The extracted netlist has wire resistance (`parasitics = "rc"` for this cell), because the metal3 tracks carry the full 300 uA next to a 500 Ohm R3. Schematic and extracted side by side, from `signoff sim signoff/prims_sky130.toml path` with and without `--schematic` at commit 2312ec8:

| Point | Schematic drop, tt_27 | Extracted drop, tt_27 | Req, extracted |
|---|---|---|---|
| 10 nA | 10.049 mV | 10.061 mV | 1006 kOhm |
| 100 nA | 100.46 mV | 100.58 mV | 1006 kOhm |
| 1 uA | 614.69 mV | 614.81 mV | 615 kOhm |
| 10 uA | 799.05 mV | 799.35 mV | 79.9 kOhm |
| 100 uA | 1070.4 mV | 1073.4 mV | 10.73 kOhm |
| 300 uA | 1447.7 mV | 1456.5 mV | 4.855 kOhm |

| Corner | Schematic, 300 uA | Extracted, 300 uA |
|---|---|---|
| tt_m40 | 1.4788 V | 1.4877 V |
| tt_27 | 1.4477 V | 1.4565 V |
| tt_85 | 1.4190 V | 1.4280 V |
| ss_m40 | 1.5603 V | 1.5690 V |
| ss_27 | 1.5295 V | 1.5384 V |
| ss_85 | 1.5013 V | 1.5102 V |
| ff_m40 | 1.3974 V | 1.4063 V |
| ff_27 | 1.3658 V | 1.3747 V |
| ff_85 | 1.3367 V | 1.3457 V |
| 40 samples at tt_27, worst | 1.4561 V (sample 22) | 1.4621 V (sample 4) |

The worst case is ss_m40 at 1.569 V, 0.18 V inside the limit. Extraction adds 9 mV at 300 uA, of which 4.3 mV appears between n1 and the A pin (MN1's source buses and the A track) and the rest between IN and n1. Mismatch spreads the drop by only 2.7 mV (sigma), since MN1's gate-source voltage spreads by 0.5 mV and R2's drop by 1.2%.

The plan expected about 1.6 V at ss and -40 C with the resistors 1.28 times nominal. The kit's res_high corner raises res_xhigh_po by 15%, and the simulation shows no temperature change in the ladder at all (next section).

## Drop at low current

At 10 nA and 100 nA the drop is R1's. MN1 sees only the drop across R1 as its gate-source voltage, so it stays off, and R2 and R3 add about 0.5%. The drop at 300 uA cannot see R1 at all: R1 carries about 1 uA there, and with R1 open the drop at tt_27 moves by -4 mV (1.4565 to 1.4525 V) while the drop at 10 nA goes from 10 to 402 mV. Two rows of our own therefore hold the low end of the path, each at every corner and with a twin over 40 mismatch samples at tt_27.

| Row | Figure | Limit | Reason |
|---|---|---|---|
| `path_drop_10n` | `path.drop_10n` | 20 mV | R1 x 10 nA is 10 mV, and 13.6 mV with R1 at res high (x1.15) and the card's coefficient at -40 C (x1.18); 20 mV keeps about 45% over that for mismatch and extraction |
| `path_drop_100n` | `path.drop_100n` | 200 mV | the same at 100 nA: 100 mV nominal, 136 mV at the highest R1 |

The bench already printed both drops, so it is unchanged. The figures on the extracted netlist are from `signoff run signoff/prims_sky130.toml` on the commit that adds the rows, with the temperature include (res_xhigh_po temperature coefficient include note):

| Corner | Drop at 10 nA | Drop at 100 nA |
|---|---|---|
| tt_m40 | 11.772 mV | 117.72 mV |
| tt_27 | 10.012 mV | 100.09 mV |
| tt_85 | 8.636 mV | 86.14 mV |
| ss_m40 | 13.645 mV | 136.45 mV |
| ss_27 | 11.507 mV | 115.04 mV |
| ss_85 | 9.840 mV | 98.14 mV |
| ff_m40 | 9.928 mV | 99.28 mV |
| ff_27 | 8.516 mV | 85.13 mV |
| ff_85 | 7.407 mV | 73.90 mV |
| 40 samples at tt_27 | 9.952 to 10.095 mV | 99.49 to 100.93 mV |

The worst case is ss_m40 at 13.65 mV, 6.4 mV inside the limit, as the limit's reason predicts. R1 is 50 units in series, so mismatch spreads the drop by only 0.03 mV at 10 nA (sigma). The fault `open_r1` leaves the ladder's last tap, A, unconnected in layout and netlist alike, so LVS passes and only these rows see it. It reads 401.6 and 533.8 mV at tt_27, and in the same signoff run 225 to 602 mV at 10 nA and 381 to 705 mV at 100 nA over the nine corners (ss_m40 highest).

## Temperature coefficient

The kit's res_xhigh_po body is written as r = {expression of the voltage across it}, and ngspice applies no temperature coefficient to such a resistor. One unit reads 19958 Ohm at -40 C and 19950 Ohm at 85 C (tt), although its model card gives tc1 = -2.47e-3 per K and tc2 = 2.7e-6 per K2 about 25 C, which is +17% at -40 C and -14% at 85 C. None of the nine corners therefore sees the ladder move with temperature.

`tclsh design/studies/res_tc.tcl` reruns the path bench on the schematic with the sheet resistance scaled by the card's coefficients in a copy of the kit's parameter file. The card's tc1 depends on the corner's sheet resistance (-1.47e-3 - 5e-7 rs per K), so res high and res low scale a little more and a little less than nominal:

| Corner | Sheet resistance | Drop at 300 uA | Change |
|---|---|---|---|
| tt_m40 | x1.172 | 1.5407 V | +61.9 mV |
| tt_85 | x0.862 | 1.3692 V | -49.9 mV |
| ss_m40 | x1.182 | 1.6354 V | +75.1 mV |
| ff_85 | x0.871 | 1.2971 V | -39.7 mV |

With the coefficient and the 9 mV of extraction, ss_m40 reaches about 1.645 V, still 0.1 V inside the 1.75 V limit. The figures are from `res_tc.tcl` at commit c0148c7; the array netlist has since gained junction areas, which carry no DC, and a rerun at 30f5af3 gives the same four drops. An earlier version of the study scaled every corner by the nominal sheet's tc1 and read 1.6314 V at ss_m40. The same gap matters more for Rf, which the converter draws in res_xhigh_po and which sets the transimpedance directly, so the design review carries it as finding R11.

A configuration can now give signoff's own runs the card's coefficient with the include `design/iv/sky130/res_xhigh_po_tc.spice` (res_xhigh_po temperature coefficient include note). With it the extracted path drops 1.644 V at ss_m40, and the schematic drops match the four above.

## Checks

| Check | Result |
|---|---|
| DRC, Magic and KLayout | clean |
| LVS | 114 devices and 4 ports match, the array's bodies on A |
| Guard ring | closed p-tap ring on VSS |
| Centroid of n1 and n2 | 0.0000 um apart |
| End dummies | the array's row and both ladder rows |
| Body ring | closed p-tap ring in deep n-well on A |
| Resistor heads | 196 heads, each with its licon under li |

The fault `no_isolation` shorts A to VSS through the missing deep n-well and fails LVS on `dcpath` as on the arrays. The fault `ladder_r3_four` fails `path_drop` (3.11 V at ss_m40), and `open_r1` fails `path_drop_10n` and `path_drop_100n`.

The small-signal impedance of the path with the bodies on A and on VSS is recorded in the R4 study (Body effect of the bootstrapped DC path), and Req by hand in the Req(I) note.
