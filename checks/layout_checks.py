"""Layout checks of ragcell cells, driven by the marks file written beside each GDS."""

import argparse
import itertools
import math
import re
import sys
from pathlib import Path

import klayout.db as db

# SKY130 GDS layers
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
DNWELL = (64, 18)
PSDM = (94, 20)
NSDM = (93, 44)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABELS = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
MIM_LABELS = {**LABELS, MET4: (71, 5)}

# Ring licon and mcon cuts come as rows 0.34 um apart, broken only at the
# corners; a wider gap than 2 um means cuts were left out and the ring is
# poorly strapped.
CUT_GAP = 2.0

NET_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

# tap kinds a guard mark may name, and the implant over each
TAP_IMPLANTS = {"ptap": PSDM, "ntap": NSDM}

# Two 5 nm grid steps: a common-centroid placement gives every group the same
# centre, and snapping to the grid can move a centre by up to a step each way.
CENTROID_TOLERANCE = 0.01


class Report:
    def __init__(self):
        self.passed = 0
        self.failed = 0

    def add(self, ok, cell, check, message):
        if ok:
            self.passed += 1
        else:
            self.failed += 1
        print(f"{'pass' if ok else 'FAIL'} {cell} {check}: {message}", flush=True)


# Marks

class Mark:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments

    @property
    def label(self):
        if self.kind == "guard":
            tap, rectangle, pin = self.arguments
            # A p-tap label names no tap, whether or not the mark did: fault
            # entries and the built-cell tests match that form.
            words = ([tap] if tap != "ptap" else []) + [f"{value:.3f}" for value in rectangle]
            return "guard ring " + " ".join(words + ([pin] if pin else []))
        return " ".join([self.kind, *self.arguments])


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def parse_guard(words):
    """guard [ptap|ntap] x0 y0 x1 y1 [PIN]; a mark without a tap kind is a p-tap mark."""
    tap = "ptap"
    if words and not is_number(words[0]):
        if words[0] not in TAP_IMPLANTS:
            raise ValueError(f"guard tap kind '{words[0]}' is not {' or '.join(TAP_IMPLANTS)}")
        tap, words = words[0], words[1:]
    if len(words) not in (4, 5):
        raise ValueError(f"guard needs x0 y0 x1 y1 and an optional pin, got {len(words)} value(s)")
    corners = words[:4]
    try:
        x0, y0, x1, y1 = (float(word) for word in corners)
    except ValueError:
        raise ValueError(f"guard coordinates {' '.join(corners)} are not all numbers") from None
    if not all(math.isfinite(value) for value in (x0, y0, x1, y1)):
        raise ValueError(f"guard coordinates {' '.join(corners)} are not all finite")
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"guard rectangle {' '.join(corners)} is empty or reversed")
    pin = words[4] if len(words) == 5 else None
    if pin is not None and not NET_NAME.fullmatch(pin):
        raise ValueError(f"guard pin '{pin}' is not a net name")
    return tap, [x0, y0, x1, y1], pin


def parse_centroid(words):
    if len(words) < 2:
        raise ValueError("centroid needs at least two nets")
    if len(set(words)) != len(words):
        raise ValueError(f"centroid names a net twice: {' '.join(words)}")
    return words


def parse_dummies(words):
    if len(words) != 1:
        raise ValueError(f"dummies needs exactly one net, got {len(words)}")
    return words


def parse_resistor_dummies(words):
    if words:
        raise ValueError(f"resistor_dummies takes no arguments, got {len(words)}")
    return words


def parse_mim_centroid(words):
    """mim_centroid NET [NET ...]"""
    if not words:
        raise ValueError("mim_centroid needs at least one net")
    for word in words:
        if not NET_NAME.fullmatch(word):
            raise ValueError(f"mim_centroid net '{word}' is not a net name")
    if len(set(words)) != len(words):
        raise ValueError(f"mim_centroid names a net twice: {' '.join(words)}")
    return words


