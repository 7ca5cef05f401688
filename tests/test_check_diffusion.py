"""Diffusion bench."""

import json
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from doorstep import cli, sizing

CASES = "tests/cases/diffusion"
CS_PAIR = f"{CASES}/cs_pair.json"


def limit():
    """The max of the diffusion_prediction row in the locked VGA limits."""
    with open("signoff/vga.limits.toml", "rb") as file:
        rows = tomllib.load(file)["spec"]
    return next(row["max"] for row in rows if row["name"] == "diffusion_prediction")


def bench(capsys, netlist, *sizing_files):
    """Run the bench and return (exit code, printed lines, error text)."""
    arguments = ["check", "diffusion", "--netlist", netlist]
    for path in sizing_files or (CS_PAIR,):
        arguments += ["--sizing", path]
    code = cli.main(arguments)
    out, err = capsys.readouterr()
    print(out + err)
    return code, out.splitlines(), err


def error_pct(lines):
    found = [float(line.split("=")[1]) for line in lines if line.startswith("error_pct = ")]
    assert len(found) == 1, lines
    return found[0]


def figure(lines, text):
    """The printed error of one compared figure, such as 'cs_pair d1 total area'."""
    found = [line for line in lines if line.startswith(f"diffusion: {text} ")]
    assert len(found) == 1, text
    return float(re.search(r", ([\d.]+)%$", found[0])[1])


# Magic's convention

@pytest.mark.parametrize("name", ["total_left", "total_right"])
def test_total_on_either_dummy(capsys, name):
    print(f"{name}: d1 carries 1.09 um2 on one dummy, while the own shares found add up to 0.685 um2")
    code, lines, _ = bench(capsys, f"{CASES}/{name}.spice")
    assert code == 0
    assert "diffusion: cs_pair d1 total area 1.09 against Magic 1.09 um2, 0.00%" in lines
    assert "diffusion: cs_pair d1 total perimeter 10.18 against Magic 10.18 um, 0.00%" in lines
    assert "diffusion: cs_pair d1 active area 0.28 against Magic 0.28 um2, 0.00%" in lines
    print("d2 and s carry no shorted device, so only their active sums are compared")
    assert not [line for line in lines if re.match(r"diffusion: cs_pair (d2|s) total", line)]
    assert error_pct(lines) == 0


def test_total_kept_per_diffusion(capsys):
    print("mid: n-diffusion of M3 and two dummies, p-diffusion of M2; Magic's total covers the n-diffusion only")
    code, lines, _ = bench(capsys, f"{CASES}/mixed.spice", f"{CASES}/mixed.json")
    assert code == 0
    assert figure(lines, "mixed mid (ndiff) total area") == 0
    assert figure(lines, "mixed mid (pdiff) active area") == 0
    assert "diffusion: mixed vdd total area 2.18 against Magic 2.18 um2, 0.00%" in lines
    assert error_pct(lines) == 0


def test_total_under_the_other_figures_fails(capsys):
    print("d1: the largest figure 0.6 um2 is less than the other figures' 0.685 um2, so no total can be read")
    code, _, err = bench(capsys, f"{CASES}/short_total.spice")
    assert code == 1
    assert "cs_pair: Magic's total area of d1 cannot be read" in err


# Largest error

def test_error_just_past_the_limit(capsys):
    print(f"d2 5.02% and s 4.98% against the limit of {limit():g}%")
    code, lines, _ = bench(capsys, f"{CASES}/past_limit.spice")
    assert code == 0
    assert figure(lines, "cs_pair d2 active area") == pytest.approx(5.02, abs=0.005)
    assert figure(lines, "cs_pair s active area") == pytest.approx(4.98, abs=0.005)
    assert error_pct(lines) == pytest.approx(5.02, abs=1e-3)
    assert error_pct(lines) > limit()


def test_error_just_under_the_limit(capsys):
    print(f"s 4.98% alone against the limit of {limit():g}%")
    code, lines, _ = bench(capsys, f"{CASES}/under_limit.spice")
    assert code == 0
    assert error_pct(lines) == pytest.approx(4.98, abs=1e-3)
    assert error_pct(lines) < limit()


@pytest.mark.parametrize("name, worse", [("d2_worse", "d2"), ("s_worse", "s")])
def test_larger_error_is_printed(capsys, name, worse):
    print(f"{name}: 3% on {worse} and 1% on the other node")
    code, lines, _ = bench(capsys, f"{CASES}/{name}.spice")
    assert code == 0
    assert {figure(lines, "cs_pair d2 active area"), figure(lines, "cs_pair s active area")} == {1.0, 3.0}
    assert error_pct(lines) == pytest.approx(3.0, abs=1e-3)
    assert lines[-2].startswith(f"diffusion: largest error on cs_pair {worse} active area")


