"""Diffusion bench."""

import math
from pathlib import Path

from doorstep import kit, netlist, predict, spice

FIELDS = {"name": str, "model": str, "drain": str, "gate": str, "source": str, "body": str, "width": float,
               "length": float, "fingers": int, "dummy": bool, "ad": float, "as": float, "pd": float, "ps": float}
SIDES = (("area", "um2"), ("perimeter", "um"))

# Magic prints about six significant digits, and widths lie on the 5 nm grid
ROUNDING = 1e-4
WIDTH_TOLERANCE = 1e-3
ZERO = 1e-9
DECIMALS = 4

# Diffusion of each MOS model as Magic's resistance classes group it, because Magic keeps a node's total per class
DIFFUSION = {"nfet_01v8": "ndiff", "nfet_01v8_lvt": "ndiff", "pfet_01v8": "pdiff", "pfet_01v8_lvt": "pdiff",
             "nfet_03v3_nvt": "mvndiff"}


class DiffusionError(ValueError):
    """The bench could not compare every device and node; lines holds what it printed before."""

    def __init__(self, message, lines=()):
        super().__init__(message)
        self.lines = list(lines)


# Predictions

def garbled(path, message):
    raise DiffusionError(f"{path}: {message}")


def read_device(path, cell, index, device):
    """One predicted device, checked field by field, with nets in lower case."""
    if not isinstance(device, dict):
        garbled(path, f"cell {cell}: device {index} is no table")
    found = {}
    for key, kind in FIELDS.items():
        value = device.get(key)
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or (kind is int and isinstance(value, bool)):
            garbled(path, f"cell {cell}: device {device.get('name', index)} has no {key} of the right kind")
        if kind is float and (not math.isfinite(value) or value < 0):
            garbled(path, f"cell {cell}: device {device['name']} has {key} = {value}, which is no figure")
        found[key] = value.lower() if key in ("model", "drain", "gate", "source", "body") else value
    if diffusion_class(found["model"]) is None:
        garbled(path, f"cell {cell}: device {found['name']} is a {found['model']}, whose diffusion the bench "
                      f"does not know")
    if found["dummy"] and not found["drain"] == found["gate"] == found["source"]:
        garbled(path, f"cell {cell}: the dummy gate {found['name']} is not shorted")
    return found


def read_taps(path, cell, taps):
    """The predicted tap rings of a cell, each {"net", "diffusion", "area", "perimeter"}, nets in lower case."""
    if not isinstance(taps, list):
        garbled(path, f"cell {cell} has no predicted taps; size it again with doorstep size")
    found = []
    for index, tap in enumerate(taps):
        figures = [tap.get(key) if isinstance(tap, dict) else None for key in ("area", "perimeter")]
        if (not isinstance(tap, dict) or not isinstance(tap.get("net"), str)
                or tap.get("diffusion") not in set(DIFFUSION.values())
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                           and math.isfinite(value) and value >= 0 for value in figures)):
            garbled(path, f"cell {cell}: tap {index} is no net, diffusion type, area and perimeter")
        found.append({"net": tap["net"].lower(), "diffusion": tap["diffusion"], "area": float(figures[0]),
                      "perimeter": float(figures[1])})
    return found


def read_predictions(paths):
    """{cell in lower case: (cell, [device], path)} of every sizing file, and {cell: paths} of cells given twice."""
    cells, twice = {}, {}
    for argument in paths:
        try:
            path, _, chosen = predict.read_sizing(argument)
        except ValueError as problem:
            raise DiffusionError(str(problem)) from None
        for cell, facts in chosen.items():
            devices = facts.get("prediction", {}).get("devices") if isinstance(facts, dict) else None
            if not isinstance(devices, list):
                garbled(path, f"cell {cell} has no predicted devices; size it again with doorstep size")
            found = (cell, [read_device(path, cell, n, d) for n, d in enumerate(devices)], path,
                     read_taps(path, cell, facts["prediction"].get("taps")))
            if cell.lower() in cells:
                twice.setdefault(cell.lower(), [cells[cell.lower()][2]]).append(path)
                continue
            cells[cell.lower()] = found
    return cells, twice


# Extracted fingers

def short_model(model):
    return model[len(kit.PREFIX):] if model.startswith(kit.PREFIX) else model


def read_fingers(path):
    """{cell: [(MosLine, width, length)]} of an extracted netlist, one entry per finger."""
    found = {}
    for cell, lines in spice.mos_lines(path).items():
        fingers = []
        for line in lines:
            if diffusion_class(line.model) is None:
                netlist.fail(path, line.line, f"{line.name} is a {line.model}, whose diffusion the bench does not "
                                              f"know")

            # Read the finger's width and length
            sizes = {}
            for key in ("w", "l"):
                if key not in line.values:
                    netlist.fail(path, line.line, f"{line.name} gives no {key}")
                sizes[key] = spice.plain_number(path, line.line, line.name, key, line.values[key])

            # Refuse a multiplier, which would scale the node total that one terminal carries
            for key in ("m", "nf"):
                if key in line.values and spice.plain_number(path, line.line, line.name, key, line.values[key]) != 1:
                    netlist.fail(path, line.line, f"{line.name} has {key}={line.values[key]}, while Magic "
                                                  f"writes one line per finger")
            fingers.append((line, sizes["w"], sizes["l"]))
        found[cell] = fingers
    return found


