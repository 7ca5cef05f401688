"""Strips of res_xhigh_po"""

import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from doorstep import kit, resistor, rules

KITS = Path(__file__).parent / "cases" / "kit"
BRANCHES = Path(__file__).parent / "cases" / "resistor" / "vga_branches.toml"
RUNS = Path("build/tests/ngspice")
MODELS = "continuous/models_resistors.spice"
STRIP = ".subckt  sky130_fd_pr__res_xhigh_po "


def kit_line(relative, text, after=None):
    """The number of the first line of a kit file that holds text (after a line holding after), printed."""
    path = kit.library_root() / relative
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if after in line) if after else 0
    for number, line in enumerate(lines[start:], start + 1):
        if text in line:
            print(f"  {relative}:{number}: {line.strip()}")
            return number
    raise AssertionError(f"{path} holds no line with '{text}'")


def head_factor(temperature):
    """The temperature factor of the reshead card: tc1 = -4.3e-4, tc2 = -1.3e-5, tnom = 25."""
    delta = temperature - 25
    return 1 - 4.3e-4 * delta - 1.3e-5 * delta ** 2


def strip_by_hand(width, length, sheet=2000.0, head=1.0, temperature=27.0):
    """(heads, body) of one strip in ohm, written out from the kit's lines at sw_polycd = 0."""
    narrowing = 0.0672 * max(0.69 - width, 0)
    heads = 2 * 188.2 / (width - 0.056 - narrowing + 1.41) * head * head_factor(temperature)
    body = sheet * (length - 0.0592) / (width - 0.056 - narrowing)
    return heads, body


def test_kit_strip_by_hand():
    print("res_xhigh_po at tt, from these lines of the kit:")
    kit_line("sky130.lib.spice", ".include continuous/parameters_res_nom.spice", after=".lib tt")
    kit_line("sky130.lib.spice", ".include continuous/parameters_fet_tt.spice", after=".lib tt")
    kit_line("continuous/parameters_res_nom.spice", "sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*0.0}")
    kit_line("continuous/parameters_res_nom.spice", "sw_poly_head_res = {1.0+corner_factor*0.0}")
    kit_line("continuous/parameters_fet_tt.spice", "sw_polycd = {0.0+corner_factor*0.0}")
    for text in ("leff = {l-0.0592}", "weff = {w-0.056+2*sw_polycd}",
                 "rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}",
                 "rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}",
                 "rend1 r0 t1 reshead r = {rhead}", "rbody t1 t2 resbody r = {rbody*(1-bp2",
                 ".model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25"):
        kit_line(MODELS, text, after=STRIP)
    model = resistor.strip_model()

    # Work out one 1.41 um strip of 10 um at 27 C
    factor = 1 - 4.3e-4 * 2 - 1.3e-5 * 4
    heads = 2 * 188.2 / (1.41 - 0.056 + 1.41) * factor
    body = 2000 * (10 - 0.0592) / (1.41 - 0.056)
    print(f"heads 2 x 188.2 / 2.764 x {factor:.6f} = {heads:.3f} ohm, body 2000 x 9.9408 / 1.354 = {body:.2f} ohm, "
          f"R = {heads + body:.2f} ohm; the model reads {model.resistance(1.41, 10):.2f} ohm")
    assert model.resistance(1.41, 10) == pytest.approx(heads + body, rel=1e-12)
    assert heads + body == pytest.approx(14819.66, abs=0.01)
    assert (model.sheet, model.width_offset, model.length_offset) == pytest.approx((2000, 0.056, 0.0592), rel=1e-9)
    assert model.heads(1.41) == pytest.approx(heads, rel=1e-12)
    assert model.narrowing(1.41) == pytest.approx(0, abs=1e-9)

    # Work out the narrow-strip term at 0.35 um
    narrowing = 0.0672 * (0.69 - 0.35)
    heads = 2 * 188.2 / (0.35 - 0.056 - narrowing + 1.41) * factor
    body = 2000 * (10 - 0.0592) / (0.35 - 0.056 - narrowing)
    print(f"0.35 um: narrowing 0.0672 x 0.34 = {narrowing:.6f} um, R = {heads:.3f} + {body:.2f} ohm")
    assert model.narrowing(0.35) == pytest.approx(narrowing, rel=1e-9)
    assert model.resistance(0.35, 10) == pytest.approx(heads + body, rel=1e-12)

    # Compare the plan's figure, which is the model at its tnom of 25 C
    plan = resistor.strip_model("tt", 25)
    slope = 2000 / 1.354
    intercept = 2 * 188.2 / 2.764 - 0.0592 * slope
    print(f"at 25 C: {slope:.1f} ohm/um times l plus {intercept:.1f} ohm, as the plan says (1477 and 49)")
    assert plan.slope(1.41) == pytest.approx(slope, rel=1e-9)
    assert plan.resistance(1.41, 10) - 10 * plan.slope(1.41) == pytest.approx(intercept, rel=1e-9)
    assert (round(slope), round(intercept)) == (1477, 49)


