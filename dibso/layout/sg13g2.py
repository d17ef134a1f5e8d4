from __future__ import annotations

import klayout.db as db

from .rows import Finger, ring_band, ring_cuts

DBU_UM = 0.001

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_pin": (30, 2),
    "metal3_label": (30, 25),
    "via3": (49, 0),
    "metal4": (50, 0),
    "metal4_pin": (50, 2),
    "metal4_label": (50, 25),
    "psd": (14, 0),
    "nwell": (31, 0),
    "metal1_pin": (8, 2),
    "text": (63, 0),
}

# the kit's LEF names of the metals above, bottom up
LEF_METALS = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4"}

# rules in nm
CONTACT = 160
CONTACT_SPACE = 240
POLY_ENCLOSURE = 70
METAL1_ENDCAP = 50
CONTACT_TO_ACTIV = 250
TAP_WIDTH = 360
TAP_METAL = 300
PSD_ENCLOSURE = 100
NWELL_ENCLOSURE = 310
FINGER_SPACE = 250


class Primitives:
    """ihp-sg13g2 fingers from the kit's SG13_dev PCells, own taps and gate contacts."""

    dbu_um = DBU_UM
    layers = LAYERS
    # vias, track width and track pitch for Via1/Metal2 and Via2/Metal3
    via1 = 190
    via2 = 190
    via3 = 190
    via_metal = 290
    track = 300
    pitch = 600
    finger_space = FINGER_SPACE
    tap_width = TAP_WIDTH
    tap_metal = TAP_METAL
    ring_has_metal2 = False

    def __init__(self, layout: db.Layout):
        self.layout = layout
        self.layout.dbu = DBU_UM
        self.layout.technology_name = "sg13g2"
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.fingers: dict[tuple, Finger] = {}

    def finger(self, polarity: str, width_nm: int, length_nm: int) -> Finger:
        key = (polarity, width_nm, length_nm)
        if key not in self.fingers:
            self.fingers[key] = self._draw_finger(*key)
        return self.fingers[key]

    def _draw_finger(self, polarity: str, width_nm: int, length_nm: int) -> Finger:
        name = {"n": "nmos", "p": "pmos"}[polarity]
        pcell = self.layout.create_cell(name, "SG13_dev", {
            "w": f"{width_nm * DBU_UM:.3f}u", "l": f"{length_nm * DBU_UM:.3f}u", "ng": 1})
        if pcell is None:
            raise RuntimeError("SG13_dev PCells are not loaded; run under klayout with KLAYOUT_PATH set to the kit")
        cell = self.layout.create_cell(f"finger_{polarity}_w{width_nm}_l{length_nm}")
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))

        activ = db.Region(cell.begin_shapes_rec(self.index["activ"])).bbox()
        poly = db.Region(cell.begin_shapes_rec(self.index["gatpoly"])).bbox()
        strips = sorted((box for box in db.Region(cell.begin_shapes_rec(self.index["metal1"])).merged().each()),
                        key=lambda polygon: polygon.bbox().left)
        # under 0.3 um the PCell widens the active area at the contacts, so the width is read under the gate
        channel = (db.Region(cell.begin_shapes_rec(self.index["activ"]))
                   & db.Region(cell.begin_shapes_rec(self.index["gatpoly"]))).bbox()
        if channel.height() != width_nm or len(strips) != 2:
            raise RuntimeError(f"unexpected {name} PCell geometry at w={width_nm} nm, l={length_nm} nm")
        source, drain = (strip.bbox() for strip in strips)

        # gate contact above the active area
        center = poly.center().x
        contact_bottom = activ.top + CONTACT_TO_ACTIV
        contact = db.Box(center - CONTACT // 2, contact_bottom, center + CONTACT // 2, contact_bottom + CONTACT)
        pad_half = max(poly.width(), CONTACT + 2 * POLY_ENCLOSURE) // 2
        cell.shapes(self.index["gatpoly"]).insert(
            db.Box(poly.left, activ.top, poly.right, contact.top + POLY_ENCLOSURE))
        cell.shapes(self.index["gatpoly"]).insert(
            db.Box(center - pad_half, contact.bottom - POLY_ENCLOSURE, center + pad_half, contact.top + POLY_ENCLOSURE))
        cell.shapes(self.index["cont"]).insert(contact)
        gate = contact.enlarged(METAL1_ENDCAP, METAL1_ENDCAP)
        cell.shapes(self.index["metal1"]).insert(gate)
        return Finger(cell=cell, activ=activ, source=source, drain=drain, gate=gate)

    def ring_outline(self, inner: db.Box) -> db.Box:
        """Outer edge of the first metal of the tap ring drawn outside `inner`."""
        return ring_band(inner, TAP_WIDTH, TAP_METAL)[0]

    def ring(self, cell: db.Cell, inner: db.Box, polarity: str) -> None:
        """Closed tap ring with contacts and first metal outside `inner`."""
        outer = inner.enlarged(TAP_WIDTH, TAP_WIDTH)
        activ = db.Region(outer) - db.Region(inner)
        cell.shapes(self.index["activ"]).insert(activ)
        _, metal = ring_band(inner, TAP_WIDTH, TAP_METAL)
        cell.shapes(self.index["metal1"]).insert(metal)
        ring_cuts(cell.shapes(self.index["cont"]), inner, outer, CONTACT, CONTACT_SPACE)
        if polarity == "n":
            psd = db.Region(outer.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE)) - db.Region(
                inner.enlarged(-PSD_ENCLOSURE, -PSD_ENCLOSURE))
            cell.shapes(self.index["psd"]).insert(psd)
        else:
            cell.shapes(self.index["nwell"]).insert(outer.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE))
