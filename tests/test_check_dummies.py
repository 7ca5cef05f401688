"""Dummy check"""

import json
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from doorstep import cli, draw, rules
from doorstep.layers import LAYERS
from doorstep.rules import nm

CASES = Path("tests/cases/dummies")
ARRAYS = CASES / "arrays.json"
STACKS = CASES / "stacks.json"

WIDTH = nm(1.41)
PITCH = WIDTH + nm(rules.RES_STRIP_SPACE)
HEAD = nm(rules.RES_HEAD_LENGTH)
SLOT = nm(rules.RES_SLOT_WIDTH)
GRID = nm(rules.GRID)
ARRAY_GAP = 20000


# Resistor arrays drawn in the convention of the array primitive

def strips(lengths, dummies=(True, True), shift=(0, 0), joined=()):
    """[(left edge, body length, heads joined)] of one array, shift moving each end dummy outwards in nm."""
    placed = []
    if dummies[0]:
        placed.append((-PITCH - shift[0], lengths[0], True))
    placed += [(k * PITCH, length, k in joined) for k, length in enumerate(lengths)]
    if dummies[1]:
        placed.append((len(lengths) * PITCH + shift[1], lengths[-1], True))
    return placed


def draw_head(shapes, x, y0, y1):
    """Add licon slots, li and mcon to one head."""
    side = nm(rules.RES_SLOT_SIDE)
    for sx in range(x + side, x + WIDTH - side - SLOT + 1, SLOT + nm(rules.RES_SLOT_SPACE)):
        shapes["licon"].append(kdb.Box(sx, y0 + nm(rules.RES_SLOT_END), sx + SLOT, y1 - nm(rules.RES_SLOT_END)))
    shapes["li"].append(kdb.Box(x, y0, x + WIDTH, y1))
    mcon = nm(rules.MCON_SIZE)
    step = mcon + nm(rules.MCON_SPACE)
    for mx in range(x + 200, x + WIDTH - 200 - mcon + 1, step):
        for my in range(y0 + 200, y1 - 200 - mcon + 1, step):
            shapes["mcon"].append(kdb.Box(mx, my, mx + mcon, my + mcon))


def draw_array(shapes, placed, offset):
    """Add one array with its tops aligned at y = 0 and its own URPM rectangle."""
    enclose = nm(rules.URPM_ENCLOSE_RES)
    longest = 0
    for left, length, joined in placed:
        x, body = left + offset, nm(length)
        longest = max(longest, body)
        shapes["poly"].append(kdb.Box(x, -body - HEAD, x + WIDTH, HEAD))
        shapes["poly_res"].append(kdb.Box(x, -body, x + WIDTH, 0))
        draw_head(shapes, x, 0, HEAD)
        draw_head(shapes, x, -body - HEAD, -body)

        # Join the heads of a dummy with one met1 bar, and give an active strip a met1 pad on each
        if joined:
            shapes["met1"].append(kdb.Box(x, -body - HEAD, x + WIDTH, HEAD))
        else:
            shapes["met1"].append(kdb.Box(x, 0, x + WIDTH, HEAD))
            shapes["met1"].append(kdb.Box(x, -body - HEAD, x + WIDTH, -body))
    lefts = [left + offset for left, _, _ in placed]
    shapes["urpm"].append(kdb.Box(min(lefts) - enclose, -longest - enclose, max(lefts) + WIDTH + enclose, enclose))


def write_cell(folder, cell, arrays, change=None):
    """Write CELL.gds with the arrays side by side, after an optional change to the shape lists."""
    shapes = {layer: [] for layer in ("poly", "poly_res", "urpm", "licon", "li", "mcon", "met1")}
    offset = 0
    for placed in arrays:
        draw_array(shapes, placed, offset)
        offset = max(left for left, _, _ in placed) + offset + WIDTH + ARRAY_GAP
    if change:
        change(shapes)
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, boxes in shapes.items():
        index = layout.layer(*LAYERS[layer])
        for box in boxes:
            top.shapes(index).insert(box)
    path = Path(folder) / f"{cell}.gds"
    layout.write(str(path))
    return path


