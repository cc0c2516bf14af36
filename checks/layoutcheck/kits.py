"""GDS layers and rules of each kit that the layout checks read."""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Kit:
    name: str

    # GDS layers as (layer, datatype)
    diff: tuple
    tap: tuple
    nwell: tuple
    dnwell: tuple
    psdm: tuple
    nsdm: tuple
    poly: tuple
    poly_resistor: tuple
    licon: tuple
    li: tuple
    mcon: tuple
    met1: tuple
    via: tuple
    met2: tuple
    via2: tuple
    met3: tuple
    via3: tuple
    met4: tuple
    capm: tuple

    # thick gate oxide and the HV NMOS source and drain implant, with the
    # names the messages give them
    thick_oxide: tuple
    thick_oxide_name: str
    hv_n_implant: tuple
    hv_n_implant_name: str
    hv_n_enclosure: float

    # label layers: of li to metal3 by the metal they name, and of metal4
    labels: dict = field(default_factory=dict)
    met4_label: tuple = None

    # The library draws only thick-oxide MOS devices on this kit, so every
    # gate must lie under the thick-oxide layer.
    thick_gates_only: bool = True

    @property
    def mim_labels(self):
        return {**self.labels, self.met4: self.met4_label}


SKY130 = Kit(
    name="sky130",
    diff=(65, 20), tap=(65, 44), nwell=(64, 20), dnwell=(64, 18),
    psdm=(94, 20), nsdm=(93, 44),
    poly=(66, 20), poly_resistor=(66, 13), licon=(66, 44), li=(67, 20), mcon=(67, 44),
    met1=(68, 20), via=(68, 44), met2=(69, 20), via2=(69, 44), met3=(70, 20), via3=(70, 44),
    met4=(71, 20), capm=(89, 44),
    thick_oxide=(75, 20), thick_oxide_name="hvi", hv_n_implant=(125, 20), hv_n_implant_name="hvntm",
    hv_n_enclosure=0.185,
    labels={(67, 20): (67, 5), (68, 20): (68, 5), (69, 20): (69, 5), (70, 20): (70, 5)},
    met4_label=(71, 5),
)

KITS = {kit.name: kit for kit in (SKY130,)}
