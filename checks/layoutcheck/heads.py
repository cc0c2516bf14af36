"""Resistor heads: every poly head reaches its li strap through a licon inside it."""

import klayout.db as db

from .geometry import drawn, microns, point_text


def head_place(layout, head):
    box = head.bbox()
    return point_text(microns(layout, box.center().x), microns(layout, box.center().y))


def head_problem(head, licon, li):
    """Why one head is not strapped through a licon, or None."""
    area = db.Region(head)
    near = licon.interacting(area)
    touching = list(near.each())
    inside = [cut for cut in touching if (db.Region(cut) - area).is_empty()]
    if not inside:
        if touching:
            return "crossed", "a licon across their edge and none wholly inside"
        return "bare", "no licon inside them"

    covered = db.Region()
    for cut in inside:
        if (db.Region(cut) - li).is_empty():
            covered.insert(cut)
    if covered.is_empty():
        return "uncovered", "no li over their licon"

    # every li piece over the head must be the one on its licon
    over = li.overlapping(area)
    for piece in over.each():
        if db.Region(piece).interacting(covered).is_empty():
            return "parted", "li over them that is not the li on their licon"
    return None


# Magic reads a poly head under urpm back as contacted whether or not a licon
# is drawn, so its extraction and LVS never see a head without one.
def check_resistor_heads(layout, top, kit):
    poly = drawn(layout, top, kit.poly)
    marker = drawn(layout, top, kit.poly_resistor)
    bodies = (poly & marker).merged()
    if bodies.is_empty():
        return False, "no poly resistor body (poly under the resistor marker), so there are no heads to check"
    heads = (poly - marker).merged().interacting(bodies)
    if heads.is_empty():
        return False, f"{bodies.count()} poly resistor bodies but no poly head beside any of them"

    licon = drawn(layout, top, kit.licon)
    li = drawn(layout, top, kit.li).merged()
    ordered = sorted(heads.each(), key=lambda head: (head.bbox().bottom, head.bbox().left))
    failures = {}
    for head in ordered:
        found = head_problem(head, licon, li)
        if found is not None:
            kind, text = found
            failures.setdefault(kind, (text, []))[1].append(head)

    total = len(ordered)
    if failures:
        problems = [f"{len(failed)} of {total} resistor heads have {text}, one near {head_place(layout, failed[0])}"
                    for text, failed in failures.values()]
        return False, "; ".join(problems)
    return True, (f"{total} resistor heads beside {bodies.count()} bodies, each with a licon inside it "
                  f"under the li that straps it")
