from __future__ import annotations

import argparse
import fnmatch
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..char import corners, simulator
from ..curves import OutputCurves
from ..kits import KitError, kit_named
from ..model import DecisionStage, table_device
from ..tables import SHORT_NAMES
from ..units import DataError, read_sizing

ROOT = Path(__file__).resolve().parents[2]
# tolerance on r_eff - 1
TOLERANCE = 0.10
FIGURE = re.compile(r"^r_eff_(up|down)_(\d+(?:\.\d+)?)ua = (\S+)$")


class LatchError(Exception):
    """The bench did not run or printed no usable figure."""


@dataclass(frozen=True)
class Comparison:
    corner: str
    direction: str
    current_ua: float
    bench: float
    model: float

    @property
    def error(self) -> float:
        """Model less bench, as a fraction of the bench's r_eff - 1."""
        excess = self.bench - 1
        if excess <= 0:
            return 0.0 if self.model <= 1 else math.inf
        return (self.model - self.bench) / excess

    @property
    def met(self) -> bool:
        return abs(self.error) <= TOLERANCE


def read_figures(log: Path) -> dict[tuple[str, float], float]:
    """r_eff for each direction and total current from one run log of the latch bench."""
    try:
        lines = log.read_text().splitlines()
    except OSError as error:
        raise LatchError(f"{log}: no run log ({error.strerror})") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        if not line.startswith("r_eff_"):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise LatchError(f"{log}:{number}: unreadable figure {line.strip()!r}")
        try:
            value = float(match[3])
        except ValueError:
            raise LatchError(f"{log}:{number}: {match[3]!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise LatchError(f"{log}:{number}: {value} is not a current ratio")
        figures[(match[1], float(match[2]))] = value
    currents = {current for _, current in figures}
    if not currents:
        raise LatchError(f"{log}: no r_eff figure")
    for current in sorted(currents):
        for direction in ("up", "down"):
            if (direction, current) not in figures:
                raise LatchError(f"{log}: no r_eff_{direction} at {current:g} uA")
    return figures


def run_bench(config: Path, corner: str, out: Path, schematic: bool) -> Path:
    command = ["signoff", "sim", str(config), "latch", "--corner", corner, "--samples", "0", "--out", str(out)]
    if schematic:
        command.append("--schematic")
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise LatchError("signoff is not installed") from None
    if result.returncode != 0:
        last = (result.stdout + result.stderr).strip().splitlines()
        raise LatchError(f"signoff sim latch at {corner} failed: {last[-1] if last else 'no output'}")
    return out / "spec" / "latch" / corner / "run.log"


def compare(kit_name: str, sizing_path: Path, figures: dict[str, dict[tuple[str, float], float]],
            data: Path = ROOT / "data") -> list[Comparison]:
    kit = kit_named(kit_name)
    sizing = read_sizing(sizing_path)
    try:
        latch = sizing.cells["cmp_latch"].devices
    except KeyError:
        raise DataError(f"{sizing.source}: cells.cmp_latch is missing") from None
    curves = OutputCurves(kit.name, table_device(kit.nmos_model), data)
    comparisons = []
    for corner, points in figures.items():
        stage = DecisionStage(curves, corner, latch)
        for current in sorted({current for _, current in points}):
            # the drawn stage is symmetric, so one fold serves both directions
            model = stage.fold(current, sensitivity=False).effective_ratio
            for direction in ("up", "down"):
                comparisons.append(Comparison(corner, direction, current, points[(direction, current)], model))
    return comparisons


def worst(comparisons: list[Comparison]) -> Comparison:
    if not comparisons:
        raise LatchError("nothing to compare")
    return max(comparisons, key=lambda comparison: abs(comparison.error))


def pending_reason(key: str, pending: Path) -> str | None:
    """Reason of the first pending row whose key matches, or None."""
    try:
        lines = pending.read_text().splitlines()
    except OSError as error:
        raise LatchError(f"{pending}: cannot read the pending list ({error.strerror})") from None
    for line in lines:
        words = line.split(None, 1)
        if words and fnmatch.fnmatchcase(key, words[0]):
            return words[1].strip() if len(words) > 1 else ""
    return None


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dibso.checks.latch",
                                     description="hold the model's effective ratio to the latch-alone bench")
    parser.add_argument("--kit", required=True, help="ihp-sg13g2 or sky130")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic, not the extracted cell")
    parser.add_argument("--corner", action="append", help="corners to run, those of the locked limits by default")
    parser.add_argument("--out", type=Path, help="run folder, build/latch/KIT by default")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once (default 2)")
    arguments = parser.parse_args(argv)

    try:
        kit = kit_named(arguments.kit)
        short = SHORT_NAMES[kit.name]
        out = arguments.out or ROOT / "build" / "latch" / short
        config = ROOT / "signoff" / f"comparator_{short}.toml"
        names = [corner["name"] for corner in corners(simulator(kit.name))]
        for corner in arguments.corner or ():
            if corner not in names:
                raise LatchError(f"unknown corner {corner!r}; the corners are {', '.join(names)}")

        def bench(corner):
            return corner, read_figures(run_bench(config, corner, out / corner, arguments.schematic))

        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            figures = dict(pool.map(bench, arguments.corner or names))
        comparisons = compare(kit.name, ROOT / "designs" / "comparator" / f"{short}.json", figures)
        reason = pending_reason(f"dibso:latch:{short}", ROOT / "signoff" / "pending")
    except (KitError, DataError, LatchError) as error:
        print(f"FAIL {error}")
        print("latch FAIL")
        return 1

    for comparison in comparisons:
        verdict = "met" if comparison.met else "MISS"
        print(f"{comparison.corner} {comparison.direction} {comparison.current_ua:g} uA: bench r_eff "
              f"{comparison.bench:.4f}, model {comparison.model:.4f}, {100 * comparison.error:+.1f}% of r_eff - 1 "
              f"{verdict}")
    largest = worst(comparisons)
    print(f"largest difference {100 * largest.error:+.1f}% of r_eff - 1 at {largest.corner}, "
          f"{largest.current_ua:g} uA ({largest.direction})")
    if all(comparison.met for comparison in comparisons):
        print("latch PASS")
        return 0
    if reason is not None:
        print(f"pending dibso:latch:{short}: {reason}")
        print("latch OPEN")
        return 0
    print("latch FAIL")
    return 1


if __name__ == "__main__":
    sys.exit(main())
