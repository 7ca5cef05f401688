"""VGA block schematic"""

import re
from pathlib import Path

HERE = Path(__file__).resolve().parent

# Block ports in the order of the plan's port table
PORTS = [("inp", "ipin"), ("inn", "ipin"), ("outp", "opin"), ("outn", "opin"), ("g2", "ipin"), ("g1", "ipin"),
         ("g0", "ipin"), ("ibias", "ipin"), ("vdd", "iopin"), ("vss", "iopin")]

# Instances, each pin on the block net of its own name
INSTANCES = [("xpair", "vga_pair"), ("xtail", "vga_tail"), ("xdegeneration", "vga_degeneration"),
             ("xswitches", "vga_switches"), ("xdecoder", "vga_decoder"), ("xloads", "vga_loads"),
             ("xsources", "vga_sources"), ("xcmfb", "vga_cmfb"), ("xbias", "vga_bias"), ("xmim", "vga_mim")]

COLUMNS = 2
SPACING_X = 700
SPACING_Y = 400


def pins_of(cell):
    """[(port, x, y)] of a cell's symbol, the centre of each pin box."""
    found = []
    for line in (HERE / f"{cell}.sym").read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", line)
        if match:
            x0, y0, x1, y1 = (float(v) for v in match.groups()[:4])
            found.append((match.group(5), (x0 + x1) / 2, (y0 + y1) / 2))
    if not found:
        raise ValueError(f"{cell}.sym: no pins")
    return found


def number(value):
    return f"{value:g}"


def schematic_text():
    """The text of vga.sch: every cell's symbol with a net label on each pin, and the block's pins."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {vga: the source-degenerated VGA, written by design/vga/make_vga.py} 0 -200 0 0 0.6 0.6 {}"]
    for index, (port, kind) in enumerate(PORTS):
        lines.append(f"C {{devices/{kind}.sym}} {100 + 120 * index} -120 0 0 {{name=p{index + 1} lab={port}}}")
    label = 0
    for index, (name, cell) in enumerate(INSTANCES):
        x, y = 200 + SPACING_X * (index % COLUMNS), 200 + SPACING_Y * (index // COLUMNS)
        lines.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}")
        for port, px, py in pins_of(cell):
            label += 1
            flip = 1 if px < 0 else 0
            lines.append(f"C {{devices/lab_pin.sym}} {number(x + px)} {number(y + py)} 0 {flip} "
                         f"{{name=l{label} sig_type=std_logic lab={port}}}")
    return "\n".join(lines) + "\n"


def main():
    (HERE / "vga.sch").write_text(schematic_text())
    print(f"make_vga: wrote vga.sch with {len(INSTANCES)} instances")


if __name__ == "__main__":
    main()
