"""Area equations, the predicted footprint and the prediction bench"""

import copy
import json
import random
import re
import shutil
import tomllib

import klayout.db as kdb
import pytest

from doorstep import cli, draw, predict, sizing
from doorstep.layers import LAYERS

NMOS = "nfet_01v8_lvt"
K_I = 0.28
K_E = 0.625
FIGURE = re.compile(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$")


def area_limit():
    """The area_prediction limit in % of the locked specification."""
    limits = tomllib.loads(open("signoff/vga.limits.toml").read())
    return next(row["max"] for row in limits["spec"] if row["name"] == "area_prediction")


# Area equations

def test_unfolded_transistor_by_hand():
    print("Eq. 23, W = 10 um, L = 0.5 um, K_e = 0.625 um")
    gate = 10 * 0.5                      # W L
    ends = 2 * 10 * 0.625                # 2 W K_e
    assert gate + ends == pytest.approx(17.5)
    assert predict.transistor_area(10, 0.5, K_E) == pytest.approx(17.5)


def test_folded_transistor_by_hand():
    print("Eq. 24, W = 12 um in m = 4 fingers, L = 0.5 um, K_i = 0.28 um, K_e = 0.625 um")
    gate = 12 * 0.5                      # W L = 6
    ends = 2 * 3 * 0.625                 # 2 (W/m) K_e = 3.75
    inner = 3 * 3 * 0.28                 # (W/m)(m - 1) K_i = 2.52
    assert gate + ends + inner == pytest.approx(12.27)
    assert predict.folded_area(12, 0.5, 4, K_I, K_E) == pytest.approx(12.27)


def test_stack_with_dummies_by_hand():
    print("Eq. 25, W_d = 2 um, M = 2, N_F = 1, n = 1 and 2 (S = 3), so 6 fingers of L = 0.5 um")
    inner = 0.28 * (2 * 1 * 3 + 1) * 2   # K_i (M N_F S + 1) W_d = 3.92
    ends = 2 * 0.625 * 2                 # 2 K_e W_d = 2.5
    gates = 6 * 2 * 0.5                  # sum(W_l L_l) = 6
    dummies = 2 * 2 * 0.5                # 2 W_d L_dummy = 2
    assert inner + ends + gates + dummies == pytest.approx(14.42)
    assert predict.stack_area(2, [0.5] * 6, K_I, K_E, True) == pytest.approx(14.42)
    print("a dummy length of its own changes only the dummy term")
    assert predict.stack_area(2, [0.5] * 6, K_I, K_E, True, dummy_length=1.0) == pytest.approx(14.42 + 2)


def test_stack_without_dummies_by_hand():
    print("Eq. 26, the same six fingers without dummies")
    inner = 0.28 * (2 * 1 * 3 - 1) * 2   # K_i (M N_F S - 1) W_d = 2.8
    ends = 2 * 0.625 * 2                 # 2 K_e W_d = 2.5
    gates = 6 * 2 * 0.5                  # sum(W_l L_l) = 6
    assert inner + ends + gates == pytest.approx(11.3)
    assert predict.stack_area(2, [0.5] * 6, K_I, K_E, False) == pytest.approx(11.3)


def test_single_finger_stack_is_the_unfolded_transistor():
    print("Eq. 26 with one finger and Eq. 24 with m = 1 both reduce to Eq. 23")
    assert predict.stack_area(3, [0.5], K_I, K_E, False) == pytest.approx(predict.transistor_area(3, 0.5, K_E))
    assert predict.folded_area(3, 0.5, 1, K_I, K_E) == pytest.approx(predict.transistor_area(3, 0.5, K_E))


def test_exchanged_constants_change_a_dummy_free_stack():
    print("K_i and K_e exchanged: 0.625 (6 - 1) 2 + 2 (0.28) 2 + 6 = 13.37 against 11.3 um2")
    right = predict.stack_area(2, [0.5] * 6, K_I, K_E, False)
    swapped = predict.stack_area(2, [0.5] * 6, K_E, K_I, False)
    assert swapped == pytest.approx(13.37)
    assert swapped != pytest.approx(right)


def test_stack_needs_a_finger():
    with pytest.raises(ValueError, match="at least one finger"):
        predict.stack_area(2, [], K_I, K_E, True)


# Footprint of a cell

def solo_cell():
    """One dummy-free NMOS stack a-b-a-b-a of four 2 um fingers, L = 0.5 um, two contact columns at each end."""
    nets = ["a", "b", "a", "b", "a"]
    fingers = [{"device": "M1", "gate": "g", "left": x, "right": y, "source": x, "drain": y,
                "width": 2.0, "length": 0.5} for x, y in zip(nets, nets[1:])]
    stack = {"name": "solo.0", "group": "solo", "dummies": False, "end_columns": 2, "fingers": fingers}
    return {"ports": ["a", "b", "g", "vss"], "rows": [{"device": NMOS, "body": "vss", "stacks": [stack]}]}


def test_region_lengths_by_hand():
    print("K_i = licon.11 + licon.1 + licon.11, K_e of two columns adds a column pitch (licon.1 + ct.2) and licon.5a")
    assert predict.constants(NMOS, 0.5, 2) == pytest.approx((0.055 + 0.17 + 0.055, 0.055 + 0.36 + 0.17 + 0.04))


def test_footprint_of_one_stack_by_hand():
    print("diffusion by Eq. 26: 0.28 (4 - 1) 2 + 2 (0.625) 2 + 4 (2)(0.5) = 8.18 um2, so 4.09 um long")
    length = (0.28 * 3 * 2 + 2 * 0.625 * 2 + 4 * 2 * 0.5) / 2

    print("across: implant, tap ring, difftap.3, diffusion, gate riser, ring, implant")
    riser = 0.17 + 2 * 0.045              # ct.1 with (via.1a + 2 via.4a - ct.1) / 2 each side
    tap = 0.17 + 2 * 0.04                 # licon.1 in licon.5a
    overhang = 0.045 - 0.04               # riser margin past the contact, less licon.5a
    metal = overhang + (0.14 + riser)     # m1.2 and one gate-net riser
    strap = metal - 0.045                 # the li strap ends on the riser's mcon
    right = max(0.27, metal + 0.14 + (riser - tap) / 2, strap + 0.17 + 0.04)
    assert right == pytest.approx(0.57)
    width = 0.125 + tap + 0.27 + length + right + tap + 0.125
    assert width == pytest.approx(5.68)

    print("up: implant, ring, difftap.3 below, W_d, poly contact and licon.9 + psd.5b above, ring, implant")
    head = 0.19 + 0.17                    # contact offset (licon.14) and licon.1
    above = max(head + 0.11 + 0.125, head + 0.08 + 0.055, head + 0.17 + 0.04, 0.27)
    below = max(0.27, 0.13 + 0.055, 0.02 + 0.17 + 0.04)
    row = 0.125 + tap + below + 2.0 + above + tap + 0.125
    assert row == pytest.approx(3.615)

    # Hand calculation of the segments, x in um from the diffusion's left end: a via1 column lies 0.055 um
    # inside its riser, and a segment runs 0.085 um past its outer columns (m2.5) and keeps 0.14 um (m2.2)
    # from the next one on its row.
    #   vss  ring risers at -0.525 and 4.655, columns at -0.47 and 4.71       segment -0.555 to 4.945
    #   a    end columns 0.07, 0.39, inner 1.97, end columns 3.55, 3.87       segment -0.015 to 4.105
    #   b    inner columns at 1.19 and 2.75                                   segment  1.105 to 2.985
    #   g    gate riser at 4.235, column at 4.29, 0.32 um long, lengthened
    #        to 0.37 um for a via2 landing (via2.1a and via2.4a)              segment  4.18 to 4.55
    # By their left ends: vss takes row 1 and a row 2, b clears neither and opens row 3, and g clears b
    # (2.985 + 0.14 < 4.18) but not a (4.105 + 0.14 > 4.18), so g shares row 3 and the band has 3 rows.
    print("met2 port tracks of vss, g, a and b wide enough for a via2 landing, on 3 rows (g shares b's row),")
    print("at m2.2, and the last riser's via.5a past the top row, whose via1 sits 0.01 um above its m2.4 enclosure")
    port = 0.2 + 2 * 0.04                 # via2.1a and via2.4
    tracks = 3 * port + 2 * 0.14
    cut_top = 0.055 + 0.01 + 0.15         # m2.4, half the slack of 0.28 - 0.11 - 0.15, via.1a
    height = row + tracks + (cut_top + 0.085 - port)
    assert height == pytest.approx(4.755)

    found = predict.footprint(solo_cell())
    print(f"predicted {found}")
    assert found["width_um"] == pytest.approx(width)
    assert found["height_um"] == pytest.approx(height)
    assert found["area_um2"] == pytest.approx(width * height)
    assert found["diffusion_um2"] == pytest.approx(8.18)


def twin_cell():
    """Two one-finger NMOS stacks, M1 s1-d1 on g1 and M2 s2-d2 on g2, mirrored, without dummies."""
    stacks = []
    for index, (device, gate, source, drain) in enumerate((("M1", "g1", "s1", "d1"), ("M2", "g2", "s2", "d2"))):
        finger = {"device": device, "gate": gate, "left": source, "right": drain, "source": source,
                  "drain": drain, "width": 1.0, "length": 0.5}
        stacks.append({"name": f"twin.{index}", "group": "twin", "dummies": False, "end_columns": 1,
                       "fingers": [finger]})
    return {"ports": [], "rows": [{"device": NMOS, "body": "vss", "stacks": stacks}],
            "mirrored": [["d1", "d2"], ["g1", "g2"], ["s1", "s2"]]}


def test_tap_column_by_hand():
    print("each stack by Eq. 26 is 2 K_e + L = 2 (0.265) + 0.5 = 1.03 um long")
    length = 2 * (0.055 + 0.17 + 0.04) + 0.5
    riser, tap = 0.26, 0.25
    metal_clear = 0.14 + (riser - tap) / 2
    print("left of a stack: difftap.3, the riser's overhang past m1.2, or li.3 past licon.5a")
    left = max(0.27, 0.005 + metal_clear, 0.17 + 0.04 - 0.04)
    print("right of a stack: its gate riser and strap, then the side")
    metal = 0.005 + 0.14 + riser
    right = max(0.27, metal + metal_clear, metal - 0.045 + 0.17 + 0.04)
    assert (left, right) == pytest.approx((0.27, 0.57))
    column = right + tap + left
    width = 0.125 + tap + left + length + column + length + right + tap + 0.125
    print(f"a tap column takes {column:g} um between the stacks, so the cell is {width:g} um wide")
    found = predict.footprint(twin_cell())
    assert found["width_um"] == pytest.approx(width)
    _, drawn = draw.draw_cell("twin", twin_cell())
    assert drawn["width_um"] == pytest.approx(width)
    print("without the mirrored pairs the stacks stand at the gap of m1.2 past the gate riser")
    plain = dict(twin_cell(), mirrored=[])
    assert predict.footprint(plain)["width_um"] == pytest.approx(width - column + metal + 0.14 + 0.005)


def test_exchanged_constants_change_the_footprint():
    print("K_i and K_e exchanged lengthen the dummy-free stack by 3 (0.345) - 2 (0.345) = 0.345 um")
    right = predict.footprint(solo_cell())
    swapped = predict.footprint(solo_cell(), constants_of=lambda *key: tuple(reversed(predict.constants(*key))))
    assert swapped["width_um"] == pytest.approx(right["width_um"] + 0.345)
    assert swapped["area_um2"] > right["area_um2"]


@pytest.mark.parametrize("layout", ["tests/cases/layouts/vga_cells.toml", "tests/cases/layouts/trails.toml"])
def test_footprint_matches_the_drawing(layout):
    sized = sizing.size(sizing.read_plan(layout))
    for name, cell in sized["cells"].items():
        _, drawn = draw.draw_cell(name, cell)
        found = cell["prediction"]["footprint"]
        error = 100 * abs(found["area_um2"] - drawn["area_um2"]) / drawn["area_um2"]
        print(f"{name}: predicted {found['width_um']} x {found['height_um']} um, "
              f"drawn {drawn['width_um']} x {drawn['height_um']} um, {error:.3f}%")
        assert found == predict.footprint(cell)
        assert error < area_limit()


def random_cell(chooser):
    """One or two rows of random stacks: either device, widths, lengths, gate nets, dummies and end columns."""
    rows = []
    for _ in range(chooser.choice([1, 2])):
        device = chooser.choice([NMOS, "pfet_01v8_lvt"])
        stacks = []
        for index in range(chooser.randint(1, 4)):
            count = chooser.randint(1, 8)
            width = chooser.choice([0.42, 0.5, 1.0, 2.0, 3.005, 6.0])
            length = chooser.choice([0.35, 0.355, 0.5, 1.0, 2.5])
            nets = [chooser.choice(["a", "b", "c", "vss"]) for _ in range(count + 1)]
            fingers = [{"device": "M1", "gate": chooser.choice(["g1", "g2", "g3"]), "left": x, "right": y,
                        "source": x, "drain": y, "width": width, "length": length} for x, y in zip(nets, nets[1:])]
            stacks.append({"name": f"s{len(rows)}_{index}", "group": "g", "dummies": chooser.choice([True, False]),
                           "end_columns": chooser.choice([1, 2]), "fingers": fingers})
        rows.append({"device": device, "body": "vss" if device == NMOS else "vdd", "stacks": stacks})
    cell = {"ports": [], "rows": rows}
    if chooser.random() < 0.3:
        cell["wires"] = {chooser.choice(["a", "b", "g1"]): chooser.choice([0.3, 1.0, 3.0, 3.5])}
    if chooser.random() < 0.5:
        cell["mirrored"] = chooser.choice([[["a", "b"]], [["g1", "g2"]], [["a", "b"], ["g1", "g2"]]])
        used = {net for row in rows for stack in row["stacks"] for finger in stack["fingers"]
                for net in (finger["gate"], finger["left"], finger["right"], row["body"])}
        cell["ports"] = sorted(net for net in used if chooser.random() < 0.5)
    return cell


def test_footprint_matches_random_drawings():
    chooser = random.Random(7)
    checked, mirrored = 0, 0
    while checked < 150:
        cell = random_cell(chooser)
        try:
            _, drawn = draw.draw_cell("random", cell)
        except ValueError:
            continue
        found = predict.footprint(cell)
        assert (found["width_um"], found["height_um"]) == pytest.approx((drawn["width_um"], drawn["height_um"]),
                                                                        abs=1e-6), cell
        checked += 1
        mirrored += bool(cell.get("mirrored"))
    print(f"{checked} random cells of one or two rows predicted exactly, {mirrored} with mirrored pairs")
    assert mirrored > 30


def test_footprint_refuses_three_rows():
    cell = solo_cell()
    cell["rows"] *= 3
    with pytest.raises(ValueError, match="3 rows"):
        predict.footprint(cell)


# Prediction bench

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The VGA cell case sized and drawn once: (sizing.json, GDS folder)."""
    out = tmp_path_factory.mktemp("vga_cells")
    print("sizing and drawing tests/cases/layouts/vga_cells.toml")
    assert cli.main(["size", "tests/cases/layouts/vga_cells.toml", "--out", str(out)]) == 0
    assert cli.main(["draw", str(out / "sizing.json"), "--out", str(out / "gds")]) == 0
    return out / "sizing.json", out / "gds"


def planted(built, tmp_path, factors):
    """A copy of the sizing file with each named cell's predicted width and area scaled."""
    data = json.loads(built[0].read_text())
    for name, factor in factors.items():
        footprint = data["cells"][name]["prediction"]["footprint"]
        footprint["width_um"] *= factor
        footprint["area_um2"] *= factor
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def bench(capsys, sizing_paths, gds_dirs, *more):
    """Run the bench, returning its exit code, its lines up to area_error_pct and that figure as printed."""
    words = ["check", "prediction"]
    words += [item for path in sizing_paths for item in ("--sizing", str(path))]
    words += [item for path in gds_dirs for item in ("--gds", str(path))]
    code = cli.main(words + list(more))
    out, err = capsys.readouterr()
    lines = out.splitlines()
    figures = [number for number, line in enumerate(lines) if line.startswith("area_error_pct = ")]
    if not figures:
        return code, lines, None, err
    return code, lines[:figures[0] + 1], float(lines[figures[0]].split("=")[1]), err


def test_bench_on_built_cells(built, capsys):
    code, lines, value, _ = bench(capsys, [built[0]], [built[1]])
    print("\n".join(lines))
    assert code == 0
    assert value == pytest.approx(0, abs=1e-3)
    print("one line per cell, and no figure before area_error_pct")
    assert [line.split()[1] for line in lines[:-1]] == ["vga_pair", "vga_tail"]
    assert [line for line in lines if FIGURE.match(line)] == [lines[-1]]


def test_bench_on_named_cell(built, capsys):
    code, lines, _, _ = bench(capsys, [built[0]], [built[1]], "--cell", "vga_tail")
    assert code == 0
    assert len(lines) == 2 and " vga_tail " in lines[0]


@pytest.mark.parametrize("step, past", [(0.01, True), (-0.01, False)])
def test_bench_around_the_limit(built, tmp_path, capsys, step, past):
    limit = area_limit()
    factor = 1 + (limit + step) / 100
    path = planted(built, tmp_path, {"vga_pair": factor})
    code, lines, value, _ = bench(capsys, [path], [built[1]])
    print(f"vga_pair predicted {factor:.4f} times its built area: {lines[-1]}")
    assert code == 0
    assert value == pytest.approx(limit + step, abs=1e-3)
    assert (value > limit) == past


@pytest.mark.parametrize("factors", [{"vga_pair": 1.04, "vga_tail": 0.93}, {"vga_pair": 0.93, "vga_tail": 1.04}])
def test_bench_prints_the_larger_error(built, tmp_path, capsys, factors):
    path = planted(built, tmp_path, factors)
    code, lines, value, _ = bench(capsys, [path], [built[1]])
    print("\n".join(lines))
    assert code == 0
    assert value == pytest.approx(7.0, abs=1e-3)
    print("each cell's own error is on its line")
    assert lines[0].endswith(f"{100 * abs(factors['vga_pair'] - 1):.2f}%")
    assert lines[1].endswith(f"{100 * abs(factors['vga_tail'] - 1):.2f}%")


def test_bench_checks_the_extracted_netlist(built, tmp_path, capsys):
    print("the sized netlist holds both cells with their ports")
    netlist = built[0].parent / "cells.spice"
    code, lines, value, _ = bench(capsys, [built[0]], [built[1]], "--netlist", str(netlist))
    assert code == 0 and value == pytest.approx(0, abs=1e-3)

    print("a netlist without vga_tail, and one with a port too many, must fail")
    text = netlist.read_text()
    lacking = tmp_path / "lacking.spice"
    lacking.write_text(text.replace(".subckt vga_tail", ".subckt other_tail"))
    code, _, _, err = bench(capsys, [built[0]], [built[1]], "--netlist", str(lacking))
    assert code == 1 and "no .subckt vga_tail" in err
    ports = tmp_path / "ports.spice"
    ports.write_text(re.sub(r"(?m)^(\.subckt vga_pair .*)$", r"\1 extra", text))
    code, _, _, err = bench(capsys, [built[0]], [built[1]], "--netlist", str(ports))
    assert code == 1 and ".subckt vga_pair has the ports" in err
    code, _, _, err = bench(capsys, [built[0]], [built[1]], "--netlist", str(tmp_path / "absent.spice"))
    assert code == 1 and "no such netlist" in err


# Bench failures

def gds_copy(built, tmp_path):
    folder = tmp_path / "gds"
    shutil.copytree(built[1], folder)
    return folder


def write_cell(path, name, shape=True):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    if shape:
        cell.shapes(layout.layer(65, 20)).insert(kdb.Box(0, 0, 1000, 1000))
    layout.write(str(path))


def test_missing_gds_fails(built, tmp_path, capsys):
    folder = gds_copy(built, tmp_path)
    (folder / "vga_pair.gds").unlink()
    code, _, value, err = bench(capsys, [built[0]], [folder])
    print(err)
    assert code == 1 and value is None
    assert "no vga_pair.gds" in err


def test_gds_without_the_cell_fails(built, tmp_path, capsys):
    folder = gds_copy(built, tmp_path)
    write_cell(folder / "vga_pair.gds", "other")
    code, _, value, err = bench(capsys, [built[0]], [folder])
    print(err)
    assert code == 1 and value is None
    assert "holds no cell vga_pair" in err


def test_empty_cell_fails(built, tmp_path, capsys):
    folder = gds_copy(built, tmp_path)
    write_cell(folder / "vga_tail.gds", "vga_tail", shape=False)
    code, _, value, err = bench(capsys, [built[0]], [folder])
    print(err)
    assert code == 1 and value is None
    assert "vga_tail is empty" in err


def test_cell_placed_in_another_fails(built, tmp_path, capsys):
    folder = gds_copy(built, tmp_path)
    layout = kdb.Layout()
    layout.read(str(folder / "vga_pair.gds"))
    parent = layout.create_cell("holder")
    parent.insert(kdb.CellInstArray(layout.cell("vga_pair").cell_index(), kdb.Trans()))
    layout.write(str(folder / "vga_pair.gds"))
    code, _, _, err = bench(capsys, [built[0]], [folder])
    assert code == 1 and "not the top cell" in err


def test_garbled_gds_fails(built, tmp_path, capsys):
    folder = gds_copy(built, tmp_path)
    (folder / "vga_pair.gds").write_text("not a stream file\n")
    code, _, value, err = bench(capsys, [built[0]], [folder])
    print(err)
    assert code == 1 and value is None
    assert "not a readable GDS file" in err


def test_gds_in_two_folders_fails(built, tmp_path, capsys):
    folder = gds_copy(built, tmp_path)
    code, _, _, err = bench(capsys, [built[0]], [built[1], folder])
    assert code == 1 and "both hold it" in err


def test_gds_folder_gives_only_the_cells_named(built, tmp_path, capsys):
    folder = gds_copy(built, tmp_path)
    print("the copy gives vga_tail only, so vga_pair is found once")
    code, _, _, err = bench(capsys, [built[0]], [f"{built[1]}:vga_pair", f"{folder}:vga_tail"])
    assert code == 0, err


def test_cell_in_two_sizing_files_fails(built, tmp_path, capsys):
    other = tmp_path / "other.json"
    shutil.copy(built[0], other)
    code, _, value, err = bench(capsys, [built[0], other], [built[1]])
    print(err)
    assert code == 1 and value is None
    assert "vga_pair is predicted in both" in err


def test_unpredicted_cell_fails(built, capsys):
    code, _, _, err = bench(capsys, [built[0]], [built[1]], "--cell", "vga_loads")
    assert code == 1 and "no sizing file predicts vga_loads" in err


def test_missing_sizing_fails(built, tmp_path, capsys):
    code, _, value, err = bench(capsys, [tmp_path / "absent.json"], [built[1]])
    print(err)
    assert code == 1 and value is None
    assert "no such sizing file" in err


def test_garbled_sizing_fails(built, tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text(built[0].read_text()[:200])
    code, _, value, err = bench(capsys, [path], [built[1]])
    print(err)
    assert code == 1 and value is None
    assert "not a sizing file" in err


@pytest.mark.parametrize("change, words", [
    (lambda cell: cell["prediction"].pop("footprint"), "no predicted footprint"),
    (lambda cell: cell["prediction"]["footprint"].update(area_um2="424"), "not a positive number"),
    (lambda cell: cell["prediction"]["footprint"].update(width_um=0), "not a positive number"),
    (lambda cell: cell.pop("ports"), "no list of ports"),
])
def test_garbled_footprint_fails(built, tmp_path, capsys, change, words):
    data = json.loads(built[0].read_text())
    cell = copy.deepcopy(data["cells"]["vga_pair"])
    change(cell)
    data["cells"]["vga_pair"] = cell
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    code, _, value, err = bench(capsys, [path], [built[1]])
    print(err)
    assert code == 1 and value is None
    assert words in err


def test_sizing_file_gives_only_the_cells_named(built, tmp_path, capsys):
    other = tmp_path / "other.json"
    shutil.copy(built[0], other)
    print("the second file gives vga_tail only, so no cell is predicted twice")
    code, lines, _, err = bench(capsys, [f"{built[0]}:vga_pair", f"{other}:vga_tail"], [built[1]])
    print("\n".join(lines) + err)
    assert code == 0
    assert [line.split()[1] for line in lines if line.startswith("prediction:")] == ["vga_pair", "vga_tail"]
    print("a cell that the file lacks, or a colon with no cell, must fail")
    code, _, _, err = bench(capsys, [f"{built[0]}:vga_pair,vga_bias"], [built[1]])
    assert code == 1 and "no cell vga_bias" in err
    code, _, _, err = bench(capsys, [f"{built[0]}:"], [built[1]])
    assert code == 1 and "no cell follows the colon" in err


@pytest.mark.parametrize("layout, cell", [("tests/cases/layouts/test_stacks.toml", "stack_follower"),
                                          ("tests/cases/layouts/vga_cells.toml", "vga_tail")])
def test_tap_rings_against_the_drawing(layout, cell):
    print(f"{cell}: the predicted tap rings against the tap shapes that the drawing makes, merged per ring")
    sized = sizing.size(sizing.read_plan(layout))["cells"][cell]
    predicted = sized["prediction"]["taps"]
    drawn, _ = draw.draw_cell(cell, sized)
    region = kdb.Region(drawn.top_cell().begin_shapes_rec(drawn.layer(*LAYERS["tap"]))).merged()
    rings = sorted((polygon.area() / 1e6, polygon.perimeter() / 1e3) for polygon in region.each())
    print(f"  predicted {[(tap['area'], tap['perimeter']) for tap in predicted]}, drawn {rings}")
    assert len(rings) == len(predicted)
    for (area, perimeter), tap in zip(rings, sorted(predicted, key=lambda tap: tap["area"])):
        assert tap["area"] == pytest.approx(area, abs=1e-6)
        assert tap["perimeter"] == pytest.approx(perimeter, abs=1e-6)


def test_bench_rounds_the_error_up(built, tmp_path, capsys):
    limit = area_limit()
    print(f"an error of {limit} % and 0.0004 must print above {limit}, never as {limit:.3f}")
    path = planted(built, tmp_path, {"vga_pair": 1 + (limit + 0.0004) / 100})
    code, lines, value, _ = bench(capsys, [path], [built[1]])
    print("\n".join(lines))
    assert code == 0
    assert value > limit
