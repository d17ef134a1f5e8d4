import json

import pytest

from dibso.units import DataError, read_sizing, sizing_to_json

DEVICE = "cells.cmp_latch.M10"


def test_committed_sizing_reads(sizing):
    assert sizing.kit == "ihp-sg13g2"
    assert set(sizing.cells) == {"cmp_pair_n", "cmp_pair_p", "cmp_latch", "cmp_bias", "cmp_mirror", "cmp_buffer"}
    assert sizing.cells["cmp_latch"].devices["M11"].width_um == 0.5
    assert sizing.cells["cmp_latch"].devices["M11"].fingers == 6


def test_missing_field_is_named(table, write_table):
    del table["cells"]["cmp_latch"]["M10"]["width_um"]
    path = write_table(table)
    with pytest.raises(DataError) as error:
        read_sizing(path)
    assert str(path) in str(error.value)
    assert f"{DEVICE}.width_um: missing field" in str(error.value)


def test_unknown_field_is_named(table, write_table):
    table["cells"]["cmp_latch"]["M10"]["height_um"] = 2.0
    path = write_table(table)
    with pytest.raises(DataError) as error:
        read_sizing(path)
    assert str(path) in str(error.value)
    assert f"{DEVICE}.height_um: unknown field" in str(error.value)


def test_missing_kit_is_named(table, write_table):
    del table["kit"]
    path = write_table(table)
    with pytest.raises(DataError, match="kit: missing field") as error:
        read_sizing(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("field, value", [
    ("width_um", "2.0"),
    ("width_um", 0),
    ("length_um", -2.0),
    ("length_um", float("nan")),
    ("fingers", 2.5),
    ("fingers", True),
    ("fingers", 0),
])
def test_garbled_value_is_named(table, write_table, field, value):
    table["cells"]["cmp_latch"]["M10"][field] = value
    path = write_table(table)
    with pytest.raises(DataError) as error:
        read_sizing(path)
    assert str(path) in str(error.value)
    assert f"{DEVICE}.{field}" in str(error.value)


def test_text_that_is_not_json_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text("kit = ihp-sg13g2\n")
    with pytest.raises(DataError, match="not JSON") as error:
        read_sizing(path)
    assert str(path) in str(error.value)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_bytes(b"\xff\xfe\x00\x01")
    with pytest.raises(DataError) as error:
        read_sizing(path)
    assert str(path) in str(error.value)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(DataError, match="cannot read sizing") as error:
        read_sizing(path)
    assert str(path) in str(error.value)


def test_top_level_list_fails(write_table):
    path = write_table([1, 2])
    with pytest.raises(DataError, match="expected a table") as error:
        read_sizing(path)
    assert str(path) in str(error.value)


def test_sizing_round_trips(sizing, sizing_path, tmp_path):
    text = sizing_to_json(sizing)
    assert json.loads(text) == json.loads(sizing_path.read_text())

    path = tmp_path / "again.json"
    path.write_text(text)
    assert read_sizing(path) == sizing


def test_each_committed_sizing_round_trips(each_kit, tmp_path):
    kit, _, sizing_path = each_kit
    sizing = read_sizing(sizing_path)
    assert sizing.kit == kit.name
    assert "first cut by hand calculation" in sizing.basis
    path = tmp_path / "again.json"
    path.write_text(sizing_to_json(sizing))
    assert read_sizing(path) == sizing
