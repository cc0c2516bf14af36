Design review
=============

Findings R1 to R9 come from the design review of the converter plan (Design review of the converter plan), which followed ordinary operation, limits and mode changes, and the budgets. Each finding keeps its failing case, the fix now in the plan, and the test or run that covers it. A row whose test is not built yet says so, and its item stands on ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 28 22 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - The DC-loop OTA is about nine times too strong
     - serious
     - A 1 uA tail at gm/Id of 17 to 22 per volt gives 134 to 174 nS at a 1:64 split, not 15 nS. At 300 uA the loop crosses at 73 to 119 kHz and the 40 kHz gain falls 6 to 10 dB, so tz_change fails everywhere and opened_c could not count as a catch
     - Gm at most 12 nS at ff_m40 with C 11% low, from a pair near 70 nA or a degenerated pair. DC gain (gm/Id) V_A / 2 of 40 or more, so the output node needs 4.2 GOhm or more
     - Built on the schematic (SKY130 converter schematic, DC-loop OTA): ``iv_loop`` is a degenerated pair with a 1:64 split. The bench ``loop_gm`` prints its Gm and gain, held by the rows ``loop_gm`` (12 nS) and ``loop_gain`` (40) through their goals: 9.31 nS at ff_m40 and a gain of at least 524 (``signoff run signoff/iv_sky130.toml`` at a0fb732; every converter figure in this table is from that run). ``make analysis`` compares Gm by hand, 9.31 against 9.26 nS at ff_m40. tz_change holds on the schematic at 9 corners (0.26 dB) and 40 samples (0.75 dB). Not built yet: the same rows on the extracted layout
   * - R2
     - A single-pair buffer cannot follow G
     - serious
     - G runs from 2.19 V at 10 nA to 0.59 V (tt) and 0.44 V (ss_m40) at 300 uA. An NMOS pair is off below about 1.1 V and a PMOS pair above about 1.6 V, so the loop clips and dc_shift reaches about 2 V
     - Complementary input stage with roughly constant gm over 0.35 to 2.2 V
     - Built on the schematic: ``iv_buffer`` has a complementary input stage whose tail current moves from the PMOS to the NMOS pair, so gm stays within 20% over G. dc_shift holds at 9 corners (0.65 mV) and 40 samples (0.77 mV). The op bench prints the largest A - G over the six points, held by the row ``buffer_track`` (30 mV) through its goal: 0.33 mV at ff_85. Not built yet: the same on the extracted layout
   * - R3
     - At 300 uA the bootstrapped path loads IN through the buffer's finite bandwidth
     - serious
     - Behind a buffer of bandwidth f_b the path adds 1/(2 pi f_b R_path) on IN, 4.4 pF at 20 MHz. With a 10 MHz buffer the bandwidth at 300 uA is 1.6 to 1.9 MHz at ss_m40
     - Buffer closed-loop bandwidth of 50 MHz or more with 55 degrees of margin at 10 nA and 300 uA on ss_m40 and ff_85, 50 uA standing current. Cf chosen at both DC ends
     - Built on the schematic: bandwidth holds at all six points on 9 corners (3.31 MHz at ss_85) and 40 samples (3.71 MHz). The bench ``buffer_stab`` breaks the buffer's loop at INN behind the DC path and 5 pF on IN, held by the rows ``buffer_pm`` (55 degrees) and ``buffer_bw`` (50 MHz) through their goals: 73.6 degrees at ff_85 and 83.0 MHz at ss_85. Not built yet: the same on the extracted layout
   * - R4
     - Body effect turns the bootstrapped path into a negative resistance
     - serious
     - With bodies on VSS, V_SB moves as A follows IN, the path current falls, and the path is about -6.7 kOhm at 300 uA. The gain rises 5 to 11 dB and below A = 21.5 the TIA is unstable. The same body effect adds about 0.2 V of path drop
     - MN1 and MN2 in an isolated p-well tied to A, in deep n-well on SKY130. SG13G2 shows its own isolation before its converter is drawn
     - Built: ``ragcell::array`` draws the isolated p-well on A, and LVS of every array cell and of ``dcpath`` in ``prims_sky130`` matches with the bodies on A. The fault ``no_isolation`` (no deep n-well) must fail LVS, where A and VSS short. The path-impedance probe is recorded once (Body effect of the bootstrapped DC path, first table, tt and 27 C on the schematic): at 300 uA with A following IN at 0.97 the path is +57.5 kOhm with the bodies on A and -6.56 kOhm with them on VSS (1.73 and 1.71 kOhm with A held), and a hand model of the same equations agrees within 1%. ``tests/r4_variant.test`` keeps the bodies-on-VSS netlist in step with the built one. Not built yet: tz_change at 300 uA on all corners
   * - R5
     - Rf of 150 kOhm misses tz_midband on SG13G2
     - serious
     - rhigh at bcs and 85 C is 0.656 of nominal, so Tz is 99.6 dBOhm at A = 30. On SKY130 res low at 85 C gives 101.1 dBOhm
     - Rf sized per kit from its lowest corner including temperature, at least 167 kOhm on SG13G2, Cf retuned at wcs and -40 C
     - SKY130 built on the schematic: Rf is eight 20 kOhm units, 160 kOhm. ``tclsh design/studies/rf_value.tcl`` probes it at the nine corners: 135.9 kOhm at ff_85 as modelled, 118.3 kOhm (0.740 of nominal) with the card's temperature coefficient by hand, where the plan's hand figure was 0.785 (SKY130 converter schematic, Rf and Cf). tz_midband holds at 102.44 dBOhm at ff_85 as modelled, about 101.2 dBOhm with the coefficient. Not built yet: the extracted layout, and SG13G2
   * - R6
     - opened_c can void the ac run instead of failing tz_change
     - minor
     - With C cut the -3 dB point moves to 18 to 35 MHz, a sweep to 10 MHz fails the bw measure, and a voided run is no catch
     - ac sweeps 100 Hz to 1 GHz and computes each figure on its own
     - Built: the ac bench sweeps 100 Hz to 1 GHz and finds the -3 dB point by a walk, so a point without one prints no bw figure and no error. ``tests/converter_bench.test`` holds a stand-in that never falls 3 dB (tz_db and tz_change_db printed, no bw_mhz, no error). The fault ``opened_c`` cuts C from IN in the schematic and is caught by tz_change (39.0 dB at ff_m40) with the run complete. Not built yet: the same cut in the layout recipe
   * - R7
     - The tz_change budget used the wrong input impedance
     - minor
     - Rf/(1+A) is 4.84 kOhm at A = 30, not 3 kOhm, so bootstrap leakage is 0.67 dB and the total about 1.0 dB
     - Budget corrected, tracking error carried as its own line (4.9% or less at ss_m40)
     - On the schematic (SKY130 converter: schematic results, run A: ``signoff sim signoff/iv_sky130.toml op ac noise tran buffer_stab loop_gm --schematic --samples 40`` at 9c8f414): tz_change is 0.261 dB at ss_27 and 0.749 dB in sample 19. The equation (13) study (``tclsh design/iv/analysis/tf.tcl``, tt_27) splits it: the bootstrap leaks 0.002 dB (1 - A/G = 1.5e-4 + j4.9e-4 at 300 uA), and the DC loop gives +0.26 dB, a rise set by the loop OTA's 17 degree lag at 40 kHz. The 4.9% line proved the wrong measure: 1 - A/IN is 7.8% at ss_m40 and 12.8% at ff_m40 with tz_change at 0.26 and 0.22 dB. C's bottom plate lies on IN, not on G: the kit's MIM takes its top plate (capm) first, the schematic writes ``XC_n G IN``, and ``caps_boot`` is drawn the same way (SKY130 converter schematic, Bootstrap capacitor). The plate's 0.17 pF therefore loads IN beside the photodiode and leaves the bootstrap's tracking alone. Not built yet: the extracted layout
   * - R8
     - The dc_shift budget assumed a 1.2 V swing of A
     - minor
     - The path drop is 1.43 V at tt and up to 1.75 V at ss_m40, so the shift is about 45 mV at a loop gain of 40
     - Budget corrected
     - The drawn path drops 1.457 V at 300 uA (tt_27) and 1.569 V at ss_m40 on the extracted netlist, about 1.645 V with the resistors' temperature coefficient applied by hand (finding R11); row ``path_drop`` holds it to 1.75 V. On the schematic (run A as in R7) dc_shift is 0.651 mV at ss_m40 and 0.769 mV in sample 14: the loop OTA's gain is 524 to 3100 over G's swing, not 40. ``tclsh design/iv/analysis/dc_sweep.tcl`` gives the same 0.516 mV at tt_27 from one .dc sweep as from the op bench. Not built yet: the extracted layout
   * - R9
     - CI time is unproven
     - minor
     - 174 decks per converter configuration at 5 s each is 14.5 minutes in series, against 60 minutes for all of CI
     - Each issue that adds runs measures the whole CI time
     - The CI time note (CI time), measured on this machine for the primitives and for the converter schematic: 463 s for all of CI, 342 s of it iv_sky130's rows

