"""Mirrored nets of matched devices"""

PINS = ("d", "g", "s")
WIDTH_TOLERANCE = 1e-9


def matched(first, second):
    """True for two devices of a group with equal total width and equal length."""
    return (abs(first["total_width"] - second["total_width"]) <= WIDTH_TOLERANCE
            and abs(first["length"] - second["length"]) <= WIDTH_TOLERANCE)


def add_images(images, first, second):
    """Add to {net: {image}} what the drain, gate and source pins of two matched devices map each net onto."""
    for pin in PINS:
        one, other = first["pins"][pin].lower(), second["pins"][pin].lower()
        images.setdefault(one, set()).add(other)
        images.setdefault(other, set()).add(one)


def consistent(images):
    """{net: net} of the nets that have exactly one image other than themselves, and whose image has them.

    A net that one pin keeps and another swaps (the drain of a diode-connected device, which is also the gate
    of its twin, or a source that one pair shares and another pair swaps) has no mirror image, and it is
    taken out of every other net's images. A net that is then still swapped with two others (three equal
    sinks) has no mirror image either.
    """
    broken = {net for net, found in images.items() if net in found and len(found) > 1}
    left = {net: found - broken - {net} for net, found in images.items() if net not in broken}
    return {net: next(iter(found)) for net, found in left.items()
            if len(found) == 1 and left.get(next(iter(found))) == {net}}


def pair_map(first, second):
    """{net: net} that swaps the drain, gate and source nets of two matched devices, nets in lower case."""
    images = {}
    add_images(images, first, second)
    return consistent(images)


def mirrored_nets(groups):
    """{net: net} of a cell: the swaps of every matched pair of devices in its pattern groups, taken together.

    Each group is {"pattern", "devices": {name: {"total_width", "length", "pins"}}}. A group without a pattern
    has no common centroid and adds nothing. What one pair keeps and another swaps is left out, as within
    one pair.
    """
    images = {}
    for group in groups:
        if not group.get("pattern"):
            continue
        devices = list(group["devices"].values())
        for index, first in enumerate(devices):
            for second in devices[index + 1:]:
                if matched(first, second):
                    add_images(images, first, second)
    return consistent(images)


def pairs(mirror):
    """[(a, b)] of a mirror map, each pair once and in name order."""
    return sorted({tuple(sorted((net, image))) for net, image in mirror.items()})
