"""VGA benches on a stand-in block"""

import math
import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path("benches/vga")
MOCK = Path("tests/cases/benches/mock_vga.spice").resolve()


def run_deck(name, tmp_path, code, extra="", vdd=1.2):
    """Run a bench deck on the stand-in block, with the code and vdd parameters that signoff defines, and return
    (exit code, {figure: value}, log)."""
    text = (BENCHES / f"{name}.sp").read_text()
    lines = text.splitlines()
    lines.insert(1, f".param code={code} vdd={vdd}")
    text = "\n".join(lines) + "\n"
    text = text.replace("\nxdut ", f"\n.include {MOCK}\n{extra}\nxdut ", 1)
    deck = tmp_path / f"{name}.sp"
    deck.write_text(text)
    print(f"running {name} at code {code}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", log, re.M)}
    return done.returncode, figures, log


@pytest.mark.ngspice
def test_ac_gain_and_bandwidth_by_hand(tmp_path):
    """Code 3 gives a gain of 5 (13.98 dB); each output sees 1 kOhm into 0.5 pF plus 200 fF of the load."""
    code, figures, log = run_deck("ac", tmp_path, 3)
    print(figures)
    assert code == 0, log
    assert figures["gain_db"] == pytest.approx(20 * math.log10(5), abs=0.01)
    assert figures["bw_mhz"] == pytest.approx(1 / (2 * math.pi * 1e3 * 0.7e-12) / 1e6, rel=0.01)
    assert figures["vcm_out_v"] == pytest.approx(0.7, abs=1e-3)


@pytest.mark.ngspice
@pytest.mark.parametrize("code", [1, 7])
def test_step_by_hand(tmp_path, code):
    """The stand-in's gain is 2 + code, so a step is 20 log10((2 + code) / (1 + code))."""
    done, figures, log = run_deck("steps", tmp_path, code)
    assert done == 0, log
    assert figures["step_db"] == pytest.approx(20 * math.log10((2 + code) / (1 + code)), abs=0.01)


@pytest.mark.ngspice
def test_hd3_by_hand_and_by_fourier(tmp_path):
    """out = G d - G d^3 / 2 with G = 5 at code 3: the third harmonic is G a^3 / 8 against G a - 3 G a^3 / 8.

    The same waveform also goes through ngspice's own fourier, a second method.
    """
    code, figures, log = run_deck("hd3", tmp_path, 3)
    assert code == 0, log
    gain = 5
    amplitude = 0.1 / gain
    for _ in range(5):
        amplitude = 0.1 / (gain - 3 * gain * amplitude ** 2 / 8)
    first = gain * amplitude - 3 * gain * amplitude ** 3 / 8
    third = gain * amplitude ** 3 / 8
    hand = 20 * math.log10(third / first)
    print(f"hd3 {figures['hd3_dbc']:.2f} dBc against {hand:.2f} dBc by hand")
    assert figures["hd3_dbc"] == pytest.approx(hand, abs=0.5)
    assert figures["vout_pp"] == pytest.approx(0.2, rel=0.01)

    # Run ngspice's fourier on the same vector
    deck = (tmp_path / "hd3.sp").read_text().replace('echo "hd3_dbc = $&hd3_dbc"',
                                                     'echo "hd3_dbc = $&hd3_dbc"\nfourier 10e6 vd')
    (tmp_path / "hd3.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "hd3.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300).stdout
    rows = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^ (\d) +\S+ +(\S+)", log, re.M)}
    fourier = 20 * math.log10(rows[3] / rows[1])
    print(f"fourier gives {fourier:.2f} dBc")
    assert figures["hd3_dbc"] == pytest.approx(fourier, abs=0.5)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["ac", "steps", "hd3"])
def test_wrong_nodeset_fails_the_run(tmp_path, name):
    """A .nodeset near the stand-in's false state at 1.3 V leaves the common mode there, and the bench fails."""
    code, figures, log = run_deck(name, tmp_path, 3, extra=".nodeset v(xdut.cm)=1.35")
    print(log[-400:])
    assert code != 0
    assert "operating point outside its window" in log
    assert "gain_db" not in figures and "step_db" not in figures and "hd3_dbc" not in figures


@pytest.mark.ngspice
def test_right_nodeset_passes(tmp_path):
    code, figures, log = run_deck("ac", tmp_path, 3, extra=".nodeset v(xdut.cm)=0.65")
    assert code == 0, log
    assert figures["vcm_out_v"] == pytest.approx(0.7, abs=1e-3)


@pytest.mark.ngspice
@pytest.mark.parametrize("cubic, fails", [(0.5, False), (50.0, False), (80.0, True)])
def test_compressed_swing_fails_the_hd3_run(tmp_path, cubic, fails):
    """A cubic term of 80 V^-2 compresses the 0.2 V output by more than 2 % at code 3, so HD3 would be read at a
    smaller swing than the specification's, and the run must fail; 50 V^-2 stays within 2 %."""
    code, figures, log = run_deck("hd3", tmp_path, 3, extra=f".param cubic={cubic}")
    print(f"cubic {cubic}: exit {code}, {figures}")
    assert (code != 0) == fails
    if fails:
        assert "not the 0.2 V differential" in log and "hd3_dbc" not in figures
    else:
        assert figures["vout_pp"] == pytest.approx(0.2, abs=0.004)