Findings from the built cells
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 28 22 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R10
     - The plan's 10/1 unit does not hold the MN1:MN2 ratio under mismatch
     - serious
     - With a 10/1 unit the ratio error of ``mn_array_1_6`` reached 5.39% in one of 40 Monte Carlo samples (sigma 2.1%), over the 5% that the path's headroom allows. The kit's threshold mismatch predicts 1.9%, so the miss is the device area, not the bench
     - Unit grown to 20/2, which keeps W/L and the bias and quarters the mismatch variance. MN1's gate-source voltage at 43 uA rises by 20 mV, against about 0.25 V of headroom margin at ss_m40
     - Rows ``ratio_1_6_err`` (9 corners) and ``ratio_1_6_err_mismatch`` (40 samples) in ``prims_sky130``: worst sample now 2.61%. The fault ``mn2_four_units`` must fail the corner row
   * - R11
     - ngspice applies no temperature coefficient to the kit's res_xhigh_po
     - serious
     - The model writes the body as r = {expression of the voltage across it}, and ngspice applies the card's tc1 (-2.47e-3 per K) and tc2 to no such resistor. One 20 kOhm unit reads 19958 Ohm at -40 C and 19950 Ohm at 85 C, where the card gives +17% and -14%. The -40 and 85 C corners therefore see no change in R1, R2, R3 or Rf. The plan's 0.785 for res_xhigh_po low at 85 C (R5) can only come from the card
     - A project include, ``design/iv/sky130/res_xhigh_po_tc.spice``, that both SKY130 configurations load with ``[spice] include``. It redefines the sheet-resistance function the body calls as the corner's own level times the card's 1 + tc1 dT + tc2 dT^2, and passes the deck's temperature in. The hand studies (``res_tc.tcl``, ``rf_value.tcl``) stay as the comparison
     - ``tests/res_tc.test``: two unit sizes at three resistor corners and three temperatures read the card within 0.5% with the include (within 0.002%) and miss it by 14 to 17% without, and a mismatch draw is unchanged (res_tc note). With the include the rows see the coefficient: tz_midband at ff_85 reads 101.24 dBOhm and bandwidth at ss_m40 3.29 MHz, as the hand figures said, and the extracted path drop at ss_m40 1.644 V against 1.75 V (res_tc note, scratch runs at 617ab92). The include relies on ngspice 45's handling of GAUSS, .func and alterparam, and on the kit's corner files moving sw_m1_dw with the sheet resistance; the test fails if either changes
   * - R12
     - ngspice reports converged operating points of the converter that break KCL
     - serious
     - With the default homotopy the op bench read OUT at -0.43 V and 3.97 V, IN at -2.9 V or 370 V, or VREF at 0.8 V with its divider tap at 2.2 V, at ss_27, ff_27 and in mismatch samples, and each such point fails a row for a reason that is not the circuit's. Where direct Newton or true gmin stepping ran the kit's res_xhigh_po expression into an overflow, ngspice printed an error and the run was void (3 of 40 samples)
     - Every bench solves each point from a clean circuit with gmin stepping and 1 fS shunts (10 fS in one retry), checks that OUT, IN, A and G are inside the rails and VREF on its tap, and solves again with other gmin-stepping settings. MOS devices carry junction areas in every netlist
     - ``tests/converter_bench.test`` (a stand-in of each bench that breaks the check must print no figure). ``signoff run`` at a0fb732: every corner and all 40 samples settle, with at most 2 extra solves in a run (``op_solves``). The tran bench checked its first time point only after the transient, and one false start (tt_m40, mismatch sample 9, IN at 70.8 kV) ran for 30 minutes until signoff stopped it; it now solves and checks an op first (SKY130 converter: schematic results, mismatch and the tran bench). A .dc sweep that starts each point from the last lands on a false state at 2 of its 47 points (``dc_sweep.tcl``), so continuation is no cure either
   * - R13
     - The DC-loop OTA's offset forward-biases the path's junction at low light
     - serious
     - The loop holds OUT at VREF plus its own offset and the TIA holds IN at VREF plus its offset, so Rf carries their difference, and at 10 nA the path multiplies it by R_path/Rf, about 6.2, onto A - IN. With the first loop OTA (offset sigma 41 mV, most of it from four 2.5 nA output units in deep weak inversion) a -100 mV offset at tt_85 put A 0.32 V above IN. MN2's n+ drains then conduct into the isolated p-well on A, which in silicon is the emitter of an n+ / p-well / deep n-well NPN with its collector on VDD that no model or extraction holds, and the noise rose from 0.704 to 0.955 nA. Over 40 samples at tt_85 and ff_85 A reached 290 mV above IN (ff_85 sample 14) and 424 mV below it (tt_85 sample 3; ``signoff sim`` of the noise bench on the first cells, run ``before``). The rows ran their samples only at tt_27, where the junction carries 0.1 nA at 0.25 V against 30 nA at 85 C (``tclsh design/studies/drain_junction.tcl``). An earlier version of this finding blamed tz_change under mismatch on the offset. That was wrong: a -100 mV offset at tt_85 leaves tz at 10 nA, 100 nA and 1 uA within 0.005 dB, and the samples' tz_change comes from the buffer (R23)
     - Sized, not yet in the product. The cell ``design/studies/loop_offset/iv_loop_strings.spice`` copies each side's 17 load units by a string of eight units in series (a 1:136 split), with a single tail into the middle of the degeneration and a 20-unit sink mirror driven by a follower. The offset sigma falls to 7.5 mV at tt_27 (6.5 at tt_85, 6.0 at ff_85) and the hand budget to 8.3 mV; Gm is 9.69 nS at ff_85 and the gain at least 668. The strings add 10 degrees of lag at 40 kHz, and tz_change at the corners rises from 0.26 to about 0.47 dB. In the CI run at 5f16af5 its tran bench was voided at ss_27 and ss_m40 by a res_xhigh_po body out of range after a time step too small, so ``iv_loop`` is still the first cell
     - Rows ``loop_offset`` (sigma over 40 samples at tt_27, 10 mV), ``a_in_lift`` and ``a_in_lift_mc`` (\|A - IN\| at 10 nA, 200 mV, at the corners and over 40 samples at tt_85 and ff_85) and ``noise_hot_mc`` (2 nA over the same samples). With the string cell \|A - IN\| reads at most 169 mV at 85 C, with A below IN (tt_85 sample 7), and at most 83 mV with A above IN (tt_85 sample 12), where the drains carry under 0.3 nA; the hot noise is at most 0.93 nA against 0.99 nA before (run ``newloop``: ``signoff sim`` of the noise bench at f0edc7a). ``tests/loop_gm.test`` and ``tests/converter_bench.test`` hold stand-ins for the offset and A - IN figures. With the first cell in the product, ``loop_offset`` and ``a_in_lift_mc`` miss and stand on ``signoff/pending`` as unmet. Not built yet: the extracted layout
   * - R14
     - .noise gives the kit's res_xhigh_po body no thermal noise
     - serious
     - The kit writes the body as r = {expression of the voltage across it}, which ngspice turns into a noiseless behavioural source, the cause of R11 as well. Only the heads (1.5 kOhm of Rf's 160 kOhm) make noise, so Rf's share of the input noise reads 0.044 nA against 0.452 nA by hand and the path's 0.018 against 0.182 nA (tt_27, 10 nA). The noise row reads 0.617 nA where the circuit makes about 0.785 nA, and 0.725 nA at its worst corner where it makes about 0.925 nA (ff_85)
     - ``set enable_noisy_r`` in ``[spice] init`` of iv_sky130, so every body makes its 4kT/R. With the flag, dynamic gmin stepping drives some bodies past about 50 V, where the body's resistance expression goes negative and ngspice prints "out of range for sqrt", which voids the run; no option, source stepping, partial nodeset or Newton-first setting avoided it. Each converter bench therefore runs in two passes (``benches/two_pass.py``): the first without the flag writes every settled point, and the second with the flag starts Newton from a nodeset on every node and must settle without falling back to gmin stepping. The decks also reject a point where A rises with the current, a false state that held a DC path body near 1.4 kV in 3 of 40 samples and gave the earlier bandwidth_mc worst case of 3.81 MHz
     - ``tests/noisy_r.test`` (one unit reads its 4kT/R within 2% under iv_sky130's start-up lines and misses it without the flag), ``tests/two_pass.test``. At tt_27 the noise row reads 0.789 nA against the hand sum of 0.785 nA (ratio 1.005; Rf 0.457 against 0.452 nA, path 0.185 against 0.182 nA); the worst corner is 0.923 nA at ff_85 and the worst sample 0.816 nA. With the flag ngspice draws each body's mismatch twice, once for the current-carrying source and once for its noise source, so a sample is a new draw and its noise resistor differs from its current-carrying one by the body's own mismatch (2.2% sigma for a 0.69 x 6.34 um unit). ``noise_completed.tcl`` stays as the hand comparison
   * - R15
     - Magic extracts metal4 over metal3 straight through a MIM
     - minor
     - The kit's Magic extraction puts its metal4-to-metal3 overlap capacitance (84 aF/um2 in the nominal style) between a MIM's top-plate metal4 and its bottom-plate metal3, although the MIM lies between them and the top plate's own metal4 faces it. On ``caps_boot`` that adds 0.92 pF from G to IN, so the extracted capacitor reads 21.32 pF against the MIM's 20.39 pF (4.5%). On ``caps_f`` it is most of the 7.3 fF that the extraction adds from OUT to IN beside the 9 x 9 um MIM
     - None in the layout; the extracted figure is an overestimate. A converter row read on the extracted netlist sees C 4.5% high, which slows the DC loop and flatters tz_change, and OUT-to-IN coupling that silicon does not have. The hand estimate of C without the term stands beside the extracted rows
     - Figures ``caps_boot.c_pf`` and ``caps_f.extra_ff`` (row ``caps_f_extra``, 10 fF) in ``prims_sky130``; MIM capacitor arrays note, Results
   * - R16
     - Two bias mirrors drawn at the schematic's sizes hold their 10% bound by under 1%
     - minor
     - With 10 um2 devices the threshold mismatch (8.2 and 12 mV um) gives a ratio sigma of 2.2 to 2.7% at gm/Id near 6 /V. Over 40 samples ``mn_mirror_bias`` reaches 9.08% (with 1.75% systematic from its 0.6 V drain step) and ``mp_mirror_load`` 9.47% (4.8% systematic, the TIA's own input offset), against 10%
     - None yet; every row holds. Larger units in the converter layout would restore margin, at the cost of gate capacitance on VBN and on the TIA's first pole
     - Rows ``mirror_mn_bias_mismatch`` and ``mirror_mp_load_mismatch`` in ``prims_sky130``; ``benches/mismatch_hand.tcl`` predicts both sigmas within 11%
   * - R17
     - A drawn NMOS array without its HV N implant passes every check
     - minor
     - The first review of ``mn_array_1_6`` deleted single shapes from its GDS and ran everything CI runs on each copy. With the hvntm shape (125/20) over the array's diffusion deleted, signoff's DRC, LVS, extraction and ratio rows and our layout checks all passed. The kit's KLayout deck tests hvntm enclosure only for diffusion inside n-well (its hvntm.3), and LVS finds the device from hvi, diffusion and poly. Magic writes hvntm from its own device layers, so the recipes cannot lose it, but a hand edit or a change of the technology file would reach silicon unseen
     - An implant check in our layout checks, run on every cell: every gate under hvi, every HV NMOS diffusion inside hvntm by at least 0.185 um, every diffusion and tap under its own select implant and clear of the other
     - ``tests/layout_checks.test`` (synthetic cases, and the review's case on the built ``mn_array_1_6`` with hvntm deleted by the test). The fault ``thin_oxide_nmos`` gives the NMOS entry of the kit table the thin-oxide layers and must fail the check. The Layout checks note lists every layer whose deletion still reaches no check
   * - R18
     - A res_xhigh_po head without its licon passes every check
     - minor
     - A second review deleted single shapes from the built ``dcpath`` and ``ladder_path`` and ran everything CI runs on each copy. With one head licon deleted, DRC, LVS, extraction, every row and our layout checks passed, and the extracted netlists were byte-identical, because Magic reads a poly head under urpm back as contacted whether or not a licon is drawn. In silicon that strip is open: R1 opens, or R3 falls to 39 units. Magic writes the licon from its own head contact, so the recipes cannot lose it, but a hand edit would reach silicon unseen
     - A head check in our layout checks (mark ``resistor_heads``, written for the three ladder cells and ``dcpath``): every poly head beside a resistor body holds a licon wholly inside it and under li, and every piece of li over the head is the one on that licon
     - ``tests/layout_checks.test`` (synthetic cases, among them a licon one 5 nm step past the head's edge and one step inside, and the review's case on the built ``ladder_path`` with one head licon deleted by the test). A built-cell test requires the mark on every cell whose netlist names res_xhigh_po and two heads for each resistor. The fault ``head_no_licon`` draws one head as bare poly under li and must fail the check
   * - R19
     - The path row sees an open R1 only at 300 uA
     - serious
     - ``path_drop`` judges the drop at 300 uA, where R1 carries about 1 uA. With R1 open the drop at tt_27 goes from 10 to 402 mV at 10 nA and from 100 to 534 mV at 100 nA, while the drop at 300 uA moves by -4 mV and the row passes. The path's Req at 10 nA (drop over current) rises from 1 to 40 MOhm
     - Rows ``path_drop_10n`` (20 mV) and ``path_drop_100n`` (200 mV) on the extracted ``dcpath`` at every corner, with twins over 40 mismatch samples. Each limit is R1 times the current with R1 at res high and the card's -40 C coefficient (1.36 MOhm), plus about 45% for mismatch and extraction
     - The fault ``open_r1`` leaves the ladder's last tap (A) unconnected in layout and netlist alike, so LVS passes, and must fail ``path_drop_10n``; ``open_r1_100n`` plants the same patch against ``path_drop_100n``. Figures and the run in the DC path cell's note
   * - R20
     - One side of the isolated well's body ring can go missing unseen
     - minor
     - With the tap or the psdm of one side of an array's p-tap ring in deep n-well deleted, everything CI runs passed, because the other three sides still tie the well to A. The guard check refuses a tap in deep n-well as a guard ring by design, so no check looked at this ring. The psdm case is now also failed by the implant check
     - A body ring kind in the guard mark (``guard body x0 y0 x1 y1 A``): a closed p-tap ring inside deep n-well and clear of n-well, strapped like a guard ring and on A. ``ragcell::array`` returns the ring in its ``rings`` list, so the four arrays and ``dcpath`` carry the mark; their GDS is unchanged (``checks/gds_xor.py`` against the build before)
     - ``tests/layout_checks.test`` (synthetic cases, and the built ``mn_array_1_6`` without one side's tap and ``dcpath`` without one side's psdm, both deleted by the test). The fault ``body_ring_side`` erases one side of the ring in ``ragcell::array`` and must fail the check
   * - R21
     - Six DC points miss the buffer's hand-over
     - serious
     - The op and ac benches sampled 10 nA to 300 uA at one point a decade plus 300 uA. The buffer hands its tail current from the PMOS to the NMOS pair between 100 and 300 uA, where the gain moves under mismatch. A sample drawn with seed 19 at ff_85 read a tz change of 0.39 dB over the six points and 0.59 dB at 200 uA
     - op and ac at 10, 30, 100 and 300 nA, 1, 3, 10, 30 and 100 uA, and 150, 200 and 300 uA, with tz_change, bandwidth, dc_shift and supply taken over all twelve, as the locked rows now say
     - ``tests/converter_bench.test``: stand-ins whose transimpedance changes by 1.51 dB at 200 uA alone, or whose OUT moves 150.5 mV at 150 uA alone, must fail; the six-point deck read 0 dB on the first. Figures in the converter schematic note
   * - R22
     - buffer_stab benched the buffer at guessed levels of G, and judged two points
     - minor
     - The bench held G at levels read at tt_27, 0.55 V at 300 uA, where the converter sits at 0.64 to 0.86 V over the corners. pm_min and bw_min took only 10 nA and 300 uA, so the hand-over at ff_85 was never benched
     - The deck solves the whole converter at the same corner first, with the buffer's circuits off, and benches the buffer at the G it settles to, at 10 nA and at 30, 100, 150, 200 and 300 uA. pm_min and bw_min_mhz are the least over all six
     - ``tests/buffer_stab.test`` (stand-ins with the least margin and the least bandwidth at either end, a point without a 0 dB crossing, and a converter that never settles). At the nine corners the least margin is 73.5 degrees at ff_85 and the least bandwidth 82.8 MHz at ss_85, against 55 degrees and 50 MHz (``signoff run signoff/iv_sky130.toml`` with the twelve points and the temperature include, on the commit that adds them)
   * - R23
     - The buffer's gain departs from 1 across its tail hand-over under mismatch
     - serious
     - In ``iv_buffer`` the tail current moves from the PMOS to the NMOS pair over a narrow range of G, and each pair has its own offset, so the buffer's offset moves with G and A/G departs from 1 in phase with the signal. The second review's sample drawn with seed 19 at tt_27 read A/G = 1.0235 at 100 uA against 1.0006 nominal, and tz at 100 uA 104.49 against 104.12 dBOhm; at ff_85 the hand-over moves to 160 to 200 uA, and 10 or 15 mV more on the NMOS pair's offset gave a tz_change of 0.74 or 1.00 dB. This, not the loop offset, lifts tz_change from 0.26 dB at the corners to 0.75 dB in the samples. The ac bench now prints \|A/G - 1\| at 40 kHz at every DC point: over 40 samples at tt_27 it reaches 6.2% (sample 1) and 4.4% at 100 uA (sample 19), against 0.04% nominal (``signoff sim`` of the ac bench, run ``gerr_try``, on the first loop OTA).
     - Not repaired yet. A wider hand-over (degeneration in XM4's source) and larger input devices and folded loads are being sized against the row; the complementary stage of the plan stays
     - Rows ``buffer_gain_error`` (0.5% at the nine corners) and ``buffer_gain_error_mc`` (40 samples at tt_27 and ff_85). At the nine corners the row holds, at most 0.104% (ff_85); over the samples it reaches 6.16% (tt_27 sample 1) with 63 of 80 outside, and that schematic item stands on ``signoff/pending`` as unmet (clean-clone CI at f36b9e2). ``tests/converter_bench.test`` holds stand-ins with 0.51% and 0.49% at 100 nA and at 300 uA, of either sign
   * - R24
     - An ambient step blinds OUT for milliseconds
     - minor
     - G slews across C on the loop OTA's few output nanoamps, leaving OUT saturated or off VREF
     - None. No recovery time is specified
     - No bench steps the ambient

Cases from the second review
----------------------------

These came from a second reading of the plan and the specification. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 24 24

   * - #
     - Case
     - Why it holds
     - Rule
     - Status
   * - S1
     - The bootstrap buffer can oscillate while every row passes
     - Margin is asked for only at 10 nA and 300 uA, but at 10 uA both input pairs conduct while the output stage has about 60 uA. The .op, .ac and .noise runs linearise and print normal figures. In the tran bench a 60 MHz pole pair growing at 1e7 per second is damped by the trapezoidal rule at 0.25 us steps: the factor per step is abs(1 + zh/2) / abs(1 - zh/2) = 1.0011 for zh = 2.5 + 94j, about 1.6 over 400 steps, so the growth stays invisible
     - At all six DC currents and every corner, a short transient on the extracted converter with a small current step and a largest time step of 1 ns. It fails when the ringing does not decay
     - Not built yet (converter benches); on ``signoff/pending`` as ``brief:stability:buffer_ringing``
   * - S2
     - The crossing check runs only the bench that cannot see the AC rows
     - The shortest bench is op, which prints only dc_shift_mv and idd_ma. With ff transistors and high resistors Rf/(1+A) rises while the transistors' part of the path falls, so the buffer's tracking error takes more signal than at ss_m40, where the 4.9% line was set
     - op, ac, noise and tran at every mixed transistor and passive crossing, at -40, 27 and 85 C, before the corners count as closed
     - On the schematic: op, ac, noise and tran at ss and ff with nominal passives, ss with low and ff with high passives at -40, 27 and 85 C (SKY130 converter: crossings); every row holds. Not built yet: the same on the extracted layout; on ``signoff/pending`` as ``brief:crossings:all_benches``
   * - S3
     - The signed-off fuse bank cannot be given a blown bit
     - With the eight links inside fuse_bank, a bench resistor can only sit in parallel with an intact link, so every pattern reads as intact, and an unstated blown resistance lets any reference pass
     - Links drawn as a separate cell, one pin per link on the read path. The bench ties each pin to an extracted link or to a stated least blown resistance
     - Not built yet (fuse read path); on ``signoff/pending`` as ``brief:fuse:blown_bit``
   * - S4
     - Matching rows pass for a layout that is not common-centroid
     - A recipe that draws A A B B in place of A B B A is DRC and LVS clean, the corner benches see identical models on both sides, and the kits' mismatch is random per device and ignores position. A linear gradient then becomes a ratio error that nothing measures. In ``design/studies/centroid_gradient.sp`` (tt, 27 C, 43 uA in MN1) a threshold gradient of 0.1 mV/um moves the 1:6 ratio by -0.62% with the units side by side (A B B B B B B) and by under 0.001% in the drawn order (B B B A B B B); at 0.5 mV/um the figures are -3.1% and 0.01%
     - The GDS is checked for a shared centroid of every matched group and for a dummy at both ends of every row. Ratio and offset rows carry Monte Carlo samples
     - Built for the ratioed arrays and the ladders: ``checks/layout_checks.py`` reads each GDS with its recipe marks and fails on a centroid offset, a missing end dummy, or a resistor row without a shorted strip at each end. The faults ``sequential_placement``, ``no_end_dummies`` and ``no_ladder_dummies`` must fail it. The ratio and ladder share rows run 40 Monte Carlo samples. The mirrors and pairs take the same centroid and dummy marks, and the fault ``no_end_dummies`` now removes their end dummies too; their ratio and offset rows run 40 samples (Current mirrors and differential pairs). The capacitor arrays' ratio row runs 40 samples; their placement marks are described in the MIM capacitor arrays note
