"""Fold choice of a cell under each named node's capacitance budget"""

import copy
import itertools

import pytest

from doorstep import capacitance, predict, sizing

CASES = "tests/cases/fold_budget"
TOLERANCE = 1e-6
ROUNDING = 5e-5


def sized_case(name):
    plan = sizing.read_plan(f"{CASES}/{name}.toml")
    return plan, sizing.size(plan)


def group_options(cell, group, circuit):
    """Every (N_F, place) of a group that gives a trail and passes the matching check, with its figure in fF.

    The figure is the node's capacitance as drawn, or the worse side of the node and its twins.
    """
    devices = [sizing.find_device(circuit, name, group) for name in group.devices]
    entry = sizing.check_group_devices(group, devices)
    plan = sizing.fold_plan(group, devices, entry)
    mirror = sizing.cell_mirror(circuit, sizing.every_group(cell, circuit))
    nets = [group.node] + sizing.twin_nets(group, devices, mirror)
    node = sizing.node_net(plan["islands"], group.node)
    found = []
    for folds in plan["admissible_folds"]:
        places = set.intersection(*(set(capacitance.positions(island, node, sizing.island_closed(plan, island)))
                                    for island in plan["islands"] if capacitance.degree_of(island, node)))
        for place in sorted(places):
            result = sizing.with_folds(plan, folds, place, "test")
            try:
                result["stacks"] = sizing.island_trails(group, result)
                sizing.check_matching(group, result)
            except ValueError:
                continue
            figure = max(sizing.drawn_capacitance(group, result, net) for net in nets)
            found.append((figure, dict(result, least=None, figure=figure)))
    return found


def brute_force(plan, sized, cell_name):
    """(least area, {group: N_F}) over every combination of every group's options within its budget.

    Groups without a node keep the sizer's own result. Each budget is budget_ff or the least figure plus 10 %.
    """
    cell = plan.cells[cell_name]
    circuit, groups, options = sizing.cell_options(cell, set(plan.cells))
    fixed = {name: options[name].results[0] for name in groups}
    free = {}
    for name, group in cell.groups.items():
        if not group.node or group.folds is not None:
            continue
        found = group_options(cell, group, circuit)
        least = min(figure for figure, _ in found)
        budget = group.budget_ff if group.budget_ff is not None else least * 1.1
        free[name] = [result for figure, result in found if figure <= budget + 1e-9]
        print(f"  {name}: least {least:.4f} fF, budget {budget:.4f} fF, "
              f"{len(free[name])} of {len(found)} choices within it")
    best = None
    for combination in itertools.product(*free.values()):
        results = dict(fixed, **dict(zip(free, combination)))
        area = predict.footprint(sizing.cell_dict(cell, circuit, groups, results))["area_um2"]
        folds = {name: result["folds"] for name, result in zip(free, combination)}
        if best is None or area < best[0] - 1e-6:
            best = (area, folds)
    print(f"  brute force: {best[1]} at {best[0]:.4f} um2")
    return best


def chosen(sized, cell_name):
    return {name.split(".")[1]: group["folds"] for name, group in sized["groups"].items()
            if name.startswith(f"{cell_name}.")}


@pytest.mark.parametrize("case, cell", [("stage", "stage"), ("stage_swapped", "stage"), ("ballast", "ballast"),
                                        ("ballast_over", "ballast"), ("pmirror", "pmirror")])
def test_joint_choice_against_brute_force(case, cell):
    print(f"{case}: every combination of every group's choices, each footprint predicted here")
    plan, sized = sized_case(case)
    area, folds = brute_force(plan, sized, cell)
    search = sized["fold_choice"][cell]
    print(f"  sizer: {chosen(sized, cell)} at {search['predicted_area_um2']} um2 over {search['combinations']} "
          f"combinations ({search['searched']})")
    assert search["searched"] == "every combination"
    assert search["predicted_area_um2"] == pytest.approx(area, abs=1e-6)
    assert {name: value for name, value in chosen(sized, cell).items() if name in folds} == folds


def test_best_combinations_differ_and_follow_the_groups():
    print("the pair alone is smallest at N_F = 4, while in the stage it takes N_F = 2 and the loads N_F = 4")
    _, alone = sized_case("ballast")
    plan, sized = sized_case("stage")
    _, swapped = sized_case("stage_swapped")
    assert chosen(sized, "stage") == {"pair": 2, "loads": 4}
    print("with the rows and the group tables in the other order the answer follows the groups")
    assert chosen(swapped, "stage") == {"pair": 2, "loads": 4}
    assert swapped["fold_choice"]["stage"]["groups"] == ["loads", "pair"]
    assert sized["fold_choice"]["stage"]["groups"] == ["pair", "loads"]

    # Check that the pair's own best differs from its choice in the stage
    cell = plan.cells["stage"]
    circuit, groups, options = sizing.cell_options(cell, set(plan.cells))
    single = copy.copy(cell)
    single.rows, single.groups = [["pair"]], {"pair": cell.groups["pair"]}
    areas = {result["folds"]: predict.footprint(sizing.cell_dict(single, circuit, {"pair": groups["pair"]},
                                                                 {"pair": result}))["area_um2"]
             for result in options["pair"].results}
    print(f"  the pair alone: {areas}")
    assert min(areas, key=areas.get) == 4


