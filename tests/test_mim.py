"""MiM capacitors in cap_mim_m3_1"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from doorstep import capacitor, draw, kit, plates, rules, sizing
from doorstep.layers import LAYERS
from doorstep.rules import nm
from test_fold_choice import design_plan

KITS = Path(__file__).parent / "cases" / "kit"
CASES = Path(__file__).parent / "cases" / "mim"
RUNS = Path("build/tests/ngspice/mim")
NGSPICE = Path("sky130A/libs.tech/ngspice")

# The kit's MiM at tt, as its files give it: C_A in F/um2, C_P in F/um, d in um
AREA, PERIMETER, OFFSET = 2.00e-15, 0.19e-15, -0.025


def kit_line(relative, text, after=None):
    """The number of the first line of a kit file below PDK_ROOT that holds text (after a line holding after)."""
    path = kit.kit_root("the test") / relative
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if after in line) if after else 0
    for number, line in enumerate(lines[start:], start + 1):
        if text in line:
            print(f"  {relative}:{number}: {line.strip()}")
            return number
    raise AssertionError(f"{path} holds no line with '{text}'")


def by_hand(width, length, area=AREA, perimeter=PERIMETER, offset=OFFSET):
    """The kit's C = camimc wc lc + cpmimc 2 (wc + lc), with wc = w + d and lc = l + d, in F."""
    side_w, side_l = width + offset, length + offset
    return area * side_w * side_l + perimeter * 2 * (side_w + side_l)


# The kit's model

def test_kit_model_by_hand():
    print("cap_mim_m3_1 at tt, from these lines of the kit:")
    kit_line(NGSPICE / "sky130.lib.spice", '.include "r+c/res_typical__cap_typical.spice"', after=".lib tt")
    kit_line(NGSPICE / "sky130.lib.spice", '.include "r+c/res_typical__cap_typical__lin.spice"', after=".lib tt")
    kit_line(NGSPICE / "sky130.lib.spice", '.include "corners/tt.spice"', after=".lib tt")
    kit_line(NGSPICE / "corners/tt.spice", '.include "../all.spice"')
    kit_line(NGSPICE / "all.spice", "capacitors/sky130_fd_pr__model__cap_mim.model.spice")
    kit_line(NGSPICE / "r+c/res_typical__cap_typical__lin.spice", "camimc=  2.00e-15")
    kit_line(NGSPICE / "r+c/res_typical__cap_typical__lin.spice", "cpmimc = 0.19e-15")
    kit_line(NGSPICE / "r+c/res_typical__cap_typical.spice", "tol_m3 = 0.0")
    kit_line(NGSPICE / "sky130_fd_pr__model__r+c.model.spice", "m3_dw = -0.025u")
    model_file = Path("sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice")
    for text in ("wc = 'w+m3_dw*1e6+tol_m3*1e6'", "carea = 'camimc*(wc)*(lc)'", "cperim = 'cpmimc*((wc)+(lc))*2'",
                 "c1 c0       a 'czero'"):
        kit_line(model_file, text)
    kit_line("sky130A/libs.tech/magic/sky130A.tcl", "lmin 2.00 wmin 2.00",
             after="proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults")
    kit_line("sky130A/libs.tech/magic/sky130A.tcl", "lmax 30.0 wmax 30.0",
             after="proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults")

    model = capacitor.mim_model()
    print(f"read: C_A = {model.area:g} F/um2, C_P = {model.perimeter:g} F/um, d = {model.offset:g} um, "
          f"sides {model.width_limits} x {model.length_limits} um")
    assert (model.area, model.perimeter, model.offset) == pytest.approx((AREA, PERIMETER, OFFSET), rel=1e-9)
    assert model.width_limits == model.length_limits == (2.0, 30.0)
    print("on the drawn sides: C_P' = 0.19 + 2 x (-0.025) / 2 = 0.165 fF/um, "
          "C_0 = 2 x 0.025^2 - 4 x 0.19 x 0.025 = -0.01775 fF")
    assert model.drawn_perimeter == pytest.approx(0.165e-15, rel=1e-9)
    assert model.constant == pytest.approx(-0.01775e-15, rel=1e-9)
    for width, length in ((2, 2), (10, 20), (30, 30)):
        assert model.capacitance(width, length) == pytest.approx(by_hand(width, length), rel=1e-12)


