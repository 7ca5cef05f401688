"""Group sizing from layout.toml and the schematic netlist."""

import itertools
import math
import os
import re
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from doorstep import (block, capacitance, capacitor, diffusion, draw, folding, junction, kit, netlist, predict, resistor, rules,
                      twins)

GROUP_ORDER = ("name", "cell", "devices", "pattern", "node", "bias", "budget_ff", "twins", "folds", "dummies",
               "scenario", "end_columns", "capacitance", "aspect", "area")
GROUP_KEYS = set(GROUP_ORDER)
CHOICE_ATTEMPTS = 8

# Default budget of a named node over its least capacitance
BUDGET_MARGIN = 0.10

# Most fold combinations of a cell searched in full; past it the groups choose in row order
MOST_COMBINATIONS = 4096

CELL_KEYS = {"name", "netlist", "rows", "instance"}
TOP_KEYS = {"kit", "design", "cell", "group", "currents", "block"}
BLOCK_KEYS = {"name", "netlist"}


class LayoutError(ValueError):
    """A layout.toml that cannot be used, with its file."""


@dataclass
class Group:
    name: str
    cell: str
    devices: list
    pattern: str = ""
    node: str = ""
    bias: float = 0.0
    budget_ff: float = None
    twins: list = None
    dummies: bool = True
    folds: int = None
    end_columns: int = 1
    scenario: int = None
    capacitance: float = None
    aspect: float = None
    area: float = None
    file: str = ""
    line: int = 0
    keys: dict = field(default_factory=dict)

    def origin(self):
        """Where the group stands in layout.toml, or that its device is sized alone."""
        if self.line:
            return f"group {self.name} of {self.file}:{self.line}"
        return f"sized alone, in no group of {self.file or 'layout.toml'}"


@dataclass
class Cell:
    name: str
    netlist: str
    rows: list
    groups: dict = field(default_factory=dict)
    file: str = ""
    line: int = 0
    instance: str = ""
    instance_line: int = 0

    def origin(self):
        return f"cell {self.name} of {self.file}:{self.line}"

    def instance_origin(self):
        return f"{self.file}:{self.instance_line}"


@dataclass
class Plan:
    file: str
    kit: str
    design: str
    cells: dict
    currents: object = None
    blocks: dict = field(default_factory=dict)


@dataclass
class Block:
    """A block of layout.toml: its name, the xschem netlist of its schematic and where it is given."""
    name: str
    netlist: str
    file: str
    line: int

    def origin(self):
        return f"{self.file}:{self.line}"


def whole(value):
    """True for an int that TOML did not read as true or false."""
    return isinstance(value, int) and not isinstance(value, bool)


KEY_WORDS = {
    "top": "the top-level keys are kit and design, and the tables are [[cell]], [[group]], [[block]] and [currents]",
    "block": "the keys of a [[block]] are name and netlist",
    "cell": "the keys of a [[cell]] are name, netlist, rows and instance",
    "currents": "the keys of [currents] are bench and corners",
    "group": f"the keys of a [[group]] are {', '.join(GROUP_ORDER[:-1])} and {GROUP_ORDER[-1]}",
}


@dataclass
class Table:
    """Where a table and each of its keys stand in layout.toml."""
    kind: str
    line: int
    keys: dict


def key_lines(text):
    """(the top-level keys' lines, [Table] in file order) of a layout.toml's text."""
    top, tables = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        header = re.match(r"\s*\[(\[?)\s*([A-Za-z0-9_-]+)\s*\]", line)
        if header:
            tables.append(Table(header[2], number, {}))
            continue
        key = re.match(r"\s*\"?([A-Za-z0-9_-]+)\"?\s*(\.\s*[\w\".-]+\s*)?=", line)
        if key:
            (tables[-1].keys if tables else top).setdefault(key[1], number)
    return top, tables


def unknown_keys(table, allowed, path, lines, kind, where="", default=1):
    """Stop on the first key that the table may not hold, at its own line, with the valid keys."""
    for key in table:
        if key not in allowed:
            line = lines.get(key, default)
            raise LayoutError(f"{path}:{line}: {where}unknown key '{key}'; {KEY_WORDS[kind]}")


def read_tables(data, kind, path, tables):
    """[(table, Table)] of every [[kind]] of layout.toml, with the lines of their keys."""
    found = data.get(kind, [])
    places = [table for table in tables if table.kind == kind]
    if not isinstance(found, list) or not all(isinstance(table, dict) for table in found):
        line = places[0].line if places else 0
        raise LayoutError(f"{path}:{line}: {kind} must be written [[{kind}]], one table for each {kind}")
    if len(places) != len(found):
        raise LayoutError(f"{path}: {len(found)} {kind} tables read, {len(places)} [[{kind}]] lines found; "
                          f"write each table with its own [[{kind}]] line")
    return list(zip(found, places))


def netlist_path(path, value, line, where):
    """The netlist of a cell, read from the folder of layout.toml."""
    if not isinstance(value, str) or not value:
        raise LayoutError(f"{path}:{line}: {where}netlist must be a file name in quotes")
    found = Path(os.path.normpath(path.parent / value))
    if not found.is_file():
        raise LayoutError(f"{path}:{line}: {where}netlist = \"{value}\": no such file {found} (a netlist is read "
                          f"from the folder of {path.name})")
    return str(found)


def check_rows(rows, path, line, where):
    if (not isinstance(rows, list) or not all(isinstance(row, list) for row in rows)
            or not all(isinstance(name, str) for row in rows for name in row)):
        raise LayoutError(f"{path}:{line}: {where}rows must be a list of rows, each a list of group or "
                          f"device names in quotes, such as rows = [[\"pair\"], [\"tail\"]]")
    if not 1 <= len(rows) <= 2:
        raise LayoutError(f"{path}:{line}: {where}{len(rows)} rows given; a cell is drawn in one or two rows")


