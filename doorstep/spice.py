"""Sized netlist writer and node totals."""

import math
from dataclasses import dataclass
from pathlib import Path

from doorstep import kit, netlist

FIGURES = ("ad", "as", "pd", "ps")


def claim(taken, cell, instance, owner):
    """Record an instance name, and stop where ngspice would read it as one already written."""
    earlier = taken.setdefault(instance.lower(), (instance, owner))
    if earlier[1] != owner:
        raise ValueError(f"cell {cell}: {owner} and {earlier[1]} would both be written as {instance}, "
                         f"which ngspice and netgen read as one instance; rename the device")


def figures_text(figures):
    return " ".join(f"{key}={figures[key]:.6g}" for key in FIGURES)


def subcircuit(name, cell, groups):
    """The .subckt of one cell, every wide device written as repeated instances of the kit's device.

    Each device and dummy gate takes the AD, AS, PD and PS that the sizer predicted for it.
    """
    lines = [f".subckt {name} {' '.join(cell['ports'])}"]
    predicted = {device["name"]: device for device in cell["prediction"]["devices"]}
    taken = {}

    # Write the devices of the schematic
    for group in groups.values():
        for device, facts in group["devices"].items():
            pins = facts["pins"]
            width = group["finger_width"] * facts["fingers_per_instance"]
            share = {key: predicted[device][key] / facts["instances"] for key in FIGURES}
            for index in range(facts["instances"]):
                instance = f"X{device}{'_' + str(index) if facts['instances'] > 1 else ''}"
                claim(taken, name, instance, f"the device {device}")
                lines.append(
                    f"{instance} {pins['d']} {pins['g']} {pins['s']} {pins['b']} {kit.PREFIX}{group['model']} "
                    f"L={facts['length']:g} W={width:g} nf={facts['fingers_per_instance']} "
                    f"{figures_text(share)} m=1")

    # Write each dummy gate shorted to its outer region
    for dummy in (device for device in cell["prediction"]["devices"] if device["dummy"]):
        instance, net = f"X{dummy['name']}", dummy["drain"]
        claim(taken, name, instance, f"the dummy gate {instance}")
        lines.append(f"{instance} {net} {net} {net} {dummy['body']} {kit.PREFIX}{dummy['model']} "
                     f"L={dummy['length']:g} W={dummy['width']:g} nf=1 {figures_text(dummy)} m=1")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def array_subcircuit(name, cell, resistors):
    """The .subckt of one resistor cell, every strip written as an instance of its own.

    ngspice ignores m= and mult= on the kit's res_xhigh_po subcircuits, so parallel strips are repeated
    instances. The dummy strips are left out, because both their heads lie on one net.
    """
    lines = [f".subckt {name} {' '.join(cell['ports'])}"]
    taken = {}
    for group in resistors.values():
        for device, facts in group["devices"].items():
            pins = facts["pins"]
            for index in range(facts["strips"]):
                instance = f"X{device}{'_' + str(index) if facts['strips'] > 1 else ''}"
                claim(taken, name, instance, f"the resistor {device}")
                lines.append(f"{instance} {pins['r0']} {pins['r1']} {pins['sub']} {kit.PREFIX}{group['model']} "
                             f"L={facts['length']:g} mult=1 m=1")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def capacitor_subcircuit(name, cell, capacitors):
    """The .subckt of one MiM cell, each capacitor at its drawn sides."""
    lines = [f".subckt {name} {' '.join(cell['ports'])}"]
    taken = {}
    for facts in capacitors.values():
        instance = f"X{facts['device']}"
        claim(taken, name, instance, f"the capacitor {facts['device']}")
        pins = facts["pins"]
        lines.append(f"{instance} {pins['c0']} {pins['c1']} {kit.PREFIX}{facts['model']} W={facts['width']:g} "
                     f"L={facts['length']:g} m=1")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def write(sized, path):
    """Write every cell of a sizing result into one netlist file."""
    parts = [f"* {sized['design']} sized netlist, written by doorstep size from the xschem netlists\n"
             f"* ngspice must read the kit's init file (the .spiceinit that doorstep size writes beside this file)"]
    for name, cell in sized["cells"].items():
        if "capacitors" in cell:
            capacitors = {key: facts for key, facts in sized.get("capacitors", {}).items() if facts["cell"] == name}
            parts.append(capacitor_subcircuit(name, cell, capacitors))
            continue
        if "arrays" in cell:
            resistors = {key: group for key, group in sized.get("resistors", {}).items() if group["cell"] == name}
            parts.append(array_subcircuit(name, cell, resistors))
            continue
        groups = {key: group for key, group in sized["groups"].items() if group["cell"] == name}
        parts.append(subcircuit(name, cell, groups))
    for entry in (sized.get("blocks") or {}).values():
        parts.append(entry["text"])
    path.write_text("\n\n".join(parts) + "\n")