def test_one_picofarad_by_hand():
    model = capacitor.mim_model()
    target = 1e-12

    # Solve Eq. 34 at r = 1 by hand: C_A X^2 + 4 C_P' X - (C - C_0) = 0
    reduced = target + 0.01775e-15
    exact = (-2 * 0.165e-15 + math.sqrt(4 * 0.165e-15 ** 2 + reduced * 2e-15)) / 2e-15
    print(f"1 pF square: X = {exact:.4f} um (Eq. 34), on the grid 22.195 um")
    assert exact == pytest.approx(22.1965, abs=1e-4)
    length = (reduced - 2 * 0.165e-15 * 22.195) / (2e-15 * 22.195 + 2 * 0.165e-15)
    print(f"Y = (C - C_0 - 2 C_P' X) / (C_A X + 2 C_P') = {length:.4f} um (Eq. 33), on the grid 22.2 um")
    assert round(length / 0.005) * 0.005 == pytest.approx(22.2)

    sized = capacitor.size_capacitor(target, 1.0, model=model)
    value = by_hand(22.195, 22.2)
    print(f"drawn 22.195 um x 22.2 um: 2 x 22.17 x 22.175 + 0.19 x 2 x 44.345 = {value * 1e15:.4f} fF")
    assert (sized.width, sized.length) == (22.195, 22.2)
    assert sized.value == pytest.approx(value, rel=1e-12)
    assert abs(sized.error / target) < 0.0013


def test_vga_mim_values():
    sized = sizing.size(design_plan())
    found = sized["capacitors"]
    print({name: (facts["width"], facts["length"], facts["drawn"]) for name, facts in found.items()})
    assert (found["vga_mim.decap_vcas"]["width"], found["vga_mim.decap_vcas"]["length"]) == (22.195, 22.2)
    assert (found["vga_mim.decap_vcmfb"]["width"], found["vga_mim.decap_vcmfb"]["length"]) == (11.055, 22.12)
    for facts in found.values():
        assert facts["drawn"] == pytest.approx(by_hand(facts["width"], facts["length"]), rel=1e-8)
        assert abs(facts["drawn"] / facts["capacitance"] - 1) < 0.0013
    print("top plates (c0) on the bias lines, bottom plates (c1) on the supplies")
    assert found["vga_mim.decap_vcas"]["pins"] == {"c0": "vcas", "c1": "vss"}
    assert found["vga_mim.decap_vcmfb"]["pins"] == {"c0": "vcmfb", "c1": "vdd"}


# Limits and refusals

@pytest.mark.parametrize("width, length", [(1.995, 10.0), (30.005, 10.0), (10.0, 1.995), (10.0, 30.005)])
def test_side_past_limit_refused(width, length):
    model = capacitor.mim_model()
    with pytest.raises(ValueError, match="outside the kit's limits") as caught:
        model.capacitance(width, length)
    print(f"{width} um x {length} um: {caught.value}")
    assert "sky130A.tcl:" in str(caught.value)


def test_sides_at_limits_taken():
    model = capacitor.mim_model()
    assert model.capacitance(2.0, 2.0) == pytest.approx(by_hand(2, 2), rel=1e-12)
    assert model.capacitance(30.0, 30.0) == pytest.approx(by_hand(30, 30), rel=1e-12)
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        model.capacitance(10.002, 10.0)


@pytest.mark.parametrize("value, aspect, words", [
    (20e-15, 8.0, "X must lie between"),
    (1.7e-12, 1.5, "X must lie between"),
    (1.83e-12, 1.0, "no allowed side pair makes it"),
    (9e-15, 1.0, "no allowed side pair makes it"),
])
def test_value_past_limits_refused(value, aspect, words):
    with pytest.raises(ValueError, match=words) as caught:
        capacitor.size_capacitor(value, aspect)
    print(f"{value:g} F at r = {aspect:g}: {caught.value}")


