"""What the sizer predicts of a drawn cell: per-device AD, AS, PD and PS in Magic's convention, and its footprint.

Every prediction takes the region lengths K_i and K_e from `constants`, as separate arguments. The drawing
derives its own region lengths from the rules (doorstep.mos) and never reads them from here.
"""

import json
import math
from pathlib import Path

from doorstep import diffusion, draw, mos, plates, rules, strips

FIGURES = ("ad", "as", "pd", "ps")


def sizing_source(argument):
    """(path, cells or None) of a bench's --sizing argument PATH or PATH:CELL,CELL, which takes those cells only."""
    path, colon, names = str(argument).partition(":")
    if not colon:
        return Path(path), None
    cells = [name for name in names.split(",") if name]
    if not cells:
        raise ValueError(f"--sizing {argument}: no cell follows the colon")
    return Path(path), set(cells)


def read_sizing(argument):
    """(path, sizing result, {cell: facts} taken) of a bench's --sizing argument, stopping on a missing or
    garbled file."""
    path, wanted = sizing_source(argument)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        sized = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as problem:
        raise ValueError(f"{path}: cannot read it as JSON ({problem})") from None
    if not isinstance(sized, dict) or not isinstance(sized.get("cells"), dict):
        raise ValueError(f"{path}: holds no cells")
    return path, sized, taken(path, sized["cells"], wanted)


def taken(path, cells, wanted):
    """The cells of a sizing file that a bench takes, stopping on a wanted cell that the file lacks."""
    if wanted is None:
        return dict(cells)
    missing = sorted(wanted - set(cells))
    if missing:
        raise ValueError(f"{path}: no cell {', '.join(missing)}")
    return {name: cell for name, cell in cells.items() if name in wanted}


def constants(model, length, end_columns):
    """(K_i, K_e) in um that the predictions of a stack take: the inner and the end region lengths."""
    lengths = mos.region_lengths(model, length, end_columns)
    return lengths["inner"], lengths["end"]


def stack_fingers(stack):
    return [(f["device"], f["left"], f["right"], f["source"]) for f in stack["fingers"]]


def devices(cell):
    """[device] of a sized cell: every device of the schematic and every dummy gate, with its predicted figures.

    A device is {"name", "model", "drain", "gate", "source", "body", "width" (total, um), "length", "fingers",
    "dummy", "ad", "as", "pd", "ps"}. A device drawn in several stacks is summed over them. A dummy gate is
    named dummy_<stack>_<left|right>, with its drain, gate and source on the net of its outer region.
    """
    found, order = {}, []
    for row in cell["rows"]:
        for stack in row["stacks"]:
            first = stack["fingers"][0]
            inner, end = constants(row["device"], first["length"], stack["end_columns"])
            width = first["width"]
            shares = diffusion.device_diffusion(stack_fingers(stack), width, stack["dummies"], inner, end)
            for finger in stack["fingers"]:
                name = finger["device"]
                if name not in found:
                    order.append(name)
                    found[name] = {"name": name, "model": row["device"], "drain": finger["drain"],
                                   "gate": finger["gate"], "source": finger["source"], "body": row["body"],
                                   "width": 0.0, "length": finger["length"], "fingers": 0, "dummy": False,
                                   **dict.fromkeys(FIGURES, 0.0)}
                found[name]["width"] += width
                found[name]["fingers"] += 1
            for name, figures in shares.items():
                for key, value in figures.items():
                    found[name][key] += value
            for side, net, figures in diffusion.dummy_diffusion(stack_fingers(stack), width, stack["dummies"],
                                                                inner, end):
                name = f"dummy_{stack['name'].replace('.', '_')}_{side}"
                order.append(name)
                found[name] = {"name": name, "model": row["device"], "drain": net, "gate": net, "source": net,
                               "body": row["body"], "width": width, "length": first["length"], "fingers": 1,
                               "dummy": True, **figures}
    return [found[name] for name in order]


# Areas

