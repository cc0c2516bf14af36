"""Resistor rows: a shorted dummy body at each end of every row."""

import klayout.db as db

from .geometry import drawn, microns, point_text


class ResistorStrips:
    """Poly resistor bodies (poly under the resistor marker) and the nets of their two heads."""

    def __init__(self, layout, top, kit):
        self.layout = layout
        self.top = top
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        poly = l2n.make_layer(layout.layer(*kit.poly), "resistor_poly")
        marker = l2n.make_layer(layout.layer(*kit.poly_resistor), "resistor_marker")
        heads = poly - marker
        stack = [heads]
        for spec in (kit.licon, kit.li, kit.mcon, kit.met1, kit.via, kit.met2):
            stack.append(l2n.make_layer(layout.layer(*spec), "resistor_%d_%d" % spec))
        for layer in stack:
            l2n.connect(layer)
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        l2n.extract_netlist()
        self.l2n = l2n
        self.heads = heads
        self.bodies = (drawn(layout, top, kit.poly) & drawn(layout, top, kit.poly_resistor)).merged()

    def ends(self, body):
        """Nets at the two heads of a body, probed just past its ends along its length."""
        box = body.bbox()
        step = 1
        if box.height() >= box.width():
            points = (db.Point(box.center().x, box.bottom - step), db.Point(box.center().x, box.top + step))
        else:
            points = (db.Point(box.left - step, box.center().y), db.Point(box.right + step, box.center().y))
        return [self.l2n.probe_net(self.heads, point) for point in points]

    def rows(self):
        """Bodies side by side across their length, each row in order across it."""
        boxes = [polygon.bbox() for polygon in self.bodies.each()]
        rows = []
        for box in sorted(boxes, key=lambda box: (box.bottom, box.left)):
            vertical = box.height() >= box.width()
            for row in rows:
                other = row[0]
                if vertical and other.height() >= other.width() \
                        and box.bottom < other.top and other.bottom < box.top:
                    row.append(box)
                    break
                if not vertical and other.height() < other.width() \
                        and box.left < other.right and other.left < box.right:
                    row.append(box)
                    break
            else:
                rows.append([box])
        for row in rows:
            row.sort(key=(lambda box: box.left) if row[0].height() >= row[0].width() else (lambda box: box.bottom))
        return rows


def check_resistor_dummies(layout, top, kit):
    strips = ResistorStrips(layout, top, kit)
    rows = strips.rows()
    if not rows:
        return False, "no poly resistor body (poly under the resistor marker), so there is no dummy to check"
    problems = []
    for row in rows:
        first, last = row[0], row[-1]
        place = (f"row of {len(row)} at {point_text(microns(layout, first.left), microns(layout, first.bottom))}")
        if len(row) < 3:
            problems.append(f"{place}: too short to hold two dummies and a resistor")
            continue
        for side, box in (("first", first), ("last", last)):
            low, high = strips.ends(db.Polygon(box))
            if low is None or high is None:
                problems.append(f"{place}: {side} body has a head on no net")
            elif low.cluster_id != high.cluster_id:
                problems.append(f"{place}: {side} body is not shorted, so it is no dummy")
    if problems:
        return False, "; ".join(problems)
    return True, f"{len(rows)} row(s) of resistor bodies, each with a shorted dummy at both ends"
