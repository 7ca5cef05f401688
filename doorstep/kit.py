"""SKY130 device table."""

from dataclasses import dataclass

NAME = "sky130"
PREFIX = "sky130_fd_pr__"
MAX_MODEL_WIDTH = 100.0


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
    "res_xhigh_po": Entry("res_xhigh_po", "resistor", ("p", "n", "b"), ("W", "L")),
    "res_xhigh_po_0p35": Entry("res_xhigh_po_0p35", "resistor", ("p", "n", "b"), ("L",)),
    "res_xhigh_po_0p69": Entry("res_xhigh_po_0p69", "resistor", ("p", "n", "b"), ("L",)),
    "res_xhigh_po_1p41": Entry("res_xhigh_po_1p41", "resistor", ("p", "n", "b"), ("L",)),
    "res_xhigh_po_2p85": Entry("res_xhigh_po_2p85", "resistor", ("p", "n", "b"), ("L",)),
    "res_xhigh_po_5p73": Entry("res_xhigh_po_5p73", "resistor", ("p", "n", "b"), ("L",)),
    "cap_mim_m3_1": Entry("cap_mim_m3_1", "capacitor", ("c0", "c1"), ("W", "L")),
}

# Devices the layout primitives draw
DRAWN = {"nfet_01v8_lvt", "pfet_01v8_lvt"}


def is_kit_name(model):
    return model.startswith(PREFIX)


def device(model):
    """The table entry of a kit model name, with or without the kit prefix, or None."""
    short = model[len(PREFIX):] if model.startswith(PREFIX) else model
    return DEVICES.get(short)


def check_name(name):
    if name != NAME:
        raise ValueError(f"unknown kit '{name}': the project draws only {NAME}")
