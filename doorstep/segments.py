"""Segment currents of a drawn cell"""

from collections import Counter


def finger_counts(cell):
    """{device: fingers} of the MOS rows of a sized cell."""
    counts = Counter()
    for row in cell.get("rows") or []:
        for stack in row.get("stacks") or []:
            for finger in stack.get("fingers") or []:
                counts[finger["device"]] += 1
    return counts


def region_currents(cell, device_currents):
    """{net: largest current in mA that one diffusion region's contacts carry}.

    Each finger carries its device's current over the device's finger count, into the region on each side
    of its gate, and two fingers that share a region add up.
    """
    counts = finger_counts(cell)
    largest = {}
    for row in cell.get("rows") or []:
        for stack in row.get("stacks") or []:
            fingers = stack.get("fingers") or []
            regions = []
            for finger in fingers:
                share = abs(device_currents.get(finger["device"], 0.0)) / counts[finger["device"]]
                if regions and regions[-1][0] == finger["left"]:
                    regions[-1][1] += share
                else:
                    regions.append([finger["left"], share])
                regions.append([finger["right"], share])
            for net, current in regions:
                largest[net] = max(largest.get(net, 0.0), current)
    return largest


def strip_currents(cell, device_currents):
    """{net: largest current in mA that one strip head carries}, each resistor's current shared by its strips."""
    largest = {}
    for array in cell.get("arrays") or []:
        strips = [strip for strip in array.get("strips") or [] if strip.get("device")]
        counts = Counter(strip["device"] for strip in strips)
        for strip in strips:
            share = abs(device_currents.get(strip["device"], 0.0)) / counts[strip["device"]]
            for net in (strip["top"], strip["bottom"]):
                largest[net] = max(largest.get(net, 0.0), share)
    return largest


def joined_nets(cell):
    """Nets that both rows of a two-row cell use, which met1 joints beside the rows carry between them."""
    rows = cell.get("rows") or []
    if len(rows) != 2:
        return set()
    used = []
    for row in rows:
        nets = {row.get("body")}
        for stack in row.get("stacks") or []:
            for finger in stack.get("fingers") or []:
                nets |= {finger["left"], finger["right"], finger["gate"]}
        used.append(nets)
    return used[0] & used[1]


def layer_currents(cell, net_currents, device_currents):
    """{net: {layer: current in mA}} that the most loaded segment of each layer carries.

    A met2 track, and every layer above it, carries the net's whole current. A met1 riser, its via1 cuts and
    the mcon cuts of a contact column carry one diffusion region or strip head. A met1 joint between the rows
    of a two-row cell, and its via1 cuts, carry the net's whole current, because one joint may carry it all.
    """
    contacts = region_currents(cell, device_currents)
    contacts.update({net: max(current, contacts.get(net, 0.0))
                     for net, current in strip_currents(cell, device_currents).items()})
    joined = joined_nets(cell)
    found = {}
    for net, total in net_currents.items():
        contact = min(contacts.get(net, 0.0), total)
        riser = total if net in joined else contact
        found[net] = {"met1": riser, "via": riser, "mcon": contact,
                      "met2": total, "met3": total, "met4": total, "met5": total,
                      "via2": total, "via3": total, "via4": total}
    return found
