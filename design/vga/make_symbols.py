"""VGA cell symbols"""

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
PITCH = 20
HALF_WIDTH = 130
PIN_KINDS = {"ipin": "in", "opin": "out", "iopin": "inout"}


def ports_of(netlist, cell):
    """The ports of a cell in the order of its .subckt line in the xschem netlist."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"{netlist}: no .subckt {cell}")


def directions_of(schematic):
    """{port: in, out or inout} from the pin instances of a schematic."""
    found = {}
    for line in Path(schematic).read_text().splitlines():
        match = re.match(r"C \{devices/(ipin|opin|iopin)\.sym\} .*lab=([^\s}]+)", line)
        if match:
            found[match.group(2)] = PIN_KINDS[match.group(1)]
    return found


def symbol_text(cell, ports, directions):
    """The text of a box symbol whose pins keep the order of ports: inputs on the left, the rest on the right."""
    left = [port for port in ports if directions.get(port) == "in"]
    right = [port for port in ports if directions.get(port) != "in"]
    rows = max(len(left), len(right), 1)
    top = -PITCH * rows // 2 - 10
    bottom = top + PITCH * rows + 10
    lines = ["v {xschem version=3.4.7 file_version=1.2}",
             "K {type=subcircuit",
             'format="@name @pinlist @symname"',
             'template="name=x1"',
             'generator="design/vga/make_symbols.py"',
             "}",
             f"T {{@symname}} -60 {bottom + 5} 0 0 0.3 0.3 {{}}",
             f"T {{@name}} {HALF_WIDTH + 5} {top - 15} 0 0 0.2 0.2 {{}}",
             f"P 4 5 {HALF_WIDTH} {top} -{HALF_WIDTH} {top} -{HALF_WIDTH} {bottom} {HALF_WIDTH} {bottom} "
             f"{HALF_WIDTH} {top} {{}}"]
    places = {}
    for side, names in ((-1, left), (1, right)):
        for index, port in enumerate(names):
            places[port] = (side * (HALF_WIDTH + 20), top + 10 + PITCH * index + PITCH // 2)
    for port in ports:
        x, y = places[port]
        direction = directions.get(port, "inout")
        inner = x - 20 if x > 0 else x + 20
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
        lines.append(f"L {4 if direction != 'inout' else 7} {min(x, inner)} {y} {max(x, inner)} {y} {{}}")
        label_x, flip = (inner - 5, 1) if x > 0 else (inner + 5, 0)
        lines.append(f"T {{{port}}} {label_x} {y - 4} 0 {flip} 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main(netlist_folder, *cells):
    """Write design/vga/CELL.sym for each cell from its schematic and its xschem netlist."""
    for cell in cells:
        ports = ports_of(Path(netlist_folder) / f"{cell}.xschem.spice", cell)
        directions = directions_of(HERE / f"{cell}.sch")
        missing = [port for port in ports if port not in directions]
        if missing:
            raise ValueError(f"{cell}.sch: no pin instance for {', '.join(missing)}")
        (HERE / f"{cell}.sym").write_text(symbol_text(cell, ports, directions))
        print(f"make_symbols: wrote {cell}.sym with the ports {' '.join(ports)}")


if __name__ == "__main__":
    main(*sys.argv[1:])
