from __future__ import annotations

from fractions import Fraction

from .cells import ROWS_PER_GROUP


def group_rows(fingers: dict[str, int]) -> list[list[str]]:
    """Finger order of each row of a matched group, dummies left out.

    Every row holds the same share of each device. Where at most one device has an
    odd count in a row, every row is a palindrome and starts one device later than
    the row below, which crosses the pairs. Otherwise the first row spreads each
    device evenly along its length and the next row is its reverse. Either way every
    device of the group has its centroid at the group centre.
    """
    if not fingers:
        raise ValueError("a group needs at least one device")
    names = list(fingers)
    for name in names:
        if fingers[name] < ROWS_PER_GROUP:
            raise ValueError(f"device {name} has {fingers[name]} fingers, fewer than its {ROWS_PER_GROUP} rows")
        if fingers[name] % ROWS_PER_GROUP:
            raise ValueError(f"device {name} has {fingers[name]} fingers, not a multiple of {ROWS_PER_GROUP} rows")
    per_row = {name: fingers[name] // ROWS_PER_GROUP for name in names}
    middle = [name for name in names if per_row[name] % 2]
    if len(middle) > 1:
        first = _spread(per_row)
        return [first if row % 2 == 0 else first[::-1] for row in range(ROWS_PER_GROUP)]

    rows = []
    for row in range(ROWS_PER_GROUP):
        remaining = {name: per_row[name] // 2 for name in names}
        order = names[row % len(names):] + names[:row % len(names)]
        half = []
        while any(remaining.values()):
            for name in order:
                if remaining[name]:
                    half.append(name)
                    remaining[name] -= 1
        rows.append(half + middle + half[::-1])
    return rows


def _spread(counts: dict[str, int]) -> list[str]:
    """One row with each device's fingers spread evenly along it.

    Finger k of a device with c fingers belongs at (k + 1/2) / c of the row, and the
    fingers take their columns in that order, ties to the device named first.
    """
    places = [(Fraction(2 * finger + 1, 2 * count), number, name)
              for number, (name, count) in enumerate(counts.items()) for finger in range(count)]
    return [name for _, _, name in sorted(places)]


def centroid(rows: list[list[str]], name: str) -> tuple[float, float]:
    """Centroid of one device in finger pitches and row pitches, dummies included in the count."""
    points = [(column + 1, row)
              for row, order in enumerate(rows)
              for column, device in enumerate(order) if device == name]
    if not points:
        raise ValueError(f"device {name} has no finger in these rows")
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
