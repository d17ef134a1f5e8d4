from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..cells import CELL_PLANS, DRAWN_CELLS
from ..kits import SKY130, KitError, kit_named


class StructureError(Exception):
    """The layout or its schematic cannot be read or mapped."""


@dataclass(frozen=True)
class StructureLayers:
    diffusion: tuple[int, int]
    poly: tuple[int, int]
    p_implant: tuple[int, int]
    n_well: tuple[int, int]
    contact: tuple[int, int]
    # conductors and vias above the contact, bottom up, starting with the conductor the ring is judged on
    stack: tuple[tuple[int, int], ...]
    labels: tuple[tuple[tuple[int, int], int], ...]
    # taps on their own layer; None where taps are drawn on the diffusion layer
    tap: tuple[int, int] | None = None
    ring_conductor: str = "first metal"


LAYERS = {
    "ihp-sg13g2": StructureLayers(
        diffusion=(1, 0),
        poly=(5, 0),
        p_implant=(14, 0),
        n_well=(31, 0),
        contact=(6, 0),
        stack=((8, 0), (19, 0), (10, 0), (29, 0), (30, 0)),
        labels=(((8, 25), 0), ((10, 25), 2), ((30, 25), 4)),
    ),
    "sky130": StructureLayers(
        diffusion=SKY130.layers["diff"],
        poly=SKY130.layers["poly"],
        p_implant=SKY130.layers["psdm"],
        n_well=SKY130.layers["nwell"],
        contact=SKY130.layers["licon"],
        stack=tuple(SKY130.layers[name] for name in ("li1", "mcon", "met1", "via", "met2")),
        labels=((SKY130.layers["li1_label"], 0), (SKY130.layers["met1_label"], 2), (SKY130.layers["met2_label"], 4)),
        tap=SKY130.layers["tap"],
        ring_conductor="li1",
    ),
}

# the ring needs a contact within this distance of every point along it
RING_CONTACT_REACH_UM = 0.5


@dataclass(frozen=True)
class SchematicDevice:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    fingers: int


@dataclass(frozen=True)
class Schematic:
    cell: str
    ports: tuple[str, ...]
    devices: dict[str, SchematicDevice]


@dataclass(frozen=True)
class Finger:
    x_um: float
    y_um: float
    polarity: str
    gate: str | None
    source: str | None
    drain: str | None
    shorted: bool


@dataclass
class CellReport:
    cell: str
    lines: list[str]
    errors: list[str]


INSTANCE = re.compile(r"^X(?P<device>\w+?)_(?P<finger>\d+)\s+(?P<drain>\S+)\s+(?P<gate>\S+)\s+(?P<source>\S+)"
                      r"\s+(?P<bulk>\S+)\s+(?P<model>\S+)(\s+\w+=\S+)*\s*$", re.IGNORECASE)


def read_schematic(path: Path, models: dict[str, str]) -> Schematic:
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise StructureError(f"{path}: cannot read the schematic ({error})") from error
    cell, ports, devices, ended = None, (), {}, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and cell is None and len(words) >= 2:
            cell, ports = words[1], tuple(words[2:])
            continue
        if words[0].lower() == ".ends" and cell is not None:
            ended = True
            continue
        match = INSTANCE.match(line)
        if not match or cell is None or ended or match["model"] not in models:
            raise StructureError(f"{path}:{number}: line not understood: {line.strip()}")
        name = match["device"]
        known = devices.get(name)
        terminals = (match["drain"], match["gate"], match["source"])
        if known and (known.drain, known.gate, known.source) != terminals:
            raise StructureError(f"{path}:{number}: finger of {name} on other nets than its first finger")
        devices[name] = SchematicDevice(name, models[match["model"]], *terminals,
                                        fingers=(known.fingers if known else 0) + 1)
    if cell is None or not ended or not devices:
        raise StructureError(f"{path}: no complete subcircuit with devices")
    return Schematic(cell, ports, devices)


