"""Mirrored nets of matched devices"""

import re

PINS = ("d", "g", "s")
WIDTH_TOLERANCE = 1e-9

# Customary names of supply rails, taken as supplies even where no body is on them
SUPPLY_NAME = re.compile(r"[ad]?(vdd|vss|vcc|vee|gnd)\w*|vpwr|vgnd|vpb|vnb", re.IGNORECASE)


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


def supplies(devices):
    """The supply nets of a cell's devices: every body net, every net with a rail's name, and every net tied
    to one of those.

    A net is tied to a supply by a device whose gate is on a rail other than its own body (an nfet gate on
    vdd) and whose other diffusion is on a supply, because such a device is always on.
    """
    found = {device["pins"]["b"].lower() for device in devices if device["pins"].get("b")}
    found |= {net.lower() for device in devices for net in device["pins"].values() if SUPPLY_NAME.fullmatch(net)}
    rails = set(found)

    # Add the nets of always-on devices until none is left
    grown = True
    while grown:
        grown = False
        for device in devices:
            pins = {pin: net.lower() for pin, net in device["pins"].items()}
            if pins["g"] not in rails or pins["g"] == pins.get("b"):
                continue
            for one, other in (("d", "s"), ("s", "d")):
                if pins[one] in found and pins[other] not in found:
                    found.add(pins[other])
                    grown = True
    return found


def diode_nets(devices):
    """The nets on which a device's gate meets its own drain or source (a diode-connected device)."""
    return {device["pins"]["g"].lower() for device in devices
            if device["pins"]["g"].lower() in (device["pins"]["d"].lower(), device["pins"]["s"].lower())}


def consistent(images, excluded=frozenset()):
    """{net: net} of the nets that have exactly one image other than themselves, and whose image has them.

    A net that one pin keeps and another swaps (the drain of a diode-connected device, which is also the gate
    of its twin, or a source that one pair shares and another pair swaps) has no mirror image, and it is
    taken out of every other net's images, as is every excluded net. A net that is then still swapped with two
    others (three equal sinks) has no mirror image either.
    """
    broken = {net for net, found in images.items() if net in found and len(found) > 1} | set(excluded)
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

    Each group is {"pattern", "devices": {name: {"total_width", "length", "pins"}}}, and the groups should
    hold every device of the cell, those sized alone too. A group without a pattern has no common centroid
    and adds no pairs, but its devices still make supplies and diode nets. What one pair keeps and another
    swaps is left out, as within one pair, and so are the cell's supplies and diode nets.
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
    every = [device for group in groups for device in group["devices"].values()]
    return consistent(images, supplies(every) | diode_nets(every))


def pairs(mirror):
    """[(a, b)] of a mirror map, each pair once and in name order."""
    return sorted({tuple(sorted((net, image))) for net, image in mirror.items()})
