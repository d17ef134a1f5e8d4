from __future__ import annotations

from .cells import ROWS_PER_GROUP


def group_rows(fingers: dict[str, int]) -> list[list[str]]:
    """Finger order of each row of a matched group, dummies left out.

    Every row is a palindrome holding the same share of each device, so every
    device of the group has its centroid at the group centre. Each row starts
    one device later than the row below, which crosses the pairs.
    """
    names = list(fingers)
    for name in names:
        if fingers[name] % ROWS_PER_GROUP:
            raise ValueError(f"device {name} has {fingers[name]} fingers, not a multiple of {ROWS_PER_GROUP} rows")
    rows = []
    for row in range(ROWS_PER_GROUP):
        per_row = {name: fingers[name] // ROWS_PER_GROUP for name in names}
        middle = [name for name in names if per_row[name] % 2]
        if len(middle) > 1:
            raise ValueError(f"devices {', '.join(middle)} each have an odd finger count in a row")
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


def centroid(rows: list[list[str]], name: str) -> tuple[float, float]:
    """Centroid of one device in finger pitches and row pitches, dummies included in the count."""
    points = [(column + 1, row)
              for row, order in enumerate(rows)
              for column, device in enumerate(order) if device == name]
    if not points:
        raise ValueError(f"device {name} has no finger in these rows")
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
