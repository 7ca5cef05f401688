"""Device floor and the area ratio of the prediction bench"""

import copy
import json

import pytest

from doorstep import cli, draw, predict, sizing

NMOS = "nfet_01v8_lvt"


def transistor(device, width, fingers, gate, source, drain, length=0.5):
    """One dummy-free stack of a device in equal fingers, source and drain alternating."""
    nets = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return {"name": f"{device}.0", "group": device, "dummies": False, "end_columns": 1,
            "fingers": [{"device": device, "gate": gate, "left": left, "right": right, "source": source,
                         "drain": drain, "width": width / fingers, "length": length}
                        for left, right in zip(nets, nets[1:])]}


def mos_cell(*stacks, ports=()):
    return {"ports": list(ports), "rows": [{"device": NMOS, "body": "vss", "stacks": list(stacks)}]}


def lone_cell():
    """M1, 4 um in total, drawn as four 1 um fingers."""
    return mos_cell(transistor("M1", 4.0, 4, "g", "s", "d"), ports=["d", "g", "s", "vss"])


def resistor_cell(order):
    """One array of res_xhigh_po_1p41 strips, RA of two 5 um strips and RB of one 8 um strip."""
    facts = {"RA": ("a", 5.0), "RB": ("b", 8.0)}
    found = [{"device": name, "group": name, "top": "top", "bottom": facts[name][0], "length": facts[name][1]}
             for name in order]
    return {"ports": ["top", "a", "b", "vss"],
            "arrays": [{"model": "res_xhigh_po_1p41", "width": 1.41, "body": "vss", "dummies": True,
                        "strips": found}]}


def capacitor_cell(order):
    """Two MiM capacitors of unequal sides, each on nets of its own."""
    facts = {"C1": ("x", "u", 10.0, 12.0), "C2": ("y", "v", 5.0, 6.0)}
    return {"ports": ["x", "y", "u", "v"],
            "capacitors": [{"device": name, "group": name, "top": facts[name][0], "bottom": facts[name][1],
                            "width": facts[name][2], "length": facts[name][3]} for name in order]}


# Floor of one device

def test_floor_of_one_nfet_by_hand():
    print("M1 (W = 4 um, L = 0.5 um) is taken as two 2 um fingers s-d-s without dummies, one end column")
    k_inner = 0.055 + 0.17 + 0.055        # licon.11, licon.1, licon.11
    k_end = 0.055 + 0.17 + 0.04           # licon.11, licon.1, licon.5a
    diffusion = k_inner * 2 + 2 * k_end * 2 + 2 * 2 * 0.5    # Eq. 26, M N_F S = 2, W_d = 2 um
    assert diffusion == pytest.approx(3.62)
    length = diffusion / 2

    print("across: implant, tap ring, difftap.3, diffusion, gate riser and its space, ring, implant")
    tap = 0.17 + 2 * 0.04                 # licon.1 in licon.5a
    riser = 0.17 + 2 * 0.045              # ct.1 widened to hold via.1a with via.4a
    metal = (0.045 - 0.04) + 0.14 + riser  # overhang past licon.5a, m1.2, one gate riser
    right = max(0.27, metal + 0.14 + (riser - tap) / 2, metal - 0.045 + 0.17 + 0.04)
    width = 0.125 + tap + 0.27 + length + right + tap + 0.125
    assert width == pytest.approx(3.4)

    print("up: implant, ring, difftap.3 below, W_d, the poly contact with licon.9 and psd.5b above, ring, implant")
    head = 0.19 + 0.17                    # licon.14 offset and licon.1
    above = max(head + 0.11 + 0.125, head + 0.08 + 0.055, head + 0.17 + 0.04, 0.27)
    below = max(0.27, 0.13 + 0.055, 0.02 + 0.17 + 0.04)
    row = 0.125 + tap + below + 2.0 + above + tap + 0.125
    assert row == pytest.approx(3.615)

    print("four port tracks (vss, g, s, d) of via2.1a in via2.4 at m2.2 in three rows, and the top riser's overhang")
    # d rises from the middle region and g at the right end past the last region, so their spans do not
    # overlap and they share a row, while vss and s reach both ends
    port = 0.2 + 2 * 0.04
    tracks = 3 * port + 2 * 0.14
    top = (0.055 + 0.01 + 0.15) + 0.085 - port
    height = row + tracks + top
    assert height == pytest.approx(4.755)

    found = predict.device_floor(lone_cell())
    print(f"floor {found}, by hand {width:g} x {height:g} um = {width * height:g} um2")
    assert found["devices"] == {"M1": pytest.approx(width * height)}
    assert found["area_um2"] == pytest.approx(16.167)

    print("the MOS primitive draws the floor's one-group cell to the same box")
    (name, alone), = predict.transistor_floors(lone_cell())
    _, drawn = draw.draw_cell(name, alone)
    assert (drawn["width_um"], drawn["height_um"]) == pytest.approx((width, height))


