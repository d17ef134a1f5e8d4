from collections import Counter

import pytest

from dibso.placement import centroid, group_rows

LATCH = ("M10", "M12", "M11", "M13")

# groups drawn as mirrored rows
MIRRORED = [
    pytest.param(dict(zip(LATCH, (4, 6, 6, 4))), id="latch_4_6"),
    pytest.param(dict(zip(LATCH, (8, 10, 10, 8))), id="latch_8_10"),
    pytest.param({"M1N": 6, "M2N": 6}, id="pair_6"),
    pytest.param(dict(zip(LATCH, (2, 6, 6, 2))), id="latch_2_6"),
]


@pytest.mark.parametrize("fingers", [
    {"MTAIL": 4},
    {"M1N": 4, "M2N": 4},
    {"M1N": 8, "M2N": 8},
    dict.fromkeys(LATCH, 4),
    dict.fromkeys(LATCH, 8),
])
def test_rows_are_palindromes(fingers):
    rows = group_rows(fingers)
    assert len(rows) == 2
    for row in rows:
        assert row == row[::-1]
    for name, count in fingers.items():
        assert sum(row.count(name) for row in rows) == count


# palindromic orders kept
@pytest.mark.parametrize("fingers, expected", [
    ({"MTAIL": 6}, [["MTAIL"] * 3, ["MTAIL"] * 3]),
    ({"M1N": 4, "M2N": 4}, [["M1N", "M2N", "M2N", "M1N"], ["M2N", "M1N", "M1N", "M2N"]]),
    ({"M1N": 6, "M2N": 4}, [["M1N", "M2N", "M1N", "M2N", "M1N"], ["M2N", "M1N", "M1N", "M1N", "M2N"]]),
    (dict.fromkeys(LATCH, 4), [["M10", "M12", "M11", "M13", "M13", "M11", "M12", "M10"],
                               ["M12", "M11", "M13", "M10", "M10", "M13", "M11", "M12"]]),
], ids=["single", "pair", "one_odd", "latch"])
def test_palindromic_orders_unchanged(fingers, expected):
    assert group_rows(fingers) == expected


@pytest.mark.parametrize("fingers", [4, 8])
def test_latch_shares_one_centroid(fingers):
    rows = group_rows(dict.fromkeys(LATCH, fingers))
    assert len({centroid(rows, name) for name in LATCH}) == 1


def test_pair_rows_are_crossed():
    rows = group_rows({"M1N": 4, "M2N": 4})
    assert rows[0][0] == "M1N"
    assert rows[1][0] == "M2N"


@pytest.mark.xfail(strict=True, reason="two devices with an odd count in a row are now drawn as a row and its "
                                       "reverse instead of being refused")
def test_two_odd_counts_in_a_row_fail():
    with pytest.raises(ValueError, match="odd finger count"):
        group_rows({"M1N": 6, "M2N": 6})


# mirrored rows
@pytest.mark.parametrize("fingers", MIRRORED)
def test_mirrored_rows_hold_one_share_each(fingers):
    first, second = group_rows(fingers)
    assert Counter(first) == Counter(second) == {name: count // 2 for name, count in fingers.items()}


@pytest.mark.parametrize("fingers", MIRRORED)
def test_second_row_is_the_first_reversed(fingers):
    first, second = group_rows(fingers)
    assert second == first[::-1]
    assert first != second


@pytest.mark.parametrize("fingers", MIRRORED)
def test_mirrored_centroids_at_group_centre(fingers):
    rows = group_rows(fingers)
    centre = ((len(rows[0]) + 1) / 2, 0.5)
    for name in fingers:
        assert centroid(rows, name) == pytest.approx(centre), name


# every finger lies within half a share of its even place, so no device bunches at one end
@pytest.mark.parametrize("fingers", MIRRORED)
def test_mirrored_row_spreads_each_device(fingers):
    first = group_rows(fingers)[0]
    for name, count in fingers.items():
        share = len(first) / (count // 2)
        columns = [column for column, device in enumerate(first) if device == name]
        for number, column in enumerate(columns):
            assert abs(column + 0.5 - (number + 0.5) * share) <= share / 2, (name, columns)


def test_latch_mirrored_order():
    assert group_rows(dict(zip(LATCH, (4, 6, 6, 4))))[0] == [
        "M12", "M11", "M10", "M13", "M12", "M11", "M10", "M13", "M12", "M11"]


# arrangements that cannot be drawn
@pytest.mark.parametrize("fingers, message", [
    ({"M1N": 5, "M2N": 5}, "M1N has 5 fingers, not a multiple of 2 rows"),
    ({"M1N": 4, "M2N": 3}, "M2N has 3 fingers, not a multiple of 2 rows"),
    (dict(zip(LATCH, (4, 6, 7, 4))), "M11 has 7 fingers, not a multiple of 2 rows"),
    ({"MTAIL": 1}, "MTAIL has 1 fingers, fewer than its 2 rows"),
    ({}, "at least one device"),
])
def test_undrawable_group_fails(fingers, message):
    with pytest.raises(ValueError, match=message):
        group_rows(fingers)


def test_absent_device_has_no_centroid():
    rows = group_rows({"M1N": 4, "M2N": 4})
    with pytest.raises(ValueError, match="M3N"):
        centroid(rows, "M3N")
