"""Blocks of cells"""

import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
ALLOWED_CARDS = {".ends", ".end"}


class BlockError(ValueError):
    """A block netlist that cannot be taken, with its file and line."""


@dataclass
class Subcircuit:
    """One .subckt of a netlist, its card lines with their line numbers."""
    name: str
    ports: list
    line: int
    cards: list = field(default_factory=list)
    text: list = field(default_factory=list)


def cards(path):
    """[(line number, card)] of a netlist, continuation lines joined to their card."""
    found = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and found:
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:].strip(), found[-1][2] + [raw])
            continue
        found.append((number, line, [raw]))
    return found


def subcircuits(path):
    """{name: Subcircuit} of a netlist, stopping on a .subckt without its .ends."""
    found, current = {}, None
    for number, line, raw in cards(path):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if current is not None:
                raise BlockError(f"{path}:{number}: .subckt {words[1]} starts inside .subckt {current.name}")
            if len(words) < 2:
                raise BlockError(f"{path}:{number}: .subckt without a name")
            current = Subcircuit(words[1], [w for w in words[2:] if "=" not in w], number, [], list(raw))
            continue
        if current is None:
            continue
        current.text += raw
        if head == ".ends":
            found[current.name.lower()] = current
            current = None
        elif words and not head.startswith("*"):
            current.cards.append((number, tokens(line)))
    if current is not None:
        raise BlockError(f"{path}:{current.line}: .subckt {current.name} has no .ends")
    return found


def tokens(card):
    """The words of a card, a quoted or braced value kept whole with its key."""
    found, word, depth, quoted = [], "", 0, False
    for char in card:
        if char == "'" and depth == 0:
            quoted = not quoted
        elif char == "{" and not quoted:
            depth += 1
        elif char == "}" and not quoted:
            depth -= 1
        if char.isspace() and not quoted and depth == 0:
            if word:
                found.append(word)
            word = ""
        else:
            word += char
    if word:
        found.append(word)
    return found


def instance_of(path, number, words):
    """(cell, pins) of an X card."""
    positional = [word for word in words if "=" not in word]
    if len(positional) < 2:
        raise BlockError(f"{path}:{number}: {words[0]} names no cell")
    return positional[-1], positional[1:-1]


def needed(path, subckt, found, known, taken):
    """Add to taken the schematic subcircuits that subckt instantiates, children first."""
    for number, words in subckt.cards:
        if not words[0].lower().startswith("x"):
            continue
        cell, _ = instance_of(path, number, words)
        key = cell.lower()
        if key.startswith(KIT_PREFIX) or key in known or key in taken:
            continue
        if key not in found:
            raise BlockError(f"{path}:{number}: {words[0]} is an instance of {cell}, which is neither a sized cell, "
                             f"a kit device nor a .subckt of the netlist")
        taken[key] = None
        needed(path, found[key], found, known, taken)
        taken.pop(key)
        taken[key] = found[key]


def read_block(name, path, cells, origin):
    """The block NAME of an xschem netlist: {"ports", "instances", "text"} for the sized netlist.

    cells is {cell: ports} of the sized cells. An instance of a sized cell must use its ports in its order, and
    any other cell must be a .subckt of the same netlist, which is copied with its schematic values.
    """
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{origin}: no such block netlist {path}")
    found = subcircuits(path)
    top = found.get(name.lower())
    if top is None:
        raise BlockError(f"{path}: holds no .subckt {name}")
    known = {cell.lower(): ports for cell, ports in cells.items()}
    instances = []
    for number, words in top.cards:
        head = words[0].lower()
        if head.startswith("."):
            if head not in ALLOWED_CARDS:
                raise BlockError(f"{path}:{number}: {words[0]} in the block {name}; a block holds only instances "
                                 f"of cells")
            continue
        if not head.startswith("x"):
            raise BlockError(f"{path}:{number}: {words[0]} is a device of the block {name} itself; put every device "
                             f"in a cell, so that each is drawn and signed off there")
        cell, pins = instance_of(path, number, words)
        if cell.lower().startswith(KIT_PREFIX):
            raise BlockError(f"{path}:{number}: {words[0]} is a kit device in the block {name}; put it in a cell")
        ports = known.get(cell.lower())
        if ports is None and cell.lower() in found:
            ports = found[cell.lower()].ports
        if ports is None:
            raise BlockError(f"{path}:{number}: {words[0]} is an instance of {cell}, which is neither a sized cell "
                             f"nor a .subckt of the netlist")
        if len(pins) != len(ports):
            raise BlockError(f"{path}:{number}: {words[0]} gives {len(pins)} pins to {cell}, which has "
                             f"{len(ports)} ({' '.join(ports)})")
        instances.append({"name": words[0], "cell": cell, "pins": pins, "line": number})

    # Check the sized cells' ports against the schematic's own subcircuits
    for cell, ports in known.items():
        drawn = found.get(cell)
        if drawn is not None and [p.lower() for p in drawn.ports] != [p.lower() for p in ports]:
            raise BlockError(f"{path}:{drawn.line}: .subckt {drawn.name} has the ports {' '.join(drawn.ports)}, "
                             f"while the sized cell has {' '.join(ports)} in that order")

    # Copy the schematic subcircuits of the cells that are not sized
    taken = {}
    needed(path, top, found, known, taken)
    text = []
    for key, subckt in taken.items():
        text.append(f"* {subckt.name}: schematic values from {path.name}, not sized or drawn\n" + "\n".join(subckt.text))
    lines = [f"* {name}: the block, one instance of each cell"]
    lines.append(f".subckt {top.name} {' '.join(top.ports)}")
    for instance in instances:
        lines.append(f"{instance['name']} {' '.join(instance['pins'])} {instance['cell']}")
    lines.append(f".ends {top.name}")
    text.append("\n".join(lines))
    return {"ports": list(top.ports), "instances": instances, "schematic_cells": [s.name for s in taken.values()],
            "text": "\n\n".join(text)}
