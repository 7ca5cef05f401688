"""MiM capacitors in cap_mim_m3_1"""

import functools
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from doorstep import junction, kit, netlist, resistor, rules

# Kit files, below PDK_ROOT
MODEL = "cap_mim_m3_1"
LIBRARY = Path("sky130A/libs.tech/ngspice")
MAGIC_TCL = Path("sky130A/libs.tech/magic/sky130A.tcl")
DEFAULTS_PROC = f"proc sky130::{kit.PREFIX}{MODEL}_defaults"
LIMIT_KEYS = ("wmin", "wmax", "lmin", "lmax")

# The subcircuit's parameters for the sides that its capacitance sees
SIDE_PARAMETERS = ("wc", "lc")

# Probe sides in um, the last two to check the fit
PROBES = ((4.0, 4.0), (4.0, 24.0), (24.0, 4.0), (24.0, 24.0), (7.0, 19.0), (13.0, 5.0))
FIT_TOLERANCE = 1e-9

# Pins as Magic extracts them, the top plate first
TOP_PIN = "c0"
BOTTOM_PIN = "c1"

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I | re.M)
WORD = re.compile(r"[A-Za-z_][\w.]*")
SCALED = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])[a-z]*(?![\w.])", re.I)

ModelError = junction.ModelError


def kit_expression(text):
    """A kit expression ready for the evaluator, its scaled numbers (-0.025u) written out."""
    return resistor.prepared(SCALED.sub(lambda match: repr(netlist.parse_number(match[0])), text))


def check_capacitance(value, name="the capacitor"):
    """A capacitance in F, refused unless it is a positive number."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: a capacitance of {value!r} F cannot be drawn, so give a positive number of F "
                         f"(1e-12 for 1 pF)")
    return float(value)


def check_positive(value, label, unit, name="the capacitor"):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: {label} {value!r}{unit} cannot shape a capacitor, so give a positive number")
    return float(value)


# Kit files

def included_files(paths):
    """Every file that a list of included files reads, in ngspice's order, each once."""
    found, seen = [], set()

    def visit(path):
        path = Path(os.path.normpath(path))
        if path in seen:
            return
        seen.add(path)
        if not path.is_file():
            raise ModelError(f"{path}: the kit's model file is missing")
        found.append(path)
        for match in INCLUDE.finditer(path.read_text(errors="replace")):
            visit(path.parent / match[1].strip("\"'"))

    for path in paths:
        visit(path)
    return found


def find_subcircuit(files, name):
    """The file of the first .subckt called name among the files."""
    pattern = re.compile(r"^\s*\.subckt\s+" + re.escape(name) + r"\s", re.I | re.M)
    for path in files:
        if pattern.search(path.read_text(errors="replace")):
            return path
    raise ModelError(f"no file that the kit's library includes defines .subckt {name}")


@dataclass(frozen=True)
class Element:
    """The capacitor line of the kit's subcircuit."""

    name: str
    nodes: tuple
    value: str
    options: tuple
    line: int


def read_element(statement):
    """The Element of 'cname n1 n2 value [tc1 = ...]' or 'cname n1 n2 c = value'."""
    words = statement.head()
    named = statement.assignments()
    where = f"{statement.path}:{statement.line}"
    if len(words) == 4:
        return Element(words[0], tuple(words[1:3]), words[3], tuple(named), statement.line)
    values = [item for item in named if item[0] in ("c", "capacitance")]
    if len(words) == 3 and len(values) == 1:
        _, value, line = values[0]
        return Element(words[0], tuple(words[1:3]), value, tuple(item for item in named if item not in values), line)
    raise ModelError(f"{where}: cannot read the capacitor line '{statement.text}'")


def read_subcircuit(path, name):
    """The kit's subcircuit called name, checked to hold one capacitor line and to take w and l."""
    subcircuit = resistor.read_subcircuit(path, name, "c", read_element)
    where = f"{path}:{subcircuit.line}"
    if len(subcircuit.elements) != 1:
        raise ModelError(f"{where}: the subcircuit {name} holds {len(subcircuit.elements)} capacitor lines, and the "
                         f"sizer reads one")
    keys = {key for key, _, _, _ in subcircuit.defaults}
    for key in ("w", "l"):
        if key not in keys:
            raise ModelError(f"{where}: the subcircuit {name} takes no parameter {key}")
    return subcircuit


