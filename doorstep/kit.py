"""SKY130 device table."""

import functools
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

NAME = "sky130"
PREFIX = "sky130_fd_pr__"
MAX_MODEL_WIDTH = 100.0
LIBRARY = Path("sky130A/libs.tech/combined")
SPICE_INIT = Path("sky130A/libs.tech/ngspice/spinit")
LIBRARY_FILES = ("continuous/models_fet.spice", "continuous/models_resistors.spice",
                 "continuous/models_capacitors.spice", "continuous/models_diodes.spice",
                 "continuous/models_bjt.spice", "rescap/sky130_fd_pr__model__res.model.spice")
FIXED_WIDTH = re.compile(r"_\dp\d\d$")


@dataclass(frozen=True)
class Entry:
    model: str
    kind: str
    pins: tuple
    required: tuple
    min_width: float = 0.0
    min_length: float = 0.0
    polarity: str = ""

    @property
    def is_mos(self):
        return self.kind == "mos"


# Smallest width (diff/tap.2) and the kit's smallest length (poly.1a, poly.1b) per model
MOS_PINS = ("d", "g", "s", "b")
DEVICES = {
    "nfet_01v8_lvt": Entry("nfet_01v8_lvt", "mos", MOS_PINS, ("W", "L"), 0.42, 0.15, "n"),
    "pfet_01v8_lvt": Entry("pfet_01v8_lvt", "mos", MOS_PINS, ("W", "L"), 0.42, 0.35, "p"),
    "nfet_01v8": Entry("nfet_01v8", "mos", MOS_PINS, ("W", "L"), 0.42, 0.15, "n"),
    "pfet_01v8": Entry("pfet_01v8", "mos", MOS_PINS, ("W", "L"), 0.42, 0.15, "p"),
    "nfet_03v3_nvt": Entry("nfet_03v3_nvt", "mos", MOS_PINS, ("W", "L"), 0.42, 0.5, "n"),
}

# Devices the layout primitives draw
DRAWN = {"nfet_01v8_lvt", "pfet_01v8_lvt"}


class KitError(ValueError):
    """The kit's device library is missing or cannot be read."""


def is_kit_name(model):
    return model.lower().startswith(PREFIX)


def kit_root(purpose):
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError(f"PDK_ROOT is not set, so {purpose} of the kit {NAME} cannot be read")
    return Path(root)


def library_root():
    return kit_root("the device library") / LIBRARY


def spice_init():
    """The kit's ngspice init file.

    The kit's models need its ngbehavior=hsa for devices of several fingers. Without it a device of
    small fingers stops ngspice ("Fatal: Pclm = ... is not positive").
    """
    path = kit_root("the ngspice init file") / SPICE_INIT
    if not path.is_file():
        raise KitError(f"{path}: the kit's ngspice init file is missing, and ngspice cannot simulate "
                       f"devices of several fingers without it")
    return path


def write_spice_init(folder):
    """Copy the kit's ngspice init file into a folder as .spiceinit, and return the copy."""
    copy = Path(folder) / ".spiceinit"
    shutil.copyfile(spice_init(), copy)
    return copy


def kind_of(short):
    """The device kind from a kit model name."""
    if "fet" in short:
        return "mos"
    if short.startswith("res_") or "__res" in short:
        return "resistor"
    if short.startswith("cap_") or "__cap" in short:
        return "capacitor"
    if "diode" in short:
        return "diode"
    if short.startswith(("npn", "pnp")):
        return "bipolar"
    return "other"


def required_of(short, kind):
    if kind == "mos":
        return ("W", "L")
    if kind == "resistor" and FIXED_WIDTH.search(short):
        return ("L",)
    if kind in ("resistor", "capacitor"):
        return ("W", "L")
    return ()


@functools.cache
def library(root):
    """{short model name: pin names} of every device subcircuit in the kit's library."""
    found = {}
    for name in LIBRARY_FILES:
        path = Path(root) / name
        if not path.is_file():
            raise KitError(f"{path}: the kit's device library is missing")
        for number, text in enumerate(path.read_text(errors="replace").splitlines(), 1):
            words = text.split()
            if not words or words[0].lower() != ".subckt":
                continue
            if len(words) < 3 or "=" in words[1]:
                raise KitError(f"{path}:{number}: cannot read the .subckt line '{text.strip()}'")
            model = words[1].lower()
            if not model.startswith(PREFIX):
                continue
            pins = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                pins.append(word.lower())
            if not pins:
                raise KitError(f"{path}:{number}: {words[1]} has no pins")
            found[model[len(PREFIX):]] = tuple(pins)
    if not found:
        raise KitError(f"{root}: the kit's library defines no devices")
    return found


def device(model):
    """The table entry of a kit model name, with or without the kit prefix, or None."""
    short = model.lower()
    short = short[len(PREFIX):] if short.startswith(PREFIX) else short
    pins = library(str(library_root())).get(short)
    if pins is None:
        return None
    known = DEVICES.get(short)
    if known is not None:
        return known
    kind = kind_of(short)
    return Entry(short, kind, pins, required_of(short, kind))


def check_name(name):
    if name != NAME:
        raise ValueError(f"unknown kit '{name}': the project draws only {NAME}")
