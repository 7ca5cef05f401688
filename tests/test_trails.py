"""Symmetric trails of common-centroid groups, against every closed trail"""

import itertools
from collections import Counter
from pathlib import Path

import pytest

from doorstep import folding, netlist, sizing
from doorstep.folding import Edge

MOST_FINGERS = 24

# Cases that the enumeration must hold, beside every other pattern group found in tests/cases
NAMED = [
    ("tests/cases/layouts/trails.toml", "cs_pair", "pair"),
    ("tests/cases/layouts/trails.toml", "mirror", "mirror"),
    ("tests/cases/layouts/trails.toml", "chain", "chain"),
    ("tests/cases/layouts/trails.toml", "degenerated", "pair"),
    ("tests/cases/layouts/star.toml", "star", "sinks"),
    ("tests/cases/layouts/vga_cells.toml", "vga_pair", "pair"),
    ("tests/cases/layouts/trails.toml", "mirror331", "mirror"),
    ("tests/cases/layouts/trails.toml", "cs_pair_folded", "pair"),
]


def closed_trails(counts):
    """Every closed trail over counts {(device, net, net): fingers}, from every start, as (device, left, right)."""
    total = sum(counts.values())
    found = []

    def walk(net, start, path, left):
        if len(path) == total:
            if net == start:
                found.append(tuple(path))
            return
        for key in list(left):
            if left[key] and net in key[1:]:
                other = key[2] if net == key[1] else key[1]
                left[key] -= 1
                path.append((key[0], net, other))
                walk(other, start, path, left)
                path.pop()
                left[key] += 1

    for start in sorted({net for key in counts for net in key[1:]}):
        walk(start, start, [], Counter(counts))
    return found


