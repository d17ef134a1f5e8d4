import pytest

from dibso.kits import KitError, kit_named, on_grid


def test_unknown_kit_lists_the_kits():
    with pytest.raises(KitError) as error:
        kit_named("nokit")
    assert "nokit" in str(error.value)
    assert "ihp-sg13g2" in str(error.value)


def test_known_kit_has_its_models(kit):
    assert kit.name == "ihp-sg13g2"
    assert (kit.nmos_model, kit.pmos_model) == ("sg13_lv_nmos", "sg13_lv_pmos")


@pytest.mark.parametrize("value, expected", [(0.15, True), (2.5, True), (0.1525, False), (0.151, False)])
def test_grid(kit, value, expected):
    assert on_grid(value, kit) is expected
