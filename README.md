# ragcell

ragcell is a Tcl library, run inside Magic 8.3, that draws the analog layout primitives our optical front ends need, on SKY130 and later on IHP SG13G2. Every procedure reads its layers, widths, spacings and device names from the kit's table (`ragcell/kit/sky130.tcl`), so one procedure serves both kits. Its proving block is the dual-compensation I-V converter of an infrared receiver, whose DC path needs the first cells drawn here.

## What is built

| Procedure | Draws |
|---|---|
| `ragcell::array` | a ratioed array of unit devices, placed point-symmetrically so that every device shares one centroid, with a dummy finger at each end of every row, in an isolated p-well on its own source pin |
| `ragcell::guard` | a p-tap (or n-tap) ring around a region, on a pin of its own |

The SKY130 recipe (`cells/sky130.tcl`) makes these cells from the same parameters for the layout and the netlist:

| Cell | Devices | Unit | Placement |
|---|---|---|---|
| `mn_array_1_6` | MN1:MN2 = 1:6, the converter's DC path | 20/2 um nfet_g5v0d10v5, two fingers | B B B A B B B |
| `mn_array_2_2` | 1:1, four units | 10/2 um | B A A B |
| `mn_array_2_2r2` | 1:1, cross-coupled in two rows | 10/2 um | A B / B A |
| `mn_array_2_6` | 1:3 | 5/2 um | B B B A A B B B |

The plan's 10/1 unit missed the 5% ratio limit in the Monte Carlo; `doc/ratio.md` gives the figures and why the unit is 20/2.

Every array cell has these pins:

| Pin | Use |
|---|---|
| G | shared gate |
| D1, D2 | drains, one per device of the ratio list |
| A | sources, dummies and the isolated p-well |
| NW | n-tap ring of the deep n-well, tied to VDD by the user |
| VSS | substrate guard ring, the only substrate tie |

The bodies sit on A because the converter bootstraps A: with the bodies on VSS the path's current would fall as A rises, and the DC path would become a negative resistance (finding R4 of the design review).

## Commands

```
make          # builds every layout and netlist, runs the layout checks and signoff on SKY130
make check    # unit tests, the build, and signoff run on every configuration
```

`make check` is what `.ci/run` calls. Both need the tools listed below; `.ci/run` installs the Debian packages it uses.

## Tools

| Tool | Use |
|---|---|
| Magic 8.3 | draws the cells (`cells/build.tcl`), with the kit's magicrc from `$PDK_ROOT` |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows over corners and Monte Carlo. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on `signoff/pending` |
| KLayout Python (`$PYTHON_EXE`) | the project's own layout checks (`checks/layout_checks.py`): guard ring, common centroid, end dummies |
| ngspice 45 | benches, through signoff, and the hand-calculation comparison |
| tclsh with tcltest | unit tests (`tests/run.tcl`, last line `N passed, N failed`) |

The PDK is read from `$PDK_ROOT` (default `/opt/pdk`).

## Layout

```
ragcell/      the package: core helpers, kit tables, procedures
cells/        recipes per kit and the runner that writes GDS, netlists and marks
checks/       the project's own layout checks
benches/      ngspice decks
signoff/      configurations, the copied limits, the pending list
tests/        unit tests, cases/ (inputs we write), faults/ (planted bugs)
doc/          design notes, the design review, CI time
```

Built files go to `build/` and are never committed.

## Open items

Everything of the specification that is not met or not built yet stands in `signoff/pending`, which CI prints.
