"""Sizer tests on the VGA cells and bad layout files."""

from pathlib import Path

import pytest

from doorstep import cli, diffusion, folding, predict, sizing, spice

LAYOUT = "tests/cases/layouts/vga_cells.toml"

# Region lengths of one contact column by hand (um)
LICON_SIZE = 0.17             # licon.1
LICON_SPACE_GATE = 0.055      # licon.11
DIFF_ENCLOSE_LICON = 0.04     # licon.5a
INNER = 2 * LICON_SPACE_GATE + LICON_SIZE
END = LICON_SPACE_GATE + LICON_SIZE + DIFF_ENCLOSE_LICON


@pytest.fixture(scope="module")
def sized():
    print("sizing the VGA pair and tail case")
    return sizing.size(sizing.read_plan(LAYOUT))


def test_pair_is_four_equal_islands(sized):
    group = sized["groups"]["vga_pair.pair"]
    print("pair: units of 50 um, one edge each, so M = 2 and W_d = 25 um")
    assert (group["unit_width"], group["fragments"], group["folds"], group["finger_width"]) == (50.0, 2, 1, 25.0)
    stacks = sized["cells"]["vga_pair"]["rows"][0]["stacks"]
    assert [stack["fingers"][0]["device"] for stack in stacks] == ["M1", "M2", "M2", "M1"]
    for stack in stacks:
        nets = [stack["fingers"][0]["left"]] + [finger["right"] for finger in stack["fingers"]]
        source, drain = stack["fingers"][0]["source"], stack["fingers"][0]["drain"]
        assert nets == [source, drain, source]


def test_tail_rows(sized):
    sink, cascode = sized["groups"]["vga_tail.sink"], sized["groups"]["vga_tail.cascode"]
    print("sink: W_g = gcd(144, 144, 12) = 12 um over the ABCBA units, odd degrees, so M = 2 and W_d = 6 um")
    assert (sink["unit_width"], sink["fragments"], sink["finger_width"]) == (12.0, 2, 6.0)
    assert sink["devices"]["M5"]["fingers"] == 48
    assert sink["devices"]["M9"]["fingers"] == 2
    print("cascode: W_g = gcd(144, 144, 12) = 12 um, one edge per island, so M = 2 and W_d = 6 um")
    assert (cascode["unit_width"], cascode["fragments"], cascode["finger_width"]) == (12.0, 2, 6.0)
    assert cascode["islands"] == 5
    stacks = sized["cells"]["vga_tail"]["rows"][1]["stacks"]
    assert [len(stack["fingers"]) for stack in stacks] == [24, 24, 2, 24, 24]
    assert [stack["fingers"][0]["device"] for stack in stacks] == ["M7", "M8", "M10", "M8", "M7"]


def test_wide_device_split_under_model_limit():
    print("48 fingers of 6 um = 288 um: three instances of 16 fingers, 96 um each")
    assert sizing.instances(48, 6.0) == (3, 16)
    assert sizing.instances(4, 25.0) == (1, 4)
    assert sizing.instances(5, 30.0) == (5, 1)


def test_hand_calculated_diffusion():
    print("two 2 um fingers, K_i = 0.29 um, K_e = 0.5 um, no dummies: s | d | s")
    fingers = [("M1", "s", "d", "s"), ("M1", "d", "s", "s")]
    found = diffusion.device_diffusion(fingers, 2.0, False, 0.29, 0.5)["M1"]
    assert found["as"] == pytest.approx(2 * 2.0 * 0.5)
    assert found["ps"] == pytest.approx(2 * (2 * 2.0 + 2 * 0.5))
    assert found["ad"] == pytest.approx(0.58)
    assert found["pd"] == pytest.approx(4.58)
    print("with dummies each end region goes to its dummy, and the dummy takes half of the next one")
    found = diffusion.device_diffusion(fingers, 2.0, True, 0.29, 0.5)["M1"]
    assert found["as"] == pytest.approx(0.58)
    assert found["ps"] == pytest.approx(4.58)
    print("each dummy: its end region whole and half an inner one, all on its drain")
    dummies = diffusion.dummy_diffusion(fingers, 2.0, True, 0.29, 0.5)
    assert [(side, net) for side, net, _ in dummies] == [("left", "s"), ("right", "s")]
    for _, _, figures in dummies:
        assert figures == pytest.approx({"ad": 2.0 * 0.5 + 0.29, "as": 0.0, "pd": 2 * 2.0 + 2 * 0.5 + 2.29, "ps": 0.0})
    assert diffusion.dummy_diffusion(fingers, 2.0, False, 0.29, 0.5) == []


