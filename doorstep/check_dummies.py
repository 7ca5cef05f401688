"""Dummy check"""

from dataclasses import dataclass

import klayout.db as kdb

from doorstep import check_prediction, mos, predict, rules
from doorstep.layers import LAYERS

# A strip dummy is shorted by a met1 bar, so its heads are followed up to met1
HEAD_LAYERS = ("licon", "li", "mcon", "met1")


class DummyError(ValueError):
    """The check found dummy errors or could not read every cell; lines holds what it printed before."""

    def __init__(self, message, lines=()):
        super().__init__(message)
        self.lines = list(lines)


@dataclass
class Sized:
    """One array as sizing.json gives it: a MOS stack or a resistor array."""
    name: str
    active: int
    dummies: bool


@dataclass
class Element:
    """One gate or strip, with its extent along the array in nm."""
    low: int
    high: int
    dummy: bool


@dataclass
class Drawn:
    """One diffusion island or resistor array of the GDS, its elements in order along it.

    rule_space added to an element's own length gives the drawing's pitch, which stands in for the active
    pitch beside a lone active element.
    """
    elements: list
    rule_space: int


# Sizing files

def garbled(path, message):
    raise DummyError(f"{path}: {message}")


def read_stacks(path, cell, facts):
    """[Sized] of the MOS stacks of a cell, row by row."""
    rows = facts.get("rows", [])
    if not isinstance(rows, list):
        garbled(path, f"cell {cell}: rows is no list")
    found = []
    for r, row in enumerate(rows):
        stacks = row.get("stacks") if isinstance(row, dict) else None
        if not isinstance(stacks, list) or not stacks:
            garbled(path, f"cell {cell}: row {r} has no stacks")
        for s, stack in enumerate(stacks):
            if not isinstance(stack, dict):
                garbled(path, f"cell {cell}: stack {s} of row {r} is no table")
            name = stack.get("name")
            if not isinstance(name, str):
                garbled(path, f"cell {cell}: stack {s} of row {r} has no name")
            if not isinstance(stack.get("fingers"), list) or not stack["fingers"]:
                garbled(path, f"cell {cell}: stack {name} has no fingers")
            if not isinstance(stack.get("dummies"), bool):
                garbled(path, f"cell {cell}: stack {name} does not say true or false for dummies")
            found.append(Sized(name, len(stack["fingers"]), stack["dummies"]))
    return found


def read_arrays(path, cell, facts):
    """[Sized] of the resistor arrays of a cell, in the order listed."""
    arrays = facts.get("arrays", [])
    if not isinstance(arrays, list):
        garbled(path, f"cell {cell}: arrays is no list")
    found = []
    for a, array in enumerate(arrays):
        strips = array.get("strips") if isinstance(array, dict) else None
        if not isinstance(strips, list) or not strips:
            garbled(path, f"cell {cell}: array {a} has no strips")
        if not all(isinstance(strip, dict) and isinstance(strip.get("device"), str) for strip in strips):
            garbled(path, f"cell {cell}: a strip of array {a} names no device")
        if not isinstance(array.get("dummies"), bool):
            garbled(path, f"cell {cell}: array {a} does not say true or false for dummies")
        devices = " ".join(dict.fromkeys(strip["device"] for strip in strips))
        found.append(Sized(f"array {a} ({devices})", len(strips), array["dummies"]))
    return found


def read_cells(arguments):
    """{cell: (sizing path, ports, [Sized] stacks, [Sized] arrays)} of every --sizing argument."""
    cells = {}
    for argument in arguments:
        try:
            path, _, chosen = predict.read_sizing(argument)
        except ValueError as problem:
            raise DummyError(str(problem)) from None
        for cell, facts in chosen.items():
            if not isinstance(facts, dict):
                garbled(path, f"cell {cell} is no table")
            if cell in cells:
                raise DummyError(f"cell {cell} is in both {cells[cell][0]} and {path}, so the check cannot tell "
                                 f"which sizing was drawn")
            stacks, arrays = read_stacks(path, cell, facts), read_arrays(path, cell, facts)
            if not stacks and not arrays:
                garbled(path, f"cell {cell} has no stacks and no arrays")
            cells[cell] = (path, facts.get("ports"), stacks, arrays)
    return cells