def transistor_area(width, length, end):
    """A = W L + 2 W K_e of an unfolded transistor in um2 (Eq. 23)."""
    return width * length + 2 * width * end


def folded_area(width, length, fingers, inner, end):
    """A = W L + 2 (W/m) K_e + (W/m)(m - 1) K_i of a transistor folded into m fingers, in um2 (Eq. 24)."""
    finger_width = width / fingers
    return width * length + 2 * finger_width * end + finger_width * (fingers - 1) * inner


def stack_area(finger_width, lengths, inner, end, dummies, dummy_length=None):
    """Diffusion area in um2 of one stack of fingers W_d wide, with dummies (Eq. 25) or without (Eq. 26).

    lengths holds the gate length of every active finger, so its count is M N_F S. A dummy gate takes the
    first finger's length unless dummy_length is given.
    """
    if not lengths:
        raise ValueError("a stack needs at least one finger")
    count = len(lengths)
    gates = sum(finger_width * length for length in lengths)
    if not dummies:
        return inner * (count - 1) * finger_width + 2 * end * finger_width + gates
    if dummy_length is None:
        dummy_length = lengths[0]
    return inner * (count + 1) * finger_width + 2 * end * finger_width + gates + 2 * finger_width * dummy_length


# Footprint

def um(value):
    """Return a length in nm as um."""
    return value / 1000


def riser_margin():
    """How far a met1 riser of one contact column reaches past the column on either side."""
    return um(mos.riser_width() - rules.nm(rules.MCON_SIZE)) / 2


def riser_overhang():
    """How far a region's met1 riser reaches past the diffusion end beside its contact column."""
    return riser_margin() - rules.DIFF_ENCLOSE_LICON


def gate_risers(levels):
    """Width of the gate-net risers right of a stack's last region riser, one for each gate net."""
    return levels * (rules.M1_SPACE + um(mos.riser_width()))


def stack_sides(levels):
    """(met1, li) reach of a stack past the right end of its diffusion, with its gate-net risers."""
    metal = riser_overhang() + gate_risers(levels)
    return metal, metal - riser_margin()


def stack_gap(levels):
    """Space between the diffusions of two stacks in a row, the left one with this many gate nets."""
    metal, strap = stack_sides(levels)
    return max(rules.DIFF_SPACE,
               metal + rules.M1_SPACE + riser_overhang(),
               strap + rules.LI_SPACE - rules.DIFF_ENCLOSE_LICON)


def side_space(risers):
    """Space from a diffusion end to the inner edge of a tap ring side or column, past this many gate risers."""
    metal_clear = rules.M1_SPACE + um(mos.riser_width() - draw.tap_width()) / 2
    li_clear = rules.LI_SPACE + rules.TAP_ENCLOSE_LICON
    if not risers:
        return max(rules.DIFF_SPACE, riser_overhang() + metal_clear, li_clear - rules.DIFF_ENCLOSE_LICON)
    metal, strap = stack_sides(risers)
    return max(rules.DIFF_SPACE, metal + metal_clear, strap + li_clear)


def ring_sides(left_risers, right_risers):
    """(left, right) space inside the tap ring beside the first and the last diffusion of a row."""
    return side_space(left_risers), side_space(right_risers)


def gate_sides(stack, mirror):
    """(left, right) gate risers of a stack: every gate net at the right end, or a mirrored pair split."""
    fingers = stack["fingers"]
    nets = list(dict.fromkeys(f["gate"] for f in fingers))
    if mos.split_gates(nets, (fingers[0]["left"], fingers[-1]["right"]), mirror):
        return 1, 1
    return 0, len(nets)


def contact_tap_space(polarity):
    """Least space from a poly contact to the tap ring."""
    if polarity == "n":
        return rules.POLY_LICON_SPACE_PSDM + rules.IMPLANT_ENCLOSE_TAP
    return rules.POLY_LICON_SPACE_DIFF


