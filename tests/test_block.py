"""Blocks of cells"""

from pathlib import Path

import pytest

from doorstep import block

GOOD = Path("tests/cases/block/good.spice")
SIZED = {"core": ["in", "out", "mid", "vss"], "load": ["out", "vdd", "vss"]}


def variant(tmp_path, old, new):
    """A copy of the good block netlist with one line changed."""
    text = GOOD.read_text()
    assert old in text
    path = tmp_path / "block.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def test_block_takes_sized_cells_and_copies_the_rest():
    found = block.read_block("amp", GOOD, SIZED, "layout.toml:1")
    print(found["text"])
    assert found["ports"] == ["in", "out", "bias", "vdd", "vss"]
    assert [i["cell"] for i in found["instances"]] == ["core", "load", "biasing"]
    assert found["schematic_cells"] == ["helper", "biasing"]
    assert ".subckt core" not in found["text"] and ".subckt load" not in found["text"]
    assert found["text"].index(".subckt helper") < found["text"].index(".subckt biasing")
    assert "+ W=2 nf=1 m=1" in found["text"]
    assert found["text"].rstrip().endswith(".ends amp")


@pytest.mark.parametrize("old, new, words", [
    ("xload out vdd vss load\n", "xload out vdd vss load\nR9 out vss 1k\n", "R9 is a device of the block amp itself"),
    ("xload out vdd vss load\n", "xload out vdd load\n", "gives 2 pins to load, which has 3"),
    ("xbias bias mid vdd vss biasing\n", "xbias bias mid vdd vss biasing2\n", "neither a sized cell"),
    (".subckt core in out mid vss\n", ".subckt core out in mid vss\n", "while the sized cell has in out mid vss"),
    ("XM3 bias bias vdd vdd", "xhelper2 bias vdd nowhere\nXM3 bias bias vdd vdd", "nowhere, which is neither"),
    (".subckt amp in out bias vdd vss\n", ".subckt amp in out bias vdd vss\n.param x=1\n", ".param in the block"),
])
def test_faulty_block_is_refused_at_its_line(tmp_path, old, new, words):
    path = variant(tmp_path, old, new)
    with pytest.raises(block.BlockError, match=words) as refusal:
        block.read_block("amp", path, SIZED, "layout.toml:1")
    print(refusal.value)
    assert str(refusal.value).startswith(f"{path}:")


def test_block_without_its_ends_is_refused(tmp_path):
    text = GOOD.read_text()
    path = tmp_path / "block.spice"
    path.write_text(text[:text.rindex(".ends")])
    with pytest.raises(block.BlockError, match="helper has no .ends"):
        block.read_block("amp", path, SIZED, "layout.toml:1")


def test_missing_block_netlist_and_subcircuit_fail(tmp_path):
    with pytest.raises(block.BlockError, match="no such block netlist"):
        block.read_block("amp", tmp_path / "none.spice", SIZED, "layout.toml:1")
    with pytest.raises(block.BlockError, match="holds no .subckt vga"):
        block.read_block("vga", GOOD, SIZED, "layout.toml:1")


def test_quoted_values_are_one_word():
    words = block.tokens("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt ad='int((nf+1)/2) * W/nf * 0.29' l={L * 2} m=1")
    assert words == ["XM1", "d", "g", "s", "b", "sky130_fd_pr__nfet_01v8_lvt", "ad='int((nf+1)/2) * W/nf * 0.29'",
                     "l={L * 2}", "m=1"]