def test_kit_widths():
    print("fixed-width subcircuits of the kit:")
    for name in ("0p35", "0p69", "1p41", "2p85", "5p73"):
        kit_line("rescap/sky130_fd_pr__model__res.model.spice", f".subckt sky130_fd_pr__res_xhigh_po_{name} ")
    model = resistor.strip_model()
    print(f"widths {model.widths} um, least {model.least_width} um, matched {model.matched_width} um")
    assert model.widths == (0.35, 0.69, 1.41, 2.85, 5.73)
    assert model.least_width == 0.35
    assert model.matched_width == 1.41


@pytest.mark.parametrize("corner, parameters, sheet, head", [
    ("ll", "parameters_res_low.spice", 1700.0, 0.875),
    ("hh", "parameters_res_high.spice", 2300.0, 1.125),
])
def test_resistor_corners_by_hand(corner, parameters, sheet, head):
    print(f"{corner}, from these lines of the kit:")
    kit_line("sky130.lib.spice", f".include continuous/{parameters}", after=f".lib {corner}")
    kit_line(f"continuous/{parameters}", "sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*")
    kit_line(f"continuous/{parameters}", "sw_poly_head_res = {1.0+corner_factor*")
    model = resistor.strip_model(corner)
    heads, body = strip_by_hand(1.41, 10, sheet, head)
    print(f"R_sq = {sheet:g} ohm, heads x {head:g}: R = {heads:.3f} + {body:.2f} = {heads + body:.2f} ohm")
    assert model.sheet == pytest.approx(sheet, rel=1e-9)
    assert model.resistance(1.41, 10) == pytest.approx(heads + body, rel=1e-12)


def test_resistor_corners_in_order():
    values = {corner: resistor.strip_model(corner).resistance(1.41, 10) for corner in ("ll", "tt", "hh")}
    print(f"1.41 um x 10 um: {values}")
    assert values["ll"] < values["tt"] < values["hh"]


@pytest.fixture
def made_up_kit(monkeypatch):
    """Point PDK_ROOT at a tree of tests/cases/kit."""
    def use(name):
        print(f"PDK_ROOT = {KITS / name}")
        monkeypatch.setenv("PDK_ROOT", str(KITS / name))

    return use


def test_made_up_kit_by_hand(made_up_kit):
    made_up_kit("res_good")
    model = resistor.strip_model()
    print(f"tt: {model}")
    assert model.widths == (0.5, 1.0, 2.2)
    assert (model.sheet, model.width_offset, model.length_offset) == pytest.approx((1000, 0.2, 0.1), rel=1e-9)

    # Work out a 1.0 um strip of 10 um, and the narrow term at 0.5 um
    heads = 2 * 100 / (1.0 - 0.2 + 1)
    body = 1000 * (10 - 0.1) / (1.0 - 0.2)
    print(f"1.0 um x 10 um: {heads:.3f} + {body:.2f} ohm; 0.5 um loses 0.1 x 0.5 = 0.05 um more")
    assert model.resistance(1.0, 10) == pytest.approx(heads + body, rel=1e-12)
    assert model.narrowing(0.5) == pytest.approx(0.05, rel=1e-9)
    assert model.heads(0.5) == pytest.approx(2 * 100 / (0.5 - 0.2 - 0.05 + 1), rel=1e-12)

    print("exactly 200% of the least width 0.5 um is 1.0 um, which is allowed for matched strips")
    assert model.matched_width == 1.0

    # Read the low corner and a hot strip
    low = resistor.strip_model("ll")
    print(f"ll: R_sq 1000 - 200 = 800 ohm, heads x 0.5: {low.resistance(1.0, 10):.2f} ohm")
    assert low.resistance(1.0, 10) == pytest.approx(heads * 0.5 + body * 0.8, rel=1e-12)
    hot = resistor.strip_model("tt", 77)
    factor = 1 + 0.001 * 50 + 1e-5 * 50 ** 2
    print(f"77 C: heads x (1 + 0.001 x 50 + 1e-5 x 50^2) = x {factor:g}, and the body reads a node voltage, "
          f"so ngspice drops its card's tc1 = 0.01")
    assert hot.resistance(1.0, 10) == pytest.approx(heads * factor + body, rel=1e-12)


