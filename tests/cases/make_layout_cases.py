"""Synthetic layouts and marks for tests/layout_checks.test, written like a build folder."""

import math
import sys
from pathlib import Path

import klayout.db as db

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
THICK_OXIDE = (75, 20)
HV_N_IMPLANT = (125, 20)
LI_LABEL = (67, 5)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)
MET4_LABEL = (71, 5)

CUT = 0.17
CUT_PITCH = 0.34
TAP_WIDTH = 0.29
IMPLANT_ENCLOSURE = 0.125
WELL_ENCLOSURE = 0.18
LI_ENCLOSURE = 0.08
MET1_ENCLOSURE = 0.06
CORNER_CLEAR = 0.19

# guarded rectangle and the inner edge of its ring
GUARDED = (0.0, 0.0, 10.0, 8.0)
RING_INNER = (-0.3, -0.3, 10.3, 8.3)

# PMOS mirror: the rectangle its n-tap ring guards, that ring's inner edge,
# the n-well round both, and the inner edge of the p-tap ring outside the well
MIRROR_GUARDED = (-1.0, -2.5, 11.5, 10.0)
MIRROR_RING_INNER = (-1.3, -2.8, 11.8, 10.3)
MIRROR_WELL = (-1.77, -3.27, 12.27, 10.77)
MIRROR_OUTER_INNER = (-2.53, -4.03, 13.03, 11.53)

# device rows
SD = 0.5
GATE = 0.5
PITCH = SD + GATE
ROW_WIDTH = 2.0


