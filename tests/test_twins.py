"""Mirrored nets"""

import json

import pytest

from doorstep import cli, twins

CASES = "tests/cases/twins"


def device(drain, gate, source, width=2.0, length=0.35):
    return {"total_width": width, "length": length, "pins": {"d": drain, "g": gate, "s": source, "b": "vss"}}


def group(devices, pattern="ABBA"):
    return {"cell": "cell", "pattern": pattern, "devices": devices}


def test_vga_pair_has_three_pairs():
    print("M1 outn/inp/s1 and M2 outp/inn/s2 swap every pin")
    mirror = twins.mirrored_nets([group({"M1": device("OUTN", "inp", "s1", 100.0),
                                         "M2": device("outp", "INN", "s2", 100.0)})])
    assert mirror == {"outn": "outp", "outp": "outn", "inp": "inn", "inn": "inp", "s1": "s2", "s2": "s1"}
    assert twins.pairs(mirror) == [("inn", "inp"), ("outn", "outp"), ("s1", "s2")]


def test_diode_connected_mirror_has_no_pair():
    print("d1 is the drain of M1 and the gate of both, so d1 and d2 have no image")
    mirror = twins.mirrored_nets([group({"M1": device("d1", "d1", "vss"), "M2": device("d2", "d1", "vss")})])
    assert mirror == {}


def test_three_matched_devices_have_no_pair():
    print("d1, d2 and d3 are each swapped with two drains, and M1/M3 keep inp, which M1/M2 swap")
    mirror = twins.mirrored_nets([group({"M1": device("d1", "inp", "s"), "M2": device("d2", "inn", "s"),
                                         "M3": device("d3", "inp", "s")}, "ABC")])
    assert mirror == {}


def test_net_kept_by_one_pair_and_swapped_by_another_has_no_image():
    print("M1/M2 share s and M3/M4 swap s onto t, so s and t have no image, while the drains stay paired")
    mirror = twins.mirrored_nets([group({"M1": device("d1", "inp", "s"), "M2": device("d2", "inn", "s")}),
                                  group({"M3": device("s", "b", "vss"), "M4": device("t", "b", "vss")})])
    assert mirror == {"d1": "d2", "d2": "d1", "inp": "inn", "inn": "inp"}


def test_unequal_width_has_no_pair():
    print("M1 is 2 um wide and M2 4 um, so they are not matched")
    mirror = twins.mirrored_nets([group({"M1": device("d1", "inp", "s"), "M2": device("d2", "inn", "s", 4.0)})])
    assert mirror == {}


def test_unequal_length_has_no_pair():
    print("M1 is 0.35 um long and M2 0.5 um, so they are not matched")
    mirror = twins.mirrored_nets([group({"M1": device("d1", "inp", "s"),
                                         "M2": device("d2", "inn", "s", length=0.5)})])
    assert mirror == {}


def test_group_without_pattern_has_no_pair():
    print("a group without a pattern has no common centroid")
    devices = {"M1": device("d1", "inp", "s"), "M2": device("d2", "inn", "s")}
    assert twins.mirrored_nets([group(devices, "")]) == {}
    assert twins.mirrored_nets([group(devices, None)]) == {}
    assert twins.mirrored_nets([{"cell": "cell", "devices": devices}]) == {}


def test_two_groups_mirroring_a_net_apart_drop_it():
    print("one group mirrors x onto y and the other onto z, so x, y and z have no image")
    mirror = twins.mirrored_nets([group({"M1": device("x", "inp", "s"), "M2": device("y", "inn", "s")}),
                                  group({"M3": device("x", "b", "vss"), "M4": device("z", "b", "vss")})])
    assert mirror == {"inp": "inn", "inn": "inp"}


def test_mirror_with_an_equal_diode_pairs_its_outputs():
    print("M3 is the diode dc and as large as the outputs, so dc has no image and da/db stay paired")
    mirror = twins.mirrored_nets([group({"M1": device("da", "dc", "vss"), "M2": device("db", "dc", "vss"),
                                         "M3": device("dc", "dc", "vss")}, "ABC")])
    assert mirror == {"da": "db", "db": "da"}


def test_three_equal_sinks_have_no_pair():
    print("d1, d2 and d3 are each swapped with the other two, so none has one mirror image")
    mirror = twins.mirrored_nets([group({"M1": device("d1", "b", "vss"), "M2": device("d2", "b", "vss"),
                                         "M3": device("d3", "b", "vss")}, "ABC")])
    assert mirror == {}


def test_diode_sized_alone_has_no_image():
    print("M3 is a diode on da in no pattern group, so da is no twin of out although the pair swaps them")
    mirror = twins.mirrored_nets([group({"M1": device("da", "inp", "tail"), "M2": device("out", "inn", "tail")}),
                                  group({"M3": device("da", "da", "vdd")}, "")])
    assert mirror == {"inp": "inn", "inn": "inp"}