@pytest.mark.parametrize("name, corner, words", [
    ("res_missing_models", "tt", "continuous/models_resistors.spice: the kit's model file is missing"),
    ("res_missing_widths", "tt", "rescap/sky130_fd_pr__model__res.model.spice: the kit's model file is missing"),
    ("res_no_subckt", "tt", "continuous/models_resistors.spice: no subcircuit sky130_fd_pr__res_xhigh_po"),
    ("res_no_parameter", "tt", "continuous/models_resistors.spice:17: the parameter "
                               "'sw_sky130_fd_pr__res_xhigh_po_rs' is not defined"),
    ("res_garbled_value", "tt", "continuous/models_resistors.spice:16: cannot read the value"),
    ("res_garbled_line", "tt", "continuous/models_resistors.spice:22: cannot read the resistor line"),
    ("res_open_path", "tt", "continuous/models_resistors.spice:9: the resistors of sky130_fd_pr__res_xhigh_po "
                            "do not form one series path from r0 to r1"),
    ("res_wrong_width", "tt", "sky130_fd_pr__model__res.model.spice:7: sky130_fd_pr__res_xhigh_po_1p00 sets "
                              "w = 1.05, which its name does not say"),
    ("res_no_widths", "tt", "sky130_fd_pr__model__res.model.spice: no fixed-width subcircuit of "
                            "sky130_fd_pr__res_xhigh_po"),
    ("res_good", "nocorner", "sky130.lib.spice: no section .lib nocorner"),
    ("res_good", "nomodels", "sky130.lib.spice: the section .lib nomodels does not include "
                             "continuous/models_resistors.spice"),
])
def test_faulty_kit_refused(made_up_kit, name, corner, words):
    made_up_kit(name)
    with pytest.raises(resistor.ModelError) as caught:
        resistor.strip_model(corner)
    print(f"  {caught.value}")
    assert str(caught.value).startswith(str(KITS / name / "sky130A/libs.tech/combined"))
    assert words in str(caught.value)


def test_missing_kit_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        resistor.strip_model()
    with pytest.raises(ValueError, match="no number of degrees"):
        resistor.strip_model("tt", math.nan)


def test_length_on_grid():
    model = resistor.strip_model()
    step = model.slope(1.41) * rules.GRID / 2
    print(f"half a grid step of a 1.41 um strip: {model.slope(1.41):.2f} ohm/um x 2.5 nm = {step:.2f} ohm")
    assert step == pytest.approx(2000 / 1.354 * 0.0025, rel=1e-9)
    for width in model.widths:
        for value in (7000.0, 12345.6, 98765.4):
            exact = model.exact_length(value, width)
            length = model.length(value, width)
            error = model.resistance(width, length) - value
            print(f"  {value:g} ohm at {width:g} um: {exact:.5f} um drawn as {length:g} um, {error:+.2f} ohm")
            assert model.resistance(width, exact) == pytest.approx(value, rel=1e-12)
            assert rules.on_grid(length) and abs(length - exact) <= rules.GRID / 2 + 1e-12
            assert abs(error) <= model.slope(width) * rules.GRID / 2 * (1 + 1e-9)