def test_single_finger_dummies_take_each_side():
    print("one finger s | d: the left dummy sits on s and the right one on d")
    dummies = diffusion.dummy_diffusion([("M1", "s", "d", "s")], 2.0, True, 0.29, 0.5)
    assert [(side, net) for side, net, _ in dummies] == [("left", "s"), ("right", "d")]
    assert dummies[0][2]["ad"] == pytest.approx(dummies[1][2]["ad"]) == pytest.approx(1.29)


def test_sized_netlist(sized, tmp_path):
    path = tmp_path / "cells.spice"
    spice.write(sized, path)
    text = path.read_text()
    print(text)
    assert ".subckt vga_pair inp inn outp outn s1 s2 vss" in text
    assert "XM1 outn inp s1 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=100 nf=4 ad=14 as=14" in text
    assert text.count("sky130_fd_pr__nfet_01v8_lvt L=1 W=96 nf=16") == 6
    assert "m=3" not in text


@pytest.fixture(scope="module")
def sized_netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    print(f"running doorstep size on {LAYOUT}")
    assert cli.main(["size", LAYOUT, "--out", str(out)]) == 0
    return out / "cells.spice"


def hand_totals(width, inner_regions, end_regions):
    """Area and perimeter of a node with the given inner (K_i) and end (K_e) regions, every edge counted."""
    area = width * (inner_regions * INNER + end_regions * END)
    perimeter = inner_regions * (2 * width + 2 * INNER) + end_regions * (2 * width + 2 * END)
    return area, perimeter


def check_totals(found, expected):
    for net, (area, perimeter) in expected.items():
        print(f"{net}: {found.get(net, {}).get('area', 0):g} um2 and {found.get(net, {}).get('perimeter', 0):g} um, "
              f"{area:g} um2 and {perimeter:g} um by hand")
    for net, (area, perimeter) in expected.items():
        assert found[net] == pytest.approx({"area": area, "perimeter": perimeter}), net
    assert set(found) == set(expected)


def test_pair_node_totals_by_hand(sized_netlist):
    print(f"K_i = {INNER:g} um, K_e = {END:g} um, W_d = 25 um, islands dummy | M | M | dummy over s-d-s")
    print("each device has two islands: on its source two inner and two end regions each, on its drain one inner")
    source = hand_totals(25.0, 2 * 2, 2 * 2)
    drain = hand_totals(25.0, 2 * 1, 0)
    found = spice.node_totals(sized_netlist)["vga_pair"]
    check_totals(found, {"s1": source, "s2": source, "outn": drain, "outp": drain})


def test_tail_node_totals_by_hand(sized_netlist):
    print("sink row: one closed trail of 98 fingers of 6 um from vss, a dummy at each end")
    print("vss: 98 / 2 + 1 = 50 inner regions and 2 end regions; t1, t2: 48 / 2 = 24 inner; t0: 1 inner")
    print("cascode row: islands M7 | M8 | M10 | M8 | M7, each dummy | source-drain-...-source | dummy")
    print("24 fingers: 13 inner source regions, 12 inner drain regions, 2 end regions on the source")
    print("2 fingers (M10): 2 inner source regions on t0, 1 inner drain region on ibias, 2 end regions on t0")
    side = hand_totals(6.0, 24 + 2 * 13, 2 * 2)
    cascode = hand_totals(6.0, 2 * 12, 0)
    found = spice.node_totals(sized_netlist)["vga_tail"]
    check_totals(found, {"vss": hand_totals(6.0, 50, 2), "t1": side, "t2": side, "t0": hand_totals(6.0, 1 + 2, 2),
                         "s1": cascode, "s2": cascode, "ibias": hand_totals(6.0, 1, 0)})


