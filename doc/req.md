# Req(I) of the DC path by hand

The DC path of the converter is a resistor ladder with an NMOS mirror across its lower part. Its equivalent resistance Req = V(IN, A) / I falls from about 1 MOhm at small photocurrents to about 5 kOhm at 300 uA, so the low-frequency part of the input does not saturate the output. We check our understanding of that curve by computing Req by hand with the equations of "An I-V Circuit with Combined Compensation for Infrared Receiver Chip", section 2.2, and comparing it with the path bench at the same six currents.

```
IN -- R3 -- n2 -- R2 -- n1 -- R1 -- A
MN1: drain and gate on n1, source and body on A
MN2: drain on n2, gate on n1, source and body on A (six units, 1:6)
```

| Section | Drawn | Value (tt, 27 C) |
|---|---|---|
| R3 | 40 unit segments in parallel | 499.8 Ohm |
| R2 | 4 unit segments in parallel | 4.998 kOhm |
| R1 | 50 unit segments in series | 999.5 kOhm |
| MN1 | one unit, two 10/2 um fingers of nfet_g5v0d10v5 | 20/2 um |
| MN2 | six units | 120/2 um |

The unit segment is `sky130_fd_pr__res_xhigh_po_0p69` with l = 6.34 um, 19991 Ohm at tt and 27 C.

## Equations

R1 carries I - I1 - I2, R2 carries I - I2 and R3 carries I, so the drop over the path divided by I is exactly equation (5):

Req = (R1 + R2 + R3) - ((I1 + I2)/I) R1 - (I2/I) R2

Equation (3), Req = R1 + R2 + R3, is the case with both devices off, and equation (4), Req = R1 + R2 + R3 - (I1/I) R1, the case with only the first device on. In the paper's circuit these are three regimes. In ours MN2's gate is MN1's gate, so both devices conduct from the same Vgs and I2 = 6 I1 at every current. Equation (4) therefore has no regime of its own, and we give it as the limit with MN2 removed from the path (MN1 alone, with its own operating point).

All of the hand error sits in the device currents. The gate draws no current, so KCL at n1 is exact:

Vgs / R1 + I1 + I2 = I, with I2 = 6 I1 and I1 = f(Vgs)

The left side rises with Vgs, so `req.tcl` finds Vgs by bisection between 0 and I R1 and refuses a law that leaves no root.

## Device laws