def free_names(subcircuit):
    """The names that the subcircuit's expressions read and do not set."""
    texts = [value for _, value, _, _ in subcircuit.defaults + subcircuit.parameters]
    texts += [subcircuit.elements[0].value] + [value for _, value, _ in subcircuit.elements[0].options]
    local = {key for key, _, _, _ in subcircuit.defaults + subcircuit.parameters}
    functions = {name.lower() for name in resistor.FUNCTIONS} | {"agauss", "gauss", "aunif", "unif"}
    names = set()
    for text in texts:
        for word in WORD.findall(resistor.BIAS.sub("0", text)):
            if netlist.parse_number(word) is None:
                names.add(word.lower())
    return sorted(names - local - functions)


def top_parameters(files, names):
    """[(name, value, path, line)] of the .param statements outside every .subckt that set any of the names."""
    wanted = re.compile(r"\b(" + "|".join(re.escape(name) for name in names) + r")\s*=", re.I) if names else None
    found = []
    for path in files:
        if wanted is None or not wanted.search(path.read_text(errors="replace")):
            continue
        depth = 0
        for statement in resistor.statements(path):
            if statement.card == ".subckt":
                depth += 1
            elif statement.card == ".ends":
                depth -= 1
            elif statement.card == ".param" and depth == 0:
                found += [(key, value, path, line) for key, value, line in statement.assignments(len(".param"))
                          if key in names]
    return found


def side_limits(path):
    """{wmin, wmax, lmin, lmax} in um from Magic's device defaults of the kit's MiM, and the line they stand on."""
    if not path.is_file():
        raise ModelError(f"{path}: the kit's Magic device file is missing")
    lines = path.read_text(errors="replace").splitlines()
    start = next((number for number, line in enumerate(lines, 1) if line.strip().startswith(DEFAULTS_PROC + " ")),
                 None)
    if start is None:
        raise ModelError(f"{path}: no {DEFAULTS_PROC}, so the side limits of {MODEL} cannot be read")

    # Join the procedure's body up to its closing brace
    body, depth = [], 0
    for number in range(start, len(lines) + 1):
        text = lines[number - 1]
        body.append(text.rstrip("\\").strip())
        depth += text.count("{") - text.count("}")
        if depth <= 0 and number > start:
            break
    match = re.search(r"return\s*\{([^{}]*)\}", " ".join(body))
    if match is None:
        raise ModelError(f"{path}:{start}: {DEFAULTS_PROC} returns no list of defaults")
    words = match[1].split()
    if len(words) % 2:
        raise ModelError(f"{path}:{start}: the defaults of {DEFAULTS_PROC} are no list of keys and values")
    pairs = dict(zip(words[::2], words[1::2]))
    limits = {}
    for key in LIMIT_KEYS:
        value = netlist.parse_number(pairs.get(key, ""))
        if value is None or value <= 0 or not rules.on_grid(value):
            raise ModelError(f"{path}:{start}: {DEFAULTS_PROC} gives {key} = {pairs.get(key)!r}, not a positive "
                             f"side in um on the {rules.GRID * 1000:g} nm grid")
        limits[key] = value
    for low, high in (("wmin", "wmax"), ("lmin", "lmax")):
        if limits[low] > limits[high]:
            raise ModelError(f"{path}:{start}: {DEFAULTS_PROC} gives {low} = {limits[low]:g} over "
                             f"{high} = {limits[high]:g}")
    return limits, start


# Model