def test_dummy_gates_written(sized_netlist):
    text = sized_netlist.read_text()
    print("the left dummy of the pair's first island: shorted to s1, body vss, L and W of the fingers, nf=1")
    area = 25.0 * END + 25.0 * INNER / 2
    perimeter = 2 * 25.0 + 2 * END + 25.0 + INNER
    assert (f"Xdummy_pair_0_left s1 s1 s1 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=25 nf=1 "
            f"ad={area:.6g} as=0 pd={perimeter:.6g} ps=0 m=1") in text
    print("eight dummies in the pair, two in the sink row and ten in the cascode row")
    pair, tail = text.split(".subckt vga_tail")
    assert pair.count("\nXdummy_pair_") == 8
    assert tail.count("\nXdummy_sink_") == 2
    assert tail.count("\nXdummy_cascode_") == 10
    assert "Xdummy_sink_0_right vss vss vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=6 nf=1" in tail


def test_stacks_without_dummies_unchanged(tmp_path):
    plan = sizing.read_plan(LAYOUT)
    plan.cells["vga_pair"].groups["pair"].dummies = False
    path = tmp_path / "cells.spice"
    spice.write(sizing.size(plan), path)
    text, tail = path.read_text().split(".subckt vga_tail")
    print("pair without dummies: no dummy lines, and each island's two end regions on s1 go to M1 whole")
    assert "dummy" not in text
    assert tail.count("\nXdummy_") == 12
    source = hand_totals(25.0, 0, 2 * 2)
    assert (f"XM1 outn inp s1 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=100 nf=4 ad=14 as={source[0]:.6g} "
            f"pd=101.12 ps={source[1]:.6g} m=1") in text


def test_dummy_name_taken_fails(tmp_path):
    print("a device named DUMMY_PAIR_0_LEFT takes the name of the dummy Xdummy_pair_0_left, whatever the case")
    sized = sizing.size(sizing.read_plan("tests/cases/layouts/dummy_name.toml"))
    with pytest.raises(ValueError, match="cell dummy_name: the dummy gate Xdummy_pair_0_left and the device "
                                         "DUMMY_PAIR_0_LEFT"):
        spice.write(sized, tmp_path / "dummy_name.spice")
    assert not (tmp_path / "dummy_name.spice").exists()


def result_with_islands(islands):
    """A pair sizing result whose islands are given as device strings such as 'A', 'BB'."""
    devices = {"A": "M1", "B": "M2"}
    nets = {"M1": ("s1", "outn"), "M2": ("s2", "outp")}

    class Device:
        def __init__(self, name):
            self.name, self.total_width = "X" + name, 100.0
            self.pins = {"s": nets[name][0], "d": nets[name][1]}

        def where(self):
            return "vga_cells.spice:1"

    stacks = []
    for island in islands:
        fingers = []
        for letter in island:
            source, drain = nets[devices[letter]]
            fingers += [folding.Finger(devices[letter], source, drain), folding.Finger(devices[letter], drain, source)]
        stacks.append(fingers)
    return {"devices": [Device("M1"), Device("M2")], "stacks": stacks, "open": False, "unit_width": 50.0}


def test_matching_refuses_merged_centre_island():
    print("A | BB | A: the centroids agree but M2 has one island and M1 two, so the pair is unmatched")
    group = sizing.Group("pair", "vga_pair", ["M1", "M2"], pattern="ABBA")
    with pytest.raises(sizing.LayoutError, match="drawn differently"):
        sizing.check_matching(group, result_with_islands(["A", "BB", "A"]))
    sizing.check_matching(group, result_with_islands(["A", "B", "B", "A"]))


