"""Node totals of a sized netlist."""

import pytest

from doorstep import netlist, spice

TOTALS = "tests/cases/netlists/totals"


def test_two_cells_by_hand():
    found = spice.node_totals(f"{TOTALS}/two_cells.spice")
    print("amp: XM1 twice over (m=2) and the dummy on tail; the capacitor and the resistor carry no diffusion")
    assert found["amp"]["out"] == pytest.approx({"area": 2 * 0.56, "perimeter": 2 * 4.56})
    assert found["amp"]["tail"] == pytest.approx({"area": 2 * 1.06 + 0.67, "perimeter": 2 * 9.06 + 6.76})
    assert set(found["amp"]) == {"out", "tail"}
    print("Copy is read in lower case, and mult=3 multiplies nothing")
    assert found["copy"]["out"] == pytest.approx({"area": 0.58, "perimeter": 4.58})
    assert found["copy"]["vss"] == pytest.approx({"area": 0.58, "perimeter": 4.58})
    assert set(found["copy"]) == {"out", "vss"}
    print("a device outside every .subckt goes to the cell ''")
    assert found[""]["a"] == pytest.approx({"area": 0.1, "perimeter": 1.0})
    assert found[""]["c"] == pytest.approx({"area": 0.2, "perimeter": 2.0})
    assert set(found) == {"amp", "copy", ""}


def test_missing_file_fails(tmp_path):
    print("a missing netlist must fail with its path")
    with pytest.raises(netlist.NetlistError, match="absent.spice: no such file"):
        spice.node_totals(tmp_path / "absent.spice")


@pytest.mark.parametrize("name, line, words", [
    ("totals/expression.spice", 3, "ad='int.*no plain number"),
    ("totals/no_source_area.spice", 3, "XM1 gives no as"),
    ("totals/three_pins.spice", 3, "XM1 has 3 pins"),
    ("totals/stray_ends.spice", 3, ".ends without a .subckt"),
    ("totals/open_subckt.spice", 3, ".subckt open_subckt has no .ends"),
    ("totals/twice_defined.spice", 5, ".subckt AMP is defined twice"),
    ("totals/instance.spice", 6, "instance of the subcircuit inner"),
    ("totals/suffix.spice", 3, "ad=0.58p, which is no plain number"),
    ("totals/negative.spice", 3, "pd=-4.58, while pd must be zero or more"),
    ("totals/no_instances.spice", 3, "m=0, while m must be positive"),
    ("totals/twice.spice", 3, "gives AD twice"),
    ("totals/include.spice", 2, ".include is not read"),
    ("totals/bare_mosfet.spice", 3, "bare MOSFET"),
    ("garbled.spice", 3, "not closed"),
    ("loose_continuation.spice", 2, "continuation line"),
])
def test_garbled_netlist_fails(name, line, words):
    path = f"tests/cases/netlists/{name}"
    print(f"{name} must fail at line {line} with '{words}'")
    with pytest.raises(netlist.NetlistError, match=f"{path}:{line}: .*{words}"):
        spice.node_totals(path)
