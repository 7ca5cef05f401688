"""Fold count and node place of the sizer, against every trail"""

import os
import re
import shutil
import subprocess
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from doorstep import capacitance, folding, junction, netlist, predict, sizing
from test_trails import closed_trails

DESIGN = Path("design/vga/layout.toml")
NETLISTS = Path("build/tests/vga")
LAYOUTS = sorted(Path("tests/cases/layouts").glob("*.toml")) + [DESIGN]
MOST_FINGERS = 6
MOST_ENUMERATED = 12
TOLERANCE = 1e-6
ROUNDING = 5e-5

# Layouts that the sizer refuses on purpose, on reading or, where they name a node, on sizing
REFUSED = {"latchup.toml", "lost_node.toml", "narrow.toml", "odd_grid.toml", "pattern_off_grid.toml",
           "series_gcd.toml", "star.toml", "scenario_dummies.toml", "bias_without_node.toml", "negative_bias.toml",
           "zero_folds.toml", "fractional_folds.toml", "true_end_columns.toml", "true_folds.toml",
           "true_scenario.toml"}

# Groups too large to enumerate, by the finger count at N_F = 1
LARGE = {"design/vga/layout.toml:vga_pair.pair", "design/vga/layout.toml:vga_tail.sink",
         "design/vga/layout.toml:vga_tail.cascode",
         "vga_cells.toml:vga_pair.pair", "vga_cells.toml:vga_tail.sink", "vga_cells.toml:vga_tail.cascode",
         "trails.toml:chain.chain", "trails.toml:chain_unfolded.chain", "trails.toml:degenerated.pair",
         "trails.toml:mirror331.mirror"}

# Made-up region lengths (um) at which the ends of a closed trail win without dummies
ENDS_WIN = (0.5, 0.1)


def design_plan():
    """The VGA's layout.toml, read beside netlists that xschem writes afresh into build/tests/vga."""
    text = DESIGN.read_text()
    if shutil.which("xschem") is None:
        raise sizing.LayoutError(f"{DESIGN}: xschem is not on PATH, so the cells cannot be netlisted")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    NETLISTS.mkdir(parents=True, exist_ok=True)
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/xschem/xschemrc"
    data = tomllib.loads(text)
    names = [table["name"] for table in data["cell"]] + [table["name"] for table in data.get("block", [])]
    for cell in names:
        target = NETLISTS / f"{cell}.xschem.spice"
        target.unlink(missing_ok=True)
        print(f"netlisting design/vga/{cell}.sch into {target}")
        # Run xschem in design/vga, where a block finds its cells' symbols
        subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl",
                        "set top_is_subckt 1; set undo_type memory", "-o", str(NETLISTS.resolve()), "-N",
                        target.name, f"{cell}.sch"], check=True, capture_output=True, cwd="design/vga")

    # Read a copy of layout.toml beside the new netlists, since its paths are read from its own folder
    copy = NETLISTS / "layout.toml"
    text = re.sub(r'(?m)^netlist = "[^"]*/([^/"]+)"', r'netlist = "\1"', text)
    text = re.sub(r'(?m)^bench = "([^"]*)"', lambda match: f'bench = "{(DESIGN.parent / match[1]).resolve()}"', text)
    copy.write_text(text)
    return sizing.read_plan(copy)


def survey():
    """Named-node groups small enough to enumerate, the others, refused layouts and the sized ones."""
    checked, large, refused, sized = [], [], [], {}
    for layout in LAYOUTS:
        name = str(layout) if layout == DESIGN else layout.name
        try:
            plan = design_plan() if layout == DESIGN else sizing.read_plan(layout)
        except (ValueError, OSError, subprocess.CalledProcessError) as problem:
            refused.append((name, str(problem).splitlines()[0]))
            continue
        named = [(cell, group) for cell in plan.cells.values() for group in cell.groups.values() if group.node]
        if not named:
            continue
        try:
            result = sizing.size(plan)
        except ValueError as problem:
            refused.append((name, str(problem).splitlines()[0]))
            continue
        sized[name] = (plan, result)
        for cell, group in named:
            summary = result["groups"][f"{cell.name}.{group.name}"]
            fingers = summary["fragments"] * sum(summary["multiplicities"].values())
            key = f"{name}:{cell.name}.{group.name}"
            (checked if fingers <= MOST_FINGERS else large).append((key, fingers))
    return checked, large, refused, sized


CHECKED, TOO_LARGE, REFUSED_FOUND, SIZED = survey()

# Cases where the sizer's least entry is not the least found, or its drawing exceeds the budget, with both figures
MISSES = {}