def test_floor_ignores_the_drawn_fold():
    print("M1 drawn in one 4 um finger or in four 1 um fingers has the same floor")
    single = mos_cell(transistor("M1", 4.0, 1, "g", "s", "d"), ports=["d", "g", "s", "vss"])
    assert predict.device_floor(single) == predict.device_floor(lone_cell())


def test_floor_of_a_two_finger_cell_is_its_footprint():
    print("a cell that holds M1 alone as two 2 um fingers is its own floor, so its ratio is 1")
    cell = mos_cell(transistor("M1", 4.0, 2, "g", "s", "d"), ports=["d", "g", "s", "vss"])
    assert predict.device_floor(cell)["area_um2"] == predict.footprint(cell)["area_um2"]


def test_floor_sums_a_device_over_its_stacks():
    print("M1 split over two stacks of 2 um keeps its total width of 4 um")
    halves = mos_cell(transistor("M1", 2.0, 1, "g", "s", "d"), transistor("M1", 2.0, 1, "g", "s", "d"),
                      ports=["d", "g", "s", "vss"])
    assert predict.device_floor(halves) == predict.device_floor(lone_cell())


def test_floor_takes_the_group_dummies():
    print("a group drawn with dummies gives its devices' floors their dummies")
    cell = lone_cell()
    plain = predict.device_floor(cell)["area_um2"]
    cell["rows"][0]["stacks"][0]["dummies"] = True
    dummies = predict.device_floor(cell)["area_um2"]
    print(f"  {plain:g} um2 without, {dummies:g} um2 with")
    assert dummies > plain


# Sum over the devices

@pytest.mark.parametrize("kind", ["transistors", "resistors", "capacitors"])
def test_floor_does_not_depend_on_the_order(kind):
    if kind == "transistors":
        small = transistor("M1", 4.0, 2, "g1", "s", "d1")
        large = transistor("M2", 12.0, 4, "g2", "s", "d2", length=1.0)
        cells = [mos_cell(small, large), mos_cell(copy.deepcopy(large), copy.deepcopy(small))]
        alone = [mos_cell(small), mos_cell(large)]
    elif kind == "resistors":
        cells = [resistor_cell(["RA", "RB", "RA"]), resistor_cell(["RB", "RA", "RA"])]
        alone = [resistor_cell(["RA", "RA"]), resistor_cell(["RB"])]
    else:
        cells = [capacitor_cell(["C1", "C2"]), capacitor_cell(["C2", "C1"])]
        alone = [capacitor_cell(["C1"]), capacitor_cell(["C2"])]
    first, second = (predict.device_floor(cell) for cell in cells)
    print(f"{kind}: {first['devices']} and, in the other order, {second['devices']}")
    assert first["devices"] == second["devices"]
    assert first["area_um2"] == pytest.approx(second["area_um2"])

    print("each device's share is the floor of a cell that holds it alone, on the nets that it touches")
    shares = [predict.device_floor(cell)["area_um2"] for cell in alone]
    assert len(set(shares)) == 2
    assert first["area_um2"] == pytest.approx(sum(shares))


def test_floor_keeps_the_ports_and_currents_of_its_nets():
    print("M2's floor takes the port tracks and current figures of its own nets, and nothing of M1's")
    small = transistor("M1", 4.0, 2, "g1", "s", "d1")
    large = transistor("M2", 12.0, 4, "g2", "s", "d2")
    cell = mos_cell(small, large, ports=["d1", "d2", "vss"])
    floors = dict(predict.transistor_floors(cell))
    assert floors["M1"]["ports"] == ["d1", "vss"]
    assert floors["M2"]["ports"] == ["d2", "vss"]
    assert "mirrored" not in floors["M2"]
    cell["currents"] = {"nets": {"d1": {"carrying": False}, "d2": {"carrying": False}}}
    assert list(predict.transistor_floors(cell)[1][1]["currents"]["nets"]) == ["d2"]


# Garbled cells

def drop_width(cell):
    cell["rows"][0]["stacks"][0]["fingers"][1].pop("width")


def second_length(cell):
    cell["rows"][0]["stacks"][0]["fingers"][1]["length"] = 1.0