def lengths(cell, array=0):
    """The sized strip lengths of one array of arrays.json."""
    sized = json.loads(ARRAYS.read_text())
    return [strip["length"] for strip in sized["cells"][cell]["arrays"][array]["strips"]]


def check(capsys, sizing, *folders, netlist=None):
    """Run the check and return (exit code, printed lines, error text, dummy_errors or None)."""
    arguments = ["check", "dummies", "--sizing", str(sizing)]
    for folder in folders:
        arguments += ["--gds", str(folder)]
    if netlist:
        arguments += ["--netlist", str(netlist)]
    before = capsys.readouterr()
    code = cli.main(arguments)
    out, err = capsys.readouterr()
    print(before.out + out + err)
    lines = out.splitlines()
    figures = [int(line.split("=")[1]) for line in lines if line.startswith("dummy_errors = ")]
    assert len(figures) <= 1
    return code, lines, err, figures[0] if figures else None


def line_of(lines, name):
    found = [line for line in lines if line.startswith(f"dummies: {name}: ")]
    assert len(found) == 1, name
    return found[0]


# Resistor arrays

def test_full_array_passes(capsys, tmp_path):
    print("four active strips of two lengths at a 1.89 um pitch, one dummy at each end at the same pitch")
    write_cell(tmp_path, "degeneration", [strips(lengths("degeneration"))])
    code, lines, _, errors = check(capsys, f"{ARRAYS}:degeneration", tmp_path)
    assert code == 0 and errors == 0
    assert line_of(lines, "degeneration array 0 (R1A R2A R2B R1B)") == (
        "dummies: degeneration array 0 (R1A R2A R2B R1B): 4 active strips as sized, pitch 1.890 um, "
        "left dummy at 1.890 um, right dummy at 1.890 um, pass")


@pytest.mark.parametrize("ends, side", [((False, True), "left"), ((True, False), "right")])
def test_array_one_dummy_short_fails(capsys, tmp_path, ends, side):
    print(f"the {side} dummy strip is missing, which must fail")
    write_cell(tmp_path, "degeneration", [strips(lengths("degeneration"), dummies=ends)])
    code, lines, err, errors = check(capsys, f"{ARRAYS}:degeneration", tmp_path)
    assert code == 1 and errors == 1
    assert f"no {side} dummy" in lines[0] and "4 active strips as sized" in lines[0]
    assert "1 error, each an array end" in err


def test_array_without_dummies_fails(capsys, tmp_path):
    print("no dummy at either end counts two errors")
    write_cell(tmp_path, "degeneration", [strips(lengths("degeneration"), dummies=(False, False))])
    code, _, _, errors = check(capsys, f"{ARRAYS}:degeneration", tmp_path)
    assert code == 1 and errors == 2


@pytest.mark.parametrize("shift, side, pitch", [((GRID, 0), "left", "1.895"), ((0, GRID), "right", "1.895"),
                                                ((-GRID, 0), "left", "1.885"), ((0, -GRID), "right", "1.885")])
def test_dummy_one_grid_step_off_fails(capsys, tmp_path, shift, side, pitch):
    print(f"the {side} dummy strip at {pitch} um against the 1.890 um active pitch must fail")
    write_cell(tmp_path, "degeneration", [strips(lengths("degeneration"), shift=shift)])
    code, lines, _, errors = check(capsys, f"{ARRAYS}:degeneration", tmp_path)
    assert code == 1 and errors == 1
    assert f"{side} dummy at {pitch} um, off the 1.890 um pitch" in lines[0]