`req_model.tcl` simulates MN1 alone (the netlist's own fingers, diode connected, source and body at 0.6 V) and one unit segment, at tt and 27 C, and writes `build/analysis/req_model.txt`. Every line of that file other than comments is `name = value`. Its first line must be a comment naming the script that wrote it.

| Key | Meaning | Value |
|---|---|---|
| `temperature` | simulation temperature, C | 27 |
| `i_lo`, `vgs_lo` | MN1 at 10 uA / 7 | 1.4286 uA, 0.78806 V |
| `i_hi`, `vgs_hi` | MN1 at 300 uA / 7 | 42.857 uA, 1.08048 V |
| `i_weak`, `gm_id_weak` | gm/Id of MN1 in weak inversion | 10 nA, 17.426 /V |
| `r_unit` | one segment at 10 mV, ends at 0.6 V over the substrate | 19990.96 Ohm |
| `r_length`, `mn1_width`, `mn1_length` | what was simulated, checked against the netlist | 6.34, 20, 2 um |

The two currents are MN1's share of 10 uA and 300 uA if the mirror took all of it. Two laws are fitted through the same two points:

- Square law, I1 = K (Vgs - Vth)^2, gives K = 334.9 uA/V^2 and Vth = 0.7227 V.
- EKV, I1 = Is ln^2(1 + exp((Vgs - Vth) / (2 n Ut))), gives Is = 13.65 uA and Vth = 0.8985 V with n fixed at 2.219.

The slope factor n is fixed, not fitted, because both points lie in moderate and strong inversion and cannot resolve the weak-inversion slope, yet that slope sets MN1's current at the 1 uA point (I1 near 56 nA). It is taken from the kit's model as n = 1 / (Ut gm/Id) at 10 nA, a third operating point that the square law does not use. Note that n = 2.2 is large. It is what the kit's model of this thick-oxide device gives, and we use it as it stands.

R1, R2 and R3 are read from the netlist as numbers of unit segments (series chains between the taps, combined in parallel) times `r_unit`. The ratio 6 is read as MN2's fingers over MN1's.

## Results

`make analysis` at tt and 27 C. The simulated Req is drop / I from the path bench on the dcpath schematic netlist. The ratio is hand equation (5) over simulated.

| I | Eq (3) | Eq (4), square | Eq (4), EKV | Eq (5), square | Eq (5), EKV | Simulated | Square / sim | EKV / sim |
|---|---|---|---|---|---|---|---|---|
| 10 nA | 1005.045 k | 1005.045 k | 1004.788 k | 1005.045 k | 1003.237 k | 1004.880 k | 1.000 | 0.998 |
| 100 nA | 1005.045 k | 1005.045 k | 1004.922 k | 1005.045 k | 1004.180 k | 1004.600 k | 1.000 | 1.000 |
| 1 uA | 1005.045 k | 755.542 k | 695.506 k | 737.757 k | 593.245 k | 614.691 k | 1.200 | 0.965 |
| 10 uA | 1005.045 k | 94.267 k | 98.001 k | 80.094 k | 79.809 k | 79.905 k | 1.002 | 0.999 |
| 100 uA | 1005.045 k | 18.155 k | 17.490 k | 10.537 k | 10.894 k | 10.704 k | 0.984 | 1.018 |
| 300 uA | 1005.045 k | 11.053 k | 10.278 k | 4.829 k | 4.829 k | 4.826 k | 1.001 | 1.001 |

MN1's gate-source voltage shows where each law holds:

| I | Square law | EKV | Simulated |
|---|---|---|---|
| 10 nA | 0.0100 V | 0.0100 V | 0.0100 V |
| 100 nA | 0.1000 V | 0.0999 V | 0.0999 V |
| 1 uA | 0.7334 V | 0.5895 V | 0.6109 V |
| 10 uA | 0.7854 V | 0.7826 V | 0.7836 V |
| 100 uA | 0.9283 V | 0.9639 V | 0.9451 V |
| 300 uA | 1.0798 V | 1.0800 V | 1.0796 V |

The rows at 10 uA and 300 uA agree to 0.2% by construction, since the simulated MN1 currents there (1.317 uA and 42.70 uA) are within 8% of the fit points. They confirm the path arithmetic and the reading of the netlist, not the law. The independent rows are 1 uA and 100 uA. The square law reads 20% high at 1 uA. It cannot conduct below its Vth of 0.723 V, so it holds Vgs at 0.733 V against 0.611 V simulated and sends 73% of I through R1 instead of 61%. At 100 uA it reads 1.6% low. The EKV law reads 3.5% low at 1 uA and 1.8% high at 100 uA. At 10 nA and 100 nA Req is R1 + R2 + R3 within 0.05%. The mirror is not quite off there, though, and the bench reads 0.016% and 0.044% below equation (3).

Equation (4) shows what MN2 is for. By the square law, MN1 alone would leave the path dropping 3.3 V at 300 uA (11.05 kOhm), against 1.45 V with MN2.

## Differences from the paper's circuit

- The paper uses bipolar transistors, whose exponential law holds over all six decades. Our MOS devices move from weak inversion near 1 uA to strong inversion at 300 uA, so one two-point law cannot cover the range, and the square law has no weak inversion at all.
- The mirror shares one gate, so equation (4) is degenerate, as explained above.
- MN2's drain sits R2's drop above its gate (0.218 V at 300 uA), so MN2 is trivially in saturation whenever it conducts. The same step raises I2/I1 above 6 by about 0.24% through output conductance (see `doc/ratio.md`), which the hand laws leave out.
- The gates draw no current, whereas the paper's equations drop the base currents. Our bodies are on A, so there is no body effect.
- The resistor's voltage and substrate coefficients are left out. One segment is measured at 10 mV with its ends at 0.6 V, while R3's segments carry 0.15 V with their ends near 2 V at 300 uA. A one-off run of such a segment (not part of `make analysis`) read 0.07% below `r_unit`, and R1, which dominates Req, sits where the segment was measured.

## How the figures were made

```
make analysis
```

At commit 2312ec8, with ngspice 45, one thread, tt models and 27 C (the figures were first taken at 2b45e3a and are the same). The runs are kept under `build/analysis` (`model/` and `path/`, each with its deck and `run.log`). The target runs `tclsh design/iv/analysis/req_model.tcl` and then `tclsh design/iv/analysis/req.tcl`, and both take `-netlist FILE`, the first also `-out FILE` and the second `-model FILE`.

Only tt at 27 C and the schematic netlist were run. Corners, mismatch and the extracted netlist were not run.

`req.tcl` exits 0 when both simulations ran and every figure was printed. It exits 1 when the model file or netlist is missing or garbled, when the two disagree on MN1 or the segment, or when ngspice fails or leaves out a figure. The ratios are comparisons and carry no limit.

## Tests

`tclsh tests/run.tcl req.test` runs 24 tests in plain Tcl, on inputs in `tests/cases` (`req_model*.txt`, `req_dcpath*.spice`). They cover a worked case for each of equations (3), (4) and (5) (with K = 100 uA/V^2, Vth = 0.7 V, R1 = 1 MOhm, R2 = 5 kOhm and R3 = 500 Ohm, equation (5) at 7.8 uA gives Vgs = 0.8 V and Req = 104217.949 Ohm), both fits in both orders, fits refused for equal or reversed points and for a rise just under the weak-inversion floor, a law with no operating point, the model file missing, with an unparsed line, a missing key or a non-number (NaN, Inf and hexadecimal count as non-numbers), a model file that does not match the netlist, the section counts of a small ladder, an open ladder, a missing netlist, and the script's exit code on a bad model file.