# Node totals

SKIPPED_CARDS = {".pininfo", ".pin", ".flat", ".end"}


@dataclass(frozen=True)
class MosLine:
    """One MOS device line of a flat netlist, with its pins in the kit's order d g s b."""
    name: str
    pins: tuple
    model: str
    figures: dict
    values: dict
    line: int


def plain_number(path, number, name, key, text):
    """A value in um or um2 written without suffix or expression, or a stop with the line."""
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        netlist.fail(path, number, f"{name} has {key}={text}, which is no plain number (um and um2, no suffix)")
    return value


def read_mos(words, path, number):
    """The MosLine of one X line, or None for a kit device without diffusion."""
    positional, named = netlist.split_assignments(words, path, number)
    if len(positional) < 2:
        netlist.fail(path, number, f"{words[0]} names no subcircuit")
    name, pins, model = positional[0], positional[1:-1], positional[-1]
    if not kit.is_kit_name(model):
        netlist.fail(path, number, f"{name} is an instance of the subcircuit {model}, whose devices would be "
                                   f"left out; only flat cells are read")
    if kit.kind_of(model.lower()[len(kit.PREFIX):]) != "mos":
        return None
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
        value = plain_number(path, number, name, key, values[key])
        if value < 0 or (key == "m" and value == 0):
            netlist.fail(path, number, f"{name} has {key}={values[key]}, while {key} must be "
                                       f"{'positive' if key == 'm' else 'zero or more'}")
        figures[key] = value
    return MosLine(name, tuple(pin.lower() for pin in pins), model.lower(), figures, values, number)


def element_lines(path):
    """Yield (cell, line number, words) of every element line of a flat netlist, in lower-case cell names.

    The .subckt scope is followed and checked, and lines outside every .subckt come under the cell "". A
    cell with no element line is yielded once as (cell, number, None), so that it is still known.
    """
    path = Path(path)
    if not path.is_file():
        raise netlist.NetlistError(f"{path}: no such file")
    cell, opened, empty = "", 0, False
    seen = set()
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
            if words[1].lower() in seen:
                netlist.fail(path, number, f".subckt {words[1]} is defined twice")
            cell, opened, empty = words[1].lower(), number, True
            seen.add(cell)
            continue
        if card == ".ends":
            if not opened:
                netlist.fail(path, number, ".ends without a .subckt")
            if empty:
                yield cell, number, None
            cell, opened = "", 0
            continue
        if card in SKIPPED_CARDS:
            continue
        empty = False
        yield cell, number, words
    if opened:
        netlist.fail(path, opened, f".subckt {cell} has no .ends")


def mos_lines(path):
    """{cell: [MosLine]} of a flat netlist, with every device line checked.

    Cell and net names are read in lower case, as ngspice reads them, and devices outside every .subckt are
    listed under the cell "".
    """
    cells = {}
    for cell, number, words in element_lines(path):
        if cell:
            cells.setdefault(cell, [])
        if words is None:
            continue
        card = words[0].lower()
        if card.startswith("."):
            netlist.fail(path, number, f"{words[0]} is not read in a flat netlist, which holds .subckt, .ends and "
                                       f"device lines only")

        # Keep kit MOS devices and skip elements without diffusion
        if card.startswith("m"):
            netlist.fail(path, number, f"{words[0]} is a bare MOSFET; only the kit's X devices are read")
        if card.startswith("x"):
            found = cells.setdefault(cell, [])
            device = read_mos(words, path, number)
            if device is not None:
                found.append(device)
    return cells


def node_totals(path):
    """{cell: {net: {"area", "perimeter"}}} of a flat netlist, summed over every MOS drain and source.

    A drain takes its device's ad and pd and a source its as and ps, each times m. The kit's mult scales only
    the mismatch, so it multiplies nothing here.
    """
    totals = {}
    for cell, devices in mos_lines(path).items():
        nets = totals.setdefault(cell, {})
        for device in devices:
            for net, area, perimeter in ((device.pins[0], "ad", "pd"), (device.pins[2], "as", "ps")):
                total = nets.setdefault(net, {"area": 0.0, "perimeter": 0.0})
                total["area"] += device.figures["m"] * device.figures[area]
                total["perimeter"] += device.figures["m"] * device.figures[perimeter]
    return totals
