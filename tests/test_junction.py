"""Junction capacitance read from the kit's model files"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from doorstep import junction, kit

KITS = Path(__file__).parent / "cases" / "kit"
RUNS = Path("build/tests/ngspice")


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


def test_nfet_tt_by_hand():
    print("nfet_01v8_lvt at tt, from these lines of the kit:")
    kit_line("sky130.lib.spice", ".param corner_factor=1", after=".lib tt")
    kit_line("sky130.lib.spice", ".param MC_PR_SWITCH=0", after=".lib tt")
    kit_line("continuous/parameters_fet_tt.spice", "sw_nsd_pw_cj = {0.00135+corner_factor*0.0} "
                                                   "+ process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)")
    kit_line("continuous/models_global.spice", "sw_func_nsd_pw_cj = {sw_nsd_pw_cj/1.35E-03}")
    kit_line("continuous/models_fet.spice", "nlowvt_model l = {l}", after=".subckt  sky130_fd_pr__nfet_01v8_lvt ")
    card = ".model nlowvt_model.1 nmos"
    for text in ("cjs = {1.210E-03*sw_func_nsd_pw_cj}", "mjs = 0.42197", "pbs = 0.7477",
                 "cjsws = {3.230311424E-11*sw_func_nsd_pw_cj}", "mjsws = 1E-3", "pbsws = 0.1"):
        kit_line("continuous/models_fet.spice", text, after=card)

    # Work the figures out in fF/um2 and fF/um
    factor = (0.00135 + 1 * 0.0 + 0 * 0.025) / 1.35e-3
    per_area = 1.210e-3 * factor * 1e3
    per_perimeter = 3.230311424e-11 * factor * 1e9
    print(f"sw_func_nsd_pw_cj = {factor:g}, C_A = 1.210e-3 F/m2 = {per_area:g} fF/um2, "
          f"C_P = 3.230311424e-11 F/m = {per_perimeter:.10g} fF/um")
    found = junction.junction("nfet_01v8_lvt")
    assert (found.area, found.area_grading, found.area_potential) == pytest.approx((1.21, 0.42197, 0.7477), rel=1e-12)
    assert (found.perimeter, found.perimeter_grading, found.perimeter_potential) == pytest.approx(
        (0.03230311424, 1e-3, 0.1), rel=1e-12)
    assert (found.area, found.perimeter) == pytest.approx((per_area, per_perimeter), rel=1e-12)


def test_pfet_tt_by_hand():
    print("pfet_01v8_lvt at tt, from these lines of the kit:")
    kit_line("continuous/parameters_fet_tt.spice", "sw_psd_nw_cj = {0.0007408+corner_factor*0.0} "
                                                   "+ process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)")
    kit_line("continuous/models_global.spice", "sw_func_psd_nw_cj = {sw_psd_nw_cj/7.3802e-4}")
    kit_line("continuous/models_fet.spice", "plowvt_model l = {l}", after=".subckt  sky130_fd_pr__pfet_01v8_lvt ")
    card = ".model plowvt_model.1 pmos"
    for text in ("cjs = {7.682E-04*sw_func_psd_nw_cj}", "mjs = 0.3362", "pbs = 0.6587",
                 "cjsws = {9.160236799999998E-11*sw_func_psd_nw_cj}", "mjsws = 0.2659", "pbsws = 0.7418"):
        kit_line("continuous/models_fet.spice", text, after=card)

    # Work the figures out in fF/um2 and fF/um
    factor = 0.0007408 / 7.3802e-4
    per_area = 7.682e-4 * factor * 1e3
    per_perimeter = 9.160236799999998e-11 * factor * 1e9
    print(f"sw_func_psd_nw_cj = 0.0007408 / 7.3802e-4 = {factor:.8g}, C_A = {per_area:.8g} fF/um2, "
          f"C_P = {per_perimeter:.8g} fF/um")
    found = junction.junction("pfet_01v8_lvt")
    assert (found.area, found.area_grading, found.area_potential) == pytest.approx((per_area, 0.3362, 0.6587),
                                                                                   rel=1e-12)
    assert (found.perimeter, found.perimeter_grading, found.perimeter_potential) == pytest.approx(
        (per_perimeter, 0.2659, 0.7418), rel=1e-12)
    assert found.area == pytest.approx(0.771094, abs=1e-6)


def test_reverse_bias_by_hand():
    nfet, pfet = junction.junction("nfet_01v8_lvt"), junction.junction("pfet_01v8_lvt")
    print("C(V) = C(0) / (1 + V / pb) ** m")
    per_area = 1.21 / (1 + 0.6 / 0.7477) ** 0.42197
    per_perimeter = 0.03230311424 / (1 + 0.6 / 0.1) ** 1e-3
    print(f"nfet at 0.6 V: C_A = 1.21 / 1.8025 ** 0.42197 = {per_area:.6f} fF/um2, "
          f"C_P = 0.0323031 / 7 ** 0.001 = {per_perimeter:.8f} fF/um")
    assert nfet.per_area(0.6) == pytest.approx(per_area, rel=1e-12)
    assert nfet.per_perimeter(0.6) == pytest.approx(per_perimeter, rel=1e-12)
    assert per_area == pytest.approx(0.943665, abs=1e-6)
    per_area = pfet.area / (1 + 1.2 / 0.6587) ** 0.3362
    per_perimeter = pfet.perimeter / (1 + 1.2 / 0.7418) ** 0.2659
    print(f"pfet at 1.2 V: C_A = {per_area:.6f} fF/um2, C_P = {per_perimeter:.6f} fF/um")
    assert (pfet.per_area(1.2), pfet.per_perimeter(1.2)) == pytest.approx((per_area, per_perimeter), rel=1e-12)
    print("0 V gives the zero-bias figures")
    assert (nfet.per_area(0), nfet.per_perimeter(0.0)) == (nfet.area, nfet.perimeter)


@pytest.mark.parametrize("bias", [-1e-9, -0.1, math.nan, math.inf, True, "0.6"])
def test_forward_or_garbled_bias_refused(bias):
    print(f"a bias of {bias!r} must be refused")
    nfet = junction.junction("nfet_01v8_lvt")
    with pytest.raises(ValueError, match="forward-biases|no number of volts"):
        nfet.per_area(bias)
    with pytest.raises(ValueError, match="forward-biases|no number of volts"):
        nfet.per_perimeter(bias)


@pytest.fixture
def made_up_kit(monkeypatch):
    """Point PDK_ROOT at a tree of tests/cases/kit, with the reader's cache cleared on the way in and out."""
    def use(name):
        print(f"PDK_ROOT = {KITS / name}")
        monkeypatch.setenv("PDK_ROOT", str(KITS / name))
        junction.junction.cache_clear()

    yield use
    junction.junction.cache_clear()