def case_parameters(keys, misses):
    return [pytest.param(key, marks=pytest.mark.xfail(strict=True, reason=misses[key])) if key in misses else key
            for key in keys]


def group_of(key, plan):
    cell_name, group_name = key.split(":")[1].split(".")
    cell = plan.cells[cell_name]
    return cell, cell.groups[group_name]


def net_trails(counts, starts, closed):
    """Every distinct trail over counts {(net, net): fingers} from the given starts, as net sequences."""
    total = sum(counts.values())
    found = set()

    def walk(net, start, path):
        if len(path) == total:
            if net == start or not closed:
                found.add(tuple(path))
            return
        for key in list(counts):
            if counts[key] and net in key:
                other = key[1] if net == key[0] else key[0]
                counts[key] -= 1
                path.append((net, other))
                walk(other, start, path)
                path.pop()
                counts[key] += 1

    for start in starts:
        walk(start, start, [])
    return found


def island_sequences(island, fragments, folds):
    """Every drawn sequence of an island that the brute force tries: networkx's trails and, when small, all."""
    degree = Counter()
    counts = Counter()
    for edge in island:
        number = edge.count * fragments * folds
        degree[edge.source] += number
        degree[edge.drain] += number
        counts[tuple(sorted((edge.source, edge.drain)))] += number
    odd = sorted(net for net, value in degree.items() if value % 2)
    closed = not odd
    starts = sorted(degree) if closed else odd

    # Take networkx's trail from every start
    sequences = set()
    for start in starts:
        fingers = folding.euler_trail(island, fragments, folds, start=start, closed=closed)
        sequences.add(tuple((finger.left, finger.right) for finger in fingers))

    # Add every other trail of a small island
    if sum(counts.values()) <= MOST_ENUMERATED:
        sequences |= net_trails(counts, starts, closed)
    return sequences


def node_regions(sequence, node, dummies):
    """(internal, external, dummy outer) regions of a node on one stack, counted along its nets."""
    nets = [sequence[0][0]] + [right for _, right in sequence]
    ends = [nets[0], nets[-1]]
    if dummies:
        return nets.count(node), 0, ends.count(node)
    return nets[1:-1].count(node), ends.count(node), 0


def stack_capacitance(sequences, node, regions, per_area, per_perimeter, per_gate, dummies):
    """The node's capacitance in fF over several stacks (Eq. 4 region by region, gate edges at C_P of the gate)."""
    each = [(regions.inner_area, regions.inner_perimeter, regions.inner_gate),
            (regions.end_area, regions.end_perimeter, regions.end_gate),
            (regions.outer_area, regions.outer_perimeter, regions.outer_gate)]
    total = 0.0
    for sequence in sequences:
        counts = node_regions(sequence, node, dummies)
        total += sum(count * (area * per_area + (perimeter - gate) * per_perimeter + gate * per_gate)
                     for count, (area, perimeter, gate) in zip(counts, each))
    return total


def brute_force(cell, group):
    """{N_F: least capacitance in fF}, the named net and the sizer's result, over every N_F and trail tried."""
    circuit = netlist.read_cell(cell.netlist, cell.name)
    devices = [sizing.find_device(circuit, name, group) for name in group.devices]
    entry = sizing.check_group_devices(group, devices)
    plan = sizing.fold_plan(group, devices, entry)
    mirror = sizing.cell_mirror(circuit, sizing.every_group(cell, circuit))
    result = sizing.fold_group(group, devices, entry, mirror)
    node = next(net for island in plan["islands"] for edge in island for net in (edge.source, edge.drain)
                if net.lower() == group.node.lower())
    found = junction.junction(entry.model, "tt")
    per_area, per_perimeter = found.per_area(group.bias), found.per_perimeter(group.bias)
    per_gate = found.per_gate_edge(group.bias)
    inner, end = predict.constants(entry.model, plan["length"], group.end_columns)
    admissible = folding.admissible_folds(plan["unit_width"], plan["fragments"], entry.min_width)
    assert admissible == plan["admissible_folds"]
    print(f"  node {node}, M = {plan['fragments']}, admissible N_F {admissible}, K_i = {inner:g} um, "
          f"K_e = {end:g} um, C_A = {per_area:.6g} fF/um2, C_P = {per_perimeter:.6g} fF/um, "
          f"{per_gate:.6g} fF/um along the gate, at {group.bias:g} V")
    least = {}
    for folds in admissible:
        width = folding.finger_width(plan["unit_width"], plan["fragments"], folds)
        regions = capacitance.scenario_regions(group.scenario, width, inner, end)
        total, tried = 0.0, 0
        for island in plan["islands"]:
            sequences = island_sequences(island, plan["fragments"], folds)
            tried += len(sequences)
            total += min(stack_capacitance([sequence], node, regions, per_area, per_perimeter, per_gate,
                                           group.dummies)
                         for sequence in sequences)
        print(f"  N_F = {folds}: W_d = {width:g} um, {tried} trails, least {total:.6f} fF")
        least[folds] = total
    return least, node, result, (per_area, per_perimeter, per_gate, inner, end)


