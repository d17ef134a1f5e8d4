import pytest

from dibso.cells import CELL_PLANS
from dibso.layout.compact import (TRACK_GAP, CompactDevice, Segment, _assign_tracks, activ_width, compact_device,
                                  compact_plan)
from dibso.units import read_sizing


@pytest.fixture(scope="module")
def bias(root):
    plan = CELL_PLANS["cmp_bias"]
    sizes = read_sizing(root / "designs" / "comparator" / "sg13g2.json").cells["cmp_bias"].devices
    devices = [compact_device(terminals, sizes[terminals.name]) for terminals in plan.terminals]
    return devices, compact_plan(devices, plan.ports)


def test_rows_no_wider_than_the_widest_finger(bias):
    devices, drawn = bias
    widest = max(activ_width(device.width_nm, device.length_nm) for device in devices)
    assert all(row.width <= widest for row in drawn.rows)


def test_mirror_devices_side_by_side(bias):
    _, drawn = bias
    names = [[device.name for device, _ in row.fingers] for row in drawn.rows]
    mirror = ["MP1", "MP2", "MP3", "MP3", "MP3", "MP4", "MP5"]
    assert any(row[start:start + len(mirror)] == mirror for row in names for start in range(len(row)))


def test_every_finger_placed_once(bias):
    devices, drawn = bias
    assert len(drawn.fingers) == sum(device.fingers for device in devices)


def test_nets_on_one_track_stay_apart(bias):
    _, drawn = bias
    for row in drawn.rows:
        for band in (row.channel, row.gates):
            for track in {segment.track for segment in band}:
                spans = sorted((segment.left, segment.right) for segment in band if segment.track == track)
                assert all(later[0] - earlier[1] >= TRACK_GAP for earlier, later in zip(spans, spans[1:]))


def test_ports_end_on_pins(bias):
    _, drawn = bias
    assert sorted(net for net, _ in drawn.pins) == sorted(CELL_PLANS["cmp_bias"].ports)


# two segments share a track from TRACK_GAP apart, in whichever order they come
@pytest.mark.parametrize("gap, tracks", [(TRACK_GAP, 1), (TRACK_GAP - 5, 2)], ids=["at-gap", "just-under"])
@pytest.mark.parametrize("order", ["left-first", "right-first"])
def test_left_edge_tracks(gap, tracks, order):
    segments = [Segment("A", "channel", 0, 1000), Segment("B", "channel", 1000 + gap, 3000)]
    if order == "right-first":
        segments.reverse()
    _assign_tracks(segments)
    assert 1 + max(segment.track for segment in segments) == tracks
    assert next(segment for segment in segments if segment.net == "A").track == 0


def test_port_without_device_fails(bias):
    devices, _ = bias
    with pytest.raises(ValueError, match="ports VXX reach no device"):
        compact_plan(devices, (*CELL_PLANS["cmp_bias"].ports, "VXX"))


def test_more_columns_than_fit_fail():
    devices = [CompactDevice(f"M{number}", "n", f"D{number}", f"G{number}", "VSS", 1000, 1000, 1)
               for number in range(6)]
    with pytest.raises(ValueError, match="columns do not fit"):
        compact_plan(devices, tuple(f"D{number}" for number in range(6)) + ("VSS",))
