"""SKY130 layout rules"""

from doorstep import kit

# Magic's full rules check several front-end rules that the KLayout deck leaves
# out, so each value (um) is the stricter of the two decks, under its rule name.

# Grid and devices
GRID = 0.005                       # x.1b
KIT_PREFIX = kit.PREFIX
POLARITY = {name: kit.DEVICES[name].polarity for name in sorted(kit.DRAWN)}
MIN_WIDTH = {name: kit.DEVICES[name].min_width for name in sorted(kit.DRAWN)}        # diff/tap.2
MIN_LENGTH_KIT = {name: kit.DEVICES[name].min_length for name in sorted(kit.DRAWN)}  # poly.1a, poly.1b
MIN_LENGTH = 0.35                  # the project's own floor for every MOS

# Wells, implants and threshold adjust
NWELL_ENCLOSE_NTAP = 0.18          # diff/tap.10
IMPLANT_ENCLOSE_DIFF = 0.125       # nsd.5a, psd.5a
IMPLANT_ENCLOSE_TAP = 0.125        # nsd.5b, psd.5b
LVTN_ENCLOSE_GATE = 0.18           # lvtn.4b

# Diffusion and tap
DIFF_SPACE = 0.27                  # difftap.3
LATCHUP_REACH = 15.0               # LU.2, LU.3

# Poly
POLY_SPACE = 0.21                  # poly.2
POLY_SPACE_TAP = 0.055             # poly.5
DIFF_EXTEND_GATE = 0.25            # poly.7
POLY_EXTEND_GATE = 0.13            # poly.8

# Local interconnect contact
LICON_SIZE = 0.17                  # licon.1
LICON_SPACE = 0.17                 # licon.2
DIFF_ENCLOSE_LICON = 0.04          # licon.5a
DIFF_ENCLOSE_LICON_END = 0.06      # licon.5c
TAP_ENCLOSE_LICON = 0.04           # licon.5a, taken for the tap as well
TAP_ENCLOSE_LICON_END = 0.12       # licon.7
POLY_ENCLOSE_LICON_END = 0.08      # licon.8a
POLY_LICON_SPACE_PSDM = 0.11       # licon.9
LICON_SPACE_GATE = 0.055           # licon.11
NPC_SPACE_DIFF_LICON = 0.09        # licon.13
POLY_LICON_SPACE_DIFF = 0.19       # licon.14
NPC_ENCLOSE_POLY_LICON = 0.10      # licon.15
NPC_SPACE = 0.27                   # npc.2
NPC_SPACE_GATE = 0.09              # npc.4

# Local interconnect
LI_SPACE = 0.17                    # li.3
LI_ENCLOSE_LICON_END = 0.08        # li.5

# Metal 1 contact and metal 1
MCON_SIZE = 0.17                   # ct.1
MCON_SPACE = 0.19                  # ct.2
M1_SPACE = 0.14                    # m1.2
M1_SPACE_WIDE = 0.28               # m1.3ab
M1_ENCLOSE_MCON = 0.03             # m1.4
M1_ENCLOSE_MCON_END = 0.06         # m1.5

# Via 1 and metal 2
VIA_SIZE = 0.15                    # via.1a
VIA_SPACE = 0.17                   # via.2
M1_ENCLOSE_VIA = 0.055             # via.4a
M1_ENCLOSE_VIA_END = 0.085         # via.5a
M2_WIDTH = 0.14                    # m2.1
M2_SPACE = 0.14                    # m2.2
M2_SPACE_WIDE = 0.28               # m2.3ab
M2_ENCLOSE_VIA = 0.055             # m2.4
M2_ENCLOSE_VIA_END = 0.085         # m2.5
WIDE_METAL = 3.0                   # m2.3ab

# Via 2 landing on a met2 port track
VIA2_SIZE = 0.20                   # via2.1a
M2_ENCLOSE_VIA2 = 0.04             # via2.4
M2_ENCLOSE_VIA2_END = 0.085        # via2.4a


def nm(value):
    """Return a length in um as whole nanometres."""
    return int(round(value * 1000))


def on_grid(value):
    """Return whether a length in um lies on the manufacturing grid."""
    scaled = value / GRID
    return abs(scaled - round(scaled)) < 1e-6

# Precision poly resistor (res_xhigh_po)
RES_STRIP_SPACE = 0.48             # poly.9
RES_HEAD_LENGTH = 2.08             # licon.1c slot and its licon.8a end; Magic reads the head as 2.16 past the body
RES_SLOT_WIDTH = 0.19              # licon.1b
RES_SLOT_LENGTH = 2.0              # licon.1c
RES_SLOT_SPACE = 0.52              # licon.2c
RES_SLOT_END = 0.08                # licon.8a, from the slot to the end of the head
RES_SLOT_SIDE = 0.08               # licon.8, the least poly beside a slot
NPC_ENCLOSE_RES = 0.095            # rpm.5
PSDM_ENCLOSE_RES = 0.11            # rpm.4
URPM_ENCLOSE_RES = 0.2             # rpm.3
URPM_WIDTH = 1.27                  # urpm.1a
RES_SPACE_TAP = 0.48               # poly.9

# MiM capacitor (cap_mim_m3_1)
CAPM_WIDTH = 1.0                   # capm.1
CAPM_SPACE = 0.84                  # capm.2a
PLATE_SPACE = 1.2                  # capm.2b, capm.2b_a, between a bottom plate and other met3
M3_ENCLOSE_CAPM = 0.14             # capm.3
CAPM_ENCLOSE_VIA3 = 0.14           # capm.4, Magic's via3.4 plus its 0.08 um MiM contact surround
VIA3_SIZE = 0.2                    # via3.1
VIA3_SPACE = 0.2                   # via3.2
M4_ENCLOSE_VIA3 = 0.065            # m4.3