def test_dummy_just_on_the_pitch_passes(capsys, tmp_path):
    print("each dummy moved out by one grid step and back again lands exactly on the pitch")
    placed = strips(lengths("degeneration"), shift=(GRID, GRID))
    placed = [(placed[0][0] + GRID,) + placed[0][1:]] + placed[1:-1] + [(placed[-1][0] - GRID,) + placed[-1][1:]]
    write_cell(tmp_path, "degeneration", [placed])
    code, _, _, errors = check(capsys, f"{ARRAYS}:degeneration", tmp_path)
    assert code == 0 and errors == 0


@pytest.mark.parametrize("count", [3, 5])
def test_active_count_against_sizing_fails(capsys, tmp_path, count):
    print(f"{count} active strips drawn where sizing.json lists 4 must fail")
    write_cell(tmp_path, "degeneration", [strips([7.63] * count)])
    code, lines, _, errors = check(capsys, f"{ARRAYS}:degeneration", tmp_path)
    assert code == 1 and errors == 1
    assert f"{count} active strips against 4 sized" in lines[0]


@pytest.mark.parametrize("joined, findings, count", [(0, "no right dummy", 1), (4, "no left dummy", 1),
                                                     (2, "1 shorted strip between active ones", 3)])
def test_shorted_strip_in_the_wrong_place_fails(capsys, tmp_path, joined, findings, count):
    print(f"strip {joined} of the five drawn has its heads joined, so it reads as a dummy: {findings}")
    write_cell(tmp_path, "degeneration", [strips([7.63] * 5, dummies=(False, False), joined=(joined,))])
    code, lines, _, errors = check(capsys, f"{ARRAYS}:degeneration", tmp_path)
    assert code == 1 and errors == count
    assert findings in lines[0]


def test_dummy_with_heads_apart_fails(capsys, tmp_path):
    print("a left end strip whose heads are on two met1 pads is an active strip, so the array has 5 and no dummy")
    placed = strips(lengths("degeneration"))
    placed[0] = placed[0][:2] + (False,)
    write_cell(tmp_path, "degeneration", [placed])
    code, lines, _, errors = check(capsys, f"{ARRAYS}:degeneration", tmp_path)
    assert code == 1 and errors == 2
    assert "5 active strips against 4 sized" in lines[0] and "no left dummy" in lines[0]


def test_lone_strip_takes_the_rule_pitch(capsys, tmp_path):
    print("one active strip has no active pitch, so its dummies keep the rule pitch 1.41 + 0.48 um")
    write_cell(tmp_path, "single", [strips(lengths("single"))])
    code, lines, _, errors = check(capsys, f"{ARRAYS}:single", tmp_path)
    assert code == 0 and errors == 0
    assert "one active strip, so the rule pitch 1.890 um" in lines[0]
    print("one grid step wider on the right must fail")
    write_cell(tmp_path, "single", [strips(lengths("single"), shift=(0, GRID))])
    code, lines, _, errors = check(capsys, f"{ARRAYS}:single", tmp_path)
    assert code == 1 and errors == 1


@pytest.mark.parametrize("faulty", [0, 1])
def test_two_arrays_fail_on_their_own_lines(capsys, tmp_path, faulty):
    print(f"two arrays side by side, array {faulty} without its right dummy")
    arrays = [strips(lengths("two_arrays", a), dummies=(True, a != faulty)) for a in (0, 1)]
    write_cell(tmp_path, "two_arrays", arrays)
    code, lines, _, errors = check(capsys, f"{ARRAYS}:two_arrays", tmp_path)
    assert code == 1 and errors == 1
    names = {0: "two_arrays array 0 (RL1 RL2)", 1: "two_arrays array 1 (R3A R3B R3C)"}
    assert line_of(lines, names[faulty]).endswith("no right dummy, 1 error")
    assert line_of(lines, names[1 - faulty]).endswith("pass")


def test_array_missing_from_the_gds_fails(capsys, tmp_path):
    print("only the first of the two sized arrays is drawn")
    write_cell(tmp_path, "two_arrays", [strips(lengths("two_arrays", 0))])
    code, lines, _, errors = check(capsys, f"{ARRAYS}:two_arrays", tmp_path)
    assert code == 1 and errors == 1
    assert "dummies: two_arrays: 1 resistor array drawn against 2 sized arrays, 1 error" in lines


