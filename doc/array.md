# Ratioed device array

`ragcell::array` draws the devices of a ratio list, such as MN1:MN2 = 1:6 of the converter's DC path, as equal units that share one gate and one source. Each unit is an even number of fingers (two by default) in the order source, gate, drain, gate, source, so that neighbouring units share a source column and no two devices share a drain. Every row is one diffusion strip with a dummy finger at each end; a dummy's gate, source and drain are all on the source net, tied locally on local interconnect.

## Placement

The units are placed point-symmetrically about the middle of the array, so every device has its centroid at the same point and a linear gradient in any direction cancels to first order. A device with an odd number of units takes the centre position, which needs an odd total; the first device of the list takes the innermost pair of positions, and the remaining pairs are dealt out in proportion so that each device is spread over the array.

| Ratio | Rows | Placement |
|---|---|---|
| 1 6 | 1 | B B B A B B B |
| 2 2 | 1 | B A A B |
| 2 2 | 2 | A B / B A |
| 2 6 | 1 | B B B A A B B B |
| 4 4 | 1 | B A B A A B A B |

A ratio that cannot share a centroid, for example 1:3 in one row (two devices with an odd count), is refused. We draw 1:3 as 2:6.

## Routing

Drain and source columns are contacted over their full width and carry metal1 down across every metal2 bus below the row, whatever bus they connect to, so that all columns see the same overlap with the buses. The gate bus is metal2 above the row. With more than one row, metal1 straps on the left join the buses of the same net. Pins are on metal2 at the right end of each bus (G, D1, D2, A) and on the ring metal1 (NW, and VSS from `ragcell::guard`).

The bus and strap spacings are our own layout choices rather than PDK rules, but they sit in the kit table with the PDK rules, so another kit can set its own. The same rows serve `ragcell::mirror` and `ragcell::pair`.

| Kit rule | What it sets |
|---|---|
| `bus_space` | space between metal2 buses, never less than `m2_space` |
| `bus_offset` | gap from the bottom edge of the diffusion down to the top of the first source/drain bus |
| `gate_bus_offset` | gap from the gate pad's metal1 up to the first gate bus |
| `bus_overhang` | how far every bus runs past the straps on the left and the row's end on the right |
| `row_space` | gap from the top gate bus of one row to the lowest bus of the next |
| `strap_space` | space between metal1 straps |
| `strap_offset` | the strap pitch ends this far left of the diffusion, so the nearest strap stands `strap_offset` + `strap_space` clear of it |
| `ring_pin_reach` | half the height of the metal1 pin on a tap ring (NW here, VSS of `ragcell::guard`) |
| `guard_space` | the default `-space` of `ragcell::guard` |

## Isolation

The devices sit in a p-well isolated by deep n-well. A p-tap ring inside the well carries the body tie and joins the A buses through via1, and an n-well ring over the deep n-well's edge holds an n-tap ring on the NW pin. Outside, `ragcell::guard` draws the substrate ring on VSS. The spacings come from the kit table: 0.38 um from diffusion to the body ring, 0.2 um from that ring to the n-well (the n-tap must stay 0.76 um from any p-tap), 1.03 um of n-well inside the deep n-well's edge and 0.4 um outside it.

## Checks

Besides signoff's DRC, LVS and extraction, `checks/layout_checks.py` reads each GDS with the marks that the recipe writes (`build/KIT/marks/CELL.marks`) and confirms the guard ring, the body ring on A (mark `guard body`, from the ring that `ragcell::array` returns in its `rings` list), the shared centroid of the drain groups, and the end dummies of every row. On the drawn cells every centroid distance is 0.0000 um against a limit of 0.01 um.

A change that should leave the drawing alone is proved by XOR. `tests/kit_lengths.test` extracts `ragcell/`, `cells/` and `design/iv/dcpath.tcl` of a reference commit, builds that tree and the working tree with Magic, and compares every cell with `checks/gds_xor.py`, which flattens each top cell and XORs the merged shapes layer by layer. The reference is the last commit before the lengths of the rows, the array and the guard ring moved into the kit table; a change meant to alter these cells moves it forward. The script also runs by hand on two build folders, for example `$PYTHON_EXE checks/gds_xor.py old/gds new/gds --cells mn_array_2_2r2`, and exits 1 on any difference or on a file it cannot read. Labels are not compared.

The centroid distance was compared once with a hand figure, on the cells drawn with the planted fault `sequential_placement` (units side by side). A unit of two 2 um fingers is 2 x (2 + 0.29) = 4.58 um wide, so the check should find:

| Cell | Side-by-side order | Hand | Check |
|---|---|---|---|
| `mn_array_1_6` | A B B B B B B: 3.5 units | 16.03 um | 16.03 um |
| `mn_array_2_2` | A A B B: 2 units | 9.16 um | 9.16 um |
| `mn_array_2_6` | A A B B B B B B: 4 units | 18.32 um | 18.32 um |
| `mn_array_2_2r2` | A A over B B: one row pitch | 8.43 um | 8.43 um |
