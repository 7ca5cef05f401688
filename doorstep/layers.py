"""SKY130 GDS layers"""

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "capm": (89, 44),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "urpm": (79, 20),
    "poly_res": (66, 13),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}

# Drawing order of the GDS, bottom layers first
ORDER = [
    "nwell", "lvtn", "nsdm", "psdm", "urpm", "diff", "tap", "poly", "poly_res", "npc", "licon",
    "li", "mcon", "met1", "via", "met2", "met3", "capm", "via3", "met4", "boundary",
]