@pytest.mark.parametrize("width, length", [(1.41, 0.05), (1.41, -1.0), (1.40, 10.0), (1.411, 10.0), (True, 10.0)])
def test_bad_strip_refused(width, length):
    model = resistor.strip_model()
    with pytest.raises(ValueError) as caught:
        model.resistance(width, length)
    print(f"  {width!r} x {length!r}: {caught.value}")


@pytest.mark.parametrize("value", [0, -100.0, math.inf, math.nan, "5k"])
def test_bad_value_refused(value):
    model = resistor.strip_model()
    with pytest.raises(ValueError) as caught:
        resistor.size_strips(value, 1.41, model, count=1)
    print(f"  {value!r}: {caught.value}")


def test_five_squares_edge():
    model = resistor.strip_model()
    five = model.resistance(1.41, 7.05)
    under = model.resistance(1.41, 7.045)
    print(f"7.05 um at 1.41 um is 5 squares ({five:.2f} ohm), 7.045 um is {7.045 / 1.41:.4f} squares ({under:.2f} ohm)")

    sized = resistor.size_strips(five, 1.41, model)
    print(f"  {five:.2f} ohm: {sized.describe()}")
    assert (sized.count, sized.length) == (1, 7.05)
    sized = resistor.size_strips(under, 1.41, model)
    print(f"  {under:.2f} ohm: {sized.describe()}, {sized.squares:.3f} squares each")
    assert sized.count == 2 and sized.length == model.length(2 * under, 1.41) and sized.squares >= 5

    with pytest.raises(ValueError, match="so it needs 2 strips or more"):
        resistor.size_strips(under, 1.41, model, count=1)
    assert resistor.size_strips(under, 1.41, model, count=3).count == 3

    # Check a drawn strip just under and at 5 squares
    short = resistor.Strips("r1", under, 1.41, 7.045, 1, under)
    with pytest.raises(resistor.MatchingError) as caught:
        resistor.check_matched({"r1": short}, model=model)
    print(f"  {caught.value}")
    assert "every strip >= 5 squares: r1 (7.045 um at 1.41 um, 4.996 squares)" in str(caught.value)
    resistor.check_matched({"r1": resistor.Strips("r1", five, 1.41, 7.05, 1, five)}, model=model)


def test_parallel_strips_by_hand():
    model = resistor.strip_model()
    heads, body = strip_by_hand(1.41, 7.05)
    shortest = heads + body
    count = math.ceil(shortest / 639)
    print(f"the shortest 1.41 um strip (7.05 um) reads {shortest:.2f} ohm, so 639 ohm needs "
          f"ceil({shortest:.2f} / 639) = {count} strips")
    assert count == 17

    # Solve one strip of 17 x 639 ohm
    exact = 0.0592 + (17 * 639 - strip_by_hand(1.41, 1)[0]) * 1.354 / 2000
    sized = resistor.size_strips(639, 1.41, model)
    print(f"  each strip {17 * 639} ohm: L = 0.0592 + (10863 - heads) x 1.354 / 2000 = {exact:.5f} um, "
          f"drawn {sized.describe()}, {sized.value:.3f} ohm")
    assert (sized.count, sized.length) == (17, round(exact / 0.005) * 0.005)
    assert sized.value == pytest.approx(639, abs=model.slope(1.41) * rules.GRID / 2 / 17)
    assert model.exact_length(16 * 639, 1.41) < 7.05


def test_matched_width_edge():
    model = resistor.strip_model()
    print("200% of 0.35 um is 0.70 um: 0.69 um is under it, 1.40 um is no width of the kit, 1.41 um passes")
    for width, words in ((0.69, "width >= 200% of the minimum: r1 (0.69 um) under 0.7 um"),
                         (1.40, "a width the kit allows: r1 (1.4 um), where only 0.35, 0.69, 1.41, 2.85, 5.73 um")):
        strips = resistor.Strips("r1", 20000, width, 30.0, 1, 20000)
        with pytest.raises(resistor.MatchingError) as caught:
            resistor.check_matched({"r1": strips}, model=model)
        print(f"  {caught.value}")
        assert words in str(caught.value)
    with pytest.raises(resistor.MatchingError, match="width >= 200% of the minimum"):
        resistor.size_matched({"r1": 20000}, width=0.69, model=model)
    with pytest.raises(ValueError, match="only the widths"):
        resistor.size_matched({"r1": 20000}, width=1.40, model=model)
    sized = resistor.size_matched({"r1": 20000}, model=model)
    assert sized["r1"].width == 1.41


