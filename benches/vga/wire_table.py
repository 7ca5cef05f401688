"""Wire table of the VGA cells"""

import sys

from doorstep import check_wires

LAYERS = ("met1", "met2", "mcon", "via", "met1 joints", "via joints")


def cell_text(measures, layer):
    """The drawn least against the figure of one layer, or a dash where the net has none there."""
    found = next((m for m in measures if m.layer == layer), None)
    if found is None:
        return "--"
    if layer.split()[0] in check_wires.METALS:
        return f"{check_wires.um(found.drawn)} / {check_wires.um(found.figure)}"
    return f"{found.drawn} / {found.figure}"


def main(sizing="build/vga/sizing.json", gds="build/gds"):
    """Print an RST table of every current-carrying net's figures against the drawn ones, and fail on an error."""
    table = []
    _, errors = check_wires.run([sizing], [gds], table=table)
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    header = ["cell", "net", "current (mA)", "corner"] + [f"{layer} drawn / needed" for layer in LAYERS]
    print("\n".join(("   * - " if i == 0 else "     - ") + text for i, text in enumerate(header)))
    for cell, figure, measures in table:
        row = [cell, figure.net, f"{figure.current:.4f}", figure.corner] + [cell_text(measures, layer)
                                                                             for layer in LAYERS]
        print("\n".join(("   * - " if i == 0 else "     - ") + text for i, text in enumerate(row)))
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
