"""Sized netlist writer and node totals."""

import math
from pathlib import Path

from doorstep import diffusion, kit, netlist

FIGURES = ("ad", "as", "pd", "ps")


def stack_fingers(stack):
    return [(f["device"], f["left"], f["right"], f["source"]) for f in stack["fingers"]]


def device_diffusion(cell, lengths):
    """{device: ad, as, pd, ps} summed over every stack of a sized cell."""
    totals = {}
    for row in cell["rows"]:
        for stack in row["stacks"]:
            inner, end = lengths(row["device"], stack)
            found = diffusion.device_diffusion(stack_fingers(stack), stack["fingers"][0]["width"], stack["dummies"],
                                               inner, end)
            for device, figures in found.items():
                total = totals.setdefault(device, dict.fromkeys(figures, 0.0))
                for key, value in figures.items():
                    total[key] += value
    return totals


def dummy_gates(cell, lengths):
    """[(instance, net, body, model, L, W, figures)] of every dummy gate of a sized cell, row by row."""
    found = []
    for row in cell["rows"]:
        for stack in row["stacks"]:
            inner, end = lengths(row["device"], stack)
            first = stack["fingers"][0]
            sides = diffusion.dummy_diffusion(stack_fingers(stack), first["width"], stack["dummies"], inner, end)
            for side, net, figures in sides:
                instance = f"Xdummy_{stack['name'].replace('.', '_')}_{side}"
                found.append((instance, net, row["body"], row["device"], first["length"], first["width"], figures))
    return found


def claim(taken, cell, instance, owner):
    """Record an instance name, and stop where ngspice would read it as one already written."""
    earlier = taken.setdefault(instance.lower(), (instance, owner))
    if earlier[1] != owner:
        raise ValueError(f"cell {cell}: {owner} and {earlier[1]} would both be written as {instance}, "
                         f"which ngspice and netgen read as one instance; rename the device")


def figures_text(figures):
    return " ".join(f"{key}={figures[key]:.6g}" for key in FIGURES)


def subcircuit(name, cell, groups, lengths):
    """The .subckt of one cell, every wide device written as repeated instances of the kit's device."""
    lines = [f".subckt {name} {' '.join(cell['ports'])}"]
    areas = device_diffusion(cell, lengths)
    taken = {}

    # Write the devices of the schematic
    for group in groups.values():
        for device, facts in group["devices"].items():
            pins = facts["pins"]
            width = group["finger_width"] * facts["fingers_per_instance"]
            share = {key: value / facts["instances"] for key, value in areas[device].items()}
            for index in range(facts["instances"]):
                instance = f"X{device}{'_' + str(index) if facts['instances'] > 1 else ''}"
                claim(taken, name, instance, f"the device {device}")
                lines.append(
                    f"{instance} {pins['d']} {pins['g']} {pins['s']} {pins['b']} {kit.PREFIX}{group['model']} "
                    f"L={facts['length']:g} W={width:g} nf={facts['fingers_per_instance']} "
                    f"{figures_text(share)} m=1")

    # Write each dummy gate shorted to its outer region
    for instance, net, body, model, length, width, figures in dummy_gates(cell, lengths):
        claim(taken, name, instance, f"the dummy gate {instance}")
        lines.append(f"{instance} {net} {net} {net} {body} {kit.PREFIX}{model} L={length:g} W={width:g} nf=1 "
                     f"{figures_text(figures)} m=1")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def write(sized, path, lengths):
    """Write every cell of a sizing result into one netlist file."""
    parts = [f"* {sized['design']} sized netlist, written by doorstep size from the xschem netlists"]
    for name, cell in sized["cells"].items():
        groups = {key: group for key, group in sized["groups"].items() if group["cell"] == name}
        parts.append(subcircuit(name, cell, groups, lengths))
    path.write_text("\n\n".join(parts) + "\n")


# Node totals

