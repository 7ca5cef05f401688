"""Wire widths and via counts from the kit's LEF and the branch currents"""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from doorstep import check_wires, kit, sizing, spice, wires
from test_fold_choice import design_plan

CASES = Path("tests/cases/wires")
OTA = CASES / "ota"
VGA_CELLS = ("vga_pair", "vga_tail", "vga_degeneration", "vga_loads")
ROUTING_LIMITS = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "met5": 10.17}
CUT_LIMITS = {"mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so no branch current can be found")


def line_of(path, text):
    return next(number for number, line in enumerate(Path(path).read_text().splitlines(), 1) if text in line)


def kit_limits():
    return wires.read_lef()


# The kit's LEF and made-up ones

def test_kit_lef_limits():
    limits = wires.read_lef()
    print(f"read {limits.file}: {limits.density} mA/um, {limits.cut} mA per cut, least widths {limits.min_width}")
    assert limits.file.endswith("sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    assert limits.density["met1"] == 2.8
    assert limits.cut["mcon"] == 0.36
    assert limits.density == ROUTING_LIMITS
    assert limits.cut == CUT_LIMITS
    assert limits.min_width == {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}


def test_made_up_lef():
    path = CASES / "made_up.tlef"
    limits = wires.read_lef(path)
    print(f"{path}: {limits.density}, {limits.cut}, {limits.min_width}")
    assert limits.density == {"met1": 1.5, "met2": 1.6, "met3": 5.0, "met4": 5.5, "met5": 9.0}
    assert limits.cut == {"mcon": 0.25, "via": 0.2, "via2": 0.4, "via3": 0.45, "via4": 2.0}
    assert limits.min_width == {"met1": 0.15, "met2": 0.16, "met3": 0.3, "met4": 0.35, "met5": 1.5}


def test_li1_and_licon_are_named_not_checked():
    for limits in (wires.read_lef(), wires.read_lef(CASES / "made_up.tlef")):
        print(f"{limits.file}: {limits.unchecked}")
        assert limits.unchecked == {"li1": "no kit limit, not checked", "licon": "no kit limit, not checked"}
    entry = wires.net_entry(0.5, "tt", kit_limits())
    assert not {"li1", "licon"} & (set(entry["widths_um"]) | set(entry["cuts"]))


def test_missing_lef_fails(tmp_path):
    path = tmp_path / "nokit.tlef"
    with pytest.raises(ValueError) as caught:
        wires.read_lef(path)
    print(f"  {caught.value}")
    assert str(caught.value).startswith(f"{path}: the technology LEF is missing")


@pytest.mark.parametrize("case, text, words", [
    ("garbled.tlef", "AVERAGE abc", "LAYER met2: cannot read 'DCCURRENTDENSITY AVERAGE abc ;'"),
    ("missing_limit.tlef", "LAYER via2", "LAYER via2 gives no DCCURRENTDENSITY AVERAGE"),
    ("open_statement.tlef", "AVERAGE 1.5", "LAYER met1: cannot read 'DCCURRENTDENSITY AVERAGE 1.5 ACCURRENTDENSITY"),
])
def test_bad_lef_fails_at_its_line(case, text, words):
    path = CASES / case
    line = line_of(path, text)
    print(f"{path} must fail at line {line} with '{words}'")
    with pytest.raises(ValueError) as caught:
        wires.read_lef(path)
    print(f"  {caught.value}")
    assert str(caught.value).startswith(f"{path}:{line}: {words}")


def test_lef_without_a_layer_fails(tmp_path):
    path = tmp_path / "no_via3.tlef"
    text = (CASES / "made_up.tlef").read_text()
    path.write_text(re.sub(r"LAYER via3\n.*?END via3\n", "", text, flags=re.S))
    with pytest.raises(ValueError) as caught:
        wires.read_lef(path)
    print(f"  {caught.value}")
    assert str(caught.value) == f"{path}: the LEF has no LAYER via3, so its current limit is unknown"


def test_lef_with_an_li1_limit_fails(tmp_path):
    path = tmp_path / "li1_limit.tlef"
    text = (CASES / "made_up.tlef").read_text()
    path.write_text(text.replace("  WIDTH 0.17 ;\n  SPACINGTABLE", "  WIDTH 0.17 ;\n  DCCURRENTDENSITY AVERAGE 0.1 ;\n"
                                                                 "  SPACINGTABLE"))
    with pytest.raises(ValueError) as caught:
        wires.read_lef(path)
    print(f"  {caught.value}")
    assert str(caught.value).startswith(f"{path}:{line_of(path, 'AVERAGE 0.1')}: LAYER li1 has a DC limit, which the "
                                        f"sizer does not apply")


# Eqs. 21 and 22

def test_cut_just_past_its_limit():
    limit = kit_limits().cut["via"]
    print(f"via carries {limit} mA a cut: 0.29 mA takes one cut and 0.2901 mA two")
    assert wires.least_cuts(0.29, limit) == 1
    assert wires.least_cuts(0.2901, limit) == 2
    assert wires.net_entry(0.29, "tt", kit_limits())["cuts"]["via"] == 1
    assert wires.net_entry(0.2901, "tt", kit_limits())["cuts"]["via"] == 2


def test_width_rounds_up_on_the_grid():
    density = kit_limits().density["met1"]
    print("0.28 mA on met1 needs exactly 0.1 um, and 0.2828 mA needs 0.101 um, 1 nm over, so 0.105 um")
    assert wires.least_width(0.28, density) == 0.1
    assert wires.least_width(0.2828, density) == 0.105
    assert wires.least_width(0.98, density) == 0.35
    assert wires.least_width(0.001, density) == 0.005


def test_every_carrying_net_has_one_cut():
    entry = wires.net_entry(0.0011, "ss", kit_limits())
    print(f"1.1 uA: {entry}")
    assert entry["carrying"] and set(entry["cuts"].values()) == {1}
    entry = wires.net_entry(0.0009, "ss", kit_limits())
    print(f"0.9 uA: {entry}")
    assert entry == {"current_ma": 0.0009, "corner": "ss", "carrying": False, "widths_um": {}, "cuts": {}}


def test_joint_figures_of_their_own():
    """t1 of the tail by hand: 0.48 mA crosses between the rows in a joint, 0.02 mA rises over one region."""
    loads = {"met1": 0.020001, "mcon": 0.020001, "via": 0.020001, "joint": 0.480014}
    entry = wires.net_entry(0.480014, "ss", kit_limits(), loads)
    print(f"t1: {entry}")
    assert entry["widths_um"]["met1"] == 0.01 and entry["cuts"]["via"] == 1
    assert entry["joint_widths_um"] == {"met1": 0.175}
    assert entry["joint_cuts"] == {"via": 2}
    assert entry["segment_ma"]["joint"] == 0.480014
    risers = {key: value for key, value in loads.items() if key != "joint"}
    alone = wires.net_entry(0.480014, "ss", kit_limits(), risers)
    print(f"the same net without a joint: {alone}")
    assert not {"joint_widths_um", "joint_cuts"} & set(alone) and "joint" not in alone["segment_ma"]


@pytest.mark.parametrize("currents", [[0.5, -0.3], [-0.3, 0.5], [-0.5, 0.3], [0.3, -0.5]])
def test_larger_of_two_unequal_terminals_sets_the_net(currents):
    print(f"terminal currents {currents} mA: 0.5 mA passes through the net, and its port takes or gives 0.2 mA")
    assert wires.net_current(currents) == pytest.approx(0.5, abs=1e-12)


@pytest.mark.parametrize("corners", [["tt", "ff"], ["ff", "tt"]])
@pytest.mark.parametrize("values", [{"tt": 0.3, "ff": 0.5}, {"tt": 0.5, "ff": 0.3}])
def test_larger_of_two_corners_is_used(corners, values):
    larger = max(values, key=values.get)
    print(f"corners {corners} with {values}: {larger} is used")
    assert wires.worst(values, corners) == (values[larger], larger)

    # Take the same pair through a cell entry of one net
    terminal = wires.Terminal("xm1", "d", "n")
    found = {corner: {"cell": {terminal: values[corner]}} for corner in corners}
    entry = wires.cell_entry("cell", ["n"], found, corners, "bench.sp", kit_limits())
    assert entry["nets"]["n"]["current_ma"] == pytest.approx(values[larger])
    assert entry["nets"]["n"]["corner"] == larger


@pytest.mark.xfail(strict=True, reason="listed miss: a current within the op's tolerance (reltol 1e-3) of a cut limit "
                                       "takes its count from the side on which ngspice lands")
def test_count_holds_within_the_simulator_tolerance():
    limits = kit_limits()
    print("the tail side carries 0.480014 mA at ss, 14 nA over the via2 limit of 0.48 mA, while ngspice resolves "
          "about 0.5 uA")
    low = wires.net_entry(0.48 * (1 - 1e-4), "ss", limits)
    high = wires.net_entry(0.48 * (1 + 1e-4), "ss", limits)
    assert low["cuts"]["via2"] == high["cuts"]["via2"]


def test_temperatures_follow_op_cells():
    text = Path("benches/vga/op_cells.sh").read_text()
    found = {corner: int(value) for corner, value in re.findall(r"\[(\w\w)\]=(-?\d+)", text)}
    print(f"op_cells.sh: {found}, doorstep: {sizing.CORNER_TEMPERATURES}")
    assert found == sizing.CORNER_TEMPERATURES


# layout.toml keys

HEADER = f'''kit = "sky130"
design = "vga"
[[cell]]
name = "vga_pair"
netlist = "{Path("tests/cases/netlists/vga_cells.spice").resolve()}"
rows = [["pair"]]
'''
TAIL = f'''[[cell]]
name = "vga_tail"
netlist = "{Path("tests/cases/netlists/vga_cells.spice").resolve()}"
instance = "xpair"
rows = [["sink"], ["cascode"]]
'''
BENCH = Path("benches/vga/op_wires.sp").resolve()
CURRENTS = f'[currents]\nbench = "{BENCH}"\n'


@pytest.mark.parametrize("text, key, words", [
    (HEADER + CURRENTS + "sweep = 1\n", "sweep", "[currents]: unknown key 'sweep'; the keys of [currents] are bench "
                                                 "and corners"),
    (HEADER + CURRENTS + 'corners = ["tt", "fs"]\n', "corners", "[currents]: the corner fs has no temperature; the "
                                                                "corners are tt, ss, ff"),
    (HEADER + CURRENTS + 'corners = ["tt", "tt"]\n', "corners", "[currents]: corners must be a list of distinct"),
    (HEADER + '[currents]\nbench = "no_bench.sp"\n', "bench", "[currents]: bench = \"no_bench.sp\": no such file"),
    (HEADER.replace('rows =', 'instance = "xpair"\nrows =') , "instance", "cell vga_pair: instance is given, but no "
                                                                          "[currents] table"),
    (HEADER.replace('rows =', 'instance = "pair"\nrows =') + CURRENTS, "instance", "cell vga_pair: instance must name "
                                                                                   "an X instance"),
    (HEADER.replace('rows =', 'instance = "xpair"\nrows =') + TAIL + CURRENTS, "instance = \"xpair\"",
     "cell vga_tail: the instance xpair is already the instance of vga_pair"),
])
def test_currents_keys_refused_at_their_line(tmp_path, text, key, words):
    path = tmp_path / "layout.toml"
    path.write_text(text)
    lines = text.splitlines()
    line = max(number for number, line in enumerate(lines, 1) if line.startswith(key))
    print(f"{path} must be refused at line {line} with '{words}'")
    with pytest.raises(ValueError) as caught:
        wires.prepare(sizing.read_plan(path))
    print(f"  {caught.value}")
    assert str(caught.value).startswith(f"{path}:{line}: {words}")


def test_instance_missing_from_the_bench(tmp_path):
    path = tmp_path / "layout.toml"
    path.write_text(HEADER.replace('rows =', 'instance = "xnowhere"\nrows =') + CURRENTS)
    with pytest.raises(ValueError) as caught:
        wires.prepare(sizing.read_plan(path))
    print(f"  {caught.value}")
    assert str(caught.value) == (f"{path}:{line_of(path, 'instance')}: cell vga_pair: the instance xnowhere is not at "
                                 f"the top level of the currents bench {BENCH}")


def test_instance_of_another_cell(tmp_path):
    path = tmp_path / "layout.toml"
    path.write_text(HEADER.replace('rows =', 'instance = "xtail"\nrows =') + CURRENTS)
    with pytest.raises(ValueError) as caught:
        wires.prepare(sizing.read_plan(path))
    print(f"  {caught.value}")
    assert f"xtail at {BENCH}:{line_of(BENCH, 'xtail ')} is an instance of vga_tail, not of vga_pair" in str(caught.value)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace(".include ota5t.spice", ".include other.spice"), "must .include ota5t.spice"),
    (lambda text: text.replace(".end", ".control\nop\n.endc\n.end"), ".control in the currents bench"),
    (lambda text: text.replace(".lib $PDK_ROOT", "* .lib $PDK_ROOT"), "must load the kit's combined library once"),
])
def test_bench_refused(tmp_path, change, words):
    path = tmp_path / "ota_op.sp"
    path.write_text(change((OTA / "ota_op.sp").read_text()))
    with pytest.raises(ValueError) as caught:
        wires.read_bench(path, "ota5t")
    print(f"  {caught.value}")
    assert words in str(caught.value)