@pytest.mark.parametrize("order", [("ra", "rb"), ("rb", "ra")])
def test_one_width_per_array(order):
    model = resistor.strip_model()
    widths = dict(zip(order, (1.41, 2.85)))
    sized = {name: resistor.size_strips(20000, widths[name], model, name=name) for name in order}
    with pytest.raises(resistor.MatchingError) as caught:
        resistor.check_matched(sized, model=model)
    print(f"  {caught.value}")
    narrow, wide = (name for name in order if widths[name] == 1.41), (name for name in order if widths[name] == 2.85)
    assert f"one width per array: {next(narrow)} at 1.41 um and {next(wide)} at 2.85 um" in str(caught.value)


@pytest.mark.parametrize("pair", [("ra", "rb"), ("rb", "ra")])
def test_unequal_pair_refused(pair):
    model = resistor.strip_model()
    sized = {"ra": resistor.Strips("ra", 11316, 1.41, 7.63, 1, 11316),
             "rb": resistor.Strips("rb", 11316, 1.41, 7.635, 1, 11316)}
    with pytest.raises(resistor.MatchingError) as caught:
        resistor.check_matched(sized, [pair], model)
    print(f"  {caught.value}")
    assert "equal strips within each matched pair" in str(caught.value)
    assert all(name in str(caught.value) for name in pair)

    values = dict(zip(pair, (5000.0, 5001.0)))
    with pytest.raises(resistor.MatchingError) as caught:
        resistor.size_matched(values, [pair], model=model)
    print(f"  {caught.value}")
    assert f"{pair[0]} ({values[pair[0]]:g} ohm) and {pair[1]} ({values[pair[1]]:g} ohm)" in str(caught.value)
    with pytest.raises(resistor.MatchingError, match="unequal strip counts"):
        resistor.size_matched({"ra": 5000.0, "rb": 5000.0}, [pair], counts={pair[0]: 3}, model=model)


def test_bad_group_refused():
    model = resistor.strip_model()
    cases = [(dict(values={}), "at least one resistor"),
             (dict(values={"ra": 5000.0}, pairs=[("ra", "rc")]), "rc is no resistor"),
             (dict(values={"ra": 5000.0, "rb": 5000.0}, pairs=[("ra", "ra")]), "two different resistors"),
             (dict(values={"ra": 5000.0, "rb": 5000.0, "rc": 5000.0}, pairs=[("ra", "rb"), ("rb", "rc")]),
              "one matched pair only"),
             (dict(values={"ra": 5000.0}, width=1.41, areas={"ra": 100.0}), "not both"),
             (dict(values={"ra": -5000.0}), "ra: a resistance of -5000.0 ohm")]
    for arguments, words in cases:
        with pytest.raises(ValueError) as caught:
            resistor.size_matched(model=model, **arguments)
        print(f"  {caught.value}")
        assert words in str(caught.value)


