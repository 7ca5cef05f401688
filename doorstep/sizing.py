"""Group sizing from layout.toml and the schematic netlist."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from doorstep import diffusion, folding, kit, netlist

GROUP_KEYS = {"name", "cell", "devices", "pattern", "node", "dummies", "folds", "end_columns", "scenario"}
CELL_KEYS = {"name", "netlist", "rows"}
TOP_KEYS = {"kit", "design", "cell", "group"}


class LayoutError(ValueError):
    """A layout.toml that cannot be used, with its file."""


@dataclass
class Group:
    name: str
    cell: str
    devices: list
    pattern: str = ""
    node: str = ""
    dummies: bool = True
    folds: int = 1
    end_columns: int = 1
    scenario: int = 2


@dataclass
class Cell:
    name: str
    netlist: str
    rows: list
    groups: dict = field(default_factory=dict)


@dataclass
class Plan:
    file: str
    kit: str
    design: str
    cells: dict


def unknown_keys(table, allowed, where):
    extra = set(table) - allowed
    if extra:
        raise LayoutError(f"{where}: unknown key {', '.join(sorted(extra))}")


def read_plan(path):
    """Read layout.toml: cells, their rows and groups."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise LayoutError(f"{path}: {problem}") from None
    unknown_keys(data, TOP_KEYS, path)
    kit.check_name(data.get("kit", ""))
    cells = {}
    for table in data.get("cell", []):
        unknown_keys(table, CELL_KEYS, f"{path}: cell {table.get('name', '?')}")
        for key in CELL_KEYS:
            if key not in table:
                raise LayoutError(f"{path}: cell {table.get('name', '?')} has no {key}")
        cells[table["name"]] = Cell(table["name"], table["netlist"], table["rows"])
    for table in data.get("group", []):
        where = f"{path}: group {table.get('name', '?')}"
        unknown_keys(table, GROUP_KEYS, where)
        for key in ("name", "cell", "devices"):
            if key not in table:
                raise LayoutError(f"{where} has no {key}")
        if table["cell"] not in cells:
            raise LayoutError(f"{where} names the cell {table['cell']}, which is not defined")
        group = Group(**table)
        if group.end_columns not in (1, 2):
            raise LayoutError(f"{where}: end_columns must be 1 or 2")
        if group.folds < 1:
            raise LayoutError(f"{where}: folds must be at least 1")
        cells[group.cell].groups[group.name] = group
    if not cells:
        raise LayoutError(f"{path}: defines no cell")
    return Plan(str(path), data["kit"], data.get("design", path.parent.name), cells)


def find_device(circuit, name):
    for candidate in (name, "X" + name, "x" + name):
        if candidate in circuit.devices:
            return circuit.devices[candidate]
    raise LayoutError(f"{circuit.file}: {circuit.name} has no device {name}")


def short_name(device):
    return device.name[1:] if device.name[:1] in "Xx" else device.name


def unit_edges(group, devices):
    """Edges of the diffusion graph, each device split into the units of the group's pattern."""
    letters = [chr(ord("A") + index) for index in range(len(devices))]
    edges = []
    for letter, device in zip(letters, devices):
        units = group.pattern.count(letter) if group.pattern else 1
        if group.pattern and units == 0:
            raise LayoutError(f"group {group.name}: pattern {group.pattern} leaves out {short_name(device)}")
        width = device.total_width / units
        for unit in range(units):
            edges.append((short_name(device), device.pins["s"], device.pins["d"], width, unit))
    return edges


def check_group_devices(group, devices):
    models = {device.model for device in devices}
    if len(models) != 1:
        raise LayoutError(f"group {group.name} mixes the devices {', '.join(sorted(models))}")
    model = models.pop()
    if model not in kit.DRAWN:
        raise LayoutError(f"group {group.name}: {model} has no layout primitive")
    lengths = {device.length for device in devices}
    if len(lengths) != 1:
        raise LayoutError(f"group {group.name} mixes the lengths {', '.join(f'{x:g}' for x in sorted(lengths))} um")
    bodies = {}
    for device in devices:
        if device.params.get("nf", 1) != 1:
            raise LayoutError(f"{device.where()}: {device.name} gives nf; the sizer chooses the fingers")
        bodies.setdefault(device.pins["b"], []).append(short_name(device))
    if len(bodies) != 1:
        raise LayoutError(f"group {group.name}: devices on different bodies {bodies}")
    return kit.device(model)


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