def ring_above(polarity, levels):
    """Space inside the tap ring above a diffusion, over the gate contacts of every strap level."""
    head = um(mos.contact_height(polarity, levels))
    return max(head + contact_tap_space(polarity),
               head + rules.POLY_ENCLOSE_LICON_END + rules.POLY_SPACE_TAP,
               head + rules.LI_SPACE + rules.TAP_ENCLOSE_LICON,
               rules.DIFF_SPACE)


def ring_below(polarity, dummies):
    """Space inside the tap ring below the diffusions, over the dummy gate ties where there are dummies."""
    limits = [rules.DIFF_SPACE,
              rules.POLY_EXTEND_GATE + rules.POLY_SPACE_TAP,
              um(mos.li_overhang()) + rules.LI_SPACE + rules.TAP_ENCLOSE_LICON]
    if dummies:
        tie = um(mos.contact_offset(polarity)) + rules.LICON_SIZE
        limits += [tie + contact_tap_space(polarity),
                   tie + rules.POLY_ENCLOSE_LICON_END + rules.POLY_SPACE_TAP]
    return max(limits)


def outline_margin(polarity):
    """How far the implant around the tap ring, or the n-well of a PMOS row, reaches past the ring."""
    if polarity == "n":
        return rules.IMPLANT_ENCLOSE_TAP
    return max(rules.IMPLANT_ENCLOSE_TAP, rules.NWELL_ENCLOSE_NTAP)


def row_nets(row):
    """Nets of a row in track order: the body, then every gate and diffusion net of each stack."""
    nets = [row["body"]]
    for stack in row["stacks"]:
        fingers = stack["fingers"]
        found = [f["gate"] for f in fingers] + [fingers[0]["left"]] + [f["right"] for f in fingers]
        nets += [net for net in dict.fromkeys(found) if net not in nets]
    return nets


def row_footprint(row, constants_of, mirror=None):
    """Predicted outline of one row in um: its tap ring, implant or well, and the stacks inside.

    Returns {"left", "right", "ring_left", "ring_right", "height", "nets", "diffusion", "starts", "columns",
    "tap"} (diffusion in um2), with x measured from the first diffusion's left end, starts giving each stack's
    diffusion and columns the left edge of each tap column. A row whose nets hold a mirrored pair has a tap
    column between every two stacks. constants_of(model, length, end_columns) gives (K_i, K_e).
    """
    mirror = mirror or {}
    model = mos.model_name(row["device"])
    polarity = rules.POLARITY[model]
    stacks = row["stacks"]
    if not stacks:
        raise ValueError(f"a row of {model} has no stacks")

    # Find each stack's diffusion length from its area
    areas, lengths, levels, heights, sides = [], [], [], [], []
    for stack in stacks:
        fingers = stack["fingers"]
        first = fingers[0]
        inner, end = constants_of(model, first["length"], stack["end_columns"])
        width = first["width"]
        areas.append(stack_area(width, [f["length"] for f in fingers], inner, end, stack["dummies"]))
        lengths.append(areas[-1] / width)
        levels.append(len(dict.fromkeys(f["gate"] for f in fingers)))
        heights.append(width + ring_above(polarity, levels[-1]))
        sides.append(gate_sides(stack, mirror))

    # Add the spaces between stacks, or the tap columns, and the ring's inner sides
    nets = row_nets(row)
    ring = um(draw.tap_width())
    columns = len(stacks) - 1 if draw.band_order(nets, mirror)[1] else 0
    left, right = ring_sides(sides[0][0], sides[-1][1])
    if columns:
        gaps = [side_space(a[1]) + ring + side_space(b[0]) for a, b in zip(sides, sides[1:])]
    else:
        gaps = [stack_gap(level) for level in levels[:-1]]
    span = sum(lengths) + sum(gaps)
    below = ring_below(polarity, any(stack["dummies"] for stack in stacks))
    inner_height = max(heights) + below
    starts = [sum(lengths[:i]) + sum(gaps[:i]) for i in range(len(stacks))]
    edges = [start + length + side_space(side[1]) for start, length, side in zip(starts, lengths, sides)]

    # Add the tap ring and the implant or well around it
    outside = ring + outline_margin(polarity)
    return {"left": -(left + outside), "right": span + right + outside, "ring_left": -(left + ring),
            "ring_right": span + right + ring, "height": inner_height + 2 * outside, "nets": nets,
            "diffusion": sum(areas), "starts": starts, "columns": edges[:columns],
            "tap": tap_ring(row["body"], polarity, left + span + right, inner_height, ring, columns)}


