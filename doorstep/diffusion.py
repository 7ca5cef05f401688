"""Diffusion regions and per-device AD, AS, PD, PS."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Region:
    net: str
    length: float
    neighbours: tuple


def regions(fingers, dummies, inner, end):
    """The diffusion regions of one stack, left to right, each with the gates (device names) beside it.

    fingers are (device, left net, right net) in gate order. A dummy gate is named None. inner and end are the
    region lengths K_i and K_e, given apart because they differ in the drawing.
    """
    if not fingers:
        raise ValueError("a stack needs at least one finger")
    gates = [finger[0] for finger in fingers]
    nets = [fingers[0][1]] + [finger[2] for finger in fingers]
    for before, after in zip(fingers, fingers[1:]):
        if before[2] != after[1]:
            raise ValueError(f"fingers of {before[0]} and {after[0]} share no diffusion ({before[2]}, {after[1]})")
    if dummies:
        gates = [None] + gates + [None]
        nets = [nets[0]] + nets + [nets[-1]]
    found = []
    for index, net in enumerate(nets):
        outer = index in (0, len(nets) - 1)
        beside = tuple(gate for gate in (gates[index - 1] if index else "", gates[index] if index < len(gates) else "")
                       if gate != "")
        found.append(Region(net, end if outer else inner, beside))
    return found


def device_diffusion(fingers, width, dummies, inner, end):
    """{device: {"ad", "as", "pd", "ps"}} in Magic's convention.

    A region shared by two gates is split half and half between them, and its perimeter counts every edge,
    gate edges included.
    """
    sources = {}
    for device, left, right, source in ((f[0], f[1], f[2], f[3]) for f in fingers):
        sources.setdefault(device, source)
    totals = {device: {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0} for device in sources}
    for region in regions([f[:3] for f in fingers], dummies, inner, end):
        area = width * region.length
        perimeter = 2 * width + 2 * region.length
        for gate in region.neighbours:
            if gate is None:
                continue
            side = "s" if region.net == sources[gate] else "d"
            totals[gate]["a" + side] += area / len(region.neighbours)
            totals[gate]["p" + side] += perimeter / len(region.neighbours)
    return totals


def dummy_diffusion(fingers, width, dummies, inner, end):
    """[(side, net, {"ad", "as", "pd", "ps"})] of the left and right dummy gates of one stack, or [] without dummies.

    A dummy takes its outer region whole and half of the region it shares with the first or last active gate.
    Magic extracts a shorted dummy with a single diffusion terminal, its drain, over both sides and leaves its
    source terminal empty, so both sides are given as ad and pd, and as and ps stay 0.
    """
    if not dummies:
        return []
    found = regions([f[:3] for f in fingers], dummies, inner, end)
    result = []
    for side, touched, outer in (("left", found[:2], found[0]), ("right", found[-2:], found[-1])):
        area = sum(width * region.length / len(region.neighbours) for region in touched)
        perimeter = sum((2 * width + 2 * region.length) / len(region.neighbours) for region in touched)
        result.append((side, outer.net, {"ad": area, "as": 0.0, "pd": perimeter, "ps": 0.0}))
    return result
