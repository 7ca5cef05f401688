"""Resistor strips in res_xhigh_po"""

import functools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from doorstep import junction, kit, netlist, rules

# Kit files
MODEL = "res_xhigh_po"
MODELS = "continuous/models_resistors.spice"
FIXED_WIDTHS = "rescap/sky130_fd_pr__model__res.model.spice"

# Sizing, at the 27 C of the tt corner, which is also the temperature ngspice takes by default
TEMPERATURE = 27.0
MIN_SQUARES = 5
MATCHED_FACTOR = 2

# Model reading, with ngspice's tnom for a card that gives none
SPICE_TNOM = 27.0
PROBE_LENGTHS = (10.0, 15.0, 20.0)
CARD_KEYS = {"tc1", "tc2", "tnom", "tref"}
ELEMENT_KEYS = {"r", "resistance"}
BIAS = re.compile(r"\b[vi]\s*\([^()]*\)", re.I)
FIXED_NAME = re.compile(r"_(\d+)p(\d+)$")
FUNCTIONS = dict(netlist.FUNCTIONS, nominal=lambda value, *spread: value,
                 log=math.log, exp=math.exp, tanh=math.tanh)

ModelError = junction.ModelError

# Rules of a matched array, as the matching check names them
WIDTH_RULE = "width >= 200% of the minimum"
SQUARES_RULE = "every strip >= 5 squares"
ONE_WIDTH_RULE = "one width per array"
PAIR_RULE = "equal strips within each matched pair"
KIT_WIDTH_RULE = "a width the kit allows"


class MatchingError(ValueError):
    """A matched resistor array that breaks a matching rule, with the rule and the resistors named."""


@dataclass(frozen=True)
class Statement:
    """One SPICE statement with its continuation lines joined, each piece keeping its own line number."""

    path: Path
    text: str
    marks: tuple

    @property
    def words(self):
        return self.text.split()

    @property
    def card(self):
        return self.text.split()[0].lower()

    @property
    def line(self):
        return self.marks[0][1]

    def line_at(self, offset):
        return max(number for start, number in self.marks if start <= offset)

    def assignments(self, start=0):
        """[(name, value text, line)] from an offset on, each value running to the next name."""
        marks = list(junction.ASSIGNMENT.finditer(self.text, start))
        found = []
        for mark, after in zip(marks, marks[1:] + [None]):
            value = self.text[mark.end():after.start() if after else len(self.text)].strip()
            found.append((mark[1].lower(), value, self.line_at(mark.start())))
        return found

    def head(self, start=0):
        """The words from an offset up to the first name = value."""
        mark = junction.ASSIGNMENT.search(self.text, start)
        return self.text[start:mark.start() if mark else len(self.text)].split()


def statements(path):
    """The statements of a kit file, without comments."""
    if not path.is_file():
        raise ModelError(f"{path}: the kit's model file is missing")
    found, text, marks = [], None, []

    # Drop comments, and join each continuation line to its statement
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if text is None:
                raise ModelError(f"{path}:{number}: a continuation line with nothing to continue")
            marks.append((len(text) + 1, number))
            text += " " + line[1:].strip()
            continue
        if text is not None:
            found.append(Statement(path, text, tuple(marks)))
        text, marks = line, [(0, number)]
    if text is not None:
        found.append(Statement(path, text, tuple(marks)))
    return found


def prepared(text):
    """A kit expression ready for the evaluator, its bias terms at 0 V and its statistics at nominal."""
    return junction.nominal(BIAS.sub("0", text))


def evaluate(text, scope, path, line):
    try:
        return netlist.evaluate(prepared(text), scope, path, line)
    except netlist.NetlistError as problem:
        raise ModelError(str(problem)) from None


def corner_parameters(root, corner):
    """(the .param assignments that a .lib section of the kit's library sets, its included files)."""
    parameters, includes = junction.library_section(root, corner)
    for path in includes:
        depth = 0
        for statement in statements(path):
            card = statement.card
            if card == ".subckt":
                depth += 1
            elif card == ".ends":
                depth -= 1
            elif card == ".param" and depth == 0:
                parameters += [(name, value, path, line)
                               for name, value, line in statement.assignments(len(".param"))]
    return parameters, includes


