"""A new user's own OTA: patterns, layout.toml paths and keys, and the words of the refusals."""

import re
from pathlib import Path

import pytest

from doorstep import folding, rules, sizing

CASES = Path("tests/cases/ota")
README = Path("README.md")


def refusal(path):
    with pytest.raises(ValueError) as caught:
        sizing.size(sizing.read_plan(path))
    message = str(caught.value)
    print(f"  {message.splitlines()[0]}")
    return message


def line_of(path, start):
    return next(number for number, text in enumerate(Path(path).read_text().splitlines(), 1)
                if text.startswith(start))


def letters_of(sized, cell, group):
    """The drawn stacks of a group as letters, A for its first device."""
    names = list(sized["groups"][f"{cell}.{group}"]["devices"])
    return [
        "".join(chr(ord("A") + names.index(finger["device"])) for finger in stack["fingers"])
        for row in sized["cells"][cell]["rows"] for stack in row["stacks"] if stack["group"] == group]


# Patterns

@pytest.mark.parametrize("case, words", [
    ("pattern_ab", "the pattern AB is not common-centroid, because its centroids differ (M1 0, M2 1 units"),
    ("pattern_aabb", "the pattern AABB is not common-centroid, because its centroids differ (M1 0.5, M2 2.5 units"),
    ("pattern_abab", "the pattern ABAB is not common-centroid, because its centroids differ (M1 1, M2 2 units"),
    ("pattern_abc", "the pattern ABC holds C, which names no device; the letters of a group of 2 are A for M1, B for M2"),
    ("pattern_aa", "the pattern AA leaves out M2 (B)"),
])
def test_pattern_refused_at_its_line(case, words):
    path = CASES / f"{case}.toml"
    print(f"{path}: must be refused with '{words}'")
    message = refusal(path)
    assert message.startswith(f"{path}:{line_of(path, 'pattern =')}: group pair: ")
    assert words in message


def test_common_centroid_pattern_drawn_as_written():
    print("x is the diode's drain and no twin of out, so the pair takes N_F = 1 and ABBA is drawn as written")
    plan = sizing.read_plan(CASES / "pattern_abba.toml")
    sized = sizing.size(plan)
    assert sized["groups"]["ota5t.pair"]["folds"] == 1
    assert letters_of(sized, "ota5t", "pair") == ["ABBA"]
    assert not [note for note in sized["notes"] if "the pattern" in note]
    print("held at N_F = 2, two fingers a unit, AABBBBAA is the pattern written out, with no note")
    plan.cells["ota5t"].groups["pair"].folds = 2
    sized = sizing.size(plan)
    assert letters_of(sized, "ota5t", "pair") == ["AABBBBAA"]
    assert not [note for note in sized["notes"] if "the pattern" in note]


def test_other_order_is_noted_with_its_reason():
    print("ABBAABBA ends the shared-source stack on x at both ends, so the balanced AABBBBAA is drawn and noted")
    sized = sizing.size(sizing.read_plan(CASES / "pattern_abbaabba.toml"))
    assert letters_of(sized, "ota5t", "pair") == ["AABBBBAA"]
    notes = [note for note in sized["notes"] if "the pattern" in note]
    print(f"  {notes}")
    assert len(notes) == 1
    assert "the pattern ABBAABBA is drawn as AABBBBAA (a letter for each finger)" in notes[0]
    assert "the drains x of M1 and out of M2 border 3 and 2 diffusion regions" in notes[0]


def parallel_pair():
    """M1 of four units and M2 of two, both from y to x, so every order of their fingers is a trail."""
    return [folding.Edge("M1", "y", "x", 1, unit) for unit in range(4)] + \
        [folding.Edge("M2", "y", "x", 1, unit) for unit in range(2)]


def test_written_order_is_a_trail_where_it_can_be():
    written = ["M1", "M2", "M1", "M1", "M2", "M1"]
    print("ABAABA of a parallel pair is drawn as written; without it the pattern's pairs give AAB BAA")
    drawn = folding.symmetric_trail(parallel_pair(), 1, 1, "ABAABA", written=written)
    assert [finger.device for finger in drawn] == written
    assert folding.mirrored(drawn)
    plain = folding.symmetric_trail(parallel_pair(), 1, 1, "ABAABA")
    assert [finger.device for finger in plain] == ["M1", "M1", "M2", "M2", "M1", "M1"]


