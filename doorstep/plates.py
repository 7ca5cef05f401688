"""MiM capacitor plates"""

import klayout.db as kdb

from doorstep import draw, rules
from doorstep.layers import LAYERS
from doorstep.mos import spread
from doorstep.rules import nm

CAPACITOR_KEYS = ("device", "group", "top", "bottom", "width", "length")


# Rule-derived sizes (nm)

def plate_margin():
    """The met3 of the bottom plate beyond the top plate on every side."""
    return nm(rules.M3_ENCLOSE_CAPM)


def plate_space():
    """The space between the bottom plates of two capacitors side by side."""
    return nm(rules.PLATE_SPACE)


def via_cuts(width, length):
    """The lower-left corners of the via3 cuts on a top plate of width x length, from its lower-left corner."""
    inset, size = nm(rules.CAPM_ENCLOSE_VIA3), nm(rules.VIA3_SIZE)
    step = size + nm(rules.VIA3_SPACE)
    xs = spread(inset, width - inset, size, step)
    ys = spread(inset, length - inset, size, step)
    if not xs or not ys:
        raise ValueError(f"a top plate of {width / 1000:g} um x {length / 1000:g} um holds no via3 at "
                         f"{rules.CAPM_ENCLOSE_VIA3:g} um from its edge")
    return [(x, y) for y in ys for x in xs]


# Cell description

def read_capacitors(name, cell):
    """Check the capacitors of a sized cell, in the order of its row."""
    found = cell.get("capacitors")
    if not isinstance(found, list) or not found:
        raise ValueError(f"cell {name}: no capacitors to draw")
    capacitors, plates = [], {}
    for index, capacitor in enumerate(found):
        for key in CAPACITOR_KEYS:
            if key not in capacitor:
                raise ValueError(f"cell {name}: capacitor {index} lacks {key}")
        for key in ("width", "length"):
            value = capacitor[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value < rules.CAPM_WIDTH \
                    or not rules.on_grid(value):
                raise ValueError(f"cell {name}: capacitor {capacitor['device']} has {key} {value!r}, no side of at "
                                 f"least {rules.CAPM_WIDTH:g} um on the 5 nm grid")
        if capacitor["top"] == capacitor["bottom"]:
            raise ValueError(f"cell {name}: capacitor {capacitor['device']} has both plates on {capacitor['top']}")

        # Refuse a net on two plates, which the cell would leave unjoined
        for net in (capacitor["top"], capacitor["bottom"]):
            if net in plates:
                raise ValueError(f"cell {name}: the net {net} lies on the plates of {plates[net]} and "
                                 f"{capacitor['device']}, and a MiM cell does not join two plates yet")
            plates[net] = capacitor["device"]
        capacitors.append(capacitor)
    return capacitors


def plate_shapes(x, width, length):
    """(shapes, top plate metal, bottom plate label point) of one capacitor whose bottom plate starts at x."""
    margin = plate_margin()
    bottom = kdb.Box(x, 0, x + width + 2 * margin, length + 2 * margin)
    top = kdb.Box(x + margin, margin, x + margin + width, margin + length)
    size = nm(rules.VIA3_SIZE)
    cuts = [kdb.Box(top.left + cx, top.bottom + cy, top.left + cx + size, top.bottom + cy + size)
            for cx, cy in via_cuts(width, length)]
    array = kdb.Box()
    for cut in cuts:
        array += cut
    metal = array.enlarged(nm(rules.M4_ENCLOSE_VIA3), nm(rules.M4_ENCLOSE_VIA3))
    shapes = [("met3", bottom), ("capm", top), ("met4", metal)] + [("via3", cut) for cut in cuts]

    # Label the bottom plate in its met3 margin, where no capm lies over it
    point = kdb.Point(x + margin // 2, bottom.center().y)
    return shapes, metal, point


def draw_cell(name, cell):
    """Return the layout of a cell of MiM capacitors in one row and the facts of its drawing."""
    if "rows" in cell or "arrays" in cell:
        raise ValueError(f"cell {name}: a cell of MiM capacitors and other devices is not drawn yet")
    capacitors = read_capacitors(name, cell)
    ports = [str(port) for port in cell.get("ports") or []]
    shapes, labels, placed = [], {}, []

    # Place the plates side by side, their bottom edges aligned
    x = 0
    for capacitor in capacitors:
        width, length = nm(capacitor["width"]), nm(capacitor["length"])
        found, metal, point = plate_shapes(x, width, length)
        shapes += found
        labels[capacitor["top"]] = ("met4_label", metal.center())
        labels[capacitor["bottom"]] = ("met3_label", point)
        placed.append((capacitor, x, len([s for s in found if s[0] == "via3"])))
        x += width + 2 * plate_margin() + plate_space()

    # Mark the boundary
    extent = kdb.Box()
    for _, box in shapes:
        extent += box
    shapes.append(("boundary", extent))

    layout = draw.write_layout(name, shapes, [])
    top = layout.cell(name)
    for port in ports:
        if port not in labels:
            raise ValueError(f"cell {name}: port {port} is on no plate")
        layer, point = labels[port]
        top.shapes(layout.layer(*LAYERS[layer])).insert(kdb.Text(port, kdb.Trans(point.x, point.y)))
    return layout, drawn_facts(name, placed, extent)


def drawn_facts(name, placed, extent):
    """The drawn plates and boxes of a MiM cell in um."""
    margin = plate_margin()
    return {
        "cell": name,
        "bbox": draw.box_um(extent),
        "width_um": extent.width() / 1000,
        "height_um": extent.height() / 1000,
        "area_um2": round(extent.width() * extent.height() / 1e6, 4),
        "capacitors": [{"device": capacitor["device"], "top": capacitor["top"], "bottom": capacitor["bottom"],
                        "width_um": capacitor["width"], "length_um": capacitor["length"], "via3": cuts,
                        "top_plate_um": draw.box_um(kdb.Box(x + margin, margin, x + margin + nm(capacitor["width"]),
                                                            margin + nm(capacitor["length"])))}
                       for capacitor, x, cuts in placed],
    }


# Predicted footprint

def footprint(cell):
    """The predicted bounding box of a MiM cell, from its sides and the rules alone, in um."""
    capacitors = read_capacitors("cell", cell)
    margin = plate_margin()
    across = sum(nm(capacitor["width"]) + 2 * margin for capacitor in capacitors)
    across += (len(capacitors) - 1) * plate_space()
    height = max(nm(capacitor["length"]) for capacitor in capacitors) + 2 * margin
    return {"width_um": across / 1000, "height_um": height / 1000, "area_um2": round(across * height / 1e6, 4)}