def read_plan(path):
    """Read layout.toml: cells, their rows and groups."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    text = path.read_text()
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise LayoutError(f"{path}: {problem}") from None
    top, tables = key_lines(text)
    heads = {table.kind: table.line for table in reversed(tables)}
    unknown_keys(data, TOP_KEYS, path, dict(heads, **top), "top")
    if "kit" not in data:
        raise LayoutError(f"{path}: no kit is given; write kit = \"{kit.NAME}\" at the top")
    try:
        kit.check_name(data["kit"])
    except ValueError as problem:
        raise LayoutError(f"{path}:{top.get('kit', 0)}: {problem}") from None
    design = data.get("design", path.parent.name)
    if "design" in data and (not isinstance(design, str) or not re.match(r"[A-Za-z_][A-Za-z0-9_]*$", design)):
        raise LayoutError(f"{path}:{top.get('design', 0)}: design must be a plain identifier, because it names "
                          f"the sized netlist")
    cells = {}
    for table, place in read_tables(data, "cell", path, tables):
        where = f"cell {table.get('name', '?')}: "
        unknown_keys(table, CELL_KEYS, path, place.keys, "cell", where, place.line)
        for key in ("name", "netlist", "rows"):
            if key not in table:
                raise LayoutError(f"{path}:{place.line}: {where}no {key} is given; {KEY_WORDS['cell']}")
        if not isinstance(table["name"], str) or not re.match(r"[A-Za-z_][A-Za-z0-9_]*$", table["name"]):
            raise LayoutError(f"{path}:{place.keys['name']}: {where}the name must be a plain identifier, "
                              f"because it names the subcircuit")
        if table["name"] in cells:
            raise LayoutError(f"{path}:{place.line}: {where}the cell is defined twice")
        check_rows(table["rows"], path, place.keys.get("rows", place.line), where)
        netlist_file = netlist_path(path, table["netlist"], place.keys.get("netlist", place.line), where)
        cells[table["name"]] = Cell(table["name"], netlist_file, table["rows"], file=str(path), line=place.line)
        read_instance(cells[table["name"]], table, place, path, where)
    for table, place in read_tables(data, "group", path, tables):
        name = table.get("name", "?")
        where = f"{path}:{place.line}: group {name}"

        def at(key):
            return f"{path}:{place.keys.get(key, place.line)}: group {name}"

        unknown_keys(table, GROUP_KEYS, path, place.keys, "group", f"group {name}: ", place.line)
        for key in ("name", "cell", "devices"):
            if key not in table:
                raise LayoutError(f"{where} has no {key}; {KEY_WORDS['group']}")
        if not isinstance(table["name"], str) or not re.match(r"[A-Za-z_][A-Za-z0-9_]*$", table["name"]):
            raise LayoutError(f"{at('name')}: the name must be a plain identifier, because the sized netlist "
                              f"names the group's dummy gates after it")
        if table["cell"] not in cells:
            raise LayoutError(f"{at('cell')} names the cell {table['cell']}, which is not defined")
        devices = table["devices"]
        if not isinstance(devices, list) or not devices or not all(isinstance(d, str) for d in devices):
            raise LayoutError(f"{at('devices')}: devices must be a list of device names in quotes")
        for key in ("pattern", "node"):
            if not isinstance(table.get(key, ""), str):
                raise LayoutError(f"{at(key)}: {key} must be written in quotes")
        group = Group(**table, file=str(path), line=place.line, keys=place.keys)
        if group.folds is not None and (not whole(group.folds) or group.folds < 1):
            raise LayoutError(f"{at('folds')}: folds must be a whole number, at least 1")
        if not whole(group.end_columns) or group.end_columns not in (1, 2):
            raise LayoutError(f"{at('end_columns')}: end_columns must be 1 or 2")
        if not isinstance(group.dummies, bool):
            raise LayoutError(f"{at('dummies')}: dummies must be true or false")
        if group.scenario is None:
            group.scenario = 2 if group.dummies else 4
        if not whole(group.scenario) or group.scenario not in capacitance.SCENARIOS:
            raise LayoutError(f"{at('scenario')}: scenario must be 1, 2, 3 or 4")
        if capacitance.SCENARIOS[group.scenario][0] != group.dummies:
            raise LayoutError(f"{at('scenario')}: scenario {group.scenario} is for stacks "
                              f"{'with' if capacitance.SCENARIOS[group.scenario][0] else 'without'} dummies, "
                              f"while dummies is {str(group.dummies).lower()} (1 and 2 with dummies, 3 and 4 without)")
        try:
            junction.check_bias(group.bias)
        except ValueError as problem:
            raise LayoutError(f"{at('bias')}: {problem}") from None
        if group.bias and not group.node:
            raise LayoutError(f"{at('bias')}: bias is given, but no node")
        check_budget(group, at)
        check_twins(group, at)
        check_capacitor_keys(group, at)
        cells[group.cell].groups[group.name] = group
    if not cells:
        raise LayoutError(f"{path}: defines no cell")
    blocks = {}
    for table, place in read_tables(data, "block", path, tables):
        where = f"block {table.get('name', '?')}: "
        unknown_keys(table, BLOCK_KEYS, path, place.keys, "block", where, place.line)
        for key in ("name", "netlist"):
            if key not in table:
                raise LayoutError(f"{path}:{place.line}: {where}no {key} is given; {KEY_WORDS['block']}")
        name = table["name"]
        if not isinstance(name, str) or not re.match(r"[A-Za-z_][A-Za-z0-9_]*$", name):
            raise LayoutError(f"{path}:{place.keys['name']}: {where}the name must be a plain identifier, because it "
                              f"names the subcircuit")
        if name in cells or name in blocks:
            raise LayoutError(f"{path}:{place.keys['name']}: {where}{name} is already a cell or block")
        netlist_file = netlist_path(path, table["netlist"], place.keys.get("netlist", place.line), where)
        blocks[name] = Block(name, netlist_file, str(path), place.line)
    return Plan(str(path), data["kit"], design, cells, read_currents(data, path, tables, cells), blocks)


def check_budget(group, at):
    """Stop on a capacitance budget that is no positive number of fF, or that has no node to bound."""
    value = group.budget_ff
    if value is None:
        return
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LayoutError(f"{at('budget_ff')}: budget_ff must be a number of fF, such as budget_ff = 25.0")
    if value <= 0:
        raise LayoutError(f"{at('budget_ff')}: budget_ff = {value:g} fF; a budget must be above 0 fF")
    if not group.node:
        raise LayoutError(f"{at('budget_ff')}: budget_ff is given, but no node whose capacitance it bounds")


def check_twins(group, at):
    """Stop on twins that are not a list of net names, or that have no named node."""
    if group.twins is None:
        return
    if not isinstance(group.twins, list) or not all(isinstance(net, str) and net for net in group.twins):
        raise LayoutError(f"{at('twins')}: twins must be a list of net names in quotes, such as twins = [\"outp\"]")
    if not group.node:
        raise LayoutError(f"{at('twins')}: twins are given, but no node whose twins they are")
    if any(net.lower() == group.node.lower() for net in group.twins):
        raise LayoutError(f"{at('twins')}: twins names the node {group.node} itself")


def check_pattern(group):
    """Stop on a pattern whose letters are not exactly the group's devices, or whose centroids differ."""
    pattern = group.pattern
    if not pattern:
        return
    where = f"{group.file}:{group.keys.get('pattern', group.line)}: group {group.name}"
    letters = {chr(ord("A") + index): device for index, device in enumerate(group.devices)}
    named = ", ".join(f"{letter} for {device}" for letter, device in letters.items())
    stray = sorted(set(letter for letter in pattern if letter not in letters))
    if stray:
        raise LayoutError(f"{where}: the pattern {pattern} holds {', '.join(stray)}, which names no device; "
                          f"the letters of a group of {len(letters)} are {named}")
    missing = [f"{device} ({letter})" for letter, device in letters.items() if letter not in pattern]
    if missing:
        raise LayoutError(f"{where}: the pattern {pattern} leaves out {', '.join(missing)}; its letters are {named}")
    centroids = {letter: sum(place for place, found in enumerate(pattern) if found == letter) / pattern.count(letter)
                 for letter in letters}
    if len({round(value, 9) for value in centroids.values()}) > 1:
        places = ", ".join(f"{letters[letter]} {value:g}" for letter, value in centroids.items())
        raise LayoutError(f"{where}: the pattern {pattern} is not common-centroid, because its centroids differ "
                          f"({places} units from the left end); the rule of a matched group is one centroid for "
                          f"every device, as in ABBA")


def find_device(circuit, name, group):
    for device in circuit.devices.values():
        if device.name.lower() in (name.lower(), "x" + name.lower()):
            return device
    raise LayoutError(f"{group.origin()}: names the device {name}, which the circuit {circuit.name} "
                      f"of {circuit.file}:{circuit.line} does not hold")


def located(group, device, cause):
    """A refusal that names the device's netlist line and the group's place in layout.toml."""
    return LayoutError(f"{device.where()}: {device.name} ({group.origin()}): {cause}")


def refuse_foreign(cell, circuit, cells):
    """Stop on every line of a cell that no layout draws: sources, ideal parts, instances, global nets."""
    problems = [(element.line, element.refusal()) for element in circuit.elements]
    for instance in circuit.instances.values():
        where = f"{instance.file}:{instance.line}: {instance.name} is an instance of"
        if instance.subcircuit in cells:
            text = (f"{where} {instance.subcircuit}, a cell of {cell.file}; the sizer sizes and draws every "
                    f"cell alone, and placing cells in a block is not built yet")
        else:
            made = "defined in this file" if instance.defined else "not defined in this file"
            text = (f"{where} the subcircuit '{instance.subcircuit}' ({made}); the sizer draws kit devices at "
                    f"one level, so netlist the cell flat (xschem's flat_netlist option) or size "
                    f"'{instance.subcircuit}' as a cell of its own")
        problems.append((instance.line, text))
    for device, pin, net in circuit.grounds:
        if net.lower() in netlist.GROUNDS:
            fix = (f"which ngspice takes as its ground node under either name, so join it to a ground port of the "
                   f"cell with a name of its own (vss, say)")
        else:
            fix = (f"which a .global line makes global in ngspice, so make {net} a port of the cell (an iopin "
                   f"named {net} in xschem, in place of a global label)")
        problems.append((device.line, f"{device.where()}: {device.name} has its {pin} on {net}, {fix}"))
    if problems:
        lines = [text for _, text in sorted(problems)]
        lines.append(f"{cell.origin()}: the cell holds elements that no layout draws (listed above)")
        raise LayoutError("\n".join(lines))


def check_nodes(cell, circuit):
    """Stop where a group names a node that is no net of its cell."""
    nets = {net.lower(): net for net in circuit.nets()}
    joined = {old.lower(): new for old, new in circuit.joined.items()}
    for group in cell.groups.values():
        if group.node and group.node.lower() not in nets:
            reason = f", because an ammeter joined it to {joined[group.node.lower()]}" \
                if group.node.lower() in joined else ""
            raise LayoutError(f"{group.origin()}: the node {group.node} is no net of the cell {cell.name}{reason}")


def short_name(device):
    return device.name[1:] if device.name[:1] in "Xx" else device.name


def unit_edges(group, devices):
    """Edges of the diffusion graph, each device split into the units of the group's pattern."""
    letters = [chr(ord("A") + index) for index in range(len(devices))]
    edges = []
    for letter, device in zip(letters, devices):
        units = group.pattern.count(letter) if group.pattern else 1
        if group.pattern and units == 0:
            raise located(group, device, f"the pattern {group.pattern} leaves it out")
        width = device.total_width / units
        if not rules.on_grid(width):
            raise located(group, device, f"the pattern {group.pattern} splits its {device.total_width:g} um into "
                                         f"{units} units of {width:g} um, off the 5 nm grid")
        for unit in range(units):
            edges.append((short_name(device), device.pins["s"], device.pins["d"], width, unit))
    return edges


def check_group_devices(group, devices):
    first = devices[0]
    for device in devices[1:]:
        if device.model != first.model:
            raise located(group, device, f"{device.model} in a group of {first.model} ({short_name(first)})")
    if first.model not in kit.DRAWN:
        drawn = " and ".join(sorted(kit.DRAWN))
        raise located(group, first, f"{first.model} has no layout primitive (the sizer draws {drawn})")
    least = max(rules.MIN_LENGTH, rules.MIN_LENGTH_KIT[first.model])
    for device in devices:
        if not rules.on_grid(device.width):
            raise located(group, device, f"W = {device.width:g} um is off the 5 nm grid")
        if device.length < least - 1e-9:
            raise located(group, device, f"L = {device.length:g} um is under the least drawn length of "
                                         f"{least:g} um")
        if not rules.on_grid(device.length):
            raise located(group, device, f"L = {device.length:g} um is off the 5 nm grid")
        if device.length != first.length:
            raise located(group, device, f"L = {device.length:g} um in a group of L = {first.length:g} um "
                                         f"({short_name(first)})")
        if device.params.get("nf", 1) != 1:
            raise located(group, device, "gives nf; the sizer chooses the fingers")
        if device.pins["b"] != first.pins["b"]:
            raise located(group, device, f"its body is {device.pins['b']}, while {short_name(first)} sits "
                                         f"on {first.pins['b']}")
    return kit.device(first.model)