def test_area_sizing_by_hand():
    model = resistor.strip_model()
    sheet, offset = 2000.0, 0.056

    # Work Eqs. 28 and 29 for 20 kOhm in 10 um2
    ratio = sheet / 20000
    length = (-offset + math.sqrt(offset ** 2 + 4 * 10 * ratio)) / (2 * ratio)
    width = ratio * length + offset
    print(f"20 kOhm in 10 um2: L = (-0.056 + sqrt(0.056^2 + 4 x 10 x 0.1)) / 0.2 = {length:.4f} um, "
          f"W = 0.1 L + 0.056 = {width:.4f} um, so 1.41 um")
    assert resistor.area_length(20000, 10, model) == pytest.approx(length, rel=1e-9)
    assert resistor.area_width(20000, length, model) == pytest.approx(width, rel=1e-9)
    assert width * length == pytest.approx(10, rel=1e-9)
    sized = resistor.size_for_area(20000, 10, model)
    assert (sized.width, sized.length, sized.count) == (1.41, model.length(20000, 1.41), 1)

    # Round a width just under and just over 1.41 um
    for wanted, kept in ((1.40, 1.41), (1.41, 1.41), (1.42, 2.85)):
        length = (wanted - offset) / ratio
        sized = resistor.size_for_area(20000, wanted * length, model)
        print(f"  A = {wanted * length:.4f} um2 gives W = {wanted} um, drawn at {sized.width} um x {sized.length} um")
        assert sized.width == kept
        assert sized.length == model.length(20000, kept)

    # Refuse a length under 5 squares of 0.35 um, and a width over 5.73 um
    for wanted, words in ((1.749, "under the least length of 1.75 um"), (1.751, None),
                          (60.0, "wider than the widest strip the kit allows")):
        area = (ratio * wanted + offset) * wanted
        if words is None:
            assert resistor.size_for_area(20000, area, model).width == 0.35
            continue
        with pytest.raises(ValueError, match=words) as caught:
            resistor.size_for_area(20000, area, model)
        print(f"  {caught.value}")
    with pytest.raises(ValueError, match="under the least length of 7.05 um"):
        resistor.size_for_area(20000, 3.0, model, matched=True)
    assert resistor.size_for_area(20000, 3.0, model).width == 0.69
    for area in (0, -1.0, math.nan):
        with pytest.raises(ValueError, match="cannot hold a resistor"):
            resistor.size_for_area(20000, area, model)


@pytest.mark.parametrize("areas", [{"ra": 10.0, "rb": 20.0}, {"ra": 20.0, "rb": 10.0}])
def test_group_takes_widest_area(areas):
    model = resistor.strip_model()
    alone = {name: resistor.size_for_area(20000, area, model, matched=True).width for name, area in areas.items()}
    sized = resistor.size_matched({"ra": 20000.0, "rb": 20000.0}, areas=areas, model=model)
    print(f"  areas {areas}: alone {alone}, together {[strips.describe() for strips in sized.values()]}")
    assert sorted(alone.values()) == [1.41, 2.85]
    assert {strips.width for strips in sized.values()} == {2.85}


def test_series_count_by_hand():
    # Work Eq. 30 for 100 um of 1.41 um strips at 0.5 um separation, square
    root = (0.5 + math.sqrt(0.5 ** 2 + 4 * 100 * 1 * (0.5 + 1.41))) / (2 * 1 * (0.5 + 1.41))
    print(f"m = (0.5 + sqrt(0.25 + 4 x 100 x 1.91)) / 3.82 = {root:.4f}, so 7")
    assert root == pytest.approx(7.368, abs=1e-3)
    assert resistor.series_count(100, 1.41, 0.5, 1) == 7
    for count in (7, 8):
        aspect = (100 / count) / (count * 1.41 + (count - 1) * 0.5)
        print(f"  {count} strips: {100 / count:.2f} um long over {count * 1.41 + (count - 1) * 0.5:.2f} um, "
              f"r = {aspect:.3f}")

    # Round a root just under and just over 2.5
    for root, count in ((2.49, 2), (2.51, 3), (0.3, 1)):
        length = 1.91 * root ** 2 - 0.5 * root
        print(f"  L = 1.91 m^2 - 0.5 m = {length:.4f} um puts the root at {root}, so {count}")
        assert resistor.series_count(length, 1.41, 0.5, 1) == count
    for arguments in ((0, 1.41, 0.5, 1), (100, 1.41, 0, 1), (100, 1.41, 0.5, -1), (math.nan, 1.41, 0.5, 1)):
        with pytest.raises(ValueError, match="Eq. 30 needs a positive"):
            resistor.series_count(*arguments)


def read_branches():
    table = tomllib.loads(BRANCHES.read_text())
    return table["width"], table["load"], table["branch"]