def drawn_and_least(key, plan, sized):
    """(recounted drawn capacitance, {N_F: least}) of a group, with the drawn stacks recounted and compared."""
    cell, group = group_of(key, plan)
    print(f"{key}: scenario {group.scenario}, dummies {group.dummies}, folds {group.folds}")
    per_folds, node, result, (per_area, per_perimeter, per_gate, inner, end) = brute_force(cell, group)
    folds = min(per_folds, key=lambda count: (per_folds[count], count))
    least = per_folds[folds]
    summary = sized["groups"][f"{cell.name}.{group.name}"]["node_capacitance"]
    print(f"  brute force: {least:.6f} fF at N_F = {folds}; sizer: least {result['least'].capacitance:.6f} fF "
          f"at N_F = {result['least'].folds} ({result['least'].position}), drawn at N_F = {result['folds']}")

    # Recount the drawn stacks of the sizing result, at the N_F that the cell's search took
    stacks = [stack for row in sized["cells"][cell.name]["rows"] for stack in row["stacks"]
              if stack["group"] == group.name]
    sequences = [[(finger["left"], finger["right"]) for finger in stack["fingers"]] for stack in stacks]
    width = sized["groups"][f"{cell.name}.{group.name}"]["finger_width"]
    regions = capacitance.scenario_regions(group.scenario, width, inner, end)
    recounted = stack_capacitance(sequences, node, regions, per_area, per_perimeter, per_gate, group.dummies)
    print(f"  drawn: {summary['capacitance_ff']} fF in the sizing result, {recounted:.6f} fF recounted here")
    assert recounted == pytest.approx(summary["capacitance_ff"], abs=ROUNDING + TOLERANCE)
    return recounted, per_folds, result


def twin_least(key, plan):
    """(sizer's least worse side, least worse side over every matched trail) of a one-island group with twins.

    Each N_F is enumerated while the island has at most MOST_ENUMERATED fingers. The sizer's own matching
    check decides which trails a pattern group may take.
    """
    cell, group = group_of(key, plan)
    circuit = netlist.read_cell(cell.netlist, cell.name)
    devices = [sizing.find_device(circuit, name, group) for name in group.devices]
    entry = sizing.check_group_devices(group, devices)
    base = sizing.fold_plan(group, devices, entry)
    mirror = sizing.cell_mirror(circuit, sizing.every_group(cell, circuit))
    result = sizing.fold_group(group, devices, entry, mirror)
    twins = sizing.twin_nets(group, devices, mirror)
    nets = [group.node] + twins
    found = junction.junction(entry.model, "tt")
    figures = (found.per_area(group.bias), found.per_perimeter(group.bias), found.per_gate_edge(group.bias))
    inner, end = predict.constants(entry.model, base["length"], group.end_columns)
    print(f"  twins of {group.node}: {', '.join(twins)}")
    assert len(base["islands"]) == 1
    least = None
    for folds in base["admissible_folds"]:
        counts = folding.finger_counts(base["islands"][0], base["fragments"], folds)
        if sum(counts.values()) > MOST_ENUMERATED:
            break
        plan_at = sizing.with_folds(base, folds, None, "test")
        regions = capacitance.scenario_regions(group.scenario, plan_at["finger_width"], inner, end)
        trails = [trail for trail in closed_trails(counts)
                  if sizing.matched(group, plan_at, [folding.Finger(d, left, right, 0) for d, left, right in trail])]
        for trail in trails:
            sequence = [(left, right) for _, left, right in trail]
            worst = max(stack_capacitance([sequence], net, regions, *figures, group.dummies) for net in nets)
            least = worst if least is None else min(least, worst)
        so_far = "none" if least is None else f"{least:.6f} fF"
        print(f"  N_F = {folds}: {len(trails)} matched trails, least worse side so far {so_far}")
    drawn = max(sizing.drawn_capacitance(group, result, net) for net in nets)
    print(f"  sizer: least worse side {drawn:.6f} fF at N_F = {result['folds']}")
    assert least is not None, f"no matched trail of at most {MOST_ENUMERATED} fingers to compare with"
    return drawn, least


