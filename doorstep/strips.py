"""Resistor arrays of res_xhigh_po strips"""

import klayout.db as kdb

from doorstep import draw, rules
from doorstep.mos import riser_width, snap, spread
from doorstep.rules import nm

ARRAY_KEYS = ("model", "width", "body", "dummies", "strips")
STRIP_KEYS = ("device", "group", "top", "bottom", "length")


# Rule-derived sizes (nm)

def pitch(width):
    """The strip pitch of an array of strips of a width in nm."""
    return width + nm(rules.RES_STRIP_SPACE)


def slots(width):
    """The left edges of a head's licon slots across a strip of a width in nm, from the strip's left edge."""
    side, size, space = nm(rules.RES_SLOT_SIDE), nm(rules.RES_SLOT_WIDTH), nm(rules.RES_SLOT_SPACE)
    return spread(side, width - side, size, size + space)


def band_gap():
    """The space from the tap ring's outer edge to the first met2 track of a band."""
    return nm(rules.M1_SPACE) + 2 * (nm(rules.M1_ENCLOSE_VIA_END) - nm(rules.M2_ENCLOSE_VIA))


# Array description

def read_array(index, array):
    """Check one array of sizing.json and return it with its dummies placed at both ends."""
    for key in ARRAY_KEYS:
        if key not in array:
            raise ValueError(f"array {index} lacks {key}")
    if not isinstance(array["strips"], list) or not array["strips"]:
        raise ValueError(f"array {index} has no strips")
    width = array["width"]
    if isinstance(width, bool) or not isinstance(width, (int, float)) or width <= 0 or not rules.on_grid(width):
        raise ValueError(f"array {index}: width {width!r} is no positive length on the 5 nm grid")
    strips = []
    for place, strip in enumerate(array["strips"]):
        for key in STRIP_KEYS:
            if key not in strip:
                raise ValueError(f"array {index}: strip {place} lacks {key}")
        length = strip["length"]
        if isinstance(length, bool) or not isinstance(length, (int, float)) or length <= 0 \
                or not rules.on_grid(length):
            raise ValueError(f"array {index}: strip {place} has length {length!r}, no positive length on the "
                             f"5 nm grid")
        strips.append(dict(strip, dummy=False))
    if array["dummies"] is not True:
        raise ValueError(f"array {index}: dummies is {array['dummies']!r}, while every array takes a dummy strip "
                         f"at each end")

    # Place a dummy at each end, as long as its neighbour, with both heads on the body
    body = str(array["body"])
    ends = [dict(device=None, group=None, top=body, bottom=body, length=strips[place]["length"], dummy=True)
            for place in (0, -1)]
    return nm(width), body, [ends[0]] + strips + [ends[1]]


def band_nets(strips, side, body, mirror):
    """The nets of one band of tracks, in the order of draw.band_order, the body first."""
    nets = [body] + [strip[side] for strip in strips if not strip["dummy"]]
    return draw.band_order(list(dict.fromkeys(nets)), mirror)


def ring_edges(width, strips):
    """(left, right) outer x edges of the tap ring, the first strip's left edge at 0."""
    space = nm(rules.RES_SPACE_TAP)
    return -space - draw.tap_width(), (len(strips) - 1) * pitch(width) + width + space + draw.tap_width()


