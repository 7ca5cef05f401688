"""Wire check"""

import copy
import json

import klayout.db as kdb
import pytest

from doorstep import check_wires, draw, predict, segments, sizing, wires
from doorstep.layers import LAYERS
from test_fold_choice import design_plan


def carrying(current, met1, met2, mcon, via, joint=None):
    facts = {"current_ma": current, "corner": "ff", "carrying": True,
             "widths_um": {"met1": met1, "met2": met2}, "cuts": {"mcon": mcon, "via": via}}
    if joint is not None:
        facts["joint_widths_um"], facts["joint_cuts"] = {"met1": joint[0]}, {"via": joint[1]}
    return facts


IDLE = {"current_ma": 0.0, "corner": "tt", "carrying": False, "widths_um": {}, "cuts": {}}

# Figures of a tail whose vss trunk is wider than a port track and whose t1 and t2 need two via1 cuts at each
# joint crossing, but one in each riser
FIGURES = {"vss": carrying(0.98, 0.26, 0.355, 1, 1, (0.01, 1)), "t1": carrying(0.48, 0.01, 0.175, 1, 1, (0.175, 2)),
           "t2": carrying(0.40, 0.01, 0.145, 1, 1, (0.145, 2)), "s1": carrying(0.48, 0.175, 0.175, 1, 1),
           "s2": carrying(0.48, 0.175, 0.175, 1, 1), "vcas": IDLE}


@pytest.fixture(scope="module")
def tail():
    print("sizing the VGA cells for the tail")
    cell = sizing.size(design_plan())["cells"]["vga_tail"]
    cell["currents"] = {"bench": "tests", "corners": ["ff"], "nets": copy.deepcopy(FIGURES), "unchecked": {}}
    return cell


def drawn(tail, folder, cell=None, change=None):
    """Draw the tail into folder, let change edit its shapes, and return the sizing path and GDS folder."""
    cell = cell or tail
    layout, facts = draw.draw_cell("vga_tail", cell)
    if change is not None:
        change(layout, layout.cell("vga_tail"))
    gds = folder / "gds"
    gds.mkdir(exist_ok=True)
    layout.write(str(gds / "vga_tail.gds"))
    (gds / "vga_tail.drawn.json").write_text(json.dumps(facts))
    path = folder / "sizing.json"
    path.write_text(json.dumps({"cells": {"vga_tail": cell}}))
    return str(path), str(gds)


def shapes_of(layout, top, layer):
    return [shape for shape in top.shapes(layout.layer(*LAYERS[layer])).each()]


def test_tail_meets_its_figures(tail, tmp_path):
    lines, errors = check_wires.run(*[[item] for item in drawn(tail, tmp_path)])
    print("\n".join(lines))
    assert errors == 0
    assert lines[-1] == "wire_errors = 0"
    t1 = next(line for line in lines if line.startswith("wires: vga_tail t1 0.48 mA (ff)"))
    assert "via joints 2 arrays, fewest 2 cuts against 2" in t1
    assert "met1 joints 1 segments, narrowest 0.58 um against 0.175 um" in t1
    assert "wires: li1 and licon: no kit limit, not checked" in lines


def test_trunk_width_from_the_current(tail, tmp_path):
    layout, facts = draw.draw_cell("vga_tail", tail)
    widths = {round(t["y_um"][1] - t["y_um"][0], 3) for t in facts["tracks"] if t["net"] == "vss"}
    assert widths == {0.355}


def test_riser_5_nm_under_its_width_fails(tail, tmp_path):
    def narrow(layout, top):
        l2n, regions = check_wires.connect(layout, top)
        risers = [s for s in shapes_of(layout, top, "met1") if s.box.width() == 260 and s.box.height() > 2000
                  and l2n.probe_net(regions["met1"], s.box.center()).expanded_name() == "vss"]
        box = risers[0].box
        print(f"narrowing the vss riser at {box}")
        risers[0].box = kdb.Box(box.left, box.bottom, box.right - 5, box.top)
    sizing_path, gds = drawn(tail, tmp_path, change=narrow)
    lines, errors = check_wires.run([sizing_path], [gds])
    print("\n".join(lines))
    assert errors == 1


