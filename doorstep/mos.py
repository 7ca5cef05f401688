"""MOS stack primitive"""

from dataclasses import dataclass, field

import klayout.db as kdb

from . import rules
from .rules import nm

FINGER_KEYS = ("device", "gate", "left", "right", "width", "length")


def snap(value):
    """Return a length in nm rounded down to the manufacturing grid."""
    grid = nm(rules.GRID)
    return value - value % grid


def model_name(device):
    """Return the kit model that a device name stands for."""
    name = str(device)
    if name.startswith(rules.KIT_PREFIX):
        name = name[len(rules.KIT_PREFIX):]
    if name not in rules.POLARITY:
        known = " and ".join(sorted(rules.POLARITY))
        raise ValueError(f"unknown device {device!r}; the drawing knows {known} only")
    return name


# Rule-derived lengths (nm)

def inner_length():
    """Return the length of a region between two gates with one contact column."""
    return 2 * nm(rules.LICON_SPACE_GATE) + nm(rules.LICON_SIZE)


def column_pitch():
    """Return the pitch of contact columns, which carry licon and mcon alike."""
    gap = max(nm(rules.LICON_SPACE), nm(rules.MCON_SPACE))
    return nm(rules.LICON_SIZE) + gap


def end_length(columns):
    """Return the length of a region at a stack end with the given contact columns."""
    contacts = (nm(rules.LICON_SPACE_GATE) + (columns - 1) * column_pitch()
                + nm(rules.LICON_SIZE) + nm(rules.DIFF_ENCLOSE_LICON))
    return max(contacts, nm(rules.DIFF_EXTEND_GATE))


def gate_pitch(length):
    """Return the gate pitch in nm for a gate length in nm."""
    return length + inner_length()