def test_largest_value_by_hand():
    largest = by_hand(30, 30)
    print(f"30 um x 30 um: {largest * 1e12:.6f} pF, so 1.83 pF is refused and 1.8 pF is drawn")
    assert capacitor.mim_model().most() == pytest.approx(largest, rel=1e-12)
    sized = capacitor.size_capacitor(1.8e-12)
    assert sized.width <= 30 and sized.length <= 30


@pytest.mark.parametrize("value", [0, 0.0, -1e-12, float("nan"), float("inf"), True, "1p", None])
def test_zero_and_negative_refused(value):
    with pytest.raises(ValueError, match="positive number of F"):
        capacitor.size_capacitor(value)


def test_area_by_eq_31():
    target, width = 0.5e-12, 10.0
    model = capacitor.mim_model()
    length = capacitor.length_of(target, width, model)
    area = width * length
    print(f"0.5 pF at X = 10 um: Y = {length:.4f} um (Eq. 33), so an area of {area:.3f} um2 must give X = 10 um back")
    sized = capacitor.size_capacitor(target, area=area, model=model)
    assert sized.width == pytest.approx(10.0, abs=0.005)
    assert sized.length == pytest.approx(length, abs=0.005)
    assert abs(sized.error / target) < 0.0013

    print("an area larger than the square that holds 0.5 pF is refused")
    with pytest.raises(ValueError, match="Eq. 31"):
        capacitor.size_capacitor(target, area=300.0, model=model)

    square = capacitor.aspect_width(target, 1.0, model) ** 2
    print(f"the square that holds 0.5 pF is {square:.1f} um2, and 2 % less needs a plate past 30 um")
    with pytest.raises(ValueError, match="X = 4.229 um and Y = 56.745 um") as caught:
        capacitor.size_capacitor(target, area=0.98 * square, model=model)
    print(caught.value)


def test_area_and_aspect_both_refused():
    with pytest.raises(ValueError, match="not both"):
        capacitor.size_capacitor(0.5e-12, aspect=1.0, area=250.0)
    for key, value in (("aspect", 0.0), ("aspect", -2.0), ("area", 0.0), ("area", float("nan"))):
        with pytest.raises(ValueError, match="positive number"):
            capacitor.size_capacitor(0.5e-12, **{key: value})


# layout.toml

def edited_case(tmp_path, old, new, name="layout.toml"):
    """A copy of a case of tests/cases/mim with one piece of text replaced."""
    shutil.copy(CASES / "decap.spice", tmp_path / "decap.spice")
    text = (CASES / name).read_text()
    assert old in text
    (tmp_path / name).write_text(text.replace(old, new, 1))
    return tmp_path / name


@pytest.mark.parametrize("old, new, line, words", [
    ("capacitance = 0.25e-12", "capacitance = 0", 14, "positive number of F"),
    ("capacitance = 0.25e-12", "capacitance = -1e-12", 14, "positive number of F"),
    ("capacitance = 0.25e-12", 'capacitance = "1p"', 14, "positive number of F"),
    ("aspect = 1.0", "aspect = 0.0", 15, "positive number"),
    ("aspect = 1.0", "area = -5.0", 15, "positive number"),
    ("aspect = 1.0", "aspect = 1.0\narea = 100.0", 16, "an aspect or an area, not both"),
    ("capacitance = 0.25e-12\naspect = 1.0", "aspect = 1.0", 14, "gives no capacitance"),
])
def test_layout_key_refused_at_its_line(tmp_path, old, new, line, words):
    path = edited_case(tmp_path, old, new)
    with pytest.raises(sizing.LayoutError) as caught:
        sizing.read_plan(path)
    print(caught.value)
    assert f"layout.toml:{line}:" in str(caught.value) and words in str(caught.value)


