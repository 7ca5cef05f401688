"""A new user's own OTA"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

FOLDER = Path(__file__).parent / "cases" / "user_ota"
LAYOUTS = ["layout.toml", "fingers.toml"]

SIGNOFF_CONFIG = """kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[library]
cells = ["ota5t"]
layout = "gds/{cell}.gds"
schematic = "ota5t.spice"
"""


def doorstep(*arguments, cwd=FOLDER):
    """Run python -m doorstep in a folder, print what it says and stop on a failure."""
    command = [sys.executable, "-m", "doorstep", *map(str, arguments)]
    print(f"in {cwd}: doorstep {' '.join(map(str, arguments))}")
    run = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=300)
    print(run.stdout + run.stderr)
    assert run.returncode == 0, run.stderr
    return run.stdout


def build(layout, out):
    """Size and draw one layout file of the user's folder into out."""
    doorstep("size", layout, "--out", out)
    doorstep("draw", out / "sizing.json", "--out", out / "gds")
    assert (out / "ota5t.spice").is_file()
    assert (out / "gds" / "ota5t.gds").is_file()


@pytest.mark.parametrize("layout", LAYOUTS)
def test_sized_and_drawn_from_own_folder(tmp_path, layout):
    build(layout, tmp_path)


def test_two_small_fingers_per_device(tmp_path):
    build("fingers.toml", tmp_path)
    devices = re.findall(r"^X(M\d) .* L=\S+ W=(\S+) nf=(\d+) ", (tmp_path / "ota5t.spice").read_text(), flags=re.M)
    print(f"devices (name, W, nf): {devices}")
    assert sorted(name for name, _, _ in devices) == ["M1", "M2", "M3", "M4", "M5"]
    assert all((float(width), int(folds)) == (4.0, 2) for _, width, folds in devices)


@pytest.mark.magic
@pytest.mark.parametrize("layout", LAYOUTS)
def test_drc_lvs_and_pex(tmp_path, layout):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the OTA cannot be checked")
    build(layout, tmp_path)

    # Check the drawn cell against its sized netlist
    (tmp_path / "ota.toml").write_text(SIGNOFF_CONFIG)
    print("running signoff run ota.toml --only drc,lvs,pex")
    run = subprocess.run(["signoff", "run", "ota.toml", "--only", "drc,lvs,pex"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=900)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    for check in ("drc", "lvs", "pex"):
        assert re.search(rf"^PASS\s+{check}\s", run.stdout, flags=re.M), f"{check} did not pass"
