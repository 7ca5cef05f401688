"""Sizer tests on the VGA cells and bad layout files."""

import pytest

from doorstep import diffusion, folding, sizing, spice

LAYOUT = "tests/cases/layouts/vga_cells.toml"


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


def test_sized_netlist(sized, tmp_path):
    path = tmp_path / "cells.spice"
    spice.write(sized, path, lambda device, stack: (0.29, 0.29))
    text = path.read_text()
    print(text)
    assert ".subckt vga_pair inp inn outp outn s1 s2 vss" in text
    assert "XM1 outn inp s1 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=100 nf=4 ad=14.5 as=14.5" in text
    assert text.count("sky130_fd_pr__nfet_01v8_lvt L=1 W=96 nf=16") == 6
    assert "m=3" not in text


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
    return {"devices": [Device("M1"), Device("M2")], "stacks": stacks}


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


HEADER = '''kit = "sky130"
[[cell]]
name = "vga_pair"
netlist = "tests/cases/netlists/vga_cells.spice"
rows = [["pair"]]
'''


@pytest.mark.parametrize("text, words", [
    (HEADER.replace("sky130", "nokit"), "unknown kit 'nokit'"),
    (HEADER + '[[group]]\nname = "pair"\ncell = "vga_pair"\ndevices = ["M1", "M3"]\n', "names the device M3"),
    (HEADER + '[[group]]\nname = "pair"\ncell = "vga_pair"\ndevices = ["M1", "M2"]\nfolds = 3\n', "not admissible"),
    (HEADER + '[[group]]\nname = "pair"\ncell = "vga_pair"\ndevices = ["M1"]\n', "XM2 .* is in no row"),
    (HEADER + '[[group]]\nname = "pair"\ncell = "vga_pair"\ndevices = ["M1", "M2"]\ncolour = 1\n', "unknown key colour"),
    (HEADER + '[[group]]\nname = "pair"\ncell = "vga_pair"\ndevices = ["M1", "M2"]\npattern = "AAB"\n', "common centroid"),
    (HEADER + "[[group]\n", "layout.toml"),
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