def test_ordered_trail_stops_where_two_fingers_share_no_net():
    pins = {"M1": ("s", "d1"), "M2": ("s", "d2")}
    print("d1 M1 s M2 d2 then M1 again: d2 is no net of M1, so the order breaks at its fourth finger")
    assert folding.ordered_trail(["M1", "M2", "M1"], pins, "d1") == (None, 2)
    fingers, place = folding.ordered_trail(["M1", "M2", "M2", "M1"], pins, "d1")
    assert place is None and [f.right for f in fingers] == ["s", "d2", "s", "d1"]


# Paths in layout.toml

def test_netlist_is_read_from_the_layout_folder(monkeypatch, tmp_path):
    layout = (CASES / "pattern_abba.toml").resolve()
    for folder in (tmp_path, layout.parent):
        monkeypatch.chdir(folder)
        print(f"sizing {layout} from {folder}")
        plan = sizing.read_plan(layout)
        assert Path(plan.cells["ota5t"].netlist).resolve() == layout.parent.parent / "netlists/ota5t.xschem.spice"
        sizing.size(plan)
    monkeypatch.chdir(layout.parent)
    print("and by its own name inside its folder")
    sizing.size(sizing.read_plan(layout.name))


def test_missing_netlist_names_the_key():
    path = CASES / "missing_netlist.toml"
    message = refusal(path)
    assert message.startswith(f"{path}:{line_of(path, 'netlist =')}: cell ota5t: netlist = \"build/ota5t.xschem.spice\"")
    assert f"no such file {CASES}/build/ota5t.xschem.spice" in message


# Keys of layout.toml

@pytest.mark.parametrize("case, key, words", [
    ("key_top", "kti", "the top-level keys are kit and design, and the tables are [[cell]], [[group]], [[block]] and "
                       "[currents]"),
    ("key_table", "[[cel]]", "the top-level keys are kit and design, and the tables are [[cell]], [[group]], [[block]] and "
                             "[currents]"),
    ("key_cell", "netlsit", "the keys of a [[cell]] are name, netlist, rows and instance"),
    ("key_group", "patern", "the keys of a [[group]] are name, cell, devices, pattern, node, bias, budget_ff, twins, "
                            "folds, dummies, scenario, end_columns, capacitance, aspect and area"),
])
def test_unknown_key_at_its_own_line(case, key, words):
    path = CASES / f"{case}.toml"
    line = line_of(path, key)
    print(f"{path}: the key {key} at line {line} must be refused with the valid keys")
    message = refusal(path)
    assert message.startswith(f"{path}:{line}: ")
    assert f"unknown key '{key.strip('[]')}'" in message and words in message


def readme_rows():
    """The first cell of every table row of the README."""
    return {match[1] for match in re.finditer(r"(?m)^\| `?([^|`]+?)`? \|", README.read_text())}


def test_readme_gives_every_key():
    rows = readme_rows()
    keys = (sizing.TOP_KEYS - {"cell", "group"}) | sizing.CELL_KEYS | sizing.GROUP_KEYS | sizing.CURRENTS_KEYS
    print(f"every key of layout.toml needs a table row in the README: {sorted(keys)}")
    assert not sorted(keys - rows)


# Words of the size line and the refusals

def test_readme_defines_the_size_line():
    rows = readme_rows()
    print("the size line prints W_g, M, N_F and W_d, and the README must define each")
    assert not sorted({"W_g", "M", "N_F", "W_d"} - rows)
    assert f"{rules.MIN_LENGTH:g} um" in README.read_text()


def test_global_net_names_its_own_port():
    message = refusal(CASES / "global_nets.toml")
    netlist = CASES / "ota5t_global.spice"
    lines = message.splitlines()
    vdd = [line for line in lines if " on VDD" in line]
    gnd = [line for line in lines if " on GND" in line]
    print("the devices on VDD are told to make VDD a port; those on GND to join a ground port")
    assert len(vdd) == 4 and len(gnd) == 2
    assert all("make VDD a port of the cell" in line and "vss" not in line for line in vdd)
    assert all(line.startswith(f"{netlist}:8: XM5 ") and "ground port" in line for line in gnd)


@pytest.mark.parametrize("case, start, words", [
    ("single_table", "[cell]", "cell must be written [[cell]], one table for each cell"),
    ("three_rows", "rows =", "cell ota5t: 3 rows given; a cell is drawn in one or two rows"),
    ("netlist_number", "netlist =", "cell ota5t: netlist must be a file name in quotes"),
])
def test_garbled_cell_refused_at_its_line(case, start, words):
    path = CASES / f"{case}.toml"
    print(f"{path}: must be refused at the line of {start} with '{words}'")
    message = refusal(path)
    assert message.startswith(f"{path}:{line_of(path, start)}: {words}")