def test_made_up_kit_is_read(made_up_kit):
    made_up_kit("good")
    found = junction.junction("nfet_01v8_lvt")
    print(f"tt: {found}")
    assert (found.area, found.area_grading, found.area_potential) == pytest.approx((1.0, 0.5, 0.8))
    assert (found.perimeter, found.perimeter_grading, found.perimeter_potential) == pytest.approx((0.04, 0.25, 0.9))
    print("ss: corner_factor = 1 gives sw_cj = 0.0024, so C_A = 1.2 fF/um2")
    assert junction.junction("nfet_01v8_lvt", "ss").area == pytest.approx(1.2)


@pytest.mark.parametrize("name, words", [
    ("missing_library", "sky130.lib.spice: the kit's model file is missing"),
    ("no_tt", "sky130.lib.spice: no section .lib tt"),
    ("no_endl", "sky130.lib.spice: the section .lib tt has no .endl"),
    ("no_cjs", "models_fet.spice: the model card made_up_model.1 gives no cjs"),
    ("garbled", "models_fet.spice:7: cannot read the value '((1.0E-03*))'"),
    ("two_bins", "cjs differs between the bins made_up_model.1 (0.001) and made_up_model.2 (0.0011)"),
    ("no_mosfet", "models_fet.spice: no subcircuit sky130_fd_pr__nfet_01v8_lvt with a MOSFET line"),
])
def test_faulty_kit_refused(made_up_kit, name, words):
    made_up_kit(name)
    with pytest.raises(junction.ModelError) as caught:
        junction.junction("nfet_01v8_lvt")
    print(f"  {caught.value}")
    assert str(caught.value).startswith(str(KITS / name / "sky130A/libs.tech/combined"))
    assert words in str(caught.value)



# Drain regions of the ngspice devices: (name, AD in um2, PD in um), W = L = 1 um
REGIONS = [("base", 0.25, 12.0), ("perimeter", 0.25, 24.0), ("area", 0.5, 12.0)]
BIASES = [("0", 0.0), ("6", 0.6)]
FREQUENCY = 1e6


def ngspice_deck(temperature):
    """A deck of six nfet_01v8_lvt, each drain on its own AC source at 0 V or 0.6 V, the rest at 0 V."""
    library = kit.library_root() / "sky130.lib.spice"
    lines = ["Drain junction of nfet_01v8_lvt against the junction reader",
             f".lib {library} tt", f".temp {temperature:g}"]
    for suffix, bias in BIASES:
        for name, area, perimeter in REGIONS:
            lines += [f"v{name}{suffix} d{name}{suffix} 0 dc {bias:g} ac 1",
                      f"x{name}{suffix} d{name}{suffix} 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 "
                      f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"]
    devices = [f"{name}{suffix}" for suffix, _ in BIASES for name, _, _ in REGIONS]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let capbd_{device} = @m.x{device}.msky130_fd_pr__nfet_01v8_lvt[capbd]" for device in devices]
    lines += [f"print capbd_{device}" for device in devices]
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"let ac_{device} = -imag(i(v{device})) / (2 * pi * {FREQUENCY:g})" for device in devices]
    lines += [f"print ac_{device}" for device in devices]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def single_value(values, key):
    found = set(values[key].values())
    assert len(found) == 1, f"{key} differs between the bins of nfet_01v8_lvt: {sorted(found)}"
    return found.pop()


