from __future__ import annotations

from dataclasses import dataclass, field
from types import MappingProxyType
from typing import Mapping


class KitError(ValueError):
    """The kit name is not one of the kits described here."""


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    supply_v: float
    nmos_model: str
    pmos_model: str
    grid_um: float
    min_width_um: float
    min_length_um: float
    finger_parameter: str
    # unit suffix of w and l in netlists; empty where the kit's models scale by 1e-6 themselves
    size_suffix: str = "u"
    layers: Mapping[str, tuple[int, int]] = field(default_factory=dict)
    rules_um: Mapping[str, float] = field(default_factory=dict)


SG13G2 = Kit(
    name="ihp-sg13g2",
    pdk="ihp-sg13g2",
    supply_v=1.2,
    nmos_model="sg13_lv_nmos",
    pmos_model="sg13_lv_pmos",
    grid_um=0.005,
    min_width_um=0.15,
    min_length_um=0.13,
    finger_parameter="ng",
)

SKY130 = Kit(
    name="sky130",
    pdk="sky130A",
    supply_v=1.8,
    nmos_model="sky130_fd_pr__nfet_01v8",
    pmos_model="sky130_fd_pr__pfet_01v8",
    grid_um=0.005,
    min_width_um=0.42,
    min_length_um=0.15,
    finger_parameter="nf",
    size_suffix="",
    # layers and periphery rules of the project's own primitives
    layers=MappingProxyType({
        "nwell": (64, 20),
        "diff": (65, 20),
        "tap": (65, 44),
        "poly": (66, 20),
        "licon": (66, 44),
        "npc": (95, 20),
        "nsdm": (93, 44),
        "psdm": (94, 20),
        "li1": (67, 20),
        "li1_label": (67, 5),
        "mcon": (67, 44),
        "met1": (68, 20),
        "met1_label": (68, 5),
        "via": (68, 44),
        "met2": (69, 20),
        "met2_pin": (69, 16),
        "met2_label": (69, 5),
    }),
    rules_um=MappingProxyType({
        "diff_space": 0.27,
        "diff_extension": 0.25,
        "poly_endcap": 0.13,
        "licon_size": 0.17,
        "licon_space": 0.17,
        "licon_diff_enclosure": 0.04,
        "licon_diff_enclosure_end": 0.06,
        "licon_tap_enclosure_end": 0.12,
        "licon_gate_space": 0.055,
        "licon_poly_enclosure": 0.05,
        "licon_poly_enclosure_end": 0.08,
        "poly_licon_diff_space": 0.19,
        "npc_licon_enclosure": 0.1,
        "npc_gate_space": 0.09,
        "li1_space": 0.17,
        "li1_licon_enclosure_end": 0.08,
        "mcon_size": 0.17,
        "mcon_space": 0.19,
        "met1_mcon_enclosure_end": 0.06,
        "met1_space": 0.14,
        "via_size": 0.15,
        "via_metal_enclosure_end": 0.085,
        "met2_space": 0.14,
        "implant_enclosure": 0.125,
        "nwell_enclosure": 0.18,
        "nwell_width": 0.84,
    }),
)

KITS = {kit.name: kit for kit in (SG13G2, SKY130)}


def kit_named(name: str) -> Kit:
    try:
        return KITS[name]
    except KeyError:
        raise KitError(f"unknown kit {name!r}; the kits are {', '.join(sorted(KITS))}") from None


def on_grid(value_um: float, kit: Kit) -> bool:
    steps = value_um / kit.grid_um
    return abs(steps - round(steps)) < 1e-6
