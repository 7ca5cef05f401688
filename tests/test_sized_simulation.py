"""Simulation of a sized netlist from an empty folder"""

import filecmp
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from doorstep import kit

FOLDER = Path(__file__).parent / "cases" / "user_ota"

# Bias of the OTA: supply, input common mode and tail gate, in V
SUPPLY, COMMON_MODE, TAIL_GATE = 1.8, 0.9, 0.7


def deck(netlist):
    library = kit.library_root() / "sky130.lib.spice"
    return "\n".join([
        "ota5t sized with two 2 um fingers per device, operating point at tt",
        f".lib {library} tt",
        f".include {netlist}",
        f"vdd vdd 0 {SUPPLY:g}",
        f"vinp inp 0 {COMMON_MODE:g}",
        f"vinn inn 0 {COMMON_MODE:g}",
        f"vbn vbn 0 {TAIL_GATE:g}",
        "x1 inp inn out vbn vdd 0 ota5t",
        ".control",
        "set num_threads=1",
        "op",
        "let tail_current = -i(vdd)",
        "print tail_current v(out)",
        ".endc",
        ".end",
    ]) + "\n"


def ngspice(folder, home, init_folder=None):
    """Run ngspice -b ota.sp in folder with an empty HOME, the kit's init read from init_folder if given."""
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    environment.update(HOME=str(home), OMP_NUM_THREADS="1")
    if init_folder:
        environment["SPICE_USERINIT_DIR"] = str(init_folder)
    print(f"running ngspice -b ota.sp in {folder}, HOME={home}, SPICE_USERINIT_DIR={init_folder or '(unset)'}")
    run = subprocess.run(["ngspice", "-b", "ota.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                         timeout=300)
    output = run.stdout + run.stderr
    (folder / "ota.out").write_text(output)
    return run.returncode, output


@pytest.mark.ngspice
def test_two_small_fingers_simulate_from_an_empty_folder(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the sized netlist cannot be simulated")
    sized, empty, home = tmp_path / "sized", tmp_path / "empty", tmp_path / "home"
    empty.mkdir()
    home.mkdir()

    # Size the OTA from its own folder
    print(f"in {FOLDER}: doorstep size fingers.toml --out {sized}")
    run = subprocess.run([sys.executable, "-m", "doorstep", "size", "fingers.toml", "--out", str(sized)], cwd=FOLDER,
                         capture_output=True, text=True, timeout=300)
    print(run.stdout + run.stderr)
    assert run.returncode == 0, run.stderr
    netlist = sized / "ota5t.spice"
    assert re.findall(r" nf=(\d+) ", netlist.read_text())[:5] == ["2"] * 5

    # Simulate with the init of the sizing folder
    (empty / "ota.sp").write_text(deck(netlist))
    status, output = ngspice(empty, home, sized)
    print(output[-1500:])
    assert "Fatal" not in output, re.search(r"Fatal.*", output)[0]
    assert status == 0
    assert "Compatibility modes selected: hs a" in output, "ngspice did not read the kit's init"
    figures = {name: float(value) for name, value in re.findall(r"^(tail_current|v\(out\)) = (\S+)$", output, re.M)}
    print(f"tail current {figures.get('tail_current', 0) * 1e6:.2f} uA, v(out) {figures.get('v(out)', 0):.3f} V")
    assert 1e-6 < figures["tail_current"] < 1e-3
    assert 0 < figures["v(out)"] < SUPPLY

    # Check that the init beside the netlist is the kit's own
    init = sized / ".spiceinit"
    assert init.is_file(), "doorstep size wrote no .spiceinit beside the sized netlist"
    print(f"{init} against {kit.spice_init()}")
    assert filecmp.cmp(init, kit.spice_init(), shallow=False)

    # Check that the same deck stops ngspice without the kit's init
    status, output = ngspice(empty, home)
    fatal = re.search(r"Fatal: Pclm = \S+ is not positive", output)
    print(f"without the init: exit {status}, {fatal[0] if fatal else 'no Pclm fatal'}")
    assert status != 0 and fatal, "the deck runs without the kit's init, so this case no longer shows the hazard"


def test_missing_kit_init_is_named(tmp_path, monkeypatch):
    print(f"PDK_ROOT = {tmp_path}, which holds no sky130A")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError) as caught:
        kit.spice_init()
    print(f"  {caught.value}")
    assert str(caught.value).startswith(f"{tmp_path}/sky130A/libs.tech/ngspice/spinit: the kit's ngspice init file "
                                        f"is missing")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set, so the ngspice init file of the kit sky130"):
        kit.spice_init()