def check_budget(group, summary, least):
    """Hold the drawn figure to the node's budget, which is budget_ff or the least plus 10 %."""
    budget = group.budget_ff if group.budget_ff is not None else least * (1 + sizing.BUDGET_MARGIN)
    print(f"  budget {summary['budget_ff']} fF ({summary['budget_from']}), drawn worse side "
          f"{summary['worse_side_ff']} fF at N_F = {summary['chosen_folds']}")
    assert summary["budget_ff"] == pytest.approx(budget, abs=ROUNDING + TOLERANCE)
    assert summary["worse_side_ff"] <= budget + ROUNDING + TOLERANCE


def check_group(key, plan, sized):
    """Compare the sizer's least figure with the brute force's, and the drawn figure with the node's budget.

    The sizer once drew the least capacitance. It now draws the smallest cell within the budget, so only the
    least entry is held to the brute force, and the drawn figure to the budget.
    """
    _, group = group_of(key, plan)
    cell, _ = group_of(key, plan)
    circuit = netlist.read_cell(cell.netlist, cell.name)
    devices = [sizing.find_device(circuit, name, group) for name in group.devices]
    entry = sized["groups"][f"{key.split(':')[1]}"]
    summary = dict(entry["node_capacitance"], chosen_folds=entry["folds"])
    mirror = sizing.cell_mirror(circuit, sizing.every_group(cell, circuit))
    if group.folds is None and sizing.twin_nets(group, devices, mirror):
        print(f"{key}: a matched group, so the worse of the node and its twins is compared")
        found, least = twin_least(key, plan)
        assert found == pytest.approx(least, abs=TOLERANCE)
        assert summary["least_ff"] == pytest.approx(least, abs=ROUNDING + TOLERANCE)
        check_budget(group, summary, least)
        return
    recounted, per_folds, result = drawn_and_least(key, plan, sized)
    least = min(per_folds.values())

    # Compare the least entry where folds is set, the least and the budget where the sizer chose N_F
    assert summary["least"]["capacitance_ff"] == pytest.approx(least, abs=ROUNDING + TOLERANCE)
    assert result["least"].capacitance == pytest.approx(least, abs=TOLERANCE)
    if group.folds is not None:
        print(f"  folds = {group.folds} is set, so the least entry is compared")
        return
    assert summary["least_ff"] == pytest.approx(least, abs=ROUNDING + TOLERANCE)
    check_budget(group, summary, least)
    assert recounted <= summary["budget_ff"] + ROUNDING + TOLERANCE


@pytest.mark.parametrize("key", case_parameters([key for key, _ in CHECKED], MISSES))
def test_least_capacitance_and_budget(key):
    plan, sized = SIZED[key.split(":")[0]]
    check_group(key, plan, sized)


# Groups with folds set whose node is not placed for its least capacitance at that N_F
SET_MISSES = {}


def set_folds():
    return [key for key, _ in CHECKED if group_of(key, SIZED[key.split(":")[0]][0])[1].folds is not None]


@pytest.mark.parametrize("key", case_parameters(set_folds(), SET_MISSES))
def test_set_folds_place_the_node_least(key):
    plan, sized = SIZED[key.split(":")[0]]
    _, group = group_of(key, plan)
    recounted, per_folds, _ = drawn_and_least(key, plan, sized)
    print(f"  at the set N_F = {group.folds}: drawn {recounted:.6f} fF, least {per_folds[group.folds]:.6f} fF")
    assert recounted == pytest.approx(per_folds[group.folds], abs=TOLERANCE)


def test_coverage():
    print("checked (fingers at N_F = 1):")
    for key, fingers in CHECKED:
        print(f"  {key} ({fingers})")
    print(f"too large to enumerate, over {MOST_FINGERS} fingers at N_F = 1:")
    for key, fingers in TOO_LARGE:
        print(f"  {key} ({fingers})")
    print("layouts the sizer refuses:")
    for name, reason in REFUSED_FOUND:
        print(f"  {name}: {reason}")
    assert {key for key, _ in TOO_LARGE} == LARGE
    assert {name for name, _ in REFUSED_FOUND} == REFUSED
    assert len(CHECKED) >= 10


def without_dummies():
    return [key for key, _ in CHECKED if not group_of(key, SIZED[key.split(":")[0]][0])[1].dummies]


# Cases where the sizer misses the least at the made-up region lengths
ENDS_MISSES = {}


@pytest.mark.parametrize("key", case_parameters(without_dummies(), ENDS_MISSES))
def test_ends_win_at_made_up_lengths(key, monkeypatch):
    print(f"K_i = {ENDS_WIN[0]:g} um and K_e = {ENDS_WIN[1]:g} um put a closed trail's ends under its inside")
    monkeypatch.setattr(predict, "constants", lambda model, length, end_columns: ENDS_WIN)
    plan, _ = SIZED[key.split(":")[0]]
    check_group(key, plan, sizing.size(plan))
