# CI time

`.ci/run` on a clean clone on this machine (8 cores), with an empty HOME and the shared lock beside it:

| Date | What runs | Decks | Wall time |
|---|---|---|---|
| 2026-12-22 | 123 unit tests, four array cells built, layout checks, signoff on six configurations (prims_sky130 whole with 5 faults; the other five hold no cell yet) | 196 ratio decks (4 benches at 9 corners and 40 samples) | 24 s |
| 2026-12-22 | 205 unit tests, four array cells, three ladders and the DC path built, layout checks, signoff on six configurations (prims_sky130 whole with 8 faults) | 392 decks (8 benches at 9 corners and 40 samples) | 55 s |
| 2026-12-23 | 247 unit tests, the same cells, layout checks, signoff on six configurations: prims_sky130 with 8 faults, and iv_sky130 on the converter schematic with 2 faults | 392 primitive decks, 174 converter decks (op, ac and noise at 9 corners and 40 samples, tran, buffer_stab and loop_gm at 9 corners) and 18 fault decks | 463 s |
| 2026-12-23 | 292 unit tests (the equation (13), noise and dc_shift studies added), the same cells and signoff runs; the tran bench now solves an op before each transient | the same decks | 469 s |
| 2026-12-23 | 549 unit tests (mirror, pair and MIM procedures, their benches, checks and faults added), 19 cells built, layout checks, signoff on six configurations: prims_sky130 with 15 faults, iv_sky130 on the converter schematic with 2 faults | 931 primitive decks (19 benches at 9 corners and 40 samples), the same converter decks | 474 s |
| 2026-12-23 | 591 unit tests (implant check, GDS XOR against the reference commit with two Magic builds), the same cells with the implant check, signoff as before with prims_sky130's 16th fault (thin_oxide_nmos) | the same decks | 700 s, with other simulations sharing the cores |
| 2026-12-23 | 666 unit tests (twelve-point, buffer_stab, res_tc, noisy_r and two-pass stand-ins, head and body-ring checks), signoff on six configurations: prims_sky130 with 45 rows and 20 faults, iv_sky130 with the op and ac benches at twelve DC points, buffer_stab solving the converter, and op, ac, noise, tran and buffer_stab in two passes | the primitive decks with four path rows more; converter op and ac at twelve points, each converter deck run twice | 1128 s |
| 2026-12-23 | 683 unit tests (gain-error, A - IN, loop offset and two-pass retry stand-ins), signoff as before with iv_sky130's new rows: buffer_gain_error over 40 samples at tt_27 and ff_85, a_in_lift and noise_hot_mc over 40 samples at tt_85 and ff_85, loop_offset over 40 at tt_27 | converter ac at 89 runs, noise at 129, loop_gm at 49 | 2966 s, failed (tran voided at ss_27 and ss_m40 with the string loop OTA), with a three-job study sharing the cores |

Signoff runs the decks in parallel, one ngspice thread each, so the 196 decks took about 7 s and the 392 of the second row took 19 s. The converter's decks are slower than the plan's 5 s: op and ac take 20 to 35 s each, because every one of the six points is solved from a clean circuit by gmin stepping (converter schematic note, Operating points), noise about 10 s and tran about 20 s. iv_sky130's rows took 342 s of the 463, its faults 58 s (clone of 9737297 beside the shared lock, empty HOME). A later machine may have 2 cores, where the same work takes about four times as long. The fourth row is a clone of 6436f6d beside the shared lock with an empty HOME: iv_sky130's rows took 340 s and its faults 73 s. The fifth row is a clone of f88fbb4 beside the shared lock with an empty HOME: prims_sky130 took about 100 s (DRC 28 s over 19 cells, its rows 36 s, its faults 25 s), and iv_sky130's rows 276 s and its faults 55 s. The seventh row is a clone of ea5db51 beside the shared lock with an empty HOME and no other load. The sixth row is a clone of 617ab92 beside the shared lock with an empty HOME, run while three other signoff simulations shared the 8 cores, so it overstates the time: prims_sky130's DRC took 57 s, its rows 68 s and its faults 61 s. The eighth row is a clone of 5f16af5 beside the shared lock with an empty HOME; iv_sky130's rows took 2499 s and its faults 178 s. That exceeds the 25 minutes a converter configuration may take in CI, so a short form of the benches is due (the converter's extracted sign-off issue asks for one).
