"""Shared rows of met2 track segments"""

import klayout.db as kdb
import pytest

from doorstep import draw, predict, rules, sizing
from doorstep.layers import LAYERS
from test_draw import ALL_CELLS, nand2_cell
from test_prediction import solo_cell

NARROW = rules.nm(0.26)
WIDE = rules.nm(3.0)


def rows_of(nets, columns, widths=None, ports=()):
    widths = widths or {net: NARROW for net in nets}
    rows = draw.band_rows(nets, columns, widths, list(ports))
    print(f"{nets} over via1 columns {columns}: rows {[[net for net, _, _ in row] for _, row in rows]}")
    return rows


def row_nets(rows):
    return [sorted(net for net, _, _ in row) for _, row in rows]


# Assignment

@pytest.mark.parametrize("nets", [["a", "b"], ["b", "a"]])
@pytest.mark.parametrize("places", [(0, 460), (460, 0)])
def test_disjoint_spans_share_a_row(nets, places):
    # A lone column at x spans x - 0.085 to x + 0.235 um with m2.5, and two segments keep 0.14 um (m2.2),
    # so columns 0.46 um apart are the nearest that share.
    columns = dict(zip(("a", "b"), ([x] for x in places)))
    assert row_nets(rows_of(nets, columns)) == [["a", "b"]]


@pytest.mark.parametrize("nets", [["a", "b"], ["b", "a"]])
@pytest.mark.parametrize("columns", [{"a": [0], "b": [455]}, {"a": [455], "b": [0]},
                                     {"a": [0], "b": [-1000, 3000]}, {"a": [-1000, 3000], "b": [0]}])
def test_overlapping_spans_take_two_rows(nets, columns):
    assert sorted(row_nets(rows_of(nets, columns))) == [["a"], ["b"]]


def test_leftmost_segment_takes_the_first_row():
    print("b starts left of a, so it takes the row nearest the devices whatever the band's order")
    rows = rows_of(["a", "b"], {"a": [2000], "b": [0, 2500]})
    assert row_nets(rows) == [["b"], ["a"]]


def test_band_order_breaks_a_tie():
    rows = rows_of(["b", "a"], {"a": [0, 1000], "b": [0, 1000]})
    assert row_nets(rows) == [["b"], ["a"]]


def test_wide_segments_keep_the_wide_space():
    # A segment 3 um wide keeps 0.28 um (m2.3ab) from the next one on its row, so columns must lie
    # 0.235 + 0.28 + 0.085 = 0.6 um apart.
    widths = {"a": WIDE, "b": NARROW}
    assert row_nets(rows_of(["a", "b"], {"a": [0], "b": [595]}, widths)) == [["a"], ["b"]]
    rows = rows_of(["a", "b"], {"a": [0], "b": [600]}, widths)
    assert row_nets(rows) == [["a", "b"]]
    assert rows[0][0] == WIDE


def test_row_height_is_its_widest_segment():
    rows = rows_of(["a", "b", "c"], {"a": [0], "b": [1000], "c": [0, 1000]}, {"a": 400, "b": 600, "c": NARROW})
    assert [(height, sorted(net for net, _, _ in row)) for height, row in rows] == [(600, ["a", "b"]), (NARROW, ["c"])]


def test_port_segment_takes_a_via2():
    print("a lone column gives a 0.32 um segment, and a port's is lengthened about its middle to 0.37 um "
          "(via2.1a and via2.4a)")
    assert draw.segment_ends([0]) == (-85, 235)
    assert draw.segment_ends([0], port=True) == (-110, 260)
    assert draw.segment_ends([0, 320], port=True) == (-85, 555)


def test_mirrored_bands_keep_whole_tracks():
    print("with whole ends, every net takes a row of its own across them, the body at both ends")
    nets = ["vss", "inp", "s", "inn", "vss"]
    rows = draw.band_rows(nets, {}, {net: NARROW for net in nets}, [], (-500, 9000))
    assert [row for _, row in rows] == [[(net, -500, 9000)] for net in nets]


# Drawn cells

def segments_of(drawn):
    """{(band, net): box in nm} of every track segment that drawn.json records."""
    return {(track["row"], track["net"]): kdb.Box(*(rules.nm(v) for v in track["box_um"]))
            for track in drawn["tracks"]}


def test_one_stack_by_hand():
    # The hand calculation of test_prediction.py, x in um from the diffusion's left end:
    #   vss -0.555 to 4.945, a -0.015 to 4.105, b 1.105 to 2.985, g 4.18 to 4.55
    # so vss takes row 1, a row 2, and b and g share row 3.
    layout, drawn = draw.draw_cell("solo", solo_cell())
    origin = rules.nm(drawn["rows"][0]["stacks"][0]["diffusion_bbox"][0])
    found = {net: (box.left - origin, box.right - origin) for (_, net), box in segments_of(drawn).items()}
    print(f"segments from the diffusion's left end: {found}")
    assert found == {"vss": (-555, 4945), "a": (-15, 4105), "b": (1105, 2985), "g": (4180, 4550)}
    levels = sorted({track["y_um"][0] for track in drawn["tracks"]})
    assert len(levels) == 3
    same = [track["net"] for track in drawn["tracks"] if track["y_um"][0] == levels[2]]
    assert sorted(same) == ["b", "g"]


