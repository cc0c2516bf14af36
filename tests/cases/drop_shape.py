"""Copies a GDS, flattened, without the one shape of a layer that covers a point: drop_shape.py IN OUT LAYER DATATYPE X Y."""

import sys

import klayout.db as db


def main():
    if len(sys.argv) != 7:
        sys.exit("usage: drop_shape.py IN OUT LAYER DATATYPE X Y")
    source, target, number, datatype, x, y = sys.argv[1:]
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{source} has {len(tops)} top cells, not one")
    top = tops[0]
    index = layout.find_layer(int(number), int(datatype))
    if index is None:
        sys.exit(f"{source} has no layer {number}/{datatype}")

    # Flatten first, so that a shape of a subcell goes from this place only.
    top.flatten(-1, True)
    point = db.DPoint(float(x), float(y)).to_itype(layout.dbu)
    shapes = top.shapes(index)
    found = [shape for shape in shapes.each() if shape.polygon is not None and shape.polygon.inside(point)]
    if len(found) != 1:
        sys.exit(f"{len(found)} shape(s) of {number}/{datatype} cover ({x}, {y}), not one")
    shapes.erase(found[0])
    layout.write(target)
    print(f"removed 1 shape of {number}/{datatype} at ({x}, {y})")


if __name__ == "__main__":
    main()
