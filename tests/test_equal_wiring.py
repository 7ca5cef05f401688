"""Equal wiring of matched cells as drawn"""

import klayout.db as kdb
import pytest

from doorstep import draw, rules, sizing
from doorstep.layers import LAYERS
from doorstep.mos import riser_width

VGA = "tests/cases/layouts/vga_cells.toml"
TRAILS = "tests/cases/layouts/trails.toml"
STACKS = "tests/cases/layouts/test_stacks.toml"

# Every layer but via1, whose cuts land on the track of each riser's own net
COMPARED = ["diff", "tap", "poly", "licon", "npc", "li", "mcon", "met1", "met2"]


@pytest.fixture(scope="module")
def sized():
    found = {}
    for layout in (VGA, TRAILS, STACKS):
        result = sizing.size(sizing.read_plan(layout))
        found.update(result["cells"])
    return found


def drawn_cell(sized, name):
    layout, drawn = draw.draw_cell(name, sized[name])
    print(f"drew {name}: {drawn['width_um']:g} x {drawn['height_um']:g} um")
    return layout, drawn


def region_of(layout, layer):
    top = layout.top_cell()
    return kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def um(value):
    return rules.nm(value)


# Mirrored pairs in sizing.json

def test_sizer_writes_the_mirrored_pairs(sized):
    print("the pair swaps all three pins, the tail its drains and the cascodes' sources and drains")
    assert sized["vga_pair"]["mirrored"] == [["inn", "inp"], ["outn", "outp"], ["s1", "s2"]]
    assert sized["vga_tail"]["mirrored"] == [["s1", "s2"], ["t1", "t2"]]
    print("a diode-connected mirror has no mirror image, and neither has a series chain of unequal devices")
    assert sized["stack_dummies"]["mirrored"] == []
    assert sized["nand2_stack"]["mirrored"] == []


# Bands of tracks

def test_band_without_pairs_keeps_its_order():
    assert draw.band_order(["vss", "g", "a", "b"], {}) == (["vss", "g", "a", "b"], False)


def test_band_of_the_pair_by_hand():
    print("body at both ends and in the middle, then each pair at equal distance from the middle")
    mirror = {"inp": "inn", "inn": "inp", "s1": "s2", "s2": "s1", "outn": "outp", "outp": "outn"}
    nets = ["vss", "inp", "s1", "outn", "inn", "s2", "outp"]
    order, full = draw.band_order(nets, mirror)
    assert full
    assert order == ["vss", "outn", "s1", "inp", "vss", "inn", "s2", "outp", "vss"]


def test_band_with_unpaired_nets_by_hand():
    print("the last unpaired net in the middle, the others once on each side inside the body")
    mirror = {"t1": "t2", "t2": "t1"}
    order, _ = draw.band_order(["vss", "ibias", "t1", "t2", "t0"], mirror)
    assert order == ["vss", "ibias", "t1", "t0", "t2", "ibias", "vss"]


@pytest.mark.parametrize("nets", [["vss", "a", "b", "c", "d", "e"], ["vdd", "e", "d", "c", "b", "a"]])
def test_band_is_a_palindrome_under_the_mirror(nets):
    mirror = {"a": "b", "b": "a", "d": "e", "e": "d"}
    order, _ = draw.band_order(nets, mirror)
    print(f"{nets} gives {order}")
    assert [mirror.get(net, net) for net in order] == list(reversed(order))
    assert sorted(set(order)) == sorted(nets)


def test_pair_with_one_net_off_the_row_is_unpaired():
    print("s2 is not in this row, so s1 is an unpaired net here")
    order, full = draw.band_order(["vss", "s1", "a"], {"s1": "s2", "s2": "s1"})
    assert (order, full) == (["vss", "s1", "a"], False)