def test_supply_has_no_image():
    print("M2's drain is on vdd, which no body uses, so out has no twin")
    mirror = twins.mirrored_nets([group({"M1": device("out", "inp", "tail"), "M2": device("vdd", "inn", "tail")})])
    assert mirror == {"inp": "inn", "inn": "inp"}


def test_body_net_has_no_image():
    print("M2's drain is on the body net sub, so out has no twin")
    drain_on_body = dict(device("sub", "inn", "tail"), pins={"d": "sub", "g": "inn", "s": "tail", "b": "sub"})
    mirror = twins.mirrored_nets([group({"M1": dict(drain_on_body, pins={"d": "out", "g": "inp", "s": "tail",
                                                                         "b": "sub"}),
                                         "M2": drain_on_body})])
    assert mirror == {"inp": "inn", "inn": "inp"}


def test_net_tied_to_a_supply_has_no_image():
    print("M9, a pfet with its gate on vss, ties hi to vdd, so hi is no twin of out")
    tie = {"total_width": 1.0, "length": 0.5, "pins": {"d": "hi", "g": "vss", "s": "vdd", "b": "vdd"}}
    mirror = twins.mirrored_nets([group({"M1": device("out", "inp", "tail"), "M2": device("hi", "inn", "tail")}),
                                  group({"M9": tie}, "")])
    assert mirror == {"inp": "inn", "inn": "inp"}
    print("with its gate on its own body vdd the pfet is off, and hi stays the twin of out")
    off = dict(tie, pins=dict(tie["pins"], g="vdd"))
    mirror = twins.mirrored_nets([group({"M1": device("out", "inp", "tail"), "M2": device("hi", "inn", "tail")}),
                                  group({"M9": off}, "")])
    assert mirror["out"] == "hi"


UNNAMED_SUPPLY = ("listed miss: a supply is known by a body on it, a rail's customary name (vdd, vss, vcc, gnd and "
                  "the like) or a tie to one of those, so a rail named vpos that only drains use is still a twin")


@pytest.mark.xfail(strict=True, reason=UNNAMED_SUPPLY)
def test_supply_of_another_name_has_no_image():
    print("M2's drain is on vpos, a supply that no body uses and whose name is no rail's")
    mirror = twins.mirrored_nets([group({"M1": device("out", "inp", "tail"), "M2": device("vpos", "inn", "tail")})])
    print(f"  mirror {mirror}")
    assert "out" not in mirror


# Sized cases of tests/cases/twins

def size_case(name, tmp_path, capsys):
    """(sizing.json, the lines that doorstep size printed) of one case."""
    assert cli.main(["size", f"{CASES}/{name}.toml", "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    return json.loads((tmp_path / "sizing.json").read_text()), printed


def test_pair_output_has_no_twin_in_the_mirror_group(tmp_path, capsys):
    print("the mirror group keeps da on its gates and swaps it on its drains, so da is no twin of out")
    sized, printed = size_case("ota_groups", tmp_path, capsys)
    assert sized["groups"]["ota.pair"]["node_capacitance"]["twins"] == []
    assert "worse side with" not in printed
    assert sized["cells"]["ota"]["mirrored"] == [["inn", "inp"]]


def test_pair_output_has_no_twin_in_a_diode_sized_alone(tmp_path, capsys):
    print("M3 is sized alone and diode-connected on da, so da is no twin of out")
    sized, printed = size_case("ota_alone", tmp_path, capsys)
    assert sized["groups"]["ota.pair"]["node_capacitance"]["twins"] == []
    assert "worse side with" not in printed
    assert sized["cells"]["ota"]["mirrored"] == [["inn", "inp"]]


def test_named_diode_twin_weighs_again(tmp_path, capsys):
    print("twins = [\"da\"] in layout.toml weighs da alike again")
    sized, printed = size_case("ota_named", tmp_path, capsys)
    node = sized["groups"]["ota.pair"]["node_capacitance"]
    assert node["twins"] == ["da"]
    assert "worse side with da" in printed
    assert node["worse_side_ff"] >= node["capacitance_ff"]


def test_pair_with_a_drain_on_vdd_has_no_twin(tmp_path, capsys):
    print("M2's drain is on vdd, so out has no twin and vdd is no mirrored net")
    sized, printed = size_case("vddpair", tmp_path, capsys)
    assert sized["groups"]["vddpair.pair"]["node_capacitance"]["twins"] == []
    assert "worse side with" not in printed
    assert sized["cells"]["vddpair"]["mirrored"] == [["inn", "inp"]]
    groups = [found for found in sized["groups"].values() if found["cell"] == "vddpair"]
    assert twins.mirrored_nets(groups) == {"inp": "inn", "inn": "inp"}