SKIPPED_CARDS = {".pininfo", ".pin", ".flat", ".end"}


def add_device(nets, words, path, number):
    """Add one device line's drain and source figures to the nets of its cell."""
    positional, named = netlist.split_assignments(words, path, number)
    if len(positional) < 2:
        netlist.fail(path, number, f"{words[0]} names no subcircuit")
    name, pins, model = positional[0], positional[1:-1], positional[-1]
    if not kit.is_kit_name(model):
        netlist.fail(path, number, f"{name} is an instance of the subcircuit {model}, whose devices the node "
                                   f"totals would leave out; they read flat cells only")
    if kit.kind_of(model.lower()[len(kit.PREFIX):]) != "mos":
        return
    if len(pins) != 4:
        netlist.fail(path, number, f"{name} has {len(pins)} pins, while {model} has four (d g s b)")

    # Read the figures and the multiplier
    values = {}
    for key, text in named.items():
        if key.lower() in values:
            netlist.fail(path, number, f"{name} gives {key} twice")
        values[key.lower()] = text
    figures = {}
    for key in FIGURES + ("m",):
        if key not in values:
            if key == "m":
                figures[key] = 1.0
                continue
            netlist.fail(path, number, f"{name} gives no {key}")
        try:
            value = float(values[key])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            netlist.fail(path, number, f"{name} has {key}={values[key]}, which is no plain number "
                                       f"(um and um2, no suffix)")
        if value < 0 or (key == "m" and value == 0):
            netlist.fail(path, number, f"{name} has {key}={values[key]}, while {key} must be "
                                       f"{'positive' if key == 'm' else 'zero or more'}")
        figures[key] = value

    # Add the drain and source sides, m times over
    for net, area, perimeter in ((pins[0], "ad", "pd"), (pins[2], "as", "ps")):
        total = nets.setdefault(net.lower(), {"area": 0.0, "perimeter": 0.0})
        total["area"] += figures["m"] * figures[area]
        total["perimeter"] += figures["m"] * figures[perimeter]


def node_totals(path):
    """{cell: {net: {"area", "perimeter"}}} of a flat netlist, summed over every MOS drain and source.

    A drain takes its device's ad and pd and a source its as and ps, each times m. The kit's mult scales only
    the mismatch, so it multiplies nothing here. Cell and net names are read in lower case, as ngspice reads
    them, and devices outside every .subckt are summed under the cell "".
    """
    path = Path(path)
    if not path.is_file():
        raise netlist.NetlistError(f"{path}: no such file")
    totals, cell, opened = {}, "", 0
    for number, text in netlist.logical_lines(path):
        words = netlist.split_words(text)
        if words is None:
            netlist.fail(path, number, "a quoted or braced value is not closed")
        card = words[0].lower()

        # Follow the cell scope
        if card == ".subckt":
            if opened:
                netlist.fail(path, number, f".subckt inside the .subckt {cell} of line {opened}")
            if len(words) < 2:
                netlist.fail(path, number, ".subckt without a name")
            if words[1].lower() in totals:
                netlist.fail(path, number, f".subckt {words[1]} is defined twice")
            cell, opened = words[1].lower(), number
            totals[cell] = {}
            continue
        if card == ".ends":
            if not opened:
                netlist.fail(path, number, ".ends without a .subckt")
            cell, opened = "", 0
            continue
        if card in SKIPPED_CARDS:
            continue
        if card.startswith("."):
            netlist.fail(path, number, f"{words[0]} is not read for node totals, which take .subckt, .ends and "
                                       f"device lines only")

        # Sum kit devices and skip elements without diffusion
        if card.startswith("m"):
            netlist.fail(path, number, f"{words[0]} is a bare MOSFET; node totals read the kit's X devices only")
        if card.startswith("x"):
            add_device(totals.setdefault(cell, {}), words, path, number)
    if opened:
        netlist.fail(path, opened, f".subckt {cell} has no .ends")
    return totals
