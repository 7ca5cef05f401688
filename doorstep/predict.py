"""What the sizer predicts of a drawn cell: per-device AD, AS, PD and PS in Magic's convention.

Every prediction takes the region lengths K_i and K_e from `constants`, as separate arguments. The drawing
derives its own region lengths from the rules (doorstep.mos) and never reads them from here.
"""

from doorstep import diffusion, mos

FIGURES = ("ad", "as", "pd", "ps")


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


def cell_prediction(cell):
    """The predictions of one sized cell, as sizing.json holds them."""
    return {"devices": devices(cell)}
