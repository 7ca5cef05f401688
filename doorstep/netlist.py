"""SPICE netlist reader."""

import ast
import math
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

from doorstep import kit

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"int": lambda x: float(int(x)), "sqrt": math.sqrt, "abs": abs, "min": min, "max": max}
DEVICE_KEYS = {"w": "W", "l": "L", "nf": "nf", "m": "m", "mult": "mult"}
INCLUDES = {".include", ".inc", ".lib"}
AUTO_NET = re.compile(r"net\d+$", re.I)
SYMBOL_HINT = ("; xschem writes the parameters of a cell's symbol only where the cell is instantiated, "
               "and leaves out a code block marked only_toplevel=true there, so read the cell from the "
               "netlist of its testbench or of a parent, or set the value with .param")
GROUNDS = {"0", "gnd"}
TESTBENCH = "sources belong in the testbench, so move it there and bring its net out as a port"

# What each SPICE element is, and what a drawn cell holds instead
ELEMENTS = {
    "r": ("an ideal resistor", "draw a kit resistor such as sky130_fd_pr__res_xhigh_po_1p41 instead"),
    "c": ("an ideal capacitor", "draw sky130_fd_pr__cap_mim_m3_1 instead, or move a load to the testbench"),
    "l": ("an ideal inductor", "the sizer draws no inductor, so move it to the testbench"),
    "k": ("an inductor coupling", "the sizer draws no inductor, so move it to the testbench"),
    "v": ("a voltage source", TESTBENCH),
    "i": ("a current source", TESTBENCH),
    "e": ("a controlled source", TESTBENCH),
    "f": ("a controlled source", TESTBENCH),
    "g": ("a controlled source", TESTBENCH),
    "h": ("a controlled source", TESTBENCH),
    "b": ("a behavioural source", TESTBENCH),
    "a": ("an XSPICE model", TESTBENCH),
    "s": ("a switch", "draw a kit transistor instead, or move it to the testbench"),
    "w": ("a switch", "draw a kit transistor instead, or move it to the testbench"),
    "t": ("a transmission line", "move it to the testbench"),
    "o": ("a transmission line", "move it to the testbench"),
    "u": ("a transmission line", "move it to the testbench"),
    "m": ("a MOSFET with a model of its own", "place the kit's symbol from sky130_fd_pr instead"),
    "d": ("a diode with a model of its own", "place the kit's symbol from sky130_fd_pr instead"),
    "q": ("a bipolar transistor with a model of its own", "place the kit's symbol from sky130_fd_pr instead"),
    "j": ("a JFET with a model of its own", "the kit has no JFET, so move it to the testbench"),
    "z": ("a MESFET with a model of its own", "the kit has no MESFET, so move it to the testbench"),
}


@dataclass
class Device:
    """One kit device instance of a circuit."""
    name: str
    model: str
    pins: dict
    params: dict
    file: str
    line: int

    @property
    def width(self):
        return self.params["W"]

    @property
    def length(self):
        return self.params["L"]

    @property
    def multiplier(self):
        return int(self.params.get("m", 1))

    @property
    def total_width(self):
        return self.params["W"] * self.multiplier

    def where(self):
        return f"{self.file}:{self.line}"


@dataclass
class Instance:
    """One instance of a subcircuit that is not a kit device."""
    name: str
    subcircuit: str
    nets: list
    file: str
    line: int
    defined: bool = True


@dataclass
class Element:
    """A SPICE element that is no kit device (a source, an ideal part), with what to draw instead."""
    name: str
    what: str
    fix: str
    file: str
    line: int

    def refusal(self):
        return f"{self.file}:{self.line}: {self.name} is {self.what}; {self.fix}"


@dataclass
class Short:
    """A 0 V source (xschem's ammeter), read as a wire between two nets."""
    name: str
    nets: tuple
    file: str
    line: int


@dataclass
class Circuit:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)
    elements: list = field(default_factory=list)
    shorts: list = field(default_factory=list)
    params: dict = field(default_factory=dict)
    file: str = ""
    line: int = 0
    subckt: bool = True
    pininfo: tuple = ()
    grounds: list = field(default_factory=list)
    joined: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)

    def nets(self):
        found = set(self.ports)
        for device in self.devices.values():
            found.update(device.pins.values())
        for instance in self.instances.values():
            found.update(instance.nets)
        return found


@dataclass
class Source:
    """A circuit as written: its parameter assignments and element lines, not yet evaluated."""
    name: str
    ports: list
    line: int
    subckt: bool
    assignments: list = field(default_factory=list)
    elements: list = field(default_factory=list)
    pininfo: tuple = ()
    flat: bool = False