class Sketch:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.marks = []
        self.kit = "sky130"

    def box(self, spec, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*spec)).insert(db.DBox(x0, y0, x1, y1))

    def label(self, spec, text, x, y):
        self.cell.shapes(self.layout.layer(*spec)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def ring(self, spec, inner, width, gaps=()):
        """Four side boxes round inner, less the gap boxes."""
        x0, y0, x1, y1 = inner
        sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
                 (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
        removed = db.Region()
        for gap in gaps:
            removed.insert(db.DBox(*gap).to_itype(self.layout.dbu))
        for side in sides:
            for piece in (db.Region(db.DBox(*side).to_itype(self.layout.dbu)) - removed).each():
                self.cell.shapes(self.layout.layer(*spec)).insert(piece)

    def remove(self, spec, x0, y0, x1, y1):
        """Deletes the shapes of a layer that lie wholly inside the box."""
        shapes = self.cell.shapes(self.layout.layer(*spec))
        area = db.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu)
        doomed = [shape for shape in shapes.each() if shape.bbox().inside(area)]
        if not doomed:
            raise ValueError(f"{self.name}: no shape of {spec} inside {(x0, y0, x1, y1)}")
        for shape in doomed:
            shapes.erase(shape)

    def mark(self, line):
        self.marks.append(line)

    def write(self, folder, gds=True, marks=True):
        if gds:
            self.layout.write(str(folder / "gds" / f"{self.name}.gds"))
        if marks:
            # The kit line goes last, so the marks keep their line numbers.
            lines = [f"# {self.name}: synthetic case from tests/cases/make_layout_cases.py", *self.marks]
            if self.kit is not None:
                lines.append(f"kit {self.kit}")
            (folder / "marks" / f"{self.name}.marks").write_text("\n".join(lines) + "\n")


# Guard rings

def inset(rectangle, amount):
    x0, y0, x1, y1 = rectangle
    return (x0 + amount, y0 + amount, x1 - amount, y1 - amount)


def cut_run(sketch, spec, start, stop, across, vertical):
    """Cuts from start to stop (cut edges land on both), centred on across."""
    count = max(1, math.floor((stop - start - CUT) / CUT_PITCH) + 1)
    step = (stop - start - CUT) / (count - 1) if count > 1 else 0.0
    for index in range(count):
        low = round(start + index * step, 3)
        if vertical:
            sketch.box(spec, across - CUT / 2, low, across + CUT / 2, low + CUT)
        else:
            sketch.box(spec, low, across - CUT / 2, low + CUT, across + CUT / 2)


def cut_runs(inner, skip_side=None, bottom_gap=None, left_gap=None, break_right=None, corner=None):
    """Spans of cuts along each side of the ring, stopping short of the corners.

    bottom_gap leaves that much bare after x = 3; left_gap is a (low, high) span of
    the left side left bare; corner ends the bottom row at x = corner[0] and starts
    the right row at y = corner[1].
    """
    x0, y0, x1, y1 = inner
    across = (x0 + CORNER_CLEAR, x1 - CORNER_CLEAR)
    runs = {"bottom": [across], "top": [across], "left": [(y0, y1)], "right": [(y0, y1)]}
    if bottom_gap is not None:
        runs["bottom"] = [(across[0], 3.0), (3.0 + bottom_gap, across[1])]
    if left_gap is not None:
        runs["left"] = [(y0, left_gap[0]), (left_gap[1], y1)]
    if break_right is not None:
        runs["right"] = [(y0, break_right[0] - 0.06), (break_right[1] + 0.06, y1)]
    if corner is not None:
        runs["bottom"] = [(across[0], corner[0])]
        runs["right"] = [(corner[1], y1)]
    if skip_side is not None:
        runs[skip_side] = []
    return runs


def tap_ring(sketch, inner=RING_INNER, implant=PSDM, well=None, break_right=None, licon=None, mcon=None,
             li=True, metal=True, metal_gaps=(), labels=(("VSS", MET1_LABEL),)):
    """Tap ring round inner (by default outside GUARDED) strapped as ragcell::guard draws it.

    licon and mcon take the arguments of cut_runs for their own rows; labels go
    at the middle of the left side, where ragcell::guard puts its pin.
    """
    x0, y0, x1, y1 = inner
    gaps = [] if break_right is None else [(x1, break_right[0], x1 + TAP_WIDTH, break_right[1])]
    sketch.ring(TAP, inner, TAP_WIDTH, gaps)
    sketch.ring(implant, inset(inner, IMPLANT_ENCLOSURE), TAP_WIDTH + 2 * IMPLANT_ENCLOSURE)
    if well is not None:
        sketch.ring(well, inset(inner, WELL_ENCLOSURE), TAP_WIDTH + 2 * WELL_ENCLOSURE)

    # cuts, li and metal1
    cut_inner = inset(inner, -(TAP_WIDTH - CUT) / 2)
    middle = TAP_WIDTH / 2
    centres = {"bottom": y0 - middle, "top": y1 + middle, "left": x0 - middle, "right": x1 + middle}
    for spec, runs in ((LICON, licon), (MCON, mcon)):
        for side, spans in cut_runs(inner, break_right=break_right, **(runs or {})).items():
            for start, stop in spans:
                cut_run(sketch, spec, start, stop, centres[side], vertical=side in ("left", "right"))
    if li:
        sketch.ring(LI, inset(cut_inner, LI_ENCLOSURE), CUT + 2 * LI_ENCLOSURE)
    if metal:
        sketch.ring(MET1, inset(cut_inner, MET1_ENCLOSURE), CUT + 2 * MET1_ENCLOSURE, metal_gaps)
    for text, spec in labels:
        sketch.label(spec, text, x0 - middle, (y0 + y1) / 2)


def guard_line(pin=None, tap=None, rectangle=GUARDED):
    words = ([tap] if tap else []) + [f"{value:.3f}" for value in rectangle] + ([pin] if pin else [])
    return "guard " + " ".join(words)


def guard_case(name, with_ring=True, pin=None, **ring):
    sketch = Sketch(name)
    sketch.box(DIFF, 2.0, 2.0, 8.0, 6.0)
    if with_ring:
        tap_ring(sketch, **ring)
    sketch.mark(guard_line(pin))
    return sketch


# Device rows

def mos_row(sketch, y, units, source="A", gate="G", left_dummy=True, right_dummy=True, shifts=None,
            implant=None):
    """One diffusion row of two-finger units (source, gate, drain, gate, source).

    units lists the drain net of each unit; shifts maps a drain net to an x offset
    given to the gates and drain columns of its units. Buses run below the row,
    the gate bus above it, and dummy gates tie to their outer source column on li.
    """
    shifts = shifts or {}
    columns = [(source, 0.0)]
    gates = []
    if left_dummy:
        columns.append((source, 0.0))
        gates.append(("dummy", 0.0))
    for drain in units:
        shift = shifts.get(drain, 0.0)
        gates += [(gate, shift), (gate, shift)]
        columns += [(drain, shift), (source, 0.0)]
    if right_dummy:
        gates.append(("dummy", 0.0))
        columns.append((source, 0.0))

    length = len(gates) * PITCH + SD
    top = y + ROW_WIDTH
    sketch.box(DIFF, 0.0, y, length, top)
    if implant is not None:
        sketch.box(implant, -IMPLANT_ENCLOSURE, y - IMPLANT_ENCLOSURE, length + IMPLANT_ENCLOSURE,
                   top + IMPLANT_ENCLOSURE)

    bus_nets = [source] + sorted(set(units))
    bus_y = {}
    for index, net in enumerate(bus_nets):
        bus_top = y - 0.6 - index * 0.6
        sketch.box(MET2, -0.5, bus_top - 0.3, length + 0.5, bus_top)
        sketch.label(MET2_LABEL, net, -0.35, bus_top - 0.15)
        bus_y[net] = bus_top - 0.15
    gate_bus = top + 1.2
    sketch.box(MET2, -0.5, gate_bus - 0.15, length + 0.5, gate_bus + 0.15)
    sketch.label(MET2_LABEL, gate, -0.35, gate_bus)

    # source and drain columns
    middle = y + ROW_WIDTH / 2
    for index, (net, shift) in enumerate(columns):
        centre = index * PITCH + SD / 2 + shift
        sketch.box(LICON, centre - CUT / 2, middle - CUT / 2, centre + CUT / 2, middle + CUT / 2)
        sketch.box(LI, centre - 0.085, middle - 0.165, centre + 0.085, middle + 0.165)
        sketch.box(MCON, centre - CUT / 2, middle - CUT / 2, centre + CUT / 2, middle + CUT / 2)
        sketch.box(MET1, centre - 0.15, bus_y[net] - 0.15, centre + 0.15, middle + 0.2)
        sketch.box(VIA, centre - 0.075, bus_y[net] - 0.075, centre + 0.075, bus_y[net] + 0.075)

    # gates with a contact pad above the row
    pad = top + 0.35
    for index, (net, shift) in enumerate(gates):
        left = index * PITCH + SD + shift
        centre = left + GATE / 2
        sketch.box(POLY, left, y - 0.2, left + GATE, pad + 0.15)
        sketch.box(LICON, centre - CUT / 2, pad - CUT / 2, centre + CUT / 2, pad + CUT / 2)
        sketch.box(LI, left, pad - 0.085, left + GATE, pad + 0.085)
        if net == "dummy":
            outer = 0 if index == 0 else len(columns) - 1
            column = outer * PITCH + SD / 2
            sketch.box(LI, column - 0.085, middle, column + 0.085, pad + 0.085)
            sketch.box(LI, min(column - 0.085, left), pad - 0.085, max(column + 0.085, left + GATE), pad + 0.085)
        else:
            sketch.box(MCON, centre - CUT / 2, pad - CUT / 2, centre + CUT / 2, pad + CUT / 2)
            sketch.box(MET1, centre - 0.15, pad - 0.15, centre + 0.15, gate_bus + 0.15)
            sketch.box(VIA, centre - 0.075, gate_bus - 0.075, centre + 0.075, gate_bus + 0.075)


def mirror_case(name, marks, well_right=None, outer=True, implant=NSDM, labels=(("VDD", MET1_LABEL),), **ring):
    """PMOS mirror: two rows of p-diffusion in n-well, each D1 D2 D2 D1 with a
    dummy at both ends, inside an n-tap ring labelled VDD.

    implant, labels and ring take the arguments of tap_ring for the n-tap ring;
    well_right moves the n-well's right edge; outer adds a p-tap ring on VSS
    round the n-well.
    """
    sketch = Sketch(name)
    for y in (0.0, 6.0):
        mos_row(sketch, y, ["D1", "D2", "D2", "D1"], source="VDD", implant=PSDM)
    x0, y0, x1, y1 = MIRROR_WELL
    sketch.box(NWELL, x0, y0, x1 if well_right is None else well_right, y1)
    tap_ring(sketch, inner=MIRROR_RING_INNER, implant=implant, labels=labels, **ring)
    if outer:
        tap_ring(sketch, inner=MIRROR_OUTER_INNER)
    for line in marks:
        sketch.mark(line)
    return sketch


def row_case(name, units, marks, **row):
    sketch = Sketch(name)
    mos_row(sketch, 0.0, units, **row)
    for line in marks:
        sketch.mark(line)
    return sketch


# resistor rows: vertical strips with a contact head at each end
STRIP_WIDTH = 0.69
STRIP_PITCH = 0.9
STRIP_BODY = 4.0
STRIP_HEAD = 2.16


def resistor_row(sketch, y, strips, headless=None):
    """strips: (bottom net, top net) from left to right; a strip with one net
    on both ends is a dummy, shorted by metal1 over its body. Heads of one
    net next to each other are joined on li. headless: index of a strip
    drawn without its bottom head."""
    top = y + STRIP_HEAD + STRIP_BODY
    for index, (bottom_net, top_net) in enumerate(strips):
        x = index * STRIP_PITCH
        poly_bottom = y + STRIP_HEAD if index == headless else y
        sketch.box(POLY, x, poly_bottom, x + STRIP_WIDTH, top + STRIP_HEAD)
        sketch.box(POLY_RESISTOR, x, y + STRIP_HEAD - 0.08, x + STRIP_WIDTH, top + 0.08)
        for head_y, net in ((y, bottom_net), (top, top_net)):
            if index == headless and head_y == y:
                continue
            sketch.box(LICON, x + 0.25, head_y + 0.08, x + 0.44, head_y + STRIP_HEAD - 0.08)
            sketch.box(LI, x, head_y, x + STRIP_WIDTH, head_y + STRIP_HEAD)
            if index + 1 < len(strips) and strips[index + 1][0 if head_y == y else 1] == net:
                sketch.box(LI, x, head_y + 0.5, x + STRIP_PITCH + STRIP_WIDTH, head_y + 1.5)
        if bottom_net == top_net:
            for head_y in (y, top):
                sketch.box(MCON, x + 0.26, head_y + 1.0, x + 0.43, head_y + 1.17)
            sketch.box(MET1, x + 0.2, y + 0.9, x + 0.49, top + 1.27)


def ladder_strips(dummies=(True, True)):
    strips = [("A", "N1"), ("N2", "N1"), ("N2", "B")]
    if dummies[0]:
        strips.insert(0, ("A", "A"))
    if dummies[1]:
        strips.append(("B", "B"))
    return strips


def resistor_case(name, rows, marks=("resistor_dummies",), **row):
    sketch = Sketch(name)
    for index, strips in enumerate(rows):
        resistor_row(sketch, index * 10.0, strips, **row)
    for line in marks:
        sketch.mark(line)
    return sketch


def head_box(index, side="bottom"):
    """The poly head of a strip in a resistor row at y = 0: poly outside the marker."""
    x = index * STRIP_PITCH
    if side == "bottom":
        return x, 0.0, x + STRIP_WIDTH, STRIP_HEAD - 0.08
    top = STRIP_HEAD + STRIP_BODY
    return x, top + 0.08, x + STRIP_WIDTH, top + STRIP_HEAD


def move_head_licon(sketch, index, side, step):
    """Moves the licon of one head by step towards the body; resistor_row draws
    it 2 um long, flush with the head's edge at the marker."""
    x0, y0, x1, y1 = head_box(index, side)
    sketch.remove(LICON, x0, y0, x1, y1)
    low = y1 - 2.0 + step if side == "bottom" else y0 - step
    sketch.box(LICON, x0 + 0.25, low, x0 + 0.44, low + 2.0)


def heads_case(name, strips=None, marks=("resistor_heads",)):
    sketch = Sketch(name)
    if strips is not None:
        resistor_row(sketch, 0.0, strips)
    for line in marks:
        sketch.mark(line)
    return sketch


# MIM arrays
MIM_SIDE = 4.0
MIM_PITCH = 6.0
MIM_MARGIN = 0.6
BUS = 0.3
BUS_PITCH = 0.6
DUMMY = ("VSS", "VSS")


def ringed(inner, dummy=DUMMY):
    """inner rows (bottom first) of (bottom, top) nets, in a complete ring of dummies."""
    columns = len(inner[0]) + 2
    rows = [[dummy] * columns]
    rows += [[dummy, *row, dummy] for row in inner]
    rows.append([dummy] * columns)
    return rows


def mim_array(sketch, sites, shifts=None):
    """MIM units as ragcell::caps draws them, wired more plainly, inside a p-tap ring on VSS.

    sites: rows from the bottom of (bottom net, top net), or None for an empty
    place. Each unit's metal3 drops by a via2 onto a metal2 bus of its bottom
    net under its column, and the buses run down to one metal1 trunk per net;
    VSS's trunk joins the ring. A site with one net on both plates has its
    top plate dropped by a via3 beside the MIM onto its own metal3; any other
    top plate carries its net as a metal4 label. shifts maps a bottom net to
    an x offset given to its units.
    """
    shifts = shifts or {}
    rows = len(sites)
    columns = len(sites[0])
    bottoms = sorted({site[0] for row in sites for site in row if site}, key=lambda net: (net != "VSS", net))
    trunk_y = {net: -1.5 - index * BUS_PITCH for index, net in enumerate(bottoms)}
    width = columns * MIM_PITCH

    # units
    for row, entries in enumerate(sites):
        for column, site in enumerate(entries):
            if site is None:
                continue
            bottom, top = site
            x = column * MIM_PITCH + shifts.get(bottom, 0.0)
            y = row * MIM_PITCH
            sketch.box(MET3, x - 0.14, y - MIM_MARGIN, x + MIM_SIDE + 0.14, y + MIM_SIDE + 0.14)
            sketch.box(CAPM, x, y, x + MIM_SIDE, y + MIM_SIDE)
            sketch.box(VIA3, x + 0.2, y + 0.2, x + MIM_SIDE - 0.2, y + MIM_SIDE - 0.2)
            sketch.box(MET4, x + 0.1, y + 0.1, x + MIM_SIDE - 0.1, y + MIM_SIDE - 0.1)
            bus = column * MIM_PITCH + BUS / 2 + bottoms.index(bottom) * BUS_PITCH
            sketch.box(VIA2, bus - 0.1, y - 0.4, bus + 0.1, y - 0.2)
            if top == bottom:
                sketch.box(VIA3, x + MIM_SIDE - 0.6, y - 0.5, x + MIM_SIDE - 0.2, y - 0.1)
                sketch.box(MET4, x + MIM_SIDE - 0.7, y - 0.55, x + MIM_SIDE - 0.1, y + 0.2)
            else:
                sketch.label(MET4_LABEL, top, x + MIM_SIDE / 2, y + MIM_SIDE / 2)

    # buses, trunks and their labels
    labelled = set()
    for column in range(columns):
        present = {row[column][0] for row in sites if row[column]}
        for net in present:
            bus = column * MIM_PITCH + BUS / 2 + bottoms.index(net) * BUS_PITCH
            low = trunk_y[net] - BUS / 2
            sketch.box(MET2, bus - BUS / 2, low, bus + BUS / 2, (rows - 1) * MIM_PITCH)
            sketch.box(VIA, bus - 0.075, trunk_y[net] - 0.075, bus + 0.075, trunk_y[net] + 0.075)
            if net not in labelled:
                sketch.label(MET2_LABEL, net, bus, low + 0.1)
                labelled.add(net)
    for net, y in trunk_y.items():
        left = -2.0 if net == "VSS" else -0.2
        sketch.box(MET1, left, y - BUS / 2, width, y + BUS / 2)

    tap_ring(sketch, inner=(-2.0, min(trunk_y.values()) - 1.0, width + 1.0, rows * MIM_PITCH + 1.0))


def mim_case(name, sites, marks, **array):
    sketch = Sketch(name)
    mim_array(sketch, sites, **array)
    for line in marks:
        sketch.mark(line)
    return sketch


# Body tie ring of an isolated p-well: a p-tap ring on A inside a deep n-well,
# with the n-well ring over the deep n-well's edge as the arrays draw it
DEEP_WELL = (-1.5, -1.5, 11.5, 9.5)
DEEP_WELL_RING = (-1.2, -1.2, 11.2, 9.2)
DEEP_WELL_RING_WIDTH = 0.8

# right side of the ring's tap, and of its psdm
BODY_TAP_RIGHT = (10.3, -0.3, 10.3 + TAP_WIDTH, 8.3)
BODY_PSDM_RIGHT = (10.3 - IMPLANT_ENCLOSURE, -0.3 + IMPLANT_ENCLOSURE,
                   10.3 + TAP_WIDTH + IMPLANT_ENCLOSURE, 8.3 - IMPLANT_ENCLOSURE)


def body_case(name, deep=True, nwell_over=False, labels=(("A", MET1_LABEL),), **ring):
    sketch = Sketch(name)
    sketch.box(DIFF, 2.0, 2.0, 8.0, 6.0)
    tap_ring(sketch, labels=labels, **ring)
    if deep:
        sketch.box(DNWELL, *DEEP_WELL)
        sketch.ring(NWELL, DEEP_WELL_RING, DEEP_WELL_RING_WIDTH)
    if nwell_over:
        sketch.box(NWELL, *DEEP_WELL_RING)
    sketch.mark(guard_line("A", "body"))
    return sketch


# Implants: an HV NMOS row in a p-tap ring, and the PMOS mirror
HV_N_ENCLOSURE = 0.185
IMPLANT_ROW = ["D1", "D2", "D2", "D1"]
IMPLANT_ROW_LENGTH = (2 * len(IMPLANT_ROW) + 2) * PITCH + SD


def implant_case(name, hv_n=(0.25, 0.25, 0.25, 0.25), thick=True, ring_implant=PSDM):
    """hv_n: the HV N implant's enclosure of the row's diffusion on the left,
    bottom, right and top, or None for no implant."""
    sketch = Sketch(name)
    mos_row(sketch, 0.0, IMPLANT_ROW, implant=NSDM)
    length = IMPLANT_ROW_LENGTH
    if thick:
        sketch.box(THICK_OXIDE, -0.5, -0.5, length + 0.5, ROW_WIDTH + 1.0)
    if hv_n is not None:
        left, bottom, right, top = hv_n
        sketch.box(HV_N_IMPLANT, -left, -bottom, length + right, ROW_WIDTH + top)
    tap_ring(sketch, inner=(-2.0, -3.0, length + 2.0, ROW_WIDTH + 2.5), implant=ring_implant)
    sketch.mark("implants")
    return sketch


def implant_mirror_case(name, implant=NSDM, thick=True):
    sketch = mirror_case(name, ["implants"], implant=implant)
    if thick:
        x0, y0, x1, y1 = MIRROR_RING_INNER
        sketch.box(THICK_OXIDE, x0, y0, x1, y1)
    return sketch


# Cases

def write_cases(folder):
    for sub in ("gds", "marks"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    guard = guard_line()

    # guard ring
    guard_case("guard_ring").write(folder)
    guard_case("guard_removed", with_ring=False).write(folder)
    guard_case("guard_open", break_right=(3.5, 4.0)).write(folder)
    guard_case("guard_side_bare", licon={"skip_side": "top"}).write(folder)
    guard_case("guard_gap_over", licon={"bottom_gap": 2.01}).write(folder)
    guard_case("guard_gap_under", licon={"bottom_gap": 1.99}).write(folder)
    guard_case("guard_ntap", implant=NSDM, well=NWELL).write(folder)
    guard_case("guard_ptap_in_nwell", well=NWELL).write(folder)
    guard_case("guard_nplus_tap", implant=NSDM).write(folder)
    body_tie = guard_case("guard_body_tie")
    body_tie.box(DNWELL, -1.5, -1.5, 11.5, 9.5)
    body_tie.write(folder)
    small = guard_case("guard_too_small")
    small.marks = ["guard 0.000 0.000 10.500 8.000"]
    small.write(folder)

    # Licon cuts at the bottom right corner: 1.99 um across and 1.05 um along,
    # 2.25 um apart in all; 1.40 um each way, 1.98 um apart; 1.206 and 1.608 um,
    # 2.01 um apart; 1.194 and 1.592 um, 1.99 um apart.
    guard_case("guard_corner_far", licon={"corner": (8.37, 0.69)}).write(folder)
    guard_case("guard_corner_near", licon={"corner": (8.96, 1.04)}).write(folder)
    guard_case("guard_corner_over", licon={"corner": (9.154, 1.248)}).write(folder)
    guard_case("guard_corner_under", licon={"corner": (9.166, 1.232)}).write(folder)

    # guard ring straps and pin
    guard_case("guard_pin", pin="VSS").write(folder)
    guard_case("guard_pin_on_li", pin="VSS", labels=(("VSS", LI_LABEL),)).write(folder)
    guard_case("guard_no_li", pin="VSS", li=False).write(folder)
    guard_case("guard_mcon_side", pin="VSS", mcon={"skip_side": "top"}).write(folder)
    guard_case("guard_mcon_over", pin="VSS", mcon={"bottom_gap": 2.01}).write(folder)
    guard_case("guard_mcon_under", pin="VSS", mcon={"bottom_gap": 1.99}).write(folder)
    guard_case("guard_no_metal", pin="VSS", metal=False).write(folder)
    guard_case("guard_metal_broken", pin="VSS", mcon={"left_gap": (3.34, 4.66)},
               metal_gaps=[(-0.7, 3.4, -0.2, 3.6), (-0.7, 4.4, -0.2, 4.6)]).write(folder)
    guard_case("guard_other_label", pin="VSS", labels=(("GND", MET1_LABEL),)).write(folder)
    guard_case("guard_two_labels", pin="VSS", labels=(("VSS", MET1_LABEL), ("A", LI_LABEL))).write(folder)
    unlabelled = guard_case("guard_no_label", pin="VSS", labels=())
    unlabelled.mark(guard)
    unlabelled.write(folder)

    # n-tap guard ring, over the edge of a deep n-well as in the arrays
    over_deep_well = guard_case("guard_ntap_dnwell", implant=NSDM, well=NWELL, labels=(("NW", MET1_LABEL),))
    over_deep_well.marks = [guard_line("NW", "ntap")]
    over_deep_well.box(DNWELL, -0.45, -0.45, 10.45, 8.45)
    over_deep_well.write(folder)

    # PMOS mirror in an n-tap ring on VDD, a p-tap ring on VSS round its well
    mirror = guard_line("VDD", "ntap", MIRROR_GUARDED)
    mirror_case("pmos_mirror", [mirror, guard_line("VSS", "ptap", MIRROR_WELL), "dummies VDD"]).write(folder)
    mirror_case("pmos_ring_open", [mirror], break_right=(3.5, 4.0)).write(folder)
    mirror_case("pmos_ring_off_well", [mirror], well_right=11.9).write(folder)
    mirror_case("pmos_gap_over", [mirror], licon={"bottom_gap": 2.01}).write(folder)
    mirror_case("pmos_gap_under", [mirror], licon={"bottom_gap": 1.99}).write(folder)
    mirror_case("pmos_no_label", [mirror], labels=()).write(folder)
    mirror_case("pmos_other_label", [mirror], labels=(("VSS", MET1_LABEL),)).write(folder)
    mirror_case("pmos_ptap_ring", [mirror], implant=PSDM).write(folder)
    mirror_case("pmos_outer_mark", [guard_line("VDD", "ntap", MIRROR_WELL)]).write(folder)
    mirror_case("pmos_ptap_mark", [guard_line("VSS", "ptap", MIRROR_GUARDED)], outer=False).write(folder)
    both = mirror_case("pmos_both_implants", [mirror])
    both.ring(PSDM, inset(MIRROR_RING_INNER, IMPLANT_ENCLOSURE), TAP_WIDTH + 2 * IMPLANT_ENCLOSURE)
    both.write(folder)

    # files and marks
    guard_case("missing_gds").write(folder, gds=False)
    guard_case("missing_marks").write(folder, marks=False)
    garbage = guard_case("garbage_gds")
    garbage.write(folder)
    (folder / "gds" / "garbage_gds.gds").write_bytes(bytes((index * 37 + 11) % 256 for index in range(512)))
    empty = Sketch("no_top_cell")
    empty.mark(guard)
    empty.write(folder, gds=False)
    db.Layout().write(str(folder / "gds" / "no_top_cell.gds"))
    garbled = guard_case("garbled_marks")
    garbled.marks = ["guard 0 0 ten 8", "centroid D1", "dummies", "guard 0 0 10 8 1x", "guard 0 0 10 8 VSS A"]
    garbled.write(folder)
    garbled_tap = guard_case("garbled_tap")
    garbled_tap.marks = ["guard ntapp 0 0 10 8 VDD", "guard NTAP 0 0 10 8", "guard ntap ptap 0 0 10 8",
                         "guard ntap 0 0 10 8 VDD A", "guard ntap"]
    garbled_tap.write(folder)
    unknown = guard_case("unknown_kind")
    unknown.mark("symmetry D1 D2")
    unknown.write(folder)
    nothing = guard_case("no_checks")
    nothing.marks = []
    nothing.write(folder)

    # centroid
    row_case("centroid_abba", ["D1", "D2", "D2", "D1"], ["centroid D1 D2"]).write(folder)
    row_case("centroid_aabb", ["D1", "D1", "D2", "D2"], ["centroid D1 D2"]).write(folder)
    row_case("centroid_over", ["D1", "D2", "D2", "D1"], ["centroid D1 D2"], shifts={"D2": 0.011}).write(folder)
    row_case("centroid_under", ["D1", "D2", "D2", "D1"], ["centroid D1 D2"], shifts={"D2": 0.009}).write(folder)

    # Each displaced group sits 0.008 um from the still one, inside the limit;
    # only the two displaced groups, 0.016 um apart, are over it.
    three = ["D1", "D2", "D3", "D3", "D2", "D1"]
    row_case("centroid_three_d2_d3", three, ["centroid D1 D2 D3", "centroid D2 D1 D3", "centroid D3 D2 D1"],
             shifts={"D2": 0.008, "D3": -0.008}).write(folder)
    row_case("centroid_three_d1_d3", three, ["centroid D2 D1 D3", "centroid D1 D2 D3", "centroid D3 D1 D2"],
             shifts={"D1": 0.008, "D3": -0.008}).write(folder)

    lonely = row_case("centroid_no_devices", ["D1", "D2", "D2", "D1"], ["centroid D1 D2 D3", "centroid D1 D9"])
    lonely.box(MET2, -0.5, 4.0, 5.0, 4.3)
    lonely.label(MET2_LABEL, "D3", -0.35, 4.15)
    lonely.write(folder)

    # dummies
    row_case("dummies_both", ["D1", "D2", "D2", "D1"], ["dummies A"]).write(folder)
    row_case("dummies_no_right", ["D1", "D2", "D2", "D1"], ["dummies A"], right_dummy=False).write(folder)
    row_case("dummies_no_left", ["D1", "D2", "D2", "D1"], ["dummies A"], left_dummy=False).write(folder)

    # resistor dummies
    resistor_case("resistor_both", [ladder_strips()]).write(folder)
    resistor_case("resistor_no_left", [ladder_strips((False, True))]).write(folder)
    resistor_case("resistor_no_right", [ladder_strips((True, False))]).write(folder)
    resistor_case("resistor_second_row", [ladder_strips(), ladder_strips((True, False))]).write(folder)
    resistor_case("resistor_two_rows", [ladder_strips(), ladder_strips()]).write(folder)
    resistor_case("resistor_headless", [ladder_strips()], headless=0).write(folder)
    resistor_case("resistor_short_row", [[("A", "A"), ("B", "B")]]).write(folder)
    resistor_case("resistor_none", []).write(folder)
    resistor_case("resistor_garbled", [ladder_strips()], marks=("resistor_dummies A",)).write(folder)

    # resistor heads
    heads_case("heads_clean", ladder_strips()).write(folder)
    bare = heads_case("heads_bare", ladder_strips())
    bare.remove(LICON, *head_box(1))
    bare.write(folder)
    two_bare = heads_case("heads_two_bare", ladder_strips())
    two_bare.remove(LICON, *head_box(3, "top"))
    two_bare.remove(LICON, *head_box(1))
    two_bare.write(folder)

    # The licons sit flush with the marker's edge, as Magic draws them; one
    # 5 nm step past it crosses into the body.
    for name, index, side, step in (("heads_past_bottom", 1, "bottom", 0.005), ("heads_past_top", 2, "top", 0.005),
                                    ("heads_inside_bottom", 1, "bottom", -0.005),
                                    ("heads_inside_top", 2, "top", -0.005)):
        moved = heads_case(name, ladder_strips())
        move_head_licon(moved, index, side, step)
        moved.write(folder)

    uncovered = heads_case("heads_no_li", [("A", "B")])
    x0, y0, x1, y1 = head_box(0, "top")
    uncovered.remove(LI, x0, y0 - 0.08, x1, y1)
    uncovered.write(folder)
    parted = heads_case("heads_split_li", [("A", "B")])
    x0, y0, x1, y1 = head_box(0)
    parted.remove(LI, x0, y0, x1, y1 + 0.08)
    parted.box(LI, x0 + 0.17, y0, x0 + 0.52, y1 + 0.08)
    parted.box(LI, x0 + 0.6, y0, x1, y1 + 0.08)
    parted.write(folder)
    heads_case("heads_none").write(folder)
    heads_case("heads_missing_gds", ladder_strips()).write(folder, gds=False)
    heads_case("heads_garbled", ladder_strips(), marks=("resistor_heads 10",)).write(folder)

    # body tie ring
    body_case("body_ring").write(folder)
    no_tap = body_case("body_no_tap_side")
    no_tap.remove(TAP, *BODY_TAP_RIGHT)
    no_tap.write(folder)
    no_psdm = body_case("body_no_psdm_side")
    no_psdm.remove(PSDM, *BODY_PSDM_RIGHT)
    no_psdm.write(folder)
    body_case("body_no_licon_side", licon={"skip_side": "right"}).write(folder)
    body_case("body_no_mcon_side", mcon={"skip_side": "left"}).write(folder)
    body_case("body_gap_over", licon={"bottom_gap": 2.01}).write(folder)
    body_case("body_gap_under", licon={"bottom_gap": 1.99}).write(folder)

    # two gaps past the limit, the wider one on either side
    body_case("body_gaps_bottom_wider", licon={"bottom_gap": 2.05, "left_gap": (3.0, 5.01)}).write(folder)
    body_case("body_gaps_left_wider", licon={"bottom_gap": 2.01, "left_gap": (3.0, 5.05)}).write(folder)

    body_case("body_other_label", labels=(("VSS", MET1_LABEL),)).write(folder)
    body_case("body_no_deep_well", deep=False).write(folder)
    body_case("body_under_nwell", nwell_over=True).write(folder)
    body_case("body_missing_gds").write(folder, gds=False)
    garbled = body_case("body_garbled")
    garbled.marks = ["guard body 0 0 10 A", "guard bodies 0 0 10 8 A", "guard body ntap 0 0 10 8 A",
                     guard_line("A", "body")]
    garbled.write(folder)

    # MIM arrays: 1:2:4 on a common top plate T, and a bootstrap-style 3 x 4 of IN under G
    binary = [[(net, "T") for net in ("C3", "C3", "C2", "C1", "C2", "C3", "C3")]]
    binary_marks = ["mim_centroid C1 C2 C3", "mim_dummies VSS"]
    boot = [[("IN", "G")] * 4 for _ in range(3)]
    boot_marks = ["mim_centroid IN", "mim_dummies VSS"]
    mim_case("mim_1_2_4", ringed(binary), binary_marks).write(folder)
    mim_case("mim_boot", ringed(boot), boot_marks).write(folder)

    # centroids
    mim_case("mim_c1_past", ringed(binary), ["mim_centroid C1 C2 C3"], shifts={"C1": 0.011}).write(folder)
    mim_case("mim_c1_inside", ringed(binary), ["mim_centroid C1 C2 C3"], shifts={"C1": 0.009}).write(folder)
    aside = [[(net, "T") for net in ("C1", "C2", "C2", "C3", "C3", "C3", "C3")]]
    mim_case("mim_c1_aside", ringed(aside), ["mim_centroid C1 C2 C3"]).write(folder)
    mim_case("mim_boot_past", ringed(boot), ["mim_centroid IN"], shifts={"IN": 0.011}).write(folder)
    mim_case("mim_boot_inside", ringed(boot), ["mim_centroid IN"], shifts={"IN": 0.009}).write(folder)

    # Each displaced group sits 0.008 um from the still one and from the
    # array's centre; only the two displaced groups, 0.016 um apart, are over.
    mim_case("mim_three_c2_c3", ringed(binary),
             ["mim_centroid C1 C2 C3", "mim_centroid C2 C1 C3", "mim_centroid C3 C2 C1"],
             shifts={"C2": 0.008, "C3": -0.008}).write(folder)
    mim_case("mim_three_c1_c3", ringed(binary),
             ["mim_centroid C2 C1 C3", "mim_centroid C1 C2 C3", "mim_centroid C3 C1 C2"],
             shifts={"C1": 0.008, "C3": -0.008}).write(folder)

    lonely = mim_case("mim_no_net", ringed(binary), ["mim_centroid C1 C4", "mim_centroid C1 C9"])
    lonely.box(MET2, 0.0, 30.0, 4.0, 30.3)
    lonely.label(MET2_LABEL, "C4", 0.15, 30.15)
    lonely.write(folder)

    # dummy ring
    sites = ringed(binary)
    sites[1][0] = ("C3", "T")
    mim_case("mim_ring_unit", sites, ["mim_dummies VSS"]).write(folder)
    sites = ringed(binary)
    sites[0][4] = ("VSS", "T")
    mim_case("mim_ring_top", sites, ["mim_dummies VSS"]).write(folder)
    sites = ringed(binary)
    sites[1][7] = DUMMY
    mim_case("mim_inner_dummy", sites, ["mim_dummies VSS"]).write(folder)
    sites = ringed(binary)
    sites[0][0] = None
    mim_case("mim_ring_gap", sites, ["mim_dummies VSS"]).write(folder)
    mim_case("mim_too_small", [[DUMMY, ("IN", "G")]], ["mim_dummies VSS"]).write(folder)
    none = guard_case("mim_none", pin="VSS")
    none.marks = ["mim_centroid IN", "mim_dummies VSS"]
    none.write(folder)

    garbled = mim_case("mim_garbled", ringed(binary), [])
    garbled.marks = ["mim_centroid", "mim_centroid C1 C1", "mim_centroid C1 2x", "mim_dummies",
                     "mim_dummies VSS VDD", "mim_dummies 1x", "mim_dummies VSS"]
    garbled.write(folder)

    # implants
    exact = (HV_N_ENCLOSURE,) * 4
    implant_case("implant_clean").write(folder)
    implant_case("implant_no_hv_n", hv_n=None).write(folder)
    implant_case("implant_hv_n_exact", hv_n=exact).write(folder)
    implant_case("implant_hv_n_past", hv_n=(0.185, 0.185, 0.175, 0.185)).write(folder)
    implant_case("implant_hv_n_left_least", hv_n=(0.175, 0.185, 0.180, 0.185)).write(folder)
    implant_case("implant_hv_n_right_least", hv_n=(0.180, 0.185, 0.175, 0.185)).write(folder)
    implant_case("implant_no_thick", thick=False).write(folder)
    implant_case("implant_ptap_nsdm", ring_implant=NSDM).write(folder)
    no_select = implant_case("implant_no_nsdm")
    no_select.cell.shapes(no_select.layout.layer(*NSDM)).clear()
    no_select.write(folder)
    implant_mirror_case("implant_pmos").write(folder)
    implant_mirror_case("implant_pmos_no_thick", thick=False).write(folder)
    implant_mirror_case("implant_ntap_psdm", implant=PSDM).write(folder)
    implant_case("implant_missing_gds").write(folder, gds=False)
    garbage = implant_case("implant_garbage_gds")
    garbage.write(folder)
    (folder / "gds" / "implant_garbage_gds.gds").write_bytes(bytes((index * 41 + 7) % 256 for index in range(512)))
    other_kit = implant_case("implant_nokit")
    other_kit.kit = "nokit"
    other_kit.write(folder)
    no_kit = implant_case("implant_no_kit_line")
    no_kit.kit = None
    no_kit.write(folder)
    garbled = implant_case("implant_garbled")
    garbled.marks = ["implants hvntm", "implants"]
    garbled.kit = "sky130 sg"
    garbled.write(folder)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: make_layout_cases.py FOLDER")
    write_cases(Path(sys.argv[1]))


if __name__ == "__main__":
    main()