@dataclass(frozen=True)
class Element:
    """A resistor line of a kit subcircuit."""

    name: str
    nodes: tuple
    model: str
    value: str
    path: Path
    line: int


@dataclass(frozen=True)
class Subcircuit:
    """The ports, parameters and resistor lines of one kit subcircuit, and the .model statements it can use."""

    name: str
    path: Path
    line: int
    ports: tuple
    defaults: tuple
    parameters: tuple
    elements: tuple
    cards: dict


def read_card(statement):
    """{key: (value text, line)} of a resistor .model card."""
    words = statement.words
    if len(words) < 3 or words[2].lower() not in ("r", "res"):
        raise ModelError(f"{statement.path}:{statement.line}: cannot read the resistor model card "
                         f"'{statement.text}'")
    found = {}
    for key, value, line in statement.assignments():
        if key not in CARD_KEYS:
            raise ModelError(f"{statement.path}:{line}: the model card {words[1]} gives {key}, which the strip "
                             f"model does not take")
        found[key] = (value, line)
    return found


def read_element(statement):
    """The Element of a resistor line 'rname n1 n2 [model] r = value' or 'rname n1 n2 value'."""
    words = statement.head()
    named = statement.assignments()
    where = f"{statement.path}:{statement.line}"
    if len(words) == 4 and not named:
        return Element(words[0], tuple(words[1:3]), "", words[3], statement.path, statement.line)
    keys = [key for key, _, _ in named]
    if len(words) not in (3, 4) or len(named) != 1 or keys[0] not in ELEMENT_KEYS:
        raise ModelError(f"{where}: cannot read the resistor line '{statement.text}'")
    _, value, line = named[0]
    return Element(words[0], tuple(words[1:3]), words[3] if len(words) == 4 else "", value, statement.path, line)


def read_subcircuit(path, name, kind="r", element=None):
    """The Subcircuit called name in a kit file, with its element lines of one kind (resistors by default),
    each read by element."""
    element = element or read_element
    found, top_cards, depth, level = None, {}, 0, None
    for statement in statements(path):
        card, words = statement.card, statement.words
        if card == ".subckt":
            depth += 1
            if level is None and found is None and len(words) > 1 and words[1].lower() == name:
                start = statement.text.index(words[1])
                found = dict(ports=tuple(port.lower() for port in statement.head(start + len(words[1]))),
                             defaults=[(key, value, path, line) for key, value, line in statement.assignments(start)],
                             parameters=[], elements=[], cards={}, line=statement.line)
                level = depth
        elif card == ".ends":
            level = None if depth == level else level
            depth -= 1
        elif level is not None and depth == level:
            if card == ".param":
                found["parameters"] += [(key, value, path, line)
                                        for key, value, line in statement.assignments(len(".param"))]
            elif card == ".model" and len(words) > 1:
                found["cards"][words[1].lower()] = statement
            elif card.startswith(kind):
                found["elements"].append(element(statement))
        elif depth == 0 and card == ".model" and len(words) > 1:
            top_cards[words[1].lower()] = statement
    if found is None:
        raise ModelError(f"{path}: no subcircuit {name}")
    if level is not None:
        raise ModelError(f"{path}:{found['line']}: the subcircuit {name} has no .ends")
    return Subcircuit(name, path, found["line"], found["ports"], tuple(found["defaults"]),
                      tuple(found["parameters"]), tuple(found["elements"]), {**top_cards, **found["cards"]})


