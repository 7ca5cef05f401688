"""doorstep command line."""

import argparse
import json
import sys
from pathlib import Path

from doorstep import (check_diffusion, check_dummies, check_prediction, check_symmetry, check_wires, draw, kit,
                      predict, sizing, spice, wires)


def run_size(arguments):
    plan = sizing.read_plan(arguments.layout)
    prepared = wires.prepare(plan)
    sized = sizing.size(plan)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    init = kit.write_spice_init(out)
    netlist = out / f"{sized['design']}.spice"
    spice.write(sized, netlist)

    # Size the wires from the branch currents of the sized netlist
    currents, notes = wires.size_wires(plan, prepared, netlist, out, sized["cells"])
    for name, entry in currents.items():
        sized["cells"][name]["currents"] = entry
        sized["cells"][name]["prediction"] = predict.cell_prediction(sized["cells"][name])
    sized["notes"] += notes
    (out / "sizing.json").write_text(json.dumps(sized, indent=1) + "\n")

    for name, group in sized["groups"].items():
        print(f"size: {name}: W_g = {group['unit_width']:g} um, M = {group['fragments']}, "
              f"N_F = {group['folds']}, W_d = {group['finger_width']:g} um, {group['islands']} island(s)")
        node = group["node_capacitance"]
        if node and node.get("budget_ff") is not None:
            place = PLACES.get(node["position"], "")
            print(f"size: {name}: node {node['node']} {node['capacitance_ff']:.4g} fF{place}"
                  f"{twin_words(node)} against a budget of {node['budget_ff']:.4g} fF ({node['budget_from']}), "
                  f"N_F from {group['folds_from']}")
    for name, search in sized.get("fold_choice", {}).items():
        if search["groups"]:
            print(f"size: {name}: fold counts of {', '.join(search['groups'])} chosen over "
                  f"{search['combinations']} combinations ({search['searched']}), predicted "
                  f"{search['predicted_area_um2']:g} um2")
    for name, group in sized.get("resistors", {}).items():
        for device, facts in group["devices"].items():
            print(f"size: {name}: {device} {facts['resistance']:g} ohm as {facts['strips']} x {group['width']:g} um "
                  f"x {facts['length']:g} um strips, {facts['drawn']:g} ohm drawn")
    for name, facts in sized.get("capacitors", {}).items():
        print(f"size: {name}: {facts['device']} {facts['capacitance']:g} F as {facts['width']:g} um x "
              f"{facts['length']:g} um, {facts['drawn']:.6g} F drawn ({facts['error_pct']:+.3f} %)")
    for name, entry in currents.items():
        for line in wires.wire_lines(name, entry):
            print(f"size: wires: {line}")
    if currents:
        unchecked = next(iter(currents.values()))["unchecked"]
        print(f"size: wires: {' and '.join(unchecked)}: {wires.NOT_CHECKED}")
    for note in sized["notes"]:
        print(f"size: note: {note}")
    print(f"size: wrote {out / 'sizing.json'} and {netlist}")
    print(f"size: wrote {init}, the kit's ngspice init that {sized['design']}.spice needs "
          f"(run ngspice in {out} or set SPICE_USERINIT_DIR to it)")


PLACES = {"inner": " inside the trail", "closed_end": " at the stack ends", "open_end": " at an open end"}


def twin_words(node):
    """The worse side of a node and its twins, where it has twins."""
    if not node.get("twins"):
        return ""
    return f", worse side with {', '.join(node['twins'])} {node['worse_side_ff']:.4g} fF,"


def run_draw(arguments):
    written = draw.draw(arguments.sizing, arguments.out)
    for path in written or []:
        print(f"draw: wrote {path}")


def run_check_prediction(arguments):
    check_prediction.run(arguments.sizing, arguments.gds, arguments.cell, arguments.netlist)


def parser():
    top = argparse.ArgumentParser(prog="doorstep", description="Size and draw SKY130 analog cells.")
    commands = top.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size every group of layout.toml")
    size.add_argument("layout")
    size.add_argument("--out", required=True)
    size.set_defaults(run=run_size)
    drawing = commands.add_parser("draw", help="draw every cell of sizing.json")
    drawing.add_argument("sizing")
    drawing.add_argument("--out", required=True)
    drawing.set_defaults(run=run_draw)

    # Benches that compare predictions with the built cells
    check = commands.add_parser("check", help="compare the sizer's predictions with the built cells")
    checks = check.add_subparsers(dest="check", required=True)
    check_diffusion.add_command(checks)
    check_symmetry.add_command(checks)
    check_dummies.add_command(checks)
    check_wires.add_command(checks)
    prediction = checks.add_parser("prediction", help="predicted against built bounding box of every cell")
    prediction.add_argument("--sizing", action="append", required=True,
                            help="sizing.json, or PATH:CELL,CELL for those cells only (repeatable)")
    prediction.add_argument("--gds", action="append", required=True, help="folder of CELL.gds, or FOLDER:CELL,CELL for those cells only (repeatable)")
    prediction.add_argument("--cell", action="append", help="check this cell only (repeatable)")
    prediction.add_argument("--netlist", help="extracted netlist that must hold every cell with its ports")
    prediction.set_defaults(run=run_check_prediction)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except (ValueError, OSError) as problem:
        print(f"doorstep {arguments.command}: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
