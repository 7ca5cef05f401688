"""Table of the named nodes' capacitance."""

import importlib.util

import pytest

from doorstep import sizing

SCRIPT = "benches/stacks/node_capacitance.py"


def table():
    spec = importlib.util.spec_from_file_location("node_capacitance", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_rows_of_the_test_stacks():
    found = {row[0]: row for row in table().rows("tests/cases/layouts/test_stacks.toml")}
    print("\n".join(str(row) for row in found.values()))
    print("stack_free: s inside at N_F = 1, two internal regions of 1 um x 0.28 um at 0 V, by Eq. 4")
    group, node, folds, source, drawn, inner, ends, least = found["stack_free.pair"]
    per_area, per_perimeter = 1.210, 0.03230311424
    per_gate = 0.1795291232
    by_hand = 2 * (0.28 * per_area + 2 * 0.28 * per_perimeter + 2 * 1 * per_gate)
    assert drawn == pytest.approx(by_hand, rel=1e-6)
    print("the sizer chooses N_F for the least cell area within the node's budget, which N_F = 1 also gives here")
    assert (node, folds, source, least) == ("s", 1, "footprint", "1 inner")
    print("the ends cost more than the inside on every node that can lie inside")
    assert all(row[6] > row[4] for row in found.values() if row[5] is not None)
    print("stack_single is an open trail, so its node has no inside figure")
    assert found["stack_single.M1"][5] is None


def test_missing_layout_fails():
    print("a layout file that does not exist must fail")
    with pytest.raises(sizing.LayoutError, match="no such file"):
        list(table().rows("tests/cases/layouts/absent.toml"))
