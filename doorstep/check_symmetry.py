"""Symmetry bench"""

import math
from dataclasses import dataclass, field

from doorstep import kit, netlist, predict, spice, twins

PINS = ("d", "g", "s", "b")
DECIMALS = 4
FEMTO = 1e-15

# Magic ties the floating substrate of a PMOS cell to ground through these two resistors only
SUBSTRATE = "untied_substrate"
GROUND = "0"


class SymmetryError(ValueError):
    """The bench could not compare every mirrored pair; lines holds what it printed before."""

    def __init__(self, message, lines=()):
        super().__init__(message)
        self.lines = list(lines)


# Sizing files

def garbled(path, message):
    raise SymmetryError(f"{path}: {message}")


def is_figure(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value >= 0


def read_group(path, key, group):
    """One group of a sizing file, checked for the keys that the mirror map reads."""
    if not isinstance(group, dict) or not isinstance(group.get("cell"), str):
        garbled(path, f"group {key} names no cell")
    if "pattern" not in group or not isinstance(group["pattern"], (str, type(None))):
        garbled(path, f"group {key} has no pattern")
    devices = group.get("devices")
    if not isinstance(devices, dict) or not devices:
        garbled(path, f"group {key} has no devices")
    for name, device in devices.items():
        if not isinstance(device, dict):
            garbled(path, f"group {key}: device {name} is no table")
        for figure in ("total_width", "length"):
            if not is_figure(device.get(figure)):
                garbled(path, f"group {key}: device {name} has no {figure} of the right kind")
        pins = device.get("pins")
        if not isinstance(pins, dict) or not all(isinstance(pins.get(pin), str) for pin in PINS):
            garbled(path, f"group {key}: device {name} has no d, g, s and b pins")
    return group


def array_mirror(path, name, cell):
    """{net: partner} of a resistor cell, from the pairs that the sizer wrote for it, nets in lower case."""
    found = cell.get("mirrored")
    if not isinstance(found, list):
        garbled(path, f"cell {name} has no list of mirrored pairs")
    mirror = {}
    for pair in found:
        if not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(net, str) for net in pair) \
                or pair[0].lower() == pair[1].lower():
            garbled(path, f"cell {name}: mirrored pair {pair!r} is not two different net names")
        one, other = (net.lower() for net in pair)
        if mirror.get(one, other) != other or mirror.get(other, one) != one:
            garbled(path, f"cell {name}: net {one} or {other} is mirrored twice")
        mirror[one], mirror[other] = other, one
    return mirror


def read_mirrors(paths):
    """{cell in lower case: (cell, {net: partner}, path)} of every sizing file, and {cell: paths} of cells twice."""
    cells, twice = {}, {}
    for argument in paths:
        try:
            path, sized, chosen = predict.read_sizing(argument)
        except ValueError as problem:
            raise SymmetryError(str(problem)) from None
        if not isinstance(sized.get("groups"), dict):
            garbled(path, "holds no groups")

        # Check every group, and sort the groups by cell
        groups = {}
        for key, group in sized["groups"].items():
            group = read_group(path, key, group)
            if group["cell"] not in sized["cells"]:
                garbled(path, f"group {key} belongs to the cell {group['cell']}, which the file does not hold")
            groups.setdefault(group["cell"], []).append(group)

        for cell in chosen:
            mirror = twins.mirrored_nets(groups.get(cell, []))
            if isinstance(sized["cells"][cell], dict) and "arrays" in sized["cells"][cell]:
                mirror = array_mirror(path, cell, sized["cells"][cell])
            found = (cell, mirror, path)
            if cell.lower() in cells:
                twice.setdefault(cell.lower(), [cells[cell.lower()][2]]).append(path)
                continue
            cells[cell.lower()] = found
    return cells, twice


# Extracted wiring

