import pytest

db = pytest.importorskip("klayout.db")

from dibso.layout.blocks import (BLOCK_GAP, ROW_WIDTH, Block, _spans, arranged_rows,  # noqa: E402
                                 place_and_route, read_pins, section_rows)
from dibso.layout.rows import Finger  # noqa: E402

LAYERS = {"metal3": (30, 0), "metal3_pin": (30, 2), "metal3_label": (30, 25), "via3": (49, 0),
          "metal4": (50, 0), "metal4_pin": (50, 2), "metal4_label": (50, 25)}


class FakePrimitives:
    pitch = 600
    track = 300
    via3 = 190
    finger_space = 250

    def __init__(self, layout):
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def finger(self, polarity, width_nm, length_nm):
        box = db.Box(0, 0, length_nm + 600, width_nm)
        return Finger(cell=None, activ=box, source=box, drain=box, gate=box)


def block(layout, index, name, width, pins):
    """A bare block of this width with third-metal pins at the given x along its top."""
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, width, 10000))
    for net, x in pins:
        cell.shapes(index["metal3_pin"]).insert(db.Box(x - 150, 9400, x + 150, 10000))
        cell.shapes(index["metal3_label"]).insert(db.Text(net, db.Trans(x, 9700)))
    return cell


@pytest.fixture
def layout():
    return db.Layout()


@pytest.fixture
def primitives(layout):
    return FakePrimitives(layout)


def test_pins_read_with_their_labels(layout, primitives):
    cell = block(layout, primitives.index, "a", 5000, [("A", 1000), ("B", 2000)])
    pins = read_pins(cell, primitives.index)
    assert sorted(pin.net for pin in pins) == ["A", "B"]


def test_pins_renamed_through_the_instance(layout, primitives):
    cell = block(layout, primitives.index, "a", 5000, [("A", 1000)])
    assert [pin.net for pin in read_pins(cell, primitives.index, {"A": "NET"})] == ["NET"]


def test_label_off_every_pin_fails(layout, primitives):
    cell = block(layout, primitives.index, "a", 5000, [("A", 1000)])
    cell.shapes(primitives.index["metal3_label"]).insert(db.Text("B", db.Trans(3000, 9700)))
    with pytest.raises(RuntimeError, match="label B lies on 0 pins"):
        read_pins(cell, primitives.index)


def test_label_of_no_port_fails(layout, primitives):
    cell = block(layout, primitives.index, "a", 5000, [("A", 1000)])
    with pytest.raises(RuntimeError, match="pin A is not a port"):
        read_pins(cell, primitives.index, {"B": "NET"})


def test_shorter_tracks_win_either_way(layout, primitives):
    index = primitives.index
    near = Block(block(layout, index, "near", 4000, [("S", 3500)]), ())
    far = Block(block(layout, index, "far", 4000, [("S", 500)]), ())
    near = Block(near.cell, read_pins(near.cell, index))
    far = Block(far.cell, read_pins(far.cell, index))
    # the pins face each other when near comes first in its row
    assert _spans([near, far], []) == 4000 + BLOCK_GAP - 3000
    assert _spans([far, near], []) == 4000 + BLOCK_GAP + 3000


def test_arrangement_puts_joined_blocks_over_each_other(layout, primitives):
    index = primitives.index
    cells = [block(layout, index, f"b{number}", 10000, [(net, 5000)])
             for number, net in enumerate(["X", "Y", "X", "Y"])]
    blocks = [Block(cell, read_pins(cell, index)) for cell in cells]
    lower, upper = arranged_rows(blocks, (), 600)
    assert len(lower) == len(upper) == 2
    # each net's two pins stand one above the other, so no signal track runs along the channel
    assert _spans(lower, upper) == 0


def test_route_joins_every_pin_to_one_track(layout, primitives):
    index = primitives.index
    left = block(layout, index, "left", 4000, [("A", 1000), ("VSS", 2000)])
    right = block(layout, index, "right", 4000, [("A", 3000), ("VSS", 1000)])
    top = layout.create_cell("top")
    place_and_route(primitives, top, [Block(left, read_pins(left, index)), Block(right, read_pins(right, index))],
                    [], ("VSS",), "edge")
    vias = list(top.shapes(index["via3"]).each())
    assert len(vias) == 4
    tracks = db.Region(top.shapes(index["metal4"]))
    assert tracks.merged().count() == 2
    labels = [shape.text.string for shape in top.shapes(index["metal3_label"]).each()]
    assert labels == ["VSS"]


def test_lone_inner_net_fails(layout, primitives):
    index = primitives.index
    cell = block(layout, index, "a", 4000, [("A", 1000), ("VSS", 2000)])
    top = layout.create_cell("top")
    with pytest.raises(RuntimeError, match="net A has one pin and is not a port"):
        place_and_route(primitives, top, [Block(cell, read_pins(cell, index))], [], ("VSS",), "edge")