@pytest.mark.parametrize("old, new, words", [
    ("aspect = 1.0", "aspect = 1.0\nfolds = 2", "layout.toml:16: group first: folds is no key of capacitor groups"),
    ("capacitance = 0.25e-12", "capacitance = 2e-12", "layout.toml:14: group first, XC1 of "),
    ("capacitance = 0.25e-12", "capacitance = 2e-12", "no allowed side pair makes it"),
    ("aspect = 1.0", "aspect = 40.0", "layout.toml:14: group first"),
    ("aspect = 1.0", "aspect = 40.0", "X must lie between"),
    ('devices = ["C1"]', 'devices = ["C1", "C2"]', "layout.toml:13: group first: a capacitor group holds one"),
])
def test_capacitor_group_refused(tmp_path, old, new, words):
    path = edited_case(tmp_path, old, new)
    with pytest.raises(ValueError) as caught:
        sizing.size(sizing.read_plan(path))
    print(caught.value)
    assert words in str(caught.value)


def test_capacitance_on_resistor_group_refused(tmp_path):
    source = Path("tests/cases/resistors/pair_mirrored.toml")
    text = source.read_text()
    shutil.copy(source.parent / "cells.spice", tmp_path / "cells.spice")
    lines = text.rstrip("\n").splitlines() + ["capacitance = 1e-12"]
    (tmp_path / "pair.toml").write_text("\n".join(lines) + "\n")
    with pytest.raises(sizing.LayoutError) as caught:
        sizing.size(sizing.read_plan(tmp_path / "pair.toml"))
    print(caught.value)
    assert f"pair.toml:{len(lines)}:" in str(caught.value) and "key of capacitor groups" in str(caught.value)


def test_schematic_sides_kept():
    sized = sizing.size(sizing.read_plan(CASES / "schematic.toml"))
    cell = sized["cells"]["decap"]
    print(f"capacitors in no group keep W and L: {cell['capacitors']}")
    assert [(c["device"], c["width"], c["length"]) for c in cell["capacitors"]] == [("C2", 6.5, 17.25),
                                                                                    ("C1", 10.0, 10.0)]
    assert sized["capacitors"]["decap.C1"]["drawn"] == pytest.approx(by_hand(10, 10), rel=1e-8)
    assert not sized["notes"]


def test_schematic_side_past_limit_refused(tmp_path):
    path = edited_case(tmp_path, "schematic", "schematic", "schematic.toml")
    text = (tmp_path / "decap.spice").read_text().replace("W=10 L=10", "W=1.995 L=10")
    (tmp_path / "decap.spice").write_text(text)
    with pytest.raises(ValueError) as caught:
        sizing.size(sizing.read_plan(path))
    print(caught.value)
    assert "decap.spice:4:" in str(caught.value) and "outside the kit's limits" in str(caught.value)


def test_repeated_plate_refused(tmp_path):
    path = edited_case(tmp_path, "schematic", "schematic", "schematic.toml")
    text = (tmp_path / "decap.spice").read_text().replace("W=10 L=10 MF=1 m=1", "W=10 L=10 MF=2 m=2")
    (tmp_path / "decap.spice").write_text(text)
    with pytest.raises(ValueError, match="decap.spice:4: XC1 has m=2; draw each plate") as caught:
        sizing.size(sizing.read_plan(path))
    print(caught.value)


def test_capacitor_beside_resistor_refused(tmp_path):
    path = edited_case(tmp_path, "schematic", "schematic", "schematic.toml")
    text = (tmp_path / "decap.spice").read_text().replace(
        ".ends", "XR1 top1 vdd vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1\n.ends")
    (tmp_path / "decap.spice").write_text(text)
    with pytest.raises(ValueError, match="capacitors and other devices") as caught:
        sizing.size(sizing.read_plan(path))
    print(caught.value)


# A made-up kit