# Comparison

def device_key(model, gate, drain, source, body, length):
    return short_model(model), gate, frozenset((drain, source)), body, round(length * 1000)


def describe(key):
    model, gate, sides, body, length = key
    return (f"{model}, gate {gate}, drain and source {'/'.join(sorted(sides))}, body {body}, "
            f"L = {length / 1000:g} um")


def is_shorted(drain, source):
    """True where drain and source are one net, as on a dummy gate or a MOS capacitor.

    Magic gives such a device one diffusion terminal, so its own figures cannot be read apart, and the
    node's total can land on its empty terminal.
    """
    return drain == source


def match_devices(cell, predicted, fingers, problems):
    """Compare total width and finger count per device key, and list every device found on one side only."""
    # Sum the fingers and the predicted devices per key
    built = {}
    for line, width, length in fingers:
        drain, gate, source, body = line.pins
        entry = built.setdefault(device_key(line.model, gate, drain, source, body, length), [[], 0.0, 0])
        entry[0].append(line.name)
        entry[1] += width
        entry[2] += 1
    drawn = {}
    for device in predicted:
        key = device_key(device["model"], device["gate"], device["drain"], device["source"], device["body"],
                         device["length"])
        entry = drawn.setdefault(key, [[], 0.0, 0])
        entry[0].append(device["name"])
        entry[1] += device["width"]
        entry[2] += device["fingers"]

    # Compare every key found on either side
    for key in sorted(drawn.keys() | built.keys(), key=describe):
        if key not in built:
            problems.append(f"{cell}: {', '.join(drawn[key][0])} ({describe(key)}) is predicted, and Magic's "
                            f"extraction has no such device")
            continue
        if key not in drawn:
            problems.append(f"{cell}: Magic's extraction has {', '.join(built[key][0])} ({describe(key)}), and no "
                            f"device of the prediction is such")
            continue
        names, width, count = drawn[key]
        if count != built[key][2]:
            problems.append(f"{cell}: {', '.join(names)} ({describe(key)}) is predicted with {count} fingers, and "
                            f"Magic's extraction has {built[key][2]}")
        if abs(width - built[key][1]) > WIDTH_TOLERANCE * max(count, built[key][2]):
            problems.append(f"{cell}: {', '.join(names)} ({describe(key)}) is predicted {width:g} um wide, and "
                            f"Magic's extraction gives {built[key][1]:g} um")
    return len(predicted), len(fingers)


def diffusion_class(model):
    """Magic's resistance class of a MOS model's diffusion, or None for a model the table lacks."""
    return DIFFUSION.get(short_model(model))


def extracted_nodes(fingers):
    """{(net, class): [(area, perimeter, shorted)]}: every drain and source terminal of the extraction."""
    found = {}
    for line, _, _ in fingers:
        drain, gate, source, _ = line.pins
        shorted = is_shorted(drain, source)
        for net, (area, perimeter) in ((drain, ("ad", "pd")), (source, ("as", "ps"))):
            node = (net, diffusion_class(line.model))
            found.setdefault(node, []).append((line.figures[area], line.figures[perimeter], shorted))
    return found


def predicted_nodes(predicted, taps):
    """{(net, class): {"active": [area, perimeter], "total": [area, perimeter], "shorted": bool}}.

    A tap ring on the net of a node with the same diffusion type adds to its total, as Magic counts it there.
    """
    found = {}
    for device in predicted:
        shorted = is_shorted(device["drain"], device["source"])
        for net, area, perimeter in ((device["drain"], "ad", "pd"), (device["source"], "as", "ps")):
            node = (net, diffusion_class(device["model"]))
            sums = found.setdefault(node, {"active": [0.0, 0.0], "total": [0.0, 0.0], "shorted": False})
            sums["total"][0] += device[area]
            sums["total"][1] += device[perimeter]
            if shorted:
                sums["shorted"] = True
            else:
                sums["active"][0] += device[area]
                sums["active"][1] += device[perimeter]
    for tap in taps:
        node = found.get((tap["net"], tap["diffusion"]))
        if node is not None:
            node["total"][0] += tap["area"]
            node["total"][1] += tap["perimeter"]
    return found


def magic_total(cell, net, figures, side, problems):
    """Magic's node total: the largest terminal figure, which must cover the sum of every other one."""
    largest = max(figures)
    others = sum(figures) - largest
    if others > largest * (1 + ROUNDING) + ZERO:
        problems.append(f"{cell}: Magic's total {side} of {net} cannot be read, because its largest terminal "
                        f"figure {largest:.6g} is less than the sum {others:.6g} of the others")
        return None
    return largest