def is_mirror(trail):
    count = len(trail)
    return count % 2 == 0 and all(
        trail[index][0] == trail[count - 1 - index][0]
        and trail[index][1:] == trail[count - 1 - index][:0:-1]
        for index in range(count // 2))


def common_centroid(trail, edges):
    """True where every device has the same centroid and as many fingers with the source left as right."""
    places, sides = {}, {}
    sources = {edge.device: edge.source for edge in edges}
    for place, (device, left, right) in enumerate(trail):
        places.setdefault(device, []).append(place)
        left_count, right_count = sides.get(device, (0, 0))
        sides[device] = (left_count + (left == sources[device]), right_count + (right == sources[device]))
    centroids = {round(sum(found) / len(found), 9) for found in places.values()}
    return len(centroids) == 1 and all(left == right for left, right in sides.values())


def group_plan(layout, cell_name, group_name):
    plan = sizing.read_plan(layout)
    cell = plan.cells[cell_name]
    group = cell.groups[group_name]
    circuit = netlist.read_cell(cell.netlist, cell.name)
    devices = [sizing.find_device(circuit, name, group) for name in group.devices]
    entry = sizing.check_group_devices(group, devices)
    try:
        mirror = sizing.cell_mirror(circuit, sizing.every_group(cell, circuit))
        folds = sizing.fold_group(group, devices, entry, mirror)["folds"]
    except ValueError:
        folds = group.folds or 1
    return group, circuit, sizing.with_folds(sizing.fold_plan(group, devices, entry), folds, None, "test")


def pattern_groups():
    """Every pattern group of tests/cases/layouts that reaches the trail step with small islands, once each."""
    found, seen = [], set()
    for layout in sorted(Path("tests/cases/layouts").glob("*.toml")):
        try:
            plan = sizing.read_plan(layout)
        except ValueError:
            continue
        for cell in plan.cells.values():
            for group in cell.groups.values():
                key = (cell.netlist, cell.name, group.name, group.pattern, group.folds)
                if not group.pattern or key in seen:
                    continue
                try:
                    _, _, result = group_plan(str(layout), cell.name, group.name)
                except ValueError:
                    continue
                counts = [folding.finger_counts(island, result["fragments"], result["folds"])
                          for island in result["islands"]]
                if max(sum(count.values()) for count in counts) <= MOST_FINGERS:
                    seen.add(key)
                    found.append((str(layout), cell.name, group.name))
    return found


CASES = pattern_groups()


def test_common_centroid_of_hand_trails():
    edges = [Edge("A", "s", "d1"), Edge("B", "s", "d2")]
    assert common_centroid((("A", "d1", "s"), ("B", "s", "d2"), ("B", "d2", "s"), ("A", "s", "d1")), edges)
    assert not common_centroid((("A", "d1", "s"), ("A", "s", "d1"), ("B", "d1", "s")), edges)


def test_is_mirror_of_hand_trails():
    print("D1-A-S-B-D2-B-S-A-D1 is its own mirror image; D1-A-S-B-D2-B-S-A-D1 read as ABAB is not a trail")
    assert is_mirror((("A", "d1", "s"), ("B", "s", "d2"), ("B", "d2", "s"), ("A", "s", "d1")))
    assert not is_mirror((("A", "d1", "s"), ("B", "s", "d2"), ("B", "d2", "s"), ("A", "d1", "s")))
    assert not is_mirror((("A", "s", "a"), ("A", "a", "s"), ("B", "s", "b")))


@pytest.mark.parametrize("layout, cell_name, group_name", CASES)
def test_sizer_finds_a_mirror_trail_whenever_one_exists(layout, cell_name, group_name):
    group, circuit, plan = group_plan(layout, cell_name, group_name)
    islands = plan["islands"]
    counts = [folding.finger_counts(island, plan["fragments"], plan["folds"]) for island in islands]
    fingers = sum(sum(count.values()) for count in counts)
    print(f"{cell_name}.{group_name}: {len(islands)} island(s), {fingers} fingers")
    assert max(sum(count.values()) for count in counts) <= MOST_FINGERS
    trails = [closed_trails(count) for count in counts]
    exists = [any(is_mirror(trail) for trail in found) for found in trails]
    print(f"  closed trails per island {[len(found) for found in trails]}, with a mirror image {exists}")
    if plan["open"] and len(islands) == 1:
        print("  M = 2 is ruled out, so the group is one open trail, which has no mirror image")
        try:
            sizing.check_matching(group, dict(plan, stacks=sizing.island_trails(group, plan)))
        except ValueError as refusal:
            assert "open trail" in str(refusal) and "no mirror image" in str(refusal)
    elif all(exists):
        stacks = sizing.island_trails(group, plan)
        for stack, found in zip(stacks, trails):
            sequence = tuple((finger.device, finger.left, finger.right) for finger in stack)
            assert sequence in found
            assert is_mirror(sequence)
    else:
        edges = islands[0]
        centred = [trail for trail in trails[0] if common_centroid(trail, edges)]
        print(f"  no mirror image; {len(centred)} closed trails with a common centroid and equal chirality")
        try:
            stacks = sizing.island_trails(group, plan)
        except ValueError as refusal:
            print(f"  refused: {refusal}")
            assert "no mirror-symmetric trail" in str(refusal)
            assert "no other closed trail" in str(refusal)
            return
        sequence = tuple((finger.device, finger.left, finger.right) for finger in stacks[0])
        assert sequence in centred


def test_cases_cover_both_answers():
    answers = set()
    for layout, cell_name, group_name in NAMED:
        _, _, plan = group_plan(layout, cell_name, group_name)
        counts = [folding.finger_counts(island, plan["fragments"], plan["folds"]) for island in plan["islands"]]
        answers.add(all(any(is_mirror(trail) for trail in closed_trails(count)) for count in counts))
    assert answers == {True, False}


def test_small_graphs_match_enumeration():
    print("every connected even-degree group of one to three devices on four nets, up to eight fingers;")
    print("where no mirror image exists, no closed trail is common-centroid with equal chirality either")
    pairs = list(itertools.combinations("abcd", 2))
    checked = 0
    for size in (1, 2, 3):
        for nets in itertools.product(pairs, repeat=size):
            for numbers in itertools.product(range(1, 5), repeat=size):
                if sum(numbers) > 8:
                    continue
                edges = [Edge(f"M{index + 1}", a, b, number)
                         for index, ((a, b), number) in enumerate(zip(nets, numbers))]
                if len(folding.components(edges)) > 1 or folding.odd_vertices(edges):
                    continue
                exists = any(is_mirror(trail) for trail in closed_trails(folding.finger_counts(edges, 1, 1)))
                if exists:
                    found = folding.symmetric_trail(edges, 1, 1, "")
                    assert is_mirror(tuple((f.device, f.left, f.right) for f in found)), edges
                else:
                    trails = closed_trails(folding.finger_counts(edges, 1, 1))
                    assert not any(common_centroid(trail, edges) for trail in trails), edges
                    with pytest.raises(ValueError, match="no other closed trail gives every device"):
                        folding.symmetric_trail(edges, 1, 1, "")
                checked += 1
    print(f"  {checked} groups")
    assert checked > 500


def test_trail_cases_are_sized():
    print("sizing tests/cases/layouts/trails.toml")
    sized = sizing.size(sizing.read_plan("tests/cases/layouts/trails.toml"))
    stacks = {name: [[(f["left"], f["device"]) for f in stack["fingers"]] + [stack["fingers"][-1]["right"]]
                     for row in cell["rows"] for stack in row["stacks"]]
              for name, cell in sized["cells"].items()}
    print(f"  cs_pair: {stacks['cs_pair']}")
    assert stacks["cs_pair"] == [[("d1", "M1"), ("s", "M2"), ("d2", "M2"), ("s", "M1"), "d1"]]
    print("  mirror: d1 is the diode's drain and no twin of d2, so N_F = 1 puts d2 inside and d1 at the ends")
    assert stacks["mirror"] == [[("d1", "M1"), ("vss", "M2"), ("d2", "M2"), ("vss", "M1"), "d1"]]
    chain = [device for device, in [pair[1:] for pair in stacks["chain"][0][:-1]]]
    print(f"  chain: {chain}")
    half = ["M3"] * 4 + ["M1"] * 2 + ["M2"] * 2 + ["M4"] * 4
    assert sorted(chain[:12]) == sorted(half) and chain[12:] == chain[:12][::-1]
    assert len(stacks["degenerated"]) == 4


def test_star_is_refused_plainly():
    with pytest.raises(ValueError) as refusal:
        sizing.size(sizing.read_plan("tests/cases/layouts/star.toml"))
    print(refusal.value)
    text = str(refusal.value)
    assert text.startswith("tests/cases/netlists/trails.spice:")
    assert "group sinks of tests/cases/layouts/star.toml:" in text
    assert "no mirror-symmetric trail" in text and "4 odd vertices" in text


def test_cases_hold_the_named_groups():
    print(f"{len(CASES)} pattern groups of tests/cases enumerated")
    assert set(NAMED) <= set(CASES)


def test_wide_device_beyond_latchup_reach_is_refused():
    print("60 fingers of 50 um: the centre lies about 20 um from the ring on every side")
    with pytest.raises(ValueError) as refusal:
        sizing.size(sizing.read_plan("tests/cases/layouts/latchup.toml"))
    text = str(refusal.value)
    print(text)
    assert text.startswith("tests/cases/netlists/latchup.spice:3: XM1 (group M1 of tests/cases/layouts/latchup.toml:10)")
    assert "cell wide of tests/cases/layouts/latchup.toml:5 cannot be drawn" in text
    assert "LU.2" in text and "larger N_F" in text


def test_chain_at_one_fold_is_drawn():
    print("the Figure 6 chain at N_F = 1: 50 um fingers, but the row is narrow, so the ring's sides reach them")
    sized = sizing.size(sizing.read_plan("tests/cases/layouts/trails.toml"))
    stack = sized["cells"]["chain_unfolded"]["rows"][0]["stacks"][0]["fingers"]
    assert len(stack) == 12 and stack[0]["width"] == 50.0


def notes_of(layout):
    sized = sizing.size(sizing.read_plan(layout))
    for note in sized["notes"]:
        print(f"  note: {note}")
    return sized


def test_unbalanced_drains_are_noted():
    print("cs_pair at N_F = 1: d1 at both ends, 2 x 0.28 + 2 x 0.265 = 1.09 um2 on 1 um fingers; d2 inside, 0.28 um2")
    sized = notes_of("tests/cases/layouts/trails.toml")
    pair = [note for note in sized["notes"] if "group pair of tests/cases/layouts/trails.toml" in note
            and "um2 of diffusion" in note]
    assert len(pair) == 1
    assert "drain nets d1 of M1 and d2 of M2 carry 1.09 and 0.28 um2" in pair[0]
    line = sizing.read_plan("tests/cases/layouts/trails.toml").cells["chain"].groups["chain"].line
    assert not [note for note in sized["notes"] if f"group chain of tests/cases/layouts/trails.toml:{line}:" in note
                and "um2 of diffusion" in note]
    print("the chain at N_F = 1 must end on d1 or d2; the named node d1 is kept inside, so d2 carries the ends")
    assert [note for note in sized["notes"] if "group chain of" in note and "42 and 82.5 um2" in note]


def test_folded_pair_is_balanced():
    print("cs_pair_folded at N_F = 2: the trail starts on s, so d1 and d2 appear twice each")
    sized = notes_of("tests/cases/layouts/trails.toml")
    line = sizing.read_plan("tests/cases/layouts/trails.toml").cells["cs_pair_folded"].groups["pair"].line
    assert not [note for note in sized["notes"] if f"group pair of tests/cases/layouts/trails.toml:{line}:" in note
                and "diffusion" in note]
    stack = sized["cells"]["cs_pair_folded"]["rows"][0]["stacks"][0]["fingers"]
    nets = [stack[0]["left"]] + [finger["right"] for finger in stack]
    assert nets == ["s", "d1", "s", "d2", "s", "d2", "s", "d1", "s"]


def test_chain_start_balances_its_branches():
    print("chain at N_F = 2: starting on s gives d1 and d2, and d3 and d4, equal visits")
    sized = sizing.size(sizing.read_plan("tests/cases/layouts/trails.toml"))
    stack = sized["cells"]["chain"]["rows"][0]["stacks"][0]["fingers"]
    nets = [stack[0]["left"]] + [finger["right"] for finger in stack]
    visits = Counter(nets)
    print(f"  visits {dict(visits)}")
    assert nets[0] == nets[-1] == "s"
    assert visits["d1"] == visits["d2"] and visits["d3"] == visits["d4"]


def test_imbalance_counts_twin_nets():
    edges = [Edge("M1", "s", "d1", 1), Edge("M2", "s", "d2", 1)]
    counts = Counter({"M1": 2, "M2": 2})
    ends_on_d1 = [folding.Finger("M1", "d1", "s"), folding.Finger("M2", "s", "d2"),
                  folding.Finger("M2", "d2", "s"), folding.Finger("M1", "s", "d1")]
    ends_on_s = [folding.Finger("M1", "s", "d1"), folding.Finger("M1", "d1", "s"),
                 folding.Finger("M2", "s", "d2"), folding.Finger("M2", "d2", "s")]
    assert folding.imbalance(ends_on_d1, edges, counts) == 1
    assert folding.imbalance(ends_on_s, edges, counts) == 0
    print("unequal finger counts are no twins")
    assert folding.imbalance(ends_on_d1, edges, Counter({"M1": 2, "M2": 4})) == 0


def test_common_centroid_trail_without_a_mirror_image():
    print("mirror331: 6, 6 and 2 fingers; half of them leaves four odd vertices, yet a common-centroid trail exists")
    sized = sizing.size(sizing.read_plan("tests/cases/layouts/trails.toml"))
    stack = sized["cells"]["mirror331"]["rows"][0]["stacks"][0]["fingers"]
    found = [folding.Finger(f["device"], f["left"], f["right"]) for f in stack]
    print("  " + " ".join(f"{finger.left}-{finger.device}" for finger in found) + f"-{found[-1].right}")
    assert not folding.mirrored(found)
    for name in ("M1", "M2", "M3"):
        assert folding.centroid(found, name) == pytest.approx(6.5)
        left, right = folding.orientation_count(found, name, "vss")
        assert left == right


def test_search_budget_is_reported():
    edges = [Edge("M1", "vss", "a", 2), Edge("M2", "vss", "b", 2), Edge("M3", "vss", "c", 2)]
    with pytest.raises(ValueError, match="a search of 3 finger placements found no other closed trail"):
        folding.symmetric_trail(edges, 1, 1, "ABC", budget=3)
    print("the full search says that no closed trail serves, and names N_F = 2 where it is admissible")
    with pytest.raises(ValueError, match=r"no other closed trail gives .*; N_F = 2 gives every device"):
        folding.symmetric_trail(edges, 1, 1, "ABC", admissible=[1, 2])


def test_balanced_centroid_both_ways():
    sources = {"A": "s", "B": "s"}
    good = [folding.Finger("A", "d1", "s"), folding.Finger("B", "s", "d2"),
            folding.Finger("B", "d2", "s"), folding.Finger("A", "s", "d1")]
    assert folding.balanced_centroid(good, sources)
    shifted = [folding.Finger("A", "d1", "s"), folding.Finger("A", "s", "d1"),
               folding.Finger("B", "d1", "s"), folding.Finger("B", "s", "d2")]
    assert not folding.balanced_centroid(shifted, sources)
    one_way = [folding.Finger("A", "s", "d1"), folding.Finger("B", "s", "d2"),
               folding.Finger("B", "s", "d2"), folding.Finger("A", "s", "d1")]
    assert not folding.balanced_centroid(one_way, sources)