def test_vga_branches():
    model = resistor.strip_model()
    width, load, branches = read_branches()
    heads, body = strip_by_hand(width, 5 * width)
    shortest = heads + body
    print(f"the shortest {width} um strip (5 squares) reads {heads:.2f} + {body:.2f} = {shortest:.2f} ohm")
    values = {f"{branch['name']}{side}": branch["total"] / 2 for branch in branches for side in "ab"}
    pairs = [(f"{branch['name']}a", f"{branch['name']}b") for branch in branches]
    least = resistor.size_matched(values, pairs, model=model)
    planned = resistor.size_matched(values, pairs, counts={name: branch["strips_per_half"] for branch in branches
                                                           for name in (f"{branch['name']}a", f"{branch['name']}b")},
                                    model=model)

    print(f"{'branch':>6} {'total':>6} {'half':>7}  {'plan':<24} {'least':>5}  {'sized':<24} value (error)")
    for branch in branches:
        half = branch["total"] / 2
        count = math.ceil(shortest / half)
        ours, theirs = least[f"{branch['name']}a"], planned[f"{branch['name']}a"]
        print(f"{branch['name']:>6} {branch['total']:6d} {half:7.1f}  {theirs.describe():<24} {count:5d}  "
              f"{ours.describe():<24} {ours.value:.2f} ohm ({ours.error:+.2f})")
        assert ours.count == count
        assert branch["strips_per_half"] >= count
        for strips in (ours, theirs):
            assert strips.width == width and strips.squares >= 5
            assert abs(strips.error) <= model.slope(width) * rules.GRID / 2 / strips.count * (1 + 1e-9)
    differ = [branch["name"] for branch in branches if branch["strips_per_half"] != least[branch["name"] + "a"].count]
    print(f"the plan takes one strip more than the least in branches {', '.join(differ)}")

    # Work out the load of three parallel 8.9 um strips
    heads, body = strip_by_hand(width, load["length"])
    value = (heads + body) / load["strips"]
    print(f"R_L: ({heads:.2f} + 2000 x (8.9 - 0.0592) / 1.354) / 3 = {value:.2f} ohm")
    assert model.resistance(width, load["length"]) / load["strips"] == pytest.approx(value, rel=1e-12)
    assert value == pytest.approx(4398, abs=1)


def ngspice_deck(library, strips):
    """A deck of one 10 mV source on each set of parallel strips, at 27 C and at 85 C."""
    lines = ["* res_xhigh_po strips against the strip model", f".lib {library} tt", ".temp 27"]
    for name, (width, length, count) in strips.items():
        lines.append(f"v{name} {name} 0 dc 0.01")
        suffix = f"{width:.2f}".replace(".", "p")
        lines += [f"x{name}_{index} {name} 0 0 sky130_fd_pr__res_xhigh_po_{suffix} l={length:g}"
                  for index in range(count)]
    lines += [".control", "set num_threads=1", "set rndseed=1"]
    for temperature in (27, 85):
        lines += [f"option temp={temperature}", "op"]
        lines += [f"let r_{name}_{temperature} = -0.01 / i(v{name})" for name in strips]
        lines += [f"print r_{name}_{temperature}" for name in strips]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.ngspice
def test_ngspice_strips():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the strips cannot be simulated")
    model = resistor.strip_model()
    branch = resistor.size_strips(639, 1.41, model)
    strips = {f"w{rules.nm(width)}": (width, 10.0, 1) for width in model.widths}
    strips["branch"] = (branch.width, branch.length, branch.count)
    strips["load"] = (1.41, 8.9, 3)

    # Run ngspice once, with the kit's init file
    run_folder = RUNS / "resistor"
    run_folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.library_root().parent / "ngspice" / "spinit", run_folder / ".spiceinit")
    deck = run_folder / "strips.sp"
    deck.write_text(ngspice_deck(kit.library_root() / "sky130.lib.spice", strips))
    print(f"running ngspice -b {deck}")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=run_folder, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    (run_folder / "strips.out").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = {key: float(value) for key, value in re.findall(r"^r_(\w+) = (\S+)$", run.stdout, flags=re.M)}
    assert len(found) == 2 * len(strips), f"ngspice printed {sorted(found)}"

    for temperature in (27, 85):
        hot = resistor.strip_model("tt", temperature)
        for name, (width, length, count) in strips.items():
            value = hot.resistance(width, length) / count
            simulated = found[f"{name}_{temperature}"]
            print(f"  {temperature} C, {count} x {width:g} um x {length:g} um: model {value:.2f} ohm, "
                  f"ngspice {simulated:.2f} ohm ({100 * (simulated / value - 1):+.4f} %)")
            assert simulated == pytest.approx(value, rel=0.005)
    assert found["branch_27"] == pytest.approx(639, rel=0.005)
