"""Implant coverage: thick oxide over every gate, the HV N implant round every HV NMOS
diffusion, and the select implant over every diffusion and tap."""

from .geometry import drawn, microns, place_text, point_text


def check_implants(layout, top, kit):
    def layer(spec):
        return drawn(layout, top, spec).merged()

    diff, tap, nwell = layer(kit.diff), layer(kit.tap), layer(kit.nwell)
    poly = layer(kit.poly) - layer(kit.poly_resistor)
    thick, hv_n = layer(kit.thick_oxide), layer(kit.hv_n_implant)
    psdm, nsdm = layer(kit.psdm), layer(kit.nsdm)
    thick_name, hv_n_name = kit.thick_oxide_name, kit.hv_n_implant_name
    problems = []

    # thick oxide over the gates
    gates = (diff & poly).merged()
    thick_gates = gates if kit.thick_gates_only else gates.interacting(thick)
    bare = thick_gates.interacting(thick_gates - thick)
    if not bare.is_empty():
        problems.append(f"{bare.count()} of {thick_gates.count()} thick-oxide gates lie partly or wholly "
                        f"outside {thick_name}, one near {place_text(layout, bare - thick)}")

    # HV N implant round the HV NMOS source and drain diffusion
    n_diff = (diff - nwell).merged()
    hv_n_diff = n_diff.interacting(thick_gates)
    enclosure = round(kit.hv_n_enclosure / layout.dbu)
    outside = hv_n_diff.interacting(hv_n_diff - hv_n)
    if not outside.is_empty():
        problems.append(f"{outside.count()} of {hv_n_diff.count()} HV NMOS diffusions lie partly or wholly "
                        f"outside {hv_n_name}, one near {place_text(layout, outside - hv_n)}")
    elif not hv_n_diff.is_empty():
        short = list(hv_n.enclosing_check(hv_n_diff, enclosure).each())
        if short:
            least = min(short, key=lambda pair: pair.distance())
            centre = least.bbox().center()
            where = point_text(microns(layout, centre.x), microns(layout, centre.y))
            problems.append(f"{hv_n_name} encloses an HV NMOS diffusion by {least.distance() * layout.dbu:.3f} um "
                            f"near {where}, under the {kit.hv_n_enclosure:.3f} um required")

    # select implants
    pieces = (("n-diffusion (outside n-well)", n_diff, nsdm, "nsdm", psdm, "psdm"),
              ("p-diffusion (in n-well)", (diff & nwell).merged(), psdm, "psdm", nsdm, "nsdm"),
              ("p-tap (outside n-well)", (tap - nwell).merged(), psdm, "psdm", nsdm, "nsdm"),
              ("n-tap (in n-well)", (tap & nwell).merged(), nsdm, "nsdm", psdm, "psdm"))
    for name, region, implant, implant_name, other, other_name in pieces:
        uncovered = region.interacting(region - implant)
        if not uncovered.is_empty():
            problems.append(f"{uncovered.count()} of {region.count()} {name} pieces lie partly or wholly outside "
                            f"{implant_name}, one near {place_text(layout, uncovered - implant)}")
        crossed = region & other
        if not crossed.is_empty():
            problems.append(f"{name} lies under {other_name} near {place_text(layout, crossed)}")

    if problems:
        return False, "; ".join(problems)
    taps = (tap - nwell).merged().count(), (tap & nwell).merged().count()
    return True, (f"{thick_gates.count()} thick-oxide gate(s) under {thick_name}; {hv_n_diff.count()} HV NMOS "
                  f"diffusion(s) inside {hv_n_name} by at least {kit.hv_n_enclosure:.3f} um; {taps[0]} p-tap and "
                  f"{taps[1]} n-tap piece(s) and every diffusion under its select implant")