def test_unreadable_current_stops(tmp_path):
    log = tmp_path / "op.tt.log"
    log.write_text("Note: Compatibility modes selected: hs a\nc0 = 1.0e-04\nc1 = abc\n")
    labels = {"c0": "d of xm1 in x1 (ota5t)", "c1": "s of xm1 in x1 (ota5t)"}
    with pytest.raises(ValueError) as caught:
        wires.read_log(log, "tt", labels, 0)
    print(f"  {caught.value}")
    assert str(caught.value) == f"ngspice at tt gave 'abc' for s of xm1 in x1 (ota5t), which is no number (see {log})"
    log.write_text("Note: Compatibility modes selected: hs a\nc0 = 1.0e-04\nError: RHS \"i(v.x1.vxm1__s)\" invalid\n")
    with pytest.raises(ValueError, match="ngspice at tt gave no current for s of xm1 in x1 \\(ota5t\\)"):
        wires.read_log(log, "tt", labels, 0)
    log.write_text("Note: Compatibility modes selected: hs a\nCircuit: error amplifier\nc0 = 1.0e-04\nc1 = 2.0e-04\n")
    assert wires.read_log(log, "tt", labels, 0) == {"c0": 1e-4, "c1": 2e-4}
    log.write_text("Note: Compatibility modes selected: hs a\nc0 = 1.0e-04\nc1 = 2.0e-04\nError: no such node\n")
    with pytest.raises(ValueError, match="ngspice at tt reported 'Error: no such node'"):
        wires.read_log(log, "tt", labels, 0)


