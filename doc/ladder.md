# Unit-segment resistor ladder

`ragcell::ladder` draws a tapped resistor from equal strips of res_xhigh_po. Every strip is one unit segment: a body of the kit's fixed width and the given length, with a contact head at each end. A section between two taps is a number of groups in series, and each group is a number of strips in parallel, so one unit serves values that differ by three orders of magnitude. The DC path's ladder, for example, is R3 = 40 units in parallel, R2 = 4 in parallel and R1 = 50 in series, from one 20 kOhm unit.

| Parameter | Meaning |
|---|---|
| `-w` | body width, one of the kit's fixed widths (0.35, 0.69, 1.41, 2.85 or 5.73 um on SKY130) |
| `-l` | the model's length; the drawn body is shorter by the kit's `l_extract` (0.16 um), which Magic adds back when it extracts |
| `-segments` | groups in series in each section |
| `-parallel` | strips in parallel in each group of each section (default 1) |
| `-taps` | one net at each end of every section (default T0, T1, ...) |
| `-rows` | 1 or 2 |
| `-substrate` | the net of the resistors' third terminal, VSS by default |

A bad parameter is refused with an error that names it before anything is painted, for example a width that is not a fixed width, a section of zero segments, or a kit the library does not know.

## Placement and wiring

The groups form one serpentine. Group j starts on the side where group j-1 ended, so every node between groups lies on one side of the row, and metal1 joins the heads of one net where they sit side by side. A dummy strip stands at each end of every row. Its two heads are shorted by metal1 over its body and joined to the end node beside it, so it carries no current and LVS drops it.

With two rows the first row must end on its top side, which an odd number of groups does. The procedure picks the odd split that balances the rows best, mirrors the second row and draws it right to left, so its first strip faces the last strip of the first row and a short metal1 link joins them. The DC path's 52 groups split as 5 and 47, which is 47 strips in each row.

Every tap leaves the ladder on a metal2 line to a pin at the ladder's edge. A tap on an outer side leaves straight out, down from the first row's bottom heads or up from the last row's top heads. A tap that only faces the other row leaves across its own row, in a column that no other exit of the same direction uses; the DC path's n2 does this. The lines cross the strips on metal2 only, so no tap touches another net, and the exits are chosen in the plan, so a ladder whose taps cannot all leave is refused before anything is drawn.

All spacings come from the kit table: strips 0.21 um apart (poly.2), heads 2.16 um long (licon.1c with its enclosure), and 0.48 um from any diffusion, which the guard ring keeps.

## Cells

| Cell | Unit | Sections | Taps | Use |
|---|---|---|---|---|
| `ladder_path` | 0.69 x 6.34 um, 20 kOhm | 1 of 40 in parallel, 1 of 4 in parallel, 50 in series | IN n2 n1 A | the DC path's R3, R2 and R1, two rows |
| `ladder_tap8` | 1.41 x 10 um, 14.8 kOhm | eight of 2 in series | T0 to T8 | an eight-step tap ladder, for the later trim |
| `ladder_1_2_4` | 1.41 x 10 um, 14.8 kOhm | 1 of 2 in parallel, 2 in series, 4 in series | T0 to T3 | a binary-weighted ladder |

Each cell has a p-tap guard ring on VSS, which is also the resistors' substrate terminal.

## Tap ratio

The benches `ladder_path`, `ladder_tap8` and `ladder_1_2_4` drive each section alone at about 0.1 V, with the other sections floating, and divide its drop by the forced current. Each section's share of the total is compared with its drawn share, and `err_pct` is the largest deviation of any section in percent. Driving the sections one at a time keeps every section near 0.1 V, so the resistors' voltage coefficient is the same for all of them and a small section is not lost in the solver's tolerance beside a large one.

Every ladder is held to 5% at every corner and in each of 40 mismatch samples. For the DC path, 5% of R2 moves the drop at 300 uA by 11 mV and 5% of R3 by 7.5 mV, the same order as the 22 mV that the array's 5% costs. For the tap ladders a step 5% off its size keeps a tap selection monotonic by a wide margin, since only half a step would break it.

From `signoff run signoff/prims_sky130.toml` at commit 781678c (extracted netlists, mismatch seeds 1 to 40 at tt_27):

| Cell | Worst corner | Worst sample | Median sample |
|---|---|---|---|
| `ladder_path` | 0.0053% (ss_85) | 3.66% (sample 14) | 0.96% |
| `ladder_tap8` | under 1e-9% | 2.22% (sample 39) | 1.26% |
| `ladder_1_2_4` | 0.0035% (ss_85) | 2.56% (sample 10) | 0.97% |

The corners move every segment alike, so their figures are only the voltage coefficient. Mismatch sets the limit. The kit gives each body a random error of 4.64% um / sqrt(w l), which is 2.22% for the 0.69 x 6.34 unit. By hand, R2 (four in parallel) should spread by 2.22 / 2 = 1.11%, R3 by 2.22 / sqrt(40) = 0.35% and R1 by 2.22 / sqrt(50) = 0.31%. The same 40 samples gave 1.15%, 0.31% and 0.38% (sigma of `r2_ohm`, `r3_ohm` and `r1_ohm` from the runs' logs), which is within the scatter of 40 samples. R2's share therefore spreads by about 1.2%, and the worst of 40 samples lands near three sigma.

`ladder_1_2_4` was first drawn with the 0.69 x 6.34 unit. Its half-unit section then spread by 1.6% and the worst sample read 5.86% (sample 4), over the limit, so the cell moved to the 1.41 x 10 unit (1.24% per unit).

## Checks

Besides DRC, LVS and extraction, `checks/layout_checks.py` finds every row of poly resistor bodies in the GDS and confirms that the first and last body of each row is shorted, that is, a dummy (mark `resistor_dummies`). The fault `no_ladder_dummies` leaves the dummies out of layout and netlist alike, which LVS cannot see, and the check must fail. The mark `resistor_heads` asks for a licon inside every head, under the li that straps it, because Magic reads a head under urpm back as contacted even without one (Layout checks note). The fault `head_no_licon` draws one head as bare poly and must fail it.

The faults `ladder_r3_four` and `ladder_r2_three` draw R3 with 4 units instead of 40 and R2 with 3 instead of 4, in the layout and the schematic alike. The first must fail the path's drop row (3.11 V at ss_m40) and the second the ladder's share row (33.1%).
