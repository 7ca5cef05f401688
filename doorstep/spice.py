"""Sized netlist writer."""

from doorstep import diffusion, kit


def device_diffusion(cell, lengths):
    """{device: ad, as, pd, ps} summed over every stack of a sized cell."""
    totals = {}
    for row in cell["rows"]:
        for stack in row["stacks"]:
            inner, end = lengths(row["device"], stack)
            fingers = [(f["device"], f["left"], f["right"], f["source"]) for f in stack["fingers"]]
            found = diffusion.device_diffusion(fingers, stack["fingers"][0]["width"], stack["dummies"], inner, end)
            for device, figures in found.items():
                total = totals.setdefault(device, dict.fromkeys(figures, 0.0))
                for key, value in figures.items():
                    total[key] += value
    return totals


def subcircuit(name, cell, groups, lengths):
    """The .subckt of one cell, every wide device written as repeated instances of the kit's device."""
    lines = [f".subckt {name} {' '.join(cell['ports'])}"]
    areas = device_diffusion(cell, lengths)
    for group in groups.values():
        for device, facts in group["devices"].items():
            pins = facts["pins"]
            width = group["finger_width"] * facts["fingers_per_instance"]
            share = {key: value / facts["instances"] for key, value in areas[device].items()}
            for index in range(facts["instances"]):
                suffix = f"_{index}" if facts["instances"] > 1 else ""
                lines.append(
                    f"X{device}{suffix} {pins['d']} {pins['g']} {pins['s']} {pins['b']} {kit.PREFIX}{group['model']} "
                    f"L={facts['length']:g} W={width:g} nf={facts['fingers_per_instance']} "
                    f"ad={share['ad']:.6g} as={share['as']:.6g} pd={share['pd']:.6g} ps={share['ps']:.6g} m=1")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def write(sized, path, lengths):
    """Write every cell of a sizing result into one netlist file."""
    parts = [f"* {sized['design']} sized netlist, written by doorstep size from the xschem netlists"]
    for name, cell in sized["cells"].items():
        groups = {key: group for key, group in sized["groups"].items() if group["cell"] == name}
        parts.append(subcircuit(name, cell, groups, lengths))
    path.write_text("\n\n".join(parts) + "\n")
