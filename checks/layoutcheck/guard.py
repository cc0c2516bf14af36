"""Guard rings: a closed ring of tap round the marked rectangle, strapped and on its pin."""

import math

import klayout.db as db

from .geometry import drawn, inside_point, microns, net_names, point_text

# Ring licon and mcon cuts come as rows 0.34 um apart, broken only at the
# corners; a wider gap than 2 um means cuts were left out and the ring is
# poorly strapped.
CUT_GAP = 2.0


def tap_implants(kit):
    return {"ptap": kit.psdm, "ntap": kit.nsdm}


def implant_kind(tap):
    """The select implant's tap kind: a body ring is p-tap."""
    return "ntap" if tap == "ntap" else "ptap"


def hole_encloses(polygon, box):
    area = db.Region(box)
    for hole in range(polygon.holes()):
        inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
        if (area - inside).is_empty():
            return True
    return False


class RingNets:
    """Nets of the tap and the metals above it, named by their labels."""

    def __init__(self, layout, top, kit):
        self.top = top
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        stack = (kit.tap, kit.licon, kit.li, kit.mcon, kit.met1, kit.via, kit.met2, kit.via2, kit.met3)
        for spec in stack:
            self.layers[spec] = self.l2n.make_layer(layout.layer(*spec), "ring_%d_%d" % spec)
            self.l2n.connect(self.layers[spec])
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        for metal, label in kit.labels.items():
            text = self.l2n.make_text_layer(layout.layer(*label), "ring_label_%d_%d" % label)
            self.l2n.connect(self.layers[metal], text)
        self.l2n.extract_netlist()

    def at(self, spec, point):
        return self.l2n.probe_net(self.layers[spec], point)

    def shapes(self, net, spec):
        return self.l2n.shapes_of_net(net, self.layers[spec], True)

    def others_named(self, net, name):
        circuit = self.l2n.netlist().circuit_by_name(self.top.name)
        return [other for other in circuit.each_net()
                if other.cluster_id != net.cluster_id and name in net_names(other)]


def check_guard(layout, top, kit, tap, rectangle, pin=None):
    box = db.DBox(*rectangle).to_itype(layout.dbu)
    where = " ".join(f"{value:.3f}" for value in rectangle)
    if tap == "ntap":
        rings, problem = ntap_rings(layout, top, kit, box, where)
        placed = "closed n-tap ring inside n-well"
    elif tap == "body":
        rings, problem = body_rings(layout, top, kit, box, where)
        placed = "closed p-tap ring inside deep n-well"
    else:
        rings, problem = ptap_rings(layout, top, kit, box, where)
        placed = "closed p-tap ring outside n-well"
    if problem:
        return False, problem + other_ring_note(layout, top, kit, box, where, tap)

    nets = RingNets(layout, top, kit)
    problems = []
    for ring in rings:
        problem = well_problem(layout, top, kit, ring) if tap == "ntap" else None
        problem = problem or ring_problem(layout, top, kit, db.Region(ring), box, pin, nets)
        if problem is None:
            message = (f"{placed}, strapped on li and metal1, "
                       f"licon and mcon cuts at most {CUT_GAP:.2f} um apart")
            return True, message + (f", on a net labelled {pin}" if pin else "")
        problems.append(problem)
    return False, problems[0]


def closed_rings(tap, box):
    """The merged pieces of tap whose hole holds box."""
    pieces = tap.merged()
    return [polygon for polygon in pieces.each() if hole_encloses(polygon, box)]


def ptap_rings(layout, top, kit, box, where):
    """Closed p-tap rings round box, or a problem saying why there are none."""
    tap = (drawn(layout, top, kit.tap) & drawn(layout, top, kit.psdm)) - drawn(layout, top, kit.nwell)
    tap -= drawn(layout, top, kit.dnwell)
    if tap.is_empty():
        return [], "no guard ring: the cell has no p-tap (tap under psdm) outside n-well and deep n-well"
    rings = closed_rings(tap, box)
    if not rings:
        return [], f"no guard ring: no closed ring of p-tap outside n-well encloses {where}"
    return rings, None


