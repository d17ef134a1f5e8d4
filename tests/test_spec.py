import tomllib
from pathlib import Path

import pytest

from dibso.spec import Bound, read_specification
from dibso.units import DataError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "supply_monitor.toml"


@pytest.mark.parametrize("short", ["sg13g2", "sky130"])
def test_limits_equal_the_locked_rows(short):
    locked = tomllib.loads((ROOT / "signoff" / f"comparator_{short}.limits.toml").read_text())
    rows = {row["name"]: Bound(row.get("min"), row.get("max")) for row in locked["spec"]
            if "min" in row or "max" in row}
    assert read_specification(SPEC).limits == rows


@pytest.mark.parametrize("name, inside, outside", [
    ("offset_sigma_0v4", 2.99, 3.01),
    ("offset_spread_0v6", -8.99, -9.01),
    ("offset_spread_0v8", 8.99, 9.01),
    ("hysteresis", 10.01, 9.99),
    ("hysteresis_samples_extremes", 29.99, 30.01),
    ("delay", 99.9, 100.1),
    ("supply_current", 24.99, 25.01),
    ("area", 2999.0, 3001.0),
    ("offset_sigma_stretch_0v8", 1.49, 1.51),
])
def test_a_case_just_past_each_limit_fails(name, inside, outside):
    bound = read_specification(SPEC).limits[name]
    assert bound.holds(inside)
    assert not bound.holds(outside)


def test_margin_takes_the_nearer_bound_in_either_order():
    window = Bound(10.0, 30.0)
    assert window.margin(12.0) == pytest.approx(0.1)
    assert window.margin(28.0) == pytest.approx(0.1)
    assert window.margin(13.0) < window.margin(20.0) > window.margin(27.0)
    assert not window.holds(12.0, margin=0.15)


def rewrite(tmp_path, old, new):
    text = SPEC.read_text()
    assert old in text
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("load_ff = 50.0\n", "", "conditions.load_ff: missing field"),
    ("load_ff = 50.0", "load_ff = \"fifty\"", "conditions.load_ff: expected a number"),
    ("hysteresis = { min = 10.0, max = 30.0 }", "hysteresis = { min = 30.0, max = 10.0 }", "limits.hysteresis: min"),
    ("delay = { max = 100.0 }", "delay = { maximum = 100.0 }", "limits.delay.maximum: unknown field"),
    ("samples = 40", "samples = 0", "conditions.samples"),
    ("evaluations = 4000", "evaluations = 4000\nseed = 1", "targets.seed: unknown field"),
    ("[conditions]", "[conditions", "not TOML"),
])
def test_garbled_specification_fails_with_the_field_named(tmp_path, old, new, message):
    path = rewrite(tmp_path, old, new)
    with pytest.raises(DataError, match="spec.toml") as error:
        read_specification(path)
    assert message in str(error.value)


def test_missing_specification_fails(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        read_specification(tmp_path / "none.toml")
