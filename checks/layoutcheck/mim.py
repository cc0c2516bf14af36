"""MIM arrays: terminals on the array's centre, and a complete ring of dummy units."""

import itertools
import math

import klayout.db as db

from .devices import CENTROID_TOLERANCE
from .geometry import drawn, gate_centre, inside_point, net_names, point_text


class Mim:
    def __init__(self, box, area, x, y, bottom, top):
        self.box = box
        self.area = area
        self.x = x
        self.y = y
        self.bottom = bottom
        self.top = top
        self.row = None
        self.column = None


class MimArray:
    """MIMs (capm) with the nets of their plates, named by the pin labels.

    The bottom plate is the metal3 under the MIM, traced through via2, metal2,
    via1 and metal1; the top plate is the capm itself, reached by the MIM
    contact from metal4. The substrate net is the net of the p-tap.
    """

    def __init__(self, layout, top, kit):
        self.layout = layout
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layers = {}
        for spec in (kit.tap, kit.psdm, kit.nwell, kit.dnwell, kit.licon, kit.li, kit.mcon, kit.met1, kit.via,
                     kit.met2, kit.via2, kit.met3, kit.via3, kit.met4, kit.capm):
            layers[spec] = l2n.make_layer(layout.layer(*spec), "mim_%d_%d" % spec)
        ptap = (layers[kit.tap] & layers[kit.psdm]) - layers[kit.nwell] - layers[kit.dnwell]
        l2n.register(ptap, "mim_ptap")

        # Split via3 at the capm edge: over capm it is the MIM contact and
        # joins only the top plate to metal4, or every MIM would read shorted.
        # Clear of capm it joins metal3 to metal4, as a dummy's drop does.
        contact = layers[kit.via3] & layers[kit.capm]
        drop = layers[kit.via3] - layers[kit.capm]
        l2n.register(contact, "mim_contact")
        l2n.register(drop, "mim_drop")

        # conductor stack
        stack = [ptap] + [layers[spec] for spec in (kit.licon, kit.li, kit.mcon, kit.met1, kit.via, kit.met2, kit.via2,
                                                   kit.met3)]
        stack += [drop, layers[kit.met4]]
        for layer in stack + [layers[kit.capm], contact]:
            l2n.connect(layer)
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        l2n.connect(layers[kit.capm], contact)
        l2n.connect(contact, layers[kit.met4])

        # net names from labels
        for metal, label in kit.mim_labels.items():
            text = l2n.make_text_layer(layout.layer(*label), "mim_label_%d_%d" % label)
            l2n.connect(layers[metal], text)

        l2n.extract_netlist()
        circuit = l2n.netlist().circuit_by_name(top.name)

        # names, and the substrate
        self.names = {}
        self.texts = {}
        self.substrate = set()
        for net in circuit.each_net() if circuit is not None else ():
            names = net_names(net)
            self.texts[net.cluster_id] = ",".join(names) or "an unlabelled net"
            for name in names:
                self.names.setdefault(name, set()).add(net.cluster_id)
            if not l2n.shapes_of_net(net, ptap, True).is_empty():
                self.substrate.add(net.cluster_id)

        # plates of each MIM
        metal3 = drawn(layout, top, kit.met3)
        contacts = drawn(layout, top, kit.via3)
        self.mims = []
        for polygon in drawn(layout, top, kit.capm).merged().each():
            body = db.Region(polygon)
            area, x, y = gate_centre(body, layout.dbu)
            plates = []
            for layer, reach in ((layers[kit.met3], body & metal3), (layers[kit.capm], body & contacts)):
                net = None if reach.is_empty() else l2n.probe_net(layer, inside_point(reach))
                plates.append(None if net is None else net.cluster_id)
            self.mims.append(Mim(polygon.bbox().to_dtype(layout.dbu), area, x, y, *plates))

        self.rows = number_lines(self.mims, "row")
        self.columns = number_lines(self.mims, "column")

    def on(self, cluster, name):
        return cluster is not None and cluster in self.names.get(name, ())

    def text(self, cluster):
        return "no net" if cluster is None else self.texts.get(cluster, "an unlabelled net")

    def dummy(self, mim):
        return mim.bottom in self.substrate and mim.top in self.substrate

    def plates(self, mim):
        return f"bottom {self.text(mim.bottom)}, top {self.text(mim.top)}"

    def place(self, mim):
        return f"MIM at row {mim.row}, column {mim.column} {point_text(mim.x, mim.y)}"