def test_track_under_its_figure_fails(tail, tmp_path):
    cell = copy.deepcopy(tail)
    sizing_path, gds = drawn(cell, tmp_path)
    data = json.loads(open(sizing_path).read())
    data["cells"]["vga_tail"]["currents"]["nets"]["vss"]["widths_um"]["met2"] = 0.36
    open(sizing_path, "w").write(json.dumps(data))
    lines, errors = check_wires.run([sizing_path], [gds])
    vss = next(line for line in lines if " vss " in line)
    print(vss)
    assert "narrowest 0.355 um against 0.36 um" in vss
    assert errors == sum(1 for t in json.loads(open(f"{gds}/vga_tail.drawn.json").read())["tracks"]
                         if t["net"] == "vss")


def test_tail_tracks_of_t1_and_t2_at_their_rule_width(tail):
    """One via1 cut in each riser leaves t1 and t2 at the rule width of a track, and the joints take two columns."""
    facts = draw.draw_cell("vga_tail", tail)[1]
    for net in ("t1", "t2"):
        widths = {round(t["y_um"][1] - t["y_um"][0], 3) for t in facts["tracks"] if t["net"] == net}
        joints = [round(j["box_um"][2] - j["box_um"][0], 3) for j in facts["joints"] if j["net"] == net]
        print(f"{net}: tracks {widths} um, joints {joints} um")
        assert widths == {draw.least_track_width() / 1000}
        assert joints == [0.58]


def test_wide_joint_keeps_the_wide_metal_space(tail):
    """A joint past 3 um of met1 keeps 0.28 um from the riser and joint beside it (m1.3ab), as predicted."""
    cell = copy.deepcopy(tail)
    for net in ("t1", "t2"):
        cell["currents"]["nets"][net]["joint_widths_um"]["met1"] = 3.2
    facts = draw.draw_cell("vga_tail", cell)[1]
    joints = sorted(facts["joints"], key=lambda joint: joint["box_um"][0])
    gaps = [round(b["box_um"][0] - a["box_um"][2], 3) for a, b in zip(joints, joints[1:])
            if b["box_um"][0] < facts["width_um"] / 2]
    wide = next(j for j in joints if j["net"] == "t1")
    print(f"left joints {[(j['net'], j['box_um'][0], j['box_um'][2]) for j in joints]}, gaps {gaps} um")
    assert round(wide["box_um"][2] - wide["box_um"][0], 3) == 3.2
    assert gaps == [0.14, 0.14, 0.28]
    predicted = predict.footprint(cell)
    assert (predicted["width_um"], predicted["height_um"]) == (facts["width_um"], facts["height_um"])


def joint_cuts(facts, net):
    """The via1 boxes in nm over the first joint of a net, from its drawn.json facts."""
    joint = next(j for j in facts["joints"] if j["net"] == net)
    return kdb.Box(*[round(v * 1000) for v in joint["box_um"]])


def test_joint_one_cut_short_fails(tail, tmp_path):
    def drop(layout, top):
        facts = draw.draw_cell("vga_tail", tail)[1]
        joint = joint_cuts(facts, "t1")
        cuts = [s for s in shapes_of(layout, top, "via") if joint.contains(s.box.center())]
        print(f"dropping one of the {len(cuts)} via1 cuts of the t1 joint at {joint}")
        top.shapes(layout.layer(*LAYERS["via"])).erase(cuts[0])
    sizing_path, gds = drawn(tail, tmp_path, change=drop)
    lines, errors = check_wires.run([sizing_path], [gds])
    t1 = next(line for line in lines if " t1 " in line)
    print(t1)
    assert "via joints 2 arrays, fewest 1 cuts against 2" in t1
    assert errors == 1


def test_riser_judged_against_the_riser_figure(tail, tmp_path):
    """The risers of t1 hold one via1 cut each, which passes against its riser figure and fails against two."""
    sizing_path, gds = drawn(tail, tmp_path)
    lines, errors = check_wires.run([sizing_path], [gds])
    t1 = next(line for line in lines if " t1 " in line)
    print(t1)
    assert errors == 0 and ", via 54 arrays, fewest 1 cuts against 1" in t1
    data = json.loads(open(sizing_path).read())
    data["cells"]["vga_tail"]["currents"]["nets"]["t1"]["cuts"]["via"] = 2
    open(sizing_path, "w").write(json.dumps(data))
    lines, errors = check_wires.run([sizing_path], [gds])
    t1 = next(line for line in lines if " t1 " in line)
    print(t1)
    assert ", via 54 arrays, fewest 1 cuts against 2" in t1 and "via joints 2 arrays, fewest 2 cuts against 2" in t1
    assert errors == 54


