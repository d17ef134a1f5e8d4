import pytest

from dibso.placement import centroid, group_rows

LATCH = ("M10", "M12", "M11", "M13")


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


@pytest.mark.parametrize("fingers", [4, 8])
def test_latch_shares_one_centroid(fingers):
    rows = group_rows(dict.fromkeys(LATCH, fingers))
    assert len({centroid(rows, name) for name in LATCH}) == 1


def test_pair_rows_are_crossed():
    rows = group_rows({"M1N": 4, "M2N": 4})
    assert rows[0][0] == "M1N"
    assert rows[1][0] == "M2N"


def test_two_odd_counts_in_a_row_fail():
    with pytest.raises(ValueError, match="odd finger count"):
        group_rows({"M1N": 6, "M2N": 6})


def test_absent_device_has_no_centroid():
    rows = group_rows({"M1N": 4, "M2N": 4})
    with pytest.raises(ValueError, match="M3N"):
        centroid(rows, "M3N")
