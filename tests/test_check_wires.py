"""Wire check"""

import copy
import json

import klayout.db as kdb
import pytest

from doorstep import check_wires, draw, sizing
from doorstep.layers import LAYERS
from test_fold_choice import design_plan


def carrying(current, met1, met2, mcon, via):
    return {"current_ma": current, "corner": "ff", "carrying": True,
            "widths_um": {"met1": met1, "met2": met2}, "cuts": {"mcon": mcon, "via": via}}


IDLE = {"current_ma": 0.0, "corner": "tt", "carrying": False, "widths_um": {}, "cuts": {}}

# Figures of a tail whose vss trunk is wider than a port track and whose t1 and t2 need two via1 cuts
FIGURES = {"vss": carrying(0.98, 0.26, 0.355, 1, 1), "t1": carrying(0.48, 0.175, 0.175, 1, 2),
           "t2": carrying(0.40, 0.145, 0.145, 1, 2), "s1": carrying(0.48, 0.175, 0.175, 1, 1),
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
    assert any(line.startswith("wires: vga_tail t1 0.48 mA (ff)") and "fewest 2 cuts against 2" in line
               for line in lines)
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


def test_cut_array_one_cut_short_fails(tail, tmp_path):
    def drop(layout, top):
        facts = draw.draw_cell("vga_tail", tail)[1]
        track = next(t for t in facts["tracks"] if t["net"] == "t1")
        low, high = round(track["y_um"][0] * 1000), round(track["y_um"][1] * 1000)
        cuts = [s for s in shapes_of(layout, top, "via") if low <= s.box.bottom and s.box.top <= high]
        top.shapes(layout.layer(*LAYERS["via"])).erase(cuts[0])
    sizing_path, gds = drawn(tail, tmp_path, change=drop)
    lines, errors = check_wires.run([sizing_path], [gds])
    t1 = next(line for line in lines if " t1 " in line)
    print(t1)
    assert "fewest 1 cuts against 2" in t1
    assert errors == 1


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


def test_missing_gds_fails(tail, tmp_path):
    sizing_path, gds = drawn(tail, tmp_path)
    (tmp_path / "gds" / "vga_tail.gds").unlink()
    with pytest.raises(check_wires.WireError, match="vga_tail"):
        check_wires.run([sizing_path], [gds])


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
