"""Resistor cells: strips of res_xhigh_po sized from the schematic, their order, drawing and netlist."""

import random
from pathlib import Path

import klayout.db as kdb
import pytest

from doorstep import draw, resistor, sizing, spice, strips
from test_fold_choice import design_plan

CASES = Path("tests/cases/resistors")


def sized_case(name):
    return sizing.size(sizing.read_plan(CASES / f"{name}.toml"))


def refusal(path):
    with pytest.raises(ValueError) as caught:
        sizing.size(sizing.read_plan(path))
    message = str(caught.value)
    print(f"  {message.splitlines()[0]}")
    return message


def order(cell):
    """The devices of an array's active strips from left to right, and their top and bottom nets."""
    return [(strip["device"], strip["top"], strip["bottom"]) for strip in cell["arrays"][0]["strips"]]


# Sizing and order of the strips

def test_mirrored_pair_is_a_mirror_image():
    sized = sized_case("pair_mirrored")
    found = order(sized["cells"]["pair"])
    print(f"pair without a pattern: {[device for device, _, _ in found]}")
    assert found == [("R1", "c", "a")] * 3 + [("R2", "c", "b")] * 3
    assert sized["cells"]["pair"]["mirrored"] == [["a", "b"]]


def test_pattern_pair_is_drawn_as_written():
    sized = sized_case("pair_pattern")
    letters = "".join("A" if device == "R1" else "B" for device, _, _ in order(sized["cells"]["pair"]))
    print(f"ABBABAAB of four units each, one strip a unit: {letters}")
    assert letters == "ABBABAAB"
    strips_of = sized["resistors"]["pair.pair"]["devices"]
    assert strips_of["R1"]["strips"] == strips_of["R2"]["strips"] == 4


def test_vga_degeneration_counts_and_order():
    sized = sizing.size(design_plan())
    cell = sized["cells"]["vga_degeneration"]
    counts = {device: facts["strips"] for group in sized["resistors"].values() if group["cell"] == "vga_degeneration"
              for device, facts in group["devices"].items()}
    print(f"least strip counts per half: {counts}")
    least = {0: 2, 1: 1, 2: 2, 3: 2, 4: 4, 5: 5, 6: 9, 7: 17}
    assert counts == {f"R{k}{half}": least[k] for k in range(8) for half in "AB"}
    devices = [device for device, _, _ in order(cell)]
    expected = [f"R{k}A" for k in range(7, -1, -1) for _ in range(least[k])]
    assert devices == expected + [name.replace("A", "B") for name in reversed(expected)]
    assert {top for _, top, _ in order(cell)} == {"s1", "s2"}
    print("every half is within 1 % of its schematic value")
    for group in sized["resistors"].values():
        for facts in group["devices"].values():
            assert abs(facts["drawn"] / facts["resistance"] - 1) < 0.01


def test_least_count_by_hand():
    print("R0A = 5370.6 ohm: one 1.41 um strip of 5 squares reads 10462 ohm, so two strips of 10741 ohm")
    model = resistor.strip_model()
    shortest = model.resistance(1.41, 7.05)
    assert 10400 < shortest < 10500
    assert resistor.least_count(5370.6, 1.41, model) == 2
    assert resistor.least_count(shortest / 1.0, 1.41, model) == 1


# Refusals

@pytest.mark.parametrize("case, words", [
    ("unequal", "equal strips within each matched pair: R1 (3 x 1.41 um x 10.565 um) and R2"),
    ("narrow", "width >= 200% of the minimum: R1 (0.69 um), R2 (0.69 um) under 0.7 um"),
    ("widths", "the rule 'one width per array' holds every strip of an array at one width"),
    ("repeated", "XR1 has m=2, which ngspice ignores"),
    ("high", "XR1 is a res_high_po_1p41, and the sizer draws resistors in res_xhigh_po only"),
    ("mixed", "a cell of MOS devices and resistors is not drawn yet"),
    ("trio", "a resistor group of more than two devices needs a pattern"),
    ("node_key", "group pair: node is a key of MOS groups, and the group holds resistors"),
    ("no_dummies", "the rule 'dummies' of matched resistors puts a dummy strip at each end of every array"),
    ("off_centre", "the pattern AB is not common-centroid"),
])
def test_refused_with_rule_and_place(case, words):
    path = CASES / f"{case}.toml"
    print(f"{path} must be refused with '{words}'")
    message = refusal(path)
    assert words in message
    assert message.startswith(str(CASES))


