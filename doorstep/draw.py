"""Cell drawing"""

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import rules, strips
from . import plates
from .layers import LAYERS, ORDER
from .mos import (Riser, build_stack, column_pitch, contact_height, contact_offset, gate_pitch,
                  li_overhang, model_name, poly_contact_space, riser_width, snap, spread)
from .rules import nm

STACK_SPACING = {
    "diff": rules.DIFF_SPACE,
    "poly": rules.POLY_SPACE,
    "li": rules.LI_SPACE,
    "met1": rules.M1_SPACE,
    "npc": rules.NPC_SPACE,
    "licon": rules.LICON_SPACE,
    "mcon": rules.MCON_SPACE,
}

CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class RowError(ValueError):
    """A row that cannot be drawn, with its index and whether the latch-up reach was exceeded."""

    def __init__(self, row, message, latchup=False):
        super().__init__(f"row {row}: {message}")
        self.row = row
        self.latchup = latchup


@dataclass
class RowLayout:
    model: str
    polarity: str
    body: str
    stacks: list
    shapes: dict = field(default_factory=dict)
    risers: list = field(default_factory=list)
    nets: list = field(default_factory=list)
    columns: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.setdefault(layer, []).append(kdb.Box(x0, y0, x1, y1))

    def all_shapes(self):
        """Yield (layer, box) of the row and its stacks."""
        for source in [self.shapes] + [s.shapes for s in self.stacks]:
            for layer, boxes in source.items():
                for box in boxes:
                    yield layer, box

    def all_risers(self):
        return [r for s in self.stacks for r in s.risers] + self.risers

    def extent(self):
        box = kdb.Box()
        for _, shape in self.all_shapes():
            box += shape
        return box


@dataclass
class Track:
    net: str
    group: int
    y0: int
    y1: int
    x0: int = None
    x1: int = None

    def box(self):
        return kdb.Box(self.x0, self.y0, self.x1, self.y1)


def box_um(box):
    return [box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000]


def tap_width():
    """Return the width of the tap ring."""
    return nm(rules.LICON_SIZE) + 2 * nm(rules.TAP_ENCLOSE_LICON)


def least_track_width(port=False):
    """Return the narrowest met2 track in nm: one over via1, and for a port one that can take a via2 too."""
    least = max(nm(rules.M2_WIDTH), nm(rules.VIA_SIZE) + 2 * nm(rules.M2_ENCLOSE_VIA))
    if port:
        least = max(least, nm(rules.VIA2_SIZE) + 2 * nm(rules.M2_ENCLOSE_VIA2))
    return least


@dataclass
class WireNeed:
    """Least drawn figures of a current-carrying net: met1 and met2 widths in nm, mcon and via1 cuts, and the met1
    width and via1 cuts of its joints between two rows where sizing.json gives them (joined)."""
    met1: int = 0
    met2: int = 0
    mcon: int = 0
    via: int = 0
    ring: int = 0
    gate: int = 0
    joint_met1: int = 0
    joint_via: int = 0
    joined: bool = False


NEED_LAYERS = {"met1": "widths_um", "met2": "widths_um", "mcon": "cuts", "via": "cuts"}


def wire_needs(name, cell, mirror=None):
    """Return {net: WireNeed} of the current-carrying nets of a sized cell.

    The two nets of a mirrored pair both take the larger figure of each layer, so that they stay mirror images.
    """
    currents = cell.get("currents")
    if currents is None:
        return {}
    nets = currents.get("nets") if isinstance(currents, dict) else None
    if not isinstance(nets, dict):
        raise ValueError(f"cell {name}: currents hold no nets")
    needs = {}
    for net, facts in nets.items():
        if not isinstance(facts, dict) or not isinstance(facts.get("carrying"), bool):
            raise ValueError(f"cell {name}: currents of {net} do not say whether it carries current")
        if not facts["carrying"]:
            continue
        figures = {}
        for layer, key in NEED_LAYERS.items():
            try:
                value = facts[key][layer]
                figures[layer] = nm(float(value)) if key == "widths_um" else int(value)
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"cell {name}: currents of {net} lack a readable {layer} figure") from None
            if figures[layer] < 0 or (key == "cuts" and figures[layer] != float(value)):
                raise ValueError(f"cell {name}: {layer} figure {value!r} of {net} is no count or width")
        contacts = {}
        for kind in ("ring", "gate"):
            count = facts.get(f"{kind}_mcon", figures["mcon"])
            if isinstance(count, bool) or not isinstance(count, int) or count < 0:
                raise ValueError(f"cell {name}: {kind}_mcon figure {count!r} of {net} is no count")
            contacts[kind] = count
        joint = {}
        if "joint_widths_um" in facts or "joint_cuts" in facts:
            try:
                joint = {"joint_met1": nm(float(facts["joint_widths_um"]["met1"])),
                         "joint_via": facts["joint_cuts"]["via"], "joined": True}
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"cell {name}: currents of {net} lack a readable joint figure") from None
            if isinstance(joint["joint_via"], bool) or not isinstance(joint["joint_via"], int) \
                    or joint["joint_via"] < 1 or joint["joint_met1"] < 0:
                raise ValueError(f"cell {name}: joint figures of {net} are no width and count")
        needs[net] = WireNeed(**figures, **contacts, **joint)
    for net, image in (mirror or {}).items():
        if net in needs or image in needs:
            a, b = needs.get(net, WireNeed()), needs.get(image, WireNeed())
            needs[net] = WireNeed(*(max(x, y) for x, y in zip(vars(a).values(), vars(b).values())))
    return needs