def test_port_tracks_stay_via2_wide():
    layout, drawn = draw.draw_cell("solo", solo_cell())
    across = rules.nm(rules.VIA2_SIZE) + 2 * rules.nm(rules.M2_ENCLOSE_VIA2)
    along = rules.nm(rules.VIA2_SIZE) + 2 * rules.nm(rules.M2_ENCLOSE_VIA2_END)
    labels = {}
    for shape in layout.top_cell().shapes(layout.layer(*LAYERS["met2_label"])).each():
        labels[shape.text.string] = shape.text.trans.disp
    for (_, net), box in segments_of(drawn).items():
        print(f"{net}: {box.width() / 1000:g} um along, {box.height() / 1000:g} um across, label at {labels[net]}")
        assert box.height() >= across and box.width() >= along
        assert box.contains(kdb.Point(labels[net].x, labels[net].y))


def prediction_cells():
    cells = {name: make() for name, make in ALL_CELLS.items()}
    cells["solo"] = solo_cell()
    cells.update(sizing.size(sizing.read_plan("tests/cases/layouts/vga_cells.toml"))["cells"])
    return cells


def test_predicted_footprint_is_the_drawn_one():
    shared = 0
    for name, cell in sorted(prediction_cells().items()):
        _, drawn = draw.draw_cell(name, cell)
        found = predict.footprint(cell)
        rows = len({(track["row"], track["y_um"][0]) for track in drawn["tracks"]})
        shared += rows < len(drawn["tracks"])
        print(f"{name}: {len(drawn['tracks'])} segments on {rows} rows, predicted {found['width_um']:g} x "
              f"{found['height_um']:g} um, drawn {drawn['width_um']:g} x {drawn['height_um']:g} um")
        assert (found["width_um"], found["height_um"]) == pytest.approx((drawn["width_um"], drawn["height_um"]),
                                                                         abs=1e-9)
    print(f"{shared} cells share rows")
    assert shared >= 8


def test_predicted_risers_are_the_drawn_ones():
    for name, cell in sorted(prediction_cells().items()):
        if "rows" not in cell:
            continue
        mirror = predict.mirror_of(cell)
        for index, row in enumerate(cell["rows"]):
            facts = predict.row_footprint(row, predict.constants, mirror)
            found = sorted(predict.row_risers(row, facts, predict.constants, mirror))
            built = sorted((r.net, r.x0, r.x1) for r in draw.build_row(index, row, mirror).all_risers())
            print(f"{name} row {index}: {len(built)} risers")
            assert found == built


def test_matched_cells_keep_whole_tracks():
    sized = sizing.size(sizing.read_plan("tests/cases/layouts/vga_cells.toml"))["cells"]
    for name in ("vga_pair", "vga_tail"):
        _, drawn = draw.draw_cell(name, sized[name])
        ends = {(track["box_um"][0], track["box_um"][2]) for track in drawn["tracks"]}
        rows = {(track["row"], track["y_um"][0]) for track in drawn["tracks"]}
        print(f"{name}: {len(drawn['tracks'])} tracks on {len(rows)} rows, ends {sorted(ends)}")
        assert len(ends) == 1 and len(rows) == len(drawn["tracks"])


def test_joints_reach_both_segments():
    print("nand2: a, b and out are joined left of the rows, and each segment starts at its joint's via1")
    layout, drawn = draw.draw_cell("nand2", nand2_cell())
    segments = segments_of(drawn)
    via = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS["via"])))
    for net in ("a", "b", "out"):
        lefts = []
        for band in (0, 1):
            box = segments[(band, net)]
            lefts.append((via & kdb.Region(box)).bbox().left)
            print(f"{net} band {band}: segment {box}, leftmost via1 at {lefts[-1]}")
            assert lefts[-1] - rules.nm(rules.M2_ENCLOSE_VIA_END) == box.left
        assert lefts[0] == lefts[1]


# Listed misses

@pytest.mark.xfail(strict=True, reason="listed miss: rows are filled by left ends alone, so a wide segment can take a "
                                       "row of its own while a narrow one sits beside another wide one, and the band "
                                       "grows by a wide row where a narrow one would do")
def test_wide_segments_pair_up():
    widths = {"w1": WIDE, "n": NARROW, "w2": WIDE}
    rows = rows_of(["w1", "n", "w2"], {"w1": [0], "n": [2000], "w2": [2000]}, widths)
    assert sum(height for height, _ in rows) == WIDE + NARROW


@pytest.mark.xfail(strict=True, reason="listed miss: outside matched cells every net that both rows use is joined "
                                       "left of the rows, so its segments run to the left edge even where all its "
                                       "risers stand at the right, and they cannot share a row with one another")
def test_joint_on_the_near_side():
    _, drawn = draw.draw_cell("nand2", nand2_cell())
    segments = segments_of(drawn)
    outer = min(box.left for box in segments.values())
    print(f"b from {segments[(0, 'b')].left} and {segments[(1, 'b')].left}, the leftmost segment from {outer}")
    assert segments[(0, "b")].left > outer + rules.nm(2.0)
