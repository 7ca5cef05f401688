"""Junction capacitance of the kit's MOS models"""

import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from doorstep import kit, netlist

LIBRARY = "sky130.lib.spice"
FET_MODELS = "continuous/models_fet.spice"
KEYS = ("cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs", "pbswgs")
ASSIGNMENT = re.compile(r"([A-Za-z_][\w.]*)\s*=\s*")


class ModelError(ValueError):
    """A kit model file that is missing or cannot be read."""


@dataclass(frozen=True)
class Junction:
    """Bottom-wall, sidewall and gate-edge sidewall junction capacitance of one model at one corner.

    Capacitances are in fF/um2 and fF/um, potentials in V.
    """

    model: str
    corner: str
    area: float
    area_grading: float
    area_potential: float
    perimeter: float
    perimeter_grading: float
    perimeter_potential: float
    gate: float
    gate_grading: float
    gate_potential: float

    def per_area(self, bias=0.0):
        """C_A in fF/um2 at a reverse bias in V."""
        return self.area / (1 + check_bias(bias) / self.area_potential) ** self.area_grading

    def per_perimeter(self, bias=0.0):
        """C_P in fF/um at a reverse bias in V."""
        return self.perimeter / (1 + check_bias(bias) / self.perimeter_potential) ** self.perimeter_grading

    def per_gate_edge(self, bias=0.0):
        """C_P along the gate edge in fF/um at a reverse bias in V, which the models take for W per finger of pd."""
        return self.gate / (1 + check_bias(bias) / self.gate_potential) ** self.gate_grading


def check_bias(bias):
    if not isinstance(bias, (int, float)) or isinstance(bias, bool) or not math.isfinite(bias):
        raise ValueError(f"the bias {bias!r} is no number of volts")
    if bias < 0:
        raise ValueError(f"the bias {bias:g} V forward-biases the junction; give the reverse bias, 0 V or more")
    return float(bias)


def assignments(text):
    """[(name, value text)] of 'a = 1 b = {2*c}' and of a .param tail, each value running to the next name."""
    found = []
    marks = list(ASSIGNMENT.finditer(text))
    for mark, after in zip(marks, marks[1:] + [None]):
        value = text[mark.end():after.start() if after else len(text)].strip()
        found.append((mark[1].lower(), value))
    return found


def nominal(text):
    """An expression of the kit's files as the netlist reader takes it: braces and quotes as parentheses.

    The statistical functions give their nominal value, and at the corners their terms are multiplied by
    MC_PR_SWITCH or MC_MM_SWITCH, which the library sets to 0.
    """
    text = re.sub(r"\b(a?gauss|aunif|unif)\s*\(", r"nominal(", text, flags=re.I)
    return "(" + text.replace("{", "(").replace("}", ")").replace("'", " ") + ")"


def read_lines(path):
    if not path.is_file():
        raise ModelError(f"{path}: the kit's model file is missing")
    return netlist.logical_lines(path)


def library_section(root, corner):
    """(parameters, included files) of one .lib section of the kit's library."""
    path = root / LIBRARY
    inside, parameters, includes = False, [], []
    for number, text in read_lines(path):
        words = text.split()
        card = words[0].lower()
        if card == ".lib" and len(words) == 2 and words[1].lower() == corner:
            inside = True
        elif card == ".endl" and inside:
            return parameters, includes
        elif inside and card == ".param":
            parameters += [(name, value, path, number) for name, value in assignments(text[len(".param"):])]
        elif inside and card == ".include":
            includes.append(root / words[1].strip("\"'"))
    if inside:
        raise ModelError(f"{path}: the section .lib {corner} has no .endl")
    raise ModelError(f"{path}: no section .lib {corner}")


def top_parameters(path):
    """The .param assignments of a file outside every .subckt."""
    found, depth = [], 0
    for number, text in read_lines(path):
        card = text.split()[0].lower()
        if card == ".subckt":
            depth += 1
        elif card == ".ends":
            depth -= 1
        elif card == ".param" and depth == 0:
            found += [(name, value, path, number) for name, value in assignments(text[len(".param"):])]
    return found


def model_cards(path, model):
    """{bin name: {key: (value text, line)}} of every .model card that the kit's subcircuit of model uses."""
    lines = read_lines(path)
    subckt = (kit.PREFIX + model).lower()
    card_name = None
    for index, (number, text) in enumerate(lines):
        words = text.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            for _, inner in lines[index + 1:]:
                parts = inner.split()
                if parts[0].lower() == ".ends":
                    break
                if parts[0].lower().startswith("m") and len(parts) > 5:
                    card_name = parts[5].lower()
                    break
            break
    if card_name is None:
        raise ModelError(f"{path}: no subcircuit {subckt} with a MOSFET line")
    cards, current = {}, None
    for number, text in lines:
        words = text.split()
        if words[0].lower() == ".model":
            name = words[1].lower() if len(words) > 1 else ""
            current = name if name == card_name or name.startswith(card_name + ".") else None
            if current:
                cards[current] = {key: (value, number) for key, value in assignments(" ".join(words[3:]))}
    if not cards:
        raise ModelError(f"{path}: no .model card {card_name} for {subckt}")
    return cards


def model_values(model, keys, corner="tt"):
    """{key: {bin name: value}} of parameters of every .model card of a kit MOS model, at a corner of the library."""
    root = kit.library_root()
    parameters, includes = library_section(root, corner)
    for path in includes:
        if path.name != Path(FET_MODELS).name:
            parameters += top_parameters(path)
    functions = dict(netlist.FUNCTIONS, nominal=lambda value, *spread: value)
    scope = netlist.Scope([(name, nominal(value), path, number) for name, value, path, number in parameters],
                          functions=functions)
    fets = root / FET_MODELS
    if fets not in includes:
        raise ModelError(f"{root / LIBRARY}: the section .lib {corner} does not include {FET_MODELS}")
    found = {}
    for name, card in model_cards(fets, model).items():
        for key in keys:
            if key not in card:
                raise ModelError(f"{fets}: the model card {name} gives no {key}")
            text, number = card[key]
            found.setdefault(key, {})[name] = evaluate(text, scope, fets, number)
    return found


@functools.cache
def junction(model, corner="tt"):
    """The Junction of a kit MOS model at a corner of the kit's library, read from its own files."""
    found = model_values(model, KEYS, corner)
    fets = kit.library_root() / FET_MODELS
    for key, values in found.items():
        low, high = min(values.values()), max(values.values())
        if high - low > 1e-9 * abs(high):
            first = min(values, key=values.get)
            last = max(values, key=values.get)
            raise ModelError(f"{fets}: {key} differs between the bins {first} ({low:g}) and {last} ({high:g}) "
                             f"of {model}, so one junction capacitance cannot stand for the model")
    value = {key: next(iter(values.values())) for key, values in found.items()}
    return Junction(model, corner, value["cjs"] * 1e3, value["mjs"], value["pbs"],
                    value["cjsws"] * 1e9, value["mjsws"], value["pbsws"],
                    value["cjswgs"] * 1e9, value["mjswgs"], value["pbswgs"])


def evaluate(text, scope, path, number):
    """The value of a model parameter, with the statistical functions at their nominal values."""
    try:
        return netlist.evaluate(nominal(text), scope, path, number)
    except netlist.NetlistError as problem:
        raise ModelError(str(problem)) from None
