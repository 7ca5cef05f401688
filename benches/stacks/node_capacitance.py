"""Named-node capacitance of every sized group"""

import sys

from doorstep import sizing

LAYOUTS = ["design/vga/layout.toml", "tests/cases/layouts/test_stacks.toml", "tests/cases/layouts/trails.toml",
           "tests/cases/layouts/random_accepted.toml", "tests/cases/layouts/xschem_cells.toml"]


def rows(layout):
    """(group, N_F drawn, from, drawn fF, N_F = 1 inside, N_F = 1 at the ends, least N_F and place) per named node."""
    plan = sizing.read_plan(layout)
    sized = sizing.size(plan)
    for cell in plan.cells.values():
        if not any(group.node for group in cell.groups.values()):
            continue
        circuit, groups, results = sizing.size_cell(cell, set(plan.cells))
        for name, group in groups.items():
            if not group.node:
                continue
            result = results[name]
            summary = sized["groups"][f"{cell.name}.{name}"]["node_capacitance"]
            unfolded = {choice.position: choice.capacitance
                        for choice in sizing.node_choices(group, result) if choice.folds == 1}
            least = summary["least"]
            yield (f"{cell.name}.{name}", group.node, result["folds"], result["chosen_by"],
                   sizing.drawn_capacitance(group, result), unfolded.get("inner"), unfolded.get("closed_end", unfolded.get("open_end")),
                   f"{least['folds']} {least['position']}")


def main(layouts):
    header = ("group", "node", "N_F", "from", "drawn fF", "N_F = 1 inside fF", "N_F = 1 at the ends fF", "saved fF",
              "least")
    show = lambda value: "-" if value is None else f"{value:.4g}"
    table = []
    for layout in layouts:
        for group, node, folds, source, drawn, inner, ends, least in rows(layout):
            saved = None if ends is None else ends - drawn
            table.append((group, node, str(folds), source, show(drawn), show(inner), show(ends), show(saved), least))
    widths = [max(len(row[i]) for row in table + [header]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip())
    print(rule)
    for row in table:
        print("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    print(rule)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or LAYOUTS))
