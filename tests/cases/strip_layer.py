"""Copies a GDS with every shape of one layer removed: strip_layer.py IN OUT LAYER DATATYPE."""

import sys

import klayout.db as db


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: strip_layer.py IN OUT LAYER DATATYPE")
    source, target, number, datatype = sys.argv[1:]
    layout = db.Layout()
    layout.read(source)
    index = layout.find_layer(int(number), int(datatype))
    if index is None:
        sys.exit(f"{source} has no layer {number}/{datatype}")
    removed = 0
    for cell in layout.each_cell():
        removed += cell.shapes(index).size()
        cell.shapes(index).clear()
    if not removed:
        sys.exit(f"{source} has no shape on layer {number}/{datatype}")
    layout.write(target)
    print(f"removed {removed} shape(s) of {number}/{datatype}")


if __name__ == "__main__":
    main()
