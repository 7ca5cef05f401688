"""Wire check"""

import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from doorstep import check_prediction, predict, segments
from doorstep.layers import LAYERS

# Conductors from li1 up, each cut layer with the conductors it joins
CONDUCTORS = ("li", "met1", "met2", "met3", "met4")
CUTS = {"mcon": ("li", "met1"), "via": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4")}
METALS = ("met1", "met2", "met3", "met4")
LABELS = {"met1": "met1_label", "met2": "met2_label", "met3": "met3_label", "met4": "met4_label"}
UNCHECKED = ("li1", "licon")


class WireError(ValueError):
    """The check found narrow wires or short cut arrays, or could not read a cell; lines holds what it printed."""

    def __init__(self, message, lines=()):
        super().__init__(message)
        self.lines = list(lines)


@dataclass
class Figure:
    """The computed figures of one current-carrying net: widths in nm and cut counts by layer, and the met1 width
    and via1 count of its joints between two rows where it has them."""
    net: str
    current: float
    corner: str
    widths: dict
    cuts: dict
    ring: int = 0
    gate: int = 0
    joint_width: int = None
    joint_cuts: int = None


# Sizing files

def garbled(path, message):
    raise WireError(f"{path}: {message}")


def read_figures(path, cell, facts):
    """[Figure] of the current-carrying nets of a cell, stopping on a cell whose wires were not sized."""
    currents = facts.get("currents")
    if currents is None:
        garbled(path, f"cell {cell} has no currents, so its wires were not sized")
    nets = currents.get("nets") if isinstance(currents, dict) else None
    if not isinstance(nets, dict) or not nets:
        garbled(path, f"cell {cell}: currents hold no nets")
    found = []
    for net, entry in nets.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("carrying"), bool):
            garbled(path, f"cell {cell}: net {net} does not say whether it carries current")
        if not entry["carrying"]:
            continue
        try:
            current = float(entry["current_ma"])
            widths = {layer: round(float(value) * 1000) for layer, value in entry["widths_um"].items()}
            cuts = {layer: int(value) for layer, value in entry["cuts"].items()}
        except (KeyError, TypeError, ValueError, AttributeError):
            garbled(path, f"cell {cell}: net {net} has no readable current, widths or cuts")
        for layer in widths:
            if layer not in METALS and layer != "met5":
                garbled(path, f"cell {cell}: net {net} gives a width for {layer}, which is no metal")
        for layer in cuts:
            if layer not in CUTS and layer != "via4":
                garbled(path, f"cell {cell}: net {net} gives a cut count for {layer}, which is no cut layer")
        missing = [layer for layer in ("met1", "met2") if layer not in widths] + \
                  [layer for layer in ("mcon", "via") if layer not in cuts]
        if missing:
            garbled(path, f"cell {cell}: net {net} has no figure for {', '.join(missing)}")
        contacts = {}
        for kind in ("ring", "gate"):
            count = entry.get(f"{kind}_mcon", cuts["mcon"])
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                garbled(path, f"cell {cell}: net {net} has no readable {kind}_mcon")
            contacts[kind] = count
        joint = {}
        if "joint_widths_um" in entry or "joint_cuts" in entry:
            try:
                joint = {"joint_width": round(float(entry["joint_widths_um"]["met1"]) * 1000),
                         "joint_cuts": entry["joint_cuts"]["via"]}
            except (KeyError, TypeError, ValueError):
                garbled(path, f"cell {cell}: net {net} has no readable joint_widths_um and joint_cuts")
            if isinstance(joint["joint_cuts"], bool) or not isinstance(joint["joint_cuts"], int) \
                    or joint["joint_cuts"] < 1:
                garbled(path, f"cell {cell}: net {net} has no readable joint_cuts")
        elif net in joined_nets(facts):
            garbled(path, f"cell {cell}: net {net} is used by both rows but has no joint figures")
        found.append(Figure(net, current, str(entry.get("corner", "")), widths, cuts, **contacts, **joint))
    return found


