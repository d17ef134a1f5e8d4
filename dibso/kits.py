from __future__ import annotations

from dataclasses import dataclass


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

KITS = {kit.name: kit for kit in (SG13G2,)}


def kit_named(name: str) -> Kit:
    try:
        return KITS[name]
    except KeyError:
        raise KitError(f"unknown kit {name!r}; the kits are {', '.join(sorted(KITS))}") from None


def on_grid(value_um: float, kit: Kit) -> bool:
    steps = value_um / kit.grid_um
    return abs(steps - round(steps)) < 1e-6
