import pytest

from dibso.cells import CELL_PLANS, cell_devices
from dibso.kits import kit_named
from dibso.netlist import cell_netlist
from dibso.units import read_sizing, sizing_from

SOURCE = "designs/comparator/sg13g2.json"


def instances(text, name):
    return [line.split() for line in text.splitlines()
            if line.startswith("X") and line.split()[0].rsplit("_", 1)[0] == f"X{name}"]


def parameters(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


def micron(value):
    assert value.endswith("u")
    return float(value[:-1])


@pytest.mark.parametrize("cell", CELL_PLANS)
def test_one_instance_per_finger(sizing, kit, cell):
    text = cell_netlist(cell, sizing, kit, SOURCE)
    for device in cell_devices(cell, sizing, kit):
        lines = instances(text, device.name)
        assert [tokens[0] for tokens in lines] == [f"X{device.name}_{finger}"
                                                   for finger in range(1, device.size.fingers + 1)]
        for tokens in lines:
            assert tokens[1:5] == [device.drain, device.gate, device.source, device.bulk]
            values = parameters(tokens)
            assert set(values) == {"w", "l", "ng"}
            assert micron(values["w"]) == pytest.approx(device.size.width_um)
            assert micron(values["l"]) == pytest.approx(device.size.length_um)
            assert values["ng"] == "1"


@pytest.mark.parametrize("cell", CELL_PLANS)
def test_no_multiplier(sizing, kit, cell):
    tokens = cell_netlist(cell, sizing, kit, SOURCE).split()
    assert not [token for token in tokens if token.lower().startswith("m=")]


@pytest.mark.parametrize("cell", CELL_PLANS)
def test_port_order_follows_plan(sizing, kit, cell):
    header = [line for line in cell_netlist(cell, sizing, kit, SOURCE).splitlines() if line.startswith(".subckt")]
    assert header == [f".subckt {cell} {' '.join(CELL_PLANS[cell].ports)}"]


@pytest.mark.parametrize("cell", CELL_PLANS)
def test_models_come_from_kit(sizing, kit, cell):
    text = cell_netlist(cell, sizing, kit, SOURCE)
    for device in cell_devices(cell, sizing, kit):
        model = kit.nmos_model if device.polarity == "n" else kit.pmos_model
        assert {tokens[5] for tokens in instances(text, device.name)} == {model}


@pytest.mark.parametrize("cell", CELL_PLANS)
def test_committed_netlist_is_current(each_kit, root, cell):
    kit, short_name, sizing_path = each_kit
    committed = root / "designs" / "comparator" / short_name / f"{cell}.spice"
    source = f"designs/comparator/{sizing_path.name}"
    assert cell_netlist(cell, read_sizing(sizing_path), kit, source) == committed.read_text()


# the sky130 model library scales w and l by 1e-6 itself
@pytest.mark.parametrize("cell", CELL_PLANS)
def test_sky130_sizes_are_plain_microns(root, cell):
    kit = kit_named("sky130")
    sizing = read_sizing(root / "designs" / "comparator" / "sky130.json")
    text = cell_netlist(cell, sizing, kit, "designs/comparator/sky130.json")
    for device in cell_devices(cell, sizing, kit):
        for tokens in instances(text, device.name):
            values = parameters(tokens)
            assert set(values) == {"w", "l", "nf"}
            assert float(values["w"]) == pytest.approx(device.size.width_um)
            assert float(values["l"]) == pytest.approx(device.size.length_um)
            assert values["nf"] == "1"


# 10.125 um lies on the 5 nm grid and passes the cell check
def test_wide_finger_keeps_its_width(table, kit):
    for device in ("MTAIL", "MTC"):
        table["cells"]["cmp_pair_n"][device]["width_um"] = 10.125
    text = cell_netlist("cmp_pair_n", sizing_from(table, "case.json"), kit, SOURCE)
    widths = {parameters(tokens)["w"] for tokens in instances(text, "MTAIL")}
    assert widths == {"10.125u"}
