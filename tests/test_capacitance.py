"""Junction capacitance of a named node, worked by hand"""

import pytest

from doorstep import capacitance, junction
from doorstep.capacitance import Choice
from doorstep.folding import Edge

# nfet_01v8_lvt at tt and 0 V (fF/um2, fF/um), region lengths (um) and one finger width (um)
C_A = 1.21
C_P = 0.03230311424
K_I = 0.28
K_E = 0.625
W_D = 2.0

PARALLEL = [Edge("M1", "s", "d"), Edge("M2", "s", "d")]
SINGLE = [Edge("M1", "s", "d")]


def test_kit_figures_at_zero_bias():
    print(f"the hand figures below take C_A = {C_A} fF/um2 and C_P = {C_P} fF/um, the kit's nfet_01v8_lvt at 0 V")
    found = junction.junction("nfet_01v8_lvt")
    assert (found.per_area(0.0), found.per_perimeter(0.0)) == pytest.approx((C_A, C_P), rel=1e-12)


def test_one_internal_and_one_external_region():
    print("internal: A = 2 x 0.28 = 0.56 um2, P = 2 x 2 + 2 x 0.28 = 4.56 um")
    print("  C = 0.56 x 1.21 + 4.56 x 0.03230311424 = 0.6776 + 0.1473022009 = 0.8249022009 fF")
    print("external: A = 2 x 0.625 = 1.25 um2, P = 2 x 2 + 2 x 0.625 = 5.25 um")
    print("  C = 1.25 x 1.21 + 5.25 x 0.03230311424 = 1.5125 + 0.1695913498 = 1.6820913498 fF")
    regions = capacitance.scenario_regions(4, W_D, K_I, K_E)
    assert (regions.inner_area, regions.inner_perimeter) == pytest.approx((0.56, 4.56))
    assert (regions.end_area, regions.end_perimeter) == pytest.approx((1.25, 5.25))
    inner = capacitance.region_capacitance(regions.inner_area, regions.inner_perimeter, C_A, C_P)
    end = capacitance.region_capacitance(regions.end_area, regions.end_perimeter, C_A, C_P)
    assert inner == pytest.approx(0.8249022009344, abs=1e-12)
    assert end == pytest.approx(1.68209134976, abs=1e-12)


@pytest.mark.parametrize("scenario, expected", [
    (1, (0.56, 0.56, 0.56, 0.56, 1.25, 3.25)),
    (2, (0.56, 4.56, 0.56, 4.56, 1.25, 5.25)),
    (3, (0.56, 0.56, 1.25, 3.25, 0.0, 0.0)),
    (4, (0.56, 4.56, 1.25, 5.25, 0.0, 0.0)),
])
def test_scenario_table_row(scenario, expected):
    print(f"scenario {scenario} at W_d = 2, K_i = 0.28, K_e = 0.625 um: A_i, P_i, A_e, P_e, "
          f"and the dummy's outer region A_o, P_o = {expected}")
    print("  with dummies the region beside the last active gate is internal, and the outer region lies beyond it")
    regions = capacitance.scenario_regions(scenario, W_D, K_I, K_E)
    found = (regions.inner_area, regions.inner_perimeter, regions.end_area, regions.end_perimeter,
             regions.outer_area, regions.outer_perimeter)
    assert found == pytest.approx(expected, abs=1e-12)


def hand_counts(nets, node, dummies):
    """(internal, external, outer) regions of node on a stack given by its nets from left to right."""
    ends = [nets[0], nets[-1]]
    if dummies:
        return nets.count(node), 0, ends.count(node)
    return nets[1:-1].count(node), ends.count(node), 0


@pytest.mark.parametrize("position, degree, folds, nets, node, expected", [
    ("closed_end", 2, 2, "sdsds", "s", (1, 2)),
    ("inner", 2, 2, "dsdsd", "s", (2, 0)),
    ("open_end", 1, 3, "dsds", "d", (1, 1)),
    ("inner", 2, 1, "dsd", "s", (1, 0)),
    ("closed_end", 2, 1, "sds", "s", (0, 2)),
])
def test_region_counts(position, degree, folds, nets, node, expected):
    equation = {"closed_end": 7, "inner": 8, "open_end": 9}[position]
    print(f"{position}: D M N_F = {degree * folds} finger ends, Eq. {equation} gives {expected[0]} internal and "
          f"{expected[1]} external regions; on {'-'.join(nets)} by hand as well")
    assert capacitance.region_counts(position, degree, 1, folds, False) == expected + (0,)
    assert hand_counts(nets, node, False) == expected + (0,)
    outer = expected[1]
    print(f"  with dummies the {outer} end region(s) become internal and the dummies add {outer} outer region(s)")
    assert capacitance.region_counts(position, degree, 1, folds, True) == expected + (outer,)
    assert hand_counts(nets, node, True) == (expected[0] + outer, 0, outer)


