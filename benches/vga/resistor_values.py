"""Resistances of the VGA's resistor cells: schematic, sized netlist and extraction"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from doorstep import kit  # noqa: E402

RUNS = ROOT / "build/benches/resistor_values"
CURRENT = 1e-6

# Every half or load, the node that a test current is fed into, and the nets held at ground
CELLS = {
    "vga_degeneration": ([f"{side}{k}" for k in range(8) for side in "ab"], {"s1", "s2", "vss"}),
    "vga_loads": (["outp", "outn"], {"vdd", "vss"}),
}
SOURCES = {
    "schematic": "build/vga/{cell}.xschem.spice",
    "sized": "build/vga/vga.spice",
    "extracted": "build/extracted/{cell}.spice",
}


def ports(path, cell):
    """The ports of a cell's .subckt line in a netlist."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"{path}: no .subckt {cell}")


def deck(cell, source):
    """A deck that feeds 1 uA into every measured node of one cell, the others grounded."""
    path = ROOT / SOURCES[source].format(cell=cell)
    nodes, grounded = CELLS[cell]
    pins = ["0" if net in grounded else net for net in ports(path, cell)]
    lines = [f"{cell} from the {source} netlist", f".lib {kit.kit_root('the models')}/sky130A/libs.tech/combined/"
             f"sky130.lib.spice tt", f".include {path}", f"X1 {' '.join(pins)} {cell}"]
    lines += [f"I{node} 0 {node} {CURRENT}" for node in nodes]
    lines += [".control", "op"] + [f"print v({node})" for node in nodes] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(cell, source):
    """{node: resistance in ohm} of one cell and netlist source."""
    folder = RUNS / f"{cell}.{source}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    kit.write_spice_init(folder)
    (folder / "run.sp").write_text(deck(cell, source))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode or re.search(r"(?m)^\s*(Error|Fatal)", run.stdout + run.stderr):
        raise RuntimeError(f"ngspice failed on {folder / 'run.sp'} (see run.log)")
    found = {}
    for node in CELLS[cell][0]:
        match = re.search(rf"(?m)^v\({node}\)\s*=\s*(\S+)", run.stdout)
        if match is None:
            raise RuntimeError(f"{folder / 'run.log'}: no v({node})")
        found[node] = float(match[1]) / CURRENT
    return found


def main():
    for cell in CELLS:
        print(f"running ngspice on {cell}: schematic, sized and extracted netlists")
        values = {source: simulate(cell, source) for source in SOURCES}
        print(f"{'node':8} {'schematic':>11} {'sized':>11} {'extracted':>11} {'error %':>8}")
        for node in CELLS[cell][0]:
            schematic, sized, extracted = (values[source][node] for source in SOURCES)
            error = 100 * max(abs(sized / schematic - 1), abs(extracted / schematic - 1))
            print(f"{node:8} {schematic:11.2f} {sized:11.2f} {extracted:11.2f} {error:8.3f}")
            if error > 1:
                raise SystemExit(f"resistor_values: {cell} {node} is {error:.3f} % off its schematic value")


if __name__ == "__main__":
    main()
