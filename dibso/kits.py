from __future__ import annotations

from dataclasses import dataclass, field
from types import MappingProxyType
from typing import Mapping


class KitError(ValueError):
    """The kit name is not one of the kits described here."""


@dataclass(frozen=True)
class PolyResistor:
    model: str
    sheet_ohm: float
    sheet_low_ohm: float
    sheet_high_ohm: float
    # body temperature coefficients of the kit's model, about tnom_c
    tc1_per_k: float = 0.0
    tc2_per_k2: float = 0.0
    tnom_c: float = 27.0
    # widths of the kit's fixed-width variants (model_0p35 and so on)
    widths_um: tuple[float, ...] = ()
    min_width_um: float | None = None
    # the model's third terminal, tied to the substrate
    body: bool = True
    # drawn to electrical size of the body, below narrow_width_um the width shrinks by narrow_slope per um
    length_offset_um: float = 0.0
    width_offset_um: float = 0.0
    narrow_width_um: float = 0.0
    narrow_slope: float = 0.0
    # contact heads of one segment, in ohm um over the width plus head_width_offset_um
    head_ohm_um: float = 0.0
    head_width_offset_um: float = 0.0

    def segment_ohm(self, width_um: float, length_um: float, sheet_ohm: float) -> float:
        width = width_um + self.width_offset_um - self.narrow_slope * max(self.narrow_width_um - width_um, 0.0)
        head = self.head_ohm_um / (width + self.head_width_offset_um) if self.head_ohm_um else 0.0
        return sheet_ohm * (length_um + self.length_offset_um) / width + head

    def temperature_factor(self, temp_c: float) -> float:
        step = temp_c - self.tnom_c
        return 1.0 + self.tc1_per_k * step + self.tc2_per_k2 * step * step


def reference_spread(resistor: PolyResistor, cold_c: float = -40.0, hot_c: float = 125.0) -> float:
    """Ratio of n U_T ln K / R at fast and hot to slow and cold, high resistance cold and low hot."""
    kelvin = 273.15
    cold = resistor.sheet_high_ohm * resistor.temperature_factor(cold_c)
    hot = resistor.sheet_low_ohm * resistor.temperature_factor(hot_c)
    return (hot_c + kelvin) / (cold_c + kelvin) * cold / hot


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
    resistors: tuple[PolyResistor, ...] = ()
    bias_resistor_model: str = ""
    layers: Mapping[str, tuple[int, int]] = field(default_factory=dict)
    rules_um: Mapping[str, float] = field(default_factory=dict)

    @property
    def bias_resistor(self) -> PolyResistor | None:
        return next((resistor for resistor in self.resistors if resistor.model == self.bias_resistor_model), None)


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
    # sheet resistance at res_typ, res_bcs and res_wcs
    resistors=(
        PolyResistor("rsil", 7.0, 6.02, 7.98, tc1_per_k=3100e-6, tc2_per_k2=0.3e-6, min_width_um=0.5),
        PolyResistor("rppd", 260.0, 234.0, 286.0, tc1_per_k=170e-6, tc2_per_k2=0.4e-6, min_width_um=0.5,
                     width_offset_um=0.006, head_ohm_um=70.0),
        PolyResistor("rhigh", 1360.0, 1020.0, 1700.0, tc1_per_k=-2300e-6, tc2_per_k2=2.1e-6, min_width_um=0.5),
    ),
    bias_resistor_model="rppd",
)

FIXED_RESISTOR_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)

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
    # sheet resistance at the nominal, low and high resistor corners
    resistors=(
        PolyResistor("sky130_fd_pr__res_generic_po", 48.2, 42.1, 55.6, tc1_per_k=891.6e-6, tc2_per_k2=0.8443e-6,
                     body=False),
        PolyResistor("sky130_fd_pr__res_high_po", 325.0, 277.0, 370.0, tc1_per_k=514e-6, tc2_per_k2=1.22e-6,
                     tnom_c=30.0, widths_um=FIXED_RESISTOR_WIDTHS_UM, length_offset_um=0.247,
                     width_offset_um=-0.001, narrow_width_um=0.69, narrow_slope=0.0672, head_ohm_um=345.8,
                     head_width_offset_um=0.1558),
        # the body coefficient of res_xhigh_po falls with the sheet resistance, here at 2000 ohm
        PolyResistor("sky130_fd_pr__res_xhigh_po", 2000.0, 1700.0, 2300.0, tc1_per_k=-2470e-6, tc2_per_k2=2.7e-6,
                     tnom_c=25.0, widths_um=FIXED_RESISTOR_WIDTHS_UM),
    ),
    bias_resistor_model="sky130_fd_pr__res_high_po",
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