def test_array_sized_without_dummies(capsys, tmp_path):
    print("an array sized without dummies passes bare, and fails with a dummy drawn at its left end")
    write_cell(tmp_path, "bare", [strips(lengths("bare"), dummies=(False, False))])
    code, lines, _, errors = check(capsys, f"{ARRAYS}:bare", tmp_path)
    assert code == 0 and errors == 0 and "no dummies, as sized" in lines[0]
    write_cell(tmp_path, "bare", [strips(lengths("bare"), dummies=(True, False))])
    code, lines, _, errors = check(capsys, f"{ARRAYS}:bare", tmp_path)
    assert code == 1 and errors == 1 and "left dummy though sized without" in lines[0]


# Unreadable strips

def test_strip_with_one_head_fails(capsys, tmp_path):
    print("the marker of the first strip runs over its top head, so the strip has one head")

    def cover(shapes):
        first = shapes["poly_res"][0]
        shapes["poly_res"][0] = kdb.Box(first.left, first.bottom, first.right, HEAD)

    path = write_cell(tmp_path, "degeneration", [strips(lengths("degeneration"))], cover)
    code, lines, err, errors = check(capsys, f"{ARRAYS}:degeneration", tmp_path)
    assert code == 1 and errors is None
    assert str(path) in err and "no head above and below its body" in err


def test_strip_under_no_urpm_fails(capsys, tmp_path):
    print("without URPM no strip belongs to an array")

    def strip_urpm(shapes):
        shapes["urpm"].clear()

    path = write_cell(tmp_path, "degeneration", [strips(lengths("degeneration"))], strip_urpm)
    code, _, err, errors = check(capsys, f"{ARRAYS}:degeneration", tmp_path)
    assert code == 1 and errors is None
    assert str(path) in err and "lies under 0 URPM polygons" in err


# MOS stacks

def draw_stacks(folder, sizing=STACKS):
    """Draw every cell of a sizing file into folder."""
    draw.draw(sizing, folder)
    return folder


def edit_gds(path, cell, change):
    layout = kdb.Layout()
    layout.read(str(path))
    change(layout, layout.cell(cell))
    layout.write(str(path))


def end_gate(layout, cell, island, side):
    """The poly shape of the gate at one end of the island-th diffusion island, counted bottom up, left to right."""
    poly = cell.shapes(layout.layer(*LAYERS["poly"]))
    islands = sorted((s.bbox() for s in cell.shapes(layout.layer(*LAYERS["diff"])).each()),
                     key=lambda box: (box.bottom, box.left))
    box = islands[island]
    gates = [s for s in poly.each() if s.bbox().overlaps(box)]
    return min(gates, key=lambda s: s.bbox().left) if side == "left" else max(gates, key=lambda s: s.bbox().right)


def test_drawn_stacks_pass(capsys, tmp_path):
    print("a stack with dummies, one without and a cell of two rows pass as drawn")
    draw_stacks(tmp_path)
    code, lines, _, errors = check(capsys, STACKS, tmp_path)
    assert code == 0 and errors == 0
    assert line_of(lines, "stack_pair M1.0") == ("dummies: stack_pair M1.0: 2 active gates as sized, pitch 0.630 um, "
                                                 "left dummy at 0.630 um, right dummy at 0.630 um, pass")
    assert "no dummies, as sized" in line_of(lines, "stack_bare M1.0")
    print("the diode-connected N2 has its gate on its drain in met2 only, so its gates read as active")
    assert "2 active gates as sized" in line_of(lines, "two_rows N2.0")


