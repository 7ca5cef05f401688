"""Wire widths and via counts"""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from doorstep import kit, segments

LEF = Path("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
ROUTING = ("met1", "met2", "met3", "met4", "met5")
CUTS = ("mcon", "via", "via2", "via3", "via4")
UNCHECKED = ("li1", "licon")
NOT_CHECKED = "no kit limit, not checked"
GRID = 0.005
CARRYING_MA = 0.001
CELL_LAYERS = ("met1", "met2", "mcon", "via")

ANALYSES = (".op", ".tran", ".ac", ".dc", ".noise", ".tf", ".sens", ".pz", ".disto", ".four", ".meas", ".measure",
            ".control", ".endc")
NO_OPERATING_POINT = re.compile(r"singular|timestep too small|no convergence|transient op started|simulation\(s\) aborted",
                                re.I)


class WireError(ValueError):
    """A wire figure that cannot be found, with the file or run at fault."""


# Current limits of the kit's technology LEF

@dataclass(frozen=True)
class Limits:
    """The kit's DC limits: mA/um of each routing layer, mA per cut, and the least width of each routing layer."""
    file: str
    density: dict
    cut: dict
    min_width: dict
    unchecked: dict


def kit_lef():
    return kit.kit_root("the technology LEF") / LEF


def lef_tokens(line):
    """The words of one LEF line without its comment, each quoted string one word, or None if a quote is open."""
    found, text = [], line
    while text:
        text = text.lstrip()
        if not text or text.startswith("#"):
            break
        if text.startswith('"'):
            end = text.find('"', 1)
            if end < 0:
                return None
            found.append(text[:end + 1])
            text = text[end + 1:]
            continue
        match = re.match(r';|[^\s;"#]+', text)
        found.append(match[0])
        text = text[match.end():]
    return found


def layer_blocks(path, lines):
    """{layer: (header line, [(line, [words])] statements)} of every LAYER block of a LEF."""
    blocks, current = {}, None
    for number, line in enumerate(lines, 1):
        words = lef_tokens(line)
        if words is None:
            raise WireError(f"{path}:{number}: a quoted string is not closed")
        if current is None:
            if len(words) == 2 and words[0] == "LAYER":
                if words[1] in blocks:
                    raise WireError(f"{path}:{number}: LAYER {words[1]} is defined twice")
                current = (words[1], number, [], [])
            continue
        name, start, statements, pending = current
        if words == ["END", name]:
            if pending:
                raise WireError(f"{path}:{pending[0][0]}: the statement '{' '.join(w for _, w in pending)}' of "
                                f"LAYER {name} has no closing ';'")
            blocks[name] = (start, statements)
            current = None
            continue
        if len(words) == 2 and words[0] == "LAYER":
            raise WireError(f"{path}:{start}: LAYER {name} has no END {name} before LAYER {words[1]}")
        for word in words:
            if word == ";":
                statements.append((pending[0][0] if pending else number, [w for _, w in pending]))
                pending.clear()
            else:
                pending.append((number, word))
    if current is not None:
        raise WireError(f"{path}:{current[1]}: LAYER {current[0]} has no END {current[0]}")
    return blocks


def positive(path, number, layer, words, text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise WireError(f"{path}:{number}: LAYER {layer}: cannot read '{' '.join(words)} ;', whose value {text} is "
                        f"no positive number")
    return value


def layer_facts(path, layer, statements):
    """(type, DC limit or None, width or None, the limit's line) of one LAYER block."""
    kind, limit, width, where = None, None, None, 0
    for number, words in statements:
        if not words:
            continue
        key = words[0]
        if key == "TYPE":
            kind = words[1] if len(words) == 2 else None
            if kind is None:
                raise WireError(f"{path}:{number}: LAYER {layer}: cannot read '{' '.join(words)} ;'")
        elif key == "DCCURRENTDENSITY":
            if limit is not None:
                raise WireError(f"{path}:{number}: LAYER {layer} gives DCCURRENTDENSITY twice (also at line {where})")
            if len(words) != 3 or words[1] != "AVERAGE":
                raise WireError(f"{path}:{number}: LAYER {layer}: cannot read '{' '.join(words)} ;'; the sizer reads "
                                f"DCCURRENTDENSITY AVERAGE VALUE ; and no WIDTH or CUTAREA table")
            limit, where = positive(path, number, layer, words, words[2]), number
        elif key == "WIDTH":
            if width is not None:
                raise WireError(f"{path}:{number}: LAYER {layer} gives WIDTH twice")
            if len(words) != 2:
                raise WireError(f"{path}:{number}: LAYER {layer}: cannot read '{' '.join(words)} ;'")
            width = positive(path, number, layer, words, words[1])
    return kind, limit, width, where


def read_lef(path=None):
    """The Limits of a technology LEF, by default the kit's own."""
    path = Path(path) if path is not None else kit_lef()
    if not path.is_file():
        raise WireError(f"{path}: the technology LEF is missing, so no wire width or via count can be sized")
    blocks = layer_blocks(path, path.read_text(errors="replace").splitlines())

    # Read each layer's type, limit and width
    density, cut, min_width = {}, {}, {}
    for layers, kind in ((ROUTING, "ROUTING"), (CUTS, "CUT"), (UNCHECKED, None)):
        for layer in layers:
            if layer not in blocks:
                if kind is None:
                    continue
                raise WireError(f"{path}: the LEF has no LAYER {layer}, so its current limit is unknown")
            start, statements = blocks[layer]
            found, limit, width, where = layer_facts(path, layer, statements)
            if kind is None:
                if limit is not None:
                    raise WireError(f"{path}:{where}: LAYER {layer} has a DC limit, which the sizer does not apply; "
                                    f"it draws {layer} at its rule width")
                continue
            if found != kind:
                raise WireError(f"{path}:{start}: LAYER {layer} is of TYPE {found}, not {kind}")
            if limit is None:
                raise WireError(f"{path}:{start}: LAYER {layer} gives no DCCURRENTDENSITY AVERAGE")
            if kind == "ROUTING":
                if width is None:
                    raise WireError(f"{path}:{start}: LAYER {layer} gives no WIDTH")
                density[layer], min_width[layer] = limit, width
            else:
                cut[layer] = limit
    return Limits(str(path), density, cut, min_width, dict.fromkeys(UNCHECKED, NOT_CHECKED))


# Eqs. 21 and 22

def least_width(current, density):
    """W = I / J_max in um, rounded up to the 5 nm grid (current in mA, density in mA/um)."""
    steps = current / density / GRID
    return round(math.ceil(steps - 1e-9) * GRID, 3)


def least_cuts(current, limit):
    """N = ceil(I / I_max,cut), at least one cut (current and limit in mA)."""
    return max(1, math.ceil(current / limit - 1e-9))


def net_current(currents):
    """The current a net carries from the currents into its device terminals: the total flowing in."""
    return (sum(abs(value) for value in currents) + abs(sum(currents))) / 2


def worst(values, corners):
    """(the largest value, its corner) of {corner: value}, the first corner in order on a tie."""
    corner = max(corners, key=lambda name: (values[name], -corners.index(name)))
    return values[corner], corner


def recorded(current):
    """A current in mA rounded up to 1 nA, as sizing.json records it."""
    return math.ceil(current * 1e6 - 1e-6) / 1e6


def net_entry(current, corner, limits, layers=None):
    """The sizing.json entry of one net: its current in mA, its corner and, where it carries current, its figures.

    layers gives the current in mA that the most loaded segment of each layer carries, where it is less than the
    net's; the figures of the other layers follow from the net's current. Where layers holds "joint", the current
    of the met1 joints between two rows, the joints get a met1 width and a via1 count of their own, and the met1
    and via1 figures of widths_um and cuts are those of the risers.
    """
    current = recorded(current)
    carrying = current > CARRYING_MA
    loads = {layer: min(current, recorded((layers or {}).get(layer, current))) for layer in ROUTING + CUTS}
    widths = {layer: least_width(loads[layer], limits.density[layer]) for layer in ROUTING} if carrying else {}
    cuts = {layer: least_cuts(loads[layer], limits.cut[layer]) for layer in CUTS} if carrying else {}
    entry = {"current_ma": current, "corner": corner, "carrying": carrying, "widths_um": widths, "cuts": cuts}
    if carrying:
        entry["segment_ma"] = {layer: loads[layer] for layer in CELL_LAYERS}
        for kind in ("ring", "gate"):
            if kind in (layers or {}):
                load = min(current, recorded(layers[kind]))
                entry["segment_ma"][kind] = load
                entry[f"{kind}_mcon"] = least_cuts(load, limits.cut["mcon"])
        if "joint" in (layers or {}):
            load = min(current, recorded(layers["joint"]))
            entry["segment_ma"]["joint"] = load
            entry["joint_widths_um"] = {"met1": least_width(load, limits.density["met1"])}
            entry["joint_cuts"] = {"via": least_cuts(load, limits.cut["via"])}
    return entry


# The operating-point bench

@dataclass
class Bench:
    """A plain ngspice op deck that biases the design's cells, with its top-level instances."""
    path: Path
    lines: list
    instances: dict
    netlist_line: int
    library_line: int


def deck_lines(path):
    """[(first line number, words)] of a deck's logical lines, comments dropped and continuations joined."""
    found = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if number == 1 or not text or text.startswith("*"):
            continue
        text = re.split(r"(?:^|\s)(?:;|\$(?:\s|$))", text)[0].strip()
        if not text:
            continue
        if text.startswith("+"):
            if not found:
                raise WireError(f"{path}:{number}: a continuation line with nothing to continue")
            found[-1][1].extend(text[1:].split())
            continue
        found.append((number, text.split()))
    return found


def read_bench(path, design):
    """Read an op deck: its top-level instances, its .lib of the kit's library and its .include of DESIGN.spice."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path}: the currents bench is missing")
    instances, netlists, libraries, depth = {}, [], [], 0
    for number, words in deck_lines(path):
        card = words[0].lower()
        if card in ANALYSES:
            raise WireError(f"{path}:{number}: {words[0]} in the currents bench; the deck must hold the circuit only, "
                            f"because doorstep size adds its own op and prints")
        if card == ".subckt":
            depth += 1
        elif card == ".ends":
            depth -= 1
        elif card in (".include", ".inc") and len(words) == 2 and Path(words[1].strip("\"'")).name == f"{design}.spice":
            netlists.append(number)
        elif card == ".lib" and len(words) == 3 and words[1].endswith("sky130.lib.spice"):
            libraries.append(number)
        elif card.startswith("x") and depth == 0:
            positional = [word for word in words if "=" not in word]
            if len(positional) < 2:
                raise WireError(f"{path}:{number}: {words[0]} names no subcircuit")
            instances[card] = (positional[-1].lower(), number)
    if len(netlists) != 1:
        raise WireError(f"{path}: the currents bench must .include {design}.spice, the sized netlist, exactly once "
                        f"({len(netlists)} found)")
    if len(libraries) != 1:
        raise WireError(f"{path}: the currents bench must load the kit's combined library once "
                        f"(.lib .../sky130.lib.spice tt), and {len(libraries)} such lines were found")
    return Bench(path, path.read_text().splitlines(), instances, netlists[0], libraries[0])


def check_instances(bench, cells):
    """Stop where a cell's instance is not a top-level instance of that cell in the bench.

    cells is {cell: (instance, where)}, where names the instance's line in layout.toml.
    """
    for cell, (instance, where) in cells.items():
        found = bench.instances.get(instance.lower())
        if found is None:
            raise WireError(f"{where}: cell {cell}: the instance {instance} is not at the top level of the currents "
                            f"bench {bench.path}")
        if found[0] != cell.lower():
            raise WireError(f"{where}: cell {cell}: {instance} at {bench.path}:{found[1]} is an instance of "
                            f"{found[0]}, not of {cell}")


def absolute(word, folder):
    """A deck's file name, read from its own folder."""
    name = word.strip("\"'")
    return name if os.path.isabs(name) or name.startswith("$") else str((folder / name).resolve())


def corner_deck(bench, corner, temperature, netlist, figures):
    """The text of one corner's copy of the bench, with the kit's library at the corner and its temperature in C.

    The copy includes the netlist with ammeters, takes every other file from the bench's folder, and ends with
    an op and a print of every figure, [(vector name, ngspice expression)].
    """
    folder = bench.path.parent
    library = kit.library_root() / "sky130.lib.spice"
    lines = [bench.lines[0], ".option seed=1", f".temp {temperature:g}"]
    for number, text in enumerate(bench.lines[1:], 2):
        words = text.split()
        card = words[0].lower() if words else ""
        if number == bench.library_line:
            lines.append(f".lib {library} {corner}")
        elif number == bench.netlist_line:
            lines.append(f".include {netlist}")
        elif card in (".temp", ".end"):
            continue
        elif card in (".include", ".inc") and len(words) == 2:
            lines.append(f".include {absolute(words[1], folder)}")
        elif card == ".lib" and len(words) == 3:
            lines.append(f".lib {absolute(words[1], folder)} {words[2]}")
        else:
            lines.append(text)
    lines += [".control", "set num_threads=1", "set numdgt=10", "op"]
    for name, expression in figures:
        lines += [f"let {name} = {expression}", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Ammeters on every device terminal

@dataclass(frozen=True)
class Terminal:
    device: str
    pin: str
    net: str


def instrument(text, cells):
    """(the sized netlist with a 0 V source in series with every device terminal of the named cells,
    {cell: [Terminal]} in netlist order).

    Each ammeter runs from the net to the device's pin, so its current is the current into the device.
    """
    out, terminals, cell = [], {}, None
    wanted = {name.lower() for name in cells}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        card = words[0].lower() if words else ""
        if card == ".subckt":
            cell = words[1].lower() if words[1].lower() in wanted else None
            if cell:
                terminals[cell] = []
            out.append(line)
            continue
        if card == ".ends":
            cell = None
        if cell is None or not words or card.startswith("*"):
            out.append(line)
            continue
        if not card.startswith("x"):
            raise WireError(f"sized netlist line {number}: {words[0]} in the cell {cell} is no kit device, so its "
                            f"terminal currents cannot be read")
        positional = [word for word in words if "=" not in word]
        name, pins, model = positional[0].lower(), positional[1:-1], positional[-1]
        entry = kit.device(model)
        if entry is None or len(entry.pins) != len(pins):
            raise WireError(f"sized netlist line {number}: {words[0]} is an instance of {model}, whose pins the kit's "
                            f"library does not give as {len(pins)}")
        inner = []
        for pin, net in zip(entry.pins, pins):
            node = f"{name}__{pin}"
            out.append(f"v{node} {net} {node} 0")
            inner.append(node)
            terminals[cell].append(Terminal(name, pin, net))
        out.append(" ".join([words[0]] + inner + words[1 + len(pins):]))
    missing = sorted(wanted - set(terminals))
    if missing:
        raise WireError(f"the sized netlist holds no .subckt {', '.join(missing)}")
    return "\n".join(out) + "\n", terminals


def cell_nets(text, cell):
    """Every net of a cell's .subckt in the sized netlist, its ports first."""
    nets, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            inside = True
            nets += words[2:]
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside and words[0][:1].lower() == "x":
            nets += [word for word in words if "=" not in word][1:-1]
    return list(dict.fromkeys(nets))


# Runs

def ammeter(instance, terminal):
    return f"i(v.{instance.lower()}.v{terminal.device}__{terminal.pin})"


def run_corner(deck, log):
    """Run one corner's deck in its folder with one thread and the kit's init file, which must be there."""
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(deck.parent))
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment, capture_output=True,
                             text=True)
    except OSError as problem:
        raise WireError(f"cannot run ngspice on {deck}: {problem}") from None
    log.write_text(run.stdout + run.stderr)
    return run.returncode


def read_log(log, corner, labels, code):
    """{vector name: current in A} of one corner's log, stopping on a failed run or a missing figure.

    labels is {vector name: what the figure is}, for the refusals.
    """
    text = log.read_text()
    if code != 0:
        raise WireError(f"ngspice at {corner} exited with {code} (see {log})")
    if "Compatibility modes selected: hs a" not in text:
        raise WireError(f"ngspice at {corner} did not read the kit's init file (see {log})")
    lines = [line.strip() for line in text.splitlines() if not line.startswith("Circuit:")]
    failed = [line for line in lines if NO_OPERATING_POINT.search(line)]
    if failed:
        raise WireError(f"ngspice at {corner} found no operating point: '{failed[0]}' (see {log})")

    # Read every figure, then any other error
    values = {}
    for name, value in re.findall(r"^(c\d+) = (\S+)\s*$", text, re.M):
        try:
            values[name] = float(value)
        except ValueError:
            values[name] = value
    for name, label in labels.items():
        value = values.get(name)
        if value is None:
            raise WireError(f"ngspice at {corner} gave no current for {label} (see {log})")
        if not isinstance(value, float) or not math.isfinite(value):
            raise WireError(f"ngspice at {corner} gave '{value}' for {label}, which is no number (see {log})")
    errors = [line for line in lines if "error" in line.lower()]
    if errors:
        raise WireError(f"ngspice at {corner} reported '{errors[0]}' (see {log})")
    return {name: values[name] for name in labels}


def branch_currents(bench, cells, netlist, out, temperatures):
    """{corner: {cell: {Terminal: current into the device in mA}}} from an op of the bench at each corner.

    cells is {cell: instance} and temperatures {corner: C}. The corners run in parallel, one ngspice process each.
    """
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # Copy the kit's init file once before the runs, because a run can read a copy in progress as empty
    kit.write_spice_init(out)
    text, terminals = instrument(Path(netlist).read_text(), cells)
    metered = out / f"{bench.path.stem}.ammeters.spice"
    metered.write_text(text)
    figures, names = {}, {}
    for cell, instance in cells.items():
        for terminal in terminals[cell.lower()]:
            name = f"c{len(figures)}"
            figures[name] = (instance, cell, terminal)
            names[name] = ammeter(instance, terminal)

    # Write every corner and run them, no more at a time than the machine has cores
    decks = {}
    for corner, temperature in temperatures.items():
        deck = out / f"{bench.path.stem}.{corner}.sp"
        deck.write_text(corner_deck(bench, corner, temperature, metered.resolve(), list(names.items())))
        decks[corner] = deck
    with ThreadPoolExecutor(max_workers=min(len(decks), os.cpu_count() or 1)) as pool:
        codes = dict(zip(decks, pool.map(lambda deck: run_corner(deck, deck.with_suffix(".log")), decks.values())))

    found = {}
    for corner, deck in decks.items():
        labels = {name: f"{terminal.pin} of {terminal.device} in {instance} ({cell})"
                  for name, (instance, cell, terminal) in figures.items()}
        values = read_log(deck.with_suffix(".log"), corner, labels, codes[corner])
        found[corner] = {cell: {} for cell in cells}
        for name, (instance, cell, terminal) in figures.items():
            found[corner][cell][terminal] = values[name] * 1e3
    return found


BULK_PINS = ("b", "sub")
GATE_PINS = ("g",)


def device_currents(terminals, names):
    """{device: current in mA} of a cell's devices, each instance's largest current at a pin other than its bulk,
    summed over the repeated instances XNAME_k of one device. names holds the devices that sizing.json gives."""
    wanted = {name.lower(): name for name in names}
    totals = {}
    for terminal, current in terminals.items():
        if terminal.pin in BULK_PINS:
            continue
        base = terminal.device[1:] if terminal.device.startswith("x") else terminal.device
        if base not in wanted:
            base = re.sub(r"_\d+$", "", base)
        if base not in wanted:
            continue
        key = (wanted[base], terminal.device)
        totals[key] = max(totals.get(key, 0.0), abs(current))
    found = {}
    for (name, _), current in totals.items():
        found[name] = found.get(name, 0.0) + current
    return found


def device_net_currents(terminals, names):
    """{device: {net: current into the device from that net in mA}} of the devices that sizing.json gives."""
    wanted = {name.lower(): name for name in names}
    found = {}
    for terminal, current in terminals.items():
        base = terminal.device[1:] if terminal.device.startswith("x") else terminal.device
        if base not in wanted:
            base = re.sub(r"_\d+$", "", base)
        if base in wanted:
            nets = found.setdefault(wanted[base], {})
            nets[terminal.net] = nets.get(terminal.net, 0.0) + current
    return found


def sized_devices(sized_cell):
    """Every device that a sized cell's rows and arrays name."""
    names = {finger["device"] for row in sized_cell.get("rows") or [] for stack in row.get("stacks") or []
             for finger in stack.get("fingers") or []}
    names |= {strip["device"] for array in sized_cell.get("arrays") or [] for strip in array.get("strips") or []
              if strip.get("device")}
    return names


def cell_entry(cell, nets, found, corners, bench, limits, sized_cell=None):
    """The "currents" entry of one cell in sizing.json."""
    per_net = {net: {corner: [] for corner in corners} for net in nets}
    layers = {net: {} for net in nets}
    for corner in corners:
        for terminal, current in found[corner][cell].items():
            per_net[terminal.net][corner].append(current)
        if sized_cell is not None:
            totals = {net: net_current(per_net[net][corner]) for net in nets}
            names = sized_devices(sized_cell)
            devices = device_currents(found[corner][cell], names)
            nets_of = device_net_currents(found[corner][cell], names)
            for net, loads in segments.layer_currents(sized_cell, totals, devices, nets_of).items():
                for layer, value in loads.items():
                    layers[net][layer] = max(layers[net].get(layer, 0.0), value)

            # Take the tap ring's and the gates' contacts at the bulk and gate currents that reach them
            for kind, pins in (("ring", BULK_PINS), ("gate", GATE_PINS)):
                drawn = {net: 0.0 for net in nets}
                for terminal, current in found[corner][cell].items():
                    if terminal.pin in pins:
                        drawn[terminal.net] += abs(current)
                for net, value in drawn.items():
                    layers[net][kind] = max(layers[net].get(kind, 0.0), value)
    entries = {}
    for net in nets:
        value, corner = worst({name: net_current(per_net[net][name]) for name in corners}, corners)
        entries[net] = net_entry(value, corner, limits, layers[net] if sized_cell is not None else None)
    return {"bench": bench, "corners": list(corners), "nets": entries, "unchecked": dict(limits.unchecked)}


def prepare(plan):
    """(Limits, Bench) of a plan whose cells name instances, read and checked before any sizing, or None."""
    if not any(cell.instance for cell in plan.cells.values()):
        return None
    limits = read_lef()
    bench = read_bench(plan.currents.bench, plan.design)
    check_instances(bench, {name: (cell.instance, cell.instance_origin()) for name, cell in plan.cells.items()
                            if cell.instance})
    return limits, bench


def size_wires(plan, prepared, netlist, out, sized_cells=None):
    """(the "currents" entry of each cell with an instance, notes) for a sized design.

    With sized_cells, the cells of sizing.json, the met1, mcon and via1 figures follow the current of the most
    loaded riser or contact column that the drawing gives each net, the joint figures that of its joints between
    two rows, and the others the net's whole current.
    """
    notes = [f"{cell.origin()}: the cell names no instance in a currents bench, so its wires were not sized"
             for cell in plan.cells.values() if not cell.instance]
    if prepared is None:
        return {}, notes
    limits, bench = prepared
    cells = {name: cell.instance for name, cell in plan.cells.items() if cell.instance}
    found = branch_currents(bench, cells, netlist, out, plan.currents.temperatures)
    text = Path(netlist).read_text()
    entries = {name: cell_entry(name, cell_nets(text, name), found, plan.currents.corners, plan.currents.bench,
                                limits, (sized_cells or {}).get(name))
               for name in cells}
    return entries, notes


def wire_lines(name, entry):
    """The printed line of every current-carrying net of a cell."""
    lines = []
    for net, facts in entry["nets"].items():
        if not facts["carrying"]:
            continue
        figures = [f"{layer} {facts['widths_um'][layer]:g} um" for layer in CELL_LAYERS if layer in ROUTING]
        figures += [f"{layer} {facts['cuts'][layer]}" for layer in CELL_LAYERS if layer in CUTS]
        if "joint_widths_um" in facts:
            figures += [f"joint met1 {facts['joint_widths_um']['met1']:g} um",
                        f"joint via {facts['joint_cuts']['via']}"]
        lines.append(f"{name} {net} {facts['current_ma']:.3f} mA ({facts['corner']}): {', '.join(figures)}")
    return lines