@dataclass
class Parsed:
    """A netlist file after the first pass: its circuits as written and its top-level parameters."""
    path: Path
    sources: list
    includes: bool
    globals: set
    scope: object

    def subcircuits(self):
        return {source.name.lower(): source.name for source in self.sources if source.subckt}

    def scope_of(self, source, overrides=None):
        """The parameter scope of a circuit: the line's defaults and .param, then the instance's values."""
        if not source.subckt:
            return self.scope
        scope = Scope(source.assignments, self.scope, source.name)
        for key, value in (overrides or {}).items():
            scope.raw[key] = (repr(value), str(self.path), source.line)
        return scope


class NetlistError(ValueError):
    """A netlist that cannot be read, with its file and line."""


def fail(file, line, message):
    raise NetlistError(f"{file}:{line}: {message}")


def parse_number(text):
    """A SPICE number with an optional scale suffix, or None."""
    match = NUMBER.match(text.strip())
    if not match:
        return None
    value = float(match[1])
    return value * SUFFIXES[match[2].lower()] if match[2] else value


class Scope:
    """Parameters of one level, evaluated on first use, whatever their order in the file."""

    def __init__(self, assignments, parent=None, cell=None, functions=None):
        self.functions = functions or (parent.functions if parent is not None else FUNCTIONS)
        self.raw = {key.lower(): (text, file, line) for key, text, file, line in assignments}
        self.values = {}
        self.busy = []
        self.parent = parent
        self.cell = cell

    def lookup(self, name, file, line, asker=None):
        asker = asker or self
        key = name.lower()
        if key in self.values:
            return self.values[key]
        # Look up W in W=W one level out, as ngspice does, but stop on a longer cycle
        if self.busy and self.busy[-1] == key and self.parent is not None:
            return self.parent.lookup(name, file, line, asker)
        if key in self.raw:
            text, where, number = self.raw[key]
            if key in self.busy:
                fail(where, number, f"the parameter '{name}' is defined in terms of itself")
            self.busy.append(key)
            value = evaluate(text, self, where, number)
            self.busy.pop()
            self.values[key] = value
            return value
        if self.parent is not None:
            return self.parent.lookup(name, file, line, asker)
        hint = SYMBOL_HINT if asker.cell else ""
        fail(file, line, f"the parameter '{name}' is not defined{hint}")

    def evaluate_all(self):
        for key in self.raw:
            text, file, line = self.raw[key]
            self.lookup(key, file, line)
        return dict(self.values)


def evaluate(text, scope, file, line):
    """Evaluate a parameter value: a number, a parameter name or an arithmetic expression of them."""
    text = text.strip()
    if len(text) >= 2 and text[0] in "'{\"" and text[-1] in "'}\"":
        text = text[1:-1].strip()
    number = parse_number(text)
    if number is not None:
        return number
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        fail(file, line, f"cannot read the value '{text}'")

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return scope.lookup(node.id, file, line)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in scope.functions:
            return scope.functions[node.func.id](*[walk(argument) for argument in node.args])
        fail(file, line, f"cannot evaluate '{text}'")

    try:
        return walk(tree)
    except ZeroDivisionError:
        fail(file, line, f"division by zero in '{text}'")


def logical_lines(path):
    """Join continuation lines, drop comments and .control blocks: [(first line number, text)].

    xschem's port comments (*.PININFO, *.ipin, *.opin, *.iopin) are kept as .pininfo and .pin lines, because a
    flat netlist gives its ports only there, and the first *--------BEGIN_ of a flat netlist as .flat.
    """
    lines, current, start, control = [], None, 0, None
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        lowered = text.lower()

        # skip a simulator control block
        if control is not None:
            if lowered.startswith(".endc"):
                control = None
            continue
        if lowered.startswith(".control"):
            control = number
            continue

        if lowered.startswith("*.pininfo"):
            lines.append((number, text[1:]))
            continue
        if lowered.startswith(("*.ipin ", "*.opin ", "*.iopin ")):
            lines.append((number, ".pin " + text.split(None, 1)[1]))
            continue
        if lowered.startswith("*--------begin_"):
            lines.append((number, ".flat"))
            continue
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if current is None:
                fail(path, number, "a continuation line with nothing to continue")
            current += " " + text[1:].strip()
            continue
        if current is not None:
            lines.append((start, current))
        current, start = text, number
    if control is not None:
        fail(path, control, ".control has no .endc")
    if current is not None:
        lines.append((start, current))
    return sorted(lines)


