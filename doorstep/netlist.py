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
    """One instance of a subcircuit defined in the same file."""
    name: str
    subcircuit: str
    nets: list
    file: str
    line: int


@dataclass
class Circuit:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)
    params: dict = field(default_factory=dict)
    file: str = ""
    line: int = 0

    def nets(self):
        found = set(self.ports)
        for device in self.devices.values():
            found.update(device.pins.values())
        for instance in self.instances.values():
            found.update(instance.nets)
        return found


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


def evaluate(text, params, file, line):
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
            key = node.id.lower()
            if key not in params:
                fail(file, line, f"the parameter '{node.id}' is not defined")
            return params[key]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
            return FUNCTIONS[node.func.id](*[walk(argument) for argument in node.args])
        fail(file, line, f"cannot evaluate '{text}'")

    try:
        return walk(tree)
    except ZeroDivisionError:
        fail(file, line, f"division by zero in '{text}'")


def logical_lines(path):
    """Join continuation lines and drop comments: [(first line number, text)]."""
    lines, current, start = [], None, 0
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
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
    if current is not None:
        lines.append((start, current))
    return lines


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


def read_params(words, params, file, line):
    _, named = split_assignments(words, file, line)
    for key, value in named.items():
        params[key.lower()] = evaluate(value, params, file, line)


def read_device(name, nets, model, named, params, file, line):
    """A kit device line: its model, pins and evaluated W, L, nf, m."""
    entry = kit.device(model)
    if entry is None:
        fail(file, line, f"unknown device '{model}' for the kit {kit.NAME}")
    if len(nets) != len(entry.pins):
        fail(file, line, f"{name} has {len(nets)} nets, {entry.model} takes {len(entry.pins)}")
    values = {}
    for key in entry.required:
        if key not in named:
            fail(file, line, f"{name} has no {key}")
    for key in ("W", "L", "nf", "m", "mult"):
        if key in named:
            values[key] = evaluate(named[key], params, file, line)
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


def read(path):
    """Read a netlist file: {name: Circuit}. The top level, if it holds devices, is named after the file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    top = Circuit(path.stem, [], file=str(path), line=1)
    circuits, current = {}, top
    for line, text in logical_lines(path):
        words = split_words(text)
        if words is None:
            fail(path, line, "unbalanced quote or brace")
        head = words[0].lower()
        if head == ".subckt":
            if current is not top:
                fail(path, line, f".subckt inside {current.name}")
            positional, _ = split_assignments(words[1:], path, line)
            if not positional:
                fail(path, line, ".subckt without a name")
            current = Circuit(positional[0], positional[1:], params=dict(top.params), file=str(path), line=line)
        elif head == ".ends":
            if current is top:
                fail(path, line, ".ends without .subckt")
            circuits[current.name] = current
            current = top
        elif head == ".param":
            read_params(words[1:], current.params, path, line)
        elif head == ".end":
            break
        elif head.startswith("."):
            continue
        elif head[0] == "x":
            positional, named = split_assignments(words, path, line)
            if len(positional) < 2:
                fail(path, line, f"'{words[0]}' has no subcircuit")
            name, nets, model = positional[0], positional[1:-1], positional[-1]
            if kit.is_kit_name(model):
                current.devices[name] = read_device(name, nets, model, named, current.params, path, line)
            elif kit.device(model) is None and "__" in model:
                fail(path, line, f"unknown device '{model}' for the kit {kit.NAME}")
            else:
                current.instances[name] = Instance(name, model, nets, str(path), line)
        else:
            fail(path, line, f"cannot read the element '{words[0]}'")
    if current is not top:
        fail(path, current.line, f".subckt {current.name} has no .ends")
    if top.devices or top.instances:
        circuits.setdefault(top.name, top)
    for circuit in circuits.values():
        for instance in circuit.instances.values():
            if instance.subcircuit not in circuits:
                fail(instance.file, instance.line, f"{instance.name} uses '{instance.subcircuit}', which is not defined")
    if not circuits:
        raise NetlistError(f"{path}: holds no circuit")
    return circuits


def read_cell(path, name=None):
    """The one circuit a schematic netlist holds, or the named one."""
    circuits = read(path)
    if name is None:
        if len(circuits) != 1:
            raise NetlistError(f"{path}: holds {len(circuits)} circuits, name one")
        return next(iter(circuits.values()))
    if name not in circuits:
        raise NetlistError(f"{path}: holds no circuit '{name}'")
    return circuits[name]