@dataclass(frozen=True)
class MimModel:
    """cap_mim_m3_1 at a corner, read from the kit's own files.

    The kit's model is C = C_A (X + d)(Y + d) + 2 C_P (X + Y + 2d) for drawn sides X (w) and Y (l) in um. On the
    drawn sides that is C = C_A X Y + 2 C_P' (X + Y) + C_0, with C_P' = C_P + C_A d / 2 and
    C_0 = C_A d^2 + 4 C_P d, which is the form Eqs. 31 to 34 take once C_0 is set aside.
    """

    corner: str
    area: float          # C_A in F/um2
    perimeter: float     # C_P in F/um, on the model's sides
    offset: float        # d in um
    width_limits: tuple
    length_limits: tuple
    subcircuit: str
    path: Path
    line: int
    limits_path: Path
    limits_line: int

    @property
    def drawn_perimeter(self):
        """C_P' in F/um, the perimeter term on the drawn sides."""
        return self.perimeter + self.area * self.offset / 2

    @property
    def constant(self):
        """C_0 in F."""
        return self.area * self.offset ** 2 + 4 * self.perimeter * self.offset

    def capacitance(self, width, length):
        """C(X, Y) in F of drawn sides in um, inside the kit's side limits."""
        self.check_sides(width, length)
        return self.formula(width, length)

    def formula(self, width, length):
        side = self.offset
        return self.area * (width + side) * (length + side) + 2 * self.perimeter * (width + length + 2 * side)

    def check_sides(self, width, length, name="the capacitor"):
        for label, value, (low, high), key in (("width", width, self.width_limits, "w"),
                                               ("length", length, self.length_limits, "l")):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name}: the {label} {value!r} is no side in um")
            if rules.nm(value) < rules.nm(low) or rules.nm(value) > rules.nm(high):
                raise ValueError(f"{name}: a {label} of {value:g} um lies outside the kit's limits for {MODEL} "
                                 f"({key}min {low:g} um, {key}max {high:g} um, {self.limits_path}:{self.limits_line})")
            if not rules.on_grid(value):
                raise ValueError(f"{name}: a {label} of {value!r} um is off the {rules.GRID * 1000:g} nm grid")

    def least(self):
        return self.formula(self.width_limits[0], self.length_limits[0])

    def most(self):
        return self.formula(self.width_limits[1], self.length_limits[1])


def mim_model(corner="tt"):
    """The MimModel of cap_mim_m3_1 at a corner of the kit's ngspice library."""
    root = kit.kit_root(f"the model of {MODEL}")
    return read_model(str(root), str(corner).lower())


@functools.cache
def read_model(root, corner):
    root = Path(root)
    library = root / LIBRARY
    section, includes = junction.library_section(library, corner)
    files = included_files(includes)
    path = find_subcircuit(files, (kit.PREFIX + MODEL).lower())
    subcircuit = read_subcircuit(path, (kit.PREFIX + MODEL).lower())
    where = f"{path}:{subcircuit.line}"
    parameters = section + top_parameters(files, free_names(subcircuit))
    scope = netlist.Scope([(name, kit_expression(value), file, line) for name, value, file, line in parameters],
                          functions=resistor.FUNCTIONS)
    local = {key for key, _, _, _ in subcircuit.parameters}
    for key in SIDE_PARAMETERS:
        if key not in local:
            raise ModelError(f"{where}: the subcircuit {subcircuit.name} sets no {key}, the side that its "
                             f"capacitance sees")

    # Refuse a temperature coefficient, which the sizer does not model
    for key, value, line in subcircuit.elements[0].options:
        if key in ("tc1", "tc2") and resistor.evaluate(value, scope, path, line) != 0:
            raise ModelError(f"{path}:{line}: the capacitor of {subcircuit.name} has {key} = {value}, and the "
                             f"sizer takes no temperature coefficient")

    # Read the side correction d, and the capacitance at the probe sides
    probes, offsets = [], set()
    for width, length in PROBES:
        local_scope = subcircuit_scope(subcircuit, scope, width, length)
        side_w, side_l = (resistor.evaluate(key, local_scope, path, subcircuit.line) for key in SIDE_PARAMETERS)
        offsets |= {round(side_w - width, 9), round(side_l - length, 9)}
        value = resistor.evaluate(subcircuit.elements[0].value, local_scope, path, subcircuit.elements[0].line)
        probes.append((width, length, value))
    if len(offsets) != 1:
        raise ModelError(f"{where}: {' and '.join(SIDE_PARAMETERS)} of {subcircuit.name} differ from w and l by "
                         f"{', '.join(f'{value:g}' for value in sorted(offsets))} um, not by one side correction")
    offset = offsets.pop()

    # Fit C = C_A (X + d)(Y + d) + 2 C_P (X + Y + 2d) on the first four probes, then check it on the rest
    (w0, l0, c00), (_, l1, c01), (w1, _, c10), (_, _, c11) = probes[:4]
    area = (c11 - c10 - c01 + c00) / ((w1 - w0) * (l1 - l0))
    slope = (c01 - c00) / (l1 - l0) - area * (w0 + offset)
    perimeter = slope / 2
    shape = (area, perimeter, offset)
    for width, length, value in probes:
        expected = area * (width + offset) * (length + offset) + 2 * perimeter * (width + length + 2 * offset)
        if not value > 0 or not math.isclose(expected, value, rel_tol=FIT_TOLERANCE):
            raise ModelError(f"{where}: the capacitance of {subcircuit.name} at w = {width:g} um, l = {length:g} um "
                             f"is {value:.6g} F, which C_A (w + d)(l + d) + 2 C_P (w + l + 2d) does not give, so "
                             f"the sizer cannot read C_A and C_P from it (fit {shape})")
    if area <= 0 or perimeter < 0:
        raise ModelError(f"{where}: {subcircuit.name} reads C_A = {area:.4g} F/um2 and C_P = {perimeter:.4g} F/um, "
                         f"and a MiM needs C_A > 0 and C_P >= 0")

    limits, line = side_limits(root / MAGIC_TCL)
    return MimModel(corner, area, perimeter, offset, (limits["wmin"], limits["wmax"]),
                    (limits["lmin"], limits["lmax"]), subcircuit.name, path, subcircuit.line, root / MAGIC_TCL, line)


