"""Symmetry bench"""

import json
import re
from pathlib import Path

import pytest

from doorstep import cli

CASES = "tests/cases/symmetry"
PAIR = f"{CASES}/pair.json"
LOADS = f"{CASES}/loads.json"
LIMIT = 5.0


def bench(capsys, netlist, *sizing_files):
    """Run the bench and return (exit code, printed lines, error text)."""
    arguments = ["check", "symmetry", "--netlist", netlist]
    for path in sizing_files or (PAIR,):
        arguments += ["--sizing", path]
    code = cli.main(arguments)
    out, err = capsys.readouterr()
    print(out + err)
    return code, out.splitlines(), err


def asym_pct(lines):
    found = [line.split("=")[1].strip() for line in lines if line.startswith("asym_pct = ")]
    assert len(found) == 1, lines
    return found[0]


def pair_figure(lines, cell, pair):
    """The printed figure of one pair, such as ('pair', 'd1/d2')."""
    found = [line for line in lines if re.match(rf"symmetry: {cell} {pair}: ", line)]
    assert len(found) == 1, pair
    return float(re.search(r", ([\d.]+)%$", found[0])[1])


# Figures near the limit

def test_just_past_the_limit(capsys):
    print(f"d1 100 fF against d2 94.99 fF is 5.01 %, past the limit of {LIMIT:g} %")
    code, lines, _ = bench(capsys, f"{CASES}/past_limit.spice")
    assert code == 0
    assert "symmetry: pair d1/d2: total 100.000 against 94.990 fF, 5.01%" in lines
    assert asym_pct(lines) == "5.0100"


def test_just_under_the_limit(capsys):
    print(f"d1 100 fF against d2 95.01 fF is 4.99 %, under the limit of {LIMIT:g} %")
    code, lines, _ = bench(capsys, f"{CASES}/under_limit.spice")
    assert code == 0
    assert "symmetry: pair d1/d2: total 100.000 against 95.010 fF, 4.99%" in lines
    assert asym_pct(lines) == "4.9900"


# Order of nets and pairs

@pytest.mark.parametrize("name, larger, smaller", [("inn_larger", "inn", "inp"), ("inp_larger", "inp", "inn")])
def test_larger_coupling_on_either_net(capsys, name, larger, smaller):
    print(f"{name}: {larger} couples 3 fF to vss and {smaller} 2 fF, out of a total of 4 fF")
    code, lines, _ = bench(capsys, f"{CASES}/{name}.spice")
    assert code == 0
    assert f"symmetry: pair {larger}/{smaller}: coupling to vss 3.000 against 2.000 fF, 25.00%" in lines
    assert asym_pct(lines) == "25.0000"


@pytest.mark.parametrize("name, worse", [("d1_worse", "d1/d2"), ("inp_worse", "inp/inn")])
def test_worse_pair_is_picked(capsys, name, worse):
    print(f"{name}: 3 % on {worse} and 1 % on the other pair")
    code, lines, _ = bench(capsys, f"{CASES}/{name}.spice")
    assert code == 0
    assert {pair_figure(lines, "pair", "(d1/d2|d2/d1)"), pair_figure(lines, "pair", "(inp/inn|inn/inp)")} == {1.0, 3.0}
    assert lines[-2].startswith(f"symmetry: largest difference on pair {worse}: total 100.000 against 97.000 fF")
    assert asym_pct(lines) == "3.0000"


# Worked figure

def test_three_nets_worked_by_hand(capsys):
    # outn: 2.9 to vdd + 0.6 to outp = 3.5 fF, outp: 2.4 to vdd + 0.6 to outn = 3.0 fF, base 3.5 fF
    # total: |3.5 - 3.0| / 3.5 = 14.2857 %, coupling to vdd: |2.9 - 2.4| / 3.5 = 14.2857 %
    # outn/outp couple to each other, so that capacitor is no third net and is not compared
    print("outn 3.5 fF against outp 3.0 fF, 14.2857 %, printed rounded up as 14.2858")
    code, lines, _ = bench(capsys, f"{CASES}/worked.spice", LOADS)
    assert code == 0
    assert "symmetry: loads outn/outp: total 3.500 against 3.000 fF, 14.29%" in lines
    assert asym_pct(lines) == "14.2858"


def test_pmos_substrate_resistors_pass(capsys):
    print("the loads carry Magic's two resistors from untied_substrate to 0, which the bench accepts")
    code, lines, err = bench(capsys, f"{CASES}/pmos.spice", LOADS)
    assert code == 0, err
    assert "symmetry: loads outn/outp: coupling to vdd 1.000 against 0.950 fF, 3.13%" in lines
    assert asym_pct(lines) == "3.1250"