def test_matching_refuses_broken_centroid():
    group = sizing.Group("pair", "vga_pair", ["M1", "M2"], pattern="ABBA")
    with pytest.raises(sizing.LayoutError, match="common centroid"):
        sizing.check_matching(group, result_with_islands(["A", "A", "B", "B"]))


def bad_layout(tmp_path, text):
    path = tmp_path / "layout.toml"
    path.write_text(text)
    return path


HEADER = f'''kit = "sky130"
[[cell]]
name = "vga_pair"
netlist = "{Path("tests/cases/netlists/vga_cells.spice").resolve()}"
rows = [["pair"]]
'''


@pytest.mark.parametrize("text, words", [
    (HEADER.replace("sky130", "nokit"), "unknown kit 'nokit'"),
    (HEADER + '[[group]]\nname = "pair"\ncell = "vga_pair"\ndevices = ["M1", "M3"]\n', "names the device M3"),
    (HEADER + '[[group]]\nname = "pair"\ncell = "vga_pair"\ndevices = ["M1", "M2"]\nfolds = 3\n', "not admissible"),
    (HEADER + '[[group]]\nname = "pair"\ncell = "vga_pair"\ndevices = ["M1"]\n', "XM2 .* is in no row"),
    (HEADER + '[[group]]\nname = "pair"\ncell = "vga_pair"\ndevices = ["M1", "M2"]\ncolour = 1\n', "unknown key 'colour'"),
    (HEADER + '[[group]]\nname = "pair"\ncell = "vga_pair"\ndevices = ["M1", "M2"]\npattern = "AAB"\n', "not common-centroid"),
    (HEADER + "[[group]\n", "layout.toml"),
    (HEADER + '[[group]]\nname = "input pair"\ncell = "vga_pair"\ndevices = ["M1", "M2"]\n', "plain identifier"),
    (HEADER + '[[group]]\nname = "pair.1"\ncell = "vga_pair"\ndevices = ["M1", "M2"]\n', "plain identifier"),
])
def test_bad_layout_fails(tmp_path, text, words):
    print(f"a bad layout.toml must fail with '{words}'")
    with pytest.raises(ValueError, match=words):
        sizing.size(sizing.read_plan(bad_layout(tmp_path, text)))


def test_instances_at_model_limit():
    print("100 um in one finger fits one instance; two fingers of 50.005 um need two")
    assert sizing.instances(1, 100.0) == (1, 1)
    assert sizing.instances(2, 50.005) == (2, 1)


def test_matching_in_both_orders():
    print("the merged centre island is refused whichever device the group names first")
    for devices in (["M1", "M2"], ["M2", "M1"]):
        group = sizing.Group("pair", "vga_pair", devices, pattern="ABBA")
        result = result_with_islands(["A", "BB", "A"])
        if devices[0] == "M2":
            result["devices"].reverse()
        with pytest.raises(sizing.LayoutError, match="drawn differently"):
            sizing.check_matching(group, result)


def test_matching_refuses_unequal_chirality():
    print("M1 in islands of three fingers (two source-left) against M2 balanced, centroids equal")
    group = sizing.Group("pair", "vga_pair", ["M1", "M2"], pattern="ABBA")
    result = result_with_islands(["A", "B", "B", "A"])
    for index in (0, 3):
        result["stacks"][index] = result["stacks"][index] + [folding.Finger("M1", "s1", "outn")]
    with pytest.raises(sizing.LayoutError, match="chirality"):
        sizing.check_matching(group, result)



def test_group_lines_per_cell():
    print("trails.toml has three groups named pair, in cs_pair, degenerated and cs_pair_folded")
    text = open("tests/cases/layouts/trails.toml").read().splitlines()
    plan = sizing.read_plan("tests/cases/layouts/trails.toml")
    lines = {name: plan.cells[name].groups["pair"].line for name in ("cs_pair", "degenerated", "cs_pair_folded")}
    print(f"  {lines}")
    assert len(set(lines.values())) == 3
    for name, line in lines.items():
        assert text[line - 1].strip() == "[[group]]"
        assert f'cell = "{name}"' in text[line + 1]