def read_layout(path: Path) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise StructureError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StructureError(f"{path}: cannot read the layout ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StructureError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


class Extraction:
    def __init__(self, layout: db.Layout, top: db.Cell, layers: StructureLayers):
        self.dbu = layout.dbu
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n = l2n

        def polygons(spec, name):
            return l2n.make_polygon_layer(layout.layer(*spec), name)

        diffusion = polygons(layers.diffusion, "diffusion")
        tap = polygons(layers.tap, "tap") if layers.tap else diffusion
        poly = polygons(layers.poly, "poly")
        implant = polygons(layers.p_implant, "p_implant")
        well = polygons(layers.n_well, "n_well")
        contact = polygons(layers.contact, "contact")
        stack = [polygons(spec, f"stack{number}") for number, spec in enumerate(layers.stack)]

        # device and tap regions
        gate = diffusion & poly
        open_diffusion = diffusion - poly
        self.regions = {
            "n_gate": gate - well - implant,
            "p_gate": gate & well & implant,
            "n_diffusion": open_diffusion - well - implant,
            "p_diffusion": open_diffusion & well & implant,
            "p_tap": (tap & implant) - well - poly,
            "n_tap": (tap & well) - implant - poly,
        }
        for name, region in self.regions.items():
            l2n.register(region, name)
        for polarity in ("n", "p"):
            extractor = db.DeviceExtractorMOS3Transistor(polarity.upper() + "MOS")
            l2n.extract_devices(extractor, {"SD": self.regions[f"{polarity}_diffusion"],
                                            "G": self.regions[f"{polarity}_gate"], "tG": poly})

        # connectivity from diffusion to the top metal
        conductors = [poly, contact, *stack, self.regions["n_diffusion"], self.regions["p_diffusion"],
                      self.regions["p_tap"], self.regions["n_tap"]]
        for layer in conductors:
            l2n.connect(layer)
        for layer in (poly, self.regions["n_diffusion"], self.regions["p_diffusion"],
                      self.regions["p_tap"], self.regions["n_tap"]):
            l2n.connect(layer, contact)
        l2n.connect(contact, stack[0])
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        for spec, level in layers.labels:
            text = l2n.make_text_layer(layout.layer(*spec), f"labels{spec[0]}_{spec[1]}")
            l2n.connect(stack[level], text)
        l2n.extract_netlist()

        # flat copies for the ring geometry
        def flat(spec):
            return db.Region(top.begin_shapes_rec(layout.layer(*spec)))

        flat_tap = flat(layers.tap or layers.diffusion)
        flat_implant, flat_well, flat_poly = flat(layers.p_implant), flat(layers.n_well), flat(layers.poly)
        self.flat = {
            "contact": flat(layers.contact),
            "first_metal": flat(layers.stack[0]),
            "p_tap": (flat_tap & flat_implant) - flat_well - flat_poly,
            "n_tap": (flat_tap & flat_well) - flat_implant - flat_poly,
        }
        self.first_metal = stack[0]
        self.circuit = l2n.netlist().circuit_by_name(top.name)
        if self.circuit is None:
            raise StructureError(f"{top.name}: extraction gave no circuit")

    def fingers(self) -> list[Finger]:
        result = []
        for device in self.circuit.each_device():
            polarity = device.device_class().name[0].lower()
            nets = [device.net_for_terminal(terminal) for terminal in ("G", "S", "D")]
            names = [net.name if net is not None and net.name else None for net in nets]
            shorted = None not in nets and len({net.cluster_id for net in nets}) == 1
            centre = device.trans.disp
            result.append(Finger(centre.x, centre.y, polarity, *names, shorted))
        return result

    def net_name_at(self, point: db.Point) -> str | None:
        net = self.l2n.probe_net(self.first_metal, db.DPoint(point.x * self.dbu, point.y * self.dbu))
        return net.name if net is not None and net.name else None


def _same(found: str | None, wanted: str, ports: tuple[str, ...]) -> bool:
    # an unlabelled layout net can only be an internal net of the schematic
    return found == wanted if found is not None else wanted not in ports


def _terminals_match(finger: Finger, device: SchematicDevice, ports: tuple[str, ...]) -> bool:
    if finger.polarity != device.polarity or not _same(finger.gate, device.gate, ports):
        return False
    return any(_same(finger.source, source, ports) and _same(finger.drain, drain, ports)
               for source, drain in ((device.source, device.drain), (device.drain, device.source)))


def check_cell(gds: Path, schematic_path: Path, kit_name: str) -> CellReport:
    kit = kit_named(kit_name)
    layers = LAYERS[kit.name]
    schematic = read_schematic(schematic_path, {kit.nmos_model: "n", kit.pmos_model: "p"})
    cell = schematic.cell
    if cell not in DRAWN_CELLS:
        raise StructureError(f"{schematic_path}: {cell} is not a drawn cell")
    plan = CELL_PLANS[cell]
    layout, top = read_layout(gds)
    if top.name != cell:
        raise StructureError(f"{gds}: top cell is {top.name}, the schematic is {cell}")
    extraction = Extraction(layout, top, layers)
    fingers = extraction.fingers()
    report = CellReport(cell, [], [])
    if not fingers:
        raise StructureError(f"{gds}: no transistor found in {cell}")

    # map every finger to a schematic device or a dummy
    named: dict[str, list[Finger]] = {name: [] for name in schematic.devices}
    dummies = []
    for finger in fingers:
        if finger.shorted:
            if finger.gate == plan.rail:
                dummies.append(finger)
            else:
                report.errors.append(f"{cell}: dummy at ({finger.x_um:.3f}, {finger.y_um:.3f}) um is tied to "
                                     f"net {finger.gate or 'unnamed'}, not to {plan.rail}")
            continue
        candidates = [device.name for device in schematic.devices.values()
                      if _terminals_match(finger, device, schematic.ports)]
        if len(candidates) != 1:
            raise StructureError(
                f"{cell}: finger at ({finger.x_um:.3f}, {finger.y_um:.3f}) um with gate {finger.gate or 'unlabelled'}, "
                f"source {finger.source or 'unlabelled'} and drain {finger.drain or 'unlabelled'} "
                f"cannot be mapped to one device "
                f"(candidates: {', '.join(candidates) or 'none'})")
        named[candidates[0]].append(finger)
    for name, device in schematic.devices.items():
        if len(named[name]) != device.fingers:
            report.errors.append(f"{cell}: {name} has {len(named[name])} fingers in the layout "
                                 f"and {device.fingers} in the schematic")

    # centroids of the matched pairs
    grid = kit.grid_um
    for first, second in plan.pairs:
        if not named.get(first) or not named.get(second):
            report.errors.append(f"{cell} {first}/{second}: pair not found in the layout")
            continue
        (x1, y1), (x2, y2) = _centroid(named[first]), _centroid(named[second])
        dx, dy = round(x1 - x2, 6) + 0.0, round(y1 - y2, 6) + 0.0
        line = f"{cell} {first}/{second}: centroid offset x {dx:+.3f} um, y {dy:+.3f} um"
        report.lines.append(line)
        if abs(dx) > grid + 1e-9 or abs(dy) > grid + 1e-9:
            report.errors.append(f"{line}, more than one grid step ({grid} um)")

    # dummies at both ends of every row
    for number, row in enumerate(_rows(fingers, grid), 1):
        for end, finger in (("left", row[0]), ("right", row[-1])):
            if finger not in dummies:
                owner = next((name for name, owned in named.items() if finger in owned), "an untied dummy")
                report.errors.append(f"{cell}: row {number} (y {finger.y_um:.3f} um) ends {end} in {owner}, "
                                     f"not in a dummy tied to {plan.rail}")

    report.errors.extend(_ring_errors(extraction, fingers, plan, layers.ring_conductor))
    return report


def _centroid(fingers: list[Finger]) -> tuple[float, float]:
    return (sum(finger.x_um for finger in fingers) / len(fingers),
            sum(finger.y_um for finger in fingers) / len(fingers))


def _rows(fingers: list[Finger], grid: float) -> list[list[Finger]]:
    rows: list[list[Finger]] = []
    for finger in sorted(fingers, key=lambda finger: (finger.y_um, finger.x_um)):
        if rows and abs(rows[-1][0].y_um - finger.y_um) <= grid + 1e-9:
            rows[-1].append(finger)
        else:
            rows.append([finger])
    return [sorted(row, key=lambda finger: finger.x_um) for row in rows]


def _ring_errors(extraction: Extraction, fingers: list[Finger], plan, conductor: str) -> list[str]:
    dbu = extraction.dbu
    ring = extraction.flat["p_tap" if plan.polarity == "n" else "n_tap"] & extraction.flat["first_metal"]
    ring.merge()
    kind = "p-tap" if plan.polarity == "n" else "n-tap"
    points = [db.Point(round(finger.x_um / dbu), round(finger.y_um / dbu)) for finger in fingers]
    enclosing = None
    for polygon in ring.each():
        for hole in range(polygon.holes()):
            inside = db.Polygon(list(polygon.each_point_hole(hole)))
            if all(inside.inside(point) for point in points):
                enclosing = polygon
    if enclosing is None:
        return [f"{plan.name}: no closed ring of {kind} with {conductor} surrounds the devices"]

    errors = []
    body = db.Region(enclosing)
    contacts = extraction.flat["contact"] & body
    reach = round(RING_CONTACT_REACH_UM / dbu)
    uncovered = body - contacts.sized(reach)
    if contacts.is_empty() or not uncovered.is_empty():
        errors.append(f"{plan.name}: the {kind} ring has no contact within {RING_CONTACT_REACH_UM} um "
                      f"over {uncovered.area() * dbu * dbu:.2f} um2 of it")
    else:
        net = extraction.net_name_at(next(contacts.each()).bbox().center())
        if net != plan.rail:
            errors.append(f"{plan.name}: the {kind} ring is on net {net or 'unnamed'}, not on {plan.rail}")
    return errors


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dibso.checks.structure")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--netlists", required=True, type=Path, help="folder of CELL.spice")
    parser.add_argument("layouts", nargs="+", type=Path, help="CELL.gds files")
    arguments = parser.parse_args(argv)

    try:
        kit = kit_named(arguments.kit)
        if kit.name not in LAYERS:
            raise StructureError(f"no structure layers for kit {kit.name}")
    except (StructureError, KitError) as error:
        print(f"FAIL {error}")
        print("structure FAIL")
        return 1

    failed = False
    for gds in arguments.layouts:
        try:
            report = check_cell(gds, arguments.netlists / (gds.stem + ".spice"), kit.name)
        except StructureError as error:
            print(f"FAIL {error}")
            failed = True
            continue
        for line in report.lines:
            print(line)
        for error in report.errors:
            print(f"FAIL {error}")
        failed |= bool(report.errors)
    print("structure FAIL" if failed else "structure PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