def number_lines(mims, kind):
    """Numbers the rows or columns of MIM positions from 1, from the bottom or left; returns how many.

    A line takes every MIM whose centre lies on the first MIM of the line, so
    a unit moved a few nm off its place keeps its row and column.
    """
    if kind == "row":
        centre, far = (lambda mim: mim.y), (lambda mim: mim.box.top)
    else:
        centre, far = (lambda mim: mim.x), (lambda mim: mim.box.right)
    count = 0
    reach = None
    for mim in sorted(mims, key=centre):
        if reach is None or centre(mim) > reach:
            count += 1
            reach = far(mim)
        setattr(mim, kind, count)
    return count


def check_mim_centroid(array, nets):
    if not array.mims:
        return False, "no MIM (capm) in the cell, so there is no centroid"

    # groups
    units = [mim for mim in array.mims if not array.dummy(mim)]
    centres = []
    for net in nets:
        if net not in array.names:
            return False, f"no net is labelled {net}, so it has no MIM for the centroid"
        group = [mim for mim in units if array.on(mim.bottom, net) or array.on(mim.top, net)]
        if not group:
            return False, f"no MIM other than a dummy has a plate on {net}, so it has no centroid"
        area = sum(mim.area for mim in group)
        x = sum(mim.area * mim.x for mim in group) / area
        y = sum(mim.area * mim.y for mim in group) / area
        centres.append((net, x, y, f"{net} {len(group)} unit(s) at {point_text(x, y)}"))

    # The array's centre is the middle of the box round all its MIMs, not
    # their area centroid, which would follow the units checked against it.
    frame = db.DBox()
    for mim in array.mims:
        frame += mim.box
    x, y = frame.center().x, frame.center().y
    dummies = len(array.mims) - len(units)
    centres.append(("array", x, y,
                    f"array of {len(array.mims)} MIMs ({dummies} dummies) centred at {point_text(x, y)}"))

    # Ties within rounding go to the first pair in mark order, so that the
    # pair named does not hang on the last bit of a float.
    pairs = list(itertools.combinations(centres, 2))
    distances = [math.dist(first[1:3], second[1:3]) for first, second in pairs]
    largest = max(distances)
    index = next(index for index, distance in enumerate(distances) if distance >= largest - 1e-9)
    first, second = pairs[index]
    pair = f"{first[0]}-{second[0]}"
    groups = "; ".join(centre[3] for centre in centres)
    if largest > CENTROID_TOLERANCE + 1e-9:
        return False, (f"centroids of {pair} are {largest:.4f} um apart, over the "
                       f"{CENTROID_TOLERANCE:.3f} um limit; {groups}")
    return True, f"worst pair {pair} {largest:.4f} um (limit {CENTROID_TOLERANCE:.3f} um); {groups}"


def check_mim_dummies(array, net):
    if not array.mims:
        return False, "no MIM (capm) in the cell, so there is no dummy ring to check"
    if net not in array.names:
        return False, f"no net is labelled {net}, so no MIM can be a dummy on it"
    rows, columns = array.rows, array.columns
    if rows < 3 or columns < 3:
        return False, f"{rows} x {columns} MIM positions: too few to hold a ring of dummies round a unit"

    def outer(row, column):
        return row in (1, rows) or column in (1, columns)

    # gaps in the ring
    problems = []
    taken = {(mim.row, mim.column) for mim in array.mims}
    for row in range(1, rows + 1):
        for column in range(1, columns + 1):
            if outer(row, column) and (row, column) not in taken:
                problems.append((row, column, f"no MIM at row {row}, column {column}, so the ring has a gap"))

    # plates on and inside the boundary
    for mim in array.mims:
        both = array.on(mim.bottom, net) and array.on(mim.top, net)
        if outer(mim.row, mim.column) and not both:
            problems.append((mim.row, mim.column, f"{array.place(mim)} on the boundary is not a dummy on {net} "
                                                  f"({array.plates(mim)})"))
        elif not outer(mim.row, mim.column) and both:
            problems.append((mim.row, mim.column, f"{array.place(mim)} inside the boundary is tied as a dummy "
                                                  f"on {net} ({array.plates(mim)})"))

    if problems:
        problems.sort(key=lambda problem: problem[:2])
        more = f" ({len(problems) - 1} more)" if len(problems) > 1 else ""
        return False, problems[0][2] + more
    ring = sum(1 for mim in array.mims if outer(mim.row, mim.column))
    return True, (f"{rows} x {columns} MIM positions: {ring} on the boundary, each with both plates on {net}; "
                  f"{len(array.mims) - ring} inside, none with both")
