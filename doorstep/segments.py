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


def row_nets(row):
    """Every net that a row's band of tracks carries: its body and its fingers' nets."""
    nets = {row.get("body")}
    for stack in row.get("stacks") or []:
        for finger in stack.get("fingers") or []:
            nets |= {finger["left"], finger["right"], finger["gate"]}
    return nets


def joint_currents(cell, device_nets):
    """{net: current in mA} that the met1 joints of a two-row cell carry between the rows.

    device_nets is {device: {net: current into the device from that net in mA}}. A port is labelled on the lower
    row's track where that row uses it, so the joints carry what the upper row's devices draw from it, and the
    other way round. An inner net carries what either row draws, which is the same by KCL.
    """
    rows = cell.get("rows") or []
    if len(rows) != 2:
        return {}
    members = [{finger["device"] for stack in row.get("stacks") or [] for finger in stack.get("fingers") or []}
               for row in rows]
    bands = [row_nets(row) for row in rows]
    ports = set(cell.get("ports") or [])
    found = {}
    for net in bands[0] & bands[1]:
        sums = [abs(sum(device_nets.get(device, {}).get(net, 0.0) for device in devices)) for devices in members]
        found[net] = sums[1] if net in ports else max(sums)
    return found


def layer_currents(cell, net_currents, device_currents, device_nets=None):
    """{net: {layer: current in mA}} that the most loaded segment of each layer carries.

    A met2 track, and every layer above it, carries the net's whole current. A met1 riser, its via1 cuts and
    the mcon cuts of a contact column carry one diffusion region or strip head. A net that the met1 joints of a
    two-row cell carry between the rows also gets "joint", what one row draws from it (joint_currents), for the
    joint's met1 and via1 cuts. Without device_nets a joint is taken to carry the net's whole current.
    """
    contacts = region_currents(cell, device_currents)
    contacts.update({net: max(current, contacts.get(net, 0.0))
                     for net, current in strip_currents(cell, device_currents).items()})
    rows = cell.get("rows") or []
    if device_nets is not None:
        joints = joint_currents(cell, device_nets)
    else:
        joints = {net: net_currents.get(net, 0.0) for net in (row_nets(rows[0]) & row_nets(rows[1]) if len(rows) == 2
                                                                else set())}
    found = {}
    for net, total in net_currents.items():
        riser = min(contacts.get(net, 0.0), total)
        found[net] = {"met1": riser, "via": riser, "mcon": riser,
                      "met2": total, "met3": total, "met4": total, "met5": total,
                      "via2": total, "via3": total, "via4": total}
        if net in joints:
            found[net]["joint"] = min(joints[net], total)
    return found
