from __future__ import annotations

import klayout.db as db

from ..kits import SKY130
from .rows import Finger, ring_band, ring_cuts

DBU_UM = 0.001
GRID = round(SKY130.grid_um / DBU_UM)

# the generic routing levels of rows.py on sky130A
ROUTING = {
    "metal1": "li1",
    "via1": "mcon",
    "metal2": "met1",
    "via2": "via",
    "metal3": "met2",
    "metal3_pin": "met2_pin",
    "metal3_label": "met2_label",
}

# the kit's LEF names of the metals in its layer table, bottom up
LEF_METALS = {"li1": "li1", "met1": "met1", "met2": "met2"}


def _nm(rule: str) -> int:
    return round(SKY130.rules_um[rule] / DBU_UM)


def _up(value: float) -> int:
    return -(-round(value) // GRID) * GRID


def _down(value: float) -> int:
    return int(value // GRID) * GRID


# rules in nm
LICON = _nm("licon_size")
LICON_SPACE = _nm("licon_space")
MCON = _nm("mcon_size")
MCON_SPACE = _nm("mcon_space")
VIA = _nm("via_size")
LI1_LICON_END = _nm("li1_licon_enclosure_end")
IMPLANT_ENCLOSURE = _nm("implant_enclosure")
NWELL_ENCLOSURE = _nm("nwell_enclosure")

# source and drain contacts sit one contact space from the gate
SOURCE_DRAIN = max(_nm("diff_extension"),
                   _nm("licon_diff_enclosure_end") + LICON + _nm("licon_gate_space"))

# the gate contact clears the diffusion, npc clears the gate, and the gate's li1
# clears the source and drain li1, whose ends may stand above the diffusion
GATE_RISE = _up(max(_nm("poly_licon_diff_space"),
                    _nm("npc_gate_space") + _nm("npc_licon_enclosure"),
                    2 * LI1_LICON_END - _nm("licon_diff_enclosure") + _nm("li1_space")))

# implants and wells of neighbouring fingers overlap, because their gaps would break
# the implant and n-well spacing rules
FINGER_SPACE = _nm("diff_space")
MERGE = _up((FINGER_SPACE + 2 * GRID) / 2)

# tap ring with li1 and met1 over its middle
TAP_WIDTH = _up(LICON + 2 * _nm("licon_tap_enclosure_end"))
TAP_METAL = _up(max(LICON + 2 * LI1_LICON_END, MCON + 2 * _nm("met1_mcon_enclosure_end")))


class Primitives:
    """sky130A fingers, gate contacts and tap rings drawn from the kit's rules."""

    dbu_um = DBU_UM
    layers = SKY130.layers
    # mcon and via cuts, the li1 pad under mcon, and the met1 and met2 tracks
    via1 = MCON
    via2 = VIA
    via_metal = MCON
    track = _up(max(VIA + 2 * _nm("via_metal_enclosure_end"), MCON + 2 * _nm("met1_mcon_enclosure_end")))
    pitch = 2 * _up((track + max(_nm("met1_space"), _nm("met2_space"))) / 2)
    finger_space = FINGER_SPACE
    tap_width = TAP_WIDTH
    tap_metal = TAP_METAL
    ring_has_metal2 = True

    def __init__(self, layout: db.Layout):
        self.layout = layout
        self.layout.dbu = DBU_UM
        self.layout.technology_name = "sky130A"
        self.index = {name: layout.layer(*spec) for name, spec in SKY130.layers.items()}
        self.index.update({generic: self.index[own] for generic, own in ROUTING.items()})
        self.fingers: dict[tuple, Finger] = {}

    def finger(self, polarity: str, width_nm: int, length_nm: int) -> Finger:
        key = (polarity, width_nm, length_nm)
        if key not in self.fingers:
            self.fingers[key] = self._draw_finger(*key)
        return self.fingers[key]

    def _insert(self, cell: db.Cell, layer: str, shape) -> None:
        cell.shapes(self.index[layer]).insert(shape)

    def _draw_finger(self, polarity: str, width_nm: int, length_nm: int) -> Finger:
        if width_nm % GRID or length_nm % GRID:
            raise ValueError(f"finger w={width_nm} nm, l={length_nm} nm is off the {GRID} nm grid")
        if width_nm < round(SKY130.min_width_um / DBU_UM) or length_nm < round(SKY130.min_length_um / DBU_UM):
            raise ValueError(f"finger w={width_nm} nm, l={length_nm} nm is below the kit minimum")
        cell = self.layout.create_cell(f"finger_{polarity}_w{width_nm}_l{length_nm}")
        activ = db.Box(0, 0, 2 * SOURCE_DRAIN + length_nm, width_nm)
        self._insert(cell, "diff", activ)

        # source and drain contact columns under li1
        enclosure = _nm("licon_diff_enclosure")
        count = max(1, (width_nm - 2 * enclosure - LICON) // (LICON + LICON_SPACE) + 1)
        span = count * LICON + (count - 1) * LICON_SPACE
        first = _down((width_nm - span) / 2)
        strips = []
        for left in (_nm("licon_diff_enclosure_end"), activ.right - _nm("licon_diff_enclosure_end") - LICON):
            for number in range(count):
                bottom = first + number * (LICON + LICON_SPACE)
                self._insert(cell, "licon", db.Box(left, bottom, left + LICON, bottom + LICON))
            strip = db.Box(left, first - LI1_LICON_END, left + LICON, first + span + LI1_LICON_END)
            self._insert(cell, "li1", strip)
            strips.append(strip)
        source, drain = strips

        # gate with its contact above the diffusion
        poly_left = SOURCE_DRAIN
        contact_left = _down(poly_left + (length_nm - LICON) / 2)
        contact = db.Box(contact_left, activ.top + GATE_RISE, contact_left + LICON, activ.top + GATE_RISE + LICON)
        pad = contact.enlarged(_nm("licon_poly_enclosure"), _nm("licon_poly_enclosure_end"))
        self._insert(cell, "poly", db.Box(poly_left, -_nm("poly_endcap"), poly_left + length_nm, pad.top))
        self._insert(cell, "poly", pad)
        self._insert(cell, "licon", contact)
        self._insert(cell, "npc", contact.enlarged(_nm("npc_licon_enclosure"), _nm("npc_licon_enclosure")))
        gate = contact.enlarged(0, LI1_LICON_END)
        self._insert(cell, "li1", gate)

        # implant and well, wide enough to merge with the next finger
        self._insert(cell, "nsdm" if polarity == "n" else "psdm",
                     activ.enlarged(max(MERGE, IMPLANT_ENCLOSURE), IMPLANT_ENCLOSURE))
        if polarity == "p":
            well_y = max(NWELL_ENCLOSURE, _up((_nm("nwell_width") - width_nm) / 2))
            self._insert(cell, "nwell", activ.enlarged(max(MERGE, NWELL_ENCLOSURE), well_y))
        return Finger(cell=cell, activ=activ, source=source, drain=drain, gate=gate)

    def ring_outline(self, inner: db.Box) -> db.Box:
        """Outer edge of the li1 of the tap ring drawn outside `inner`."""
        return ring_band(inner, TAP_WIDTH, TAP_METAL)[0]

    def ring(self, cell: db.Cell, inner: db.Box, polarity: str) -> None:
        """Closed tap ring with licon, li1, mcon and met1 outside `inner`."""
        outer = inner.enlarged(TAP_WIDTH, TAP_WIDTH)
        self._insert(cell, "tap", db.Region(outer) - db.Region(inner))
        _, metal = ring_band(inner, TAP_WIDTH, TAP_METAL)
        self._insert(cell, "li1", metal)
        self._insert(cell, "met1", metal)
        ring_cuts(cell.shapes(self.index["licon"]), inner, outer, LICON, LICON_SPACE)
        ring_cuts(cell.shapes(self.index["mcon"]), inner, outer, MCON, MCON_SPACE)
        implant = db.Region(outer.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE)) - db.Region(
            inner.enlarged(-IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE))
        if polarity == "n":
            self._insert(cell, "psdm", implant)
        else:
            self._insert(cell, "nsdm", implant)
            self._insert(cell, "nwell", outer.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE))