@pytest.mark.parametrize("side", ["left", "right"])
def test_stack_with_a_dummy_gate_removed_fails(capsys, tmp_path, side):
    print(f"the {side} dummy gate of stack_pair is removed")
    draw_stacks(tmp_path)
    edit_gds(tmp_path / "stack_pair.gds", "stack_pair",
             lambda layout, cell: end_gate(layout, cell, 0, side).delete())
    code, lines, err, errors = check(capsys, f"{STACKS}:stack_pair", tmp_path)
    assert code == 1 and errors == 1
    assert f"no {side} dummy" in line_of(lines, "stack_pair M1.0")
    assert "1 error, each an array end" in err


@pytest.mark.parametrize("side, step", [("left", -GRID), ("right", GRID), ("left", GRID)])
def test_stack_dummy_gate_off_the_pitch_fails(capsys, tmp_path, side, step):
    print(f"the {side} dummy gate of stack_pair moved by {step} nm stays shorted but leaves the pitch")
    draw_stacks(tmp_path)
    edit_gds(tmp_path / "stack_pair.gds", "stack_pair",
             lambda layout, cell: end_gate(layout, cell, 0, side).transform(kdb.Trans(step, 0)))
    code, lines, _, errors = check(capsys, f"{STACKS}:stack_pair", tmp_path)
    assert code == 1 and errors == 1
    wide = (step < 0) == (side == "left")
    assert f"{side} dummy at {'0.635' if wide else '0.625'} um, off the 0.630 um pitch" in lines[0]


@pytest.mark.parametrize("island, name", [(0, "N1.0"), (1, "N2.0"), (2, "P1.0")])
def test_two_rows_fail_on_the_stack_touched(capsys, tmp_path, island, name):
    print(f"the right dummy gate of island {island} of two_rows is removed, so stack {name} must fail alone")
    draw_stacks(tmp_path)
    edit_gds(tmp_path / "two_rows.gds", "two_rows",
             lambda layout, cell: end_gate(layout, cell, island, "right").delete())
    code, lines, _, errors = check(capsys, f"{STACKS}:two_rows", tmp_path)
    assert code == 1 and errors == 1
    assert line_of(lines, f"two_rows {name}").endswith("no right dummy, 1 error")
    assert len([line for line in lines if line.endswith(", pass")]) == 2


def test_stack_drawn_without_dummies_fails(capsys, tmp_path):
    print("stack_pair drawn from a sizing without dummies, checked against one with them")
    sized = json.loads(STACKS.read_text())
    sized["cells"]["stack_pair"]["rows"][0]["stacks"][0]["dummies"] = False
    bare = tmp_path / "bare.json"
    bare.write_text(json.dumps(sized))
    draw_stacks(tmp_path / "gds", bare)
    code, lines, _, errors = check(capsys, f"{STACKS}:stack_pair", tmp_path / "gds")
    assert code == 1 and errors == 2
    print("and the other way round: dummies drawn that the sizing does not ask for")
    draw_stacks(tmp_path / "gds")
    code, lines, _, errors = check(capsys, f"{bare}:stack_pair", tmp_path / "gds")
    assert code == 1 and errors == 2
    assert "left dummy though sized without" in lines[0]


@pytest.mark.parametrize("fingers", [1, 3])
def test_stack_count_against_sizing_fails(capsys, tmp_path, fingers):
    print(f"stack_pair drawn with 2 fingers, checked against a sizing of {fingers}")
    draw_stacks(tmp_path / "gds")
    sized = json.loads(STACKS.read_text())
    stack = sized["cells"]["stack_pair"]["rows"][0]["stacks"][0]
    stack["fingers"] = (stack["fingers"] * 2)[:fingers]
    path = tmp_path / "count.json"
    path.write_text(json.dumps(sized))
    code, lines, _, errors = check(capsys, f"{path}:stack_pair", tmp_path / "gds")
    assert code == 1 and errors == 1
    assert f"2 active gates against {fingers} sized" in lines[0]