@pytest.mark.ngspice
def test_ngspice_drain_junction():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the junction figures cannot be simulated")
    nfet = junction.junction("nfet_01v8_lvt")

    # Read the gate-edge sidewall and the width offset that BSIM4 takes with permod = 1
    values = junction.model_values("nfet_01v8_lvt", ("cjswgs", "mjswgs", "pbswgs", "dwc", "tnom", "permod"))
    gate_edge = single_value(values, "cjswgs") * 1e9
    grading, potential = single_value(values, "mjswgs"), single_value(values, "pbswgs")
    temperature = single_value(values, "tnom")
    assert single_value(values, "permod") == 1
    with pytest.raises(junction.ModelError, match="gives no dwj"):
        junction.model_values("nfet_01v8_lvt", ("dwj",))
    effective = 1.0 - 2 * single_value(values, "dwc") * 1e6
    print(f"permod = 1, so BSIM4 takes W_eff = W - 2 dwc = {effective:g} um of PD at cjswgs = {gate_edge:.6g} fF/um "
          f"(mjswgs {grading:g}, pbswgs {potential:g}) and the rest at cjsws; dwj is not given, so it is dwc")

    # Run ngspice once, at the models' own tnom, with the kit's init
    RUNS.mkdir(parents=True, exist_ok=True)
    init = kit.write_spice_init(RUNS)
    deck = RUNS / "junction.sp"
    deck.write_text(ngspice_deck(temperature))
    print(f"running ngspice -b {deck} at {temperature:g} C beside {init}")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=RUNS, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    (RUNS / "junction.out").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert "Compatibility modes selected: hs a" in run.stdout + run.stderr, "ngspice did not read the kit's init"
    found = {key: float(value) * 1e15
             for key, value in re.findall(r"^(\w+_\w+) = (\S+)$", run.stdout, flags=re.M)}

    for suffix, bias in BIASES:
        per_area, per_perimeter = nfet.per_area(bias), nfet.per_perimeter(bias)
        per_gate_edge = gate_edge / (1 + bias / potential) ** grading
        _, area, perimeter = REGIONS[0]
        plan = area * per_area + perimeter * per_perimeter
        edge = effective * (per_gate_edge - per_perimeter)
        model = plan + edge
        simulated = found[f"capbd_base{suffix}"]
        print(f"{bias:g} V: C_A = {per_area:.6g} fF/um2, C_P = {per_perimeter:.6g} fF/um, "
              f"C_P at the gate edge = {per_gate_edge:.6g} fF/um")
        print(f"  AD = {area:g} um2, PD = {perimeter:g} um: A C_A + P C_P = {plan:.5f} fF, the gate edge adds "
              f"{edge:.5f} fF ({100 * edge / model:.1f} %), so {model:.5f} fF; ngspice capbd {simulated:.5f} fF")
        assert simulated == pytest.approx(model, rel=0.02)
        inner = 2.0 * 0.28 * per_area + (2 * 2.0 + 2 * 0.28) * per_perimeter
        extra = 2 * (2.0 - 2 * single_value(values, "dwc") * 1e6) * (per_gate_edge - per_perimeter)
        print(f"  an internal region of W_d = 2 um and K_i = 0.28 um: Eq. 4 with one C_P gives {inner:.4f} fF, "
              f"and its two gate edges at cjswgs add {extra:.4f} fF ({100 * extra / inner:.0f} % more)")

        # Separate C_A and C_P from the devices that differ in PD or AD alone
        sources = ("capbd", "ac") if bias else ("capbd",)
        if not bias:
            print("  at V_DS = 0 the AC drain current follows BSIM4's choice of source and drain, "
                  "so the AC separation is taken at 0.6 V only")
        for source in sources:
            base = found[f"{source}_base{suffix}"]
            slope_p = (found[f"{source}_perimeter{suffix}"] - base) / (REGIONS[1][2] - perimeter)
            slope_a = (found[f"{source}_area{suffix}"] - base) / (REGIONS[2][1] - area)
            print(f"  from {source}: C_P = {slope_p:.6g} fF/um, C_A = {slope_a:.6g} fF/um2")
            assert slope_p == pytest.approx(per_perimeter, rel=0.02)
            assert slope_a == pytest.approx(per_area, rel=0.02)