def tap_ring(body, polarity, width, height, ring, columns=0):
    """The tap ring of a row, with its columns, as diffusion on its body net: an n-tap around PMOS, a p-tap
    around NMOS.

    Magic keeps n-tap with n-diffusion and p-tap with p-diffusion, so the ring adds to the node total of
    devices of the other polarity whose diffusion lies on the body net. Each column splits the ring's hole
    in two.
    """
    outer_width, outer_height = width + 2 * ring, height + 2 * ring
    holes = width - columns * ring
    return {"net": body, "diffusion": "ndiff" if polarity == "p" else "pdiff",
            "area": round(outer_width * outer_height - holes * height, 6),
            "perimeter": round(2 * (outer_width + outer_height) + 2 * holes + 2 * (columns + 1) * height, 6)}


def riser_end(track):
    """How far a met1 riser reaches past the far edge of a track this many um wide, over its via1 cuts.

    The cuts are centred in the track at the via pitch, so a wide track leaves slack beside them and the riser
    end stays inside it.
    """
    size, enclose = rules.nm(rules.VIA_SIZE), rules.nm(rules.M2_ENCLOSE_VIA)
    room = rules.nm(track) - 2 * enclose
    pitch = size + rules.nm(rules.VIA_SPACE)
    span = (room - size) // pitch * pitch + size
    slack = room - span - mos.snap((room - span) // 2)
    return max(0.0, um(rules.nm(rules.M1_ENCLOSE_VIA_END) - enclose - slack))


def track_heights(rows):
    """Height of the rows of met2 tracks of one band, spaces between them included, with heights in nm."""
    heights = [um(height) for height, _ in rows]
    spaces = [um(draw.track_space(rules.nm(a), rules.nm(b))) for a, b in zip(heights, heights[1:])]
    return sum(heights) + sum(spaces), heights


# Risers

def stack_risers(stack, constants_of, model, mirror):
    """[(net, left, right)] in nm of the met1 risers of one stack from its diffusion's left end: one over the
    contact columns of every region, then one for each gate net."""
    fingers = stack["fingers"]
    inner, end = (rules.nm(value) for value in constants_of(model, fingers[0]["length"], stack["end_columns"]))
    gate = rules.nm(fingers[0]["length"])
    nets = [fingers[0]["left"]] + [f["right"] for f in fingers]
    middle = nets if stack["dummies"] else nets[1:-1]
    plan = [(nets[0], "end")] + [(net, "inner") for net in middle] + [(nets[-1], "end")]
    size, gap, pitch = rules.nm(rules.LICON_SIZE), rules.nm(rules.LICON_SPACE_GATE), mos.column_pitch()

    # Place a riser over the contact columns of every region
    risers, x = [], 0
    for index, (net, kind) in enumerate(plan):
        if kind == "inner":
            lefts = [x + mos.snap((inner - size) // 2)]
            x += inner
        elif index == 0:
            lefts = [x + end - gap - size - k * pitch for k in reversed(range(stack["end_columns"]))]
            x += end
        else:
            lefts = [x + gap + k * pitch for k in range(stack["end_columns"])]
            x += end
        margin = (mos.riser_width(len(lefts)) - (lefts[-1] + size - lefts[0])) // 2
        risers.append((net, lefts[0] - margin, lefts[-1] + size + margin))
        x += gate

    # Lift the gate nets right of the regions, or a mirrored pair at both ends
    gates = list(dict.fromkeys(f["gate"] for f in fingers))
    space, width = rules.nm(rules.M1_SPACE), mos.riser_width()
    if mos.split_gates(gates, (nets[0], nets[-1]), mirror):
        right = min(left for _, left, _ in risers) - space
        risers.append((gates.pop(0), right - width, right))
    left = max(right for _, _, right in risers) + space
    for net in gates:
        risers.append((net, left, left + width))
        left += width + space
    return risers


def row_risers(row, facts, constants_of, mirror):
    """[(net, left, right)] in nm of every met1 riser of a row, with x from its first diffusion's left end.

    facts is the row's footprint, whose tap ring gives the body risers at both channel-side corners and over
    every tap column.
    """
    model = mos.model_name(row["device"])
    risers = []
    for stack, start in zip(row["stacks"], facts["starts"]):
        shift = rules.nm(start)
        risers += [(net, left + shift, right + shift)
                   for net, left, right in stack_risers(stack, constants_of, model, mirror)]
    inset, mcon, width = rules.nm(rules.TAP_ENCLOSE_LICON), rules.nm(rules.MCON_SIZE), mos.riser_width()
    contacts = [rules.nm(facts["ring_left"]) + inset] + [rules.nm(edge) + inset for edge in facts["columns"]]
    contacts.append(rules.nm(facts["ring_right"]) - inset - rules.nm(rules.LICON_SIZE))
    for contact in contacts:
        left = contact - (width - mcon) // 2
        risers.append((row["body"], left, left + width))
    return risers


def mirror_of(cell):
    """{net: net} of a sized cell's mirrored pairs."""
    mirror = {}
    for a, b in cell.get("mirrored") or []:
        mirror[a], mirror[b] = b, a
    return mirror


def footprint(cell, constants_of=constants):
    """Predicted bounding box of a sized cell: {"width_um", "height_um", "area_um2", "diffusion_um2"}.

    Each stack's diffusion length is its area (Eq. 25 or 26) over W_d, and the rows add the rule-derived
    margins of the MOS primitive: gate-net risers, spaces between stacks or tap columns, contact and strap
    levels, the tap ring with its clearances, implant and well, the rows of met2 track segments and the
    second row, centred on the first. The risers that set each segment's span are placed from the same
    region lengths. No shape is built. constants_of(model, length, end_columns) gives (K_i, K_e).
    """
    entries = cell.get("rows") or []
    if not 1 <= len(entries) <= 2:
        raise ValueError(f"{len(entries)} rows given, the drawing takes 1 or 2")
    wires = cell.get("wires") or {}
    ports = cell.get("ports") or []
    mirror = mirror_of(cell)
    rows = [row_footprint(row, constants_of, mirror) for row in entries]

    # Centre the upper row on the lower one, on the drawing's grid
    shifts = [0]
    if len(rows) == 2:
        a = rules.nm(rows[0]["left"]) - rules.nm(rows[1]["left"])
        b = rules.nm(rows[0]["right"]) - rules.nm(rows[1]["right"])
        shifts.append(um(mos.snap((a + b) // 2)))
    left = min(row["left"] + shift for row, shift in zip(rows, shifts))
    right = max(row["right"] + shift for row, shift in zip(rows, shifts))

    # Join the shared nets beside both rows, each joint as wide as its figures need
    bands = [draw.band_order(row["nets"], mirror) for row in rows]
    symmetric = any(full for _, full in bands)
    shared = [net for net in dict.fromkeys(bands[0][0]) if len(rows) == 2 and net in bands[1][0]]
    on_left, on_right = draw.joint_sides(shared, mirror, symmetric)
    needs = draw.wire_needs("cell", cell, mirror)
    widths_of = draw.track_widths(sorted({net for nets, _ in bands for net in nets}), wires, ports, mirror, needs)
    risers = [[(net, x0 + rules.nm(shift), x1 + rules.nm(shift))
               for net, x0, x1 in row_risers(entry, row, constants_of, mirror)]
              for entry, row, shift in zip(entries, rows, shifts)]
    joints = draw.joint_places(on_left, on_right, [found for band in risers for found in band],
                               draw.joint_widths(shared, needs, widths_of))
    columns = draw.band_columns(risers, joints)

    # Share rows of tracks among nets whose segments do not overlap, unless pairs are mirrored
    whole = draw.track_ends(columns) if symmetric else None
    layouts = [draw.band_rows(nets, found, widths_of, ports, whole) for (nets, _), found in zip(bands, columns)]
    segments = [segment for layout in layouts for _, found in layout for segment in found]
    left = min([left, um(min(x0 for _, x0, _ in segments))] + [um(x0) for _, x0, _ in joints])
    right = max([right, um(max(x1 for _, _, x1 in segments))] + [um(x1) for _, _, x1 in joints])

    # Stack the rows of tracks of the lower band, then those of the upper band, facing each other
    group_gap = rules.M1_SPACE + 2 * (rules.M1_ENCLOSE_VIA_END - rules.M2_ENCLOSE_VIA)
    height = sum(row["height"] for row in rows)
    last = []
    for layout in [layouts[0]] + [list(reversed(layout)) for layout in layouts[1:]]:
        tracks, heights = track_heights(layout)
        if last:
            space = um(draw.track_space(rules.nm(last[-1]), rules.nm(heights[0])))
            height += max(space, group_gap)
        height += tracks
        last = heights
    if len(rows) == 1:
        height += riser_end(last[-1])

    # Round to the database unit of the drawing
    width, height = round(right - left, 3), round(height, 3)
    return {"width_um": width, "height_um": height, "area_um2": round(width * height, 6),
            "diffusion_um2": round(sum(row["diffusion"] for row in rows), 6)}


def taps(cell, constants_of=constants):
    """[tap] of a sized cell: the tap ring of every row with its net, diffusion type, area and perimeter."""
    return [row_footprint(row, constants_of, mirror_of(cell))["tap"] for row in cell.get("rows") or []]


def cell_prediction(cell):
    """The predictions of one sized cell, as sizing.json holds them."""
    if "capacitors" in cell:
        return {"devices": [], "taps": [], "footprint": plates.footprint(cell)}
    if "arrays" in cell:
        return {"devices": [], "taps": [], "footprint": strips.footprint(cell)}
    return {"devices": devices(cell), "taps": taps(cell), "footprint": footprint(cell)}


# Device floor

def positive(value):
    """Whether a value read from sizing.json is a finite number above 0."""
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def own_nets(cell, nets):
    """The ports, wire widths and current figures of a sized cell that fall on these nets, and no mirrored pairs."""
    facts = {"ports": [port for port in cell.get("ports") or [] if port in nets]}
    wires = cell.get("wires")
    if isinstance(wires, dict):
        facts["wires"] = {net: width for net, width in wires.items() if net in nets}
    currents = cell.get("currents")
    if currents is not None:
        found = currents.get("nets") if isinstance(currents, dict) else None
        if not isinstance(found, dict):
            raise ValueError("currents hold no nets")
        facts["currents"] = dict(currents, nets={net: value for net, value in found.items() if net in nets})
    return facts


def transistor_floors(cell):
    """[(device, one-group cell)] of a MOS cell: each device alone as a two-finger stack in a row of its own."""
    rows = cell.get("rows")
    if not isinstance(rows, list) or not rows:
        raise ValueError("no rows")
    found = {}
    for row in rows:
        if not isinstance(row, dict) or not isinstance(row.get("stacks"), list) or not row["stacks"]:
            raise ValueError("a row without stacks")
        model, body = mos.model_name(row.get("device")), row.get("body")
        if not isinstance(body, str):
            raise ValueError(f"a row of {model} has no body net")
        for stack in row["stacks"]:
            fingers = stack.get("fingers") if isinstance(stack, dict) else None
            if not isinstance(fingers, list) or not fingers:
                raise ValueError("a stack without fingers")
            columns = stack.get("end_columns")
            if not isinstance(stack.get("dummies"), bool) or isinstance(columns, bool) or columns not in (1, 2):
                raise ValueError(f"stack {stack.get('name')!r} has no dummies flag or end column count")

            # Sum each device's width, keeping the pins, length and stack of its first finger
            for finger in fingers:
                if not isinstance(finger, dict) or not all(isinstance(finger.get(key), str)
                                                           for key in ("device", "gate", "source", "drain")):
                    raise ValueError(f"stack {stack.get('name')!r}: a finger without its device and pins")
                if not positive(finger.get("width")) or not positive(finger.get("length")):
                    raise ValueError(f"{finger['device']}: a finger whose width or length is no positive number")
                pins = (model, body, finger["gate"], finger["source"], finger["drain"], finger["length"])
                entry = found.setdefault(finger["device"], {"pins": pins, "stack": stack, "width": 0.0})
                if entry["pins"] != pins:
                    raise ValueError(f"{finger['device']}: fingers of more than one model, body, pin set or length")
                entry["width"] += finger["width"]

    # Fold each device into two fingers of half its width, source, drain, source
    floors = []
    for name, entry in found.items():
        model, body, gate, source, drain, length = entry["pins"]
        half = entry["width"] / 2
        fingers = [{"device": name, "gate": gate, "left": left, "right": right, "source": source, "drain": drain,
                    "width": half, "length": length} for left, right in ((source, drain), (drain, source))]
        stack = {"name": f"{name}.floor", "group": entry["stack"].get("group"), "dummies": entry["stack"]["dummies"],
                 "end_columns": entry["stack"]["end_columns"], "fingers": fingers}
        floors.append((name, {**own_nets(cell, {body, gate, source, drain}),
                              "rows": [{"device": model, "body": body, "stacks": [stack]}]}))
    return floors


def resistor_floors(cell):
    """[(device, one-array cell)] of a resistor cell: each resistor's strips alone in an array of their own."""
    arrays = cell.get("arrays")
    if not isinstance(arrays, list) or not arrays:
        raise ValueError("no arrays")
    floors = []
    for index, array in enumerate(arrays):
        if not isinstance(array, dict):
            raise ValueError(f"array {index} is no table")
        _, body, placed = strips.read_array(index, array)
        names = list(dict.fromkeys(strip["device"] for strip in placed if not strip["dummy"]))
        for name in names:
            own = [strip for strip in array["strips"] if strip["device"] == name]
            nets = {body} | {strip[side] for strip in own for side in ("top", "bottom")}
            floors.append((name, {**own_nets(cell, nets), "arrays": [dict(array, strips=own)]}))
    return floors


def capacitor_floors(cell):
    """[(device, one-plate cell)] of a MiM cell: each capacitor's plate alone."""
    floors = []
    for capacitor in plates.read_capacitors("cell", cell):
        nets = {capacitor["top"], capacitor["bottom"]}
        floors.append((capacitor["device"], {**own_nets(cell, nets), "capacitors": [capacitor]}))
    return floors


def device_floor(cell, constants_of=constants):
    """The device floor of a sized cell: {"area_um2", "devices": {device: area in um2}}.

    The floor is the sum over the cell's devices of the footprint of each device alone in its own primitive: a
    MOS device as one two-finger stack of its total width in a row with its tap ring and tracks, a resistor's
    strips in an array with its dummies and ring, and a capacitor's plate.
    """
    if not isinstance(cell, dict):
        raise ValueError("the cell is no table")
    if "capacitors" in cell:
        floors = capacitor_floors(cell)
    elif "arrays" in cell:
        floors = resistor_floors(cell)
    else:
        floors = transistor_floors(cell)
    areas = {}
    for name, alone in floors:
        if "rows" in alone:
            areas[name] = footprint(alone, constants_of)["area_um2"]
        elif "arrays" in alone:
            areas[name] = strips.footprint(alone)["area_um2"]
        else:
            areas[name] = plates.footprint(alone)["area_um2"]
    return {"area_um2": round(sum(areas.values()), 6), "devices": areas}