def parse_mim_dummies(words):
    """mim_dummies NET"""
    if len(words) != 1:
        raise ValueError(f"mim_dummies needs exactly one net, got {len(words)}")
    if not NET_NAME.fullmatch(words[0]):
        raise ValueError(f"mim_dummies net '{words[0]}' is not a net name")
    return words


PARSERS = {"guard": parse_guard, "centroid": parse_centroid, "dummies": parse_dummies,
           "resistor_dummies": parse_resistor_dummies, "mim_centroid": parse_mim_centroid,
           "mim_dummies": parse_mim_dummies}


def read_marks(path):
    """Returns the marks and a list of (line number, problem) for lines that did not parse."""
    marks = []
    problems = []
    with open(path, encoding="utf-8", errors="replace") as stream:
        for number, text in enumerate(stream, 1):
            words = text.split()
            if not words or words[0].startswith("#"):
                continue
            kind = words[0]
            if kind not in PARSERS:
                problems.append((number, f"unknown mark kind '{kind}' in '{text.strip()}'"))
                continue
            try:
                marks.append(Mark(kind, PARSERS[kind](words[1:])))
            except ValueError as error:
                problems.append((number, f"cannot parse '{text.strip()}': {error}"))
    return marks, problems


# Layout access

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


# Guard ring

def hole_encloses(polygon, box):
    area = db.Region(box)
    for hole in range(polygon.holes()):
        inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
        if (area - inside).is_empty():
            return True
    return False


class RingNets:
    """Nets of the tap and the metals above it, named by their labels."""

    def __init__(self, layout, top):
        self.top = top
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        stack = (TAP, LICON, LI, MCON, MET1, VIA, MET2, VIA2, MET3)
        for spec in stack:
            self.layers[spec] = self.l2n.make_layer(layout.layer(*spec), "ring_%d_%d" % spec)
            self.l2n.connect(self.layers[spec])
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        for metal, label in LABELS.items():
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


def net_names(net):
    return sorted({name for name in (net.name or "").split(",") if name})


def check_guard(layout, top, tap, rectangle, pin=None):
    box = db.DBox(*rectangle).to_itype(layout.dbu)
    where = " ".join(f"{value:.3f}" for value in rectangle)
    if tap == "ntap":
        rings, problem = ntap_rings(layout, top, box, where)
        placed = "closed n-tap ring inside n-well"
    else:
        rings, problem = ptap_rings(layout, top, box, where)
        placed = "closed p-tap ring outside n-well"
    if problem:
        return False, problem + other_ring_note(layout, top, box, where, tap)

    nets = RingNets(layout, top)
    problems = []
    for ring in rings:
        problem = well_problem(layout, top, ring) if tap == "ntap" else None
        problem = problem or ring_problem(layout, top, db.Region(ring), box, pin, nets)
        if problem is None:
            message = (f"{placed}, strapped on li and metal1, "
                       f"licon and mcon cuts at most {CUT_GAP:.2f} um apart")
            return True, message + (f", on a net labelled {pin}" if pin else "")
        problems.append(problem)
    return False, problems[0]


def ptap_rings(layout, top, box, where):
    """Closed p-tap rings round box, or a problem saying why there are none."""
    tap = (drawn(layout, top, TAP) & drawn(layout, top, PSDM)) - drawn(layout, top, NWELL)
    tap -= drawn(layout, top, DNWELL)
    if tap.is_empty():
        return [], "no guard ring: the cell has no p-tap (tap under psdm) outside n-well and deep n-well"
    pieces = tap.merged()
    rings = [polygon for polygon in pieces.each() if hole_encloses(polygon, box)]
    if not rings:
        return [], f"no guard ring: no closed ring of p-tap outside n-well encloses {where}"
    return rings, None


