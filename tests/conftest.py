import json
from pathlib import Path

import pytest

from dibso.cli import DEFAULT_SIZING
from dibso.kits import kit_named
from dibso.units import read_sizing

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def sizing_path():
    return ROOT / "designs" / "comparator" / "sg13g2.json"


@pytest.fixture(scope="session")
def kit():
    return kit_named("ihp-sg13g2")


@pytest.fixture
def sizing(sizing_path):
    return read_sizing(sizing_path)


@pytest.fixture
def table(sizing_path):
    return json.loads(sizing_path.read_text())


@pytest.fixture
def write_table(tmp_path):
    def write(value, name="sizing.json"):
        path = tmp_path / name
        path.write_text(json.dumps(value, indent=2))
        return path
    return write


@pytest.fixture(scope="session", params=sorted(DEFAULT_SIZING))
def each_kit(request):
    """A kit with its short name (as in build/ and designs/) and its committed sizing."""
    sizing_path = ROOT / DEFAULT_SIZING[request.param]
    return kit_named(request.param), sizing_path.stem, sizing_path