def islands_of(group, edges):
    """The islands of a group: connected parts, or every unit alone where a pattern group falls apart."""
    parts = folding.components(edges)
    if group.pattern and len(parts) > 1:
        names, order, seen = list(dict.fromkeys(edge.device for edge in edges)), [], {}
        for letter in group.pattern:
            device = names[ord(letter) - ord("A")]
            unit = seen.get(device, 0)
            seen[device] = unit + 1
            order.append([next(edge for edge in edges if edge.device == device and edge.unit == unit)])
        return order
    return parts


def size_group(group, circuit, mirror):
    """The fold options of one group: its drawable choices within the node's budget, least capacitance first.

    mirror is the {net: net} of the group's whole cell, from which the node's twins are taken.
    """
    check_pattern(group)
    devices = [find_device(circuit, name, group) for name in group.devices]
    entry = check_group_devices(group, devices)
    try:
        return fold_options(group, devices, entry, mirror)
    except LayoutError:
        raise
    except ValueError as problem:
        raise located(group, devices[0], str(problem)) from None


@dataclass
class Options:
    """The drawable fold choices of a group, the least figure at its node and the budget that bounds it.

    The figure is the named node's capacitance as drawn, or the worse side of the node and its twins.
    """
    results: list
    least: float = None
    budget: float = None
    budget_from: str = ""
    twins: list = field(default_factory=list)


def fold_group(group, devices, entry, mirror):
    """The group's choice of least figure at its named node, or at the N_F that layout.toml sets."""
    return fold_options(group, devices, entry, mirror).results[0]


def fold_options(group, devices, entry, mirror):
    """The fold choices of a group whose devices have been checked.

    Where layout.toml names a node and sets no folds, every admissible N_F and node place is tried in order of
    capacitance, and each one that gives a trail, passes the matching check and keeps the node's figure within
    its budget is an option of the cell's search. The budget is budget_ff, or the least figure plus 10 %.
    """
    plan = fold_plan(group, devices, entry)
    least = node_choices(group, plan)
    twins = twin_nets(group, devices, mirror) if group.node else []
    if group.folds is not None or not least:
        return set_folds_options(group, devices, plan, least, twins)

    # Find the least figure, which no later choice can undercut once the node alone exceeds it
    built, first, best = [], None, None
    budget = group.budget_ff
    for index, choice in enumerate(least):
        if best is not None:
            limit = max(budget, best) if budget is not None else best * (1 + BUDGET_MARGIN)
            if choice.capacitance > limit + 1e-9:
                break
        result = with_folds(plan, choice.folds, choice.position, "footprint")
        try:
            result["stacks"] = island_trails(group, result)
            check_matching(group, result)
        except ValueError as problem:
            first = first or problem
            continue
        figure = max(drawn_capacitance(group, result, net) for net in [group.node] + twins)
        built.append((figure, index, dict(result, least=least[0], chosen=choice, figure=figure)))
        best = figure if best is None else min(best, figure)
    if not built:
        raise first

    # Keep the choices within the budget, the least figure first
    built.sort(key=lambda item: (round(item[0], 9), item[1]))
    options = Options([], best, budget, "layout.toml", twins)
    if budget is None:
        options.budget, options.budget_from = best * (1 + BUDGET_MARGIN), "least plus 10 %"
    elif budget < best - 1e-9:
        raise LayoutError(f"{group.file}:{group.keys.get('budget_ff', group.line)}: group {group.name}: "
                          f"budget_ff = {budget:g} fF is under the least capacitance of the node {group.node}, "
                          f"{best:.4f} fF{twin_words(twins)} at N_F = {built[0][2]['folds']} "
                          f"({built[0][2]['position']})")
    options.results = [result for figure, _, result in built if figure <= options.budget + 1e-9]
    return options


def set_folds_options(group, devices, plan, least, twins):
    """The one option of a group whose N_F layout.toml sets, or of a group without a named node (N_F = 1)."""
    folds = group.folds or 1
    if folds not in plan["admissible_folds"]:
        raise located(group, devices[0], f"N_F = {folds} is not admissible for W_g = {plan['unit_width']:g} um "
                                         f"and M = {plan['fragments']} (admissible: {plan['admissible_folds'][:12]})")
    chosen_by = "layout.toml" if group.folds else "default"

    # Try the node's places at this N_F in order, weighing twins by their worse side
    best = None
    for choice in [choice for choice in least if choice.folds == folds][:CHOICE_ATTEMPTS]:
        result = with_folds(plan, choice.folds, choice.position, chosen_by)
        try:
            result["stacks"] = island_trails(group, result)
            check_matching(group, result)
        except ValueError:
            continue
        figure = max(drawn_capacitance(group, result, net) for net in [group.node] + twins)
        if best is None or figure < best[0] - 1e-9:
            best = (figure, dict(result, least=least[0], chosen=choice, figure=figure))
    if best is None:
        result = with_folds(plan, folds, None, chosen_by)
        result["stacks"] = island_trails(group, result)
        check_matching(group, result)
        figure = max(drawn_capacitance(group, result, net) for net in [group.node] + twins) if least else None
        best = (figure, dict(result, least=least[0] if least else None, figure=figure))
    figure, result = best

    # Hold a set N_F to a budget that layout.toml gives
    budget = group.budget_ff
    if budget is not None and figure > budget + 1e-9:
        raise LayoutError(f"{group.file}:{group.keys.get('budget_ff', group.line)}: group {group.name}: folds = "
                          f"{folds} gives the node {group.node} {figure:.4f} fF{twin_words(twins)}, over "
                          f"budget_ff = {budget:g} fF")
    return Options([result], None, budget, "layout.toml" if budget is not None else "", twins)


def twin_words(twins):
    return f" (the worse side of it and {', '.join(twins)})" if twins else ""


def twin_nets(group, devices, mirror):
    """The nets that weigh as the named node's twins: those layout.toml names, or else its mirror image.

    The mirror image is taken from mirror, the {net: net} of every matched pair of the whole cell, and must be
    a drain or source of the group. A net that one pin keeps and another swaps, a diode net anywhere in the
    cell and a supply are no twins. A matched pair is only as good as its worse side, so the sizer weighs the
    node and its twins alike.
    """
    spelled = {}
    for device in devices:
        for pin in ("d", "s"):
            spelled.setdefault(device.pins[pin].lower(), device.pins[pin])
    if group.twins is not None:
        for net in group.twins:
            if net.lower() not in spelled:
                raise LayoutError(f"{group.file}:{group.keys.get('twins', group.line)}: group {group.name}: the "
                                  f"twin {net} is no drain or source of the group's devices (those are "
                                  f"{', '.join(sorted(spelled.values()))})")
        return list(dict.fromkeys(spelled[net.lower()] for net in group.twins))
    if not group.pattern or not group.node:
        return []
    image = mirror.get(group.node.lower())
    if image is None or image not in spelled:
        return []
    return [spelled[image]]


def node_net(islands, name):
    """The drain or source net of the islands that a node name of layout.toml stands for, or None."""
    return next((net for island in islands for edge in island for net in (edge.source, edge.drain)
                 if net.lower() == name.lower()), None)


def with_folds(plan, folds, position, chosen_by):
    return dict(plan, folds=folds, position=position, chosen_by=chosen_by,
                finger_width=folding.finger_width(plan["unit_width"], plan["fragments"], folds))


def junction_of(group, plan):
    """(C_A, C_P, C_P along the gate) of the group's model at tt and the node's bias, in fF/um2 and fF/um."""
    try:
        found = junction.junction(plan["model"], "tt")
    except (junction.ModelError, kit.KitError) as problem:
        raise located(group, plan["devices"][0], f"cannot read the kit's junction capacitance: {problem}") from None
    return found.per_area(group.bias), found.per_perimeter(group.bias), found.per_gate_edge(group.bias)


def island_closed(plan, island):
    return not (plan["open"] and folding.odd_vertices(island))


def node_choices(group, plan):
    """Every N_F and position of the named node, least capacitance first, or [] for a group without one."""
    if not group.node:
        return []
    per_area, per_perimeter, per_gate = junction_of(group, plan)
    inner, end = predict.constants(plan["model"], plan["length"], group.end_columns)
    node = node_net(plan["islands"], group.node)
    if node is None:
        raise located(group, plan["devices"][0], f"the node {group.node} is no drain or source of the group")
    return capacitance.choices(plan["islands"], [island_closed(plan, island) for island in plan["islands"]], node,
                               plan["fragments"], plan["unit_width"], plan["admissible_folds"], plan["length"],
                               group.scenario, inner, end, per_area, per_perimeter, per_gate)