def joined_nets(facts):
    """The nets that both rows of a sized two-row cell use, which the drawing joins beside the rows."""
    rows = facts.get("rows") or []
    if not isinstance(rows, list) or len(rows) != 2:
        return set()
    return segments.row_nets(rows[0]) & segments.row_nets(rows[1])


def read_cells(arguments):
    """{cell: (sizing path, [Figure])} of every --sizing argument."""
    cells = {}
    for argument in arguments:
        try:
            path, _, chosen = predict.read_sizing(argument)
        except ValueError as problem:
            raise WireError(str(problem)) from None
        for cell, facts in chosen.items():
            if not isinstance(facts, dict):
                garbled(path, f"cell {cell} is no table")
            if cell in cells:
                raise WireError(f"cell {cell} is in both {cells[cell][0]} and {path}, so the check cannot tell "
                                f"which sizing was drawn")
            cells[cell] = (path, read_figures(path, cell, facts))
    return cells


# GDS

def read_layout(cell, path):
    """(layout, top cell) of a GDS file, flattened."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise WireError(f"{path}: not a readable GDS file ({problem})") from None
    top = layout.cell(cell)
    if top is None:
        raise WireError(f"{path}: holds no cell {cell}")
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


def boxes(layout, top, layer):
    """The shapes of one layer as boxes, stopping on a shape that is no rectangle."""
    found = []
    for shape in top.shapes(layout.layer(*LAYERS[layer])).each():
        if shape.is_box():
            found.append(shape.box)
        elif shape.is_polygon() and shape.polygon.is_box():
            found.append(shape.polygon.bbox())
        elif not shape.is_text():
            raise WireError(f"{layout.cell_name(top.cell_index())}: a {layer} shape is no rectangle, which the "
                            f"check cannot measure")
    return found


def connect(layout, top):
    """A LayoutToNetlist of the cell's conductors and cuts, with the port labels on their metals."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for layer in CONDUCTORS + tuple(CUTS):
        if layer in LAYERS:
            regions[layer] = l2n.make_layer(layout.layer(*LAYERS[layer]), layer)
            l2n.connect(regions[layer])
    for cut, (lower, upper) in CUTS.items():
        if cut in regions:
            l2n.connect(regions[cut], regions[lower])
            l2n.connect(regions[cut], regions[upper])
    for metal, label in LABELS.items():
        if label in LAYERS and metal in regions:
            texts = l2n.make_text_layer(layout.layer(*LAYERS[label]), label)
            l2n.connect(regions[metal], texts)
    l2n.extract_netlist()
    return l2n, regions