def check_ports(cells, netlist_path):
    """Stop unless every cell is a .subckt of the netlist with the ports of its sizing file."""
    subcircuits = check_prediction.netlist_ports(netlist_path)
    for cell, (path, ports, _, _) in cells.items():
        if not isinstance(ports, list) or not all(isinstance(port, str) for port in ports):
            garbled(path, f"cell {cell} has no list of ports")
        if cell.lower() not in subcircuits:
            raise DummyError(f"{netlist_path}: no .subckt {cell}, so its GDS is not the circuit that was extracted")
        if subcircuits[cell.lower()] != {port.lower() for port in ports}:
            raise DummyError(f"{netlist_path}: .subckt {cell} has the ports "
                             f"{' '.join(sorted(subcircuits[cell.lower()]))}, while {path} gives "
                             f"{' '.join(sorted(ports))}")


# GDS

def read_layout(name, path):
    """(layout, cell) of NAME in a GDS file, flattened."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise DummyError(f"{path}: not a readable GDS file ({problem})") from None
    cell = layout.cell(name)
    if cell is None:
        raise DummyError(f"{path}: holds no cell {name}")
    layout.flatten(cell.cell_index(), -1, True)
    return layout, cell


def region(layout, cell, layer):
    return kdb.Region(layout.begin_shapes(cell, layout.layer(*LAYERS[layer]))).merged()


def inside_point(polygon):
    """A point inside a polygon: the mean corner of its first trapezoid, which is the centre of a box."""
    piece = polygon.decompose_trapezoids()[0]
    corners = list(piece.each_point())
    return kdb.Point(sum(p.x for p in corners) // len(corners), sum(p.y for p in corners) // len(corners))


def same_net(l2n, first, one, second, other):
    """True where a point of one layer and a point of another lie on one net."""
    a, b = l2n.probe_net(first, one), l2n.probe_net(second, other)
    return a is not None and b is not None and a.cluster_id == b.cluster_id


def bands(boxes):
    """Indexes of boxes in reading order: bands that overlap in y from the bottom up, left to right in each."""
    order = sorted(range(len(boxes)), key=lambda i: (boxes[i].bottom, boxes[i].left))
    groups, top = [], None
    for i in order:
        if top is None or boxes[i].bottom >= top:
            groups.append([])
            top = boxes[i].top
        groups[-1].append(i)
        top = max(top, boxes[i].top)
    return [i for group in groups for i in sorted(group, key=lambda i: (boxes[i].left, boxes[i].bottom))]


def drawn_stacks(layout, cell, path):
    """[Drawn] of every diffusion island, each gate marked as a dummy where it is shorted to a region beside it."""
    diffusion = region(layout, cell, "diff")
    if diffusion.is_empty():
        return []
    poly = kdb.Region(layout.begin_shapes(cell, layout.layer(*LAYERS["poly"])))

    # Join gate poly and the regions beside each gate through licon and li
    # Stop at li, where the dummies are shorted, because a diode-connected gate meets its drain higher up and
    # must not read as a dummy.
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    poly_layer = l2n.make_layer(layout.layer(*LAYERS["poly"]), "poly")
    licon = l2n.make_layer(layout.layer(*LAYERS["licon"]), "licon")
    li = l2n.make_layer(layout.layer(*LAYERS["li"]), "li")
    regions = l2n.make_layer(layout.layer(*LAYERS["diff"]), "diff") - poly_layer
    l2n.register(regions, "regions")
    for shapes in (poly_layer, licon, li, regions):
        l2n.connect(shapes)
    for lower, upper in ((poly_layer, licon), (regions, licon), (licon, li)):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    islands = list(diffusion.each())
    found = []
    for index in bands([island.bbox() for island in islands]):
        island = islands[index]
        box = island.bbox()
        where = box.to_dtype(layout.dbu)
        gates = list((kdb.Region(island) & poly).merged().each())
        beside = kdb.Region(island) - poly

        # Order the gates along the island, across their own direction
        across_x = all(g.bbox().bottom == box.bottom and g.bbox().top == box.top for g in gates)
        across_y = all(g.bbox().left == box.left and g.bbox().right == box.right for g in gates)
        if not across_x and not across_y:
            raise DummyError(f"{path}: a gate of the diffusion island at {where} um does not cross it, so its gates "
                             f"cannot be ordered")
        elements = []
        for gate in gates:
            low, high = (gate.bbox().left, gate.bbox().right) if across_x else (gate.bbox().bottom, gate.bbox().top)
            point = inside_point(gate)
            shorted = any(same_net(l2n, poly_layer, point, regions, inside_point(piece))
                          for piece in beside.interacting(kdb.Region(gate)).each())
            elements.append(Element(low, high, shorted))
        elements.sort(key=lambda e: e.low)
        found.append(Drawn(elements, mos.inner_length()))
    return found


def drawn_arrays(layout, cell, path):
    """[Drawn] of every URPM polygon, each strip marked as a dummy where its two heads lie on one net."""
    marker = region(layout, cell, "poly_res")
    if marker.is_empty():
        return []
    poly = region(layout, cell, "poly")
    urpm = list(region(layout, cell, "urpm").each())

    # Join the heads through licon, li, mcon and met1
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = [l2n.make_layer(layout.layer(*LAYERS[layer]), layer) for layer in HEAD_LAYERS]
    heads = l2n.make_layer(layout.layer(*LAYERS["poly"]), "poly") - l2n.make_layer(
        layout.layer(*LAYERS["poly_res"]), "poly_res")
    l2n.register(heads, "heads")
    for shapes in [heads] + layers:
        l2n.connect(shapes)
    for lower, upper in zip([heads] + layers, layers):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    # Read each strip's body and its two heads
    members = {i: [] for i in range(len(urpm))}
    for strip in poly.interacting(marker).each():
        body = (kdb.Region(strip) & marker).merged()
        where = strip.bbox().to_dtype(layout.dbu)
        if body.count() != 1:
            raise DummyError(f"{path}: the strip at {where} um has {body.count()} bodies under the poly resistor "
                             f"marker, not one")
        body = body.bbox()
        ends = list((kdb.Region(strip) - marker).merged().each())
        above = [end for end in ends if end.bbox().bottom >= body.top]
        below = [end for end in ends if end.bbox().top <= body.bottom]
        if len(ends) != 2 or len(above) != 1 or len(below) != 1:
            raise DummyError(f"{path}: the strip at {where} um has no head above and below its body, so it is not a "
                             f"strip long in y")
        covers = [i for i, shape in enumerate(urpm) if kdb.Region(shape).interacting(kdb.Region(body)).count()]
        if len(covers) != 1:
            raise DummyError(f"{path}: the strip at {where} um lies under {len(covers)} URPM polygons, not one")
        dummy = same_net(l2n, heads, inside_point(above[0]), heads, inside_point(below[0]))
        members[covers[0]].append(Element(body.left, body.right, dummy))

    found = []
    boxes = [shape.bbox() for shape in urpm]
    for index in bands(boxes):
        if members[index]:
            found.append(Drawn(sorted(members[index], key=lambda e: e.low), rules.nm(rules.RES_STRIP_SPACE)))
    return found


# Judgement

def um(doubled):
    """A doubled length in nm as um, with a fourth decimal only for a half nm."""
    return f"{doubled / 2000:.4f}" if doubled % 2 else f"{doubled / 2000:.3f}"


def spacing(first, second):
    """Centre to centre spacing of two elements, doubled so that it stays a whole number of nm."""
    return (second.low + second.high) - (first.low + first.high)


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def active_pitches(elements, actives, rule_space):
    """({side: doubled pitch} that the dummy at each end must keep, whether it comes from the rule)."""
    if len(actives) > 1:
        return {"left": spacing(elements[actives[0]], elements[actives[1]]),
                "right": spacing(elements[actives[-2]], elements[actives[-1]])}, False
    lone = elements[actives[0]]
    rule = 2 * (lone.high - lone.low + rule_space)
    return {"left": rule, "right": rule}, True


def judge(sized, drawn, noun):
    """(findings, errors) of one array against its sizing."""
    elements = drawn.elements
    actives = [i for i, e in enumerate(elements) if not e.dummy]
    findings, errors = [], 0
    expected = 1 if sized.dummies else 0

    # Compare the active count
    between = actives[-1] - actives[0] + 1 - len(actives) if actives else 0
    against = "as sized" if len(actives) == sized.active else f"against {sized.active} sized"
    findings.append(f"{plural(len(actives), 'active ' + noun)} {against}")
    if between:
        findings.append(f"{plural(between, 'shorted ' + noun)} between active ones")
    if len(actives) != sized.active or between:
        errors += 1
    if not actives:
        findings.append(f"no active {noun} to set dummies beside")
        return findings, errors + 2 * expected

    # Take the active pitch at each end, or the rule pitch beside a lone active element
    ends = {"left": (actives[0], -1), "right": (len(elements) - 1 - actives[-1], 1)}
    pitches, from_rule = active_pitches(elements, actives, drawn.rule_space)
    if from_rule:
        if expected or ends["left"][0] or ends["right"][0]:
            findings.append(f"one active {noun}, so the rule pitch {um(pitches['left'])} um")
    elif pitches["left"] == pitches["right"]:
        findings.append(f"pitch {um(pitches['left'])} um")
    else:
        findings.append(f"pitch {um(pitches['left'])} um at the left end and {um(pitches['right'])} um at "
                        f"the right end")

    # Count the dummies at each end and measure each one's pitch
    if not expected and not ends["left"][0] and not ends["right"][0]:
        findings.append("no dummies, as sized")
    for side, (count, step) in ends.items():
        if count != expected:
            errors += 1
            if not count:
                findings.append(f"no {side} dummy")
            else:
                dummies = f"{side} dummy" if count == 1 else f"{count} {side} dummies"
                findings.append(f"{dummies} though sized without" if not expected else dummies)
            continue
        if not count:
            continue
        neighbour = actives[0] if side == "left" else actives[-1]
        pitch = abs(spacing(elements[neighbour], elements[neighbour + step]))
        if pitch == pitches[side]:
            findings.append(f"{side} dummy at {um(pitch)} um")
        else:
            errors += 1
            findings.append(f"{side} dummy at {um(pitch)} um, off the {um(pitches[side])} um pitch")
    return findings, errors


def judge_cell(cell, sized, drawn, noun, container):
    """([line], errors) of one kind of array in a cell, matched in reading order."""
    if len(sized) != len(drawn):
        kind = "diffusion island" if noun == "gate" else "resistor array"
        missing = abs(len(sized) - len(drawn))
        return [f"dummies: {cell}: {plural(len(drawn), kind)} drawn against {plural(len(sized), 'sized ' + container)}"
                f", {plural(missing, 'error')}"], missing
    lines, total = [], 0
    for one, other in zip(sized, drawn):
        findings, errors = judge(one, other, noun)
        verdict = "pass" if not errors else plural(errors, "error")
        lines.append(f"dummies: {cell} {one.name}: {', '.join(findings)}, {verdict}")
        total += errors
    return lines, total


def run(sizing_paths, gds_dirs, netlist_path=None):
    """([printed line], dummy errors) of every cell of the sizing files; a DummyError names what was unreadable."""
    cells = read_cells(sizing_paths)
    if not cells:
        raise DummyError("the sizing files hold no cell")
    if netlist_path is not None:
        check_ports(cells, netlist_path)
    lines, problems, total = [], [], 0
    if netlist_path is not None:
        lines.append(f"dummies: every cell is a .subckt of {netlist_path} with the ports of its sizing file")
    for cell, (_, _, stacks, arrays) in cells.items():
        try:
            path = check_prediction.find_gds(cell, gds_dirs)
            layout, top = read_layout(cell, path)
            found = [(stacks, drawn_stacks(layout, top, path), "gate", "stack"),
                     (arrays, drawn_arrays(layout, top, path), "strip", "array")]
        except ValueError as problem:
            problems.append(f"dummies: {problem}")
            continue
        for sized, drawn, noun, container in found:
            if sized or drawn:
                printed, errors = judge_cell(cell, sized, drawn, noun, container)
                lines += printed
                total += errors
    if problems:
        raise DummyError("\n".join(problems), lines)
    lines.append(f"dummy_errors = {total}")
    return lines, total


def main(arguments):
    """Run the check from the command line, and fail unless every cell was read and holds its dummies."""
    try:
        lines, errors = run(arguments.sizing, arguments.gds, arguments.netlist)
    except DummyError as problem:
        for line in problem.lines:
            print(line)
        raise
    for line in lines:
        print(line)
    if errors:
        raise DummyError(f"dummies: {plural(errors, 'error')}, each an array end without its dummy or off the active "
                         f"pitch, or an active count unlike the sizing")


def add_command(checks):
    command = checks.add_parser("dummies", help="count the dummy gates and strips at each end of every array "
                                                "in the GDS and check their pitch")
    command.add_argument("--sizing", action="append", required=True,
                         help="sizing.json, or PATH:CELL,CELL for those cells only (repeatable)")
    command.add_argument("--gds", action="append", required=True,
                         help="folder of CELL.gds, or FOLDER:CELL,CELL for those cells only (repeatable)")
    command.add_argument("--netlist", help="extracted netlist that must hold every cell with its ports")
    command.set_defaults(run=main)
