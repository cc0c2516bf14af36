# Equation (13) beside the SKY130 converter

"An I-V Circuit with Combined Compensation for Infrared Receiver Chip", section 2.4, gives the converter's low-frequency transfer function as its equation (13):

H(s) = Rp0 (1 + s rc C) Rf / ((G + 1) Rp0 (1 + s rc C) + Rf)

Here Rp0 is the DC path's resistance, rc the resistance that C works into at the bootstrap node, G the amplifier's gain and Rf the feedback resistor. `design/iv/analysis/tf.tcl` evaluates it with our element values at 40 kHz for 10 nA and 300 uA. It does the same for a node model of our circuit, and prints both beside the .ac. `make analysis` runs it after `tf_values.tcl`, which measures the element values at tt and 27 C.

## Element values

`tf_values.tcl` solves the converter at each point as the op bench does and reads the TIA's devices. It then biases each block alone at the converter's node voltages:

- the path at the point's current, with A held;
- the buffer as a follower into the path, driven once from G with IN held and once from IN with G held;
- the loop OTA, with its output held at G;
- one unit each of Rf, C and Cf.

Unit counts come from the converter netlist, and Rf must be one series chain from OUT to IN.

| Element | 10 nA | 300 uA | From |
|---|---|---|---|
| Rf | 159.79 kOhm | | 8 units of 19.974 kOhm |
| C | 20.39 pF | | 12 units |
| Cf | 167.4 fF | | one unit |
| Rp0 | 991.2 kOhm | 1.735 kOhm | path alone, small signal |
| gm1 (INN side), go at OUT | 782.5 uS, 8.03 uS | 782.6 uS, 8.02 uS | TIA devices |
| G = (gm1 - 1/Rf) / (go + 1/Rf) | 54.33 | 54.35 | by hand |
| loop OTA into G | 7.20 - j2.26 nS | 7.20 - j2.26 nS | OTA alone at 40 kHz |
| 1/rc (loop OTA output) | 3.35 pS | 3.99 pS | OTA alone |
| 1 - A/G, IN held | 6.6e-5 + j4.09e-4 | 7.50e-4 + j4.61e-4 | buffer alone |
| A per IN, G held | 2.2e-6 | 6.18e-4 | buffer alone |

## Our circuit's model

This is node analysis at 40 kHz.

- OUT = -G IN, with G from gm1 and go, loaded by Rf || Cf and c_out (1.03 pF).
- The loop OTA drives G from OUT, and C couples IN to G: G/IN = (sC - gm_loop G) / (sC + 1/rc).
- A follows G and IN as the buffer two-port above.
- KCL at IN: I = (1 + G)(1/Rf + sCf) IN + (IN - A)/Rp0 + s c_in IN, with c_in = 5.15 pF (the bench's 5 pF and the pair's gates).

With A exactly equal to G and the loop removed, this model is equation (13) times G. The test tf-hand-4 checks that identity.

## Result

Run: `tclsh design/iv/analysis/tf_values.tcl && tclsh design/iv/analysis/tf.tcl`, at 6436f6d. The schematic is that of 9c8f414.

| Point | Eq. (13) as printed | Eq. (13) x G | Model, loop left out | Model | .ac | Model - .ac |
|---|---|---|---|---|---|---|
| 10 nA | 69.211 | 103.913 | 103.913 | 103.914 | 103.901 | +0.013 |
| 300 uA | 69.208 | 103.913 | 103.911 | 104.204 | 104.158 | +0.046 |
| Change | -0.003 | 0.000 | -0.002 | +0.290 | +0.257 | |

All figures are in dBOhm. The model holds the .ac to 0.05 dB at both points, and holds the change from 10 nA to 300 uA to 0.033 dB. The script fails if either comparison is off by more than 0.5 dB at a point or 0.1 dB on the change.

The model gives 1 - A/IN as -0.0256 - j0.0754 at 300 uA, and the .ac gives -0.0231 - j0.0740.

## Where the paper's model and our circuit differ

1. **Equation (12).** It takes Vout as I_Rf x R_feq. R_feq = Rf/(G + 1) is the amplifier's input resistance, so equations (12) and (13) give the voltage at the amplifier's input. The output is -G times that: 69.2 dBOhm as printed, 103.9 dBOhm times G.
2. **rc.** In the paper rc is the collector resistance of Q4. In ours it is the loop OTA's output resistance, about 300 GOhm. At 40 kHz, s rc C is about 1.5e6. Equation (13) therefore makes the path infinite, and its result does not depend on the DC current (change 0.000 dB).
3. **Bootstrap.** Equation (8) assumes that the node above the path follows the input exactly. Our buffer leaves 1 - A/G = 1.5e-4 + j4.9e-4 at 300 uA. Against Rp0 = 1.7 kOhm that moves the gain by 0.002 dB; this is the "loop left out" column. The budget of architecture section 1.5 set aside 0.7 dB for this leakage (a 3% tracking error). That is forty times the buffer's real error, so the budget was pessimistic here.
4. **DC loop.** In the paper the DC loop sits in the TIA (R7, Q1 to Q5) and equation (13) has no term for it. Ours drives G from OUT, and at 40 kHz this term is the whole of tz_change. The loop OTA's current lags OUT by 17 degrees at 40 kHz (7.20 - j2.26 nS). That lag gives the loop's share of IN - A a negative real part (-0.0256 of IN). Through Rp0 = 1.7 kOhm at 300 uA it acts as a negative conductance of about -15 uS, 4% of the input's 346 uS. Its quadrature part adds about 43 uS at right angles. Net, the model's gain rises by 0.29 dB and the .ac's by 0.26 dB. At 10 nA, Rp0 is 1 MOhm and the same term vanishes. The budget expected a fall of 0.26 dB from the loop at 10 kHz. At 40 kHz it is a rise of the same size, set by the OTA's phase.
5. **Input capacitance.** Equation (13) drops C_TIA of the paper's Fig. 5. Our model keeps c_in, c_out and Cf, which move the result by less than 0.05 dB at 40 kHz.

What the model leaves out shows in two places:

- Its G is 54.3, against 53.4 seen across the TIA in the .ac. The tail's output resistance and the mirror's pole are not in the model.
- Its 1 - A/IN is 10% larger than the .ac's.
