# Body effect of the bootstrapped DC path

MN1 and MN2 of the DC path sit in an isolated p-well tied to A, their common source. This study measures what that tie is worth. It drives the path at 300 uA and reads the small-signal impedance at IN while A follows IN at 0.97 of its AC voltage, which is the bootstrap with its 3% tracking error. With the bodies on A, as drawn, the bootstrapped path is +57.5 kOhm. With the bodies moved to VSS it is -6.56 kOhm, a negative resistance, which confirms finding R4 of the design review to within 2%.

| Bodies | A | Re Z, 1 kHz | \|Z\|, 1 kHz | Re Z, 40 kHz | \|Z\|, 40 kHz | Hand model |
|---|---|---|---|---|---|---|
| on A (drawn) | held | 1.7349 | 1.7349 | 1.7349 | 1.7349 | 1.7346 |
| on A (drawn) | tracking at 0.97 | 57.4706 | 57.4706 | 57.4706 | 57.4706 | 57.8203 |
| on VSS | held | 1.7143 | 1.7143 | 1.7143 | 1.7143 | 1.7141 |
| on VSS | tracking at 0.97 | -6.5646 | 6.5646 | -6.5646 | 6.5646 | -6.5575 |

All impedances are in kOhm. With A held the path shows its plain small-signal resistance, and the two netlists differ only through their bias. With A tracking, the bodies on A leave the whole path at (1 - 0.97) of the signal, so its impedance grows 33 times. With the bodies on VSS, A also raises every threshold, the path current falls as IN rises, and the sign turns.

## Setup

The deck (`design/studies/r4_body.sp`) holds 300 uA DC into IN, A at 0.6 V, NW at 3.0 V and VSS at 0. IN also takes 1 A of AC, so v(in) reads the impedance in ohms. A is driven by an E source of gain 0.97 from IN in series with a DC offset. The offset is computed from a first .op with the gain at 0, so A stays at 0.6 V and both cases share one bias. The runner adds the tt models and 27 C and runs ngspice with one thread. The deck sets reltol to 1e-6, because with A tracking IN an error in the path drop moves A 32 times as much.

The netlists are the built schematic `build/sky130/spice/dcpath.spice` and `tests/cases/dcpath_bodies_vss.spice`, which is the same text with the fourth terminal of every nfet_g5v0d10v5 in dcpath_mn (MN1, MN2 and the two dummies) moved from A to VSS. `tests/r4_variant.test` fails when the committed variant is no longer the built netlist with exactly that change, and the runner refuses to run in that case too.

The operating point and device figures, with MN1 as its 2 fingers and MN2 as its 12:

| Figure | Bodies on A | Bodies on VSS |
|---|---|---|
| Path drop, IN to A | 1.4476 V | 1.6524 V |
| MN1 current | 42.62 uA | 42.60 uA |
| MN2 current | 256.30 uA | 256.12 uA |
| MN1 gm, gmbs, gds | 0.2720 mS, 0.1068 mS, 0.538 uS | 0.2835 mS, 0.0849 mS, 0.436 uS |
| MN2 gm, gmbs, gds | 1.6361 mS, 0.6423 mS, 2.478 uS | 1.7045 mS, 0.5106 mS, 2.140 uS |
| gmbs/gm, both devices | 0.3926 | 0.2996 |
| R3, R2, R1 | 0.4994, 4.9945, 999.2 kOhm | 0.4993, 4.9939, 999.2 kOhm |

The resistances are chords, the DC drop over the DC current of each section. With the bodies on A the gmbs figures carry no signal, because v_BS stays 0. With the bodies on VSS the path needs 0.205 V more, which is the review's "about 0.2 V" of body-effect drop.

## Hand calculation

Each transistor carries gm v_GS + gds v_DS + gmbs v_BS, with its source on A. Kirchhoff's current law at n1 and n2, with IN at v, A at k v and v_BS = 0 (bodies on A) or -k v (bodies on VSS), gives