@pytest.mark.parametrize("change, words", [
    (lambda cell: cell.pop("rows"), "no rows"),
    (lambda cell: cell["rows"][0].update(stacks=[]), "without stacks"),
    (lambda cell: cell["rows"][0].update(device="nokit_nfet"), "unknown device"),
    (lambda cell: cell["rows"][0].pop("body"), "no body net"),
    (lambda cell: cell["rows"][0]["stacks"][0].update(fingers=[]), "without fingers"),
    (lambda cell: cell["rows"][0]["stacks"][0].pop("dummies"), "no dummies flag"),
    (lambda cell: cell["rows"][0]["stacks"][0]["fingers"][0].pop("gate"), "without its device and pins"),
    (drop_width, "no positive number"),
    (lambda cell: cell["rows"][0]["stacks"][0]["fingers"][0].update(width="4"), "no positive number"),
    (lambda cell: cell["rows"][0]["stacks"][0]["fingers"][0].update(length=float("nan")), "no positive number"),
    (second_length, "more than one"),
    (lambda cell: cell.update(currents={"bench": "x"}), "currents hold no nets"),
])
def test_garbled_transistors_fail(change, words):
    cell = lone_cell()
    change(cell)
    with pytest.raises(ValueError, match=words) as problem:
        predict.device_floor(cell)
    print(problem.value)


@pytest.mark.parametrize("cell, words", [
    ("not a cell", "no table"),
    ({"arrays": []}, "no arrays"),
    ({"arrays": [{"model": "res_xhigh_po_1p41", "width": 1.41, "body": "vss", "dummies": True, "strips": []}]},
     "has no strips"),
    ({"arrays": [{"model": "res_xhigh_po_1p41", "width": 1.41, "body": "vss", "dummies": True,
                  "strips": [{"device": "RA", "group": "RA", "top": "a", "bottom": "b", "length": -5}]}]},
     "no positive length"),
    ({"capacitors": []}, "no capacitors"),
    ({"capacitors": [{"device": "C1", "group": "C1", "top": "x", "bottom": "vss", "width": 10.0}]}, "lacks length"),
])
def test_garbled_primitives_fail(cell, words):
    with pytest.raises(ValueError, match=words) as problem:
        predict.device_floor(cell)
    print(problem.value)


# Prediction bench

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The VGA cell case sized and drawn once: (sizing.json, GDS folder)."""
    out = tmp_path_factory.mktemp("vga_cells")
    print("sizing and drawing tests/cases/layouts/vga_cells.toml")
    assert cli.main(["size", "tests/cases/layouts/vga_cells.toml", "--out", str(out)]) == 0
    assert cli.main(["draw", str(out / "sizing.json"), "--out", str(out / "gds")]) == 0
    return out / "sizing.json", out / "gds"


def bench(capsys, sizing_path, gds):
    code = cli.main(["check", "prediction", "--sizing", str(sizing_path), "--gds", str(gds)])
    out, err = capsys.readouterr()
    print(out + err)
    return code, out.splitlines(), err


def test_bench_prints_the_ratios(built, capsys):
    code, lines, _ = bench(capsys, *built)
    assert code == 0
    figures = [line.split(" = ")[0] for line in lines if " = " in line]
    print("area_ratio_max follows area_error_pct, and a ratio line of each cell lies between them")
    assert figures == ["area_error_pct", "area_ratio_max"]
    start = lines.index(next(line for line in lines if line.startswith("area_error_pct")))
    ratios = lines[start + 1:-1]
    assert [line.split()[1] for line in ratios] == ["vga_pair", "vga_tail"]

    print("each ratio is the built area over the device floor of the cell in sizing.json")
    cells = json.loads(built[0].read_text())["cells"]
    found = []
    for line in ratios:
        words = line.split()
        built_area, floor = float(words[5].strip("(")), float(words[-2])
        assert floor == pytest.approx(predict.device_floor(cells[words[1]])["area_um2"], abs=0.05)
        assert float(words[4]) == pytest.approx(built_area / floor, abs=0.01)
        found.append(built_area / floor)
    assert float(lines[-1].split("=")[1]) == pytest.approx(max(found), abs=2e-3)


def test_bench_fails_on_a_cell_without_a_floor(built, tmp_path, capsys):
    print("vga_tail keeps its footprint but loses a finger's width, so its floor cannot be computed")
    data = json.loads(built[0].read_text())
    data["cells"]["vga_tail"]["rows"][0]["stacks"][0]["fingers"][0].pop("width")
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    code, lines, err = bench(capsys, path, built[1])
    assert code == 1
    assert "cell vga_tail has no device floor" in err
    print("no figure is printed, so neither area_error_pct nor area_ratio_max can pass")
    assert not [line for line in lines if " = " in line]


@pytest.mark.parametrize("name", [
    "vga_pair",
    pytest.param("vga_tail", marks=pytest.mark.xfail(strict=True, reason=(
        "each device alone takes its own tap ring, tracks and dummies, and the 288 um devices stand as two "
        "144 um fingers, so the floor of vga_tail is larger than the cell that shares its rows"))),
])
def test_floor_is_under_the_built_cell(name):
    cell = sizing.size(sizing.read_plan("tests/cases/layouts/vga_cells.toml"))["cells"][name]
    built_area = cell["prediction"]["footprint"]["area_um2"]
    floor = predict.device_floor(cell)["area_um2"]
    print(f"{name}: {built_area:g} um2 against a device floor of {floor:g} um2")
    assert floor <= built_area
