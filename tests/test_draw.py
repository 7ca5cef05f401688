"""Layout drawing tests"""

import klayout.db as kdb
import pytest

from doorstep import rules
from doorstep.draw import draw_cell, write_gds
from doorstep.layers import LAYERS
from doorstep.mos import region_lengths

NMOS = "nfet_01v8_lvt"
PMOS = "pfet_01v8_lvt"


# Test cells

def chain(device, gate, nets, width, length):
    """Return the fingers of one device over a sequence of region nets."""
    return [{"device": device, "gate": gate, "left": a, "right": b, "width": width, "length": length}
            for a, b in zip(nets, nets[1:])]


def stack(name, group, fingers, dummies=True, end_columns=1):
    return {"name": name, "group": group, "dummies": dummies, "end_columns": end_columns,
            "fingers": fingers}


def pair_cell():
    """Return the input pair: four stacks A B B A, each s-G-d-G-s."""
    units = {"A": ("M1", "inp", "s1", "outn"), "B": ("M2", "inn", "s2", "outp")}
    stacks = []
    for i, unit in enumerate("ABBA"):
        device, gate, source, drain = units[unit]
        stacks.append(stack(f"pair.{i}", "pair",
                            chain(device, gate, [source, drain, source], 25.0, 0.35)))
    return {"ports": ["inp", "inn", "outp", "outn", "s1", "s2", "vss"],
            "rows": [{"device": NMOS, "body": "vss", "stacks": stacks}]}


def tail_cell():
    """Return the cascoded tail sinks: one mirror stack under four cascode stacks."""
    drains = {"A": ("M5", "t1"), "B": ("M6", "t2"), "C": ("M9", "ibias")}
    blocks = "ABBA" * 6 + "C" + "ABBA" * 6
    fingers = []
    for unit in blocks:
        device, drain = drains[unit]
        fingers += chain(device, "ibias", ["vss", drain, "vss"], 6.0, 1.0)
    mirror = stack("sink.0", "sink", fingers)
    cascodes = {"A": ("M7", "t1", "s1"), "B": ("M8", "t2", "s2")}
    upper = []
    for i, unit in enumerate("ABBA"):
        device, source, drain = cascodes[unit]
        nets = [source, drain] * 12 + [source]
        upper.append(stack(f"cascode.{i}", "cascode", chain(device, "vcas", nets, 6.0, 0.5)))
    return {"ports": ["s1", "s2", "vcas", "ibias", "vss"],
            "rows": [{"device": NMOS, "body": "vss", "stacks": [mirror]},
                     {"device": NMOS, "body": "vss", "stacks": upper}]}


def pmos_cell():
    """Return one PMOS stack of two 2 um fingers in its n-well."""
    fingers = chain("M1", "g", ["s", "d", "s"], 2.0, 0.35)
    return {"ports": ["d", "g", "s", "vdd"],
            "rows": [{"device": PMOS, "body": "vdd", "stacks": [stack("p.0", "p", fingers)]}]}


def ends_cell():
    """Return one NMOS stack with two contact columns at its ends and no dummies."""
    fingers = chain("M1", "g", ["s", "d", "s", "d", "s"], 2.0, 0.35)
    return {"ports": ["d", "g", "s", "vss"],
            "rows": [{"device": NMOS, "body": "vss",
                      "stacks": [stack("n.0", "n", fingers, dummies=False, end_columns=2)]}]}


CELLS = {"pair": pair_cell, "tail": tail_cell, "pstack": pmos_cell, "nends": ends_cell}


# Helpers

def region_of(layout, layer):
    top = layout.top_cell()
    return kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def um_box(values):
    return kdb.Box(*(rules.nm(v) for v in values))


def stacks_of(drawn):
    return [s for row in drawn["rows"] for s in row["stacks"]]


def pieces_along(region):
    """Return the boxes of a region sorted left to right."""
    return sorted((p.bbox() for p in region.each()), key=lambda b: b.left)


@pytest.fixture(scope="module", params=sorted(CELLS))
def drawn_cell(request):
    name = request.param
    layout, drawn = draw_cell(name, CELLS[name]())
    print(f"drew {name}: {drawn['area_um2']} um2")
    return name, layout, drawn