def test_stack_missing_from_the_gds_fails(capsys, tmp_path):
    print("stack_pair's GDS checked against a sizing of two stacks in its row")
    draw_stacks(tmp_path / "gds")
    sized = json.loads(STACKS.read_text())
    row = sized["cells"]["stack_pair"]["rows"][0]
    row["stacks"].append(dict(row["stacks"][0], name="M1.1"))
    path = tmp_path / "more.json"
    path.write_text(json.dumps(sized))
    code, lines, _, errors = check(capsys, f"{path}:stack_pair", tmp_path / "gds")
    assert code == 1 and errors == 1
    assert "dummies: stack_pair: 1 diffusion island drawn against 2 sized stacks, 1 error" in lines


# Unreadable inputs

def test_missing_gds_fails(capsys, tmp_path):
    print("an empty GDS folder must fail and name the file looked for")
    code, lines, err, errors = check(capsys, f"{ARRAYS}:degeneration", tmp_path)
    assert code == 1 and errors is None
    assert f"no degeneration.gds in {tmp_path}" in err


def test_one_cell_without_gds_fails(capsys, tmp_path):
    print("two cells sized, one drawn: the drawn one is printed and the run still fails")
    write_cell(tmp_path, "single", [strips(lengths("single"))])
    code, lines, err, errors = check(capsys, f"{ARRAYS}:single,bare", tmp_path)
    assert code == 1 and errors is None
    assert lines and lines[0].startswith("dummies: single array 0 (R1)") and "no bare.gds" in err


@pytest.mark.parametrize("sizing, words", [(CASES / "none.json", "no such file"),
                                           (CASES / "garbled.json", "cannot read it as JSON")])
def test_missing_or_garbled_sizing_fails(capsys, tmp_path, sizing, words):
    print(f"{sizing} must fail with '{words}'")
    code, _, err, errors = check(capsys, sizing, tmp_path)
    assert code == 1 and errors is None
    assert str(sizing) in err and words in err


def test_gds_without_the_cell_fails(capsys, tmp_path):
    print("degeneration.gds that holds a cell of another name must fail")
    path = write_cell(tmp_path, "other", [strips(lengths("degeneration"))])
    path.rename(tmp_path / "degeneration.gds")
    code, _, err, errors = check(capsys, f"{ARRAYS}:degeneration", tmp_path)
    assert code == 1 and errors is None
    assert f"{tmp_path / 'degeneration.gds'}: holds no cell degeneration" in err


def test_unreadable_gds_fails(capsys, tmp_path):
    print("a GDS file of text must fail")
    (tmp_path / "degeneration.gds").write_text("not a stream file\n")
    code, _, err, errors = check(capsys, f"{ARRAYS}:degeneration", tmp_path)
    assert code == 1 and errors is None
    assert "not a readable GDS file" in err


@pytest.mark.parametrize("key, value, words", [
    ("dummies", None, "does not say true or false for dummies"),
    ("dummies", "yes", "does not say true or false for dummies"),
    ("strips", [], "has no strips"),
    ("strips", [{"group": "b1"}], "names no device"),
])
def test_garbled_array_sizing_fails(capsys, tmp_path, key, value, words):
    print(f"an array with {key} = {value!r} must fail")
    sized = json.loads(ARRAYS.read_text())
    array = sized["cells"]["degeneration"]["arrays"][0]
    if value is None:
        del array[key]
    else:
        array[key] = value
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(sized))
    write_cell(tmp_path, "degeneration", [strips(lengths("degeneration"))])
    code, _, err, errors = check(capsys, f"{path}:degeneration", tmp_path)
    assert code == 1 and errors is None
    assert str(path) in err and words in err