@pytest.fixture
def made_up_kit(monkeypatch, tmp_path):
    """Point PDK_ROOT at mim_good of tests/cases/kit, or at a copy of it with one file edited or removed."""
    def use(relative=None, old=None, new=None):
        root = KITS / "mim_good"
        if relative is not None:
            root = tmp_path / "kit"
            shutil.copytree(KITS / "mim_good", root)
            path = root / "sky130A" / relative
            if old is None:
                path.unlink()
            else:
                text = path.read_text()
                assert old in text
                path.write_text(text.replace(old, new, 1))
        print(f"PDK_ROOT = {root}")
        monkeypatch.setenv("PDK_ROOT", str(root))
        return root

    return use


def test_made_up_kit_by_hand(made_up_kit):
    made_up_kit()
    model = capacitor.mim_model()
    print(f"tt: {model}")
    print("camimc 1.5 fF/um2, cpmimc 0.25 fF/um, d = m3_dw + tol_m3 = -0.05 + 0.01 um; wmin 1.5, lmax 25")
    assert (model.area, model.perimeter, model.offset) == pytest.approx((1.5e-15, 0.25e-15, -0.04), rel=1e-9)
    assert (model.width_limits, model.length_limits) == ((1.5, 20.0), (2.0, 25.0))
    value = 1.5e-15 * 9.96 * 11.96 + 0.25e-15 * 2 * (9.96 + 11.96)
    assert model.capacitance(10, 12) == pytest.approx(value, rel=1e-12)
    with pytest.raises(ValueError, match="wmax 20"):
        model.capacitance(20.005, 12)
    model.capacitance(1.5, 24.995)

    print("hh: camimc 1.8 fF/um2, cpmimc 0.3 fF/um, d = -0.05 - 0.03 um")
    high = capacitor.mim_model("hh")
    assert (high.area, high.perimeter, high.offset) == pytest.approx((1.8e-15, 0.3e-15, -0.08), rel=1e-9)


LIN = "libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice"
MODEL = "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice"
TCL = "libs.tech/magic/sky130A.tcl"


@pytest.mark.parametrize("relative, old, new, words", [
    (MODEL, None, None, "sky130_fd_pr__cap_mim_m3_1.model.spice: the kit's model file is missing"),
    ("libs.tech/ngspice/sky130.lib.spice", None, None, "sky130.lib.spice: the kit's model file is missing"),
    (LIN, ".param\n+ camimc", "+ camimc", "res_typical__cap_typical__lin.spice:2: a continuation line with nothing"),
    (LIN, "cpmimc = 0.25e-15", "cpmimc = 0.25e-15*(", "res_typical__cap_typical__lin.spice:4: cannot read the value"),
    (LIN, "+ camimc = 1.5e-15  ; F/um2\n", "", "cap_mim_m3_1.model.spice:5: the parameter 'camimc' is not defined"),
    (MODEL, "carea = 'camimc*(wc)*(lc)'", "carea = 'camimc*(wc)*(lc)*(1+0.001*wc)'", "does not give"),
    (MODEL, "c1 c0       a 'czero' tc1 = 0", "c1 c0       a 'czero' tc1 = 1e-4", "model.spice:8: the capacitor"),
    ("libs.tech/ngspice/all.spice", ".include", "*.include", "defines .subckt sky130_fd_pr__cap_mim_m3_1"),
    (TCL, "proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults", "proc sky130::other_defaults", "sky130A.tcl: no proc"),
    (TCL, "wmax 20.0", "wmax twenty", "sky130A.tcl:2: proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults gives wmax"),
    (TCL, "lmin 2.00", "lmin 30.00", "sky130A.tcl:2: proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults gives lmin"),
])
def test_made_up_kit_faults_refused(made_up_kit, relative, old, new, words):
    made_up_kit(relative, old, new)
    with pytest.raises(ValueError) as caught:
        capacitor.mim_model()
    print(caught.value)
    assert words in str(caught.value)


def test_missing_kit_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ValueError, match="PDK_ROOT is not set"):
        capacitor.mim_model()


# ngspice