```
n1:  (v1 - v2)/R2 + (v1 - kv)/R1 + (gm1 + gds1)(v1 - kv) + gmbs1 v_BS = 0
n2:  (v2 - v)/R3 + (v2 - v1)/R2 + gm2 (v1 - kv) + gds2 (v2 - kv) + gmbs2 v_BS = 0
Z  = v R3 / (v - v2)
```

The runner solves these with the figures above and prints the last column of the first table. Three rows agree with ngspice within 0.2%. The drawn tracking row reads 0.6% high, because the res_xhigh_po model scales each resistor with its voltage to the substrate terminal, which is on VSS. As the whole ladder rises with IN the resistors lose a little resistance, and tracking magnifies every conductance that does not follow A by 33. In a scratch run with the resistors' substrate terminal on A in both netlists (not kept), that row read 57.8425 kOhm against 57.8331 kOhm by hand.

Leaving out gds and R1, and with one ratio eta = gmbs/gm for both devices, the equations reduce to

```
Z = Z_held / (1 - k (1 + eta))
Z_held = R3 + R2 gm1/(gm1 + gm2) + 1/(gm1 + gm2)
```

With the bodies on VSS, Z_held is 0.499 + 0.712 + 0.503 = 1.714 kOhm and eta is 0.2996. Then 1 - 0.97 x 1.2996 = -0.2606 and Z = -6.578 kOhm, 0.2% from the simulation. With the bodies on A, eta drops out and Z = 1.7349/0.03 = 57.83 kOhm. The form also shows how sensitive the negative resistance is, since each 0.01 of gmbs/gm moves it by about 0.25 kOhm.

## Against the review

The review gives -6.7 kOhm at 300 uA with gmbs/gm of 0.29 (Design review of the converter plan, finding R4). The study gives -6.5646 kOhm, 2.0% smaller in magnitude. With 0.29 in place of 0.2996 and our held resistance, the formula gives -6.8217 kOhm against -6.5785 kOhm, so the higher ratio of the drawn 20/2 unit at V_SB = 0.6 V makes the figure 3.6% smaller. The rest, about 1.8% the other way, is in the held resistance, which the review's figure puts near 1.68 kOhm against 1.714 kOhm here. The review worked on the plan's 10/1 unit, before finding R10 grew it to 20/2, and does not record its held resistance, so we cannot split that part further. Its figure must include R2 and R3, since 1/(gm1 + gm2) alone would give about -1.9 kOhm.

The consequences follow the review. At A = 30 the TIA's input is Rf/(1 + A) = 4.84 kOhm for Rf = 150 kOhm (finding R7). The bodies-on-VSS path would raise the gain by 11.60 dB there, and the net conductance at IN turns negative for A below 21.85, against the review's 5 to 11 dB and 21.5. The drawn path costs 0.70 dB, against the 0.67 dB of bootstrap leakage budgeted for a 1.8 kOhm path. These are static estimates that treat the TIA's input as a resistance.

## Running it

From the repository root, at commit 2312ec8 (ngspice 45; the figures were first taken at 2b45e3a and are the same):

```
make cells
tclsh design/studies/r4_body.tcl
```

The runner checks the variant against the built netlist, runs both netlists at once under `build/r4_body`, and prints the two tables above and each figure as "name = value". It exits 2 when a netlist is missing, a run fails or a figure is not printed, and 1 when the hand model misses a row by more than 3%. The options `-netlist` and `-variant` take other netlists, for example an extracted one with its own variant. After a change to the dcpath netlist the variant is rewritten with `r4::bodies_on_vss` from the runner, under the same first line.

## What was not run

- Only tt at 27 C and 300 uA. No corner, temperature, other DC point or Monte Carlo sample was run, and gmbs/gm moves with all of them. For example, A sits lower at ss and -40 C, which changes V_SB in the bodies-on-VSS case.
- The netlists are schematics. The isolated p-well, the deep n-well and their junctions are not in them, so NW's 3.0 V has no effect here, and no wiring is included. The bodies-on-VSS case is a netlist edit, not a layout.
- The tracking is an ideal E source, flat in frequency, with no buffer output impedance, so the 40 kHz column repeats the 1 kHz one.
- The gain and stability figures are not converter runs. tz_change at 300 uA on all corners is still to be built.