@pytest.mark.parametrize("change, words", [
    (lambda cell: cell.pop("rows"), "has no stacks and no arrays"),
    (lambda cell: cell["rows"][0].pop("stacks"), "row 0 has no stacks"),
    (lambda cell: cell["rows"][0]["stacks"][0].update(fingers=[]), "stack M1.0 has no fingers"),
    (lambda cell: cell["rows"][0]["stacks"][0].update(dummies=1), "does not say true or false for dummies"),
], ids=["no rows", "no stacks", "no fingers", "dummies not true or false"])
def test_garbled_stack_sizing_fails(capsys, tmp_path, change, words):
    sized = json.loads(STACKS.read_text())
    change(sized["cells"]["stack_pair"])
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(sized))
    print(f"a stack_pair sizing that must fail with '{words}'")
    code, _, err, errors = check(capsys, f"{path}:stack_pair", draw_stacks(tmp_path / "gds"))
    assert code == 1 and errors is None
    assert words in err


def test_cell_in_two_sizing_files_fails(capsys, tmp_path):
    print("single given twice cannot tell which sizing was drawn")
    write_cell(tmp_path, "single", [strips(lengths("single"))])
    before = capsys.readouterr()
    code = cli.main(["check", "dummies", "--sizing", f"{ARRAYS}:single", "--sizing", f"{ARRAYS}:single",
                     "--gds", str(tmp_path)])
    err = capsys.readouterr().err
    print(before.out + err)
    assert code == 1 and "is in both" in err


# Extracted netlist

def test_netlist_holds_every_cell(capsys, tmp_path):
    print("with --netlist every cell must be a .subckt of it with the ports of its sizing")
    write_cell(tmp_path, "degeneration", [strips(lengths("degeneration"))])
    code, lines, _, errors = check(capsys, f"{ARRAYS}:degeneration", tmp_path, netlist=CASES / "arrays.spice")
    assert code == 0 and errors == 0
    assert lines[0] == f"dummies: every cell is a .subckt of {CASES / 'arrays.spice'} with the ports of its sizing file"


def test_netlist_without_the_cell_fails(capsys, tmp_path):
    print("a netlist of other ports, and a missing netlist, must fail")
    sized = json.loads(ARRAYS.read_text())
    sized["cells"]["degeneration"]["ports"].append("vdd")
    path = tmp_path / "ports.json"
    path.write_text(json.dumps(sized))
    write_cell(tmp_path, "degeneration", [strips(lengths("degeneration"))])
    code, _, err, _ = check(capsys, f"{path}:degeneration", tmp_path, netlist=CASES / "arrays.spice")
    assert code == 1 and ".subckt degeneration has the ports" in err
    code, _, err, _ = check(capsys, f"{ARRAYS}:degeneration", tmp_path, netlist=tmp_path / "none.spice")
    assert code == 1 and "no such netlist" in err


# Drawn cells of the project

def bench_sizing():
    """The --sizing argument of the dummies bench of signoff/vga.toml, which names the cells it judges."""
    benches = tomllib.loads(Path("signoff/vga.toml").read_text())["bench"]
    command = next(bench["command"] for bench in benches if bench["name"] == "dummies")
    return re.search(r"--sizing (\S+)", command)[1]


def test_vga_cells_pass(capsys):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH, so the VGA netlists cannot be written")
    print("drawing the VGA cells with make all")
    subprocess.run(["make", "all"], check=True)
    sizing = bench_sizing()
    print(f"checking {sizing}, as the dummies bench of signoff/vga.toml does")
    code, lines, _, errors = check(capsys, sizing, "build/gds")
    assert code == 0 and errors == 0
    assert all(line.endswith(", pass") for line in lines[:-1])
    for cell in ("vga_pair", "vga_tail"):
        assert any(re.match(rf"dummies: {cell} \S+: .* gates as sized, .*left dummy at", line) for line in lines)


def test_test_stacks_pass(capsys):
    print("drawing the test stacks and case cells with make stacks")
    subprocess.run(["make", "stacks"], check=True)
    folders = sorted(Path("build/stacks").glob("*/sizing.json"))
    assert folders
    for sizing in folders:
        print(f"checking {sizing.parent}")
        code, lines, _, errors = check(capsys, sizing, sizing.parent / "gds")
        assert code == 0 and errors == 0
        assert all(line.endswith(", pass") for line in lines[:-1])