def via_columns(width):
    """Return how many via1 columns a met1 riser of this width holds."""
    pitch = nm(rules.VIA_SIZE) + nm(rules.VIA_SPACE)
    room = width - 2 * nm(rules.M1_ENCLOSE_VIA) - nm(rules.VIA_SIZE)
    return room // pitch + 1 if room >= 0 else 0


def via_track_width(count, riser=None):
    """Return the met2 track width in nm that holds count via1 cuts over a riser of the given width."""
    columns = via_columns(riser_width() if riser is None else riser)
    if columns < 1:
        raise ValueError(f"a {riser / 1000:g} um riser holds no via1 cut")
    rows = max(1, -(-count // columns))
    return rows * nm(rules.VIA_SIZE) + (rows - 1) * nm(rules.VIA_SPACE) + 2 * nm(rules.M2_ENCLOSE_VIA)


def via_rows(width):
    """Return how many via1 rows a met2 track of this width holds."""
    pitch = nm(rules.VIA_SIZE) + nm(rules.VIA_SPACE)
    room = width - 2 * nm(rules.M2_ENCLOSE_VIA) - nm(rules.VIA_SIZE)
    return room // pitch + 1 if room >= 0 else 0


def joint_width(net, needs, track):
    """Return the met1 width in nm of a joint of a net whose tracks are this wide.

    The joint is the riser width, widened to its own met1 figure and to enough via1 columns for its via1 figure
    over each track crossing, with the via1 rows that the track holds.
    """
    need = needs.get(net)
    if need is None:
        return riser_width()
    if not need.joined:
        raise ValueError(f"net {net} is joined between the rows, but its currents give no joint figures")
    columns = -(-need.joint_via // via_rows(track))
    over_columns = columns * nm(rules.VIA_SIZE) + (columns - 1) * nm(rules.VIA_SPACE) + 2 * nm(rules.M1_ENCLOSE_VIA)
    return max(riser_width(), need.joint_met1, over_columns)


def joint_widths(nets, needs, widths):
    """Return {net: joint met1 width in nm} of the nets joined between two rows, from their track widths."""
    return {net: joint_width(net, needs, widths[net]) for net in nets}


def riser_need(net, needs, least):
    """Return the met1 width of a riser of a net, refusing one that its current would widen."""
    need = needs.get(net)
    if need is not None and need.met1 > least:
        raise ValueError(f"net {net} needs met1 of {need.met1 / 1000:g} um for its current, wider than the "
                         f"{least / 1000:g} um riser over its contacts, which is not drawn yet")
    return least


def track_width(net, wires, port=False, needs=None):
    """Return the met2 track width of a net in nm, widened for its current where it needs more."""
    least = least_track_width(port)
    carried = 0
    need = (needs or {}).get(net)
    if need is not None:
        carried = max(need.met2, via_track_width(need.via))
    if net not in wires:
        return max(least, carried)
    try:
        width = float(wires[net])
    except (TypeError, ValueError):
        raise ValueError(f"wire {net}: width {wires[net]!r} is no number")
    if nm(width) < least:
        raise ValueError(f"wire {net}: {width:g} um is narrower than the {least / 1000:g} um "
                         f"that a met2 track with via1{' and a via2 landing' if port else ''} needs")
    if nm(width) < carried:
        raise ValueError(f"wire {net}: {width:g} um is narrower than the {carried / 1000:g} um "
                         f"that its current needs in met2 and via1")
    if not rules.on_grid(width):
        raise ValueError(f"wire {net}: {width:g} um is off the 5 nm grid")
    return nm(width)


def track_widths(nets, wires, ports, mirror, needs=None):
    """Return {net: met2 track width in nm}, the two nets of a mirrored pair both at the larger of their widths."""
    own = {net: track_width(net, wires, net in ports, needs) for net in nets}
    return {net: max(width, own.get(mirror.get(net), width)) for net, width in own.items()}


def track_space(width_a, width_b):
    """Return the met2 space between two tracks."""
    if max(width_a, width_b) >= nm(rules.WIDE_METAL):
        return nm(rules.M2_SPACE_WIDE)
    return nm(rules.M2_SPACE)


def stack_offset(previous, stack, contact_space):
    """Return how far to move a stack so that it clears the previous one."""
    pairs = [(layer, layer, nm(space)) for layer, space in STACK_SPACING.items()]
    pairs += [("pc", "diff", contact_space), ("diff", "pc", contact_space)]
    offset = 0
    for left_layer, right_layer, space in pairs:
        a = previous.x_extent(left_layer)
        b = stack.x_extent(right_layer)
        if a and b:
            offset = max(offset, a[1] + space - b[0])
    return offset


def ring_reach(box, left, right, bottom, top):
    """Return the largest distance from a point of box to the nearest side of a ring with these inner edges."""
    def farthest(low, high, start, end):
        middle = min(max((start + end) // 2, low), high)
        return min(middle - start, end - middle)

    return min(farthest(box.left, box.right, left, right), farthest(box.bottom, box.top, bottom, top))


def ring_clearances(polarity):
    """Return the least space in nm from each layer of a stack to the inner edge of a tap ring side."""
    if polarity == "n":
        contact_tap = nm(rules.POLY_LICON_SPACE_PSDM) + nm(rules.IMPLANT_ENCLOSE_TAP)
    else:
        contact_tap = nm(rules.POLY_LICON_SPACE_DIFF)
    inset = nm(rules.TAP_ENCLOSE_LICON)
    return {
        "diff": nm(rules.DIFF_SPACE),
        "poly": nm(rules.POLY_SPACE_TAP),
        "li": nm(rules.LI_SPACE) + inset,
        "met1": nm(rules.M1_SPACE) + (riser_width() - tap_width()) // 2,
        "npc": nm(rules.NPC_SPACE_DIFF_LICON) - inset,
        "pc": contact_tap,
    }


def side_reach(stack, clearances, right):
    """Return the inner edge of a ring side placed right of a stack, or the left limit of one left of it."""
    edges = []
    for layer, clearance in clearances.items():
        extent = stack.x_extent(layer)
        if extent:
            edges.append(extent[1] + clearance if right else extent[0] - clearance)
    return max(edges) if right else min(edges)


def row_nets(body, stacks):
    """Return the nets of a row in track order: the body, then the gate and region nets of each stack."""
    nets = [body]
    for stack in stacks:
        for net in stack.gate_nets + [r.net for r in stack.regions]:
            if net not in nets:
                nets.append(net)
    return nets


def build_row(index, row, mirror=None):
    """Return the stacks of a row inside their tap ring, gate contacts facing up.

    In a row whose nets hold a mirrored pair, a tap column like a side of the ring stands between every two
    stacks, so that every stack sees the same neighbours on both sides.
    """
    for key in ("device", "body", "stacks"):
        if key not in row:
            raise ValueError(f"row {index} lacks {key}")
    try:
        model = model_name(row["device"])
    except ValueError as error:
        raise RowError(index, error) from None
    polarity = rules.POLARITY[model]
    if not row["stacks"]:
        raise ValueError(f"row {index} has no stacks")
    layout = RowLayout(model, polarity, str(row["body"]), [])
    clearances = ring_clearances(polarity)
    size = nm(rules.LICON_SIZE)
    tap = tap_width()
    inset = nm(rules.TAP_ENCLOSE_LICON)

    # Build the stacks and decide on tap columns between them
    stacks = []
    for entry in row["stacks"]:
        try:
            stacks.append(build_stack(entry, model, mirror))
        except ValueError as error:
            raise RowError(index, error) from None
    layout.nets = row_nets(layout.body, stacks)
    separated = band_order(layout.nets, mirror or {})[1]

    # Place the stacks side by side
    columns = []
    for stack in stacks:
        if layout.stacks:
            previous = layout.stacks[-1]
            if separated:
                columns.append(side_reach(previous, clearances, True))
                stack.translate(columns[-1] + tap - side_reach(stack, clearances, False))
            else:
                stack.translate(stack_offset(previous, stack, poly_contact_space(polarity)))
        layout.stacks.append(stack)
    layout.columns = columns

    # Find the ring's inner edges, the near one above every stack's top strap level
    contact_tap = clearances["pc"]
    heads = [contact_height(polarity, s.levels) for s in stacks]
    near = max(s.width + max(head + contact_tap,
                             head + nm(rules.POLY_ENCLOSE_LICON_END) + nm(rules.POLY_SPACE_TAP),
                             head + nm(rules.LI_SPACE) + inset,
                             nm(rules.DIFF_SPACE))
               for s, head in zip(stacks, heads))
    far_limits = [nm(rules.DIFF_SPACE),
                  nm(rules.POLY_EXTEND_GATE) + nm(rules.POLY_SPACE_TAP),
                  li_overhang() + nm(rules.LI_SPACE) + inset]
    if any(s.dummies for s in stacks):
        tie = contact_offset(polarity) + size
        far_limits += [tie + contact_tap,
                       tie + nm(rules.POLY_ENCLOSE_LICON_END) + nm(rules.POLY_SPACE_TAP)]
    far = -max(far_limits)
    left = min(side_reach(stack, clearances, False) for stack in stacks)
    right = max(side_reach(stack, clearances, True) for stack in stacks)

    # Check the latch-up reach of the ring from the farthest point of every diffusion
    reach = max(ring_reach(s.diffusion, left, right, far, near) for s in stacks) + inset
    if reach > nm(rules.LATCHUP_REACH):
        raise RowError(index, f"diffusion lies {reach / 1000:g} um from the tap ring, more than the "
                              f"{rules.LATCHUP_REACH:g} um of LU.2", latchup=True)

    # Draw the tap ring
    x0, x1, y0, y1 = left - tap, right + tap, far - tap, near + tap
    sides = [(x0, y0, x1, far), (x0, near, x1, y1), (x0, far, left, near), (right, far, x1, near)]
    sides += [(cx, far, cx + tap, near) for cx in columns]
    for box in sides:
        layout.add("tap", *box)
    layout.add("li", x0 + inset, y0 + inset, x1 - inset, far - inset)
    layout.add("li", x0 + inset, near + inset, x1 - inset, y1 - inset)
    for bx0, _, bx1, _ in sides[2:]:
        layout.add("li", bx0 + inset, far - inset, bx1 - inset, near + inset)

    # Contact the ring, keeping corner contacts clear of the tap ends
    pitch = column_pitch()
    corner = nm(rules.TAP_ENCLOSE_LICON_END)
    for cx in spread(x0 + corner, x1 - corner, size, pitch):
        layout.add("licon", cx, y0 + inset, cx + size, y0 + inset + size)
        layout.add("licon", cx, near + inset, cx + size, near + inset + size)
    gap = pitch - size
    for cy in spread(far - inset + gap, near + inset - gap, size, pitch):
        for bx0, _, _, _ in sides[2:]:
            layout.add("licon", bx0 + inset, cy, bx0 + inset + size, cy + size)

    # Draw implants, threshold adjust and well
    ring_implant, device_implant = ("psdm", "nsdm") if polarity == "n" else ("nsdm", "psdm")
    grow = nm(rules.IMPLANT_ENCLOSE_TAP)
    for bx0, by0, bx1, by1 in sides:
        layout.add(ring_implant, bx0 - grow, by0 - grow, bx1 + grow, by1 + grow)
    grow = nm(rules.IMPLANT_ENCLOSE_DIFF)
    for stack in stacks:
        diffusion = stack.diffusion
        layout.add(device_implant, diffusion.left - grow, diffusion.bottom - grow,
                   diffusion.right + grow, diffusion.top + grow)
    if not columns:
        for a, b in zip(stacks, stacks[1:]):
            layout.add(device_implant, a.diffusion.right + grow, -grow, b.diffusion.left - grow,
                       min(a.width, b.width) + grow)
    grow = nm(rules.LVTN_ENCLOSE_GATE)
    layout.add("lvtn", stacks[0].diffusion.left - grow, -grow, stacks[-1].diffusion.right + grow,
               max(s.width for s in stacks) + grow)
    if polarity == "p":
        grow = nm(rules.NWELL_ENCLOSE_NTAP)
        layout.add("nwell", x0 - grow, y0 - grow, x1 + grow, y1 + grow)

    # Lift the ring to the body track at both channel-side corners and over every column
    # Where columns separate the stacks, each riser runs down the whole side, so that the outer risers of a
    # stack end on body metal at every side and never see open field.
    mcon = nm(rules.MCON_SIZE)
    width = riser_width()
    start = near + inset - nm(rules.M1_ENCLOSE_MCON_END)
    if separated:
        start = far - inset
    for cx in [x0 + inset] + [column + inset for column in columns] + [x1 - inset - size]:
        layout.add("mcon", cx, near + inset, cx + mcon, near + inset + mcon)
        rx = cx - (width - mcon) // 2
        layout.risers.append(Riser(layout.body, rx, rx + width, start))

    return layout


def read_cell(name, cell):
    """Return the checked ports, rows and wires of a cell."""
    if not isinstance(name, str) or not CELL_NAME.match(name):
        raise ValueError(f"cell name {name!r} is not a plain identifier")
    ports = cell.get("ports", [])
    if not isinstance(ports, list) or not all(isinstance(p, str) for p in ports):
        raise ValueError(f"cell {name}: ports must be a list of net names")
    if len(set(ports)) != len(ports):
        raise ValueError(f"cell {name}: a port is listed twice")
    rows = cell.get("rows") or []
    if not 1 <= len(rows) <= 2:
        raise ValueError(f"cell {name}: {len(rows)} rows given, the drawing takes 1 or 2")
    wires = cell.get("wires") or {}
    if not isinstance(wires, dict):
        raise ValueError(f"cell {name}: wires must map nets to widths in um")
    return ports, rows, wires, read_mirrored(name, cell)


def read_mirrored(name, cell):
    """{net: image} of a cell's mirrored pairs, both ways."""
    mirror = {}
    for pair in cell.get("mirrored") or []:
        if (not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(n, str) for n in pair)
                or pair[0] == pair[1]):
            raise ValueError(f"cell {name}: mirrored pair {pair!r} is not two different net names")
        for net, image in (pair, reversed(pair)):
            if mirror.setdefault(net, image) != image:
                raise ValueError(f"cell {name}: net {net} is mirrored onto both {mirror[net]} and {image}")
    return mirror


def via_cuts(x0, x1, y0, y1):
    """Return via1 boxes filling a metal 1 and metal 2 overlap with their enclosures."""
    via = nm(rules.VIA_SIZE)
    pitch = via + nm(rules.VIA_SPACE)
    xs = spread(x0 + nm(rules.M1_ENCLOSE_VIA), x1 - nm(rules.M1_ENCLOSE_VIA), via, pitch)
    ys = spread(y0 + nm(rules.M2_ENCLOSE_VIA), y1 - nm(rules.M2_ENCLOSE_VIA), via, pitch)
    return [kdb.Box(x, y, x + via, y + via) for x in xs for y in ys]


def band_order(nets, mirror):
    """Return the track nets of one row's band from the row outwards, and whether it holds a mirrored pair.

    A band with mirrored pairs is a palindrome of like neighbours. The first net (the body) lies at both ends,
    so that the row below and the other band or the open side above see the same net. The last other
    unpaired net, or the body where there is no other, lies in the middle, so that no two nets of a pair lie
    side by side. The rest lie once on each side inside the body, and each pair's two nets lie at equal
    distance from the middle, the first pair innermost.
    """
    pairs, singles = [], []
    for net in nets:
        image = mirror.get(net)
        if image is None or image not in nets:
            singles.append(net)
        elif not any(image in pair for pair in pairs):
            pairs.append((net, image))
    if not pairs:
        return list(nets), False
    outer, middle = singles[:1] + singles[1:-1], singles[-1:]
    lower, upper = [a for a, _ in reversed(pairs)], [b for _, b in pairs]
    return outer + lower + middle + upper + list(reversed(outer)), True


def via_lefts(x0, x1):
    """Return the left edges of the via1 columns that a met1 riser or joint from x0 to x1 holds."""
    via = nm(rules.VIA_SIZE)
    return spread(x0 + nm(rules.M1_ENCLOSE_VIA), x1 - nm(rules.M1_ENCLOSE_VIA), via, via + nm(rules.VIA_SPACE))


def metal1_space(width_a, width_b):
    """Return the met1 space between two risers or joints."""
    if max(width_a, width_b) >= nm(rules.WIDE_METAL):
        return nm(rules.M1_SPACE_WIDE)
    return nm(rules.M1_SPACE)


def joint_places(left_nets, right_nets, risers, widths=None):
    """Return (net, left, right) in nm of every joint, each side's nets from the rows outwards.

    risers holds (net, left, right) of every riser of both rows in the cell's own x, and widths the met1 width of
    each net's joints where it is not the riser width.
    """
    widths = widths or {}
    joints = []
    edge, previous = min(left for _, left, _ in risers), riser_width()
    for net in left_nets:
        width = widths.get(net, riser_width())
        edge -= metal1_space(width, previous) + width
        joints.append((net, edge, edge + width))
        previous = width
    edge, previous = max(right for _, _, right in risers), riser_width()
    for net in right_nets:
        width = widths.get(net, riser_width())
        edge += metal1_space(width, previous) + width
        joints.append((net, edge - width, edge))
        previous = width
    return joints


def band_columns(risers, joints):
    """Return {net: via1 column left edges} of each band, from its own row's risers and every joint."""
    columns = []
    for found in risers:
        band = {}
        for net, x0, x1 in found:
            band.setdefault(net, []).extend(via_lefts(x0, x1))
        for net, x0, x1 in joints:
            band[net].extend(via_lefts(x0, x1))
        columns.append(band)
    return columns


def track_ends(columns):
    """Return the left and right ends in nm of a track across every via1 column of the cell."""
    lefts = [x for band in columns for found in band.values() for x in found]
    return (min(lefts) - nm(rules.M2_ENCLOSE_VIA_END),
            max(lefts) + nm(rules.VIA_SIZE) + nm(rules.M2_ENCLOSE_VIA_END))


def segment_ends(lefts, port=False):
    """Return the left and right ends in nm of a net's track segment over via1 columns with these left edges.

    A port's segment is lengthened about its middle where it would be too short for a via2 landing.
    """
    left = min(lefts) - nm(rules.M2_ENCLOSE_VIA_END)
    right = max(lefts) + nm(rules.VIA_SIZE) + nm(rules.M2_ENCLOSE_VIA_END)
    short = nm(rules.VIA2_SIZE) + 2 * nm(rules.M2_ENCLOSE_VIA2_END) - (right - left)
    if port and short > 0:
        left -= snap(short // 2)
        right = left + nm(rules.VIA2_SIZE) + 2 * nm(rules.M2_ENCLOSE_VIA2_END)
    return left, right


def band_rows(nets, columns, widths, ports, whole=None):
    """Return the rows of track segments of one band from its row outwards, each (height, [(net, left, right)]).

    Segments are taken by their left ends, the band's order breaking a tie, and each is put on the first row
    where it keeps the met2 space to every segment there. With whole as (left, right), every net of the band
    instead gets a row of its own across the whole cell, in the band's order.
    """
    if whole is not None:
        return [(widths[net], [(net, *whole)]) for net in nets]
    segments = [(net, *segment_ends(columns[net], net in ports)) for net in nets]
    rows = []
    for net, left, right in sorted(segments, key=lambda segment: segment[1]):
        row = next((row for row in rows
                    if all(right + track_space(widths[net], widths[other]) <= a
                           or b + track_space(widths[net], widths[other]) <= left for other, a, b in row[1])), None)
        if row is None:
            row = [0, []]
            rows.append(row)
        row[0] = max(row[0], widths[net])
        row[1].append((net, left, right))
    return [tuple(row) for row in rows]


def riser_reach(track):
    """Return how far past the far edge of a track a riser reaches over its via1 cuts, in nm."""
    cuts = via_cuts(0, riser_width(), track.y0, track.y1)
    return max(c.top for c in cuts) + nm(rules.M1_ENCLOSE_VIA_END) - track.y1


def joint_sides(shared, mirror, symmetric):
    """Return the nets joined left of the rows and right of them, each from the rows outwards."""
    if not symmetric:
        return shared, []
    left, right, singles = [], [], []
    for net in shared:
        image = mirror.get(net)
        if image in shared:
            if image not in left:
                left.append(net)
                right.append(image)
        else:
            singles.append(net)
    return left + singles, right + singles


def check_contacts(row, needs):
    """Refuse a row whose risers or contact columns are too small for their nets' currents."""
    for riser in row.all_risers():
        riser_need(riser.net, needs, riser.x1 - riser.x0)
    for stack in row.stacks:
        for region in stack.regions:
            need = needs.get(region.net)
            if need is not None and region.mcons < need.mcon:
                raise ValueError(f"net {region.net} needs {need.mcon} mcon cuts in every contact column of "
                                 f"stack {stack.name}, which holds {region.mcons}")
    for stack in row.stacks:
        for net in stack.gate_nets:
            need = needs.get(net)
            if need is not None and need.gate > 1:
                raise ValueError(f"gate net {net} needs {need.gate} mcon cuts at its strap in stack {stack.name}, "
                                 f"which holds one")
    need = needs.get(row.body)
    if need is not None and need.ring > 1:
        raise ValueError(f"body net {row.body} needs {need.ring} mcon cuts at each tap ring riser, which "
                         f"holds one")


def draw_cell(name, cell):
    """Return the layout of a cell and the facts of its drawing."""
    if "capacitors" in cell:
        return plates.draw_cell(name, cell)
    if "arrays" in cell:
        if "rows" in cell:
            raise ValueError(f"cell {name}: a cell of MOS rows and resistor arrays is not drawn yet")
        return strips.draw_cell(name, cell)
    ports, row_entries, wires, mirror = read_cell(name, cell)
    rows = [build_row(i, row, mirror) for i, row in enumerate(row_entries)]
    names = [s.name for row in rows for s in row.stacks]
    for stack_name in names:
        if names.count(stack_name) > 1:
            raise ValueError(f"cell {name}: stack name {stack_name} is used twice")
    used = {net for row in rows for net in row.nets}
    for net in wires:
        if net not in used:
            raise ValueError(f"cell {name}: wires names {net}, which no row uses")
    for port in ports:
        if port not in used:
            raise ValueError(f"cell {name}: port {port} is on no net of the rows")
    for net in mirror:
        if net not in used:
            raise ValueError(f"cell {name}: mirrored net {net} is on no row")
    needs = wire_needs(name, cell, mirror)
    for row in rows:
        check_contacts(row, needs)
    widths = track_widths(sorted(used), wires, ports, mirror, needs)

    # Order each row's band of tracks
    bands = [band_order(row.nets, mirror) for row in rows]
    symmetric = any(full for _, full in bands)

    # Centre the upper row on the lower one
    shifts = [0]
    if len(rows) == 2:
        lower, upper = rows[0].extent(), rows[1].extent()
        shifts.append(snap((lower.left + lower.right - upper.left - upper.right) // 2))

    # Place a joint beside every riser for each net that both rows use
    # With mirrored pairs the two nets of a pair are joined on opposite sides, other nets on both. A joint takes
    # more via1 columns rather than its tracks more rows, because a wider track adds to the height of the whole cell.
    shared = [net for net in dict.fromkeys(bands[0][0]) if len(rows) == 2 and net in bands[1][0]]
    left_nets, right_nets = joint_sides(shared, mirror, symmetric)
    risers = [[(r.net, r.x0 + shift, r.x1 + shift) for r in row.all_risers()] for row, shift in zip(rows, shifts)]
    joints = joint_places(left_nets, right_nets, [riser for found in risers for riser in found],
                          joint_widths(shared, needs, widths))

    # Lay out the rows of track segments of each band, one full-width track per net where pairs are mirrored
    columns = band_columns(risers, joints)
    whole = track_ends(columns) if symmetric else None
    layouts = [band_rows(nets, found, widths, ports, whole) for (nets, _), found in zip(bands, columns)]

    # Stack the rows above the bottom row, then the upper row's own from the far side
    riser_end = nm(rules.M1_ENCLOSE_VIA_END) - nm(rules.M2_ENCLOSE_VIA)
    group_gap = nm(rules.M1_SPACE) + 2 * riser_end
    tracks = {}
    y = rows[0].extent().top
    previous = None
    stacked = [layouts[0]] + [list(reversed(layout)) for layout in layouts[1:]]
    for g, band in enumerate(stacked):
        for i, (height, segments) in enumerate(band):
            if previous is not None:
                space = track_space(previous, height)
                y += max(space, group_gap) if i == 0 else space
            for net, left, right in segments:
                tracks.setdefault((g, net), []).append(Track(net, g, y, y + widths[net], left, right))
            y += height
            previous = height
    band_tracks = [[t for (g, _), found in tracks.items() if g == index for t in found]
                   for index in range(len(stacked))]

    # Mirror the upper row so that its gate contacts face the channel
    placements = [kdb.Trans()]
    if len(rows) == 2:
        placements.append(kdb.Trans(0, True, shifts[1], y + upper.top))

    shapes = []
    for row, trans in zip(rows, placements):
        shapes += [(layer, box.transformed(trans)) for layer, box in row.all_shapes()]

    # Join two PMOS rows in one well, because nwell.2a forbids a narrow gap
    if len(rows) == 2 and all(r.polarity == "p" for r in rows):
        well = kdb.Box()
        for layer, box in shapes:
            if layer == "nwell":
                well += box
        shapes.append(("nwell", well))

    # Run every riser to its tracks and drop via1 there
    # In a band with mirrored pairs every riser crosses the whole band, so that the risers of both nets of a
    # pair cross the same tracks.
    vias = []
    for g, (row, trans) in enumerate(zip(rows, placements)):
        full = bands[g][1]
        far = max(band_tracks[g], key=lambda t: t.y1) if g == 0 else min(band_tracks[g], key=lambda t: t.y0)
        for riser in row.all_risers():
            start = (trans * kdb.Point(riser.x0, riser.y0)).y
            x0, x1 = riser.x0 + trans.disp.x, riser.x1 + trans.disp.x
            cuts = [c for track in tracks[(g, riser.net)] for c in via_cuts(x0, x1, track.y0, track.y1)]
            vias += cuts
            if g == 0:
                top = max(c.top for c in cuts) + nm(rules.M1_ENCLOSE_VIA_END)
                if full:
                    top = max(top, far.y1 + riser_reach(far))
                shapes.append(("met1", kdb.Box(x0, start, x1, top)))
            else:
                bottom = min(c.bottom for c in cuts) - nm(rules.M1_ENCLOSE_VIA_END)
                if full:
                    bottom = min(bottom, far.y0 - riser_reach(far))
                shapes.append(("met1", kdb.Box(x0, bottom, x1, start)))

    # Draw the joints, each across both bands whole where pairs are mirrored
    lowest = min(t.y0 for found in tracks.values() for t in found)
    highest = max(t.y1 for found in tracks.values() for t in found)
    joint_boxes = []
    for net, x0, x1 in joints:
        cuts = [c for g in (0, 1) for track in tracks[(g, net)] for c in via_cuts(x0, x1, track.y0, track.y1)]
        vias += cuts
        bottom = min(c.bottom for c in cuts) - nm(rules.M1_ENCLOSE_VIA_END)
        top = max(c.top for c in cuts) + nm(rules.M1_ENCLOSE_VIA_END)
        if symmetric:
            bottom, top = min(bottom, lowest - riser_end), max(top, highest + riser_end)
        joint_boxes.append((net, kdb.Box(x0, bottom, x1, top)))
        shapes.append(("met1", joint_boxes[-1][1]))

    # Draw the track segments over every via
    shapes += [("via", cut) for cut in vias]
    for found in tracks.values():
        for track in found:
            shapes.append(("met2", track.box()))

    # Move the cell to the origin and mark its boundary
    shapes, move, extent = to_origin(shapes)

    # Label the ports on their middle tracks
    labels = []
    for port in ports:
        found = tracks.get((0, port)) or tracks[(1, port)]
        track = found[len(found) // 2]
        point = kdb.Point(snap((track.x0 + track.x1) // 2), snap((track.y0 + track.y1) // 2))
        labels.append((port, move * point))

    layout = write_layout(name, shapes, labels)
    drawn = drawn_facts(name, rows, placements, move, tracks, extent, joint_boxes)
    return layout, drawn


def to_origin(shapes):
    """Return the shapes moved so that their extent starts at the origin, with a boundary box, the move and the
    extent."""
    extent = kdb.Box()
    for _, box in shapes:
        extent += box
    move = kdb.Trans(-extent.left, -extent.bottom)
    shapes = [(layer, box.transformed(move)) for layer, box in shapes]
    extent = extent.transformed(move)
    return shapes + [("boundary", extent)], move, extent


def write_layout(name, shapes, labels):
    """Return a klayout layout holding one flat cell."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    indexes = {layer: layout.layer(*LAYERS[layer]) for layer in ORDER}
    for layer, box in sorted(shapes, key=lambda item: ORDER.index(item[0])):
        top.shapes(indexes[layer]).insert(box)
    label_layer = layout.layer(*LAYERS["met2_label"])
    for text, point in labels:
        top.shapes(label_layer).insert(kdb.Text(text, kdb.Trans(point.x, point.y)))
    return layout


def drawn_facts(name, rows, placements, move, tracks, extent, joints=()):
    """Return the drawn lengths, pitches and boxes of a cell in um, with the met1 joints between its rows."""
    facts = {
        "cell": name,
        "bbox": box_um(extent),
        "width_um": extent.width() / 1000,
        "height_um": extent.height() / 1000,
        "area_um2": round(extent.width() * extent.height() / 1e6, 4),
        "rows": [],
        "tracks": [],
    }
    for row, trans in zip(rows, placements):
        place = move * trans
        row_facts = {
            "device": row.model,
            "body": row.body,
            "mirrored": trans.is_mirror(),
            "bbox": box_um(row.extent().transformed(place)),
            "stacks": [],
        }
        for stack in row.stacks:
            stack_box = kdb.Box()
            for boxes in stack.shapes.values():
                for box in boxes:
                    stack_box += box
            gate_xs = [x for x, _ in stack.gates]
            active = [x for x, kind in stack.gates if kind == "active"]
            finger_pitch = gate_pitch_of(active)
            dummy_pitch = None
            if stack.dummies:
                dummy_pitch = (active[0] - gate_xs[0]) / 1000
            row_facts["stacks"].append({
                "name": stack.name,
                "group": stack.group,
                "device": stack.model,
                "gate": list(stack.gate_nets),
                "devices": sorted({f.device for f in stack.fingers}),
                "fingers": len(stack.fingers),
                "width_um": stack.width / 1000,
                "length_um": stack.length / 1000,
                "dummies": stack.dummies,
                "end_columns": stack.end_columns,
                "gate_pitch_um": gate_pitch(stack.length) / 1000,
                "finger_pitch_um": finger_pitch / 1000 if finger_pitch else None,
                "dummy_pitch_um": dummy_pitch,
                "diffusion_bbox": box_um(stack.diffusion.transformed(place)),
                "bbox": box_um(stack_box.transformed(place)),
                "regions": [{"net": r.net, "kind": r.kind, "length_um": r.length / 1000,
                             "columns": r.columns, "mcons": r.mcons} for r in stack.regions],
            })
        facts["rows"].append(row_facts)
    for found in tracks.values():
        for track in found:
            facts["tracks"].append({"net": track.net, "row": track.group,
                                    "y_um": [(track.y0 + move.disp.y) / 1000, (track.y1 + move.disp.y) / 1000],
                                    "box_um": box_um(track.box().transformed(move))})
    facts["tracks"].sort(key=lambda t: (t["y_um"], t["box_um"][0]))
    facts["joints"] = sorted(({"net": net, "box_um": box_um(box.transformed(move))} for net, box in joints),
                             key=lambda joint: joint["box_um"][0])
    return facts


def gate_pitch_of(xs):
    """Return the single pitch of a list of gate positions, or None for one gate."""
    steps = {b - a for a, b in zip(xs, xs[1:])}
    if not steps:
        return None
    if len(steps) > 1:
        raise ValueError(f"gates drawn at uneven pitches {sorted(steps)}")
    return steps.pop()


def write_gds(layout, path):
    """Write a layout to a GDS file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def read_sizing(sizing_path):
    """Return the cells of a sizing result as a name to cell mapping."""
    data = json.loads(Path(sizing_path).read_text())
    cells = data.get("cells") if isinstance(data, dict) else None
    if not isinstance(cells, dict) or not cells:
        raise ValueError(f"{sizing_path}: no cells to draw")
    return cells


def draw(sizing_path, out_dir):
    """Draw every cell of a sizing result into out_dir and return the GDS paths."""
    out = Path(out_dir)
    written = []
    for name, cell in read_sizing(sizing_path).items():
        layout, drawn = draw_cell(name, cell)
        written.append(write_gds(layout, out / f"{name}.gds"))
        (out / f"{name}.drawn.json").write_text(json.dumps(drawn, indent=2) + "\n")
        print(f"drew {name}: {drawn['width_um']:g} x {drawn['height_um']:g} um "
              f"({drawn['area_um2']:g} um2)")
    return written