def subcircuit_scope(subcircuit, corner_scope, width, length):
    assignments = [item for item in subcircuit.defaults if item[0] not in ("w", "l")]
    assignments += [("w", repr(float(width)), subcircuit.path, subcircuit.line),
                    ("l", repr(float(length)), subcircuit.path, subcircuit.line)]
    return netlist.Scope([(key, kit_expression(value), path, line) for key, value, path, line in assignments]
                         + [(key, kit_expression(value), path, line)
                            for key, value, path, line in subcircuit.parameters],
                         parent=corner_scope, functions=resistor.FUNCTIONS)


# Sides from Eqs. 31 to 34

def reduced(capacitance, model):
    """C - C_0 in F, the part that Eqs. 31 to 34 share between area and perimeter."""
    return capacitance - model.constant


def width_range(capacitance, model):
    """Eq. 32 with both side limits: the least and the largest X in um for which Y of Eq. 33 is allowed."""
    target, area, perimeter = reduced(capacitance, model), model.area, model.drawn_perimeter
    (least_w, most_w), (least_l, most_l) = model.width_limits, model.length_limits
    low = max(least_w, (target - 2 * perimeter * most_l) / (area * most_l + 2 * perimeter))
    high = min(most_w, (target - 2 * perimeter * least_l) / (area * least_l + 2 * perimeter))
    return low, high


def length_of(capacitance, width, model):
    """Eq. 33: Y = (C - 2 C_P X) / (C_A X + 2 C_P), in um."""
    perimeter = model.drawn_perimeter
    return (reduced(capacitance, model) - 2 * perimeter * width) / (model.area * width + 2 * perimeter)


def aspect_width(capacitance, aspect, model):
    """Eq. 34: X = [-C_P (r + 1) + sqrt(C_P^2 (r + 1)^2 + C C_A r)] / (r C_A), in um, for r = Y / X."""
    perimeter, area, target = model.drawn_perimeter, model.area, reduced(capacitance, model)
    return (-perimeter * (aspect + 1) + math.sqrt((perimeter * (aspect + 1)) ** 2 + target * area * aspect)) / (
        aspect * area)


def area_width(capacitance, area_target, model, name="the capacitor"):
    """Eq. 31: the smaller root X in um of 2 C_P X^2 - (C - C_A A) X + 2 C_P A = 0 for a drawn area A = X Y."""
    perimeter, area, target = model.drawn_perimeter, model.area, reduced(capacitance, model)
    spare = target - area * area_target
    discriminant = spare ** 2 - 16 * perimeter ** 2 * area_target
    if spare <= 0 or discriminant < 0 or perimeter == 0:
        square = model.area * area_target + 4 * perimeter * math.sqrt(area_target) + model.constant
        raise ValueError(f"{name}: {area_target:g} um2 holds {capacitance:.4g} F on no rectangle, because even a "
                         f"square of that area gives {square:.4g} F (Eq. 31); give a smaller area or an aspect "
                         f"ratio")
    return (spare - math.sqrt(discriminant)) / (4 * perimeter)