def test_joints_of_a_pair_on_opposite_sides():
    print("t1 joined left and t2 right, vss and ibias on both sides")
    mirror = {"t1": "t2", "t2": "t1"}
    assert draw.joint_sides(["vss", "t1", "ibias", "t2"], mirror, True) == (["t1", "vss", "ibias"],
                                                                            ["t2", "vss", "ibias"])
    assert draw.joint_sides(["vss", "t1", "t2"], mirror, False) == (["vss", "t1", "t2"], [])


# Drawn cells

@pytest.mark.parametrize("name", ["vga_pair", "vga_tail", "stack_loads", "cs_pair"])
def test_port_tracks_take_a_via2(sized, name):
    _, drawn = drawn_cell(sized, name)
    ports = set(sized[name]["ports"])
    width = rules.VIA2_SIZE + 2 * rules.M2_ENCLOSE_VIA2
    length = rules.VIA2_SIZE + 2 * rules.M2_ENCLOSE_VIA2_END
    print(f"a via2 landing needs {width:g} um across a track and {length:g} um along it")
    for track in drawn["tracks"]:
        across = track["y_um"][1] - track["y_um"][0]
        if track["net"] in ports:
            assert across >= width - 1e-9, track
        else:
            assert across >= draw.least_track_width() / 1000 - 1e-9, track
    assert drawn["width_um"] >= length


@pytest.mark.parametrize("name", ["vga_pair", "cs_pair_folded"])
def test_risers_cross_the_whole_band(sized, name):
    layout, drawn = drawn_cell(sized, name)
    top = max(t["y_um"][1] for t in drawn["tracks"])
    bottom = min(t["y_um"][0] for t in drawn["tracks"])
    met1 = region_of(layout, "met1")
    band = kdb.Region(kdb.Box(0, um(bottom), um(drawn["width_um"]), um(top)))
    columns = [piece.bbox() for piece in (met1 & band).each()]
    print(f"{name}: {len(columns)} risers in the band from {bottom:g} to {top:g} um")
    assert columns
    for box in columns:
        assert (box.bottom, box.top) == (um(bottom), um(top)), box


