"""MOS rows: the common centroid of drain groups and the dummy at each end of a row."""

import itertools
import math

import klayout.db as db

from .geometry import drawn, gate_centre, microns, point_text

# Two 5 nm grid steps: a common-centroid placement gives every group the same
# centre, and snapping to the grid can move a centre by up to a step each way.
CENTROID_TOLERANCE = 0.01


class Device:
    def __init__(self, terminals, gate, dbu):
        self.terminals = terminals
        self.gate = gate
        self.area, self.x, self.y = gate_centre(gate, dbu)


class Extraction:
    def __init__(self, layout, top, kit):
        self.layout = layout
        self.top = top
        self.kit = kit
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layers = {}
        for spec in (kit.diff, kit.poly, kit.licon, kit.li, kit.mcon, kit.met1, kit.via, kit.met2, kit.via2,
                     kit.met3):
            layers[spec] = l2n.make_layer(layout.layer(*spec), "drawn_%d_%d" % spec)
        # poly under the resistor marker is a resistor body, not a wire
        poly = layers[kit.poly] - l2n.make_layer(layout.layer(*kit.poly_resistor), "drawn_resistor")
        gate = layers[kit.diff] & poly
        source_drain = layers[kit.diff] - poly
        l2n.register(poly, "poly")
        l2n.register(gate, "gate")
        l2n.register(source_drain, "source_drain")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"),
                            {"SD": source_drain, "G": gate, "P": poly})

        # conductor stack
        stack = [source_drain] + [layers[spec] for spec in (kit.licon, kit.li, kit.mcon, kit.met1, kit.via,
                                                             kit.met2, kit.via2, kit.met3)]
        for layer in stack + [poly]:
            l2n.connect(layer)
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        l2n.connect(poly, layers[kit.licon])

        # net names from labels
        for metal, label in kit.labels.items():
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
        for polygon in drawn(self.layout, self.top, self.kit.diff).merged().each():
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