def fold_plan(group, devices, entry):
    """The diffusion graph of a group, its islands, M and the finger width at the group's N_F."""
    raw = unit_edges(group, devices)
    unit_width = folding.group_width([width for *_, width, _ in raw])
    if unit_width < entry.min_width - 1e-9:
        widths = ", ".join(f"{width:g}" for width in dict.fromkeys(width for *_, width, _ in raw))
        raise located(group, devices[0], f"W_g = gcd({widths}) = {unit_width:g} um is under the smallest width "
                                         f"{entry.min_width:g} um, so its devices cannot share one finger width; "
                                         f"choose widths with a larger common divisor or size them apart")
    counts = folding.multiplicities([width for *_, width, _ in raw], unit_width)
    edges = [folding.Edge(name, source, drain, count, unit)
             for (name, source, drain, _, unit), count in zip(raw, counts)]
    islands = islands_of(group, edges)

    # fragmentation over the whole group
    odd = [island for island in islands if folding.odd_vertices(island)]
    fragments, open_trail = 1, False
    if odd:
        fragments, open_trail = folding.fragmentation(odd[0], unit_width, entry.min_width)
        for island in odd[1:]:
            if folding.fragmentation(island, unit_width, entry.min_width) != (fragments, open_trail):
                raise located(group, devices[0], "its islands need different fragmentations")
    admissible = folding.admissible_folds(unit_width, fragments, entry.min_width)
    return {
        "devices": devices,
        "model": entry.model,
        "length": devices[0].length,
        "unit_width": unit_width,
        "multiplicities": {f"{edge.device}.{edge.unit}": edge.count for edge in edges},
        "fragments": fragments,
        "open": open_trail,
        "admissible_folds": admissible,
        "islands": islands,
    }


def matched(group, plan, fingers):
    """True where a one-island group drawn as fingers passes the matching check."""
    try:
        check_matching(group, dict(plan, stacks=[fingers]))
    except LayoutError:
        return False
    return True


def stack_ends(plan, island):
    """Which nets may end a closed trail, so that the named node takes its chosen position."""
    node = plan.get("node")
    if not any(node in (edge.source, edge.drain) for edge in island):
        return lambda net: True
    if plan["position"] == "closed_end":
        return lambda net: net == node
    if plan["position"] == "inner":
        return lambda net: net != node
    return lambda net: True


def island_trails(group, plan):
    """The fingers of every island in gate order, mirror-symmetric where a pattern group is one island."""
    stacks = []
    islands, fragments, folds = plan["islands"], plan["fragments"], plan["folds"]
    plan = dict(plan, node=node_net(islands, group.node) if group.node else None)
    for island in islands:
        closed = island_closed(plan, island)
        ends = stack_ends(plan, island)
        if group.pattern and len(islands) == 1 and closed:
            order = written_order(group, [short_name(device) for device in plan["devices"]], island,
                                  fragments * folds)
            fingers = folding.symmetric_trail(island, fragments, folds, group.pattern,
                                              accept=lambda found: matched(group, plan, found),
                                              admissible=plan["admissible_folds"], ends=ends,
                                              written=order if unit_fingers(group, island, fragments * folds) <= 2
                                              else None)
        elif closed:
            nets = list(dict.fromkeys(net for edge in island for net in (edge.source, edge.drain)))
            start = next((net for net in nets if ends(net)), None)
            if start is None:
                raise ValueError(f"no net of the island {', '.join(nets)} can end its stack")
            fingers = folding.euler_trail(island, fragments, folds, start=start, closed=True)
        else:
            start = min(folding.odd_vertices(island), key=lambda net: net != island[0].source)
            fingers = folding.euler_trail(island, fragments, folds, start=start, closed=False)
        stacks.append(fingers)
    return stacks


def unit_fingers(group, edges, factor):
    """The most fingers that one unit of a pattern group's devices takes."""
    return max(edge.count * factor for edge in edges)


def written_order(group, names, edges, factor):
    """The device of every finger, in the order that the pattern writes its units."""
    per_unit = {edge.device: edge.count * factor for edge in edges}
    return [names[ord(letter) - ord("A")] for letter in group.pattern
            for _ in range(per_unit[names[ord(letter) - ord("A")]])]


def finger_positions(stacks, dummies):
    """Each finger's place along the row, in gate pitches, islands side by side with one pitch between them."""
    places, offset = [], 0
    for fingers in stacks:
        start = offset + (1 if dummies else 0)
        places.append([start + index for index in range(len(fingers))])
        offset = start + len(fingers) + (1 if dummies else 0) + 1
    return places


def check_matching(group, result):
    """Common centroid, equal chirality and equal drawing of every device of a pattern group."""
    if not group.pattern:
        return
    devices = result["devices"]
    places = finger_positions(result["stacks"], group.dummies)
    centroids, chirality, shapes = {}, {}, {}
    for device in devices:
        name, source = short_name(device), device.pins["s"]
        where = [place for stack, row in zip(result["stacks"], places)
                 for finger, place in zip(stack, row) if finger.device == name]
        centroids[name] = sum(where) / len(where)
        chirality[name] = (sum(f.left == source for s in result["stacks"] for f in s if f.device == name),
                           sum(f.right == source for s in result["stacks"] for f in s if f.device == name))
        shapes[name] = device_shape(result["stacks"], name, source, group.dummies)
    first = short_name(devices[0])
    why = ""
    if result["open"] and len(result["stacks"]) == 1:
        why = (f"; M = 2 is ruled out at W_g = {result['unit_width']:g} um, so the group is one open trail, "
               f"whose two ends lie on different nets and which therefore has no mirror image")
    widths = {short_name(device): device.total_width for device in devices}
    named = {short_name(device): device for device in devices}
    for name in centroids:
        if abs(centroids[name] - centroids[first]) > 1e-9:
            raise located(group, named[name], f"common centroid broken, {first} at {centroids[first]:g} "
                                              f"and {name} at {centroids[name]:g} gate pitches{why}")
        left, right = chirality[name]
        if left * sum(chirality[first]) != chirality[first][0] * (left + right):
            raise located(group, named[name], f"chirality differs, {first} {chirality[first]} "
                                              f"and {name} {chirality[name]} (source left, source right){why}")
        twin = next(other for other in centroids if widths[other] == widths[name])
        if shapes[name] != shapes[twin]:
            raise located(group, named[name], f"{twin} and {name} are drawn differently "
                                              f"(islands and regions {shapes[twin]} against {shapes[name]})")


def device_shape(stacks, name, source, dummies):
    """How a device is drawn: its islands, and every diffusion region it touches (side, end or inner, sharers)."""
    islands, sides = 0, []
    for fingers in stacks:
        if not any(finger.device == name for finger in fingers):
            continue
        islands += 1
        chain = [(f.device, f.left, f.right) for f in fingers]
        for region in diffusion.regions(chain, dummies, 1.0, 2.0):
            for gate in region.neighbours:
                if gate == name:
                    sides.append(("s" if region.net == source else "d", region.length, len(region.neighbours)))
    return islands, sorted(sides)


def instances(fingers, width):
    """Split a device of `fingers` fingers into the fewest equal instances the models accept."""
    total = fingers * width
    count = max(1, math.ceil(total / kit.MAX_MODEL_WIDTH - 1e-9))
    while fingers % count or fingers // count * width > kit.MAX_MODEL_WIDTH + 1e-9:
        count += 1
        if count > fingers:
            raise LayoutError(f"cannot split {fingers} fingers of {width:g} um under {kit.MAX_MODEL_WIDTH:g} um")
    return count, fingers // count


def every_group(cell, circuit):
    """{name: Group} of a cell's groups and of each device that no group holds, which is sized alone."""
    grouped = {id(find_device(circuit, name, group)) for group in cell.groups.values() for name in group.devices}
    groups = dict(cell.groups)
    for device in circuit.devices.values():
        if id(device) not in grouped:
            groups[short_name(device)] = Group(short_name(device), cell.name, [short_name(device)], file=cell.file)
    return groups


def cell_options(cell, cells=(), circuit=None):
    """(circuit, groups, {name: Options}) of a cell: every group and every device sized alone."""
    circuit = circuit or netlist.read_cell(cell.netlist, cell.name)
    refuse_foreign(cell, circuit, cells)
    check_nodes(cell, circuit)
    groups = every_group(cell, circuit)
    mirror = cell_mirror(circuit, groups)
    options = {}
    for name, group in groups.items():
        options[name] = size_group(group, circuit, mirror)
        for result in options[name].results:
            for device in result["devices"]:
                fingers = sum(1 for stack in result["stacks"] for finger in stack
                              if finger.device == short_name(device))
                if abs(fingers * result["finger_width"] - device.total_width) > 1e-6:
                    raise located(group, device, f"{fingers} fingers of {result['finger_width']:g} um "
                                                 f"do not make its {device.total_width:g} um")
    placed = [name for row in cell.rows for name in row]
    for name, group in groups.items():
        if name not in placed:
            raise located(group, options[name].results[0]["devices"][0], f"is in no row of {cell.origin()}")
    for name in placed:
        if name not in groups:
            raise LayoutError(f"{cell.origin()}: a row names {name}, which is no group or device")
    return circuit, groups, options


