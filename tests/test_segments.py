"""Segment currents"""

import pytest

from doorstep import segments


def finger(device, left, right, gate="g"):
    return {"device": device, "gate": gate, "left": left, "right": right}


def cell(rows, ports=()):
    return {"ports": list(ports), "rows": [{"body": "vss", "stacks": [{"fingers": fingers} for fingers in row]}
                                           for row in rows]}


@pytest.mark.parametrize("currents", [{"MA": 0.3, "MB": 0.1}, {"MA": 0.1, "MB": 0.3}])
def test_two_branches_into_one_trunk(currents):
    """Two devices of unequal current feed net n from their own regions: a riser carries the larger, the trunk
    both."""
    print(f"currents {currents}")
    sized = cell([[[finger("MA", "a", "n")], [finger("MB", "n", "b")]]])
    loads = segments.layer_currents(sized, {"n": 0.4, "a": 0.3, "b": 0.1}, currents)["n"]
    assert loads["met1"] == pytest.approx(max(currents.values()))
    assert loads["mcon"] == pytest.approx(max(currents.values()))
    assert loads["met2"] == pytest.approx(0.4)


def test_shared_region_adds_both_fingers():
    """Two fingers of one device share the region between them, so it carries twice a finger's current."""
    sized = cell([[[finger("M1", "s", "d"), finger("M1", "d", "s")]]])
    regions = segments.region_currents(sized, {"M1": 0.4})
    assert regions == {"s": pytest.approx(0.2), "d": pytest.approx(0.4)}


def test_strip_heads_share_the_resistor():
    sized = {"arrays": [{"strips": [{"device": "R1", "top": "a", "bottom": "b"}] * 4 +
                         [{"device": None, "top": "vss", "bottom": "vss"}]}]}
    assert segments.strip_currents(sized, {"R1": 0.2}) == {"a": pytest.approx(0.05), "b": pytest.approx(0.05)}


@pytest.mark.parametrize("upper, lower", [(0.02, 0.9), (0.9, 0.02)])
def test_port_joints_carry_the_upper_row(upper, lower):
    """A port labelled on the lower row's track reaches the upper row's devices through the joints only."""
    sized = cell([[[finger("MS", "p", "t")]], [[finger("MC", "t", "out")]]], ports=["p", "out"])
    sized["rows"][1]["stacks"][0]["fingers"][0]["gate"] = "p"
    nets = {"MS": {"p": lower, "t": -lower}, "MC": {"p": upper, "t": lower, "out": -lower - upper}}
    joints = segments.joint_currents(sized, nets)
    assert joints["p"] == pytest.approx(upper)
    assert joints["t"] == pytest.approx(lower)


def test_inner_net_joint_takes_the_larger_row():
    sized = cell([[[finger("MS", "vss", "t")]], [[finger("MC", "t", "out")]]], ports=["out"])
    joints = segments.joint_currents(sized, {"MS": {"t": 0.48}, "MC": {"t": -0.47}})
    assert joints["t"] == pytest.approx(0.48)


def test_single_row_has_no_joints():
    assert segments.joint_currents(cell([[[finger("M1", "s", "d")]]]), {"M1": {"s": 1.0}}) == {}


def test_joint_has_a_figure_of_its_own():
    """t crosses whole between the rows, while each riser carries the two fingers of one region."""
    sink = [finger("MS", "vss", "t"), finger("MS", "t", "vss"), finger("MS", "vss", "t"), finger("MS", "t", "vss")]
    cascode = [finger("MC", "t", "out"), finger("MC", "out", "t"), finger("MC", "t", "out"), finger("MC", "out", "t")]
    sized = cell([[sink], [cascode]], ports=["out", "vss"])
    nets = {"MS": {"t": 0.48, "vss": -0.48}, "MC": {"t": -0.48, "out": 0.48}}
    loads = segments.layer_currents(sized, {"t": 0.48, "out": 0.48, "vss": 0.48}, {"MS": 0.48, "MC": 0.48}, nets)
    print(f"t: {loads['t']}")
    assert loads["t"]["joint"] == pytest.approx(0.48)
    assert loads["t"]["met1"] == pytest.approx(0.24) and loads["t"]["via"] == pytest.approx(0.24)
    assert loads["vss"]["joint"] == pytest.approx(0.0)
    assert "joint" not in loads["out"]
