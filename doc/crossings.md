# SKY130 converter: crossings

This note covers the SKY130 converter schematic at the crossings that architecture section 3.4 allows beside the nine corners. The crossings are:

- ss transistors at -40 C and ff transistors at 85 C, each with nominal passives;
- ss transistors with low passives, and ff transistors with high passives, each at -40, 27 and 85 C.

On SKY130, res and cap go low or high together. Each crossing is a corner of `design/iv/crossings/iv_sky130.toml`. That file includes the converter's configuration and sits outside `signoff/`, so CI does not run it.

Run: `signoff sim design/iv/crossings/iv_sky130.toml op ac noise tran --schematic --samples 0 -j 3 --corner ss_nomp_m40,ff_nomp_85,ss_lowp_m40,ss_lowp_27,ss_lowp_85,ff_highp_m40,ff_highp_27,ff_highp_85`, on the schematic of 9c8f414, 4 minutes. The issue asks for the shortest bench, op. All four of the converter's row benches were run instead. buffer_stab and loop_gm followed in a second run: the same command with `buffer_stab loop_gm`, `-j 2` and `--out build/char/crossings_blocks`, 24 s.

Every figure of the run is in "SKY130 converter schematic: every figure at the crossings".

| Crossing | tz_db | tz_change_db | bw_mhz | dc_shift_mv | in_rms_na | noise completed | idd_ma | ac_delta_db | buf_track_mv |
|---|---|---|---|---|---|---|---|---|---|
| ss, nominal passives, -40 C | 103.93 | 0.2639 | 4.700 | 0.561 | 0.518 | 0.652 | 0.346 | 0.0009 | 0.133 |
| ff, nominal passives, 85 C | 103.86 | 0.2466 | 3.990 | 0.493 | 0.702 | 0.907 | 0.369 | 0.0035 | 0.306 |
| ss, low passives, -40 C | 102.52 | 0.2457 | 5.807 | 0.474 | 0.511 | 0.669 | 0.402 | 0.0013 | 0.119 |
| ss, low passives, 27 C | 102.48 | 0.2638 | 5.243 | 0.443 | 0.607 | 0.806 | 0.410 | 0.0008 | 0.187 |
| ss, low passives, 85 C | **102.44** | **0.2667** | 4.845 | 0.430 | 0.690 | **0.927** | **0.4165** | 0.0016 | 0.273 |
| ff, high passives, -40 C | 105.15 | 0.2425 | 3.815 | **0.628** | 0.525 | 0.641 | 0.312 | **0.0038** | 0.135 |
| ff, high passives, 27 C | 105.12 | 0.2400 | 3.526 | 0.591 | 0.629 | 0.777 | 0.319 | 0.0031 | 0.208 |
| ff, high passives, 85 C | 105.08 | 0.2367 | **3.306** | 0.576 | **0.720** | 0.899 | 0.325 | 0.0018 | 0.291 |
| Limit | >= 100 | <= 1.5 | >= 2 | <= 150 | <= 2 | | <= 1.2 | <= 0.5 | <= 30 (own) |
| Worst of the nine corners | 102.44 (ff_85) | 0.2609 (ss_27) | 3.313 (ss_85) | 0.651 (ss_m40) | 0.725 (ss_85) | 0.925 (ff_85) | 0.428 (ff_85) | 0.0035 (tt_85) | 0.328 (ff_85) |

Bold marks each column's worst crossing. "Noise completed" adds the thermal noise of the res_xhigh_po bodies, which .noise leaves out (design review R14). It is computed by `tclsh design/studies/noise_completed.tcl build/char/crossings`.

The own rows at the same crossings:

| Crossing | buffer_pm (deg) | buffer_bw (MHz) | loop_gm (nS) | loop_gain |
|---|---|---|---|---|
| ss, nominal passives, -40 C | 80.6 | 116.9 | 8.00 | 1713 |
| ff, nominal passives, 85 C | 78.6 | 96.3 | 7.91 | 568 |
| ss, low passives, -40 C | 77.1 | 136.4 | **9.18** | 1966 |
| ss, low passives, 27 C | 76.8 | 120.6 | 9.02 | 1423 |
| ss, low passives, 85 C | **76.3** | 110.1 | 8.87 | 670 |
| ff, high passives, -40 C | 82.2 | 104.3 | 7.18 | 1492 |
| ff, high passives, 27 C | 81.4 | 91.3 | 7.12 | 1075 |
| ff, high passives, 85 C | 80.7 | **82.9** | 7.04 | **506** |
| Limit (own) | >= 55 | >= 50 | <= 12 | >= 40 |
| Worst of the nine corners | 75.3 (ff_85) | 81.5 (ss_85) | 9.31 (ff_m40) | 524 (ss_85) |

On the crossings the loop OTA's Gm follows its degeneration resistors: low passives give the most Gm, 9.18 nS. Its gain follows the transistors and the temperature: the lowest, 506 at ff with high passives and 85 C, is 18 below the worst corner.

## Reading

- Every row holds at every crossing, so no crossing becomes a row of its own or a pending line. Five crossings go past the worst of the nine corners: tz_change by 0.006 dB, bandwidth by 0.007 MHz, ac_delta by 0.0003 dB, the completed noise by 0.002 nA and loop_gain by 18. All of them stay far inside their limits.
- The passives set the transimpedance and the bandwidth, not the transistors. ss transistors with low passives give the same 102.44 dBOhm as ff_85. ff transistors with high passives give 3.306 MHz, within 0.01 MHz of ss_85's 3.313 MHz. With Cin fixed, the input pole follows Rf.
- The crossings peak more than the corners, although peaking is not a row. The 10 nA response peaks by up to 0.53 dB with ss transistors and low passives at 85 C, against 0.39 dB at ff_85. A lower Rf and Cf with slower transistors leaves less phase margin in the TIA loop. Peaking has no limit, but the layout's extracted Cin should be watched against it.
- ss transistors with low passives draw the most supply current (0.4165 mA): the bias chain's resistors set the currents.