def size_cell(cell, cells=(), circuit=None):
    """Size every group of a cell, with the fold choices of least predicted area."""
    circuit, groups, options = cell_options(cell, cells, circuit)
    ranked, _ = fold_search(cell, circuit, groups, options)
    return circuit, groups, ranked[0]


def fold_search(cell, circuit, groups, options):
    """([results] of the best fold combinations, least predicted cell area first, and the search's summary).

    Every combination of the groups' options is tried while there are at most MOST_COMBINATIONS. Past that the
    groups choose in row order, bottom row first and left to right, each taking its least area with the groups
    before it at their choice and those after it at their least figure. Equal areas go to the lesser figures,
    group by group in row order.
    """
    order = [name for row in cell.rows for name in row]
    free = [name for name in order if len(options[name].results) > 1]
    base = {name: options[name].results[0] for name in groups}
    count = math.prod(len(options[name].results) for name in free)

    def results_of(picks):
        return dict(base, **{name: options[name].results[index] for name, index in zip(free, picks)})

    def area(picks):
        return round(predict.footprint(cell_dict(cell, circuit, groups, results_of(picks)))["area_um2"], 6)

    # Score every combination, or choose group by group
    if not free:
        scored, method = [(None, ())], "one combination"
    elif count <= MOST_COMBINATIONS:
        scored = sorted((area(picks), picks)
                        for picks in itertools.product(*(range(len(options[name].results)) for name in free)))
        method = "every combination"
    else:
        picks = [0] * len(free)
        for place, name in enumerate(free):
            picks[place] = min((area(picks[:place] + [index] + picks[place + 1:]), index)
                               for index in range(len(options[name].results)))[1]
        scored, method = [(area(picks), tuple(picks))], "greedy in row order"
    summary = {"groups": free, "combinations": count, "searched": method, "limit": MOST_COMBINATIONS,
               "predicted_area_um2": scored[0][0]}
    return [results_of(picks) for _, picks in scored[:CHOICE_ATTEMPTS]], summary


def stack_dict(group, result, index, fingers):
    pins = {short_name(d): d.pins for d in result["devices"]}
    return {
        "name": f"{group.name}.{index}",
        "group": group.name,
        "dummies": group.dummies,
        "end_columns": group.end_columns,
        "fingers": [{"device": f.device, "gate": pins[f.device]["g"], "left": f.left, "right": f.right,
                     "source": pins[f.device]["s"], "drain": pins[f.device]["d"],
                     "width": result["finger_width"], "length": result["length"]} for f in fingers],
    }


def cell_dict(cell, circuit, groups, results):
    rows = []
    for row in cell.rows:
        models = {results[name]["model"] for name in row}
        bodies = {d.pins["b"] for name in row for d in results[name]["devices"]}
        if len(models) != 1 or len(bodies) != 1:
            found = ", ".join(f"{d.name} ({d.model} on {d.pins['b']}, {d.where()})"
                              for name in row for d in results[name]["devices"])
            raise LayoutError(f"{cell.origin()}: the row {row} mixes devices or bodies: {found}")
        stacks = [stack_dict(groups[name], results[name], index, fingers)
                  for name in row for index, fingers in enumerate(results[name]["stacks"])]
        rows.append({"device": models.pop(), "body": bodies.pop(), "stacks": stacks})
    return {"ports": circuit.ports, "rows": rows, "mirrored": mirrored_pairs(groups, results, rows)}


def device_facts(devices):
    """{name: {"total_width", "length", "pins"}} of devices, as the twin rule reads them."""
    return {short_name(d): {"total_width": d.total_width, "length": d.length, "pins": d.pins} for d in devices}


def cell_mirror(circuit, groups):
    """{net: net} of the nets that a cell's common-centroid groups mirror, nets in lower case.

    groups holds every group of the cell and every device sized alone, whose diode nets and supplies have no
    twin either.
    """
    return twins.mirrored_nets([{"pattern": group.pattern,
                                 "devices": device_facts(find_device(circuit, name, group) for name in group.devices)}
                                for group in groups.values()])


def mirrored_pairs(groups, results, rows):
    """[[a, b]] of the nets that the cell's common-centroid groups mirror, named as the rows name them."""
    found = [{"pattern": group.pattern, "devices": device_facts(results[name]["devices"])}
             for name, group in groups.items()]
    names = {}
    for row in rows:
        for stack in row["stacks"]:
            for finger in stack["fingers"]:
                for net in (finger["gate"], finger["left"], finger["right"]):
                    names.setdefault(net.lower(), net)
    return [[names[a], names[b]] for a, b in twins.pairs(twins.mirrored_nets(found))
            if a in names and b in names]


def group_summary(group, result, options=None):
    devices = {}
    for device in result["devices"]:
        name = short_name(device)
        fingers = sum(1 for stack in result["stacks"] for finger in stack if finger.device == name)
        try:
            count, per_instance = instances(fingers, result["finger_width"])
        except LayoutError as problem:
            raise located(group, device, str(problem)) from None
        devices[name] = {"total_width": device.total_width, "length": device.length, "fingers": fingers,
                         "instances": count, "fingers_per_instance": per_instance, "pins": device.pins}
    return {
        "cell": group.cell,
        "model": result["model"],
        "pattern": group.pattern,
        "node": group.node,
        "unit_width": result["unit_width"],
        "multiplicities": result["multiplicities"],
        "fragments": result["fragments"],
        "open_trail": result["open"],
        "folds": result["folds"],
        "folds_from": result["chosen_by"],
        "admissible_folds": result["admissible_folds"],
        "finger_width": result["finger_width"],
        "islands": len(result["stacks"]),
        "node_capacitance": node_summary(group, result, options),
        "devices": devices,
    }


def drawn_capacitance(group, result, node=None):
    """The junction capacitance in fF of the named node, or of another net, counted on the stacks as drawn."""
    per_area, per_perimeter, per_gate = junction_of(group, result)
    inner, end = predict.constants(result["model"], result["length"], group.end_columns)
    regions = capacitance.scenario_regions(group.scenario, result["finger_width"], inner, end)
    node = node_net(result["islands"], node or group.node)
    chains = [[(f.device, f.left, f.right) for f in fingers] for fingers in result["stacks"]]
    return capacitance.counted_capacitance(chains, node, group.dummies, regions, per_area, per_perimeter, per_gate)


def node_summary(group, result, options=None):
    """The named node's capacitance as drawn, its twins, its budget and the least choice, or None without a
    named node."""
    least = result.get("least")
    if least is None:
        return None
    summary = {
        "node": group.node,
        "scenario": group.scenario,
        "bias_v": group.bias,
        "capacitance_ff": round(drawn_capacitance(group, result), 4),
        "position": result.get("position"),
        "least": {"folds": least.folds, "position": least.position, "capacitance_ff": round(least.capacitance, 4),
                  "area_um2": round(least.area, 4)},
    }
    if options is not None:
        summary.update({
            "twins": options.twins,
            "worse_side_ff": round(result["figure"], 4),
            "least_ff": None if options.least is None else round(options.least, 4),
            "budget_ff": None if options.budget is None else round(options.budget, 4),
            "budget_from": options.budget_from or None,
            "options": len(options.results),
        })
    return summary


def fold_notes(group, result):
    """A note where layout.toml sets an N_F other than the one of least capacitance at the named node."""
    least = result.get("least")
    if least is None or result["chosen_by"] == "footprint" or least.folds == result["folds"]:
        return []
    return [f"{group.origin()}: folds = {result['folds']} is set, while N_F = {least.folds} gives the node "
            f"{group.node} its least junction capacitance, {least.capacitance:.4g} fF"]


def pattern_notes(group, result):
    """A note where a pattern group's fingers are not drawn in the written order, with the reason."""
    if not group.pattern:
        return []
    names = [short_name(device) for device in result["devices"]]
    letters = {name: chr(ord("A") + index) for index, name in enumerate(names)}
    factor = result["fragments"] * result["folds"]
    edges = [edge for island in result["islands"] for edge in island]
    written = written_order(group, names, edges, factor)
    drawn = [finger.device for fingers in result["stacks"] for finger in fingers]
    if drawn == written:
        return []
    spelled = spelled_order([letters[name] for name in written])
    shown = f"; finger by finger the pattern is {spelled}" if spelled != group.pattern else ""
    stacks = " ".join(spelled_order([letters[f.device] for f in fingers]) for fingers in result["stacks"])
    return [f"{group.origin()}: the pattern {group.pattern} is drawn as {stacks} (a letter for each finger{shown}), "
            f"because {order_reason(group, result, written, letters)}"]


def spelled_order(letters, longest=32):
    """Letters of a finger order, as runs (A2 B4 A2) where they are more than longest."""
    if len(letters) <= longest:
        return "".join(letters)
    runs = []
    for letter in letters:
        if runs and runs[-1][0] == letter:
            runs[-1][1] += 1
        else:
            runs.append([letter, 1])
    return " ".join(f"{letter}{count}" for letter, count in runs)


