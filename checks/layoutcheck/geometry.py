"""Reading a cell's GDS and the region helpers every check shares."""

import math

import klayout.db as db


def load_layout(path, cell):
    """Returns (layout, top cell, problem); problem is None when the layout is usable."""
    if not path.is_file():
        return None, None, f"no GDS file {path}"
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        return None, None, f"cannot read {path}: {error}"
    tops = list(layout.top_cells())
    if not tops:
        return None, None, f"{path} has no top cell"
    if len(tops) > 1:
        named = [top for top in tops if top.name == cell]
        if not named:
            names = " ".join(top.name for top in tops)
            return None, None, f"{path} has {len(tops)} top cells ({names}) and none is named {cell}"
        tops = named
    # Nets and devices are traced on the flattened cell, as signoff's LVS sees it.
    tops[0].flatten(-1, True)
    return layout, tops[0], None


def drawn(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def microns(layout, value):
    return value * layout.dbu


def point_text(x, y):
    return f"({x:.3f}, {y:.3f})"


def place_text(layout, region):
    """A point on the first polygon of a non-empty region, in um; a ring's own
    centre would lie in its hole."""
    point = inside_point(region)
    return point_text(microns(layout, point.x), microns(layout, point.y))


def net_names(net):
    return sorted({name for name in (net.name or "").split(",") if name})


def gate_centre(region, dbu):
    """Area and area centroid (um) of a region, by the shoelace formula over every contour."""
    signed_area = 0.0
    moment_x = 0.0
    moment_y = 0.0
    for polygon in region.merged().each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for points in contours:
            for first, second in zip(points, points[1:] + points[:1]):
                cross = first.x * second.y - second.x * first.y
                signed_area += cross
                moment_x += (first.x + second.x) * cross
                moment_y += (first.y + second.y) * cross
    if signed_area == 0:
        return 0.0, math.nan, math.nan
    area = signed_area / 2
    return abs(area) * dbu * dbu, moment_x / (6 * area) * dbu, moment_y / (6 * area) * dbu


def inside_point(region):
    """A point inside the first polygon of a non-empty region."""
    # Keep the pieces bound while reading from them: an iterator over a
    # temporary Region outlives it and crashes KLayout.
    parts = region.decompose_trapezoids()
    return next(parts.each()).bbox().center()