# Drawing checks

def test_top_cell_and_layers(drawn_cell, tmp_path):
    name, layout, drawn = drawn_cell
    path = write_gds(layout, tmp_path / f"{name}.gds")
    written = kdb.Layout()
    written.read(str(path))
    assert [cell.name for cell in written.top_cells()] == [name]
    present = set()
    for index in written.layer_indexes():
        info = written.get_info(index)
        if not written.top_cell().shapes(index).is_empty():
            present.add((info.layer, info.datatype))
    needed = ["diff", "tap", "poly", "licon", "npc", "li", "mcon", "met1", "via", "met2",
              "met2_label", "lvtn", "nsdm", "psdm", "boundary"]
    if any(row["device"] == PMOS for row in drawn["rows"]):
        needed.append("nwell")
    missing = [layer for layer in needed if LAYERS[layer] not in present]
    print(f"{name}: layers {sorted(present)}")
    assert not missing


def test_ports_labelled_on_met2(drawn_cell):
    name, layout, drawn = drawn_cell
    top = layout.top_cell()
    met2 = region_of(layout, "met2")
    labels = {}
    for shape in top.shapes(layout.layer(*LAYERS["met2_label"])).each():
        point = shape.text.trans.disp
        labels[shape.text.string] = met2.interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).count()
    print(f"{name}: labels {sorted(labels)}")
    assert sorted(labels) == sorted(CELLS[name]()["ports"])
    assert all(count == 1 for count in labels.values())


def test_everything_on_grid(drawn_cell):
    name, layout, drawn = drawn_cell
    grid = rules.nm(rules.GRID)
    top = layout.top_cell()
    off = 0
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                points = [shape.text.trans.disp]
            else:
                points = list(shape.polygon.each_point_hull())
            off += sum(1 for p in points if p.x % grid or p.y % grid)
    print(f"{name}: {off} vertices off the {grid} nm grid")
    assert off == 0


def test_region_lengths_as_reported(drawn_cell):
    name, layout, drawn = drawn_cell
    diff = region_of(layout, "diff")
    poly = region_of(layout, "poly")
    for entry in stacks_of(drawn):
        window = kdb.Region(um_box(entry["diffusion_bbox"]))
        measured = [b.width() / 1000 for b in pieces_along((diff & window) - poly)]
        reported = [r["length_um"] for r in entry["regions"]]
        print(f"{name} {entry['name']}: {len(measured)} regions, first {measured[:3]}")
        assert measured == pytest.approx(reported, abs=1e-9)


def test_dummy_pitch_equals_gate_pitch(drawn_cell):
    name, layout, drawn = drawn_cell
    diff = region_of(layout, "diff")
    poly = region_of(layout, "poly")
    for entry in stacks_of(drawn):
        window = kdb.Region(um_box(entry["diffusion_bbox"]))
        gates = [b.left for b in pieces_along(diff & window & poly)]
        pitches = {(b - a) / 1000 for a, b in zip(gates, gates[1:])}
        expected = entry["fingers"] + (2 if entry["dummies"] else 0)
        print(f"{name} {entry['name']}: {len(gates)} gates at pitches {sorted(pitches)}")
        assert len(gates) == expected
        assert pitches == {entry["gate_pitch_um"]}
        if entry["dummies"]:
            assert entry["dummy_pitch_um"] == entry["gate_pitch_um"]


def test_dummies_short_to_their_diffusion():
    layout, drawn = draw_cell("pair", pair_cell())
    diff = region_of(layout, "diff")
    poly = region_of(layout, "poly")
    licon = region_of(layout, "licon")
    li = region_of(layout, "li")
    for entry in stacks_of(drawn):
        window = kdb.Region(um_box(entry["diffusion_bbox"]))
        gates = pieces_along(diff & window & poly)
        outer = [r for r in entry["regions"] if r["kind"] == "dummy_outer"]
        assert [r["net"] for r in outer] == [entry["regions"][1]["net"], entry["regions"][-2]["net"]]
        for gate in (gates[0], gates[-1]):
            dummy_poly = poly.interacting(kdb.Region(gate))
            gate_contacts = licon.inside(dummy_poly)
            strap = li.interacting(gate_contacts)
            diff_contacts = licon.interacting(diff) & window
            shorted = not (strap.interacting(diff_contacts)).is_empty()
            print(f"pair {entry['name']}: dummy at x = {gate.left / 1000} um shorted to "
                  f"{outer[0]['net']}: {shorted}")
            assert gate_contacts.count() == 1
            assert shorted