def ngspice_capacitance(folder, library, sides):
    """{instance: C in F} of cap_mim_m3_1 instances at tt, each read from its current at 1 MHz."""
    lines = ["cap_mim_m3_1 of the vga_mim capacitors at tt, C from the AC current at 1 MHz",
             f".lib {library} tt"]
    for index, (width, length) in enumerate(sides):
        lines += [f"v{index} top{index} 0 dc 0 ac 1",
                  f"x{index} top{index} 0 {kit.PREFIX}{capacitor.MODEL} w={width:g} l={length:g} m=1"]
    lines += [".control", "set num_threads=1", "ac lin 1 1e6 1e6"]
    lines += [f"let c{index} = imag(-i(v{index})) / (2 * pi * 1e6)" for index in range(len(sides))]
    lines += [f"print {' '.join(f'c{index}' for index in range(len(sides)))}", ".endc", ".end"]
    (folder / "mim.sp").write_text("\n".join(lines) + "\n")
    kit.write_spice_init(folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    print(f"running ngspice -b mim.sp in {folder} with {library}")
    run = subprocess.run(["ngspice", "-b", "mim.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                         timeout=300)
    (folder / "mim.out").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stdout + run.stderr
    found = dict(re.findall(r"^c(\d+)\s*=\s*(\S+)", run.stdout, re.M))
    assert len(found) == len(sides), run.stdout
    return [float(found[str(index)]) for index in range(len(sides))]


@pytest.mark.ngspice
@pytest.mark.parametrize("library", ["ngspice", "combined"])
def test_drawn_value_against_ngspice(library):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the MiM values cannot be simulated")
    sized = sizing.size(design_plan())["capacitors"]
    names = sorted(sized)
    folder = RUNS / library
    folder.mkdir(parents=True, exist_ok=True)
    path = kit.kit_root("the test") / "sky130A/libs.tech" / library / "sky130.lib.spice"
    values = ngspice_capacitance(folder, path, [(sized[name]["width"], sized[name]["length"]) for name in names])
    for name, value in zip(names, values):
        drawn = sized[name]["drawn"]
        print(f"{name}: drawn {drawn * 1e15:.3f} fF, ngspice with the {library} library {value * 1e15:.3f} fF, "
              f"{100 * (drawn / value - 1):+.3f} %")
        assert abs(drawn / value - 1) < 0.01


# Drawing

def region(layout, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))


def test_drawn_plates_at_rule_enclosures(tmp_path):
    sized = sizing.size(sizing.read_plan(CASES / "layout.toml"))
    cell = sized["cells"]["decap"]
    layout, drawn = draw.draw_cell("decap", cell)
    path = draw.write_gds(layout, tmp_path / "decap.gds")
    print(f"wrote {path}: {drawn['width_um']} x {drawn['height_um']} um")
    read = kdb.Layout()
    read.read(str(path))
    top = read.cell("decap")
    met3, capm, via3, met4 = (region(read, top, layer) for layer in ("met3", "capm", "via3", "met4"))
    assert met3.count() == capm.count() == met4.count() == 2

    print("capm.3: met3 beyond capm by 0.14 um on every side")
    for plate in capm.each():
        bottom = [box for box in met3.each() if box.bbox().contains(plate.bbox().center())][0]
        assert bottom.bbox() == plate.bbox().enlarged(nm(rules.M3_ENCLOSE_CAPM), nm(rules.M3_ENCLOSE_CAPM))

    print("via3.1 and via3.2: 0.2 um cuts 0.2 um apart; capm.4: 0.14 um of capm; m4.3: 0.065 um of met4")
    assert all(box.bbox().width() == box.bbox().height() == nm(rules.VIA3_SIZE) for box in via3.each())
    assert via3.space_check(nm(rules.VIA3_SPACE)).is_empty()
    assert capm.enclosing_check(via3, nm(rules.CAPM_ENCLOSE_VIA3)).is_empty()
    assert (via3 - capm).is_empty()
    for metal in met4.each():
        cuts = via3 & kdb.Region(metal.bbox())
        assert metal.bbox() == cuts.bbox().enlarged(nm(rules.M4_ENCLOSE_VIA3), nm(rules.M4_ENCLOSE_VIA3))
        plate = [box for box in capm.each() if box.bbox().contains(metal.bbox().center())][0].bbox()
        pitch = nm(rules.VIA3_SIZE + rules.VIA3_SPACE)
        assert cuts.bbox().left - plate.left < nm(rules.CAPM_ENCLOSE_VIA3) + pitch
        assert plate.right - cuts.bbox().right < nm(rules.CAPM_ENCLOSE_VIA3) + pitch

    print("capm.2b: bottom plates 1.2 um apart")
    plates_x = sorted((box.bbox().left, box.bbox().right) for box in met3.each())
    assert plates_x[1][0] - plates_x[0][1] == nm(rules.PLATE_SPACE)

    print("top nets labelled on met4, bottom nets on met3 outside the top plate")
    labels = {}
    for layer in ("met3_label", "met4_label"):
        for shape in top.shapes(read.layer(*LAYERS[layer])).each():
            labels[shape.text.string] = (layer, shape.text.trans.disp)
    assert {net: layer for net, (layer, _) in labels.items()} == {"top1": "met4_label", "top2": "met4_label",
                                                                 "vss": "met3_label", "vdd": "met3_label"}
    for net, (layer, point) in labels.items():
        inside = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (inside & (met4 if layer == "met4_label" else met3)).is_empty()
        if layer == "met3_label":
            assert (inside & capm).is_empty()

    print("the predicted footprint is the drawn bounding box")
    footprint = plates.footprint(cell)
    assert (footprint["width_um"], footprint["height_um"]) == (top.dbbox().width(), top.dbbox().height())


def test_net_on_two_plates_refused():
    cell = {"ports": ["a", "b", "c"], "capacitors": [
        {"device": "C1", "group": "C1", "top": "a", "bottom": "c", "width": 5.0, "length": 5.0},
        {"device": "C2", "group": "C2", "top": "b", "bottom": "c", "width": 5.0, "length": 5.0}]}
    with pytest.raises(ValueError, match="the net c lies on the plates of C1 and C2"):
        draw.draw_cell("two", cell)


# Extraction

def extracted(cell):
    """(capacitors [(top, bottom, w, l)], {frozenset(nets): wiring F}) of signoff's extraction of a VGA cell."""
    subprocess.run(["make", "all"], check=True)
    print(f"signoff extract signoff/vga.toml {cell}")
    subprocess.run(["signoff", "extract", "signoff/vga.toml", cell], check=True, capture_output=True)
    text = Path(f"build/extracted/{cell}.spice").read_text()
    devices = [(top, bottom, float(width), float(length)) for top, bottom, length, width in re.findall(
        rf"^X\S+ (\S+) (\S+) {kit.PREFIX}{capacitor.MODEL} l=(\S+) w=(\S+)", text, re.M)]
    wiring = {}
    for one, other, value in re.findall(r"^Cw\S* (\S+) (\S+) (\S+)", text, re.M):
        key = frozenset((one, other))
        wiring[key] = wiring.get(key, 0) + float(value)
    return devices, wiring


@pytest.mark.magic
def test_magic_puts_the_top_plate_first():
    devices, _ = extracted("vga_mim")
    print(f"extracted: {devices}")
    assert sorted(devices) == [("vcas", "vss", 22.195, 22.2), ("vcmfb", "vdd", 11.055, 22.12)]


@pytest.mark.magic
@pytest.mark.xfail(strict=True, reason="listed miss plan:sizer:mim_fringe: Magic adds about 0.47 fF per um of "
                                      "top-plate edge between the plates, beside the kit's own perimeter term")
def test_extracted_plates_within_one_percent():
    devices, wiring = extracted("vga_mim")
    model = capacitor.mim_model()
    for top, bottom, width, length in devices:
        device = model.capacitance(width, length)
        beside = wiring.get(frozenset((top, bottom)), 0)
        print(f"{top} to {bottom}: device {device * 1e15:.2f} fF and {beside * 1e15:.2f} fF of wiring, "
              f"{100 * beside / device:.2f} % more")
        assert beside / device < 0.01