@dataclass
class Wiring:
    """The nets of one extracted cell and the capacitance in F between each two of them."""
    nets: set = field(default_factory=set)
    coupling: dict = field(default_factory=dict)

    def add(self, first, second, value):
        self.nets.update((first, second))
        for one, other in ((first, second), (second, first)):
            between = self.coupling.setdefault(one, {})
            between[other] = between.get(other, 0.0) + value

    def between(self, first, second):
        return self.coupling.get(first, {}).get(second, 0.0)

    def total(self, net):
        return sum(self.coupling.get(net, {}).values())


def read_value(path, number, name, text):
    value = netlist.parse_number(text)
    if value is None or not math.isfinite(value):
        netlist.fail(path, number, f"{name} has the value {text}, which is no number")
    if value < 0:
        netlist.fail(path, number, f"{name} has the negative value {text}")
    return value


def read_capacitor(wiring, words, path, number):
    if len(words) != 4:
        netlist.fail(path, number, f"{words[0]} is no capacitor line of the form Cname net net value")
    first, second = words[1].lower(), words[2].lower()
    if first == second:
        netlist.fail(path, number, f"{words[0]} joins {first} to itself")
    wiring.add(first, second, read_value(path, number, words[0], words[3]))


def read_resistor(words, path, number):
    """Accept the substrate resistors of a PMOS cell and refuse every other resistor."""
    if len(words) == 4 and {words[1].lower(), words[2].lower()} == {SUBSTRATE, GROUND}:
        read_value(path, number, words[0], words[3])
        return
    netlist.fail(path, number, f"{words[0]} is a resistor between nets, which resistance extraction writes by "
                               f"splitting a net; extract without it, because the bench reads whole nets only")


def read_instance(wiring, words, path, number):
    """Note the nets of a device line, so that a net on a device alone is known to exist."""
    positional, _ = netlist.split_assignments(words, path, number)
    if len(positional) < 2:
        netlist.fail(path, number, f"{words[0]} names no subcircuit")
    if not kit.is_kit_name(positional[-1]):
        netlist.fail(path, number, f"{words[0]} is an instance of the subcircuit {positional[-1]}, whose wiring "
                                   f"would be left out; only flat cells are read")
    wiring.nets.update(net.lower() for net in positional[1:-1])


def read_wiring(path):
    """{cell: Wiring} of a flat extracted netlist, names in lower case; lines outside every .subckt go under ""."""
    cells = {}
    for cell, number, words in spice.element_lines(path):
        wiring = cells.setdefault(cell, Wiring())
        if words is None:
            continue
        card = words[0].lower()
        if card.startswith("c"):
            read_capacitor(wiring, words, path, number)
        elif card.startswith("r"):
            read_resistor(words, path, number)
        elif card.startswith("x"):
            read_instance(wiring, words, path, number)
        else:
            netlist.fail(path, number, f"cannot read the line '{' '.join(words)}'; an extracted cell holds X "
                                       f"devices, capacitors and the substrate resistors only")
    return cells


# Comparison

def femto(value):
    return f"{value / FEMTO:.3f}"


def figure(difference, base, text):
    return 100 * difference / base, text


def ordered(first, second, one, other):
    """The pair as printed: the net with the larger figure first, and its figure first."""
    if other > one:
        return (second, first), (other, one)
    return (first, second), (one, other)


def compare_pair(cell, wiring, mirror, first, second):
    """(worst figure in %, text) of one mirrored pair, or None where neither net carries capacitance."""
    totals = wiring.total(first), wiring.total(second)
    base = max(totals)
    if base == 0:
        return None

    # Compare the totals
    names, values = ordered(first, second, *totals)
    figures = [figure(abs(totals[0] - totals[1]), base,
                      f"{cell} {'/'.join(names)}: total {femto(values[0])} against {femto(values[1])} fF")]

    # Compare the coupling to every third net and its mirror image
    third = set(wiring.coupling.get(first, {}))
    third |= {mirror.get(net, net) for net in wiring.coupling.get(second, {})}
    for net in sorted(third - {first, second}):
        image = mirror.get(net, net)
        one, other = wiring.between(first, net), wiring.between(second, image)
        names, values = ordered(first, second, one, other)
        target = net if image == net else "/".join((net, image) if names[0] == first else (image, net))
        figures.append(figure(abs(one - other), base, f"{cell} {'/'.join(names)}: coupling to {target} "
                                                      f"{femto(values[0])} against {femto(values[1])} fF"))
    return max(figures, key=lambda item: item[0])