def series_path(subcircuit):
    """The resistor lines of a subcircuit in order from its first port to its second."""
    where = f"{subcircuit.path}:{subcircuit.line}"
    if len(subcircuit.ports) < 2 or not subcircuit.elements:
        raise ModelError(f"{where}: the subcircuit {subcircuit.name} has no resistor between two ports")
    start, end = subcircuit.ports[:2]
    left, node, path = list(subcircuit.elements), start, []
    while node != end:
        touching = [element for element in left if node in (name.lower() for name in element.nodes)]
        if len(touching) != 1:
            break
        element = touching[0]
        left.remove(element)
        path.append(element)
        first, second = (name.lower() for name in element.nodes)
        node = second if node == first else first
    if node != end or left:
        raise ModelError(f"{where}: the resistors of {subcircuit.name} do not form one series path "
                         f"from {start} to {end}")
    return tuple(path)


def fixed_widths(path, model):
    """The widths in nm that the kit's fixed-width subcircuits of a resistor model set, each checked against its name."""
    widths, current = {}, None
    base = (kit.PREFIX + model).lower()
    for statement in statements(path):
        card, words = statement.card, statement.words

        # Take the width from the name, and compare it with the w that the instance inside sets
        if card == ".subckt" and len(words) > 1:
            name = words[1].lower()
            match = FIXED_NAME.search(name)
            current = None
            if match and name[:match.start()] == base:
                current = (name, rules.nm(float(f"{match[1]}.{match[2]}")), statement.line)
        elif card == ".ends":
            if current is not None and current[0] not in widths:
                raise ModelError(f"{path}:{current[2]}: {current[0]} holds no instance of {base}")
            current = None
        elif current is not None and card.startswith("x") and base in (word.lower() for word in words):
            name, width, _ = current
            given = [(value, line) for key, value, line in statement.assignments() if key == "w"]
            if len(given) != 1 or netlist.parse_number(given[0][0]) is None:
                raise ModelError(f"{path}:{statement.line}: {name} gives its width as no plain number")
            value, line = given[0]
            if rules.nm(netlist.parse_number(value)) != width:
                raise ModelError(f"{path}:{line}: {name} sets w = {value}, which its name does not say")
            widths[name] = width
    if not widths:
        raise ModelError(f"{path}: no fixed-width subcircuit of {base}")
    return tuple(sorted(set(widths.values())))


@dataclass(frozen=True)
class StripModel:
    """One strip of the kit's resistor model at a corner and temperature, read from the kit's own files.

    Lengths and widths are in um and resistances in ohm. A strip of width W and length L reads
    R = heads(W) + R_sq (L - dL) / (W - dW - narrowing(W)).
    """

    corner: str
    temperature: float
    sheet: float
    width_offset: float
    length_offset: float
    widths_nm: tuple
    head_values: dict = field(repr=False)
    slopes: dict = field(repr=False)
    subcircuit: Subcircuit = field(repr=False, compare=False)
    scope: netlist.Scope = field(repr=False, compare=False)

    @property
    def widths(self):
        return tuple(width / 1000 for width in self.widths_nm)

    @property
    def least_width(self):
        return self.widths[0]

    @property
    def matched_width(self):
        """The least width the kit allows at 200% of its least width or more."""
        floor = MATCHED_FACTOR * self.widths_nm[0]
        allowed = [width for width in self.widths_nm if width >= floor]
        if not allowed:
            raise ValueError(f"the kit allows no width of {floor / 1000:g} um or more for matched resistors")
        return allowed[0] / 1000

    def width_key(self, width):
        if not is_length(width) or rules.nm(width) not in self.widths_nm or not rules.on_grid(width):
            raise ValueError(f"the kit allows a {MODEL} strip only the widths "
                             f"{', '.join(f'{value:g}' for value in self.widths)} um, not {width!r}")
        return rules.nm(width)

    def heads(self, width):
        """Both head resistances of one strip in ohm."""
        return self.head_values[self.width_key(width)]

    def slope(self, width):
        """Body resistance per um of drawn length in ohm/um."""
        return self.slopes[self.width_key(width)]

    def narrowing(self, width):
        """The width in um that the kit's narrow-strip term takes off the body beside dW."""
        return width - self.width_offset - self.sheet / self.slope(width)

    def resistance(self, width, length):
        """R(W, L) of one strip in ohm, the kit's expressions evaluated at this width and length."""
        self.width_key(width)
        if not is_length(length) or length <= self.length_offset:
            raise ValueError(f"a strip of {length!r} um is not longer than the kit's length reduction "
                             f"dL = {self.length_offset:g} um")
        return sum(element_values(self.subcircuit, self.scope, width, length, self.temperature))

    def exact_length(self, resistance, width):
        """The drawn length in um of one strip of resistance R at width W, off the grid."""
        check_resistance(resistance)
        length = self.length_offset + (resistance - self.heads(width)) / self.slope(width)
        if length <= self.length_offset:
            raise ValueError(f"{resistance:g} ohm is no more than the two heads of a {width:g} um strip "
                             f"({self.heads(width):.1f} ohm), so no strip length gives it")
        return length

    def length(self, resistance, width):
        """The drawn length of one strip of resistance R at width W, on the 5 nm grid.

        The exact length is rounded to the nearest grid step. That leaves at most half a step of body,
        slope(W) x 2.5 nm, which is about 3.7 ohm on a 1.41 um strip at tt.
        """
        return round(self.exact_length(resistance, width) / rules.GRID) * rules.nm(rules.GRID) / 1000


