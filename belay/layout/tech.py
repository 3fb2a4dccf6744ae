"""SKY130 GDS layers and the design rules BELAY's generators draw to (lengths in um).

Layer numbers are (layer, datatype). Rules name the kit's rule in a comment so a
reviewer can check them against the sky130 rule manual.
"""
import klayout.db as kdb

DBU = 0.001  # um per database unit

# (layer, datatype) for drawing; label = datatype 5; pin = datatype 16
NWELL = (64, 20)
NWELL_PIN = (64, 16)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES_MARK = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
URPM = (79, 20)
LI = (67, 20)
LI_LABEL = (67, 5)
LI_PIN = (67, 16)
MCON = (67, 44)
MET1, MET1_LABEL, MET1_PIN = (68, 20), (68, 5), (68, 16)
VIA1 = (68, 44)
MET2, MET2_LABEL, MET2_PIN = (69, 20), (69, 5), (69, 16)
VIA2 = (69, 44)
MET3, MET3_LABEL, MET3_PIN = (70, 20), (70, 5), (70, 16)
VIA3 = (70, 44)
MET4, MET4_LABEL, MET4_PIN = (71, 20), (71, 5), (71, 16)
VIA4 = (71, 44)
MET5, MET5_LABEL, MET5_PIN = (72, 20), (72, 5), (72, 16)
CAPM = (89, 44)
PNP_ID = (82, 44)
DIODE_ID = (81, 23)

# Metal stack bottom-up: (conductor, its label, its pin, via to the next one up)
STACK = [
    ("li", LI, LI_LABEL, LI_PIN, MCON),
    ("met1", MET1, MET1_LABEL, MET1_PIN, VIA1),
    ("met2", MET2, MET2_LABEL, MET2_PIN, VIA2),
    ("met3", MET3, MET3_LABEL, MET3_PIN, VIA3),
    ("met4", MET4, MET4_LABEL, MET4_PIN, VIA4),
    ("met5", MET5, MET5_LABEL, MET5_PIN, None),
]


def um(x: float) -> int:
    """um to database units, on the 5 nm manufacturing grid."""
    return int(round(x / 0.005)) * 5


def layer(ly: kdb.Layout, ld) -> int:
    """Layer index of (layer, datatype) in `ly`, created on first use."""
    return ly.layer(ld[0], ld[1])

# ---- Design rules (um) used by via_stack, mosfet, guard_ring, diff_pair, current_mirror ----
# Where Magic's sky130A.tech and the rule manual differ, the stricter value is used.
GRID = 0.005  # x.1 manufacturing grid
DIFF_W_MIN = 0.42  # difftap.2 (min transistor width)
GATE_L_MIN = 0.15  # poly.1a
DIFFTAP_SPACE = 0.27  # difftap.3
TAP_AREA_MIN = 0.07011  # nsd.10b / psd.10b (Magic)
POLY_SPACE = 0.21  # poly.2
POLY_ENDCAP = 0.13  # poly.8 poly extension beyond diff
POLY_DIFF_SPACE = 0.075  # poly.4 poly on field to diff
DIFF_EXT = 0.25  # poly.7 diff extension beyond gate
LICON_SIZE = 0.17  # licon.1
LICON_SPACE = 0.17  # licon.2
LICON_DIFF_ENC = 0.04  # licon.5a
LICON_DIFF_ENC_DIR = 0.06  # licon.5c (one direction)
LICON_TAP_ENC_DIR = 0.12  # licon.7 (one direction)
LICON_POLY_ENC = 0.05  # licon.8
LICON_POLY_ENC_DIR = 0.08  # licon.8a (one direction)
LICON_GATE_SPACE = 0.055  # licon.11 diff contact to gate
PLICON_DIFF_SPACE = 0.235  # licon.14 (0.19) / licon.9+psdm.5a to p-diff (0.235, Magic)
NPC_LICON_ENC = 0.10  # licon.15 npc enclosure of poly licon
NPC_DIFF_LICON_SPACE = 0.09  # licon.4 npc to diff licon
NPC_WIDTH = 0.27  # npc.1
LI_WIDTH = 0.17  # li.1
LI_SPACE = 0.17  # li.3
LI_LICON_ENC_DIR = 0.08  # li.5 (two adjacent edges / one direction)
LI_AREA = 0.0561  # li.6
MCON_SIZE = 0.17  # ct.1
MCON_SPACE = 0.19  # ct.2
M1_MCON_ENC = 0.03  # m1.4
M1_MCON_ENC_DIR = 0.06  # m1.5
M1_WIDTH = 0.14  # m1.1
M1_SPACE = 0.14  # m1.2
M1_AREA = 0.083  # m1.6
VIA1_SIZE = 0.15  # via.1a
VIA1_SPACE = 0.17  # via.2
M1_VIA1_ENC = 0.055  # via.4a
M1_VIA1_ENC_DIR = 0.085  # via.5a
M2_VIA1_ENC = 0.055  # m2.4
M2_VIA1_ENC_DIR = 0.085  # m2.5
M2_WIDTH = 0.14  # m2.1
M2_SPACE = 0.14  # m2.2
M2_AREA = 0.0676  # m2.6
VIA2_SIZE = 0.20  # via2.1a
VIA2_SPACE = 0.20  # via2.2
M2_VIA2_ENC = 0.04  # via2.4
M2_VIA2_ENC_DIR = 0.085  # via2.5
M3_VIA2_ENC = 0.065  # m3.4
M3_WIDTH = 0.30  # m3.1
M3_SPACE = 0.30  # m3.2
M3_AREA = 0.24  # m3.6
VIA3_SIZE = 0.20  # via3.1
VIA3_SPACE = 0.20  # via3.2
M3_VIA3_ENC = 0.06  # via3.4
M3_VIA3_ENC_DIR = 0.09  # via3.5
M4_VIA3_ENC = 0.065  # m4.3
M4_WIDTH = 0.30  # m4.1
M4_SPACE = 0.30  # m4.2
M4_AREA = 0.24  # m4.4a
VIA4_SIZE = 0.80  # via4.1
VIA4_SPACE = 0.80  # via4.2
M4_VIA4_ENC = 0.19  # via4.4
M5_VIA4_ENC = 0.31  # m5.3
M5_WIDTH = 1.60  # m5.1
M5_SPACE = 1.60  # m5.2
M5_AREA = 4.0  # m5.4
WIDE_METAL = 3.0  # m1.3/m2.3 wide-metal spacing applies above this width: stay below
IMPLANT_ENC = 0.125  # nsd.5a / psd.5a implant enclosure of diff/tap
IMPLANT_WIDTH = 0.38  # nsd.1 / psd.1
NWELL_ENC_DIFF = 0.18  # nwell.5 / diff.8: nwell enclosure of p-diff and n-tap
NWELL_SPACE_NDIFF = 0.34  # diff/tap.9 n-diff to nwell
NWELL_SPACE_PTAP = 0.13  # diff/tap.10 p-tap to nwell
NWELL_WIDTH = 0.84  # nwell.1
