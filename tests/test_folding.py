"""Folding core against hand calculations and brute force."""

import itertools

import pytest

from doorstep import folding
from doorstep.folding import Edge


def test_group_width_by_gcd():
    print("W_g of 2, 4 and 6 um")
    assert folding.group_width([2.0, 4.0, 6.0]) == 2.0
    assert folding.multiplicities([2.0, 4.0, 6.0], 2.0) == [1, 2, 3]
    assert folding.group_width([0.5, 0.75]) == 0.25


def test_off_grid_width_fails():
    with pytest.raises(ValueError, match="5 nm grid"):
        folding.group_width([2.0, 1.0021])


def test_degrees_count_multiplicity():
    # M1 (n=1) from s to a, M2 (n=2) from s to b: D(s) = 3, D(a) = 1, D(b) = 2
    edges = [Edge("M1", "s", "a", 1), Edge("M2", "s", "b", 2)]
    assert folding.degrees(edges) == {"s": 3, "a": 1, "b": 2}
    assert folding.odd_vertices(edges) == ["a", "s"]


def test_two_odd_vertices_give_m_2():
    print("single 2 um device: D(d) = D(s) = 1, so M = 2")
    assert folding.fragmentation([Edge("M1", "s", "d")], 2.0, 0.42) == (2, False)


def test_even_degrees_give_m_1():
    edges = [Edge("M1", "vss", "a", 2), Edge("M2", "vss", "b", 2)]
    assert folding.fragmentation(edges, 1.0, 0.42) == (1, False)


def test_narrow_device_stays_one_finger():
    print("0.42 um inverter device: W_g / 2 = 0.21 um is under the smallest width, so an open trail with M = 1")
    edges = [Edge("MN", "vss", "y")]
    assert folding.fragmentation(edges, 0.42, 0.42) == (1, True)
    assert folding.admissible_folds(0.42, 1, 0.42) == [1]
    fingers = folding.euler_trail(edges, 1, 1, start="vss", closed=False)
    assert [(f.left, f.right) for f in fingers] == [("vss", "y")]


def test_unfoldable_graph_names_devices():
    # four odd vertices and W_g / 2 under the smallest width
    edges = [Edge("MA", "a", "b"), Edge("MB", "c", "d")]
    with pytest.raises(ValueError, match="MA, MB"):
        folding.fragmentation(edges, 0.42, 0.42)


def test_fold_count_on_grid():
    print("W_g = 2 um, M = 1: N_F = 3 gives 0.667 um, off grid, so it is refused")
    folds = folding.admissible_folds(2.0, 1, 0.42)
    assert 3 not in folds
    assert folds == [1, 2, 4]
    assert folding.finger_width(2.0, 1, 4) == 0.5
    with pytest.raises(ValueError, match="5 nm grid"):
        folding.finger_width(2.0, 1, 3)


@pytest.mark.parametrize("width, fragments", [(2.0, 1), (2.0, 2), (12.0, 2), (50.0, 2), (0.84, 1), (3.3, 2)])
def test_fold_count_brute_force(width, fragments):
    units = round(width / folding.GRID)
    expected = []
    for count in range(1, 65):
        for finger_units in range(1, units + 1):
            if finger_units * fragments * count == units and finger_units * folding.GRID >= 0.42 - 1e-9:
                expected.append(count)
    assert folding.admissible_folds(width, fragments, 0.42) == expected


def chained(fingers):
    return all(a.right == b.left for a, b in zip(fingers, fingers[1:]))


def test_closed_trail_uses_every_finger_once():
    edges = [Edge("M1", "s", "d1", 1), Edge("M2", "s", "d2", 1)]
    fingers = folding.euler_trail(edges, 2, 2, start="s")
    assert len(fingers) == 8
    assert chained(fingers)
    assert fingers[0].left == fingers[-1].right == "s"
    assert sum(f.device == "M1" for f in fingers) == 4


def test_closed_trail_refuses_odd_graph():
    with pytest.raises(ValueError, match="no closed Euler trail"):
        folding.euler_trail([Edge("M1", "s", "d")], 1, 1)


