"""The installed doorstep command"""

import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VENV = ROOT / "build" / "venv" / "bin"
USER = ROOT / "tests" / "cases" / "user_ota"


@pytest.fixture
def own_folder(tmp_path):
    """A folder outside the checkout that holds the user's layout.toml and its netlist."""
    folder = tmp_path / "my_ota"
    folder.mkdir()
    for name in ("layout.toml", "ota5t.xschem.spice"):
        shutil.copy(USER / name, folder / name)
    print(f"copied layout.toml and ota5t.xschem.spice into {folder}")
    return folder


def run(command, folder):
    print(f"in {folder}: {' '.join(map(str, command))}")
    try:
        result = subprocess.run(list(map(str, command)), cwd=folder, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        pytest.fail(f"{command[0]} does not exist; make setup must install the doorstep command")
    print(result.stdout + result.stderr)
    return result


def test_command_is_installed():
    command = VENV / "doorstep"
    print(f"looking for {command}")
    assert command.is_file(), f"{command} is missing; make setup must install the doorstep command"

    # Check that the install left no untracked build output
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout
    stray = [line for line in status.splitlines()
             if line.startswith("??") and ("egg-info" in line or "dist-info" in line or line.endswith(".whl"))]
    print(f"untracked build output in the checkout: {stray or 'none'}")
    assert not stray, f"the install left build output in the checkout: {stray}"


def test_help_outside_the_checkout(own_folder):
    result = run([VENV / "doorstep", "--help"], own_folder)
    assert result.returncode == 0
    assert "usage: doorstep" in result.stdout


def test_size_outside_the_checkout(own_folder):
    result = run([VENV / "doorstep", "size", "layout.toml", "--out", "sized"], own_folder)
    assert result.returncode == 0, result.stderr
    sized = json.loads((own_folder / "sized" / "sizing.json").read_text())
    assert set(sized["cells"]) == {"ota5t"}
    assert (own_folder / "sized" / "ota5t.spice").is_file()


def test_module_outside_the_checkout(own_folder):
    result = run([VENV / "python", "-m", "doorstep", "--help"], own_folder)
    assert result.returncode == 0, result.stderr