def test_greedy_order_past_the_limit(monkeypatch):
    print("with a limit of one combination the groups choose in row order, the pair first")
    monkeypatch.setattr(sizing, "MOST_COMBINATIONS", 1)
    plan, sized = sized_case("stage")
    search = sized["fold_choice"]["stage"]
    assert search["searched"] == "greedy in row order" and search["limit"] == 1

    # Take the pair's best with the loads at their least, then the loads' best beside that pair
    cell = plan.cells["stage"]
    circuit, groups, options = sizing.cell_options(cell, set(plan.cells))

    def area(pair, loads):
        results = {"pair": pair, "loads": loads}
        return predict.footprint(sizing.cell_dict(cell, circuit, groups, results))["area_um2"]

    pair = min(options["pair"].results, key=lambda result: area(result, options["loads"].results[0]))
    loads = min(options["loads"].results, key=lambda result: area(pair, result))
    print(f"  by hand: pair N_F = {pair['folds']}, loads N_F = {loads['folds']}, {area(pair, loads):.4f} um2")
    assert chosen(sized, "stage") == {"pair": pair["folds"], "loads": loads["folds"]}
    assert search["predicted_area_um2"] == pytest.approx(area(pair, loads), abs=1e-6)


def test_budget_under_the_least_is_refused():
    print("budget_ff = 20.7622 fF is 1 % under the pair's least, 20.9719 fF at N_F = 1")
    _, sized = sized_case("ballast")
    least = sized["groups"]["ballast.pair"]["node_capacitance"]["least_ff"]
    assert 20.7622 == pytest.approx(0.99 * least, abs=1e-4)
    with pytest.raises(sizing.LayoutError) as refusal:
        sized_case("ballast_under")
    print(refusal.value)
    assert str(refusal.value).startswith(f"{CASES}/ballast_under.toml:16: group pair: budget_ff = 20.7622 fF is under "
                                         f"the least capacitance of the node outn, {least:.4f} fF")
    assert "at N_F = 1 (inner)" in str(refusal.value)


def test_smallest_cell_over_the_budget_is_not_taken():
    print("at the default budget the pair takes N_F = 8, the cell's least area")
    plan, sized = sized_case("ballast")
    default = sized["groups"]["ballast.pair"]
    assert default["folds"] == 8
    over = default["node_capacitance"]["capacitance_ff"]
    print(f"  N_F = 8 gives outn {over} fF, and ballast_over.toml sets budget_ff = 21.015 fF, 1 % under it")
    assert over == pytest.approx(1.01 * 21.015, abs=1e-3)
    _, sized = sized_case("ballast_over")
    pair = sized["groups"]["ballast.pair"]
    node = pair["node_capacitance"]
    print(f"  drawn: N_F = {pair['folds']}, {node['capacitance_ff']} fF against {node['budget_ff']} fF "
          f"({node['budget_from']}), {sized['fold_choice']['ballast']['predicted_area_um2']} um2")
    assert pair["folds"] != 8 and node["capacitance_ff"] <= 21.015
    assert (node["budget_ff"], node["budget_from"]) == (21.015, "layout.toml")
    assert pair["folds"] == 2


def test_mirror_output_has_no_diode_twin():
    print("d1 is the diode's drain and the gate of both devices, so it is no twin of the output d2")
    plan, sized = sized_case("pmirror")
    node = sized["groups"]["pmirror.mirror"]["node_capacitance"]
    assert node["twins"] == []
    print(f"  drawn: N_F = {sized['groups']['pmirror.mirror']['folds']}, d2 {node['capacitance_ff']} fF")
    assert sized["groups"]["pmirror.mirror"]["folds"] == 1
    print("named as a twin in layout.toml, d1 weighs alike again")
    _, named = sized_case("pmirror_twins")
    assert named["groups"]["pmirror.mirror"]["node_capacitance"]["twins"] == ["d1"]
    assert named["groups"]["pmirror.mirror"]["node_capacitance"]["worse_side_ff"] > node["capacitance_ff"]