def test_symmetric_trail_of_sinks():
    print("units of 144 um over W_g = 12 um, M = 2: M5 and M6 with 24 petals each, M9 with one: M9 in the centre, mirror symmetric")
    edges = [Edge("M5", "vss", "t1", 12, 0), Edge("M5", "vss", "t1", 12, 1), Edge("M6", "vss", "t2", 12, 0),
             Edge("M6", "vss", "t2", 12, 1), Edge("M9", "vss", "ibias", 1, 0)]
    fingers = folding.symmetric_trail(edges, 2, 1, "ABCBA")
    assert len(fingers) == 98
    assert chained(fingers)
    devices = [f.device for f in fingers]
    assert devices == devices[::-1]
    assert devices[48:50] == ["M9", "M9"]
    assert devices[:8] == ["M5", "M5", "M6", "M6", "M6", "M6", "M5", "M5"]
    for name in ("M5", "M6", "M9"):
        assert folding.centroid(fingers, name) == pytest.approx(48.5)
        assert folding.orientation_count(fingers, name, "vss")[0] == folding.orientation_count(fingers, name, "vss")[1]


def test_symmetric_trail_of_one_finger_per_half():
    print("MA and MB with two fingers each: the trail a-MA-vss-MB-b-MB-vss-MA-a")
    edges = [Edge("MA", "vss", "a", 1), Edge("MB", "vss", "b", 1)]
    fingers = folding.symmetric_trail(edges, 2, 1, "AB")
    assert [(f.device, f.left, f.right) for f in fingers] == [
        ("MA", "a", "vss"), ("MB", "vss", "b"), ("MB", "b", "vss"), ("MA", "vss", "a")]
    assert folding.mirrored(fingers)


def test_symmetric_trail_follows_the_pattern():
    edges = [Edge("MA", "vss", "a", 1), Edge("MB", "vss", "b", 1)]
    fingers = folding.symmetric_trail(edges, 2, 1, "BA")
    assert [f.device for f in fingers] == ["MB", "MA", "MA", "MB"]


def test_symmetric_trail_refuses_uneven_device():
    print("MB with three fingers cannot be split half and half about the centre")
    edges = [Edge("MA", "vss", "a", 2), Edge("MB", "a", "vss", 3), Edge("MC", "vss", "a", 1)]
    with pytest.raises(ValueError, match="MB has 3 fingers, MC has 1 finger, and"):
        folding.symmetric_trail(edges, 1, 1, "ABC")


def test_symmetric_trail_refuses_three_leaves():
    print("three sinks on vss, two fingers each: half of them leaves a, b, c and vss odd")
    edges = [Edge("M1", "vss", "a", 2), Edge("M2", "vss", "b", 2), Edge("M3", "vss", "c", 2)]
    with pytest.raises(ValueError, match=r"4 odd vertices \(a, b, c, vss\)"):
        folding.symmetric_trail(edges, 1, 1, "ABC")
    print("four fingers each give vss-a-vss-b-vss-c-vss and back")
    edges = [Edge("M1", "vss", "a", 4), Edge("M2", "vss", "b", 4), Edge("M3", "vss", "c", 4)]
    assert folding.mirrored(folding.symmetric_trail(edges, 1, 1, "ABC"))


def test_mirrored_needs_reversed_nets():
    forward = [folding.Finger("M1", "a", "s"), folding.Finger("M1", "s", "a")]
    assert folding.mirrored(forward)
    assert not folding.mirrored([folding.Finger("M1", "a", "s"), folding.Finger("M2", "s", "a")])
    assert not folding.mirrored([folding.Finger("M1", "a", "s")])


def test_components_of_degenerated_pair():
    edges = [Edge("M1", "s1", "outn", 1, 0), Edge("M2", "s2", "outp", 1, 0)]
    parts = folding.components(edges)
    assert [[e.device for e in part] for part in parts] == [["M1"], ["M2"]]


def test_small_graphs_always_get_a_trail():
    print("every two-device graph on three nets with up to three fingers each")
    nets = ["a", "b", "c"]
    for (s1, d1), (s2, d2) in itertools.product(itertools.permutations(nets, 2), repeat=2):
        for n1, n2 in itertools.product(range(1, 4), repeat=2):
            edges = [Edge("M1", s1, d1, n1), Edge("M2", s2, d2, n2)]
            if len(folding.components(edges)) > 1:
                continue
            fragments, open_trail = folding.fragmentation(edges, 1.0, 0.42)
            fingers = folding.euler_trail(edges, fragments, 1, closed=not open_trail)
            assert chained(fingers)
            assert len(fingers) == (n1 + n2) * fragments


def test_smallest_width_just_admitted():
    print("W_g = 0.84 um: 0.42 um fingers are admitted; W_g = 0.83 um: 0.415 um fingers are not")
    assert folding.admissible_folds(0.84, 1, 0.42) == [1, 2]
    assert folding.admissible_folds(0.83, 1, 0.42) == [1]
    assert folding.fragmentation([Edge("M1", "s", "d")], 0.84, 0.42) == (2, False)
    assert folding.fragmentation([Edge("M1", "s", "d")], 0.83, 0.42) == (1, True)