def test_free_stack_regions_by_hand():
    print("stack_free: two end columns, so K_e = 0.055 + 0.17 + 0.19 + 0.17 + 0.04 = 0.625 um (licon.11, licon.1, "
          "ct.2, licon.5a) against K_i = 0.28 um")
    columns = LICON_SPACE_GATE + LICON_SIZE + 0.19 + LICON_SIZE + DIFF_ENCLOSE_LICON
    assert columns == pytest.approx(0.625)
    sized = sizing.size(sizing.read_plan("tests/cases/layouts/test_stacks.toml"))
    devices = {d["name"]: d for d in sized["cells"]["stack_free"]["prediction"]["devices"]}
    print("trail d1-M1-s-M2-d2-M2-s-M1-d1 on 1 um fingers, no dummies")
    print("external region on d1: A = 1 x 0.625 = 0.625 um2, P = 2 x 1 + 2 x 0.625 = 3.25 um, M1's own")
    print("internal region on s: A = 1 x 0.28 = 0.28 um2, P = 2 x 1 + 2 x 0.28 = 2.56 um, half to M1, half to M2")
    external = {"area": 1 * columns, "perimeter": 2 * 1 + 2 * columns}
    internal = {"area": 1 * INNER, "perimeter": 2 * 1 + 2 * INNER}
    m1, m2 = devices["M1"], devices["M2"]
    assert (m1["ad"], m1["pd"]) == pytest.approx((2 * external["area"], 2 * external["perimeter"]))
    assert (m1["as"], m1["ps"]) == pytest.approx((internal["area"], internal["perimeter"]))
    assert (m2["ad"], m2["pd"]) == pytest.approx((internal["area"], internal["perimeter"]))
    assert (m2["as"], m2["ps"]) == pytest.approx((internal["area"], internal["perimeter"]))
    assert (m1["ad"], m1["pd"]) == pytest.approx((1.25, 6.5))


@pytest.mark.parametrize("name, key, words", [
    ("scenario_dummies", "scenario", "scenario 3 is for stacks without dummies, while dummies is true"),
    ("bias_without_node", "bias", "bias is given, but no node"),
    ("negative_bias", "bias", "the bias -0.1 V forward-biases the junction"),
    ("zero_folds", "folds", "folds must be a whole number, at least 1"),
    ("fractional_folds", "folds", "folds must be a whole number, at least 1"),
    ("true_end_columns", "end_columns", "end_columns must be 1 or 2"),
    ("true_folds", "folds", "folds must be a whole number, at least 1"),
    ("true_scenario", "scenario", "scenario must be 1, 2, 3 or 4"),
])
def test_group_key_refused_with_its_line(name, key, words):
    path = f"tests/cases/layouts/{name}.toml"
    lines = open(path).read().splitlines()
    line = next(number for number, text in enumerate(lines, 1) if text.startswith(f"{key} ="))
    print(f"{path}: the group's key {key} at line {line} must be refused with '{words}'")
    with pytest.raises(ValueError) as caught:
        sizing.size(sizing.read_plan(path))
    message = str(caught.value)
    print(f"  {message}")
    assert f"{path}:{line}" in message
    assert words in message


def test_test_stacks_have_long_end_regions():
    print("every stack of the test stacks has K_e at least 1.5 K_i, so exchanging them shows in every prediction")
    sized = sizing.size(sizing.read_plan("tests/cases/layouts/test_stacks.toml"))
    for name, cell in sized["cells"].items():
        for row in cell["rows"]:
            for stack in row["stacks"]:
                inner, end = predict.constants(row["device"], stack["fingers"][0]["length"], stack["end_columns"])
                print(f"  {name} {stack['name']}: K_i = {inner:g} um, K_e = {end:g} um")
                assert end >= 1.5 * inner