def compare_cell(cell, wiring, mirror, path, results, problems):
    """Compare every mirrored pair of one cell, after checking that each mirrored net was extracted."""
    missing = sorted(net for net in mirror if net not in wiring.nets)
    for net in missing:
        problems.append(f"{cell}: the mirrored net {net} is on no device and no capacitor of {path}")
    if missing:
        return
    for first, second in twins.pairs(mirror):
        worst = compare_pair(cell, wiring, mirror, first, second)
        if worst is None:
            problems.append(f"{cell}: neither {first} nor {second} carries any capacitance in {path}, so there "
                            f"is nothing to compare")
            continue
        results.append(worst)


def run(sizing_paths, netlist_path):
    """[printed line] of the bench, ending in asym_pct; a SymmetryError lists every problem found."""
    mirrors, twice = read_mirrors(sizing_paths)
    extracted = read_wiring(netlist_path)
    lines, results, problems = [], [], []

    # Compare every extracted cell with its mirror map
    if not extracted:
        problems.append(f"{netlist_path} holds no cell")
    for cell in extracted:
        if cell not in mirrors:
            where = "elements outside every .subckt" if cell == "" else f"the .subckt {cell}"
            problems.append(f"{netlist_path}: {where} is in no sizing file")
            continue
        if cell in twice:
            problems.append(f"cell {mirrors[cell][0]} is in {' and in '.join(map(str, twice[cell]))}, so the "
                            f"bench cannot tell which sizing was drawn")
            continue
        name, mirror, _ = mirrors[cell]
        if not mirror:
            lines.append(f"symmetry: {name} has no mirrored nets, so it is not compared")
            continue
        start = len(results)
        compare_cell(name, extracted[cell], mirror, netlist_path, results, problems)
        lines += [f"symmetry: {text}, {value:.2f}%" for value, text in results[start:]]

    for cell in sorted(mirrors.keys() - extracted.keys()):
        lines.append(f"symmetry: {mirrors[cell][0]} is in {mirrors[cell][2]} and not in {netlist_path}, so it is "
                     f"not compared")

    if problems:
        raise SymmetryError("\n".join(f"symmetry: {problem}" for problem in problems), lines)
    worst = max(results, key=lambda item: item[0], default=None)
    if worst is None:
        raise SymmetryError(f"symmetry: {netlist_path}: no mirrored pair was compared", lines)
    lines.append(f"symmetry: largest difference on {worst[1]}, {worst[0]:.2f}%")

    # Round up, so that a figure just past the limit never prints under it. The 1e-9 takes off the float noise
    lines.append(f"asym_pct = {math.ceil(worst[0] * 10 ** DECIMALS - 1e-9) / 10 ** DECIMALS:.{DECIMALS}f}")
    return lines


def main(arguments):
    """Run the bench from the command line, printing the compared pairs even where it fails."""
    try:
        lines = run(arguments.sizing, arguments.netlist)
    except SymmetryError as problem:
        for line in problem.lines:
            print(line)
        raise
    for line in lines:
        print(line)


def add_command(checks):
    command = checks.add_parser("symmetry", help="compare the extracted wiring capacitance of the two nets of "
                                                 "every mirrored pair")
    command.add_argument("--sizing", action="append", required=True,
                         help="sizing.json, or PATH:CELL,CELL for those cells only (repeatable)")
    command.add_argument("--netlist", required=True, help="Magic's extracted netlist")
    command.set_defaults(run=main)