# Branch currents from ngspice

def sized_ota(folder):
    """The OTA's plan, sized into folder, with its sized netlist."""
    plan = sizing.read_plan(OTA / "layout.toml")
    sized = sizing.size(plan)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "ota5t.spice"
    spice.write(sized, netlist)
    return plan, netlist


@pytest.mark.ngspice
def test_ota_terminal_currents_by_two_methods(tmp_path):
    need_ngspice()
    plan, netlist = sized_ota(tmp_path)
    bench = wires.read_bench(plan.currents.bench, plan.design)
    print(f"running {bench.path} at tt with an ammeter on every terminal of x1")
    found = wires.branch_currents(bench, {"ota5t": "x1"}, netlist, tmp_path / "meters", {"tt": 27})["tt"]["ota5t"]

    # Check that every device's terminal currents sum to zero
    devices = {}
    for terminal, current in found.items():
        devices.setdefault(terminal.device, []).append(current)
    for device, currents in devices.items():
        assert len(currents) == 4
        assert abs(sum(currents)) < 1e-9, (device, currents)

    # Read the same currents without ammeters: the supply's own and the tail's drain current
    figures = [("c0", "i(vmeter)"), ("c1", "@m.x1.xm5.msky130_fd_pr__nfet_01v8_lvt[id]")]
    deck = tmp_path / "plain.tt.sp"
    kit.write_spice_init(tmp_path)
    deck.write_text(wires.corner_deck(bench, "tt", 27, netlist.resolve(), figures))
    print(f"running {deck} without ammeters")
    code = wires.run_corner(deck, deck.with_suffix(".log"))
    plain = wires.read_log(deck.with_suffix(".log"), "tt", dict(figures), code)
    supply, drain = plain["c0"] * 1e3, plain["c1"] * 1e3
    vdd = wires.net_current([current for terminal, current in found.items() if terminal.net == "vdd"])
    tail = found[wires.Terminal("xm5", "d", "tail")]
    print(f"vdd carries {vdd:.6f} mA against i(vmeter) {supply:.6f} mA; M5 drain {tail:.6f} mA against [id] "
          f"{drain:.6f} mA")
    assert supply == pytest.approx(vdd, rel=1e-6)
    assert tail == pytest.approx(drain, rel=1e-6)
    assert 0.01 < tail < 0.1