def is_length(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def check_resistance(resistance, name="the resistor"):
    if not is_length(resistance):
        raise ValueError(f"{name}: a resistance of {resistance!r} ohm cannot be drawn, so give a positive "
                         f"number of ohm")
    return float(resistance)


def element_values(subcircuit, corner_scope, width, length, temperature):
    """The resistance in ohm of every resistor line of the subcircuit at one width, length and temperature."""
    assignments = [item for item in subcircuit.defaults if item[0] not in ("w", "l")]
    assignments += [("w", repr(float(width)), subcircuit.path, subcircuit.line),
                    ("l", repr(float(length)), subcircuit.path, subcircuit.line)]
    scope = netlist.Scope([(key, prepared(value), path, line) for key, value, path, line in assignments]
                          + [(key, prepared(value), path, line) for key, value, path, line in subcircuit.parameters],
                          parent=corner_scope, functions=FUNCTIONS)
    values = []
    for element in series_path(subcircuit):
        value = evaluate(element.value, scope, element.path, element.line)

        # Scale by the model card's temperature coefficients
        # ngspice turns a resistor whose value reads a node voltage into a behavioural source, which drops the
        # tc1 and tc2 of its model card, so such a line is taken at its value as written.
        factor = 1.0
        if element.model and not BIAS.search(element.value):
            statement = subcircuit.cards.get(element.model.lower())
            if statement is None:
                raise ModelError(f"{element.path}:{element.line}: no .model card {element.model} for {element.name}")
            card = read_card(statement)
            tc1, tc2 = (evaluate(card[key][0], scope, subcircuit.path, card[key][1]) if key in card else 0.0
                        for key in ("tc1", "tc2"))
            key = "tnom" if "tnom" in card else "tref" if "tref" in card else None
            tnom = evaluate(card[key][0], scope, subcircuit.path, card[key][1]) if key else SPICE_TNOM
            delta = temperature - tnom
            factor = 1 + tc1 * delta + tc2 * delta ** 2
        values.append(value * factor)
    return values


def strip_model(corner="tt", temperature=TEMPERATURE):
    """The StripModel of res_xhigh_po at a corner of the kit's library (tt, or a resistor corner such as ll)."""
    if not isinstance(temperature, (int, float)) or isinstance(temperature, bool) or not math.isfinite(temperature):
        raise ValueError(f"the temperature {temperature!r} is no number of degrees C")
    return read_model(str(kit.library_root()), str(corner).lower(), float(temperature))


@functools.cache
def read_model(root, corner, temperature):
    root = Path(root)
    parameters, includes = corner_parameters(root, corner)
    scope = netlist.Scope([(name, prepared(value), path, line) for name, value, path, line in parameters],
                          functions=FUNCTIONS)
    models = root / MODELS
    if models not in includes:
        raise ModelError(f"{root / junction.LIBRARY}: the section .lib {corner} does not include {MODELS}")
    subcircuit = read_subcircuit(models, (kit.PREFIX + MODEL).lower())
    where = f"{subcircuit.path}:{subcircuit.line}"
    for key in ("w", "l"):
        if key not in (name for name, _, _, _ in subcircuit.defaults):
            raise ModelError(f"{where}: the subcircuit {subcircuit.name} takes no parameter {key}")
    widths = fixed_widths(root / FIXED_WIDTHS, MODEL)
    if len(widths) < 2:
        raise ModelError(f"{root / FIXED_WIDTHS}: only one fixed width of {subcircuit.name}, so dW cannot be told "
                         f"from R_sq")

    # Split each width into heads and a body that grows with the length
    heads, slopes, offsets = {}, {}, {}
    for width in widths:
        probes = [element_values(subcircuit, scope, width / 1000, length, temperature) for length in PROBE_LENGTHS]
        fixed = [all(math.isclose(values[index], probes[0][index], rel_tol=1e-12) for values in probes)
                 for index in range(len(probes[0]))]
        bodies = [sum(value for value, still in zip(values, fixed) if not still) for values in probes]
        if all(fixed) or min(bodies) <= 0:
            raise ModelError(f"{where}: no resistor of {subcircuit.name} grows with its length l")
        slope = (bodies[-1] - bodies[0]) / (PROBE_LENGTHS[-1] - PROBE_LENGTHS[0])
        offset = PROBE_LENGTHS[0] - bodies[0] / slope
        middle = slope * (PROBE_LENGTHS[1] - offset)
        if not math.isclose(middle, bodies[1], rel_tol=1e-9):
            raise ModelError(f"{where}: the body of {subcircuit.name} is not linear in its length l")
        heads[width] = sum(value for value, still in zip(probes[0], fixed) if still)
        slopes[width], offsets[width] = slope, offset
    length_offset = offsets[widths[0]]
    if any(not math.isclose(offset, length_offset, abs_tol=1e-9) for offset in offsets.values()):
        raise ModelError(f"{where}: the length reduction of {subcircuit.name} differs between its widths")

    # Take R_sq and dW from the two widest strips, where 1 / slope = (W - dW) / R_sq
    narrow, wide = widths[-2] / 1000, widths[-1] / 1000
    sheet = (wide - narrow) / (1 / slopes[widths[-1]] - 1 / slopes[widths[-2]])
    width_offset = wide - sheet / slopes[widths[-1]]
    return StripModel(corner, temperature, sheet, width_offset, length_offset, widths, heads, slopes,
                      subcircuit, scope)


@dataclass(frozen=True)
class Strips:
    """One resistor drawn as count equal parallel strips, lengths and widths in um, resistances in ohm."""

    name: str
    resistance: float
    width: float
    length: float
    count: int
    value: float

    @property
    def squares(self):
        return self.length / self.width

    @property
    def error(self):
        """The drawn value less the one asked for, in ohm."""
        return self.value - self.resistance

    def describe(self):
        return f"{self.count} x {self.width:g} um x {self.length:g} um"


def five_squares(width, length):
    return rules.nm(length) >= MIN_SQUARES * rules.nm(width)


def least_count(resistance, width, model=None):
    """The least number of equal parallel strips of width W, each of at least 5 squares, that make R."""
    model = model or strip_model()
    resistance = check_resistance(resistance)
    shortest = model.resistance(width, MIN_SQUARES * width)

    # Start below every count whose strip would round to under 5 squares
    step = model.slope(width) * rules.GRID
    count = max(1, math.floor((shortest - step) / resistance))
    while count * resistance < shortest - step or not five_squares(width, model.length(count * resistance, width)):
        count += 1
    return count


def size_strips(resistance, width, model=None, count=None, name="the resistor"):
    """Strips of width W for a resistance R: the least count of at least 5 squares each, or the count given."""
    model = model or strip_model()
    resistance = check_resistance(resistance, name)
    model.width_key(width)
    least = least_count(resistance, width, model)
    if count is None:
        count = least
    elif not isinstance(count, int) or isinstance(count, bool) or count < least:
        raise ValueError(f"{name}: {resistance:g} ohm in {count!r} parallel strips of {width:g} um would put "
                         f"each strip under {MIN_SQUARES} squares, so it needs {least} strips or more")
    length = model.length(count * resistance, width)
    return Strips(name, resistance, width, length, count, model.resistance(width, length) / count)


def area_length(resistance, area, model=None):
    """Eq. 28: the length L in um of a resistor R of area A = W L, from R = R_sq L / (W - dW)."""
    model = model or strip_model()
    resistance = check_resistance(resistance)
    if not is_length(area):
        raise ValueError(f"an area of {area!r} um2 cannot hold a resistor: give a positive number of um2")
    ratio = model.sheet / resistance
    offset = model.width_offset
    return (-offset + math.sqrt(offset ** 2 + 4 * area * ratio)) / (2 * ratio)


def area_width(resistance, length, model=None):
    """Eq. 29: W = R_sq L / R + dW, in um."""
    model = model or strip_model()
    return model.sheet * length / check_resistance(resistance) + model.width_offset


def size_for_area(resistance, area, model=None, matched=False, name="the resistor"):
    """Strips for a resistance in about a target area: W from Eqs. 28 and 29, rounded up to a kit width, and L
    solved again with the kit's model at that width."""
    model = model or strip_model()
    floor = model.matched_width if matched else model.least_width
    least = MIN_SQUARES * floor

    # Solve Eq. 28, then Eq. 29, and round the width up
    length = area_length(check_resistance(resistance, name), area, model)
    if length < least:
        raise ValueError(f"{name}: {area:g} um2 for {resistance:g} ohm gives L = {length:.3f} um (Eq. 28), under "
                         f"the least length of {least:g} um ({MIN_SQUARES} squares at {floor:g} um)")
    width = area_width(resistance, length, model)
    allowed = [value for value in model.widths if value >= max(width, floor) - 1e-9]
    if not allowed:
        raise ValueError(f"{name}: {area:g} um2 for {resistance:g} ohm gives W = {width:.3f} um (Eq. 29), wider "
                         f"than the widest strip the kit allows ({model.widths[-1]:g} um)")
    return size_strips(resistance, allowed[0], model, name=name)


def series_count(length, width, separation, aspect):
    """Eq. 30: the number m of series strips that folds a resistor of total length L, with strips of width W at
    separation S, nearest to the aspect ratio r (strip length over array width)."""
    for label, value in (("length", length), ("width", width), ("separation", separation), ("aspect ratio", aspect)):
        if not is_length(value):
            raise ValueError(f"Eq. 30 needs a positive {label}, not {value!r}")

    # Round the positive root to the nearest whole strip
    pitch = separation + width
    root = (aspect * separation + math.sqrt((aspect * separation) ** 2 + 4 * length * aspect * pitch)) / (
        2 * aspect * pitch)
    return max(1, math.floor(root + 0.5))


def size_matched(values, pairs=(), width=None, areas=None, counts=None, model=None):
    """Strips for a matched array: {name: Strips}, every strip of one width and each resistor at its own length.

    values gives each resistor in ohm and pairs the matched pairs, whose two members must be equal. The width is
    the one given, or the widest that the areas (um2 per resistor, Eqs. 28 and 29) call for, or else the least
    matched width. counts may set the strip count of some resistors, at or above the least.
    """
    model = model or strip_model()
    counts = dict(counts or {})
    pairs = [tuple(pair) for pair in pairs]
    if not values:
        raise ValueError("a matched array needs at least one resistor")

    # Check the names, values and counts of every pair
    for name, value in values.items():
        check_resistance(value, name)
    for name in list(counts) + [member for pair in pairs for member in pair] + list(areas or {}):
        if name not in values:
            raise ValueError(f"{name} is no resistor of the matched array ({', '.join(values)})")
    paired = [member for pair in pairs for member in pair]
    for pair in pairs:
        if len(pair) != 2 or pair[0] == pair[1]:
            raise ValueError(f"a matched pair names two different resistors, not {pair!r}")
        if paired.count(pair[0]) > 1 or paired.count(pair[1]) > 1:
            raise ValueError(f"{pair[0]} and {pair[1]}: a resistor belongs to one matched pair only")
        first, second = (values[member] for member in pair)
        if not math.isclose(first, second, rel_tol=1e-12):
            refuse([f"{PAIR_RULE}: {pair[0]} ({first:g} ohm) and {pair[1]} ({second:g} ohm) are one matched "
                    f"pair of unequal values"])
        if counts.get(pair[0]) != counts.get(pair[1]):
            refuse([f"{PAIR_RULE}: {pair[0]} and {pair[1]} are given unequal strip counts "
                    f"({counts.get(pair[0])} and {counts.get(pair[1])})"])

    # Choose the one width of the array
    if width is not None and areas:
        raise ValueError("give the matched array a width or areas, not both")
    if areas:
        width = max(size_for_area(values[name], area, model, matched=True, name=name).width
                    for name, area in areas.items())
    elif width is None:
        width = model.matched_width

    sized = {name: size_strips(value, width, model, counts.get(name), name) for name, value in values.items()}
    check_matched(sized, pairs, model)
    return sized


def check_matched(sized, pairs=(), model=None):
    """Stop with every matching rule that the strips of a matched array break, and the resistors named."""
    model = model or strip_model()
    broken = []

    # Check the width of every strip
    foreign = [name for name, strips in sized.items() if rules.nm(strips.width) not in model.widths_nm]
    if foreign:
        broken.append(f"{KIT_WIDTH_RULE}: {', '.join(f'{name} ({sized[name].width:g} um)' for name in foreign)}, "
                      f"where only {', '.join(f'{width:g}' for width in model.widths)} um are allowed")
    floor = MATCHED_FACTOR * model.widths_nm[0]
    narrow = [name for name, strips in sized.items() if rules.nm(strips.width) < floor]
    if narrow:
        broken.append(f"{WIDTH_RULE}: {', '.join(f'{name} ({sized[name].width:g} um)' for name in narrow)} "
                      f"under {floor / 1000:g} um")
    widths = sorted({rules.nm(strips.width) for strips in sized.values()})
    if len(widths) > 1:
        groups = [f"{', '.join(name for name, strips in sized.items() if rules.nm(strips.width) == width)} at "
                  f"{width / 1000:g} um" for width in widths]
        broken.append(f"{ONE_WIDTH_RULE}: {' and '.join(groups)}")

    # Check the squares of every strip
    short = [name for name, strips in sized.items() if not five_squares(strips.width, strips.length)]
    if short:
        broken.append(f"{SQUARES_RULE}: " + ", ".join(
            f"{name} ({sized[name].length:g} um at {sized[name].width:g} um, {sized[name].squares:.3f} squares)"
            for name in short))

    # Check the strips of every pair
    for first, second in pairs:
        missing = [name for name in (first, second) if name not in sized]
        if missing:
            raise ValueError(f"the matched pair ({first}, {second}) names {', '.join(missing)}, which the array "
                             f"does not hold")
        one, other = sized[first], sized[second]
        if (rules.nm(one.width), rules.nm(one.length), one.count) != (
                rules.nm(other.width), rules.nm(other.length), other.count):
            broken.append(f"{PAIR_RULE}: {first} ({one.describe()}) and {second} ({other.describe()})")
    if broken:
        refuse(broken)
    return sized


def refuse(broken):
    raise MatchingError("the matched resistors break " + ("this rule" if len(broken) == 1 else "these rules")
                        + ":\n  " + "\n  ".join(broken))