@pytest.mark.parametrize("order", ["t1 larger", "t2 larger"])
def test_mirrored_nets_take_the_larger_figure(tail, order):
    cell = copy.deepcopy(tail)
    nets = cell["currents"]["nets"]
    if order == "t2 larger":
        nets["t1"], nets["t2"] = nets["t2"], nets["t1"]
    nets["t1"]["cuts"]["via"], nets["t2"]["cuts"]["via"] = (3, 1) if order == "t1 larger" else (1, 3)
    needs = draw.wire_needs("vga_tail", cell, draw.read_mirrored("vga_tail", cell))
    assert needs["t1"] == needs["t2"]
    assert needs["t1"].via == 3
    assert needs["t1"].met2 == 175


def test_riser_too_narrow_for_its_current_is_refused(tail):
    cell = copy.deepcopy(tail)
    cell["currents"]["nets"]["vss"]["widths_um"]["met1"] = 0.5
    with pytest.raises(ValueError, match="net vss needs met1 of 0.5 um"):
        draw.draw_cell("vga_tail", cell)


@pytest.mark.xfail(strict=True, raises=ValueError,
                   reason="listed miss: a met1 riser is never widened past its contact column (0.26 um, 0.728 mA), "
                          "so chain_unfolded at 1 mA a side, whose s regions each take two 50 um fingers, is "
                          "refused; its bench runs 0.5 mA a side, about the VGA pair's current")
def test_chain_unfolded_at_one_milliamp_a_side_is_drawn():
    cell = sizing.size(sizing.read_plan("tests/cases/layouts/trails.toml"))["cells"]["chain_unfolded"]

    # Take 1 mA through each side and the figures of the segments that carry it
    totals = {"s": 2.0, "d1": 1.0, "d2": 1.0, "d3": 1.0, "d4": 1.0}
    loads = segments.layer_currents(cell, totals, {"M1": 1.0, "M2": 1.0, "M3": 1.0, "M4": 1.0})
    limits = wires.read_lef()
    nets = {net: wires.net_entry(current, "ss", limits, loads[net]) for net, current in totals.items()}
    for net, facts in nets.items():
        print(f"chain_unfolded {net} {facts['current_ma']} mA: riser {facts['segment_ma']['met1']} mA, "
              f"met1 {facts['widths_um']['met1']} um")
    cell["currents"] = {"bench": "tests", "corners": ["ss"], "nets": nets, "unchecked": {}}
    draw.draw_cell("chain_unfolded", cell)


def test_missing_gds_fails(tail, tmp_path):
    sizing_path, gds = drawn(tail, tmp_path)
    (tmp_path / "gds" / "vga_tail.gds").unlink()
    with pytest.raises(check_wires.WireError, match="vga_tail"):
        check_wires.run([sizing_path], [gds])


@pytest.mark.parametrize("fault", ["no joints", "one joint lost", "joint moved"])
def test_missing_joint_boxes_fail(tail, tmp_path, fault):
    sizing_path, gds = drawn(tail, tmp_path)
    path = tmp_path / "gds" / "vga_tail.drawn.json"
    facts = json.loads(path.read_text())
    if fault == "no joints":
        del facts["joints"]
    elif fault == "one joint lost":
        facts["joints"] = [j for j in facts["joints"] if j["net"] != "t2"]
    else:
        facts["joints"][0]["box_um"][0] -= 0.005
    print(f"drawn.json with {fault}")
    path.write_text(json.dumps(facts))
    with pytest.raises(check_wires.WireError, match="records no joint of|is no met1 box") as caught:
        check_wires.run([sizing_path], [gds])
    print(f"  {caught.value}")