def riser_width(columns=1):
    """Return the width of a metal 1 riser over the given contact columns."""
    span = (columns - 1) * column_pitch() + nm(rules.MCON_SIZE)
    over_via = nm(rules.VIA_SIZE) + 2 * nm(rules.M1_ENCLOSE_VIA)
    margin = max(nm(rules.M1_ENCLOSE_MCON), (over_via - nm(rules.MCON_SIZE)) // 2)
    return span + 2 * margin


def li_overhang():
    """Return how far a contact column's li reaches past the diffusion edge."""
    return nm(rules.LI_ENCLOSE_LICON_END) - nm(rules.DIFF_ENCLOSE_LICON_END)


def poly_contact_space(polarity):
    """Return the least space from a poly contact to the stack's own diffusion."""
    if polarity == "n":
        return nm(rules.POLY_LICON_SPACE_DIFF)
    return max(nm(rules.POLY_LICON_SPACE_DIFF),
               nm(rules.POLY_LICON_SPACE_PSDM) + nm(rules.IMPLANT_ENCLOSE_DIFF))


def contact_offset(polarity):
    """Return the distance from the diffusion edge to the poly contacts of the gates."""
    clear_npc = nm(rules.NPC_SPACE_GATE) + nm(rules.NPC_ENCLOSE_POLY_LICON)
    return max(poly_contact_space(polarity), li_overhang() + nm(rules.LI_SPACE), clear_npc)


def strap_pitch():
    """Return the pitch of the li gate straps, one level for each gate net."""
    return nm(rules.LICON_SIZE) + max(nm(rules.LI_SPACE), nm(rules.LICON_SPACE))


def contact_height(polarity, levels=1):
    """Return the height of the topmost gate contact's top above the diffusion."""
    if levels < 1:
        raise ValueError(f"{levels} gate strap levels; a stack needs at least one")
    return contact_offset(polarity) + (levels - 1) * strap_pitch() + nm(rules.LICON_SIZE)


def region_lengths(device, length, end_columns=1):
    """Return the drawn region lengths and gate pitch in um for a device and L in um."""
    model_name(device)
    if end_columns not in (1, 2):
        raise ValueError(f"end_columns is {end_columns!r}, not 1 or 2")
    return {
        "inner": inner_length() / 1000,
        "end": end_length(end_columns) / 1000,
        "gate_pitch": gate_pitch(nm(length)) / 1000,
    }


# Stack description

@dataclass
class Finger:
    device: str
    gate: str
    left: str
    right: str
    width: int
    length: int


@dataclass
class Region:
    net: str
    x0: int
    x1: int
    kind: str
    columns: int
    mcons: int = 0
    column: kdb.Box = None

    @property
    def length(self):
        return self.x1 - self.x0


@dataclass
class Riser:
    net: str
    x0: int
    x1: int
    y0: int


@dataclass
class StackLayout:
    name: str
    group: str
    model: str
    polarity: str
    gate_nets: list
    width: int
    length: int
    dummies: bool
    end_columns: int
    fingers: list
    regions: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    shapes: dict = field(default_factory=dict)
    poly_contacts: list = field(default_factory=list)
    risers: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.setdefault(layer, []).append(kdb.Box(x0, y0, x1, y1))

    def x_extent(self, layer):
        """Return (left, right) of a layer, metal 1 risers included."""
        if layer == "met1":
            boxes = [kdb.Box(r.x0, r.y0, r.x1, r.y0 + 1) for r in self.risers]
        elif layer == "pc":
            boxes = self.poly_contacts
        else:
            boxes = self.shapes.get(layer, [])
        if not boxes:
            return None
        return min(b.left for b in boxes), max(b.right for b in boxes)

    def translate(self, dx):
        """Move the stack along the row by dx nm."""
        move = kdb.Trans(dx, 0)
        self.shapes = {k: [b.transformed(move) for b in v] for k, v in self.shapes.items()}
        self.poly_contacts = [b.transformed(move) for b in self.poly_contacts]
        for region in self.regions:
            region.x0 += dx
            region.x1 += dx
            region.column = region.column.transformed(move)
        self.gates = [(x + dx, kind) for x, kind in self.gates]
        for riser in self.risers:
            riser.x0 += dx
            riser.x1 += dx

    @property
    def diffusion(self):
        return self.shapes["diff"][0]

    @property
    def levels(self):
        return len(self.gate_nets)


def read_finger(stack_name, index, entry, model):
    """Return a checked finger of a stack."""
    missing = [key for key in FINGER_KEYS if key not in entry]
    if missing:
        raise ValueError(f"stack {stack_name}: finger {index} lacks {', '.join(missing)}")
    device = str(entry["device"])
    try:
        length = float(entry["length"])
        width = float(entry["width"])
    except (TypeError, ValueError):
        raise ValueError(f"stack {stack_name}: {device} has a width or length that is no number")

    # Check the gate length
    least_length = max(rules.MIN_LENGTH, rules.MIN_LENGTH_KIT[model])
    if length < least_length - 1e-9:
        raise ValueError(
            f"stack {stack_name}: {device} has L = {length:g} um, under the least "
            f"L of {least_length:g} um that the project allows")
    if not rules.on_grid(length):
        raise ValueError(f"stack {stack_name}: {device} has L = {length:g} um, off the 5 nm grid")

    # Check the finger width
    least_width = rules.MIN_WIDTH[model]
    if width < least_width - 1e-9:
        raise ValueError(
            f"stack {stack_name}: {device} has a finger {width:g} um wide, under the "
            f"{least_width:g} um that {model} allows")
    if not rules.on_grid(width):
        raise ValueError(
            f"stack {stack_name}: {device} has a finger {width:g} um wide, off the 5 nm grid")

    return Finger(device, str(entry["gate"]), str(entry["left"]), str(entry["right"]),
                  nm(width), nm(length))


def read_stack(stack, model):
    """Return the checked fingers and choices of a stack."""
    name = str(stack.get("name", "unnamed"))
    entries = stack.get("fingers") or []
    if not entries:
        raise ValueError(f"stack {name}: no fingers")
    fingers = [read_finger(name, i, entry, model) for i, entry in enumerate(entries)]

    # Check that the fingers chain
    for a, b in zip(fingers, fingers[1:]):
        if a.right != b.left:
            raise ValueError(
                f"stack {name}: {a.device} ends on net {a.right} but the next finger "
                f"({b.device}) starts on net {b.left}; the fingers do not chain")

    # Check one length and one width
    if len({f.length for f in fingers}) > 1:
        raise ValueError(f"stack {name}: fingers of different L share one diffusion")
    if len({f.width for f in fingers}) > 1:
        raise ValueError(f"stack {name}: fingers of different width share one diffusion")

    # Check the end choices
    end_columns = stack.get("end_columns", 1)
    if end_columns not in (1, 2) or isinstance(end_columns, bool):
        raise ValueError(f"stack {name}: end_columns is {end_columns!r}, not 1 or 2")
    dummies = stack.get("dummies", True)
    if not isinstance(dummies, bool):
        raise ValueError(f"stack {name}: dummies is {dummies!r}, not true or false")
    return name, fingers, end_columns, dummies


def plan_regions(fingers, dummies, end_columns):
    """Return the region nets and kinds and the gate kinds, left to right."""
    nets = [fingers[0].left] + [f.right for f in fingers]
    if dummies:
        regions = ([(nets[0], "dummy_outer", end_columns)]
                   + [(net, "inner", 1) for net in nets]
                   + [(nets[-1], "dummy_outer", end_columns)])
        gates = ["dummy"] + ["active"] * len(fingers) + ["dummy"]
    else:
        regions = ([(nets[0], "end", end_columns)]
                   + [(net, "inner", 1) for net in nets[1:-1]]
                   + [(nets[-1], "end", end_columns)])
        gates = ["active"] * len(fingers)
    return regions, gates


def column_positions(region, index):
    """Return the left edges of a region's contact columns."""
    size = nm(rules.LICON_SIZE)
    gap = nm(rules.LICON_SPACE_GATE)
    if region.kind == "inner":
        return [region.x0 + snap((region.length - size) // 2)]
    if index == 0:
        return sorted(region.x1 - gap - size - k * column_pitch() for k in range(region.columns))
    return [region.x0 + gap + k * column_pitch() for k in range(region.columns)]


def spread(low, high, size, pitch):
    """Return the lower edges of as many cuts as fit, centred in [low, high]."""
    if high - low < size:
        return []
    count = (high - low - size) // pitch + 1
    span = (count - 1) * pitch + size
    start = low + snap((high - low - span) // 2)
    return [start + k * pitch for k in range(count)]


def gate_order(fingers):
    """Return the gate nets of a stack in the order they first occur, left to right."""
    return list(dict.fromkeys(f.gate for f in fingers))


def split_gates(gate_nets, ends, mirror):
    """True where a stack's two gate nets are a mirrored pair and both its ends lie on one unmirrored net.

    The two risers then stand at opposite ends, each beside a region of that net. A stack that ends on a
    mirrored net keeps both risers at the right end, because a riser at each end would sit beside only one
    net of the pair.
    """
    mirror = mirror or {}
    return (len(gate_nets) == 2 and mirror.get(gate_nets[0]) == gate_nets[1]
            and ends[0] == ends[1] and ends[0] not in mirror)


def build_stack(stack, model, mirror=None):
    """Return the shapes of one stack, with the diffusion's lower left corner at 0, 0.

    Where the two gate nets are a mirrored pair, the first is lifted at the left end and the second at the
    right end, and each strap spans every active gate, so that both straps and risers are mirror images.
    """
    name, fingers, end_columns, dummies = read_stack(stack, model)
    polarity = rules.POLARITY[model]
    width = fingers[0].width
    length = fingers[0].length
    layout = StackLayout(name, str(stack.get("group", name)), model, polarity,
                         gate_order(fingers), width, length, dummies, end_columns, fingers)

    size = nm(rules.LICON_SIZE)
    mcon = nm(rules.MCON_SIZE)

    # Lay out regions and gates
    region_plan, gate_plan = plan_regions(fingers, dummies, end_columns)
    x = 0
    for i, (net, kind, columns) in enumerate(region_plan):
        region_length = inner_length() if kind == "inner" else end_length(columns)
        layout.regions.append(Region(net, x, x + region_length, kind, columns))
        x += region_length
        if i < len(gate_plan):
            layout.gates.append((x, gate_plan[i]))
            x += length
    layout.add("diff", 0, 0, x, width)

    # Draw a contact column in every region
    licon_rows = spread(nm(rules.DIFF_ENCLOSE_LICON_END), width - nm(rules.DIFF_ENCLOSE_LICON_END),
                        size, size + nm(rules.LICON_SPACE))
    li_low, li_high = -li_overhang(), width + li_overhang()
    mcon_rows = spread(li_low, li_high, mcon, mcon + nm(rules.MCON_SPACE))
    for index, region in enumerate(layout.regions):
        columns = column_positions(region, index)
        for cx in columns:
            for cy in licon_rows:
                layout.add("licon", cx, cy, cx + size, cy + size)
            for cy in mcon_rows:
                layout.add("mcon", cx, cy, cx + mcon, cy + mcon)
        left, right = columns[0], columns[-1] + size
        layout.add("li", left, li_low, right, li_high)
        region.column = kdb.Box(left, li_low, right, li_high)
        margin = (riser_width(region.columns) - (right - left)) // 2
        bottom = mcon_rows[0] - nm(rules.M1_ENCLOSE_MCON_END)
        layout.risers.append(Riser(region.net, left - margin, right + margin, bottom))
        region.mcons = len(columns) * len(mcon_rows)

    # Draw active gates, each contacted at its own net's strap level
    head = width + contact_offset(polarity)
    pitch = strap_pitch()
    strap_bottom = {net: head + k * pitch for k, net in enumerate(layout.gate_nets)}
    active = [gx for gx, kind in layout.gates if kind == "active"]
    heads = []
    straps = {net: [] for net in layout.gate_nets}
    for gx, finger in zip(active, fingers):
        low = strap_bottom[finger.gate]
        cx = gx + snap((length - size) // 2)
        layout.add("poly", gx, -nm(rules.POLY_EXTEND_GATE), gx + length,
                   low + size + nm(rules.POLY_ENCLOSE_LICON_END))
        layout.add("licon", cx, low, cx + size, low + size)
        heads.append(kdb.Box(cx, low, cx + size, low + size))
        straps[finger.gate].append(heads[-1])
    layout.poly_contacts.extend(heads)

    # Draw dummy gates and short each one to its own diffusion net
    tie = contact_offset(polarity)
    npc = nm(rules.NPC_ENCLOSE_POLY_LICON)
    enclose = nm(rules.LI_ENCLOSE_LICON_END)
    outer = {0: layout.regions[0], len(layout.gates) - 1: layout.regions[-1]}
    for index, (gx, kind) in enumerate(layout.gates):
        if kind != "dummy":
            continue
        cx = gx + snap((length - size) // 2)
        low, high = -(tie + size), -tie
        layout.add("poly", gx, low - nm(rules.POLY_ENCLOSE_LICON_END), gx + length,
                   width + nm(rules.POLY_EXTEND_GATE))
        layout.add("licon", cx, low, cx + size, high)
        layout.add("npc", cx - npc, low - npc, cx + size + npc, high + npc)
        layout.poly_contacts.append(kdb.Box(cx, low, cx + size, high))
        column = outer[index].column
        if column.left < cx:
            layout.add("li", column.left, low, cx + size + enclose, high)
        else:
            layout.add("li", cx - enclose, low, column.right, high)
        layout.add("li", column.left, low, column.right, column.bottom)

    # Strap each gate net in li at its level and lift it at the right end, or a mirrored pair at both ends
    # A higher level's poly passes under the lower straps with no licon there, so only
    # the contact at its own level joins it.
    top = max(b.top for b in heads)
    layout.add("npc", min(b.left for b in heads) - npc, head - npc,
               max(b.right for b in heads) + npc, top + npc)
    split = split_gates(layout.gate_nets, (fingers[0].left, fingers[-1].right), mirror)
    lifted = layout.gate_nets[1:] if split else layout.gate_nets
    if split:
        net = layout.gate_nets[0]
        low = strap_bottom[net]
        riser_right = min(r.x0 for r in layout.risers) - nm(rules.M1_SPACE)
        riser_left = riser_right - riser_width()
        mcon_left = riser_left + (riser_width() - mcon) // 2
        layout.add("mcon", mcon_left, low, mcon_left + mcon, low + mcon)
        layout.add("li", mcon_left, low, heads[-1].right + nm(rules.LI_ENCLOSE_LICON_END), low + size)
        layout.risers.append(Riser(net, riser_left, riser_right, low - nm(rules.M1_ENCLOSE_MCON_END)))
    riser_left = max(r.x1 for r in layout.risers) + nm(rules.M1_SPACE)
    for net in lifted:
        low = strap_bottom[net]
        riser_right = riser_left + riser_width()
        mcon_left = riser_left + (riser_width() - mcon) // 2
        first = heads[0] if split else straps[net][0]
        layout.add("mcon", mcon_left, low, mcon_left + mcon, low + mcon)
        layout.add("li", first.left - nm(rules.LI_ENCLOSE_LICON_END), low, mcon_left + mcon, low + size)
        layout.risers.append(Riser(net, riser_left, riser_right,
                                   low - nm(rules.M1_ENCLOSE_MCON_END)))
        riser_left = riser_right + nm(rules.M1_SPACE)
    return layout