def ntap_rings(layout, top, box, where):
    """Closed n-tap rings round box, or a problem saying why there are none.

    Tap under psdm as well as nsdm is left out, so that a p-tap ring with a
    stray nsdm over it cannot pass as an n-tap ring. The n-well is checked per
    ring afterwards, to name a ring that strays out of it.
    """
    tap = (drawn(layout, top, TAP) & drawn(layout, top, NSDM)) - drawn(layout, top, PSDM)
    if tap.is_empty():
        return [], "no guard ring: the cell has no n-tap (tap under nsdm, clear of psdm)"
    pieces = tap.merged()
    rings = [polygon for polygon in pieces.each() if hole_encloses(polygon, box)]
    if not rings:
        return [], f"no guard ring: no closed ring of n-tap encloses {where}"
    return rings, None


def other_ring_note(layout, top, box, where, tap):
    """Names the implant of the innermost closed tap ring round box when it is not the mark's.

    Says nothing when tap of the mark's kind spans box, as a broken ring does,
    so that an outer ring of the other kind is not blamed for the break.
    """
    implants = {name: drawn(layout, top, spec) for name, spec in TAP_IMPLANTS.items()}
    other = "ntap" if tap == "ptap" else "ptap"
    taps = drawn(layout, top, TAP)
    wanted = ((taps & implants[tap]) - implants[other]).merged()
    if any(box.inside(polygon.bbox()) for polygon in wanted.each()):
        return ""

    pieces = taps.merged()
    rings = [polygon for polygon in pieces.each() if hole_encloses(polygon, box)]
    if not rings:
        return ""
    ring = db.Region(min(rings, key=lambda polygon: polygon.bbox().area()))
    under = {name for name, implant in implants.items() if not (ring & implant).is_empty()}
    if under == {tap}:
        return ""
    kinds = {frozenset({"ptap"}): "p-tap (tap under psdm)", frozenset({"ntap"}): "n-tap (tap under nsdm)",
             frozenset(TAP_IMPLANTS): "tap under both nsdm and psdm", frozenset(): "tap under neither nsdm nor psdm"}
    return f"; the innermost closed tap ring round {where} is {kinds[frozenset(under)]}"


def well_problem(layout, top, ring):
    """Names the part of an n-tap ring that lies outside n-well; deep n-well under it is allowed."""
    outside = (db.Region(ring) - drawn(layout, top, NWELL)).merged()
    if outside.is_empty():
        return None
    centre = next(outside.each()).bbox().center()
    where = point_text(microns(layout, centre.x), microns(layout, centre.y))
    return f"guard ring: the n-tap ring lies partly outside n-well, near {where}"


def ring_problem(layout, top, band, box, pin, nets):
    """The first thing missing from one tap ring, or None when it is strapped as ragcell::guard draws it."""
    licon = drawn(layout, top, LICON) & band
    problem = cut_problem(layout, licon, band, box, "licon")
    if problem:
        return problem

    li = drawn(layout, top, LI).interacting(licon)
    problem = cover_problem(layout, licon, li, "licon", "li")
    if problem:
        return problem

    mcon = drawn(layout, top, MCON) & li & band
    problem = cut_problem(layout, mcon, band, box, "mcon")
    if problem:
        return problem

    metal = drawn(layout, top, MET1)
    problem = cover_problem(layout, mcon, metal, "mcon", "metal1")
    if problem:
        return problem

    # one net from tap to metal1
    net = nets.at(TAP, next(licon.each()).bbox().center())
    if net is None:
        return "guard ring: the ring's tap is on no net"
    for spec, name in ((LI, "li"), (MET1, "metal1")):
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

    # Keep the region bound while reading from it: an iterator over a temporary
    # Region outlives it and crashes KLayout.
    parts = db.Region(piece).decompose_trapezoids()
    inside = next(parts.each()).bbox().center()
    net = nets.at(spec, inside)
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


# Device extraction

class Device:
    def __init__(self, terminals, gate, dbu):
        self.terminals = terminals
        self.gate = gate
        self.area, self.x, self.y = gate_centre(gate, dbu)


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