def test_joined_net_without_joint_figures_fails(tail, tmp_path):
    cell = copy.deepcopy(tail)
    sizing_path, gds = drawn(cell, tmp_path)
    data = json.loads(open(sizing_path).read())
    for net in ("t1", "t2"):
        for key in ("joint_widths_um", "joint_cuts"):
            del data["cells"]["vga_tail"]["currents"]["nets"][net][key]
    open(sizing_path, "w").write(json.dumps(data))
    with pytest.raises(check_wires.WireError, match="t1 is used by both rows but has no joint figures"):
        check_wires.run([sizing_path], [gds])

    # The mirrored pair t1 and t2 takes the larger joint figures of the two, so both must lack them to be refused
    with pytest.raises(ValueError, match="net t[12] is joined between the rows, but its currents give no joint"):
        draw.draw_cell("vga_tail", data["cells"]["vga_tail"])


def test_missing_drawn_facts_fail(tail, tmp_path):
    sizing_path, gds = drawn(tail, tmp_path)
    (tmp_path / "gds" / "vga_tail.drawn.json").unlink()
    with pytest.raises(check_wires.WireError, match="cannot name"):
        check_wires.run([sizing_path], [gds])


def test_cell_without_currents_fails(tail, tmp_path):
    cell = copy.deepcopy(tail)
    del cell["currents"]
    sizing_path, gds = drawn(tail, tmp_path)
    open(sizing_path, "w").write(json.dumps({"cells": {"vga_tail": cell}}))
    with pytest.raises(check_wires.WireError, match="has no currents"):
        check_wires.run([sizing_path], [gds])


@pytest.mark.parametrize("garble", ["no carrying", "width text", "no via"])
def test_garbled_figures_fail(tail, tmp_path, garble):
    sizing_path, gds = drawn(tail, tmp_path)
    data = json.loads(open(sizing_path).read())
    vss = data["cells"]["vga_tail"]["currents"]["nets"]["vss"]
    if garble == "no carrying":
        del vss["carrying"]
    elif garble == "width text":
        vss["widths_um"]["met2"] = "wide"
    else:
        del vss["cuts"]["via"]
    open(sizing_path, "w").write(json.dumps(data))
    with pytest.raises(check_wires.WireError, match="vss"):
        check_wires.run([sizing_path], [gds])


def test_garbled_sizing_file_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text("{cells")
    with pytest.raises(check_wires.WireError):
        check_wires.run([str(path)], [str(tmp_path)])


def test_cell_without_carrying_nets_passes_with_a_line(tail, tmp_path):
    cell = copy.deepcopy(tail)
    cell["currents"]["nets"] = {net: IDLE for net in FIGURES}
    sizing_path, gds = drawn(cell, tmp_path)
    lines, errors = check_wires.run([sizing_path], [gds])
    assert errors == 0
    assert "wires: vga_tail: no current-carrying net" in lines


def test_track_cut_short_fails(tail, tmp_path):
    """A port track cut back from its drawn span is no longer the drawing that drawn.json records."""
    def shorten(layout, top):
        facts = draw.draw_cell("vga_tail", tail)[1]
        track = next(t for t in facts["tracks"] if t["net"] == "vss")
        left, low, right, high = [round(v * 1000) for v in track["box_um"]]
        for shape in shapes_of(layout, top, "met2"):
            if shape.box == kdb.Box(left, low, right, high):
                print(f"cutting the vss track at {shape.box} to 1.8 um")
                shape.box = kdb.Box(left, low, left + 1800, high)
    sizing_path, gds = drawn(tail, tmp_path, change=shorten)
    with pytest.raises(check_wires.WireError, match="is no met2 box of the GDS"):
        check_wires.run([sizing_path], [gds])


def test_neck_between_two_wide_boxes_fails():
    """Two 0.355 um met2 boxes that meet at a jog over 0.15 um leave a neck narrower than either."""
    figure = check_wires.Figure("vss", 0.98, "ss", {"met1": 10, "met2": 355}, {"mcon": 1, "via": 1})
    shapes = {"met2": [kdb.Box(0, 0, 5000, 355), kdb.Box(4850, 205, 9850, 560)],
              "met1": [kdb.Box(0, 0, 260, 2000)], "li": [kdb.Box(0, 0, 260, 2000)]}
    cuts = {"via": [kdb.Box(55, 100, 205, 250)], "mcon": [kdb.Box(45, 1000, 215, 1170)]}
    measures = check_wires.measure_net(figure, shapes, cuts)
    met2 = next(m for m in measures if m.layer == "met2")
    print(met2.text(), met2.errors)
    assert met2.drawn == 355 and met2.errors >= 1


