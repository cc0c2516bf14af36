"""Synthetic GDS pairs for tests/gds_xor.test: FOLDER/CASE/before and FOLDER/CASE/after."""

import sys
from pathlib import Path

import klayout.db as db

MET1 = (68, 20)
MET2 = (69, 20)
MET3 = (70, 20)
GRID = 0.005

# the shapes every plain cell holds, in um
BAR = (0.0, 0.0, 4.0, 2.0)
PAD = (6.0, 0.0, 8.0, 1.0)


def write_cell(path, name, shapes, children=(), dbu=0.001):
    """A GDS holding cell name with shapes [(layer, box)] and children [(name, shapes, dx, dy)]."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(name)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for child_name, child_shapes, dx, dy in children:
        child = layout.create_cell(child_name)
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(dx, dy)))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def plain(extra=()):
    return [(MET1, BAR), (MET2, PAD), *extra]


def pair(root, case, name, before, after):
    write_cell(root / case / "before" / f"{name}.gds", name, before)
    write_cell(root / case / "after" / f"{name}.gds", name, after)


def main():
    root = Path(sys.argv[1])
    root.mkdir(parents=True, exist_ok=True)

    pair(root, "same", "unit", plain(), plain())

    # one instance on one side, the same shapes drawn flat on the other
    write_cell(root / "flattened" / "before" / "unit.gds", "unit", [(MET2, PAD)],
               children=[("bar", [(MET1, BAR)], 0.0, 0.0)])
    write_cell(root / "flattened" / "after" / "unit.gds", "unit", plain())

    # the same shapes on a database unit of 0.5 nm
    write_cell(root / "finer_grid" / "before" / "unit.gds", "unit", plain())
    write_cell(root / "finer_grid" / "after" / "unit.gds", "unit", plain(), dbu=0.0005)

    x0, y0, x1, y1 = BAR
    moved = (x0 + GRID, y0, x1 + GRID, y1)
    pair(root, "moved", "unit", plain(), [(MET1, moved), (MET2, PAD)])

    pair(root, "extra_layer", "unit", plain(), plain([(MET3, (0.0, 3.0, 1.0, 4.0))]))

    # abutting and overlapping halves of BAR
    pair(root, "split", "abutting", plain(), [(MET1, (0.0, 0.0, 2.0, 2.0)), (MET1, (2.0, 0.0, 4.0, 2.0)), (MET2, PAD)])
    pair(root, "split", "overlapping", plain(), [(MET1, (0.0, 0.0, 3.0, 2.0)), (MET1, (1.0, 0.0, 4.0, 2.0)), (MET2, PAD)])

    pair(root, "one_side", "unit", plain(), plain())
    write_cell(root / "one_side" / "before" / "spare.gds", "spare", plain())

    pair(root, "garbled", "unit", plain(), plain())
    (root / "garbled" / "after" / "unit.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream\n")
    pair(root, "garbled", "short", plain(), plain())
    short = root / "garbled" / "after" / "short.gds"
    short.write_bytes(short.read_bytes()[:100])

    write_cell(root / "no_top" / "before" / "unit.gds", "unit", plain())
    empty = db.Layout()
    (root / "no_top" / "after").mkdir(parents=True, exist_ok=True)
    empty.write(str(root / "no_top" / "after" / "unit.gds"))

    # two unrelated cells, so no single top cell
    write_cell(root / "two_tops" / "before" / "unit.gds", "unit", plain())
    twins = db.Layout()
    for name in ("unit", "spare"):
        twins.create_cell(name).shapes(twins.layer(*MET1)).insert(db.DBox(*BAR))
    (root / "two_tops" / "after").mkdir(parents=True, exist_ok=True)
    twins.write(str(root / "two_tops" / "after" / "unit.gds"))

    write_cell(root / "empty" / "before" / "unit.gds", "unit", plain())
    (root / "empty" / "after").mkdir(parents=True, exist_ok=True)

    # unequal extra shapes on two layers: 1 um2 on metal1, 0.25 um2 on metal2
    extras = [(MET1, (0.0, 5.0, 1.0, 6.0)), (MET2, (2.0, 5.0, 2.5, 5.5))]
    pair(root, "two_layers", "unit", plain(extras), plain())
    pair(root, "two_layers_swapped", "unit", plain(), plain(extras))
    pair(root, "two_layers_mixed", "unit", plain(extras[:1]), plain(extras[1:]))

    # cell a equal, cell b differing, for --cells
    pair(root, "select", "a", plain(), plain())
    pair(root, "select", "b", plain(), [(MET1, moved), (MET2, PAD)])


if __name__ == "__main__":
    main()