def stack_windows(layout, drawn, row):
    """Boxes over each stack of a row, from the tap left of it to the tap right of it, between the ring's
    top and bottom sides."""
    tap = region_of(layout, "tap")
    windows = []
    for stack in drawn["rows"][row]["stacks"]:
        low, bottom, high, top = (um(v) for v in stack["diffusion_bbox"])
        across = kdb.Region(kdb.Box(0, (bottom + top) // 2, um(drawn["width_um"]), (bottom + top) // 2 + 1))
        sides = [p.bbox() for p in (tap & across).each()]
        up = kdb.Region(kdb.Box((low + high) // 2, 0, (low + high) // 2 + 1, um(drawn["height_um"])))
        ends = [p.bbox() for p in (tap & up).each()]
        windows.append(kdb.Box(max(b.left for b in sides if b.right <= low),
                               max(b.top for b in ends if b.top <= bottom),
                               min(b.right for b in sides if b.left >= high),
                               min(b.bottom for b in ends if b.bottom >= top)))
    return windows


@pytest.mark.parametrize("name, row, pairs", [
    ("vga_pair", 0, [(0, 1), (0, 3), (1, 2)]),
    ("vga_tail", 1, [(0, 1), (0, 4), (1, 3)]),
    ("degenerated", 0, [(0, 1)]),
])
def test_twin_stacks_see_the_same_shapes(sized, name, row, pairs):
    layout, drawn = drawn_cell(sized, name)
    windows = stack_windows(layout, drawn, row)
    print(f"{name} row {row}: windows {[(w.left / 1000, w.right / 1000) for w in windows]}")
    for first, second in pairs:
        a, b = windows[first], windows[second]
        assert a.width() == b.width()
        for layer in COMPARED:
            shapes = region_of(layout, layer)
            moved = (shapes & kdb.Region(a)).moved(b.left - a.left, b.bottom - a.bottom)
            left_over = moved ^ (shapes & kdb.Region(b))
            print(f"  stacks {first} and {second} on {layer}: {left_over.area() / 1e6:g} um2 differ")
            assert left_over.is_empty()


def test_matched_row_has_a_tap_column_between_its_stacks(sized):
    layout, drawn = drawn_cell(sized, "vga_pair")
    windows = stack_windows(layout, drawn, 0)
    print("four islands A B B A, each between two taps, and each tap between two islands shared")
    assert len(windows) == 4
    for a, b in zip(windows, windows[1:]):
        assert b.left < a.right


def risers_beside(layout, drawn):
    """(left, right) met1 boxes just under the band that lie wholly beside the row's diffusion."""
    low, _, high, _ = (um(v) for v in drawn["rows"][0]["stacks"][0]["diffusion_bbox"])
    under = um(min(t["y_um"][0] for t in drawn["tracks"])) - 1
    line = kdb.Region(kdb.Box(0, under, um(drawn["width_um"]), under + 1))
    pieces = [p.bbox() for p in (region_of(layout, "met1") & line).each()]
    print(f"met1 beside the diffusion from {low} to {high} nm: {[(b.left, b.right) for b in pieces]}")
    return [b for b in pieces if b.right <= low], [b for b in pieces if b.left >= high]


def test_mirrored_gate_nets_rise_at_opposite_ends(sized):
    layout, drawn = drawn_cell(sized, "cs_pair_folded")
    left, right = risers_beside(layout, drawn)
    print("one gate riser and the ring's side riser at each end")
    assert len(left) == 2 and len(right) == 2
    low, _, high, _ = (um(v) for v in drawn["rows"][0]["stacks"][0]["diffusion_bbox"])
    print("the two gate risers stand at equal distance from the diffusion ends")
    assert low - max(b.right for b in left) == min(b.left for b in right) - high
    assert all(b.width() == riser_width() for b in left + right)


def test_stack_ending_on_a_mirrored_net_keeps_both_risers_right(sized):
    layout, drawn = drawn_cell(sized, "cs_pair")
    left, right = risers_beside(layout, drawn)
    print("cs_pair ends on d1, so only the ring's riser stands left of the diffusion, and both gate risers right")
    assert len(left) == 1 and len(right) == 3


# Refusals

def refused(cell, words):
    with pytest.raises(ValueError, match=words):
        draw.draw_cell("refused", cell)


def test_refuses_a_pair_of_one_net(sized):
    cell = dict(sized["vga_pair"], mirrored=[["inp", "inp"]])
    refused(cell, "not two different net names")


def test_refuses_a_garbled_pair(sized):
    refused(dict(sized["vga_pair"], mirrored=[["inp"]]), "not two different net names")
    refused(dict(sized["vga_pair"], mirrored=[["inp", 3]]), "not two different net names")


def test_refuses_a_net_mirrored_twice(sized):
    refused(dict(sized["vga_pair"], mirrored=[["inp", "inn"], ["inp", "s1"]]), "inp is mirrored onto both")


def test_refuses_a_mirrored_net_on_no_row(sized):
    refused(dict(sized["vga_pair"], mirrored=[["inp", "nowhere"]]), "nowhere is on no row")


@pytest.mark.parametrize("change", [{"wires": {"outn": 0.5}}, {"ports": ["inp", "inn", "outn", "s1", "s2", "vss"]}])
def test_twins_take_the_wider_track(sized, change):
    print(f"{change}: outp takes the track width of outn")
    cell = dict(sized["vga_pair"], **change)
    _, drawn = draw.draw_cell("vga_pair", cell)
    widths = {}
    for track in drawn["tracks"]:
        widths.setdefault(track["net"], set()).add(round(track["y_um"][1] - track["y_um"][0], 3))
    print(f"track widths {widths}")
    assert widths["outn"] == widths["outp"]
    assert max(widths["outp"]) == (0.5 if "wires" in change else 0.28)