@pytest.mark.parametrize("missing", ["met2", "via"])
def test_carrying_net_without_a_layer_fails(missing):
    figure = check_wires.Figure("t1", 0.48, "ss", {"met1": 175, "met2": 175}, {"mcon": 1, "via": 2})
    shapes = {"met1": [kdb.Box(0, 0, 260, 2000)], "met2": [kdb.Box(0, 1500, 3000, 2080)],
              "li": [kdb.Box(0, 0, 260, 1000)]}
    cuts = {"via": [kdb.Box(55, 1555, 205, 1705), kdb.Box(55, 1875, 205, 2025)],
            "mcon": [kdb.Box(45, 100, 215, 270)]}
    if missing == "met2":
        del shapes["met2"]
    else:
        del cuts["via"]
    measures = check_wires.measure_net(figure, shapes, cuts)
    lost = next(m for m in measures if m.layer == missing)
    print(lost.text())
    assert lost.count == 0 and lost.errors == 1
    assert lost.text().startswith(f"no {missing} drawn")


@pytest.mark.ngspice
def test_sink_with_a_busy_body_is_drawn_and_checked(tmp_path):
    """A diode-connected nfet at 0.725 mA puts 0.3625 mA into each vss region, so its contacts need two mcon cuts,
    while its tap ring carries only the bulk current and its gate strap only the gate current (one cut each)."""
    from doorstep import cli
    out = tmp_path / "sink"
    assert cli.main(["size", "tests/cases/wires/sink/layout.toml", "--out", str(out)]) == 0
    assert cli.main(["draw", str(out / "sizing.json"), "--out", str(out / "gds")]) == 0
    lines, errors = check_wires.run([str(out / "sizing.json")], [str(out / "gds")])
    print("\n".join(lines))
    assert errors == 0
    vss = next(line for line in lines if " vss " in line)
    assert "mcon at taps 2 arrays, fewest 1 cuts against 1" in vss
    d = next(line for line in lines if " d " in line)
    assert "mcon at gates 1 arrays, fewest 1 cuts against 1" in d


@pytest.mark.ngspice
def test_crossing_at_0_9_milliamp_is_drawn_and_checked(tmp_path):
    """t of a cascoded sink crosses between its rows at 0.9 mA, past the 0.728 mA of a riser's width, while each
    of its regions carries two of eight fingers. Its joint takes 0.325 um of met1 and four via1 cuts at each
    crossing, which a 0.325 um track holds in one row, so the joint is widened to four columns (1.22 um)."""
    from doorstep import cli
    out = tmp_path / "crossing"
    assert cli.main(["size", "tests/cases/wires/crossing/layout.toml", "--out", str(out)]) == 0
    sized = json.loads((out / "sizing.json").read_text())["cells"]["crossing"]
    t = sized["currents"]["nets"]["t"]
    print(f"t: {t}")
    assert 0.88 < t["current_ma"] < 0.92 and t["segment_ma"]["joint"] == t["current_ma"]
    assert t["joint_widths_um"] == {"met1": 0.325} and t["joint_cuts"] == {"via": 4}
    assert t["cuts"]["via"] == 1 and t["widths_um"]["met1"] < 0.26
    assert cli.main(["draw", str(out / "sizing.json"), "--out", str(out / "gds")]) == 0
    lines, errors = check_wires.run([str(out / "sizing.json")], [str(out / "gds")])
    print("\n".join(lines))
    assert errors == 0
    line = next(line for line in lines if " t " in line)
    assert "met1 joints 1 segments, narrowest 1.22 um against 0.325 um" in line
    assert "via joints 2 arrays, fewest 4 cuts against 4" in line

    # Predict the footprint with the joint as drawn
    facts = json.loads((out / "gds" / "crossing.drawn.json").read_text())
    predicted = predict.footprint(sized)
    print(f"predicted {predicted}, drawn {facts['width_um']} x {facts['height_um']} um")
    assert (predicted["width_um"], predicted["height_um"]) == (facts["width_um"], facts["height_um"])
