"""Netlist reader tests."""

import pytest

from doorstep import kit, netlist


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


def test_missing_kit_library_fails(tmp_path, monkeypatch):
    print("a PDK_ROOT without the kit's device library must fail, never read as no devices")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="device library is missing"):
        kit.device("nfet_01v8_lvt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.device("nfet_01v8_lvt")


def test_garbled_kit_library_fails(tmp_path, monkeypatch):
    print("a .subckt line of the kit's library without pins must fail")
    root = tmp_path / kit.LIBRARY
    for name in kit.LIBRARY_FILES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text("* empty\n")
    (root / kit.LIBRARY_FILES[0]).write_text("* cut off\n.subckt sky130_fd_pr__nfet_01v8 mult=1\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="has no pins"):
        kit.device("nfet_01v8")


def write(tmp_path, text):
    path = tmp_path / "case.spice"
    path.write_text("* reader case\n" + text)
    return path


@pytest.mark.parametrize("first, second, kept", [
    ("net1", "vss", "vss"), ("vss", "net1", "vss"),
    ("net3", "tail", "tail"), ("tail", "net3", "tail"),
    ("net2", "net7", "net2"), ("out", "vss", "out"),
])
def test_ammeter_keeps_the_port_or_the_given_name(tmp_path, first, second, kept):
    print(f"ammeter from {first} to {second}: {kept} names the joined net")
    path = write(tmp_path, f".subckt c out vss\nXM1 out g {first} vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1\n"
                           f"XM2 out g {second} vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1\nV1 {first} {second} dc 0\n.ends\n")
    circuit = netlist.read_cell(path, "c")
    if {first, second} == {"out", "vss"}:
        assert [element.name for element in circuit.elements] == ["V1"]
        assert "between the ports" in circuit.elements[0].what
        return
    assert circuit.devices["XM1"].pins["s"] == kept
    assert circuit.devices["XM2"].pins["s"] == kept


def test_source_with_a_value_is_no_ammeter(tmp_path):
    path = write(tmp_path, ".subckt c a b\nV1 a b 0 ac 1\nV2 a b 1m\nM1 a b b b nch W=1 L=1\n.ends\n")
    circuit = netlist.read_cell(path, "c")
    assert circuit.shorts == []
    assert [element.name for element in circuit.elements] == ["V1", "V2", "M1"]
    assert "('nch')" in circuit.elements[2].what


def test_undefined_subcircuit_with_an_include_is_carried(tmp_path):
    print("an instance of a subcircuit from an included file is read, and marked as not defined here")
    path = write(tmp_path, ".include cells.spice\n.subckt c a b vdd vss\n"
                           "x1 a b vdd vss vdd vss sky130_fd_sc_hd__inv_1\n.ends\n")
    instance = netlist.read_cell(path, "c").instances["x1"]
    assert (instance.subcircuit, instance.defined) == ("sky130_fd_sc_hd__inv_1", False)
    path = write(tmp_path, ".subckt c a b vdd vss\nx1 a b vdd vss vdd vss sky130_fd_sc_hd__inv_1\n.ends\n")
    with pytest.raises(netlist.NetlistError, match=r"case.spice:3: unknown device 'sky130_fd_sc_hd__inv_1'"):
        netlist.read(path)


def test_element_line_that_is_no_element_fails(tmp_path):
    path = write(tmp_path, ".subckt c a b\n1R a b 10k\n.ends\n")
    with pytest.raises(netlist.NetlistError, match=r"case.spice:3: cannot read the line"):
        netlist.read(path)