@dataclass(frozen=True)
class Capacitor:
    """One MiM capacitor on the grid: sides in um, capacitances in F."""

    name: str
    capacitance: float
    width: float
    length: float
    value: float

    @property
    def area(self):
        return self.width * self.length

    @property
    def error(self):
        """The drawn value less the one asked for, in F."""
        return self.value - self.capacitance


def grid_steps(value, rounding):
    return rounding(round(value / rules.GRID, 6)) * rules.nm(rules.GRID) / 1000


def size_capacitor(capacitance, aspect=None, area=None, model=None, name="the capacitor"):
    """The sides of a MiM of capacitance C, from an aspect ratio Y / X (Eq. 34, square by default) or a drawn area
    (Eqs. 31 to 33).

    X is rounded to the nearest 5 nm step inside Eq. 32's range, Y is solved from Eq. 33 at that X and rounded
    to the nearest step. That leaves at most half a step of Y, (C_A X + 2 C_P') x 2.5 nm, which is under
    0.13 % of C at every allowed side.
    """
    model = model or mim_model()
    capacitance = check_capacitance(capacitance, name)
    if aspect is not None and area is not None:
        raise ValueError(f"{name}: give an aspect ratio or an area, not both")

    # Refuse a value outside every allowed side pair
    if capacitance > model.most():
        raise ValueError(f"{name}: {capacitance:.4g} F is more than {model.width_limits[1]:g} um x "
                         f"{model.length_limits[1]:g} um of {MODEL} gives ({model.most():.4g} F), so no allowed side "
                         f"pair makes it; split it into several capacitors")
    if capacitance < model.least():
        raise ValueError(f"{name}: {capacitance:.4g} F is less than {model.width_limits[0]:g} um x "
                         f"{model.length_limits[0]:g} um of {MODEL} gives ({model.least():.4g} F), so no allowed side "
                         f"pair makes it")
    low, high = width_range(capacitance, model)

    # Solve for X, and check it against Eq. 32
    if area is not None:
        area = check_positive(area, "an area of", " um2", name)
        width = area_width(capacitance, area, model, name)
        how = f"an area of {area:g} um2 (Eq. 31)"
    else:
        aspect = check_positive(1.0 if aspect is None else aspect, "an aspect ratio of", "", name)
        width = aspect_width(capacitance, aspect, model)
        how = f"an aspect ratio of {aspect:g} (Eq. 34)"
    if not low - 1e-9 <= width <= high + 1e-9:
        ends = sorted((length_of(capacitance, low, model) / low, length_of(capacitance, high, model) / high))
        raise ValueError(f"{name}: {capacitance:.4g} F at {how} gives X = {width:.3f} um and Y = "
                         f"{length_of(capacitance, width, model):.3f} um, outside the kit's sides "
                         f"({model.width_limits[0]:g} to {model.width_limits[1]:g} um by "
                         f"{model.length_limits[0]:g} to {model.length_limits[1]:g} um, "
                         f"{model.limits_path}:{model.limits_line}); for this value X must lie between "
                         f"{low:.3f} and {high:.3f} um (Eq. 32), which aspect ratios of {ends[0]:.3g} to "
                         f"{ends[1]:.3g} give")

    # Put X and then Y on the grid, both inside the limits
    first, last = grid_steps(low, math.ceil), grid_steps(high, math.floor)
    if first > last:
        raise ValueError(f"{name}: {capacitance:.4g} F leaves X between {low:.4f} and {high:.4f} um, where no "
                         f"{rules.GRID * 1000:g} nm step lies")
    width = min(max(grid_steps(width, round), first), last)
    length = grid_steps(length_of(capacitance, width, model), round)
    length = min(max(length, model.length_limits[0]), model.length_limits[1])
    width, length = round(width, 3), round(length, 3)
    return Capacitor(name, capacitance, width, length, model.capacitance(width, length))


def schematic_capacitor(width, length, model=None, name="the capacitor"):
    """The Capacitor of sides that a schematic gives, checked against the kit's limits and the grid."""
    model = model or mim_model()
    model.check_sides(width, length, name)
    value = model.capacitance(width, length)
    return Capacitor(name, value, float(width), float(length), value)