class Extraction:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layers = {}
        for spec in (DIFF, POLY, LICON, LI, MCON, MET1, VIA, MET2, VIA2, MET3):
            layers[spec] = l2n.make_layer(layout.layer(*spec), "drawn_%d_%d" % spec)
        # poly under the resistor marker is a resistor body, not a wire
        poly = layers[POLY] - l2n.make_layer(layout.layer(*POLY_RESISTOR), "drawn_resistor")
        gate = layers[DIFF] & poly
        source_drain = layers[DIFF] - poly
        l2n.register(poly, "poly")
        l2n.register(gate, "gate")
        l2n.register(source_drain, "source_drain")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"),
                            {"SD": source_drain, "G": gate, "P": poly})

        # conductor stack
        stack = [source_drain, layers[LICON], layers[LI], layers[MCON], layers[MET1], layers[VIA], layers[MET2],
                 layers[VIA2], layers[MET3]]
        for layer in stack + [poly]:
            l2n.connect(layer)
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        l2n.connect(poly, layers[LICON])

        # net names from labels
        for metal, label in LABELS.items():
            text = l2n.make_text_layer(layout.layer(*label), "label_%d_%d" % label)
            l2n.connect(layers[metal], text)

        l2n.extract_netlist()
        circuit = l2n.netlist().circuit_by_name(top.name)

        self.names = {}
        self.net_text = {}
        gates = {}
        for net in circuit.each_net():
            text = net.expanded_name()
            self.net_text[net.cluster_id] = text
            for name in (net.name or "").split(","):
                if name:
                    self.names.setdefault(name, set()).add(net.cluster_id)
            for reference in net.each_terminal():
                device = reference.device()
                if reference.terminal_id() != device.device_class().terminal_id("G"):
                    continue
                shapes = db.Region()
                for region in l2n.shapes_of_terminal(reference, db.ICplxTrans()).values():
                    shapes += region
                gates[device.id()] = shapes

        self.devices = []
        for device in circuit.each_device():
            terminals = {}
            for definition in device.device_class().terminal_definitions():
                net = device.net_for_terminal(definition.id())
                terminals[definition.name] = None if net is None else net.cluster_id
            self.devices.append(Device(terminals, gates.get(device.id(), db.Region()), layout.dbu))

    def on(self, cluster, name):
        return cluster is not None and cluster in self.names.get(name, ())

    def text(self, cluster):
        return "unconnected" if cluster is None else self.net_text[cluster]

    def rows(self):
        """Diffusion polygons holding gates, each with its devices in order along the row."""
        rows = []
        for polygon in drawn(self.layout, self.top, DIFF).merged().each():
            strip = db.Region(polygon)
            devices = [device for device in self.devices if not (device.gate & strip).is_empty()]
            if not devices:
                continue
            box = polygon.bbox()
            across = box.width() >= box.height()
            devices.sort(key=(lambda device: device.x) if across else (lambda device: device.y))
            rows.append((box, across, devices))
        return rows


# Centroid

def check_centroid(extraction, nets):
    centres = {}
    for net in nets:
        if net not in extraction.names:
            return False, f"no net is labelled {net}, so it has no devices for the centroid"
        group = [device for device in extraction.devices
                 if any(extraction.on(device.terminals.get(name), net) for name in ("S", "D"))]
        if not group:
            return False, f"no device has a source or drain on {net}, so it has no centroid"
        area = sum(device.area for device in group)
        if area <= 0:
            return False, f"the gates of the devices on {net} have no area, so no centroid"
        x = sum(device.area * device.x for device in group) / area
        y = sum(device.area * device.y for device in group) / area
        centres[net] = (x, y, len(group))

    worst = max(itertools.combinations(nets, 2),
                key=lambda pair: math.dist(centres[pair[0]][:2], centres[pair[1]][:2]))
    distance = math.dist(centres[worst[0]][:2], centres[worst[1]][:2])
    groups = "; ".join(f"{net} {centres[net][2]} gates at {point_text(*centres[net][:2])}" for net in nets)
    pair = f"{worst[0]}-{worst[1]}"
    if distance > CENTROID_TOLERANCE + 1e-9:
        return False, (f"centroids of {pair} are {distance:.4f} um apart, over the "
                       f"{CENTROID_TOLERANCE:.3f} um limit; {groups}")
    return True, f"worst pair {pair} {distance:.4f} um (limit {CENTROID_TOLERANCE:.3f} um); {groups}"


