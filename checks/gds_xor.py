"""Layer-by-layer XOR of GDS cells, for proving that a change left the layout alone."""

import argparse
import sys
from pathlib import Path

import klayout.db as db


class Unreadable(Exception):
    pass


def gds_files(folder):
    return {path.stem: path for path in sorted(folder.glob("*.gds"))}


def load(path):
    """The layout in path and its one top cell."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise Unreadable(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if not tops:
        raise Unreadable(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise Unreadable(f"{path} has {len(tops)} top cells ({names})")
    return layout, tops[0]


def flat_regions(layout, top, dbu):
    """Flattened shapes of each layer/datatype under top, in units of dbu."""
    scale = layout.dbu / dbu
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index))
        if abs(scale - 1.0) > 1e-9:
            region.transform(db.ICplxTrans(scale))
        key = (info.layer, info.datatype)
        regions[key] = regions[key] + region if key in regions else region
    return regions


def compare(name, before_path, after_path):
    """Report lines for one cell: one "same" line, or a "DIFF" line for each differing layer."""
    before, before_top = load(before_path)
    after, after_top = load(after_path)

    # compare on the finer grid when the two files disagree on it
    dbu = min(before.dbu, after.dbu)
    before_regions = flat_regions(before, before_top, dbu)
    after_regions = flat_regions(after, after_top, dbu)
    keys = sorted(set(before_regions) | set(after_regions))

    lines = []
    for key in keys:
        difference = before_regions.get(key, db.Region()) ^ after_regions.get(key, db.Region())
        if difference.is_empty():
            continue
        area = difference.area() * dbu * dbu
        largest = max(difference.each(), key=lambda polygon: polygon.area())
        centre = largest.bbox().center()
        lines.append(f"DIFF {name} {key[0]}/{key[1]}: area {area:.6f} um2 "
                     f"near ({centre.x * dbu:.3f}, {centre.y * dbu:.3f})")
    if not lines:
        lines.append(f"same {name}: {len(keys)} layers")
    return lines


def pairs_of(before, after, cells):
    """{cell: (before path or None, after path or None)}; raises Unreadable on a bad argument."""
    for path in (before, after):
        if not path.exists():
            raise Unreadable(f"{path} does not exist")
    if before.is_file() and after.is_file():
        if cells:
            raise Unreadable("--cells needs two folders, not two files")
        return {before.stem: (before, after)}
    if not (before.is_dir() and after.is_dir()):
        raise Unreadable(f"{before} and {after} must be two folders or two files")

    before_files = gds_files(before)
    after_files = gds_files(after)
    for folder, files in ((before, before_files), (after, after_files)):
        if not files:
            raise Unreadable(f"{folder} holds no .gds file")
    names = list(dict.fromkeys(cells)) if cells else sorted(set(before_files) | set(after_files))
    return {name: (before_files.get(name), after_files.get(name)) for name in names}


def main():
    parser = argparse.ArgumentParser(
        description="XORs the flattened top cells of two GDS folders (or two GDS files), layer by layer.")
    parser.add_argument("before", type=Path, help="folder of CELL.gds files, or one GDS file")
    parser.add_argument("after", type=Path, help="folder or file to compare against")
    parser.add_argument("--cells", nargs="+", metavar="CELL", default=[],
                        help="compare these cells only; give it after the two paths")
    options = parser.parse_args()

    try:
        pairs = pairs_of(options.before, options.after, options.cells)
    except Unreadable as error:
        print(f"ERROR: {error}")
        return 1

    differing = 0
    for name, (before_path, after_path) in pairs.items():
        missing = [str(folder) for folder, path in ((options.before, before_path), (options.after, after_path))
                   if path is None]
        if missing:
            print(f"MISSING {name}: no {name}.gds in {' and '.join(missing)}")
            differing += 1
            continue
        try:
            lines = compare(name, before_path, after_path)
        except Unreadable as error:
            print(f"ERROR {name}: {error}")
            differing += 1
            continue
        for line in lines:
            print(line)
        if lines[0].startswith("DIFF"):
            differing += 1

    print(f"xor: {len(pairs)} cell(s), {differing} with differences")
    return 1 if differing else 0


if __name__ == "__main__":
    sys.exit(main())
