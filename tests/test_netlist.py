"""Netlist reader tests."""

import pytest

from doorstep import netlist


def test_reads_parameters_continuations_and_subcircuit(cases):
    print("reading pair_params.spice")
    circuit = netlist.read_cell(cases / "netlists" / "pair_params.spice")
    assert circuit.name == "pair_params"
    assert circuit.ports == ["inp", "inn", "outp", "outn", "s1", "s2", "vss"]
    first, second = circuit.devices["XM1"], circuit.devices["XM2"]
    assert first.model == "nfet_01v8_lvt"
    assert first.pins == {"d": "outn", "g": "inp", "s": "s1", "b": "vss"}
    assert (first.width, first.length, first.multiplier) == (100.0, 0.35, 1)
    assert (second.width, second.length, second.multiplier, second.total_width) == (50.0, 0.35, 2, 100.0)


@pytest.mark.parametrize("name, words", [
    ("unknown_device", "unknown device 'sky130_fd_pr__nfet_09v9_lvt'"),
    ("missing_width", "XM1 has no W"),
    ("missing_length", "XM1 has no L"),
    ("garbled", "unbalanced quote"),
    ("wrong_kit", "unknown device 'nokit_fd_pr__nfet_01v8_lvt'"),
    ("undefined_parameter", "'wnone' is not defined"),
    ("meters", "takes W and L in um"),
    ("loose_continuation", "continuation line"),
])
def test_bad_netlist_names_file_and_line(cases, name, words):
    print(f"reading {name}.spice, which must fail")
    path = cases / "netlists" / f"{name}.spice"
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.read(path)
    message = str(caught.value)
    assert words in message
    assert message.startswith(f"{path}:")
    line = int(message.split(":")[1])
    assert line >= 2


def test_missing_file_fails(tmp_path):
    print("reading a netlist that is not there")
    with pytest.raises(netlist.NetlistError, match="no such netlist"):
        netlist.read(tmp_path / "absent.spice")


def test_number_suffixes():
    assert netlist.parse_number("1.5u") == pytest.approx(1.5e-6)
    assert netlist.parse_number("2meg") == pytest.approx(2e6)
    assert netlist.parse_number("wpair") is None
