from __future__ import annotations

RAILS = ("VDD", "VSS")


def track_order(nets: list[str]) -> list[str | None]:
    """Channel tracks in order, no two signals side by side.

    A rail or an empty track (None) separates every two signals, because the coupling of
    neighbouring tracks over a channel's length loads the decision and buffer nodes more
    than their devices do.
    """
    signals = [net for net in nets if net not in RAILS]
    rails = [net for net in nets if net in RAILS]
    order: list[str | None] = []
    for number, net in enumerate(signals):
        if number:
            order.append(rails.pop(0) if rails else None)
        order.append(net)
    return order + rails