def body_rings(layout, top, kit, box, where):
    """Closed p-tap rings round box inside deep n-well and clear of n-well: the
    body tie of an isolated p-well, or a problem saying why there are none."""
    tap = drawn(layout, top, kit.tap) & drawn(layout, top, kit.psdm) & drawn(layout, top, kit.dnwell)
    tap -= drawn(layout, top, kit.nwell)
    if tap.is_empty():
        return [], "no body ring: the cell has no p-tap (tap under psdm) inside deep n-well and outside n-well"
    rings = closed_rings(tap, box)
    if not rings:
        return [], f"no body ring: no closed ring of p-tap inside deep n-well encloses {where}"
    return rings, None


def ntap_rings(layout, top, kit, box, where):
    """Closed n-tap rings round box, or a problem saying why there are none.

    Tap under psdm as well as nsdm is left out, so that a p-tap ring with a
    stray nsdm over it cannot pass as an n-tap ring. The n-well is checked per
    ring afterwards, to name a ring that strays out of it.
    """
    tap = (drawn(layout, top, kit.tap) & drawn(layout, top, kit.nsdm)) - drawn(layout, top, kit.psdm)
    if tap.is_empty():
        return [], "no guard ring: the cell has no n-tap (tap under nsdm, clear of psdm)"
    rings = closed_rings(tap, box)
    if not rings:
        return [], f"no guard ring: no closed ring of n-tap encloses {where}"
    return rings, None


def other_ring_note(layout, top, kit, box, where, tap):
    """Names the implant of the innermost closed tap ring round box when it is not the mark's.

    Says nothing when tap of the mark's kind spans box, as a broken ring does,
    so that an outer ring of the other kind is not blamed for the break.
    """
    implants = {name: drawn(layout, top, spec) for name, spec in tap_implants(kit).items()}
    tap = implant_kind(tap)
    other = "ntap" if tap == "ptap" else "ptap"
    taps = drawn(layout, top, kit.tap)
    wanted = ((taps & implants[tap]) - implants[other]).merged()
    if any(box.inside(polygon.bbox()) for polygon in wanted.each()):
        return ""

    rings = closed_rings(taps, box)
    if not rings:
        return ""
    ring = db.Region(min(rings, key=lambda polygon: polygon.bbox().area()))
    under = {name for name, implant in implants.items() if not (ring & implant).is_empty()}
    if under == {tap}:
        return ""
    kinds = {frozenset({"ptap"}): "p-tap (tap under psdm)", frozenset({"ntap"}): "n-tap (tap under nsdm)",
             frozenset(implants): "tap under both nsdm and psdm", frozenset(): "tap under neither nsdm nor psdm"}
    return f"; the innermost closed tap ring round {where} is {kinds[frozenset(under)]}"


def well_problem(layout, top, kit, ring):
    """Names the part of an n-tap ring that lies outside n-well; deep n-well under it is allowed."""
    outside = (db.Region(ring) - drawn(layout, top, kit.nwell)).merged()
    if outside.is_empty():
        return None
    centre = next(outside.each()).bbox().center()
    where = point_text(microns(layout, centre.x), microns(layout, centre.y))
    return f"guard ring: the n-tap ring lies partly outside n-well, near {where}"


