import os
from pathlib import Path

import pytest

from dibso.kits import KitError, kit_named, on_grid


def test_unknown_kit_lists_the_kits():
    with pytest.raises(KitError) as error:
        kit_named("nokit")
    assert "nokit" in str(error.value)
    assert "ihp-sg13g2" in str(error.value)
    assert "sky130" in str(error.value)


def test_known_kit_has_its_models(kit):
    assert kit.name == "ihp-sg13g2"
    assert (kit.nmos_model, kit.pmos_model) == ("sg13_lv_nmos", "sg13_lv_pmos")


@pytest.mark.parametrize("value, expected", [(0.15, True), (2.5, True), (0.1525, False), (0.151, False)])
def test_grid(kit, value, expected):
    assert on_grid(value, kit) is expected


SKY130 = kit_named("sky130")
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SKY130_MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "continuous"


def test_sky130_devices_and_minima():
    assert (SKY130.pdk, SKY130.supply_v) == ("sky130A", 1.8)
    assert (SKY130.nmos_model, SKY130.pmos_model) == ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
    assert (SKY130.min_width_um, SKY130.min_length_um, SKY130.grid_um) == (0.42, 0.15, 0.005)
    assert SKY130.finger_parameter == "nf"


# the suffix follows the scale that the kit's model library sets
def test_sky130_sizes_are_plain_microns():
    assert SKY130.size_suffix == ""
    assert ".option scale=1.0u" in (SKY130_MODELS / "models_global.spice").read_text()


def test_sky130_rules_are_microns_on_grid():
    assert SKY130.rules_um
    for name, value in SKY130.rules_um.items():
        assert 0 < value < 1, name
        assert on_grid(value, SKY130), name