def order_reason(group, result, written, letters):
    """Why the one-island stack of a pattern group does not follow the written order."""
    island, factor = result["islands"][0], result["fragments"] * result["folds"]
    plan = dict(result, node=node_net(result["islands"], group.node) if group.node else None)
    if not island_closed(result, island):
        return "the group is one open trail, which runs from one of its odd nets to the other"
    obstacle = folding.half_obstacle(island, result["fragments"], result["folds"])
    if obstacle:
        return (f"{obstacle}, so no stack of its fingers is its own mirror image and a closed trail with one centroid "
                f"and equal chirality for every device is drawn instead")
    if written != written[::-1]:
        return ("one diffusion island is drawn as a stack that is its own mirror image, with the same device at the "
                "same distance from both ends, and the written order is not")
    pins = {edge.device: (edge.source, edge.drain) for edge in island}
    half = written[:len(written) // 2]
    if not folding.written_mirror(island, written):
        place = max(folding.ordered_trail(half, pins, start)[1] for start in set(pins[half[0]]))
        return (f"{letters[half[place - 1]]} ({half[place - 1]}) and {letters[half[place]]} ({half[place]}) at "
                f"fingers {place} and {place + 1} share no diffusion net, so no stack takes the written order")
    if unit_fingers(group, island, factor) > 2:
        return (f"a unit of {unit_fingers(group, island, factor)} fingers is interleaved with the others two fingers "
                f"at a time, so that every device is spread over the whole stack")
    stacks = folding.written_mirror(island, written, stack_ends(plan, island))
    if not stacks:
        where = "inside the stack" if plan["position"] == "inner" else "at the stack ends"
        ends = sorted({fingers[0].left for fingers in folding.written_mirror(island, written)})
        return (f"the written order ends the stack on {' or '.join(ends)}, while the fold choice puts the node "
                f"{group.node} {where}")
    return f"{unequal_regions(stacks, island)}, which the drawn order balances"


def unequal_regions(candidates, island):
    """The first pair of matched nets that the best written stack gives unequal diffusion regions."""
    counts = Counter()
    for edge in island:
        counts[edge.device] += edge.count
    best = None
    for fingers in candidates:
        visits = Counter([fingers[0].left] + [finger.right for finger in fingers])
        pins = {edge.device: (edge.drain, edge.source) for edge in island}
        for first, second in itertools.combinations(pins, 2):
            if counts[first] != counts[second]:
                continue
            for kind, one, other in zip(("drains", "sources"), pins[first], pins[second]):
                if one != other and visits[one] != visits[other]:
                    found = (abs(visits[one] - visits[other]), kind, one, first, other, second, visits)
                    best = best if best and best[0] <= found[0] else found
    if best is None:
        return "the written order gives the matched devices' own drain and source nets unequal diffusion"
    _, kind, one, first, other, second, visits = best
    return (f"in the written order the {kind} {one} of {first} and {other} of {second} border {visits[one]} and "
            f"{visits[other]} diffusion regions")


def net_diffusion(group, result):
    """{net: diffusion area in um2} of a group's stacks as drawn, dummies' regions included."""
    inner, end = predict.constants(result["model"], result["length"], group.end_columns)
    areas = {}
    for fingers in result["stacks"]:
        chain = [(finger.device, finger.left, finger.right) for finger in fingers]
        for region in diffusion.regions(chain, group.dummies, inner, end):
            areas[region.net] = areas.get(region.net, 0.0) + region.length * result["finger_width"]
    return areas


def balance_notes(group, result):
    """Notes on matched devices whose own drain or source nets carry unequal diffusion."""
    if not group.pattern:
        return []
    areas = net_diffusion(group, result)
    devices = result["devices"]
    notes = []
    for index, first in enumerate(devices):
        for second in devices[index + 1:]:
            if abs(first.total_width - second.total_width) > 1e-9:
                continue
            for pin, kind in (("d", "drain"), ("s", "source")):
                one, other = first.pins[pin], second.pins[pin]
                if one == other or abs(areas[one] - areas[other]) <= 1e-6:
                    continue
                notes.append(f"{group.origin()}: the {kind} nets {one} of {short_name(first)} and {other} of "
                             f"{short_name(second)} carry {areas[one]:.4g} and {areas[other]:.4g} um2 of diffusion; "
                             f"another N_F (folds) may balance them")
    return notes


def check_drawable(cell, entry, groups, results):
    """Stop where the drawing cannot take a sized cell, naming the groups of the row at fault."""
    try:
        draw.draw_cell(cell.name, entry)
    except ValueError as problem:
        row = isinstance(problem, draw.RowError)
        names = cell.rows[problem.row] if row else [name for names in cell.rows for name in names]
        widest = max(names, key=lambda name: results[name]["finger_width"])
        hint = ""
        if row and problem.latchup:
            hint = (f"; the fingers of {widest} are {results[widest]['finger_width']:g} um wide, so a larger N_F "
                    f"(folds in layout.toml) draws them narrower")
        raise located(groups[widest], results[widest]["devices"][0],
                      f"{cell.origin()} cannot be drawn: {problem}{hint}") from None


def check_drawable_array(cell, entry):
    """Stop where the drawing cannot take a sized resistor cell."""
    try:
        draw.draw_cell(cell.name, entry)
    except ValueError as problem:
        raise LayoutError(f"{cell.file}:{cell.line}: cell {cell.name} cannot be drawn: {problem}") from None


def size(plan):
    """The sizing result of every cell of a plan, as one JSON-ready dict."""
    sized = {"kit": plan.kit, "design": plan.design, "cells": {}, "groups": {}, "resistors": {}, "capacitors": {},
             "netlists": {}, "notes": []}
    for cell in plan.cells.values():
        circuit = netlist.read_cell(cell.netlist, cell.name)
        if any(kit.kind_of(device.model) == "capacitor" for device in circuit.devices.values()):
            entry, summaries, notes = size_capacitor_cell(cell, circuit, set(plan.cells))
            sized["notes"] += circuit.notes + notes
            sized["cells"][cell.name] = entry
            check_drawable_array(cell, entry)
            entry["prediction"] = predict.cell_prediction(entry)
            sized["capacitors"].update(summaries)
            continue
        refuse_capacitor_keys(cell)
        if any(kit.kind_of(device.model) == "resistor" for device in circuit.devices.values()):
            entry, summaries = size_array_cell(cell, circuit, set(plan.cells))
            sized["notes"] += circuit.notes
            sized["cells"][cell.name] = entry
            check_drawable_array(cell, entry)
            entry["prediction"] = predict.cell_prediction(entry)
            sized["resistors"].update(summaries)
            continue
        circuit, groups, options = cell_options(cell, set(plan.cells), circuit)
        ranked, search = fold_search(cell, circuit, groups, options)
        sized["notes"] += circuit.notes

        # Draw the best combination that the drawing takes
        results, first = None, None
        for candidate in ranked:
            entry = cell_dict(cell, circuit, groups, candidate)
            try:
                check_drawable(cell, entry, groups, candidate)
            except LayoutError as problem:
                first = first or problem
                continue
            results = candidate
            break
        if results is None:
            raise first
        sized["cells"][cell.name] = entry
        entry["prediction"] = predict.cell_prediction(entry)
        search["predicted_area_um2"] = entry["prediction"]["footprint"]["area_um2"]
        sized.setdefault("fold_choice", {})[cell.name] = search
        for name, group in groups.items():
            sized["notes"] += (fold_notes(group, results[name]) + pattern_notes(group, results[name])
                               + balance_notes(group, results[name]))
        for name, group in groups.items():
            sized["groups"][f"{cell.name}.{name}"] = group_summary(group, results[name], options[name])

    # Take each block's instances, and the schematic cells that are not sized yet
    ports = {name: cell["ports"] for name, cell in sized["cells"].items()}
    for name, entry in plan.blocks.items():
        try:
            sized.setdefault("blocks", {})[name] = block.read_block(name, entry.netlist, ports, entry.origin())
        except block.BlockError as problem:
            raise LayoutError(f"block {name} of {entry.origin()}: {problem}") from None
        unsized = sized["blocks"][name]["schematic_cells"]
        if unsized:
            sized["notes"].append(f"block {name} of {entry.origin()}: {', '.join(unsized)} "
                                  f"{'is' if len(unsized) == 1 else 'are'} taken with schematic values, not sized "
                                  f"or drawn")
    return sized


# Resistor arrays

MOS_ONLY_KEYS = ("node", "bias", "budget_ff", "twins", "folds", "scenario", "end_columns")


def fixed_width_model(width):
    """The kit's fixed-width res_xhigh_po subcircuit of a strip width, such as res_xhigh_po_1p41."""
    whole, _, fraction = f"{width:.2f}".partition(".")
    return f"{resistor.MODEL}_{whole}p{fraction}"


def resistor_value(device, model):
    """(width, length, resistance) of one schematic resistor, from the kit's model at tt."""
    if not device.model.startswith(resistor.MODEL):
        raise LayoutError(f"{device.where()}: {device.name} is a {device.model}, and the sizer draws resistors "
                          f"in {resistor.MODEL} only")
    fixed = re.search(r"_(\d+)p(\d+)$", device.model)
    width = float(f"{fixed[1]}.{fixed[2]}") if fixed else device.params.get("W")
    length = device.params.get("L")
    if width is None or length is None:
        raise LayoutError(f"{device.where()}: {device.name} gives no {'W' if width is None else 'L'}")
    if device.params.get("m", 1) != 1:
        raise LayoutError(f"{device.where()}: {device.name} has m={device.params['m']:g}, which ngspice ignores on "
                          f"the kit's {resistor.MODEL} subcircuits; repeat the instance instead")
    try:
        return width, length, model.resistance(width, length)
    except ValueError as problem:
        raise LayoutError(f"{device.where()}: {device.name}: {problem}") from None


def resistor_group(group, circuit):
    """The devices of a resistor group, after the keys that only MOS groups take are refused."""
    if not group.dummies:
        raise LayoutError(f"{group.file}:{group.keys.get('dummies', group.line)}: group {group.name}: the rule "
                          f"'dummies' of matched resistors puts a dummy strip at each end of every array, so "
                          f"dummies cannot be false")
    for key in MOS_ONLY_KEYS:
        if key in group.keys:
            raise LayoutError(f"{group.file}:{group.keys[key]}: group {group.name}: {key} is a key of MOS groups, "
                              f"and the group holds resistors")
    check_pattern(group)
    devices = [find_device(circuit, name, group) for name in group.devices]
    if len(devices) > 2 and not group.pattern:
        raise located(group, devices[0], "a resistor group of more than two devices needs a pattern")
    return devices


def strip_counts(group, devices, values, width, model):
    """{device: strip count}: the least count of at least 5 squares, a whole number for each pattern unit, and
    equal within a pair."""
    counts = {}
    for index, device in enumerate(devices):
        units = group.pattern.count(chr(ord("A") + index)) if group.pattern else 1
        try:
            least = resistor.least_count(values[short_name(device)], width, model)
        except ValueError as problem:
            raise located(group, device, str(problem)) from None
        counts[short_name(device)] = -(-least // units) * units
    if len(devices) == 2 and math.isclose(*values.values(), rel_tol=1e-12):
        counts = dict.fromkeys(counts, max(counts.values()))
    return counts


def array_order(cell, groups, members):
    """The devices of a resistor row from left to right, one entry for each strip.

    A row of matched pairs without a pattern is drawn as a mirror image: the first members in row order,
    then the second members in the reverse order. Otherwise each entry is drawn in turn, a pattern group in
    its written order.
    """
    if len(cell.rows) != 1:
        raise LayoutError(f"{cell.file}:{cell.line}: cell {cell.name}: a resistor cell is one array in one row, and {len(cell.rows)} rows "
                          f"are given")
    row = cell.rows[0]
    for name in row:
        if name not in groups:
            raise LayoutError(f"{cell.file}:{cell.line}: cell {cell.name}: a row names {name}, which is no group or device")
    placed = set(row)
    for name, group in groups.items():
        if name not in placed:
            raise located(group, members[name][0], f"is in no row of {cell.origin()}")
    mirrored = [name for name in row if len(members[name]) == 2 and not groups[name].pattern]
    if mirrored and len(mirrored) != len(row):
        raise LayoutError(f"{cell.file}:{cell.line}: cell {cell.name}: the row mixes matched pairs without a pattern ({', '.join(mirrored)}), "
                          f"which are drawn as a mirror image of the row, with other entries")
    if mirrored:
        return ([(name, members[name][0]) for name in row]
                + [(name, members[name][1]) for name in reversed(row)])
    order = []
    for name in row:
        group = groups[name]
        if not group.pattern:
            order += [(name, device) for device in members[name]]
            continue
        units = {letter: group.pattern.count(letter) for letter in set(group.pattern)}
        for letter in group.pattern:
            order.append((name, members[name][ord(letter) - ord("A")], units[letter]))
    return order


def refuse_other_kinds(cell, circuit, kind, reason):
    """Stop on a device of another kind than the cell's own, with its line and the reason."""
    others = [device for device in circuit.devices.values() if kit.kind_of(device.model) != kind]
    if others:
        raise LayoutError(f"{others[0].where()}: {others[0].name} is a {others[0].model} in the {kind} cell "
                          f"{cell.name} ({cell.origin()}); {reason}")


def grouped_devices(cell, circuit, take):
    """(groups, {group: [devices]}) of a cell: its groups' devices as take(group, circuit) finds them, and each
    device that no group names as a group of its own."""
    groups, members = dict(cell.groups), {}
    for name, group in cell.groups.items():
        members[name] = take(group, circuit)
    grouped = {id(device) for found in members.values() for device in found}
    for device in circuit.devices.values():
        if id(device) not in grouped:
            single = Group(short_name(device), cell.name, [short_name(device)], file=cell.file)
            groups[single.name], members[single.name] = single, [device]
    return groups, members


def size_array_cell(cell, circuit, cells=()):
    """The sizing.json entry of a cell of res_xhigh_po resistors, with each group's strips and its notes."""
    refuse_foreign(cell, circuit, cells)
    refuse_other_kinds(cell, circuit, "resistor", "a cell of MOS devices and resistors is not drawn yet, so size "
                                                  "the resistors as a cell of their own")
    model = resistor.strip_model()

    # Take the groups and the resistors that no group names
    groups, members = grouped_devices(cell, circuit, resistor_group)

    # Size each group's strips
    values, widths, summary, sized = {}, {}, {}, {}
    for name, group in groups.items():
        found = {}
        for device in members[name]:
            width, _, value = resistor_value(device, model)
            found[short_name(device)] = value
            widths[short_name(device)] = width
        values.update(found)
        group_widths = {widths[short_name(device)] for device in members[name]}
        width = max(group_widths)
        counts = strip_counts(group, members[name], found, width, model)
        for device in members[name]:
            key = short_name(device)
            try:
                sized[key] = resistor.size_strips(found[key], widths[key], model, counts[key], key)
            except ValueError as problem:
                raise located(group, device, str(problem)) from None
        if len(members[name]) > 1:
            pairs = [tuple(short_name(device) for device in members[name])] if len(members[name]) == 2 else []
            try:
                resistor.check_matched({key: sized[key] for key in found}, pairs, model)
            except ValueError as problem:
                raise located(group, members[name][0], str(problem)) from None
        summary[name] = group
    array_width = {sized[key].width for key in sized}
    if len(array_width) != 1:
        raise LayoutError(f"{cell.file}:{cell.line}: cell {cell.name}: the rule '{resistor.ONE_WIDTH_RULE}' holds every strip of an array at "
                          f"one width, and the cell's resistors take {', '.join(f'{w:g}' for w in sorted(array_width))} um")
    width = array_width.pop()

    # Lay the strips out and turn each to put its busier net on top
    bodies = {device.pins["sub"] for found in members.values() for device in found}
    if len(bodies) != 1:
        raise LayoutError(f"{cell.file}:{cell.line}: cell {cell.name}: the resistors sit on the bodies {', '.join(sorted(bodies))}, and an "
                          f"array has one")
    body = bodies.pop()
    uses = Counter(net for found in members.values() for device in found for net in {device.pins["r0"],
                                                                                         device.pins["r1"]})
    strips_out = []
    for entry in array_order(cell, groups, members):
        name, device = entry[0], entry[1]
        key = short_name(device)
        share = sized[key].count // (entry[2] if len(entry) > 2 else 1)
        first, second = device.pins["r0"], device.pins["r1"]
        top, bottom = (first, second) if uses[first] >= uses[second] else (second, first)
        strips_out += [{"device": key, "group": name, "top": top, "bottom": bottom,
                        "length": sized[key].length}] * share
    mirrored = resistor_twins(groups, members)
    entry = {"ports": circuit.ports, "mirrored": mirrored,
             "arrays": [{"model": fixed_width_model(width), "width": width, "body": body, "dummies": True,
                         "strips": strips_out}]}
    summaries = {}
    for name, group in groups.items():
        summaries[f"{cell.name}.{name}"] = {
            "cell": cell.name, "model": fixed_width_model(width), "pattern": group.pattern, "width": width,
            "devices": {short_name(device): {
                "resistance": round(sized[short_name(device)].resistance, 3),
                "strips": sized[short_name(device)].count, "length": sized[short_name(device)].length,
                "drawn": round(sized[short_name(device)].value, 3), "pins": device.pins}
                for device in members[name]}}
    return entry, summaries


def resistor_twins(groups, members):
    """[[a, b]] of the nets that the matched pairs of a resistor cell swap, pin by pin."""
    images = {}
    for name, found in members.items():
        if len(found) != 2:
            continue
        for pin in ("r0", "r1"):
            one, other = found[0].pins[pin], found[1].pins[pin]
            if one != other:
                images.setdefault(one, set()).add(other)
                images.setdefault(other, set()).add(one)
    pairs = []
    for net, found in images.items():
        if len(found) == 1:
            image = next(iter(found))
            if len(images.get(image, ())) == 1 and [image, net] not in pairs:
                pairs.append([net, image])
    return pairs


# Branch currents of the wire rules

CURRENTS_KEYS = {"bench", "corners"}

# Corner temperatures of the operating-point benches (C)
CORNER_TEMPERATURES = {"tt": 27, "ss": 85, "ff": -40}


@dataclass
class Currents:
    """The op bench that biases the design's cells, and its corners."""
    bench: str
    corners: list
    file: str = ""
    line: int = 0

    @property
    def temperatures(self):
        """{corner: temperature in C} in the order of corners."""
        return {corner: CORNER_TEMPERATURES[corner] for corner in self.corners}


def read_instance(cell, table, place, path, where):
    """Take a cell's instance in the currents bench, a plain identifier."""
    if "instance" not in table:
        return
    line = place.keys.get("instance", place.line)
    value = table["instance"]
    if not isinstance(value, str) or not re.match(r"[A-Za-z][A-Za-z0-9_]*$", value) or value[0] not in "Xx":
        raise LayoutError(f"{path}:{line}: {where}instance must name an X instance of the currents bench in quotes, "
                          f"such as instance = \"xtail\"")
    cell.instance, cell.instance_line = value, line


def read_currents(data, path, tables, cells):
    """The [currents] table of layout.toml, or None where no cell names an instance."""
    place = next((table for table in tables if table.kind == "currents"), None)
    named = [cell for cell in cells.values() if cell.instance]
    if "currents" not in data:
        if named:
            raise LayoutError(f"{path}:{named[0].instance_line}: cell {named[0].name}: instance is given, but no "
                              f"[currents] table names the bench that holds it")
        return None
    table = data["currents"]
    line = place.line if place else 0
    if not isinstance(table, dict) or place is None:
        raise LayoutError(f"{path}:{line}: currents must be written as one [currents] table")
    unknown_keys(table, CURRENTS_KEYS, path, place.keys, "currents", "[currents]: ", place.line)

    # Read the bench from the folder of layout.toml
    if "bench" not in table:
        raise LayoutError(f"{path}:{line}: [currents] has no bench; {KEY_WORDS['currents']}")
    bench_line = place.keys.get("bench", line)
    value = table["bench"]
    if not isinstance(value, str) or not value:
        raise LayoutError(f"{path}:{bench_line}: [currents]: bench must be a file name in quotes")
    bench = Path(os.path.normpath(path.parent / value))
    if not bench.is_file():
        raise LayoutError(f"{path}:{bench_line}: [currents]: bench = \"{value}\": no such file {bench} (the bench is "
                          f"read from the folder of {path.name})")

    # Take the corners in the written order
    corners = table.get("corners", list(CORNER_TEMPERATURES))
    corners_line = place.keys.get("corners", line)
    allowed = ", ".join(CORNER_TEMPERATURES)
    if (not isinstance(corners, list) or not corners or not all(isinstance(corner, str) for corner in corners)
            or len(set(corners)) != len(corners)):
        raise LayoutError(f"{path}:{corners_line}: [currents]: corners must be a list of distinct corners in quotes, "
                          f"such as corners = [\"tt\", \"ss\", \"ff\"]")
    for corner in corners:
        if corner not in CORNER_TEMPERATURES:
            raise LayoutError(f"{path}:{corners_line}: [currents]: the corner {corner} has no temperature; the "
                              f"corners are {allowed}")

    # Give every instance to one cell
    seen = {}
    for cell in named:
        earlier = seen.setdefault(cell.instance.lower(), cell)
        if earlier is not cell:
            raise LayoutError(f"{path}:{cell.instance_line}: cell {cell.name}: the instance {cell.instance} is "
                              f"already the instance of {earlier.name}")
    return Currents(str(bench), list(corners), str(path), line)


# MiM capacitors

CAPACITOR_KEYS = ("capacitance", "aspect", "area")


def check_capacitor_keys(group, at):
    """Stop on a capacitance, aspect ratio or area that no capacitor can take, at its own line."""
    if group.capacitance is not None:
        try:
            capacitor.check_capacitance(group.capacitance, f"group {group.name}")
        except ValueError as problem:
            raise LayoutError(f"{at('capacitance')}: {problem}") from None
    for key, label, unit in (("aspect", "an aspect ratio of", ""), ("area", "an area of", " um2")):
        value = getattr(group, key)
        if value is not None:
            try:
                capacitor.check_positive(value, label, unit, f"group {group.name}")
            except ValueError as problem:
                raise LayoutError(f"{at(key)}: {problem}") from None
    if group.aspect is not None and group.area is not None:
        raise LayoutError(f"{at('area')}: give a capacitor group an aspect or an area, not both")
    if (group.aspect is not None or group.area is not None) and group.capacitance is None:
        key = "aspect" if group.aspect is not None else "area"
        raise LayoutError(f"{at(key)}: {key} shapes a capacitor, and the group gives no capacitance")


def refuse_capacitor_keys(cell):
    """Stop on a capacitor key in a group of MOS devices or resistors."""
    for group in cell.groups.values():
        for key in CAPACITOR_KEYS:
            if key in group.keys:
                raise LayoutError(f"{group.file}:{group.keys[key]}: group {group.name}: {key} is a key of "
                                  f"capacitor groups, and the group holds no capacitor")


def capacitor_group(group, circuit):
    """The one capacitor of a group, after the keys that other groups take are refused."""
    for key in MOS_ONLY_KEYS + ("pattern", "dummies"):
        if key in group.keys:
            raise LayoutError(f"{group.file}:{group.keys[key]}: group {group.name}: {key} is no key of capacitor "
                              f"groups, because a MiM has no folds, no pattern and no dummies")
    if group.capacitance is None:
        raise LayoutError(f"{group.file}:{group.line}: group {group.name}: a capacitor group gives its "
                          f"capacitance in F, such as capacitance = 1e-12")
    if len(group.devices) != 1:
        raise LayoutError(f"{group.file}:{group.keys.get('devices', group.line)}: group {group.name}: a capacitor "
                          f"group holds one capacitor, not {len(group.devices)}")
    return find_device(circuit, group.devices[0], group)


def schematic_sides(device):
    """(W, L) of a schematic's cap_mim_m3_1, refused where it is not one plate of the kit's model."""
    if device.model != capacitor.MODEL:
        raise LayoutError(f"{device.where()}: {device.name} is a {device.model}, and the sizer draws capacitors in "
                          f"{capacitor.MODEL} only")
    for key in ("W", "L"):
        if key not in device.params:
            raise LayoutError(f"{device.where()}: {device.name} gives no {key}")
    for key in ("m", "mult"):
        value = device.params.get(key, 1)
        if value != 1:
            raise LayoutError(f"{device.where()}: {device.name} has {key}={value:g}; draw each plate as a "
                              f"capacitor of its own")
    return device.params["W"], device.params["L"]


def size_capacitor_cell(cell, circuit, cells=()):
    """The sizing.json entry of a cell of MiM capacitors, with each capacitor's summary, and the notes."""
    refuse_foreign(cell, circuit, cells)
    refuse_other_kinds(cell, circuit, "capacitor", "a cell of capacitors and other devices is not drawn yet, so "
                                                   "size the capacitors as a cell of their own")
    if len(cell.rows) != 1:
        raise LayoutError(f"{cell.file}:{cell.line}: cell {cell.name}: a capacitor cell is one row, and "
                          f"{len(cell.rows)} rows are given")
    model = capacitor.mim_model()

    # Take the groups and the capacitors that no group names
    groups, members = grouped_devices(cell, circuit, lambda group, found: [capacitor_group(group, found)])
    row = cell.rows[0]
    for name in row:
        if name not in groups:
            raise LayoutError(f"{cell.file}:{cell.line}: cell {cell.name}: a row names {name}, which is no group "
                              f"or device")
    for name, group in groups.items():
        if name not in row:
            raise located(group, members[name][0], f"is in no row of {cell.origin()}")

    # Size each capacitor, from its group's value or from the schematic's sides
    entries, summaries, notes = [], {}, []
    for name in row:
        group, device = groups[name], members[name][0]
        key = short_name(device)
        width, length = schematic_sides(device)
        if group.capacitance is None:
            try:
                sized = capacitor.schematic_capacitor(width, length, model, key)
            except ValueError as problem:
                raise located(group, device, str(problem)) from None
        else:
            try:
                sized = capacitor.size_capacitor(group.capacitance, group.aspect, group.area, model, key)
            except ValueError as problem:
                raise LayoutError(f"{group.file}:{group.keys['capacitance']}: group {name}, {device.name} of "
                                  f"{device.where()}: {problem}") from None
        if rules.nm(width) != rules.nm(sized.width) or rules.nm(length) != rules.nm(sized.length):
            notes.append(f"{group.origin()}: {key} is drawn {sized.width:g} um x {sized.length:g} um for "
                         f"{group.capacitance:g} F, while the schematic gives W = {width:g} um and L = {length:g} um")
        pins = device.pins
        entries.append({"device": key, "group": name, "top": pins[capacitor.TOP_PIN],
                        "bottom": pins[capacitor.BOTTOM_PIN], "width": sized.width, "length": sized.length})
        summaries[f"{cell.name}.{name}"] = {
            "cell": cell.name, "device": key, "model": capacitor.MODEL, "pins": pins,
            "capacitance": sized.capacitance, "width": sized.width, "length": sized.length,
            "drawn": float(f"{sized.value:.9g}"), "error_pct": round(100 * sized.error / sized.capacitance, 4),
            "plate_area_um2": round(sized.area, 6),
            "aspect": group.aspect, "area": group.area,
            "kit": {"c_area_f_per_um2": float(f"{model.area:.9g}"),
                    "c_perimeter_f_per_um": float(f"{model.perimeter:.9g}"),
                    "side_correction_um": model.offset, "model": f"{model.path}:{model.line}",
                    "side_limits": f"{model.limits_path}:{model.limits_line}"}}
    return {"ports": circuit.ports, "capacitors": entries}, summaries, notes
