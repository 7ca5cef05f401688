"""Equal wiring of matched cells after extraction"""

import json
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from doorstep import check_symmetry, draw, sizing, spice, twins

CASES = Path("tests/cases/symmetry/cells.toml")
LAYOUTS = ["tests/cases/layouts/vga_cells.toml", "tests/cases/layouts/trails.toml",
           "tests/cases/layouts/test_stacks.toml"]

# Matched cells that cannot reach the limit, with their figure and the reason
MISSES = {
    "cs_pair": "45.1 %: the trail at N_F = 1 ends on d1 at both stack ends, so d1 carries both outer regions "
               "and their dummies; cs_pair_folded (N_F = 2) ends on s",
    "chain_unfolded": "22.3 %: the trail ends on d2 at both stack ends, so d2 carries both outer regions and "
                      "their dummies; chain (N_F = 2) ends on s",
    "cs_pair_folded": "6.2 %: the two gate straps lie at two heights, the upper one beside the tap ring (inn to "
                      "vss 1.62 against inp to vss 1.29 fF); a crossover needs a third strap level",
}

pytestmark = pytest.mark.magic


def extract(folder, names):
    """Extract the drawn cells of a folder with signoff and return the netlist of each."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the cells cannot be extracted")
    config = folder / "extract.toml"
    text = 'kind = "analog"\nkit = "sky130"\n'
    for name in names:
        text += f'[[cell]]\nname = "{name}"\nlayout = "gds/{name}.gds"\nschematic = "sized.spice"\n'
    config.write_text(text)
    result = subprocess.run(["signoff", "extract", "extract.toml", *names], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr
    return {name: folder / "build" / "extracted" / f"{name}.spice" for name in names}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """{cell: (sizing path, extracted netlist, mirror map)} of every matched cell of the layouts."""
    found = {}
    for layout in LAYOUTS:
        folder = tmp_path_factory.mktemp(Path(layout).stem)
        sized = sizing.size(sizing.read_plan(layout))
        spice.write(sized, folder / "sized.spice")
        (folder / "sizing.json").write_text(json.dumps(sized))
        mirrors = {}
        for name, cell in sized["cells"].items():
            groups = [g for g in sized["groups"].values() if g["cell"] == name]
            mirror = twins.mirrored_nets(groups)
            if mirror:
                mirrors[name] = mirror
                layout_of, _ = draw.draw_cell(name, cell)
                draw.write_gds(layout_of, folder / "gds" / f"{name}.gds")
        print(f"{layout}: matched cells {sorted(mirrors)}")
        for name, path in extract(folder, sorted(mirrors)).items():
            found[name] = (folder / "sizing.json", path, mirrors[name])
    return found


def cases():
    data = tomllib.loads(CASES.read_text())
    return data["limit_pct"], data["case"]


LIMIT, CASE_LIST = cases()


@pytest.mark.parametrize("case", CASE_LIST, ids=lambda case: f"{case['cell']}:{case['net']}:{case['third'] or 'total'}")
def test_case_repaired(built, case):
    _, netlist, mirror = built[case["cell"]]
    wiring = check_symmetry.read_wiring(netlist)[case["cell"]]
    net, third = case["net"], case["third"]
    twin = mirror[net]
    base = max(wiring.total(net), wiring.total(twin))
    if third:
        one, other = wiring.between(net, third), wiring.between(twin, mirror.get(third, third))
    else:
        one, other = wiring.total(net), wiring.total(twin)
    figure = 100 * abs(one - other) / base
    print(f"{case['cell']}: before {case['before']}; now {one * 1e15:.3f} against {other * 1e15:.3f} fF, "
          f"{figure:.2f}% of {base * 1e15:.3f} fF")
    assert figure <= LIMIT


def matched_cells():
    names = []
    for layout in LAYOUTS:
        sized = sizing.size(sizing.read_plan(layout))
        for name in sized["cells"]:
            groups = [g for g in sized["groups"].values() if g["cell"] == name]
            if twins.mirrored_nets(groups):
                names.append(name)
    return [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[name])) if name in MISSES
            else name for name in names]


@pytest.mark.parametrize("cell", matched_cells())
def test_matched_cell_within_limit(built, cell, capsys):
    sizing_path, netlist, _ = built[cell]
    lines = check_symmetry.run([f"{sizing_path}:{cell}"], netlist)
    for line in lines:
        print(line)
    figure = float(lines[-1].split("=")[1])
    assert figure <= LIMIT