def band_plans(width, body, strips, ports, mirror, needs=None):
    """{side: (rows, sources, full)} of the two bands of tracks.

    sources lists (net, riser left edge, strip place or None for the ring) of every riser. Each row of a band
    holds the track segments (net, left, right) of nets whose risers do not overlap along the row, given in
    the band's order, so that the mirrored nets of a mirror-image array share a row at mirror-image places.
    """
    rise, mcon, inset = riser_width(), nm(rules.MCON_SIZE), nm(rules.TAP_ENCLOSE_LICON)
    x0, x1 = ring_edges(width, strips)
    widths = draw.track_widths(sorted({body} | {net for strip in strips for net in (strip["top"], strip["bottom"])}),
                               {}, ports, mirror, needs)
    plans = {}
    for side in ("top", "bottom"):
        nets, full = band_nets(strips, side, body, mirror)
        sources = [(strip[side], place * pitch(width) + (width - rise) // 2, place)
                   for place, strip in enumerate(strips) if not strip["dummy"]]
        sources += [(body, cx - (rise - mcon) // 2, None) for cx in (x0 + inset, x1 - inset - mcon)]

        # Give each net a segment over its via1 cuts, on the first row it fits
        rows = []
        for net in nets:
            cuts = [cut for source, left, _ in sources if source == net
                    for cut in draw.via_cuts(left, left + rise, 0, widths[net])]
            left = min(c.left for c in cuts) - nm(rules.M2_ENCLOSE_VIA_END)
            right = max(c.right for c in cuts) + nm(rules.M2_ENCLOSE_VIA_END)
            row = next((row for row in rows
                        if all(right + nm(rules.M2_SPACE) <= a or b + nm(rules.M2_SPACE) <= left
                               for _, a, b in row["segments"])), None)
            if row is None:
                row = {"segments": [], "width": 0}
                rows.append(row)
            row["segments"].append((net, left, right))
            row["width"] = max(row["width"], widths[net])
        plans[side] = (rows, sources, full)
    return plans


# Drawing

def check_contacts(body, strips, needs, head_cuts):
    """Refuse an array whose risers or head contacts are too small for their nets' currents."""
    for strip in strips:
        for net in (strip["top"], strip["bottom"]):
            draw.riser_need(net, needs, riser_width())
            need = needs.get(net)
            if need is not None and not strip["dummy"] and head_cuts < need.mcon:
                raise ValueError(f"net {net} needs {need.mcon} mcon cuts at each strip head, which holds "
                                 f"{head_cuts}")
    need = needs.get(body)
    if need is not None and need.ring > 1:
        raise ValueError(f"body net {body} needs {need.ring} mcon cuts at each tap ring riser, which holds one")


def strip_shapes(x, width, length):
    """The shapes of one strip whose body runs from y = -length to 0, and its two heads' met1 boxes."""
    head = nm(rules.RES_HEAD_LENGTH)
    slot = nm(rules.RES_SLOT_LENGTH)
    over = nm(rules.LI_ENCLOSE_LICON_END)
    shapes = [
        ("poly", kdb.Box(x, -length - head, x + width, head)),
        ("poly_res", kdb.Box(x, -length, x + width, 0)),
        ("npc", kdb.Box(x, -length - head, x + width, head).enlarged(nm(rules.NPC_ENCLOSE_RES))),
        ("li", kdb.Box(x, -over, x + width, head)),
        ("li", kdb.Box(x, -length - head, x + width, -length + over)),
    ]
    for left in slots(width):
        shapes.append(("licon", kdb.Box(x + left, 0, x + left + nm(rules.RES_SLOT_WIDTH), slot)))
        shapes.append(("licon", kdb.Box(x + left, -length - slot, x + left + nm(rules.RES_SLOT_WIDTH), -length)))

    # Strap each head to met1 through mcons over the head alone
    top = kdb.Box(x, -over, x + width, head)
    bottom = kdb.Box(x, -length - head, x + width, -length + over)
    mcon = nm(rules.MCON_SIZE)
    step = mcon + nm(rules.MCON_SPACE)
    end = nm(rules.M1_ENCLOSE_MCON_END)
    for low, high in ((0, head), (-length - head, -length)):
        for cx in spread(x + nm(rules.M1_ENCLOSE_MCON), x + width - nm(rules.M1_ENCLOSE_MCON), mcon, step):
            for cy in spread(low + end, high - end, mcon, step):
                shapes.append(("mcon", kdb.Box(cx, cy, cx + mcon, cy + mcon)))
    return shapes, top, bottom


def ring_shapes(left, bottom, right, top):
    """A p+ tap ring whose inner edges are given, with its li and licons, and the ring's four side boxes."""
    tap = draw.tap_width()
    inset = nm(rules.TAP_ENCLOSE_LICON)
    size = nm(rules.LICON_SIZE)
    x0, y0, x1, y1 = left - tap, bottom - tap, right + tap, top + tap
    sides = [kdb.Box(x0, y0, x1, bottom), kdb.Box(x0, top, x1, y1), kdb.Box(x0, bottom, left, top),
             kdb.Box(right, bottom, x1, top)]
    shapes = [("tap", box) for box in sides]
    shapes += [("li", kdb.Box(x0 + inset, y0 + inset, x1 - inset, bottom - inset)),
               ("li", kdb.Box(x0 + inset, top + inset, x1 - inset, y1 - inset)),
               ("li", kdb.Box(x0 + inset, bottom - inset, left - inset, top + inset)),
               ("li", kdb.Box(right + inset, bottom - inset, x1 - inset, top + inset))]
    pitch_ = size + max(nm(rules.LICON_SPACE), nm(rules.MCON_SPACE))
    corner = nm(rules.TAP_ENCLOSE_LICON_END)
    for cx in spread(x0 + corner, x1 - corner, size, pitch_):
        shapes.append(("licon", kdb.Box(cx, y0 + inset, cx + size, y0 + inset + size)))
        shapes.append(("licon", kdb.Box(cx, top + inset, cx + size, top + inset + size)))
    gap = pitch_ - size
    for cy in spread(bottom - inset + gap, top + inset - gap, size, pitch_):
        shapes.append(("licon", kdb.Box(x0 + inset, cy, x0 + inset + size, cy + size)))
        shapes.append(("licon", kdb.Box(right + inset, cy, right + inset + size, cy + size)))
    return shapes, (x0, y0, x1, y1)


def draw_cell(name, cell):
    """Return the layout of a cell of one resistor array and the facts of its drawing."""
    arrays = cell.get("arrays")
    if not isinstance(arrays, list) or len(arrays) != 1:
        raise ValueError(f"cell {name}: a resistor cell is drawn as one array, not {arrays!r}")
    ports = [str(port) for port in cell.get("ports") or []]
    mirror = draw.read_mirrored(name, cell)
    width, body, strips = read_array(0, arrays[0])
    step = pitch(width)
    shapes, heads = [], []

    # Draw the strips side by side, their tops aligned
    for place, strip in enumerate(strips):
        x = place * step
        found, top, bottom = strip_shapes(x, width, nm(strip["length"]))
        shapes += found
        head_cuts = sum(1 for layer, box in found if layer == "mcon") // 2
        heads.append((top, bottom))
        if strip["dummy"]:
            shapes.append(("met1", top + bottom))
        else:
            shapes += [("met1", top), ("met1", bottom)]

    # Cover the strips with their implants, then ring them with taps
    poly = kdb.Box()
    for layer, box in shapes:
        if layer == "poly":
            poly += box
    space = nm(rules.RES_SPACE_TAP)
    ring, (x0, y0, x1, y1) = ring_shapes(poly.left - space, poly.bottom - space, poly.right + space,
                                         poly.top + space)
    shapes += ring
    shapes.append(("urpm", poly.enlarged(nm(rules.URPM_ENCLOSE_RES))))
    shapes.append(("psdm", kdb.Box(x0, y0, x1, y1).enlarged(nm(rules.IMPLANT_ENCLOSE_TAP))))

    # Tie each dummy to the ring's side beside it
    tap, inset, mcon = draw.tap_width(), nm(rules.TAP_ENCLOSE_LICON), nm(rules.MCON_SIZE)
    for place, side in ((0, x0), (len(strips) - 1, x1 - tap)):
        top, bottom = heads[place]
        middle = snap((top.bottom + bottom.top) // 2)
        cut = kdb.Box(side + inset, middle - mcon // 2, side + inset + mcon, middle - mcon // 2 + mcon)
        shapes.append(("mcon", cut))
        metal = cut.enlarged(nm(rules.M1_ENCLOSE_MCON), nm(rules.M1_ENCLOSE_MCON_END))
        shapes.append(("met1", metal + kdb.Box(top.left, metal.bottom, top.right, metal.top)))

    # Lay out each band's tracks outside the ring, above the tops and below the bottoms
    needs = draw.wire_needs(name, cell, mirror)
    check_contacts(body, strips, needs, head_cuts)
    plans = band_plans(width, body, strips, ports, mirror, needs)
    tracks, vias, risers, segments = {}, [], [], []
    rise, end = riser_width(), nm(rules.M1_ENCLOSE_MCON_END)
    for side, start, sense in (("top", y1 + band_gap(), 1), ("bottom", y0 - band_gap(), -1)):
        rows, sources, full = plans[side]
        y, previous, placed = start, None, {}
        for row in rows:
            size = row["width"]
            if previous is not None:
                y += sense * draw.track_space(previous, size)
            low, high = (y, y + size) if sense > 0 else (y - size, y)
            for net, left, right in row["segments"]:
                placed.setdefault(net, []).append(draw.Track(net, side, low, high))
                segments.append((net, side, kdb.Box(left, low, right, high)))
            y += sense * size
            previous = size
        tracks[side] = placed
        every = [track for found in placed.values() for track in found]
        outer = max(every, key=lambda t: t.y1) if sense > 0 else min(every, key=lambda t: t.y0)

        # Run a riser from every source to its track, or across the band where it holds mirrored pairs
        for net, left, place in sources:
            if place is None:
                ring_row = (y1 - tap + inset) if sense > 0 else (y0 + inset)
                cut = kdb.Box(left + (rise - mcon) // 2, ring_row, left + (rise - mcon) // 2 + mcon, ring_row + mcon)
                shapes.append(("mcon", cut))
                origin = cut.bottom - end if sense > 0 else cut.top + end
            else:
                origin = heads[place][0 if sense > 0 else 1].center().y
            cuts = [cut for track in placed[net] for cut in draw.via_cuts(left, left + rise, track.y0, track.y1)]
            vias += cuts
            if sense > 0:
                reach = max(c.top for c in cuts) + nm(rules.M1_ENCLOSE_VIA_END)
                if full:
                    reach = max(reach, outer.y1 + draw.riser_reach(outer))
                risers.append(kdb.Box(left, origin, left + rise, reach))
            else:
                reach = min(c.bottom for c in cuts) - nm(rules.M1_ENCLOSE_VIA_END)
                if full:
                    reach = min(reach, outer.y0 - draw.riser_reach(outer))
                risers.append(kdb.Box(left, reach, left + rise, origin))
    shapes += [("met1", box) for box in risers]
    shapes += [("via", cut) for cut in vias]
    shapes += [("met2", box) for _, _, box in segments]

    # Move the cell to the origin and mark its boundary
    shapes, move, extent = draw.to_origin(shapes)

    # Label the ports on their track segments, the top band first
    labels = []
    for port in ports:
        found = [box for net, _, box in segments if net == port]
        if not found:
            raise ValueError(f"cell {name}: port {port} is on no strip of the array")
        labels.append((port, move * found[0].center()))

    layout = draw.write_layout(name, shapes, labels)
    return layout, drawn_facts(name, width, body, strips, move, extent, segments)


def drawn_facts(name, width, body, strips, move, extent, segments):
    """The drawn pitch, strips and boxes of a resistor cell in um."""
    step = pitch(width)
    return {
        "cell": name,
        "bbox": draw.box_um(extent),
        "width_um": extent.width() / 1000,
        "height_um": extent.height() / 1000,
        "area_um2": round(extent.width() * extent.height() / 1e6, 4),
        "arrays": [{
            "body": body,
            "width_um": width / 1000,
            "pitch_um": step / 1000,
            "strips": [{"device": strip["device"], "dummy": strip["dummy"], "top": strip["top"],
                        "bottom": strip["bottom"], "length_um": strip["length"],
                        "x_um": (place * step + move.disp.x) / 1000} for place, strip in enumerate(strips)],
        }],
        "tracks": sorted(({"net": net, "band": side, "box_um": draw.box_um(box.transformed(move))}
                          for net, side, box in segments), key=lambda t: (t["box_um"][1], t["box_um"][0])),
    }


# Predicted footprint

def band_height(rows):
    """The height in nm of a band's rows, and the overshoot of the outermost row's risers beyond it."""
    height, previous = 0, None
    for row in rows:
        if previous is not None:
            height += draw.track_space(previous, row["width"])
        height += row["width"]
        previous = row["width"]
    outer = draw.Track("", 0, 0, rows[-1]["width"])
    return height, max(0, draw.riser_reach(outer))


def footprint(cell):
    """The predicted bounding box of a resistor cell, from its strips and the rules alone, in um."""
    arrays = cell.get("arrays") or []
    if len(arrays) != 1:
        raise ValueError(f"{len(arrays)} arrays given, a resistor cell is drawn as one")
    width, body, strips = read_array(0, arrays[0])
    ports = [str(port) for port in cell.get("ports") or []]
    mirror = draw.read_mirrored("cell", cell)

    # Add the ring, its clearance and the implant around the strips
    head = nm(rules.RES_HEAD_LENGTH)
    ring = nm(rules.RES_SPACE_TAP) + draw.tap_width()
    implant = nm(rules.IMPLANT_ENCLOSE_TAP)
    across = (len(strips) - 1) * pitch(width) + width + 2 * (ring + implant)
    longest = max(nm(strip["length"]) for strip in strips)

    # Add a band of tracks above and below the ring, or the implant where it reaches farther
    height = longest + 2 * head + 2 * ring
    for rows, _, _ in band_plans(width, body, strips, ports, mirror, draw.wire_needs("cell", cell, mirror)).values():
        tracks, overshoot = band_height(rows)
        height += max(implant, band_gap() + tracks + overshoot)
    return {"width_um": across / 1000, "height_um": height / 1000,
            "area_um2": round(across * height / 1e6, 4)}