def test_port_without_pin_fails(layout, primitives):
    index = primitives.index
    cell = block(layout, index, "a", 4000, [("VSS", 2000)])
    top = layout.create_cell("top")
    with pytest.raises(RuntimeError, match="port OUT has no pin"):
        place_and_route(primitives, top, [Block(cell, read_pins(cell, index))], [], ("VSS", "OUT"), "track")


def test_edge_pins_refuse_two_rows(layout, primitives):
    index = primitives.index
    cell = block(layout, index, "a", 4000, [("VSS", 2000)])
    other = block(layout, index, "b", 4000, [("VSS", 2000)])
    with pytest.raises(ValueError, match="single row"):
        place_and_route(primitives, layout.create_cell("top"), [Block(cell, read_pins(cell, index))],
                        [Block(other, read_pins(other, index))], ("VSS",), "edge")


class Device:
    def __init__(self, name, width_um, length_um, fingers):
        from dibso.units import DeviceSize
        self.name, self.drain, self.gate, self.source = name, "D", "G", "S"
        self.size = DeviceSize(width_um, length_um, fingers)


def test_rows_hold_one_length(layout, primitives):
    rows = section_rows(primitives, "n", [Device("MA", 1.0, 1.0, 2), Device("MB", 1.0, 2.0, 1),
                                           Device("MC", 1.0, 1.0, 1)])
    assert [[slot.device for slot in row] for row in rows] == [["MA", "MA", "MC"], ["MB"]]


def test_row_cut_just_past_its_width(layout, primitives):
    # each finger steps 1 um + 0.6 um + 0.25 um, so a row of 12 um holds six and the seventh starts a new one
    step = 1000 + 600 + primitives.finger_space
    fits = ROW_WIDTH // step
    rows = section_rows(primitives, "n", [Device("MA", 1.0, 1.0, fits + 1)])
    assert [len(row) for row in rows] == [fits, 1]
    rows = section_rows(primitives, "n", [Device("MA", 1.0, 1.0, fits)])
    assert [len(row) for row in rows] == [fits]


def test_finger_wider_than_a_row_stands_alone(layout, primitives):
    rows = section_rows(primitives, "p", [Device("MS", 0.15, 20.0, 2)])
    assert [len(row) for row in rows] == [1, 1]



@pytest.mark.parametrize("apart", [0, 595])
def test_columns_of_two_rows_that_meet_fail(layout, primitives, apart):
    index = primitives.index
    # B's track lies above A's, so B's column from below passes A's column from above
    lower = block(layout, index, "lower", 4000, [("B", 1000), ("A", 3000)])
    upper = block(layout, index, "upper", 4000, [("A", 1000 + apart), ("B", 3500)])
    top = layout.create_cell("top")
    with pytest.raises(RuntimeError, match="the columns of B and A meet at x = 1.000 um"):
        place_and_route(primitives, top, [Block(lower, read_pins(lower, index))],
                        [Block(upper, read_pins(upper, index))], ("A", "B"), "track")


def test_columns_a_pitch_apart_pass(layout, primitives):
    index = primitives.index
    lower = block(layout, index, "lower", 4000, [("B", 1000), ("A", 3000)])
    upper = block(layout, index, "upper", 4000, [("A", 1000 + primitives.pitch), ("B", 3500)])
    top = layout.create_cell("top")
    place_and_route(primitives, top, [Block(lower, read_pins(lower, index))],
                    [Block(upper, read_pins(upper, index))], ("A", "B"), "track")
    assert len(list(top.shapes(index["via3"]).each())) == 4


def test_arrangement_avoids_columns_that_meet(layout, primitives):
    index = primitives.index
    # with A's track below B's, B may not rise where A falls
    first = block(layout, index, "first", 4000, [("B", 1000)])
    second = block(layout, index, "second", 4000, [("A", 1000), ("B", 3000)])
    blocks = [Block(first, read_pins(first, index)), Block(second, read_pins(second, index))]
    lower, upper = arranged_rows(blocks, ("A", "B"), primitives.pitch)
    assert [block.cell.name for block in lower] == ["second"]
    top = layout.create_cell("top")
    place_and_route(primitives, top, lower, upper, ("A", "B"), "track")


def test_arrangement_without_a_clear_placement_fails(layout, primitives):
    index = primitives.index
    # each placement puts B under A at one of the two columns
    first = block(layout, index, "first", 4000, [("B", 1000), ("A", 3000)])
    second = block(layout, index, "second", 4000, [("A", 1000), ("B", 3000)])
    blocks = [Block(first, read_pins(first, index)), Block(second, read_pins(second, index))]
    with pytest.raises(RuntimeError, match="keeps their columns apart"):
        arranged_rows(blocks, ("A", "B"), primitives.pitch)