def test_region_lengths_follow_the_rules():
    # Hand calculation: inner = 2 x licon.11 + licon.1, an end column adds licon.5a on
    # its outer side, and a second column sits one licon.1 + ct.2 further out.
    inner = 2 * 0.055 + 0.17
    end_one = 0.055 + 0.17 + 0.04
    end_two = end_one + 0.17 + 0.19
    for length in (0.35, 0.5, 1.0):
        for end_columns, end in ((1, end_one), (2, end_two)):
            fingers = chain("M1", "g", ["s", "d", "s"], 2.0, length)
            cell = {"ports": [], "rows": [{"device": NMOS, "body": "vss", "stacks": [
                stack("n.0", "n", fingers, dummies=False, end_columns=end_columns)]}]}
            _, drawn = draw_cell("ends", cell)
            entry = stacks_of(drawn)[0]
            lengths = [r["length_um"] for r in entry["regions"]]
            print(f"L = {length}, {end_columns} end columns: {lengths}, "
                  f"pitch {entry['gate_pitch_um']}")
            assert lengths == pytest.approx([end, inner, end])
            assert entry["gate_pitch_um"] == pytest.approx(length + inner)
            assert region_lengths(NMOS, length, end_columns) == pytest.approx(
                {"inner": inner, "end": end, "gate_pitch": length + inner})
    assert end_two / inner > 1.5


# Refusals

def refused(cell, pattern):
    with pytest.raises(ValueError, match=pattern) as caught:
        draw_cell("bad", cell)
    print(f"refused: {caught.value}")


def one_stack(fingers, device=NMOS):
    return {"ports": [], "rows": [{"device": device, "body": "vss",
                                   "stacks": [stack("bad.0", "bad", fingers)]}]}


def test_refuses_short_gate():
    refused(one_stack(chain("M1", "g", ["s", "d"], 2.0, 0.345)), r"M1 has L = 0\.345 um")


def test_refuses_narrow_finger():
    refused(one_stack(chain("M1", "g", ["s", "d"], 0.415, 0.35)), r"M1 has a finger 0\.415 um wide")


def test_refuses_finger_off_grid():
    refused(one_stack(chain("M1", "g", ["s", "d"], 1.002, 0.35)), r"M1 .* off the 5 nm grid")


def test_refuses_unchained_fingers():
    fingers = chain("M1", "g", ["s", "d"], 2.0, 0.35) + chain("M2", "g", ["x", "s"], 2.0, 0.35)
    refused(one_stack(fingers), r"M1 ends on net d .*\(M2\) starts on net x")


def test_refuses_two_gate_nets():
    fingers = chain("M1", "a", ["s", "d"], 2.0, 0.35) + chain("M2", "b", ["d", "s"], 2.0, 0.35)
    refused(one_stack(fingers), r"gate nets a and b \(M1 on a, M2 on b\)")


def test_refuses_unknown_device():
    refused(one_stack(chain("M1", "g", ["s", "d"], 2.0, 0.35), device="nokit_fet"),
            r"unknown device 'nokit_fet'")


def test_refuses_three_end_columns():
    cell = one_stack(chain("M1", "g", ["s", "d"], 2.0, 0.35))
    cell["rows"][0]["stacks"][0]["end_columns"] = 3
    refused(cell, r"end_columns is 3")


def test_refuses_unknown_port():
    cell = one_stack(chain("M1", "g", ["s", "d"], 2.0, 0.35))
    cell["ports"] = ["q"]
    refused(cell, r"port q is on no net")
