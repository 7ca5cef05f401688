"""Random groups: every group the sizer accepts is drawn"""

import re
import subprocess
import sys

import pytest

from doorstep import draw, sizing

LAYOUT = "tests/cases/layouts/random_groups.toml"
ACCEPTED = "tests/cases/layouts/random_accepted.toml"
NETLIST = "tests/cases/netlists/random_groups.spice"


def size_alone(plan, name):
    return sizing.size(sizing.Plan(plan.file, plan.kit, plan.design, {name: plan.cells[name]}))


def test_generated_files_are_current(tmp_path):
    print("running tests/cases/random/make_groups.py into a scratch folder")
    for folder in ("tests/cases/netlists", "tests/cases/layouts"):
        (tmp_path / folder).mkdir(parents=True)
    subprocess.run([sys.executable, "tests/cases/random/make_groups.py", str(tmp_path)], check=True)
    for path in (NETLIST, LAYOUT, ACCEPTED):
        assert (tmp_path / path).read_text() == open(path).read(), f"{path} is stale; run make_groups.py"


def test_every_accepted_group_is_drawn():
    plan = sizing.read_plan(LAYOUT)
    accepted = set(sizing.read_plan(ACCEPTED).cells)
    drawn, refused = [], []
    for name in plan.cells:
        try:
            sized = size_alone(plan, name)
        except ValueError as problem:
            text = str(problem)
            print(f"{name}: refused: {text.splitlines()[0]}")
            assert (re.match(rf"{NETLIST}:\d+: XM\d \(group group of {LAYOUT}:\d+\): \S", text)
                    or re.match(rf"{LAYOUT}:\d+: group group: the pattern \w+ ", text))
            refused.append(name)
            continue
        draw.draw_cell(name, sized["cells"][name])
        print(f"{name}: sized and drawn")
        drawn.append(name)
    print(f"{len(drawn)} drawn, {len(refused)} refused")
    assert set(drawn) == accepted
    assert drawn and refused


@pytest.mark.parametrize("name", ["random_03", "random_08"])
def test_several_gate_nets_in_one_stack(name):
    plan = sizing.read_plan(ACCEPTED)
    sized = size_alone(plan, name)
    gates = {finger["gate"] for row in sized["cells"][name]["rows"] for stack in row["stacks"]
             for finger in stack["fingers"]}
    print(f"{name}: gate nets {sorted(gates)} in one stack")
    assert len(gates) > 1
    draw.draw_cell(name, sized["cells"][name])
