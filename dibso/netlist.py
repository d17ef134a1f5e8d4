from __future__ import annotations

from .cells import cell_devices, cell_instances, cell_plan
from .kits import Kit
from .units import Device, Sizing


def _micron(value: float, kit: Kit) -> str:
    return f"{value:.4f}".rstrip("0").rstrip(".") + kit.size_suffix


def finger_lines(device: Device, kit: Kit) -> list[str]:
    model = kit.nmos_model if device.polarity == "n" else kit.pmos_model
    size = device.size
    return [
        f"X{device.name}_{finger} {device.drain} {device.gate} {device.source} {device.bulk} {model} "
        f"w={_micron(size.width_um, kit)} l={_micron(size.length_um, kit)} {kit.finger_parameter}=1"
        for finger in range(1, size.fingers + 1)
    ]


def cell_netlist(name: str, sizing: Sizing, kit: Kit, source: str) -> str:
    plan = cell_plan(name)
    lines = [f"* {name} on {kit.name}, written by dibso build from {source}",
             f".subckt {name} {' '.join(plan.ports)}"]
    for instance in cell_instances(name):
        lines.append(f"{instance.name} {' '.join(instance.nets)} {instance.cell}")
    for device in cell_devices(name, sizing, kit):
        lines.extend(finger_lines(device, kit))
    lines.append(".ends")
    return "\n".join(lines) + "\n"