def test_magic_zero_fails(capsys):
    print("d2: Magic gives 0 um2 where 0.28 um2 is predicted, which is a failure and not an infinite error")
    code, lines, err = bench(capsys, f"{CASES}/zero.spice")
    assert code == 1
    assert "cs_pair: d2 active area is 0.28 um2 predicted, and Magic has 0" in err
    assert not [line for line in lines if line.startswith("error_pct")]


# Devices and nodes on one side only

@pytest.mark.parametrize("name, words", [
    ("no_m2", "cs_pair: M2 (nfet_01v8_lvt, gate inn, drain and source d2/s, body vss, L = 0.35 um) is predicted, "
              "and Magic's extraction has no such device"),
    ("no_m2", "cs_pair: the node d2 is predicted, and Magic's extraction has no diffusion on it"),
    ("extra_device", "cs_pair: Magic's extraction has X6 (nfet_01v8_lvt, gate inn, drain and source d2/s, body vss, "
                     "L = 0.5 um), and no device of the prediction is such"),
    ("extra_node", "cs_pair: Magic's extraction has diffusion on d3, and no predicted device touches it"),
    ("wide", "cs_pair: M2 (nfet_01v8_lvt, gate inn, drain and source d2/s, body vss, L = 0.35 um) is predicted 2 um "
             "wide, and Magic's extraction gives 2.05 um"),
    ("one_finger", "is predicted with 2 fingers, and Magic's extraction has 1"),
    ("other_cell", "other_cell.spice: the .subckt buffer is predicted in no sizing file"),
])
def test_mismatch_fails(capsys, name, words):
    print(f"{name} must fail with '{words}'")
    code, lines, err = bench(capsys, f"{CASES}/{name}.spice")
    assert code == 1
    assert words in err
    assert not [line for line in lines if line.startswith("error_pct")]


# Missing and garbled inputs

@pytest.mark.parametrize("name, words", [
    ("garbled.spice", "garbled.spice:5: a quoted or braced value is not closed"),
    ("suffix.spice", "suffix.spice:5: X2 has ad=0.14p, which is no plain number"),
    ("bare_mosfet.spice", "bare_mosfet.spice:9: M6 is a bare MOSFET"),
    ("subcircuit.spice", "subcircuit.spice:9: X6 is an instance of the subcircuit half_pair"),
    ("multiplier.spice", "multiplier.spice:7: X5 has m=2, while Magic writes one line per finger"),
    ("no_width.spice", "no_width.spice:8: X5 gives no w"),
    ("absent.spice", "absent.spice: no such file"),
])
def test_bad_netlist_fails(capsys, name, words):
    print(f"{name} must fail with '{words}'")
    code, _, err = bench(capsys, f"{CASES}/{name}")
    assert code == 1
    assert err.startswith("doorstep check: ")
    assert words in err


@pytest.mark.parametrize("names, words", [
    (["absent.json"], "absent.json: no such file"),
    (["cut_short.json"], "cut_short.json: cannot read it as JSON"),
    (["no_prediction.json"], "cell cs_pair has no predicted devices"),
    (["no_fingers.json"], "cell cs_pair: device M1 has no fingers of the right kind"),
    (["cs_pair.json", "cs_pair.json"], "cell cs_pair is predicted in tests/cases/diffusion/cs_pair.json and in"),
])
def test_bad_sizing_fails(capsys, names, words):
    print(f"{' and '.join(names)} must fail with '{words}'")
    code, _, err = bench(capsys, f"{CASES}/total_left.spice", *[f"{CASES}/{name}" for name in names])
    assert code == 1
    assert words in err


def test_cell_predicted_twice_and_not_compared_passes(capsys, tmp_path):
    print("a cell in two sizing files stops the bench only where the netlist holds it")
    other = tmp_path / "other.json"
    sized = json.loads(Path(f"{CASES}/cs_pair.json").read_text())
    sized["cells"]["buffer"] = sized["cells"]["cs_pair"]
    other.write_text(json.dumps({"cells": {"buffer": sized["cells"]["buffer"]}}))
    twice = tmp_path / "twice.json"
    twice.write_text(json.dumps({"cells": {"buffer": sized["cells"]["buffer"]}}))
    code, out, _ = bench(capsys, f"{CASES}/total_left.spice", f"{CASES}/cs_pair.json", str(other), str(twice))
    assert code == 0
    assert any("buffer is predicted and not in" in line for line in out)


# The VGA input pair

