"""Degeneration switches and thermometer decoder"""

import re
import sys
from itertools import product
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design/vga"))

import make_switch_cells  # noqa: E402
from make_resistor_cells import BRANCHES  # noqa: E402

SWITCH_PORTS = "a0 b0 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7 d1 d2 d3 d4 d5 d6 d7 vdd vss".split()
DECODER_PORTS = "g2 g1 g0 d1 d2 d3 d4 d5 d6 d7 vdd vss".split()


def ports(text):
    return re.findall(r"(?m)^C \{devices/i?o?pin\.sym\} .*lab=(\w+)\}$", text)


def conducts(network, levels):
    """Whether a network of nfets conducts for the gate levels {input: 0 or 1}."""
    if isinstance(network, str):
        return bool(levels[network])
    parts = [conducts(part, levels) for part in network[1:]]
    return all(parts) if network[0] == "s" else any(parts)


def pfet_conducts(network, levels):
    """Whether the same network of pfets conducts."""
    return conducts(network, {name: 1 - level for name, level in levels.items()})


def trail(network):
    """The inputs of a network in the order that a left-to-right trail meets them."""
    if isinstance(network, str):
        return [network]
    return [name for part in network[1:] for name in trail(part)]


# Ports

def test_switch_ports_exactly():
    found = ports(make_switch_cells.switches())
    print(f"vga_switches ports: {' '.join(found)}")
    assert found == SWITCH_PORTS


def test_decoder_ports_exactly():
    found = ports(make_switch_cells.decoder())
    print(f"vga_decoder ports: {' '.join(found)}")
    assert found == DECODER_PORTS


# Decoder logic

@pytest.mark.parametrize("code", range(8))
def test_thermometer_at_every_code(code):
    levels = dict(zip(("g2", "g1", "g0"), (code >> 2 & 1, code >> 1 & 1, code & 1)))
    print(f"code {code}: d1..d7 high from d1 to d{code}")
    for k, network in make_switch_cells.PULL_DOWN.items():
        pull_down = conducts(network, levels)
        pull_up = pfet_conducts(make_switch_cells.dual(network), levels)
        assert pull_down != pull_up, f"gate of d{k} fights or floats at code {code}"
        assert pull_down == (code >= k)


def test_both_networks_share_one_trail():
    for k, network in make_switch_cells.PULL_DOWN.items():
        order = trail(network)
        print(f"d{k}: {' '.join(order)}")
        assert order == trail(make_switch_cells.dual(network))
        assert order == [name for name in ("g2", "g1", "g0") if name in order]


def test_every_input_combination_of_the_duals():
    for network in make_switch_cells.PULL_DOWN.values():
        names = trail(network)
        for values in product((0, 1), repeat=len(names)):
            levels = dict(zip(names, values))
            assert conducts(network, levels) != pfet_conducts(make_switch_cells.dual(network), levels)


# Switch widths

def test_switch_width_by_hand():
    print("branch 7: 8950 ohm um / (0.05 x 1.1493 x 1300 ohm) = 119.81 um, so 119.85 um on the 0.05 um grid")
    assert BRANCHES[7] == 1300
    assert make_switch_cells.switch_width(1300) == pytest.approx(119.85)
    text = make_switch_cells.switches()
    assert re.search(r"name=M7\nW=59\.95\nL=0\.35\nnf=1\nmult=2\n", text)


def test_switch_widths_follow_the_branches():
    widths = [make_switch_cells.switch_width(total) for total in BRANCHES]
    print(f"widths: {widths}")
    for width, total in zip(widths, BRANCHES):
        assert width * total == pytest.approx(widths[0] * BRANCHES[0], rel=0.01)