def test_eq7_capacitance_by_hand():
    print("D = 2, M = 1, N_F = 2 at the ends of a closed trail, scenario 4: 1 x 0.8249022009 + 2 x 1.6820913498 fF")
    regions = capacitance.scenario_regions(4, W_D, K_I, K_E)
    found = capacitance.node_capacitance("closed_end", 2, 1, 2, regions, C_A, C_P, False)
    assert found == pytest.approx(0.8249022009344 + 2 * 1.68209134976, abs=1e-12)


def test_inside_wins_at_the_kit_lengths():
    print("parallel pair, node s, scenario 3, W_d = 2 um, K_i = 0.28, K_e = 0.625 um")
    print("  inside: 1 x (0.56 x 1.21 + 0.56 x 0.0323031) = 0.6956897 fF")
    print("  ends: 2 x (1.25 x 1.21 + 3.25 x 0.0323031) = 2 x 1.6174851 = 3.2349702 fF")
    found = capacitance.choices([PARALLEL], [True], "s", 1, 2.0, [1], 0.35, 3, K_I, K_E, C_A, C_P)
    print(f"  {found}")
    assert [choice.position for choice in found] == ["inner", "closed_end"]
    assert found[0].capacitance == pytest.approx(0.6776 + 0.56 * C_P, abs=1e-12)
    assert found[1].capacitance == pytest.approx(2 * (1.5125 + 3.25 * C_P), abs=1e-12)


def test_ends_win_at_made_up_lengths():
    print("the same pair at K_i = 0.5 and K_e = 0.1 um, no dummies, fringe perimeter")
    print("  inside: 1 x (1 x 1.21 + 1 x 0.0323031) = 1.2423031 fF")
    print("  ends: 2 x (0.2 x 1.21 + 2.2 x 0.0323031) = 2 x 0.3130669 = 0.6261337 fF")
    found = capacitance.choices([PARALLEL], [True], "s", 1, 2.0, [1], 0.35, 3, 0.5, 0.1, C_A, C_P)
    print(f"  {found}")
    assert [choice.position for choice in found] == ["closed_end", "inner"]
    assert found[0].capacitance == pytest.approx(2 * (0.242 + 2.2 * C_P), abs=1e-12)
    assert found[1].capacitance == pytest.approx(1.21 + C_P, abs=1e-12)


@pytest.mark.parametrize("admissible", [[1, 3], [3, 1]])
def test_more_folds_win_an_open_end(admissible):
    print(f"one 3.015 um device, open trail, node d at an end, scenario 4, N_F tried in the order {admissible}")
    print("  N_F = 1: C_e(3.015) = 2.2800938 + 7.28 x 0.0323031 = 2.5152604 fF")
    print("  N_F = 3: C_i(1.005) + C_e(1.005) = 0.4235130 + 0.8653394 = 1.2888524 fF")
    found = capacitance.choices([SINGLE], [False], "d", 1, 3.015, admissible, 0.5, 4, K_I, K_E, C_A, C_P)
    assert [(choice.folds, choice.position) for choice in found] == [(3, "open_end"), (1, "open_end")]
    assert found[0].capacitance == pytest.approx(0.340494 + 2.57 * C_P + 0.76003125 + 3.26 * C_P, abs=1e-12)
    assert found[1].capacitance == pytest.approx(2.28009375 + 7.28 * C_P, abs=1e-12)


@pytest.mark.parametrize("admissible", [[1, 2], [2, 1]])
def test_fewer_folds_win_inside(admissible):
    print(f"parallel pair, node s inside, scenario 4, N_F tried in the order {admissible}")
    print("  N_F = 1: 1 x C_i(2) = 0.8249022 fF; N_F = 2: 2 x C_i(1) = 2 x 0.4216960 = 0.8433919 fF")
    found = capacitance.choices([PARALLEL], [True], "s", 1, 2.0, admissible, 0.35, 4, K_I, K_E, C_A, C_P)
    inside = [choice for choice in found if choice.position == "inner"]
    assert [choice.folds for choice in inside] == [1, 2]
    assert found[0] == inside[0]
    assert inside[0].capacitance == pytest.approx(0.8249022009344, abs=1e-12)
    assert inside[1].capacitance == pytest.approx(2 * (0.3388 + 2.56 * C_P), abs=1e-12)