def split_words(text):
    """Split on spaces, keeping quoted and braced values and name = value together."""
    words, word, depth, quote = [], "", 0, None
    for char in text:
        if quote:
            word += char
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            word += char
        elif char == "{":
            depth += 1
            word += char
        elif char == "}":
            depth -= 1
            word += char
        elif char.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if quote or depth:
        return None
    if word:
        words.append(word)
    joined = []
    for item in words:
        if joined and (item.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += item
        else:
            joined.append(item)
    return joined


def split_assignments(words, file, line):
    """Positional words and name = value pairs."""
    positional, named = [], {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                fail(file, line, f"garbled parameter '{word}'")
            named[key] = value
        elif named:
            fail(file, line, f"'{word}' follows the parameters")
        else:
            positional.append(word)
    return positional, named


def subckt_header(words, file, line):
    """Name, ports and default parameters of a .subckt line, with or without params:."""
    ports, defaults, seen_params = [], [], False
    for word in words[1:]:
        if word.lower() == "params:":
            seen_params = True
            continue
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                fail(file, line, f"garbled parameter '{word}'")
            defaults.append((key, value, file, line))
            seen_params = True
        elif seen_params:
            fail(file, line, f"'{word}' follows the parameters")
        else:
            ports.append(word)
    if not ports:
        fail(file, line, ".subckt without a name")
    return ports[0], ports[1:], defaults


def assignments_of(words, file, line):
    _, named = split_assignments(words, file, line)
    return [(key, value, file, line) for key, value in named.items()]


def read_device(name, nets, model, named, scope, file, line):
    """A kit device line: its model, pins and evaluated W, L, nf, m."""
    entry = kit.device(model)
    if entry is None:
        fail(file, line, f"unknown device '{model}' for the kit {kit.NAME}")
    if len(nets) != len(entry.pins):
        fail(file, line, f"{name} has {len(nets)} nets, {entry.model} takes {len(entry.pins)}")
    given = {key.lower(): value for key, value in named.items()}
    for key in entry.required:
        if key.lower() not in given:
            fail(file, line, f"{name} has no {key}")

    # Evaluate in the line's own scope, as ngspice does for W/nf in ad='...'
    own = Scope([(key, value, file, line) for key, value in given.items()], scope, scope.cell)
    values = {}
    for key in given:
        if key in DEVICE_KEYS:
            values[DEVICE_KEYS[key]] = own.lookup(key, file, line)
    if "m" in values and "mult" in values and values["m"] != values["mult"]:
        fail(file, line, f"{name} gives m={values['m']:g} and mult={values['mult']:g}")
    values["m"] = values.pop("mult", values.get("m", 1.0))
    for key in ("nf", "m"):
        if key in values and (values[key] < 1 or values[key] != int(values[key])):
            fail(file, line, f"{name} has {key}={values[key]:g}, not a positive whole number")
    for key in ("W", "L"):
        if key in values and values[key] < 0.01:
            fail(file, line, f"{name} has {key}={values[key]:g}; the kit takes W and L in um")
    return Device(name, entry.model, dict(zip(entry.pins, nets)), values, str(file), line)


def is_ammeter(words):
    """A 0 V source with no other value, as xschem writes its ammeter."""
    values = [word.lower() for word in words[3:]]
    if values[:1] == ["dc"]:
        values = values[1:]
    return len(words) >= 4 and len(values) == 1 and parse_number(values[0]) == 0


def read_element(circuit, words, scope, subcircuits, includes, file, line):
    """Read one element line into its circuit."""
    name, letter = words[0], words[0][0].lower()
    if letter == "x":
        positional, named = split_assignments(words, file, line)
        if len(positional) < 2:
            fail(file, line, f"'{name}' has no subcircuit")
        nets, model = positional[1:-1], positional[-1]
        if kit.is_kit_name(model):
            circuit.devices[name] = read_device(name, nets, model, named, scope, file, line)
        elif model.lower() in subcircuits:
            circuit.instances[name] = Instance(name, subcircuits[model.lower()], nets, str(file), line)
        elif includes:
            circuit.instances[name] = Instance(name, model, nets, str(file), line, defined=False)
        else:
            fail(file, line, f"unknown device '{model}': neither a device of the kit {kit.NAME} "
                             f"nor a subcircuit of this file")
        return
    if letter == "v" and is_ammeter(words):
        circuit.shorts.append(Short(name, (words[1], words[2]), str(file), line))
        return
    if letter not in ELEMENTS:
        fail(file, line, f"cannot read the element '{name}'")
    what, fix = ELEMENTS[letter]
    model = next((word for word in words[1:] if kit.is_kit_name(word)), None)
    if model is not None:
        circuit.elements.append(Element(name, f"the kit's {model} written as a plain {letter.upper()} element",
                                        "the sizer does not draw it, so leave it out of the cell or move it to "
                                        "the testbench", str(file), line))
        return
    if letter in "mdqjz" and len(words) > 2:
        positional, _ = split_assignments(words, file, line)
        what = f"{what} ('{positional[-1]}')"
    circuit.elements.append(Element(name, what, fix, str(file), line))


def join_shorts(circuit):
    """Merge the two nets of every ammeter, keeping a port's name, or else a name that xschem did not make up."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    ports = set(circuit.ports)
    for short in circuit.shorts:
        first, second = (find(net) for net in short.nets)
        if first == second:
            continue
        if first in ports and second in ports:
            circuit.elements.append(Element(
                short.name, f"an ammeter (a 0 V source) between the ports {short.nets[0]} and {short.nets[1]}",
                "as a wire it would join two ports, so move it to the testbench", short.file, short.line))
            continue
        keep = first
        if second in ports or (first not in ports and AUTO_NET.match(first) and not AUTO_NET.match(second)):
            keep = second
        gone = second if keep == first else first
        parent[gone] = keep
        circuit.joined[gone] = keep
        circuit.notes.append(f"{short.file}:{short.line}: {short.name} (a 0 V source, xschem's ammeter) is "
                             f"drawn as a wire, so {gone} is {keep}")
    for device in circuit.devices.values():
        device.pins = {pin: find(net) for pin, net in device.pins.items()}
    for instance in circuit.instances.values():
        instance.nets = [find(net) for net in instance.nets]


def fold_case(circuit):
    """Give every net one spelling, because ngspice and netgen ignore case in net names."""
    spelling, seen = {}, {}
    for port in circuit.ports:
        spelling.setdefault(port.lower(), port)
    places = [(device.pins.values(), device.file, device.line) for device in circuit.devices.values()]
    places += [(instance.nets, instance.file, instance.line) for instance in circuit.instances.values()]
    places += [(short.nets, short.file, short.line) for short in circuit.shorts]
    for nets, file, line in places:
        for net in nets:
            known = spelling.setdefault(net.lower(), net)
            if known != net and (net, known) not in seen:
                seen[net, known] = f"{file}:{line}: the net {net} is {known}, because SPICE ignores case"
    circuit.notes += list(seen.values())
    for device in circuit.devices.values():
        device.pins = {pin: spelling[net.lower()] for pin, net in device.pins.items()}
    for instance in circuit.instances.values():
        instance.nets = [spelling[net.lower()] for net in instance.nets]
    for short in circuit.shorts:
        short.nets = tuple(spelling[net.lower()] for net in short.nets)


def read_sources(path):
    """First pass: the circuits of a file as written."""
    top = Source(path.stem, [], 1, False)
    sources, current, includes, names = [top], top, False, set()
    pins = {}
    for line, text in logical_lines(path):
        words = split_words(text)
        if words is None:
            fail(path, line, "unbalanced quote or brace")
        head = words[0].lower()
        if head == ".subckt":
            if current is not top:
                fail(path, line, f".subckt inside {current.name}")
            name, ports, defaults = subckt_header(words, path, line)
            current = Source(name, ports, line, True, defaults)
            sources.append(current)
        elif head == ".ends":
            if current is top:
                fail(path, line, ".ends without .subckt")
            current = top
        elif head == ".param":
            current.assignments += assignments_of(words[1:], path, line)
        elif head in (".pininfo", ".pin"):
            # Take the ports of a flat file only from its own lines, ahead of the first expanded instance
            if current.flat:
                continue
            listed = [word.split(":")[0] for word in words[1:]]
            if head == ".pininfo" and not current.pininfo:
                current.pininfo = (line, listed)
            elif head == ".pin":
                pins.setdefault(id(current), (line, []))[1].extend(listed)
        elif head == ".flat":
            current.flat = True
        elif head == ".global":
            names.update(word.lower() for word in words[1:])
        elif head == ".end":
            break
        elif head in INCLUDES:
            includes = True
        elif head.startswith("."):
            continue
        elif not head[0].isalpha():
            fail(path, line, f"cannot read the line '{text}'")
        else:
            current.elements.append((line, words))
    if current is not top:
        fail(path, current.line, f".subckt {current.name} has no .ends")
    for source in sources:
        if not source.pininfo and id(source) in pins:
            source.pininfo = pins[id(source)]
    if not top.ports and top.pininfo:
        top.ports = list(top.pininfo[1])
    return Parsed(path, sources, includes, names, Scope(top.assignments))


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    parsed = read_sources(path)
    parsed.scope.evaluate_all()
    return parsed


def elaborate(parsed, source, overrides=None):
    """The circuit of one source, its parameters evaluated and its ammeters joined."""
    scope = parsed.scope_of(source, overrides)
    circuit = Circuit(source.name, source.ports, params=scope.evaluate_all(), file=str(parsed.path),
                      line=source.line, subckt=source.subckt, pininfo=source.pininfo)
    for line, words in source.elements:
        read_element(circuit, words, scope, parsed.subcircuits(), parsed.includes, parsed.path, line)
    fold_case(circuit)
    join_shorts(circuit)
    grounds = GROUNDS | parsed.globals
    circuit.grounds = [(device, pin, net) for device in circuit.devices.values()
                       for pin, net in device.pins.items() if net.lower() in grounds]
    return circuit


def read(path):
    """Read a netlist file: {name: Circuit}. The top level, if it holds anything, is named after the file."""
    parsed = parse(path)
    circuits = {}
    for source in parsed.sources:
        circuit = elaborate(parsed, source)
        if source.subckt or circuit.devices or circuit.instances or circuit.elements:
            circuits[circuit.name] = circuit
    if not circuits:
        raise NetlistError(f"{parsed.path}: holds no circuit")
    return circuits


def instance_values(parsed, cell):
    """The parameters that the instances of a cell in the same file give it, when they all agree."""
    found = []
    for source in parsed.sources:
        if source is cell:
            continue
        scope = None
        for line, words in source.elements:
            if words[0][0].lower() != "x":
                continue
            positional, named = split_assignments(words, parsed.path, line)
            if positional[-1].lower() != cell.name.lower():
                continue
            scope = scope or parsed.scope_of(source)
            values = {key.lower(): evaluate(text, scope, parsed.path, line)
                      for key, text in named.items() if key.lower() != "m"}
            found.append((line, words[0], values))
    def shown(value):
        return "nothing" if value is None else f"{value:g}"

    for line, name, values in found[1:]:
        first_line, first_name, first = found[0]
        for key in sorted(set(values) | set(first)):
            if values.get(key) != first.get(key):
                fail(parsed.path, line, f"{name} gives {cell.name} {key} = {shown(values.get(key))}, while "
                                        f"{first_name} (line {first_line}) gives {shown(first.get(key))}; the cell "
                                        f"has one layout, so make two cells or give every instance the same values")
    if not found:
        return {}, []
    line, name, values = found[0]
    notes = [f"{parsed.path}:{line}: {cell.name} takes {', '.join(f'{k} = {v:g}' for k, v in values.items())} "
             f"from its instance {name}"] if values else []
    return values, notes


def check_pininfo(circuit):
    """Stop where the ports of the .subckt line are not those that xschem's *.PININFO lists."""
    if not circuit.subckt or not circuit.pininfo:
        return
    line, listed = circuit.pininfo
    if {port.lower() for port in listed} != {port.lower() for port in circuit.ports}:
        fail(circuit.file, line, f"the .subckt line of {circuit.name} (line {circuit.line}) names the ports "
                                 f"{', '.join(circuit.ports)}, but *.PININFO lists {', '.join(listed)}; xschem "
                                 f"took the port list from a symbol named {circuit.name} in its library, "
                                 f"so rename the cell")


def read_cell(path, name=None):
    """The one circuit a schematic netlist holds, or the named one.

    A cell takes the values that its instances in the same file give it. A file with no .subckt at all
    (xschem's flat netlist) is a cell at its top level, with the ports of its own *.PININFO.
    """
    parsed = parse(path)
    if name is None:
        circuits = read(path)
        if len(circuits) != 1:
            raise NetlistError(f"{path}: holds {len(circuits)} circuits, name one")
        return next(iter(circuits.values()))
    source = next((source for source in parsed.sources if source.subckt and source.name.lower() == name.lower()),
                  None)
    if source is None and not any(source.subckt for source in parsed.sources):
        source = parsed.sources[0]
    if source is None:
        raise NetlistError(f"{path}: holds no circuit '{name}'")
    values, notes = instance_values(parsed, source)
    circuit = elaborate(parsed, source, values)
    circuit.notes = notes + circuit.notes
    check_pininfo(circuit)
    if not circuit.subckt:
        if not circuit.ports:
            raise NetlistError(f"{path}: holds no .subckt {name}, and its top level names no ports of its own "
                               f"(no .subckt line and no *.PININFO ahead of the first expanded instance), so it "
                               f"is no cell; a flat testbench is one such file")
        circuit.name = name
    return circuit
