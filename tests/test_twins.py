"""Mirrored nets"""

from doorstep import twins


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