@pytest.mark.ngspice
def test_ota_size_writes_its_currents(tmp_path):
    need_ngspice()
    print(f"doorstep size {OTA / 'layout.toml'} --out {tmp_path}")
    run = subprocess.run([sys.executable, "-m", "doorstep", "size", str(OTA / "layout.toml"), "--out", str(tmp_path)],
                         capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert run.returncode == 0, run.stderr
    currents = json.loads((tmp_path / "sizing.json").read_text())["cells"]["ota5t"]["currents"]
    assert currents["bench"] == str(OTA / "ota_op.sp")
    assert currents["corners"] == ["tt", "ff"]
    assert list(currents["nets"]) == ["inp", "inn", "out", "vbn", "vdd", "vss", "x", "tail"]
    assert currents["unchecked"] == {"li1": "no kit limit, not checked", "licon": "no kit limit, not checked"}
    for net, facts in currents["nets"].items():
        assert facts["carrying"] == (net not in ("inp", "inn", "vbn")), net
        assert bool(facts["widths_um"]) == facts["carrying"] and bool(facts["cuts"]) == facts["carrying"]
    printed = [line for line in run.stdout.splitlines() if line.startswith("size: wires: ota5t ")]
    assert len(printed) == 5
    assert "size: wires: li1 and licon: no kit limit, not checked" in run.stdout
    assert (tmp_path / "ota_op.ff.sp").is_file() and (tmp_path / "ota_op.ff.log").is_file()


def test_cell_without_instance_gets_a_note(tmp_path):
    layout = Path("tests/cases/user_ota/layout.toml")
    print(f"doorstep size {layout} --out {tmp_path}, whose cell names no instance")
    run = subprocess.run([sys.executable, "-m", "doorstep", "size", str(layout), "--out", str(tmp_path)],
                         capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert run.returncode == 0, run.stderr
    sized = json.loads((tmp_path / "sizing.json").read_text())
    assert "currents" not in sized["cells"]["ota5t"]
    note = (f"cell ota5t of {layout}:{line_of(layout, '[[cell]]')}: the cell names no instance in a currents bench, "
            f"so its wires were not sized")
    assert note in sized["notes"] and f"size: note: {note}" in run.stdout
    assert "size: wires:" not in run.stdout
    assert not list(tmp_path.glob("*.log"))


@pytest.mark.ngspice
def test_deck_without_operating_point_fails(tmp_path):
    need_ngspice()
    plan, netlist = sized_ota(tmp_path)
    bench = wires.read_bench(OTA / "floating.sp", plan.design)
    with pytest.raises(ValueError) as caught:
        wires.branch_currents(bench, {"ota5t": "x1"}, netlist, tmp_path, {"tt": 27})
    print(f"  {caught.value}")
    assert str(caught.value).startswith("ngspice at tt found no operating point: 'Warning: singular matrix:  check "
                                        "node nowhere'")


# The VGA

@pytest.fixture(scope="module")
def vga(tmp_path_factory):
    """sizing.json, the folder and the plan of the VGA, sized once with its currents from netlists written afresh."""
    need_ngspice()
    plan = design_plan()
    out = tmp_path_factory.mktemp("vga")
    print(f"doorstep size {plan.file} --out {out}")
    run = subprocess.run([sys.executable, "-m", "doorstep", "size", plan.file, "--out", str(out)],
                         capture_output=True, text=True)
    print(run.stdout[-3000:] + run.stderr)
    assert run.returncode == 0, run.stderr
    return json.loads((out / "sizing.json").read_text()), out, run.stdout, plan


@pytest.mark.ngspice
def test_vga_cells_hold_their_currents(vga):
    sized, _, stdout, _ = vga
    for cell in VGA_CELLS:
        currents = sized["cells"][cell]["currents"]
        carrying = {net: facts["current_ma"] for net, facts in currents["nets"].items() if facts["carrying"]}
        print(f"{cell}: {carrying}")
        assert currents["bench"] == str(Path("benches/vga/op_wires.sp").resolve())
        assert currents["corners"] == ["tt", "ss", "ff"]
        assert set(sized["cells"][cell]["ports"]) <= set(currents["nets"])
        joined = check_wires.joined_nets(sized["cells"][cell])
        for net, facts in currents["nets"].items():
            assert set(facts) == {"current_ma", "corner", "carrying", "widths_um", "cuts"} | \
                ({"segment_ma", "ring_mcon", "gate_mcon"} if facts["carrying"] else set()) | \
                ({"joint_widths_um", "joint_cuts"} if facts["carrying"] and net in joined else set())
            if facts["carrying"]:
                assert list(facts["widths_um"]) == list(ROUTING_LIMITS) and list(facts["cuts"]) == list(CUT_LIMITS)
                assert f"size: wires: {cell} {net} {facts['current_ma']:.3f} mA ({facts['corner']}): met1 " in stdout
    assert not [facts for facts in sized["cells"]["vga_degeneration"]["currents"]["nets"].values()
                if facts["carrying"]]


@pytest.mark.ngspice
def test_vga_tail_t1_by_hand(vga):
    """t1 of vga_tail at ss, 85 C, the corner of its largest current.

    Terminal currents into the devices on t1 (mA):
        drains of XM5_0, XM5_1, XM5_2        +0.160004393 each
        sources of XM7_0, XM7_1, XM7_2       -0.160004399 each
        four dummy cascodes (d, g, s on t1)   +0.000000005 each, at the drain
    sum of |I| = 6 x 0.1600044 = 0.9600264, |sum of I| = 0.0000000 (the bulk leakage to vss)
    I = (0.9600264 + 0.0000000) / 2 = 0.4800132 mA, recorded rounded up to 1 nA as 0.480014 mA
    met1, met2: 0.480014 / 2.8 = 0.171434 um, so 0.175 um
    met3, met4: 0.480014 / 6.8 = 0.070590 um, so 0.075 um
    met5: 0.480014 / 10.17 = 0.047199 um, so 0.05 um
    via2, via3: 0.480014 / 0.48 = 1.00003, so 2; via4: 0.480014 / 2.49 = 0.19, so 1
    M5 is 48 fingers in the sink row (A24 B24 C2 B24 A24), 0.480014 / 48 = 0.0100003 mA each, and a t1 region
    between two of them carries 0.0200006 mA, recorded as 0.020001 (M7 has as many fingers in the cascode row).
    A riser and its cuts carry one region:
    met1: 0.020001 / 2.8 = 0.0071 um, so 0.01 um; mcon: 0.020001 / 0.36 = 0.056, so 1; via: 0.020001 / 0.29, so 1
    t1 is used by both rows and no port, so a met1 joint beside the rows carries what either row draws, all of it:
    joint met1: 0.480014 / 2.8 = 0.171434 um, so 0.175 um; joint via: 0.480014 / 0.29 = 1.66, so 2
    """
    facts = vga[0]["cells"]["vga_tail"]["currents"]["nets"]["t1"]
    print(f"t1: {facts}")
    assert facts["corner"] == "ss"
    assert facts["current_ma"] == pytest.approx(0.480014, abs=2e-6)
    assert facts["widths_um"] == {"met1": 0.01, "met2": 0.175, "met3": 0.075, "met4": 0.075, "met5": 0.05}
    assert facts["cuts"] == {"mcon": 1, "via": 1, "via2": 2, "via3": 2, "via4": 1}
    assert facts["joint_widths_um"] == {"met1": 0.175}
    assert facts["joint_cuts"] == {"via": 2}
    assert facts["segment_ma"] == {"met1": pytest.approx(0.020001, abs=2e-6), "met2": pytest.approx(0.480014, abs=2e-6),
                                   "mcon": pytest.approx(0.020001, abs=2e-6), "via": pytest.approx(0.020001, abs=2e-6),
                                   "ring": pytest.approx(0.0, abs=1e-5), "gate": pytest.approx(0.0, abs=1e-5),
                                   "joint": pytest.approx(0.480014, abs=2e-6)}
    assert facts["ring_mcon"] == 1 and facts["gate_mcon"] == 1


@pytest.mark.ngspice
def test_vga_tail_s1_against_drain_currents(vga):
    sized, out, _, plan = vga
    facts = sized["cells"]["vga_tail"]["currents"]["nets"]["s1"]
    corner = facts["corner"]

    # Read the cascodes' drain currents at that corner without ammeters
    bench = wires.read_bench(plan.currents.bench, plan.design)
    figures = [(f"c{index}", f"@m.xtail.xm7_{index}.msky130_fd_pr__nfet_01v8_lvt[id]") for index in range(3)]
    deck = out / f"plain.{corner}.sp"
    deck.write_text(wires.corner_deck(bench, corner, sizing.CORNER_TEMPERATURES[corner], (out / "vga.spice").resolve(),
                                      figures))
    print(f"running {deck} without ammeters")
    code = wires.run_corner(deck, deck.with_suffix(".log"))
    drains = wires.read_log(deck.with_suffix(".log"), corner, dict(figures), code)
    total = sum(drains.values()) * 1e3
    print(f"s1 of vga_tail at {corner}: {facts['current_ma']} mA recorded, the drains of M7 {total:.7f} mA")
    assert facts["current_ma"] == pytest.approx(total, abs=2e-6)
