"""Cells as xschem writes them: reading, sizing and refusals."""

import filecmp
import json
import shutil
import subprocess

import pytest

from doorstep import draw, netlist, sizing, spice

NETLISTS = "tests/cases/netlists"
LAYOUTS = "tests/cases/layouts"


def refusal(layout):
    """The message with which sizing a layout case stops."""
    with pytest.raises(ValueError) as caught:
        sizing.size(sizing.read_plan(f"{LAYOUTS}/{layout}"))
    message = str(caught.value)
    print(message)
    return message


def read_refusal(path, name):
    """The message with which reading a cell stops."""
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.read_cell(path, name)
    message = str(caught.value)
    print(message)
    return message


def drawn(sized, folder):
    """Draw a sizing result and return the GDS files."""
    path = folder / "sizing.json"
    path.write_text(json.dumps(sized))
    return draw.draw(path, folder / "gds")


@pytest.fixture(scope="module")
def sized():
    print("sizing every cell of xschem_cells.toml")
    return sizing.size(sizing.read_plan(f"{LAYOUTS}/xschem_cells.toml"))


def test_generated_netlists_are_current(tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH, so the generated netlists cannot be checked")
    print("running tests/cases/xschem/netlist.sh into a scratch folder")
    subprocess.run(["bash", "tests/cases/xschem/netlist.sh", str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.glob("*.spice"))
    assert len(written) == 14
    for name in written:
        assert filecmp.cmp(tmp_path / name, f"{NETLISTS}/{name}", shallow=False), f"{name} differs"
    print("the OTA's copy beside tests/cases/user_ota/layout.toml")
    copy = "user_ota/ota5t.xschem.spice"
    assert filecmp.cmp(tmp_path / copy, f"tests/cases/{copy}", shallow=False), f"{copy} differs"


# Reader

def test_control_block_is_skipped():
    print("a .control block inside the cell is not read as circuit lines")
    circuit = netlist.read_cell(f"{NETLISTS}/control_block.xschem.spice", "control_block")
    assert sorted(circuit.devices) == ["XM1", "XM2"]
    assert circuit.elements == []


def test_control_block_without_end_fails(tmp_path):
    path = tmp_path / "open_control.spice"
    path.write_text("* open control block\n.subckt a x vss\n.control\nop\n.ends\n")
    with pytest.raises(netlist.NetlistError, match=r"open_control.spice:3: \.control has no \.endc"):
        netlist.read(path)


def test_testbench_sources_are_carried_and_defaults_apply():
    print("the testbench's sources stay at its top level; the cell takes the defaults of its .subckt line")
    circuits = netlist.read(f"{NETLISTS}/tb_defaults.xschem.spice")
    top = circuits["tb_defaults.xschem"]
    assert sorted(element.name for element in top.elements) == ["Cload", "Ib", "Vdd", "Vin"]
    cell = circuits["amp_defaults"]
    assert (cell.devices["XM1"].width, cell.devices["XM1"].length) == (2.0, 0.5)
    assert (cell.devices["XM2"].width, cell.devices["XM2"].length) == (4.0, 1.0)
    assert cell.elements == [] and cell.instances == {}


def test_params_keyword_on_subckt_line(tmp_path):
    path = tmp_path / "params_keyword.spice"
    path.write_text("* defaults after params:\n.subckt amp a b vss params: wn=3 ln='2 * 0.25'\n"
                    "XM1 a b vss vss sky130_fd_pr__nfet_01v8_lvt L=ln W=wn\n.ends\n")
    device = netlist.read_cell(path, "amp").devices["XM1"]
    assert (device.width, device.length) == (3.0, 0.5)


def test_param_after_ends():
    print(".param lines that xschem writes after .ends apply to the cell above them")
    circuit = netlist.read_cell(f"{NETLISTS}/param_after_ends.xschem.spice", "param_after_ends")
    assert [(d.width, d.length) for d in circuit.devices.values()] == [(4.0, 0.5), (4.0, 0.5)]


def test_parameter_cycle_fails(tmp_path):
    path = tmp_path / "cycle.spice"
    path.write_text("* two parameters defined by each other\n.param a='b + 1'\n.param b='a + 1'\n"
                    ".subckt c x vss\nXM1 x x vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=a\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="defined in terms of itself"):
        netlist.read(path)


def test_symbol_parameters_missing_when_netlisted_alone():
    print("a cell netlisted alone lacks the parameters of its symbol, and the refusal says where they are")
    message = refusal("symbol_parameters.toml")
    assert message.startswith(f"{NETLISTS}/amp_defaults.xschem.spice:5:")
    assert "'L_N' is not defined" in message
    assert "testbench" in message


def test_flat_netlist_top_level_is_the_cell():
    print("xschem's flat netlist has no .subckt line; its top level and *.PININFO make the cell")
    circuit = netlist.read_cell(f"{NETLISTS}/hierarchy_flat.xschem.spice", "hierarchy")
    assert circuit.ports == ["IN", "VB", "VCAS", "OUT", "VDD", "VSS"]
    assert sorted(circuit.devices) == ["XM1_X1", "XM2_X1", "XM3"]
    assert circuit.devices["XM2_X1"].model == "pfet_01v8_lvt"
    assert circuit.devices["XM1_X1"].width == 4.0


def test_top_level_without_ports_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("* devices at the top level and no port list\n"
                    "XM1 a b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1\n")
    with pytest.raises(netlist.NetlistError, match="names no ports"):
        netlist.read_cell(path, "bare")


def test_kit_devices_the_sizer_does_not_draw_are_read(tmp_path):
    print("every device of the kit's library is read, drawn or not")
    path = tmp_path / "kit_devices.spice"
    path.write_text("* kit devices outside the drawn set\n.subckt kit_devices a b vss vdd\n"
                    "XM1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=1 m=1\n"
                    "XM2 a b vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.5 W=1 nf=1 m=1\n"
                    "XC1 a b sky130_fd_pr__cap_mim_m3_2 W=5 L=5 MF=1 m=1\n"
                    "XR1 a b vss sky130_fd_pr__res_xhigh_po_0p69 L=5 mult=1 m=1\n.ends\n")
    circuit = netlist.read_cell(path, "kit_devices")
    assert circuit.devices["XR1"].pins == {"r0": "a", "r1": "b", "sub": "vss"}
    assert circuit.devices["XC1"].model == "cap_mim_m3_2"


# Refusals of elements and hierarchy

def test_ideal_elements_are_refused_with_their_lines():
    message = refusal("ideal_elements.toml")
    path = f"{NETLISTS}/ideal_elements.xschem.spice"
    for line, name, words in [(7, "R1", "sky130_fd_pr__res_xhigh_po"), (8, "C1", "cap_mim_m3_1"),
                              (9, "V1", "testbench"), (10, "I0", "testbench")]:
        assert any(text.startswith(f"{path}:{line}: {name} ") and words in text
                   for text in message.splitlines()), f"no line for {name}"


def test_ammeter_is_a_wire(sized):
    print("the ammeter Vmeas joins net1 to the port vss")
    stack = sized["cells"]["source_ammeter"]["rows"][0]["stacks"][0]
    assert {stack["fingers"][0]["source"], stack["fingers"][0]["drain"]} == {"vss", "out"}


def test_ammeter_between_ports_is_refused():
    message = refusal("ammeter_ports.toml")
    assert message.startswith(f"{NETLISTS}/ammeter_ports.spice:4: Vmeas ")
    assert "vss" in message and "vsub" in message


def test_hierarchy_is_refused_never_dropped():
    message = refusal("hierarchy.toml")
    assert message.startswith(f"{NETLISTS}/hierarchy.xschem.spice:5: x1 ")
    assert "amp_defaults" in message and "flat" in message


# Refusals of groups

def test_odd_grid_half_is_named_off_grid():
    message = refusal("odd_grid.toml")
    assert message.startswith(f"{NETLISTS}/odd_grid.spice:3:")
    assert "group fan of tests/cases/layouts/odd_grid.toml:9" in message
    assert "off the 5 nm grid" in message
    assert "under the smallest width" not in message


def test_narrow_half_is_named_too_narrow():
    message = refusal("narrow.toml")
    assert message.startswith(f"{NETLISTS}/odd_grid.spice:8:")
    assert "W_g / 2 = 0.4 um is under the smallest width 0.42 um" in message
    assert "off the 5 nm grid" not in message


def test_odd_single_is_an_open_trail():
    print("two odd vertices and W_g / 2 off the grid: one finger on an open trail")
    group = sizing.size(sizing.read_plan(f"{LAYOUTS}/odd_single.toml"))["groups"]["odd_single.M1"]
    assert (group["fragments"], group["open_trail"], group["finger_width"]) == (1, True, 1.005)


def test_undrawn_device_names_file_line_and_layout():
    message = refusal("undrawn.toml")
    assert message.startswith(f"{NETLISTS}/undrawn.spice:4: XM5 ")
    assert "tests/cases/layouts/undrawn.toml" in message
    assert "nfet_01v8 has no layout primitive" in message


def test_short_length_refused_by_the_sizer():
    message = refusal("short_length.toml")
    assert message.startswith(f"{NETLISTS}/short_length.spice:3: XM1 ")
    assert "L = 0.15 um" in message and "0.35 um" in message


def test_lengths_just_inside_and_outside(tmp_path):
    for length, passes in ((0.35, True), (0.345, False)):
        path = tmp_path / "length.spice"
        path.write_text(f"* one device\n.subckt length a b vss\n"
                        f"XM1 a b vss vss sky130_fd_pr__nfet_01v8_lvt L={length} W=2\n.ends\n")
        layout = tmp_path / "length.toml"
        layout.write_text(f'kit = "sky130"\n[[cell]]\nname = "length"\nnetlist = "{path}"\nrows = [["M1"]]\n')
        print(f"L = {length} um must {'pass' if passes else 'fail'}")
        if passes:
            sizing.size(sizing.read_plan(layout))
        else:
            with pytest.raises(sizing.LayoutError, match="under the least"):
                sizing.size(sizing.read_plan(layout))


# Accepted cells are drawn

def test_xschem_cells_are_sized_and_drawn(sized, tmp_path):
    assert set(sized["cells"]) == {"control_block", "source_ammeter", "amp_defaults", "param_after_ends", "hierarchy"}
    written = drawn(sized, tmp_path)
    print(f"drew {len(written)} cells")
    assert len(written) == 5
    spice.write(sized, tmp_path / "cells.spice")
    text = (tmp_path / "cells.spice").read_text()
    devices = [line for line in text.splitlines() if "sky130_fd_pr__" in line]
    stacks = [stack for cell in sized["cells"].values() for row in cell["rows"] for stack in row["stacks"]]
    print(f"{len(devices)} kit devices written for {len(stacks)} stacks")
    assert sum(not line.startswith("Xdummy_") for line in devices) == 10
    assert sum(line.startswith("Xdummy_") for line in devices) == 2 * sum(stack["dummies"] for stack in stacks)


def test_cell_named_like_a_library_symbol_fails():
    print("a cell named ammeter gets the ports of xschem's ammeter symbol, and *.PININFO shows it")
    path = f"{NETLISTS}/ammeter.xschem.spice"
    message = read_refusal(path, "ammeter")
    assert message.startswith(f"{path}:5:")
    assert "plus, minus, savecurrent" in message and "in, out, vss" in message and "rename the cell" in message


# Findings of the review of the reader change

def test_instance_values_over_defaults():
    print("the one instance x1 gives W_N = 4 and W_P = 8 over the defaults 2 and 4")
    circuit = netlist.read_cell(f"{NETLISTS}/tb_instance_values.xschem.spice", "amp_defaults")
    assert (circuit.devices["XM1"].width, circuit.devices["XM2"].width) == (4.0, 8.0)
    assert any("from its instance x1" in note for note in circuit.notes)


def test_instances_that_differ_are_refused():
    path = f"{NETLISTS}/tb_two_sizes.xschem.spice"
    message = read_refusal(path, "amp_defaults")
    assert message.startswith(f"{path}:")
    assert "x2 gives amp_defaults w_n = 6, while x1 (line 4) gives 4" in message


def test_nets_differing_in_case_are_one_net():
    circuit = netlist.read_cell(f"{NETLISTS}/case_nets.xschem.spice", "case_nets")
    assert circuit.devices["XM2"].pins["d"] == "OUT"
    assert any("the net out is OUT" in note for note in circuit.notes)


def test_flat_testbench_is_no_cell():
    print("a flat testbench has no ports of its own ahead of its first expanded instance")
    message = read_refusal(f"{NETLISTS}/tb_defaults_flat.xschem.spice", "amp_defaults")
    assert "names no ports of its own" in message


def test_pin_comments_that_disagree_fail():
    path = f"{NETLISTS}/pin_comments.spice"
    with pytest.raises(netlist.NetlistError, match=r"pin_comments.spice:3: .*ibias"):
        netlist.read_cell(path, "pin_comments")


def test_values_from_the_line_and_from_a_default_of_the_same_name():
    print("W = 4 L on the line itself; W = W takes the .subckt default 3, not the top-level 10")
    circuit = netlist.read_cell(f"{NETLISTS}/line_scope.spice", "line_scope")
    assert (circuit.devices["XM1"].width, circuit.devices["XM2"].width) == (2.0, 3.0)


def test_global_nets_are_refused():
    message = refusal("global_nets.toml")
    path = f"{NETLISTS}/global_nets.spice"
    assert f"{path}:4: XM1 has its s on GND" in message
    assert f"{path}:5: XM2 has its s on vpwr" in message
    assert "XM3" not in message


def test_group_width_under_the_smallest_finger():
    message = refusal("series_gcd.toml")
    assert message.startswith(f"{NETLISTS}/widths.spice:3: XM1 (group stack of")
    assert "W_g = gcd(0.42, 0.63) = 0.21 um is under the smallest width 0.42 um" in message


def test_width_off_grid():
    assert "W = 1.0025 um is off the 5 nm grid" in refusal("off_grid.toml")


def test_pattern_unit_off_grid():
    message = refusal("pattern_off_grid.toml")
    assert message.startswith(f"{NETLISTS}/widths.spice:10: XM1 ")
    assert "splits its 10.005 um into 2 units of 5.0025 um, off the 5 nm grid" in message


def test_kit_model_on_a_plain_element():
    circuit = netlist.read_cell(f"{NETLISTS}/metal_resistor.spice", "metal_resistor")
    assert "sky130_fd_pr__res_generic_m1 written as a plain R element" in circuit.elements[0].refusal()


def test_node_joined_away_by_an_ammeter():
    message = refusal("lost_node.toml")
    assert "the node net1 is no net of the cell source_ammeter, because an ammeter joined it to vss" in message


def test_instance_of_a_cell_of_the_same_layout():
    message = refusal("hierarchy_cells.toml")
    assert "x1 is an instance of amp_defaults, a cell of" in message
    assert "placing cells in a block is not built yet" in message


def test_testbench_cells_are_sized_and_drawn(tmp_path):
    sized = sizing.size(sizing.read_plan(f"{LAYOUTS}/xschem_testbenches.toml"))
    assert len(drawn(sized, tmp_path)) == 2
    print("\n".join(sized["notes"]))
    assert sized["groups"]["amp_defaults.M2"]["devices"]["M2"]["total_width"] == 8.0


def test_cycle_inside_a_subcircuit_fails(tmp_path):
    print("a = b + 1 and b = a + 1 inside a subcircuit is a cycle, not a name to look up one level out")
    path = tmp_path / "cycle.spice"
    path.write_text("* two defaults defined by each other\n.subckt c x vss a='b + 1' b='a + 1'\n"
                    "XM1 x x vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=a\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="defined in terms of itself"):
        netlist.read(path)


def test_ammeter_note_names_the_joined_nets(sized):
    assert any("Vmeas (a 0 V source, xschem's ammeter) is drawn as a wire, so net1 is vss" in note
               for note in sized["notes"])