def size_group(group, circuit):
    """Fold and stack one group: its fingers per island and the folding figures."""
    devices = [find_device(circuit, name) for name in group.devices]
    entry = check_group_devices(group, devices)
    raw = unit_edges(group, devices)
    unit_width = folding.group_width([width for *_, width, _ in raw])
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
                raise LayoutError(f"group {group.name}: islands need different fragmentations")
    admissible = folding.admissible_folds(unit_width, fragments, entry.min_width)
    if group.folds not in admissible:
        raise LayoutError(f"group {group.name}: N_F = {group.folds} is not admissible for W_g = {unit_width:g} um "
                          f"and M = {fragments} (admissible: {admissible[:12]})")
    width = folding.finger_width(unit_width, fragments, group.folds)

    # trails
    stacks = []
    for island in islands:
        closed = not (open_trail and folding.odd_vertices(island))
        if group.pattern and len(islands) == 1 and closed:
            fingers = folding.symmetric_trail(island, fragments, group.folds, group.pattern)
        else:
            start = island[0].source if closed else None
            if not closed:
                start = min(folding.odd_vertices(island), key=lambda net: net != island[0].source)
            fingers = folding.euler_trail(island, fragments, group.folds, start=start, closed=closed)
        stacks.append(fingers)
    return {
        "devices": devices,
        "model": entry.model,
        "length": devices[0].length,
        "unit_width": unit_width,
        "multiplicities": {f"{edge.device}.{edge.unit}": edge.count for edge in edges},
        "fragments": fragments,
        "open": open_trail,
        "folds": group.folds,
        "admissible_folds": admissible,
        "finger_width": width,
        "stacks": stacks,
    }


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
    widths = {short_name(device): device.total_width for device in devices}
    for name in centroids:
        if abs(centroids[name] - centroids[first]) > 1e-9:
            raise LayoutError(f"group {group.name}: common centroid broken, {first} at {centroids[first]:g} "
                              f"and {name} at {centroids[name]:g} gate pitches")
        left, right = chirality[name]
        if left * sum(chirality[first]) != chirality[first][0] * (left + right):
            raise LayoutError(f"group {group.name}: chirality differs, {first} {chirality[first]} "
                              f"and {name} {chirality[name]} (source left, source right)")
        twin = next(other for other in centroids if widths[other] == widths[name])
        if shapes[name] != shapes[twin]:
            raise LayoutError(f"group {group.name}: {twin} and {name} are drawn differently "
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


def size_cell(cell):
    """Size every group of a cell and lay out its rows."""
    circuit = netlist.read_cell(cell.netlist, cell.name)
    grouped = {id(find_device(circuit, name)) for group in cell.groups.values() for name in group.devices}
    groups = dict(cell.groups)
    for device in circuit.devices.values():
        if id(device) not in grouped:
            groups[short_name(device)] = Group(short_name(device), cell.name, [short_name(device)])
    results = {}
    for name, group in groups.items():
        result = size_group(group, circuit)
        check_matching(group, result)
        total = {short_name(d): d.total_width for d in result["devices"]}
        for device, width in total.items():
            fingers = sum(1 for stack in result["stacks"] for finger in stack if finger.device == device)
            if abs(fingers * result["finger_width"] - width) > 1e-6:
                raise LayoutError(f"{device}: {fingers} fingers of {result['finger_width']:g} um "
                                  f"do not make its {width:g} um")
        results[name] = result
    placed = [name for row in cell.rows for name in row]
    for name in groups:
        if name not in placed:
            raise LayoutError(f"cell {cell.name}: group or device {name} is in no row")
    for name in placed:
        if name not in groups:
            raise LayoutError(f"cell {cell.name}: row names {name}, which is no group or device")
    return circuit, groups, results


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
            raise LayoutError(f"cell {cell.name}: row {row} mixes devices or bodies")
        stacks = [stack_dict(groups[name], results[name], index, fingers)
                  for name in row for index, fingers in enumerate(results[name]["stacks"])]
        rows.append({"device": models.pop(), "body": bodies.pop(), "stacks": stacks})
    return {"ports": circuit.ports, "rows": rows}


def group_summary(group, result):
    devices = {}
    for device in result["devices"]:
        name = short_name(device)
        fingers = sum(1 for stack in result["stacks"] for finger in stack if finger.device == name)
        count, per_instance = instances(fingers, result["finger_width"])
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
        "admissible_folds": result["admissible_folds"],
        "finger_width": result["finger_width"],
        "islands": len(result["stacks"]),
        "devices": devices,
    }


def size(plan):
    """The sizing result of every cell of a plan, as one JSON-ready dict."""
    sized = {"kit": plan.kit, "design": plan.design, "cells": {}, "groups": {}, "netlists": {}}
    for cell in plan.cells.values():
        circuit, groups, results = size_cell(cell)
        sized["cells"][cell.name] = cell_dict(cell, circuit, groups, results)
        for name, group in groups.items():
            sized["groups"][f"{cell.name}.{name}"] = group_summary(group, results[name])
    return sized