def test_vga_pair_prediction(capsys, tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH, so the VGA netlists cannot be written")
    print("writing the xschem netlists of the VGA cells with make netlists")
    subprocess.run(["make", "netlists"], check=True)
    print("sizing design/vga/layout.toml and comparing vga_pair with a netlist in Magic's convention worked by hand")
    plan = sizing.read_plan("design/vga/layout.toml")
    print("the hand netlist holds the pair at N_F = 1, so the test sets folds = 1 in place of the sizer's choice")
    plan.cells["vga_pair"].groups["pair"].folds = 1
    sized = sizing.size(plan)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sized))
    code, lines, _ = bench(capsys, f"{CASES}/vga_pair.spice", str(path))
    assert code == 0
    assert "diffusion: vga_pair: 10 predicted devices against 16 extracted fingers" in lines
    assert "diffusion: vga_pair s1 total area 54.5 against Magic 54.5 um2, 0.00%" in lines
    assert "diffusion: vga_pair s2 total perimeter 404.36 against Magic 404.36 um, 0.00%" in lines
    assert "diffusion: vga_pair outn active area 14 against Magic 14 um2, 0.00%" in lines
    print("vga_tail is predicted too, and the netlist does not hold it")
    assert f"diffusion: vga_tail is predicted and not in {CASES}/vga_pair.spice, so it is not compared" in lines
    assert error_pct(lines) < 0.01


def test_sizing_file_gives_only_the_cells_named(capsys):
    print("cs_pair.json:cs_pair takes cs_pair; a cell the file lacks or a bare colon must fail")
    code, _, _ = bench(capsys, f"{CASES}/total_left.spice", f"{CS_PAIR}:cs_pair")
    assert code == 0
    code, _, err = bench(capsys, f"{CASES}/total_left.spice", f"{CS_PAIR}:cs_pair,buffer")
    assert code == 1 and "no cell buffer" in err
    code, _, err = bench(capsys, f"{CASES}/total_left.spice", f"{CS_PAIR}:")
    assert code == 1 and "no cell follows the colon" in err


def test_mos_capacitor_total(capsys):
    print("a MOS capacitor has drain and source on bot, so Magic writes the node's total on one of its terminals")
    print("total of bot: 2 x 0.265 + 0.28 = 0.81 um2 and 2 x 2.53 + 2.56 = 7.62 um; no other device, so no active sum")
    code, lines, err = bench(capsys, f"{CASES}/moscap.spice", f"{CASES}/moscap.json")
    assert code == 0, err
    assert "diffusion: moscap bot total area 0.81 against Magic 0.81 um2, 0.00%" in lines
    assert error_pct(lines) < 0.01


def test_tap_ring_joins_the_node_total(capsys, tmp_path):
    print("the n-tap ring of a PMOS row on vdd joins the total of the NMOS dummies' node vdd: 1.09 + 2.5 = 3.59 um2")
    code, lines, err = bench(capsys, f"{CASES}/follower.spice", f"{CASES}/follower.json")
    assert code == 0, err
    assert "diffusion: follower vdd total area 3.59 against Magic 3.59 um2, 0.00%" in lines
    print("the p-tap ring on vss touches no n-diffusion node there, so it changes nothing")
    print("without the ring the total reads 1.09 against 3.59 um2, which the bench prints as a 69.6 % error")
    sized = json.loads(Path(f"{CASES}/follower.json").read_text())
    sized["cells"]["follower"]["prediction"]["taps"] = []
    bare = tmp_path / "bare.json"
    bare.write_text(json.dumps(sized))
    capsys.readouterr()
    code, lines, _ = bench(capsys, f"{CASES}/follower.spice", str(bare))
    assert code == 0
    assert error_pct(lines) == pytest.approx(100 * (3.59 - 1.09) / 3.59, abs=0.01)


@pytest.mark.parametrize("taps", [None, [{"net": "vdd", "diffusion": "odiff", "area": 1, "perimeter": 4}],
                                  [{"net": "vdd", "diffusion": "ndiff", "area": -1, "perimeter": 4}]])
def test_garbled_taps_fail(capsys, tmp_path, taps):
    print(f"taps = {taps} must fail")
    sized = json.loads(Path(f"{CASES}/follower.json").read_text())
    if taps is None:
        del sized["cells"]["follower"]["prediction"]["taps"]
    else:
        sized["cells"]["follower"]["prediction"]["taps"] = taps
    path = tmp_path / "taps.json"
    path.write_text(json.dumps(sized))
    code, _, err = bench(capsys, f"{CASES}/follower.spice", str(path))
    assert code == 1 and "tap" in err