def test_short_value_in_parallel_strips():
    sized = sized_case("single")
    facts = sized["resistors"]["single.R1"]["devices"]["R1"]
    print(f"R1 as {facts['strips']} x 0.35 um x {facts['length']} um")
    assert facts["strips"] > 1 and facts["length"] >= 5 * 0.35


# Drawing and footprint

def test_footprint_by_hand():
    cell = sized_case("pair_mirrored")["cells"]["pair"]
    layout, facts = draw.draw_cell("pair", cell)
    print("eight strips of 1.41 um at 1.89 um: 7 x 1.89 + 1.41, plus 0.48 + 0.25 + 0.125 um on each side = 16.35 um")
    assert facts["width_um"] == pytest.approx(16.35)
    assert strips.footprint(cell)["width_um"] == pytest.approx(16.35)
    assert strips.footprint(cell)["height_um"] == pytest.approx(facts["height_um"])


def random_array(chooser):
    width = chooser.choice([0.35, 0.69, 1.41, 2.85])
    count = chooser.randint(1, 6)
    pairs = chooser.random() < 0.5
    lengths = [round(chooser.uniform(5 * width, 30) / 0.005) * 0.005 for _ in range(count)]
    row = [{"device": f"R{k}A", "group": f"g{k}", "top": "s1", "bottom": f"a{k}", "length": lengths[k]}
           for k in range(count)]
    if pairs:
        row += [{"device": f"R{k}B", "group": f"g{k}", "top": "s2", "bottom": f"b{k}", "length": lengths[k]}
                for k in reversed(range(count))]
    nets = sorted({net for strip in row for net in (strip["top"], strip["bottom"])} | {"vss"})
    mirrored = [["s1", "s2"]] + [[f"a{k}", f"b{k}"] for k in range(count)] if pairs else []
    return {"ports": nets, "mirrored": mirrored,
            "arrays": [{"model": "res_xhigh_po", "width": width, "body": "vss", "dummies": True, "strips": row}]}


def test_footprint_of_random_arrays():
    chooser = random.Random(11)
    for index in range(40):
        cell = random_array(chooser)
        _, facts = draw.draw_cell("random", cell)
        predicted = strips.footprint(cell)
        assert (predicted["width_um"], predicted["height_um"]) == pytest.approx(
            (facts["width_um"], facts["height_um"])), f"array {index}"
    print("40 random arrays predicted exactly")


def test_every_track_segment_has_a_via():
    print("a band with the body at both ends once left one vss segment floating, found by the symmetry bench")
    cell = sized_case("pair_pattern")["cells"]["pair"]
    layout, _ = draw.draw_cell("pair", cell)
    top = layout.top_cell()
    met2 = kdb.Region(top.begin_shapes_rec(layout.layer(69, 20)))
    vias = kdb.Region(top.begin_shapes_rec(layout.layer(68, 44)))
    floating = met2.merged().not_interacting(vias)
    assert floating.is_empty(), f"{floating.count()} met2 pieces without a via"


def test_dummies_at_both_ends():
    cell = sized_case("pair_pattern")["cells"]["pair"]
    _, facts = draw.draw_cell("pair", cell)
    drawn = facts["arrays"][0]["strips"]
    print(f"{len(drawn)} strips drawn, the first and the last dummies")
    assert drawn[0]["dummy"] and drawn[-1]["dummy"] and not any(strip["dummy"] for strip in drawn[1:-1])
    assert drawn[0]["top"] == drawn[0]["bottom"] == "vss"
    step = facts["arrays"][0]["pitch_um"]
    assert [round(b["x_um"] - a["x_um"], 3) for a, b in zip(drawn, drawn[1:])] == [step] * (len(drawn) - 1)


# Sized netlist

def test_netlist_repeats_every_strip(tmp_path):
    sized = sized_case("pair_mirrored")
    path = tmp_path / "pair.spice"
    spice.write(sized, path)
    lines = [line for line in path.read_text().splitlines() if line.startswith("XR")]
    print("\n".join(lines))
    assert len(lines) == 6
    assert all(line.endswith("L=10.565 mult=1 m=1") and "sky130_fd_pr__res_xhigh_po_1p41" in line for line in lines)
    assert lines[0].split()[1:4] == ["a", "c", "vss"]
