"""Layout rule values"""

# Values in nm, from the kit's layout rules; names follow the rule tables.
GRID = 5

ACT_WIDTH = 150          # Act.a
ACT_SPACE = 210          # Act.b
GATE_OVERHANG = 230      # Act.c, diffusion beyond the gate
POLY_WIDTH = 130         # Gat.a
POLY_SPACE = 180         # Gat.b
POLY_ENDCAP = 180        # Gat.c
POLY_TO_ACT = 70         # Gat.d

CONT = 160               # Cnt.a
CONT_SPACE = 180         # Cnt.b
CONT_IN_ACT = 70         # Cnt.c
CONT_IN_POLY = 70        # Cnt.d
CONT_TO_GATE = 110       # Cnt.f
CONTACTED_WIDTH = CONT + 2 * CONT_IN_ACT
CONT_POLY_TO_ACT = 140   # Cnt.e

M1_WIDTH = 160           # M1.a
M1_SPACE = 180           # M1.b
M1_END = 50              # M1.c1, end enclosure of Cont
M1_WIDE_SPACE = 220      # M1.e

VIA1 = 190               # V1.a
VIA1_REGION = 260        # Magic's via1 area around one cut
M2_WIDTH = 200           # M2.a
M2_SPACE = 210           # M2.b
M2_WIDE_SPACE = 240      # M2.e

NWELL_WIDTH = 620        # NW.a
NWELL_OVER_PDIFF = 310   # NW.c
NDIFF_TO_NWELL = 310     # NW.d
NWELL_OVER_NTAP = 240    # NW.e
PTAP_TO_NWELL = 240      # NW.f
PFET_TO_NTAP = 300       # pSD.i


def snap(value):
    """Round a length in nm to the manufacturing grid."""
    return int(round(value / GRID)) * GRID


def nm(microns):
    return snap(microns * 1000.0)