# Netlists that cannot be compared

@pytest.mark.parametrize("name, words", [
    ("missing_net.spice", "pair: the mirrored net d2 is on no device and no capacitor of"),
    ("uncharged.spice", "pair: neither d1 nor d2 carries any capacitance"),
    ("no_value.spice", "no_value.spice:4: Cw1 is no capacitor line of the form Cname net net value"),
    ("bad_value.spice", "bad_value.spice:4: Cw1 has the value big, which is no number"),
    ("resistor.spice", "resistor.spice:7: R0 is a resistor between nets"),
    ("no_ends.spice", "no_ends.spice:2: .subckt pair has no .ends"),
    ("absent.spice", "absent.spice: no such file"),
    ("other_cell.spice", "other_cell.spice: the .subckt buffer is in no sizing file"),
])
def test_bad_netlist_fails(capsys, name, words):
    print(f"{name} must fail with '{words}'")
    code, lines, err = bench(capsys, f"{CASES}/{name}")
    assert code == 1
    assert err.startswith("doorstep check: ")
    assert words in err
    assert not [line for line in lines if line.startswith("asym_pct")]


def test_pairs_found_are_printed_before_failing(capsys):
    print("uncharged.spice: inn/inp is compared and printed, and d1/d2 stops the bench")
    code, lines, _ = bench(capsys, f"{CASES}/uncharged.spice")
    assert code == 1
    assert "symmetry: pair inn/inp: total 1.000 against 1.000 fF, 0.00%" in lines


# Sizing files

@pytest.mark.parametrize("names, words", [
    (["absent.json"], "absent.json: no such file"),
    (["cut_short.json"], "cut_short.json: cannot read it as JSON"),
    (["no_pins.json"], "no_pins.json: group pair.pair: device M2 has no d, g, s and b pins"),
    (["pair.json", "pair.json"], f"cell pair is in {PAIR} and in {PAIR}"),
])
def test_bad_sizing_fails(capsys, names, words):
    print(f"{' and '.join(names)} must fail with '{words}'")
    code, _, err = bench(capsys, f"{CASES}/past_limit.spice", *[f"{CASES}/{name}" for name in names])
    assert code == 1
    assert words in err


def test_cell_not_extracted_is_not_compared(capsys):
    print("loads.json holds a cell that past_limit.spice lacks, which is printed and passes")
    code, lines, _ = bench(capsys, f"{CASES}/past_limit.spice", PAIR, LOADS)
    assert code == 0
    assert f"symmetry: loads is in {LOADS} and not in {CASES}/past_limit.spice, so it is not compared" in lines


def test_cell_without_mirrored_nets_fails(capsys, tmp_path):
    print("without a pattern the pair has no mirrored nets, so no figure is compared")
    sized = json.loads(Path(PAIR).read_text())
    sized["groups"]["pair.pair"]["pattern"] = ""
    path = tmp_path / "free.json"
    path.write_text(json.dumps(sized))
    code, lines, err = bench(capsys, f"{CASES}/past_limit.spice", str(path))
    assert code == 1
    assert "symmetry: pair has no mirrored nets, so it is not compared" in lines
    assert "no mirrored pair was compared" in err


def test_sizing_file_gives_only_the_cells_named(capsys):
    print("pair.json:pair takes pair, and a cell the file lacks must fail")
    code, _, _ = bench(capsys, f"{CASES}/past_limit.spice", f"{PAIR}:pair")
    assert code == 0
    code, _, err = bench(capsys, f"{CASES}/past_limit.spice", f"{PAIR}:pair,buffer")
    assert code == 1 and "no cell buffer" in err


# Resistor cells

def test_resistor_cell_takes_its_mirrored_pairs(capsys):
    print("a resistor cell has no MOS groups, so its pairs come from its own mirrored list: a 10 fF, b 9.4 fF")
    code, lines, _ = bench(capsys, f"{CASES}/rpair.spice", f"{CASES}/resistors.json")
    assert code == 0
    assert pair_figure(lines, "rpair", "a/b") == pytest.approx(6.0, abs=0.01)
    assert float(asym_pct(lines)) == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("name, words", [
    ("resistors_garbled.json", "mirrored pair ['a', 'a'] is not two different net names"),
    ("resistors_twice.json", "net a or c is mirrored twice"),
])
def test_garbled_resistor_pairs_fail(capsys, name, words):
    code, _, err = bench(capsys, f"{CASES}/rpair.spice", f"{CASES}/{name}")
    assert code == 1 and words in err
