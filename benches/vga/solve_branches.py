"""Branch totals of the VGA's degeneration"""

import bisect
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "design/vga"))

from make_resistor_cells import BRANCHES  # noqa: E402

CORNERS = ("tt", "ss", "ff")
STEP_DB = 3.0

# The base branch keeps the budget's total, so that the gain and the source swing at code 0 stay
# where the budget's HD3 figures were taken.
BASE = 10741


def run(deck, corner):
    """The log of one deck at one corner, through the corner runner."""
    print(f"solve_branches: running {deck} at {corner}", flush=True)
    result = subprocess.run([str(ROOT / "benches/vga/corners.sh"), deck, corner], capture_output=True, text=True)
    if result.returncode:
        raise SystemExit(f"solve_branches: {deck} failed at {corner}\n{result.stderr}")
    return (ROOT / f"build/vga/{deck}.{corner}.log").read_text()


def figures(text):
    """{name: value} of every 'name = value' line."""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


class Curve:
    """Gain in dB against the degeneration resistance, cubic in log R between the swept points."""

    def __init__(self, text):
        rows = re.findall(r"(?m)^\d+\t(\S+)\t(\S+)\t?$", text)
        if len(rows) < 8:
            raise SystemExit("solve_branches: the sweep table is missing from the log")
        self.x = [math.log(float(r)) for r, _ in rows]
        self.y = [float(g) for _, g in rows]

    def gain(self, resistance):
        x = math.log(resistance)
        if not self.x[1] <= x <= self.x[-2]:
            raise SystemExit(f"solve_branches: {resistance:.0f} ohm lies outside the sweep")
        start = min(max(bisect.bisect(self.x, x) - 2, 0), len(self.x) - 4)
        points = range(start, start + 4)
        total = 0.0
        for i in points:
            weight = 1.0
            for j in points:
                if j != i:
                    weight *= (x - self.x[j]) / (self.x[i] - self.x[j])
            total += weight * self.y[i]
        return total

    def resistance(self, gain):
        low, high = math.exp(self.x[1]), math.exp(self.x[-2])
        for _ in range(100):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if self.gain(middle) > gain else (low, middle)
        return math.sqrt(low * high)


def degeneration(totals, scale, share):
    """R_s at each code of branch totals (ohm at tt), scaled for a corner, switches included."""
    conductance, found = 0.0, []
    for k, total in enumerate(totals):
        conductance += 1 / (total * scale[k] * (1 + share[k]))
        found.append(1 / conductance)
    return found


def hand_gain(op, resistance):
    """A = g_m R_L / (1 + g_ds R_L + (g_m + g_mb + g_ds) Z_s), Z_s = R_s / 2 parallel r_t."""
    source = 1 / (2 / resistance + 1 / op["r_t"])
    gm, gmb, gds, load = op["m1_gm"], op["m1_gmb"], op["m1_gds"], op["load_resistance"]
    return 20 * math.log10(gm * load / (1 + gds * load + (gm + gmb + gds) * source))


def table(title, totals, corners):
    print(f"\n{title}")
    print(f"{'corner':6} {'code 7 (dB)':>11}  steps 1..7 (dB)")
    for corner, (curve, scale, share, _) in corners.items():
        gains = [curve.gain(r) for r in degeneration(totals, scale, share)]
        steps = [gains[k] - gains[k - 1] for k in range(1, 8)]
        print(f"{corner:6} {gains[7]:11.2f}  " + " ".join(f"{step:5.2f}" for step in steps))


def main():
    corners = {}
    for corner in CORNERS:
        switches = figures(run("switch_ron", corner))
        sweep = run("degeneration_sweep", corner)
        op = figures(sweep)
        if op.get("op_errors") != 0:
            raise SystemExit(f"solve_branches: the operating point at {corner} is off (see its log)")
        corners[corner] = (Curve(sweep), [switches[f"branch_{k}"] for k in range(8)],
                           [switches[f"ron_{k}"] / switches[f"branch_{k}"] for k in range(8)], op)

    # Scale each branch from its tt value
    reference = corners["tt"][1]
    for corner, (curve, branch, share, op) in corners.items():
        corners[corner] = (curve, [b / r for b, r in zip(branch, reference)], share, op)

    # Solve at tt for equal steps from the base branch
    curve, scale, share, op = corners["tt"]
    bottom = curve.gain(BASE * (1 + share[0]))
    totals, previous = [BASE], 1 / (BASE * (1 + share[0]))
    for k in range(1, 8):
        needed = 1 / curve.resistance(bottom + STEP_DB * k)
        totals.append((1 / (needed - previous)) / (1 + share[k]))
        previous = needed
    totals = [round(total) for total in totals]
    print("\nbranch totals (ohm at tt), base first")
    print(f"{'branch':6} {'present':>8} {'solved':>8} {'switch share at tt (%)':>23}")
    for k in range(8):
        print(f"{k:<6} {BRANCHES[k]:8} {totals[k]:8} {100 * share[k]:23.2f}")

    # Compare with the hand formula at tt
    print("\nhand formula against the sweep at tt, R_s with the switches")
    print(f"{'code':4} {'R_s (ohm)':>10} {'hand (dB)':>10} {'sweep (dB)':>10}")
    for k, resistance in enumerate(degeneration(totals, scale, share)):
        print(f"{k:<4} {resistance:10.1f} {hand_gain(op, resistance):10.2f} {curve.gain(resistance):10.2f}")

    table("present totals, predicted from the sweeps", BRANCHES, corners)
    table("solved totals, predicted from the sweeps", totals, corners)
    print(f"\nBRANCHES = {tuple(totals)}")


if __name__ == "__main__":
    main()