def test_tie_goes_to_the_smaller_area():
    print("without C_P and gate edges, the node inside costs D W_g K_i C_A / 2 = 0.6776 fF at every N_F")
    print("  Eq. 26: N_F = 1 gives 0.56 + 2.5 + 1.4 = 4.46 um2, N_F = 2 gives 0.84 + 1.25 + 1.4 = 3.49 um2")
    for admissible in ([1, 2], [2, 1]):
        found = capacitance.choices([PARALLEL], [True], "s", 1, 2.0, admissible, 0.35, 3, K_I, K_E, C_A, 0.0)
        print(f"  order {admissible}: {found[:2]}")
        assert found[0].capacitance == pytest.approx(found[1].capacitance, abs=1e-12) == pytest.approx(0.6776)
        assert [(choice.folds, choice.area) for choice in found[:2]] == [(2, pytest.approx(3.49)),
                                                                         (1, pytest.approx(4.46))]


def test_ranking_in_both_orders():
    cheap, dear = Choice(2, "inner", 1.0, 9.0), Choice(1, "inner", 1.5, 1.0)
    small, large = Choice(4, "inner", 1.0, 4.0), Choice(1, "inner", 1.0, 5.0)
    print("less capacitance first whatever the area; at equal capacitance the smaller area first")
    for found in ([cheap, dear], [dear, cheap]):
        assert capacitance.ranked(found) == [cheap, dear]
    for found in ([small, large], [large, small]):
        assert capacitance.ranked(found) == [small, large]


@pytest.mark.parametrize("scenario", [0, 5, "2", None])
def test_unknown_scenario_refused(scenario):
    print(f"scenario {scenario!r} must be refused")
    with pytest.raises(ValueError, match="is not 1, 2, 3 or 4"):
        capacitance.scenario_regions(scenario, W_D, K_I, K_E)


def test_unknown_position_refused():
    with pytest.raises(ValueError, match="position 'middle' is not one of inner, closed_end, open_end"):
        capacitance.region_counts("middle", 2, 1, 1, False)


@pytest.mark.parametrize("position, degree, words", [
    ("inner", 1, "cannot lie inside the trail only"),
    ("inner", 3, "cannot lie inside the trail only"),
    ("closed_end", 1, "cannot start and end a closed trail"),
    ("open_end", 2, "cannot end an open trail"),
])
def test_impossible_place_refused(position, degree, words):
    print(f"a vertex of {degree} finger ends cannot be placed {position}")
    with pytest.raises(ValueError, match=words):
        capacitance.region_counts(position, degree, 1, 1, False)


def test_node_outside_the_group_refused():
    with pytest.raises(ValueError, match="the node x is no drain or source of the group"):
        capacitance.choices([PARALLEL], [True], "x", 1, 2.0, [1], 0.35, 4, K_I, K_E, C_A, C_P)


def test_gate_edges_take_their_own_sidewall_by_hand():
    print("internal region of W_d = 2 um, K_i = 0.28 um, full perimeter: A = 0.56 um2, P = 4.56 um, 4 um of it along "
          "the two gates")
    regions = capacitance.scenario_regions(2, 2.0, 0.28, 0.625)
    assert (regions.inner_gate, regions.end_gate, regions.outer_gate) == pytest.approx((4.0, 4.0, 2.0))
    print("C = 0.56 x 1.21 + 0.56 x 0.0323 + 4 x 0.1795 = 0.6776 + 0.0181 + 0.718 = 1.4137 fF")
    inner, _, _ = regions.capacitances(1.21, 0.0323, 0.1795)
    assert inner == pytest.approx(0.56 * 1.21 + 0.56 * 0.0323 + 4 * 0.1795)
    assert inner == pytest.approx(1.4137, abs=1e-4)
    print("without a gate figure every edge takes C_P, as the plan's Eq. 4 writes it")
    assert regions.capacitances(1.21, 0.0323)[0] == pytest.approx(0.56 * 1.21 + 4.56 * 0.0323)
    print("the fringe scenarios leave the gate edges out, so they carry no gate length")
    fringe = capacitance.scenario_regions(3, 2.0, 0.28, 0.625)
    assert (fringe.inner_gate, fringe.end_gate, fringe.outer_gate) == (0.0, 0.0, 0.0)


def test_lone_net_only_ends_its_trail():
    print("a MOS capacitor has drain and source on one net, so that net must start and end its closed trail")
    island = [Edge("M1", "bot", "bot", 1, 0)]
    assert capacitance.positions(island, "bot", True) == ("closed_end",)
    found = capacitance.choices([island], [True], "bot", 1, 4.0, [1, 2, 4], 1.0, 2, 0.28, 0.625, 1.21, 0.0323, 0.1795)
    assert {choice.position for choice in found} == {"closed_end"}