def compare(cell, net, kind, side, unit, predicted, extracted, results, problems):
    """Record one compared figure, or a problem where Magic has 0 and the prediction does not."""
    if extracted == 0:
        if abs(predicted) > ZERO:
            problems.append(f"{cell}: {net} {kind} {side} is {predicted:.6g} {unit} predicted, and Magic has 0")
            return
        error = 0.0
    else:
        error = 100 * abs(predicted - extracted) / extracted
    results.append((error, f"{cell} {net} {kind} {side} {predicted:.6g} against Magic {extracted:.6g} {unit}, "
                           f"{error:.2f}%"))


def compare_cell(cell, predicted, taps, fingers, results, problems):
    """Match the devices of one cell and compare its nodes' active sums and totals."""
    devices, count = match_devices(cell, predicted, fingers, problems)
    built = extracted_nodes(fingers)
    drawn = predicted_nodes(predicted, taps)
    classes = {}
    for net, kind in built.keys() | drawn.keys():
        classes.setdefault(net, set()).add(kind)

    def label(node):
        return node[0] if len(classes[node[0]]) == 1 else f"{node[0]} ({node[1]})"

    # Check the node lists
    for node in sorted(drawn.keys() - built.keys()):
        problems.append(f"{cell}: the node {label(node)} is predicted, and Magic's extraction has no diffusion "
                        f"on it")
    for node in sorted(built.keys() - drawn.keys()):
        problems.append(f"{cell}: Magic's extraction has diffusion on {label(node)}, and no predicted device "
                        f"touches it")

    # Compare the active sum of every node and the total where a shorted device touches it
    for node in sorted(drawn.keys() & built.keys()):
        figures = built[node]
        shorted = drawn[node]["shorted"] or any(item[2] for item in figures)
        for index, (side, unit) in enumerate(SIDES):
            active = sum(item[index] for item in figures if not item[2])
            compare(cell, label(node), "active", side, unit, drawn[node]["active"][index], active, results,
                    problems)
            if not shorted:
                continue
            total = magic_total(cell, label(node), [item[index] for item in figures], side, problems)
            if total is not None:
                compare(cell, label(node), "total", side, unit, drawn[node]["total"][index], total, results,
                        problems)
    return devices, count


def plural(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def run(sizing_paths, netlist_path):
    """[printed line] of the bench, ending in error_pct; a DiffusionError lists every problem found."""
    predictions, twice = read_predictions(sizing_paths)
    extracted = read_fingers(netlist_path)
    lines, results, problems = [], [], []

    # Compare every extracted cell with its prediction
    if not extracted:
        problems.append(f"{netlist_path} holds no cell")
    for cell in extracted:
        if cell not in predictions:
            where = ("devices outside every .subckt" if cell == "" else f"the .subckt {cell}")
            problems.append(f"{netlist_path}: {where} is predicted in no sizing file")
            continue
        if cell in twice:
            problems.append(f"cell {predictions[cell][0]} is predicted in {' and in '.join(map(str, twice[cell]))}, "
                            f"so the bench cannot tell which prediction was drawn")
            continue
        name, predicted, _, taps = predictions[cell]
        start = len(results)
        devices, count = compare_cell(name, predicted, taps, extracted[cell], results, problems)
        lines.append(f"diffusion: {name}: {plural(devices, 'predicted device')} against "
                     f"{plural(count, 'extracted finger')}")
        lines += [f"diffusion: {text}" for _, text in results[start:]]

    for cell in sorted(predictions.keys() - extracted.keys()):
        lines.append(f"diffusion: {predictions[cell][0]} is predicted and not in {netlist_path}, so it is not "
                     f"compared")

    if problems:
        raise DiffusionError("\n".join(f"diffusion: {problem}" for problem in problems), lines)
    worst = max(results, key=lambda item: item[0], default=None)
    if worst is None:
        raise DiffusionError(f"diffusion: {netlist_path}: no figure was compared", lines)
    lines.append(f"diffusion: largest error on {worst[1]}")

    # Round up, so that an error just past the limit never prints under it
    lines.append(f"error_pct = {math.ceil(worst[0] * 10 ** DECIMALS) / 10 ** DECIMALS:.{DECIMALS}f}")
    return lines


def main(arguments):
    """Run the bench from the command line, printing the compared figures even where it fails."""
    try:
        lines = run(arguments.sizing, arguments.netlist)
    except DiffusionError as problem:
        for line in problem.lines:
            print(line)
        raise
    for line in lines:
        print(line)


def add_command(checks):
    command = checks.add_parser("diffusion", help="compare the predicted AD, AS, PD and PS of every node with "
                                                  "Magic's extracted netlist")
    command.add_argument("--sizing", action="append", required=True,
                         help="sizing.json, or PATH:CELL,CELL for those cells only (repeatable)")
    command.add_argument("--netlist", required=True, help="Magic's extracted netlist")
    command.set_defaults(run=main)