# Dummies

def check_dummies(extraction, net):
    if net not in extraction.names:
        return False, f"no net is labelled {net}, so no device can be a dummy on it"
    rows = extraction.rows()
    if not rows:
        return False, "no diffusion row holds a gate, so there is no dummy to check"
    layout = extraction.layout
    problems = []
    for box, across, devices in rows:
        if across:
            place = f"row y {microns(layout, box.bottom):.3f}-{microns(layout, box.top):.3f}"
            ends = (("left", devices[0]), ("right", devices[-1]))
        else:
            place = f"row x {microns(layout, box.left):.3f}-{microns(layout, box.right):.3f}"
            ends = (("bottom", devices[0]), ("top", devices[-1]))
        for side, device in ends:
            terminals = device.terminals
            if all(extraction.on(terminals.get(name), net) for name in ("G", "S", "D")):
                continue
            nets = ", ".join(f"{name} {extraction.text(terminals.get(name))}" for name in ("G", "S", "D"))
            problems.append(f"{place}: {side} end device at {point_text(device.x, device.y)} "
                            f"is not a dummy on {net} ({nets})")
    if problems:
        return False, "; ".join(problems)
    return True, f"{len(rows)} row(s), each with a dummy on {net} at both ends"


# Resistor dummies

class ResistorStrips:
    """Poly resistor bodies (poly under the resistor marker) and the nets of their two heads."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        poly = l2n.make_layer(layout.layer(*POLY), "resistor_poly")
        marker = l2n.make_layer(layout.layer(*POLY_RESISTOR), "resistor_marker")
        heads = poly - marker
        stack = [heads]
        for spec in (LICON, LI, MCON, MET1, VIA, MET2):
            stack.append(l2n.make_layer(layout.layer(*spec), "resistor_%d_%d" % spec))
        for layer in stack:
            l2n.connect(layer)
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        l2n.extract_netlist()
        self.l2n = l2n
        self.heads = heads
        self.bodies = (drawn(layout, top, POLY) & drawn(layout, top, POLY_RESISTOR)).merged()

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


def check_resistor_dummies(layout, top):
    strips = ResistorStrips(layout, top)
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


# MIM arrays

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


def inside_point(region):
    """A point inside the first polygon of a non-empty region."""
    # Keep the pieces bound while reading from them (see loose_piece).
    parts = region.decompose_trapezoids()
    return next(parts.each()).bbox().center()


class MimArray:
    """MIMs (capm) with the nets of their plates, named by the pin labels.

    The bottom plate is the metal3 under the MIM, traced through via2, metal2,
    via1 and metal1; the top plate is the capm itself, reached by the MIM
    contact from metal4. The substrate net is the net of the p-tap.
    """

    def __init__(self, layout, top):
        self.layout = layout
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layers = {}
        for spec in (TAP, PSDM, NWELL, DNWELL, LICON, LI, MCON, MET1, VIA, MET2, VIA2, MET3, VIA3, MET4, CAPM):
            layers[spec] = l2n.make_layer(layout.layer(*spec), "mim_%d_%d" % spec)
        ptap = (layers[TAP] & layers[PSDM]) - layers[NWELL] - layers[DNWELL]
        l2n.register(ptap, "mim_ptap")

        # Split via3 at the capm edge: over capm it is the MIM contact and
        # joins only the top plate to metal4, or every MIM would read shorted.
        # Clear of capm it joins metal3 to metal4, as a dummy's drop does.
        contact = layers[VIA3] & layers[CAPM]
        drop = layers[VIA3] - layers[CAPM]
        l2n.register(contact, "mim_contact")
        l2n.register(drop, "mim_drop")

        # conductor stack
        stack = [ptap] + [layers[spec] for spec in (LICON, LI, MCON, MET1, VIA, MET2, VIA2, MET3)]
        stack += [drop, layers[MET4]]
        for layer in stack + [layers[CAPM], contact]:
            l2n.connect(layer)
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        l2n.connect(layers[CAPM], contact)
        l2n.connect(contact, layers[MET4])

        # net names from labels
        for metal, label in MIM_LABELS.items():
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
        metal3 = drawn(layout, top, MET3)
        contacts = drawn(layout, top, VIA3)
        self.mims = []
        for polygon in drawn(layout, top, CAPM).merged().each():
            body = db.Region(polygon)
            area, x, y = gate_centre(body, layout.dbu)
            plates = []
            for layer, reach in ((layers[MET3], body & metal3), (layers[CAPM], body & contacts)):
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


# Cells

def check_cell(report, cell, gds_path, marks_path):
    marks = []
    if not marks_path.is_file():
        report.add(False, cell, "marks", f"no marks file {marks_path}, so nothing drives the checks")
    else:
        try:
            marks, problems = read_marks(marks_path)
        except OSError as error:
            problems = [(0, f"cannot read {marks_path}: {error}")]
        for number, problem in problems:
            report.add(False, cell, "marks", f"line {number}: {problem}")
        if not marks and not problems:
            report.add(False, cell, "marks", f"{marks_path} holds no checks")

    layout, top, problem = load_layout(gds_path, cell)
    if problem:
        report.add(False, cell, "gds", problem)

    extraction = None
    mims = None
    for mark in marks:
        if layout is None:
            report.add(False, cell, mark.label, "not checked: no usable layout")
            continue
        try:
            if mark.kind == "guard":
                ok, message = check_guard(layout, top, *mark.arguments)
            elif mark.kind == "resistor_dummies":
                ok, message = check_resistor_dummies(layout, top)
            elif mark.kind in ("mim_centroid", "mim_dummies"):
                if mims is None:
                    mims = MimArray(layout, top)
                if mark.kind == "mim_centroid":
                    ok, message = check_mim_centroid(mims, mark.arguments)
                else:
                    ok, message = check_mim_dummies(mims, mark.arguments[0])
            else:
                if extraction is None:
                    extraction = Extraction(layout, top)
                if mark.kind == "centroid":
                    ok, message = check_centroid(extraction, mark.arguments)
                else:
                    ok, message = check_dummies(extraction, mark.arguments[0])
        except Exception as error:
            ok, message = False, f"check stopped: {type(error).__name__}: {error}"
        report.add(ok, cell, mark.label, message)


def main():
    parser = argparse.ArgumentParser(description="Checks ragcell layouts against their marks files.")
    parser.add_argument("build", nargs="?", type=Path, help="build folder holding gds/ and marks/")
    parser.add_argument("--gds", type=Path, help="GDS of one cell")
    parser.add_argument("--marks", type=Path, help="marks file of that cell")
    options = parser.parse_args()
    single = options.gds is not None or options.marks is not None
    if single and (options.gds is None or options.marks is None):
        parser.error("--gds and --marks go together")
    if single == (options.build is not None):
        parser.error("give either a build folder or --gds and --marks")

    report = Report()
    if single:
        cells = [(options.gds.stem, options.gds, options.marks)]
    else:
        gds_folder = options.build / "gds"
        marks_folder = options.build / "marks"
        names = {path.stem for path in gds_folder.glob("*.gds")}
        names |= {path.stem for path in marks_folder.glob("*.marks")}
        cells = [(name, gds_folder / f"{name}.gds", marks_folder / f"{name}.marks") for name in sorted(names)]
        if not cells:
            report.add(False, str(options.build), "cells", f"no GDS or marks files under {options.build}")

    for cell, gds_path, marks_path in cells:
        check_cell(report, cell, gds_path, marks_path)

    print(f"layout checks: {report.passed} passed, {report.failed} failed, {len(cells)} cell(s)")
    return 1 if report.failed else 0


if __name__ == "__main__":
    sys.exit(main())