def ring_problem(layout, top, kit, band, box, pin, nets):
    """The first thing missing from one tap ring, or None when it is strapped as ragcell::guard draws it."""
    licon = drawn(layout, top, kit.licon) & band
    problem = cut_problem(layout, licon, band, box, "licon")
    if problem:
        return problem

    li = drawn(layout, top, kit.li).interacting(licon)
    problem = cover_problem(layout, licon, li, "licon", "li")
    if problem:
        return problem

    mcon = drawn(layout, top, kit.mcon) & li & band
    problem = cut_problem(layout, mcon, band, box, "mcon")
    if problem:
        return problem

    metal = drawn(layout, top, kit.met1)
    problem = cover_problem(layout, mcon, metal, "mcon", "metal1")
    if problem:
        return problem

    # one net from tap to metal1
    net = nets.at(kit.tap, next(licon.each()).bbox().center())
    if net is None:
        return "guard ring: the ring's tap is on no net"
    for spec, name in ((kit.li, "li"), (kit.met1, "metal1")):
        joined = nets.shapes(net, spec)
        for piece in drawn(layout, top, spec).merged().interacting(band).each():
            if db.Region(piece).interacting(joined).is_empty():
                return loose_piece(layout, nets, piece, spec, name)

    if pin is None:
        return None
    names = net_names(net)
    if pin in names:
        extra = [name for name in names if name != pin]
        if extra:
            return f"guard ring: the ring's net carries {pin} and also {', '.join(extra)}"
        return None
    if names:
        return f"guard ring: the ring's net is labelled {', '.join(names)}, not {pin}"
    if nets.others_named(net, pin):
        return f"guard ring: the ring carries no label {pin}; a net not joined to it does"
    return f"guard ring: the ring carries no label {pin}"


def loose_piece(layout, nets, piece, spec, name):
    bbox = piece.bbox()
    centre = point_text(microns(layout, bbox.center().x), microns(layout, bbox.center().y))
    message = f"guard ring: {name} near {centre} lies on the ring but is not joined to its tap"
    net = nets.at(spec, inside_point(db.Region(piece)))
    names = net_names(net) if net is not None else []
    if names:
        message += f" (it carries {', '.join(names)})"
    return message


def cover_problem(layout, cuts, cover, cut_name, cover_name):
    """Names the ring's cuts left without the layer that should lie over them."""
    bare = cuts.interacting(cuts - cover)
    if bare.is_empty():
        return None
    if (cuts & cover).is_empty():
        return f"guard ring: no {cover_name} over the ring's {cut_name} cuts"
    centre = next(bare.each()).bbox().center()
    where = point_text(microns(layout, centre.x), microns(layout, centre.y))
    return (f"guard ring: {bare.count()} of the ring's {cuts.count()} {cut_name} cuts "
            f"have no {cover_name} over them, one near {where}")


def side_strips(band, box):
    frame = band.bbox()
    return {
        "bottom": band & db.Region(db.Box(box.left, frame.bottom, box.right, box.bottom)),
        "top": band & db.Region(db.Box(box.left, box.top, box.right, frame.top)),
        "left": band & db.Region(db.Box(frame.left, box.bottom, box.left, box.top)),
        "right": band & db.Region(db.Box(box.right, box.bottom, frame.right, box.top)),
    }


def cut_problem(layout, cuts, band, box, name):
    """Names a side of the ring without cuts or the widest gap between neighbouring cuts, if over CUT_GAP."""
    if cuts.is_empty():
        return f"guard ring: no {name} cuts on the ring"
    for side, strip in side_strips(band, box).items():
        if cuts.interacting(strip).is_empty():
            return f"guard ring: no {name} cuts on the ring's {side} side"

    # Order by angle round the marked rectangle's centre, which on a
    # rectangular ring is the order along it.
    middle = box.center()
    order = sorted((polygon.bbox() for polygon in cuts.each()),
                   key=lambda cut: math.atan2(cut.center().y - middle.y, cut.center().x - middle.x))
    limit = round(CUT_GAP / layout.dbu)
    worst = None
    for first, second in zip(order, order[1:] + order[:1]):
        dx = max(0, second.left - first.right, first.left - second.right)
        dy = max(0, second.bottom - first.top, first.bottom - second.top)
        # gap: straight distance between neighbouring cuts, edge to edge
        gap = math.hypot(dx, dy)
        if worst is None or gap > worst[0]:
            worst = (gap, first.center(), second.center())
    gap, first, second = worst
    if gap <= limit:
        return None
    where = point_text(microns(layout, (first.x + second.x) / 2), microns(layout, (first.y + second.y) / 2))
    return (f"guard ring: {name} cuts are {microns(layout, gap):.3f} um apart near {where}, "
            f"over the {CUT_GAP:.2f} um allowed")