def test_mirror_footprint_by_hand():
    # Hand calculation of the PMOS mirror, two 12.39 um / 1.88 um devices in ABBA, at N_F = 1 and N_F = 7.
    # Units of 6.195 um, M = 1, K_i = 0.28 um and K_e = 0.265 um (one end column).
    # N_F = 1: four fingers of W_d = 6.195 um, trail d1 M1 vdd M2 d2 M2 vdd M1 d1 with a dummy at each end.
    #   Eq. 25 over W_d: K_i (4 + 1) + 2 K_e + 4 (1.88) + 2 (1.88) = 1.4 + 0.53 + 11.28 = 13.21 um of diffusion.
    #   Across: n-well past the ring 0.18, ring 0.25, difftap.3 0.27, diffusion 13.21, gate riser side 0.57,
    #   ring 0.25, n-well 0.18, so 14.91 um.
    #   Up: n-well 0.18, ring 0.25, below 0.595 (dummy tie at 0.235 + licon 0.17, then licon.9 0.19),
    #   W_d 6.195, above 0.615 (contact head 0.405, li.3 0.17, licon.5a 0.04), ring 0.25, n-well 0.18,
    #   so 8.265 um of row; then three port tracks (vdd, d1, d2) of 0.28 um at m2.2 = 0.14 um and the last
    #   riser's 0.02 um past the top track: 8.265 + 0.84 + 0.28 + 0.02 = 9.405 um.
    #   Area 14.91 x 9.405 = 140.229 um2.
    # N_F = 7: 28 fingers of 0.885 um, K_i (28 + 1) + 2 K_e + 30 (1.88) = 8.12 + 0.53 + 56.4 = 65.05 um,
    #   so 65.05 + 1.7 = 66.75 um across and 8.265 - 6.195 + 0.885 + 1.14 = 4.095 um up, 273.341 um2.
    width = 0.18 + 0.25 + 0.27 + (5 * 0.28 + 2 * 0.265 + 6 * 1.88) + 0.57 + 0.25 + 0.18
    height = 0.18 + 0.25 + 0.595 + 6.195 + 0.615 + 0.25 + 0.18 + 3 * 0.28 + 2 * 0.14 + 0.02
    assert (width, height) == pytest.approx((14.91, 9.405))
    _, sized = sized_case("pmirror")
    found = sized["cells"]["pmirror"]["prediction"]["footprint"]
    print(f"N_F = 1: {width:.3f} x {height:.3f} um by hand, predicted {found}")
    assert (found["width_um"], found["height_um"]) == pytest.approx((width, height), abs=1e-6)
    assert found["area_um2"] == pytest.approx(140.229, abs=1e-3)

    # Hold the mirror at N_F = 7, the fold count that least capacitance with the diode as a twin once chose
    plan = sizing.read_plan(f"{CASES}/pmirror.toml")
    plan.cells["pmirror"].groups["mirror"].folds = 7
    folded = sizing.size(plan)["cells"]["pmirror"]["prediction"]["footprint"]
    print(f"N_F = 7: 66.75 x 4.095 um by hand, predicted {folded}")
    assert (folded["width_um"], folded["height_um"]) == pytest.approx((66.75, 4.095), abs=1e-6)


@pytest.mark.parametrize("case, line, words", [
    ("budget_text", 16, "budget_ff must be a number of fF"),
    ("budget_true", 16, "budget_ff must be a number of fF"),
    ("budget_zero", 16, "budget_ff = 0 fF; a budget must be above 0 fF"),
    ("budget_negative", 16, "budget_ff = -4.5 fF; a budget must be above 0 fF"),
    ("budget_without_node", 15, "budget_ff is given, but no node whose capacitance it bounds"),
    ("twins_text", 16, "twins must be a list of net names in quotes"),
])
def test_garbled_key_is_refused_at_its_line(case, line, words):
    with pytest.raises(sizing.LayoutError) as refusal:
        sizing.read_plan(f"{CASES}/{case}.toml")
    print(refusal.value)
    assert str(refusal.value).startswith(f"{CASES}/{case}.toml:{line}: group mirror")
    assert words in str(refusal.value)


def test_stray_twin_is_refused_at_its_line():
    plan = sizing.read_plan(f"{CASES}/twins_stray.toml")
    with pytest.raises(sizing.LayoutError) as refusal:
        sizing.size(plan)
    print(refusal.value)
    assert str(refusal.value).startswith(f"{CASES}/twins_stray.toml:16: group mirror: the twin vss is no drain or "
                                         f"source of the group's devices")


def test_missing_case_fails():
    print("a layout file that does not exist must fail")
    with pytest.raises(sizing.LayoutError, match="no such file"):
        sized_case("absent")


# Listed misses of the fold choice, with their figures
TAIL_CORNER = ("listed miss: each row of vga_tail holds one group, the sinks at L = 1 um and the cascodes at "
               "L = 0.5 um, so the cascode row is 129.84 - 91.44 = 38.4 um shorter at N_F = 1 and 38.0 um longer "
               "at N_F = 2 (3,455.6 against 3,085.0 um2); no fold count closes the corner, a floorplan change must")


@pytest.mark.xfail(strict=True, reason=TAIL_CORNER)
def test_vga_tail_has_no_wide_empty_corner():
    plan = sizing.read_plan("tests/cases/layouts/vga_cells.toml")
    cell = sizing.size(plan)["cells"]["vga_tail"]
    widths = [predict.row_footprint(row, predict.constants, predict.mirror_of(cell)) for row in cell["rows"]]
    widths = [row["right"] - row["left"] for row in widths]
    inner, _ = predict.constants("nfet_01v8_lvt", 1.0, 1)
    pitch = 1.0 + inner
    print(f"sink row {widths[0]:.2f} um, cascode row {widths[1]:.2f} um, one gate pitch of the sinks {pitch:.2f} um")
    assert abs(widths[0] - widths[1]) <= pitch