def read_drawn(drawn_path):
    """The facts of CELL.drawn.json."""
    if not drawn_path.is_file():
        raise WireError(f"{drawn_path}: no such file, so the check cannot name the cell's unlabelled nets")
    try:
        return json.loads(drawn_path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as problem:
        raise WireError(f"{drawn_path}: cannot read it as JSON ({problem})") from None


def track_points(drawn_path, layout, top, drawn=None):
    """{net: [(layer, point)]} of the drawn tracks that drawn.json names, to name unlabelled nets."""
    drawn = read_drawn(drawn_path) if drawn is None else drawn
    tracks = drawn.get("tracks") if isinstance(drawn, dict) else None
    if not isinstance(tracks, list):
        raise WireError(f"{drawn_path}: holds no tracks")
    metal = boxes(layout, top, "met2")
    points = {}
    for track in tracks:
        try:
            net = str(track["net"])
            left, low, right, high = [round(float(v) * 1000) for v in track["box_um"]]
        except (KeyError, TypeError, ValueError):
            raise WireError(f"{drawn_path}: a track has no net and box_um") from None
        found = [box for box in metal if box == kdb.Box(left, low, right, high)]
        if not found:
            raise WireError(f"{drawn_path}: the track of {net} from ({left / 1000:g}, {low / 1000:g}) to "
                            f"({right / 1000:g}, {high / 1000:g}) um is no met2 box of the GDS, so the drawing is not "
                            f"the one that drawn.json records")
        points.setdefault(net, []).extend(("met2", box.center()) for box in found)
    return points


def joint_boxes(drawn_path, drawn, layout, top, joined):
    """{net: [met1 box]} of the joints that drawn.json records, stopping where a net of joined has none."""
    joints = drawn.get("joints", []) if isinstance(drawn, dict) else None
    if not isinstance(joints, list):
        raise WireError(f"{drawn_path}: joints is no list")
    metal = boxes(layout, top, "met1")
    found = {}
    for joint in joints:
        try:
            net = str(joint["net"])
            box = kdb.Box(*[round(float(v) * 1000) for v in joint["box_um"]])
        except (KeyError, TypeError, ValueError):
            raise WireError(f"{drawn_path}: a joint has no net and box_um") from None
        if box not in metal:
            raise WireError(f"{drawn_path}: the joint of {net} from ({box.left / 1000:g}, {box.bottom / 1000:g}) "
                            f"to ({box.right / 1000:g}, {box.top / 1000:g}) um is no met1 box of the GDS, so the "
                            f"drawing is not the one that drawn.json records")
        found.setdefault(net, []).append(box)
    for net in sorted(joined):
        if net not in found:
            raise WireError(f"{drawn_path}: records no joint of {net}, which both rows use, so its joints cannot be "
                            f"judged against their own figures")
    return found


def name_nets(l2n, regions, points):
    """{cluster id: net name} from the drawn tracks, stopping where two names meet."""
    names = {}
    for net, probes in points.items():
        for layer, point in probes:
            found = l2n.probe_net(regions[layer], point)
            if found is None:
                raise WireError(f"net {net}: no conductor at its track")
            other = names.setdefault(found.cluster_id, net)
            if other != net:
                raise WireError(f"nets {other} and {net} are one conductor in the GDS")
    return names


# Judgement

def um(value):
    return f"{value / 1000:g}"


@dataclass
class Measure:
    """The drawn least of one layer of a net against its figure: a width in nm or a cut count."""
    layer: str
    count: int
    drawn: int
    figure: int
    errors: int

    def text(self):
        metal = self.layer.split()[0] in METALS
        if not self.count:
            return f"no {self.layer} drawn against {um(self.figure) + ' um' if metal else self.figure}"
        if metal:
            return (f"{self.layer} {self.count} segments, narrowest {um(self.drawn)} um against "
                    f"{um(self.figure)} um")
        return f"{self.layer} {self.count} arrays, fewest {self.drawn} cuts against {self.figure}"


# Layers that every current-carrying net of a cell must use, from its contacts to its met2 tracks
REQUIRED = ("met1", "met2", "mcon", "via")


def contact_kind(piece, li, under):
    """What the li under an mcon array joins through its licons: a diffusion region or a strip head, a tap ring
    or a gate strap."""
    contacts = under["licon"].interacting(li.interacting(kdb.Region(piece)))
    for kind, layer in (("mcon", "diff"), ("ring", "tap"), ("gate", "gate")):
        if not contacts.interacting(under[layer]).is_empty():
            return kind
    return "mcon"


def measure_width(layer, shapes, least):
    """Measure of metal segments against a width, merged so that a neck where two boxes meet counts too."""
    widths = [min(box.width(), box.height()) for box in shapes]
    necks = kdb.Region(shapes).merged().width_check(least).count() if least > 0 else 0
    return Measure(layer, len(widths), min(widths), least, max(necks, sum(1 for w in widths if w < least)))


def measure_net(figure, shapes, cut_boxes, under=None, joints=()):
    """[Measure] of one net: every metal segment and every cut array against its figure.

    The met1 joints between two rows (joints, their boxes) and the via1 arrays on them are measured against the
    joint figures, and every other segment and array against the net's own. A layer that the net needs and does
    not use counts as one error with nothing drawn.
    """
    found = []
    for layer in METALS:
        least = figure.widths.get(layer)
        segments = shapes.get(layer, [])
        if least is None:
            continue
        if layer == "met1":
            segments = [box for box in segments if box not in joints]
        if not segments:
            if layer in REQUIRED:
                found.append(Measure(layer, 0, 0, least, 1))
            continue
        found.append(measure_width(layer, segments, least))
    if joints:
        found.append(measure_width("met1 joints", list(joints), figure.joint_width))
    for cut, (lower, upper) in CUTS.items():
        least = figure.cuts.get(cut)
        if least is None:
            continue
        if not cut_boxes.get(cut):
            if cut in REQUIRED:
                found.append(Measure(cut, 0, 0, least, 1))
            continue
        below = kdb.Region(shapes.get(lower, [])).merged()
        joined = below & kdb.Region(shapes.get(upper, [])).merged()
        counts = {"mcon": [], "ring": [], "gate": [], "joint": []}
        for piece in joined.each():
            inside = sum(1 for c in cut_boxes[cut] if piece.inside(c.center()))
            if not inside:
                continue
            if cut == "mcon" and under is not None:
                kind = contact_kind(piece, below, under)
            elif cut == "via" and any(box.contains(piece.bbox().center()) for box in joints):
                kind = "joint"
            else:
                kind = "mcon"
            counts[kind].append(inside)
        if cut != "mcon":
            counts = {cut: counts["mcon"], "joint": counts["joint"]}
        if counts[cut if cut != "mcon" else "mcon"]:
            found_counts = counts[cut if cut != "mcon" else "mcon"]
            found.append(Measure(cut, len(found_counts), min(found_counts), least,
                                 sum(1 for c in found_counts if c < least)))
        elif cut in REQUIRED:
            found.append(Measure(cut, 0, 0, least, 1))
        for kind, label, needed in (("ring", "mcon at taps", figure.ring), ("gate", "mcon at gates", figure.gate),
                                    ("joint", "via joints", figure.joint_cuts)):
            if counts.get(kind):
                found.append(Measure(label, len(counts[kind]), min(counts[kind]), needed,
                                     sum(1 for c in counts[kind] if c < needed)))
            elif kind == "joint" and cut == "via" and joints:
                found.append(Measure(label, 0, 0, needed, 1))
    return found


def judge_cell(cell, figures, layout, top, drawn_path, table=None):
    """([line], errors) of one cell, adding (cell, Figure, [Measure]) of each carrying net to table."""
    table = [] if table is None else table
    if not figures:
        return [f"wires: {cell}: no current-carrying net"], 0
    l2n, regions = connect(layout, top)
    drawn = read_drawn(drawn_path)
    points = track_points(drawn_path, layout, top, drawn)
    names = name_nets(l2n, regions, points)

    # Find the joints between the rows, each on its own net and each carrying net with joint figures joined
    joints = joint_boxes(drawn_path, drawn, layout, top, {f.net for f in figures if f.joint_cuts is not None})
    carrying = {f.net: f for f in figures}
    for net, found in joints.items():
        if net in carrying and carrying[net].joint_cuts is None:
            raise WireError(f"{drawn_path}: records a joint of {net}, whose figures give no joint")
        for box in found:
            probed = l2n.probe_net(regions["met1"], box.center())
            if probed is None or names.get(probed.cluster_id) != net:
                raise WireError(f"{drawn_path}: the joint of {net} is not on the conductor of its track")

    shapes = {}
    for layer in CONDUCTORS + tuple(CUTS):
        if layer not in LAYERS:
            continue
        for box in boxes(layout, top, layer):
            found = l2n.probe_net(regions[layer], box.center())
            if found is None:
                continue
            net = names.get(found.cluster_id) or found.expanded_name()
            shapes.setdefault(net, {}).setdefault(layer, []).append(box)

    # Tell contacts on diffusion from those on taps and gate straps, strip heads lying under URPM
    poly = kdb.Region(boxes(layout, top, "poly")).merged()
    under = {"diff": kdb.Region(boxes(layout, top, "diff")), "tap": kdb.Region(boxes(layout, top, "tap")),
             "gate": poly - poly.interacting(kdb.Region(boxes(layout, top, "urpm"))),
             "licon": kdb.Region(boxes(layout, top, "licon"))}
    lines, total = [], 0
    for figure in figures:
        if figure.net not in shapes:
            raise WireError(f"{cell}: carrying net {figure.net} is drawn nowhere in the GDS")
        mine = shapes[figure.net]
        measures = measure_net(figure, {k: v for k, v in mine.items() if k in CONDUCTORS},
                               {k: v for k, v in mine.items() if k in CUTS}, under, joints.get(figure.net, []))
        findings = [m.text() for m in measures]
        errors = sum(m.errors for m in measures)
        table.append((cell, figure, measures))
        verdict = "pass" if not errors else f"{errors} error{'s' if errors != 1 else ''}"
        lines.append(f"wires: {cell} {figure.net} {figure.current:.4g} mA ({figure.corner}): "
                     f"{', '.join(findings)}, {verdict}")
        total += errors
    return lines, total


def run(sizing_paths, gds_dirs, netlist_path=None, table=None):
    """([printed line], wire errors) of every cell of the sizing files; a WireError names what was unreadable.

    table, where given, gains (cell, Figure, [Measure]) of every current-carrying net.
    """
    cells = read_cells(sizing_paths)
    if not cells:
        raise WireError("the sizing files hold no cell")
    lines, problems, total = [], [], 0
    if netlist_path is not None:
        subcircuits = check_prediction.netlist_ports(netlist_path)
        for cell in cells:
            if cell.lower() not in subcircuits:
                raise WireError(f"{netlist_path}: no .subckt {cell}, so its GDS is not the circuit that was extracted")
        lines.append(f"wires: every cell is a .subckt of {netlist_path}")
    for cell, (_, figures) in cells.items():
        try:
            path = check_prediction.find_gds(cell, gds_dirs)
            layout, top = read_layout(cell, path)
            printed, errors = judge_cell(cell, figures, layout, top, Path(path).with_suffix(".drawn.json"), table)
        except ValueError as problem:
            problems.append(f"wires: {problem}")
            continue
        lines += printed
        total += errors
    lines.append(f"wires: {' and '.join(UNCHECKED)}: no kit limit, not checked")
    if problems:
        raise WireError("\n".join(problems), lines)
    lines.append(f"wire_errors = {total}")
    return lines, total


def main(arguments):
    """Run the check from the command line, and fail unless every cell was read and meets its figures."""
    try:
        lines, errors = run(arguments.sizing, arguments.gds, arguments.netlist)
    except WireError as problem:
        for line in problem.lines:
            print(line)
        raise
    for line in lines:
        print(line)
    if errors:
        raise WireError(f"wires: {errors} error{'s' if errors != 1 else ''}, each a segment narrower or a cut array "
                        f"with fewer cuts than its net's current needs")


def add_command(checks):
    command = checks.add_parser("wires", help="check every wire and cut array of the current-carrying nets in "
                                              "the GDS against the widths and cut counts of sizing.json")
    command.add_argument("--sizing", action="append", required=True,
                         help="sizing.json, or PATH:CELL,CELL for those cells only (repeatable)")
    command.add_argument("--gds", action="append", required=True,
                         help="folder of CELL.gds and CELL.drawn.json, or FOLDER:CELL,CELL for those cells only "
                              "(repeatable)")
    command.add_argument("--netlist", help="extracted netlist that must hold every cell")
    command.set_defaults(run=main)
