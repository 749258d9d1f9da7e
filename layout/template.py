"""CRAWL row template"""

import math
import sys

# Every length is in um on the 5 nm manufacturing grid. Each number names the rule of the
# SG13G2 Layout Rules, or the section of the SG13G2 Process Specification, that sets it.

GRID = 0.005

# Kit layers (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
}

# Rules of the SG13G2 Layout Rules that the template and the generator use
RULES = {
    "Act.a": 0.15,    # Activ width
    "Act.b": 0.21,    # Activ space
    "Act.c": 0.23,    # Activ extension beyond a gate, as drain or source
    "Gat.a3": 0.45,   # GatPoly width of a 3.3 V NFET
    "Gat.a4": 0.40,   # GatPoly width of a 3.3 V PFET
    "Gat.b": 0.18,    # GatPoly space
    "Gat.b1": 0.25,   # space between unrelated 3.3 V gates over Activ
    "Gat.c": 0.18,    # GatPoly end cap over Activ
    "Gat.d": 0.07,    # GatPoly space to Activ
    "Cnt.a": 0.16,    # Cont width
    "Cnt.b": 0.18,    # Cont space
    "Cnt.c": 0.07,    # Activ enclosure of Cont
    "Cnt.d": 0.07,    # GatPoly enclosure of Cont
    "Cnt.e": 0.14,    # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,    # Cont on Activ space to GatPoly
    "M1.a": 0.16,     # Metal1 width
    "M1.b": 0.18,     # Metal1 space
    "M1.c1": 0.05,    # Metal1 end cap over Cont
    "M1.d": 0.09,     # Metal1 area, um2
    "M1.e": 0.22,     # Metal1 space beside a line wider than 0.3 um
    "V1.a": 0.19,     # Via1 width
    "V1.c": 0.01,     # Metal1 enclosure of Via1
    "V1.c1": 0.05,    # Metal1 end cap over Via1
    "M2.a": 0.20,     # Metal2 width
    "Vn.a": 0.19,     # Via2 to Via4 width
    "Vn.b": 0.22,     # Via2 to Via4 space
    "Vn.c": 0.005,    # Metal enclosure of Via1 to Via4 above and below
    "Vn.c1": 0.05,    # Metal end cap over Via1 to Via4 above and below
    "Mn.a": 0.20,     # Metal2 to Metal5 width
    "Mn.b": 0.21,     # Metal2 to Metal5 space
    "Mn.d": 0.144,    # Metal2 to Metal5 area, um2
    "Mn.e": 0.24,     # Metal2 to Metal5 space beside a line wider than 0.39 um
    "TV1.a": 0.42,    # TopVia1 and Vmim width
    "TV1.b": 0.42,    # TopVia1 space
    "TV1.c": 0.10,    # Metal5 enclosure of TopVia1
    "TV1.d": 0.42,    # TopMetal1 enclosure of TopVia1
    "TM1.a": 1.64,    # TopMetal1 width
    "TM1.b": 1.64,    # TopMetal1 space
    "MIM.a": 1.14,    # MIM width
    "MIM.b": 0.60,    # MIM space
    "MIM.c": 0.60,    # Metal5 enclosure of MIM
    "MIM.d": 0.36,    # MIM enclosure of Vmim, the TopVia1 over a MIM
    "MIM.e": 0.60,    # TopMetal1 space to MIM
    "MIM.f": 1.30,    # MIM area of one device, um2
    "MIM.g": 5625.0,  # MIM area of one device at most, um2
    "NW.a": 0.62,     # NWell width
    "NW.c1": 0.62,    # NWell enclosure of P+Activ inside ThickGateOx
    "NW.d1": 0.62,    # NWell space to N+Activ inside ThickGateOx
    "NW.e1": 0.62,    # NWell enclosure of an NWell tie inside ThickGateOx
    "NW.f1": 0.62,    # NWell space to a substrate tie inside ThickGateOx
    "pSD.a": 0.31,    # pSD width
    "pSD.b": 0.31,    # pSD space
    "pSD.c": 0.18,    # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,   # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,    # pSD space to N+Activ in PWell
    "pSD.d1": 0.03,   # pSD space to N+Activ in NWell
    "pSD.i1": 0.40,   # pSD enclosure of a thick-oxide PFET gate
    "pSD.j1": 0.40,   # pSD space to a thick-oxide NFET gate
    "TGO.a": 0.27,    # ThickGateOx extension over Activ
    "TGO.f": 0.86,    # ThickGateOx width
    "LU.a": 20.0,     # P+Activ in NWell to its NWell tie
    "LU.b": 20.0,     # N+Activ in PWell to its substrate tie
}

# Site crawl_hv
SITE_NAME = "crawl_hv"
SITE_WIDTH = 0.48       # Metal2 pitch of the kit's technology LEF
TRACK_PITCH = 0.42      # Metal1 pitch of the kit's technology LEF
HEIGHT = 12 * TRACK_PITCH   # 5.04, twelve Metal1 tracks

# Gate lengths, SG13G2 Process Specification sections 2.4 and 2.5 (VGS of 3.3 V rated only from these)
NMOS_LENGTH_MIN = 0.60
PMOS_LENGTH_MIN = 0.50

# Range that the kit's hv models state for themselves. A longer gate is a series stack.
MODEL_LENGTH_MAX = 10.0
MODEL_FINGER_WIDTH_MIN = 0.30
MODEL_FINGER_WIDTH_MAX = 10.0

# Gate gaps within one diffusion: contacted (L side plus 2 Cnt.f plus Cnt.a), or plain (Gat.b1)
CONTACTED_GAP = 2 * RULES["Cnt.f"] + RULES["Cnt.a"]        # 0.38 between gate edges
PLAIN_GAP = RULES["Gat.b1"]                                # 0.25 between gate edges
END_DIFFUSION = RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]   # 0.34 from Activ edge to gate
BREAK_GAP = RULES["Act.b"]                                 # Activ to Activ at a diffusion break

# Rails, Metal1 centred on the bottom and top edges as in the kit's cells
RAIL_WIDTH = 0.44

# Metal1 pin tracks 3 to 9 from the bottom
PIN_TRACKS = [TRACK_PITCH * n for n in range(3, 10)]

# NWell and implant edge, on Metal1 track 5. pSD covers the PMOS half up to PSD_TOP.
WELL_EDGE = 5 * TRACK_PITCH        # 2.10

# NMOS Activ sits on NMOS_BOTTOM. Its drain Metal1 must keep M1.e from the 0.44 um rail, with an M1.c1 end cap.
NMOS_BOTTOM = 0.40
NMOS_TOP_MAX = WELL_EDGE - RULES["NW.d1"]                  # 1.48

# PMOS Activ hangs from PMOS_TOP, PMOS_BOTTOM_MIN from the well edge by NW.c1
PMOS_TOP = 4.64
PMOS_BOTTOM_MIN = WELL_EDGE + RULES["NW.c1"]               # 2.72

# Drain contacts stay below or above these so that their Metal1 keeps M1.e from a rail
CONTACT_LOW = RAIL_WIDTH / 2 + RULES["M1.e"] + RULES["M1.c1"]            # 0.49
CONTACT_HIGH = HEIGHT - RAIL_WIDTH / 2 - RULES["M1.e"] - RULES["M1.c1"]  # 4.55

# A diffusion too narrow for a contact within those bounds may take one up to these. M1.e holds only
# beside a parallel run of more than 1 um, so the end of a column's Metal1 needs M1.b from a rail.
NARROW_CONTACT_LOW = RAIL_WIDTH / 2 + RULES["M1.b"] + RULES["M1.c1"]            # 0.45
NARROW_CONTACT_HIGH = HEIGHT - RAIL_WIDTH / 2 - RULES["M1.b"] - RULES["M1.c1"]  # 4.59

# pSD over the PMOS half, up to the top edge, where a flipped row's pSD meets it. A PMOS gate
# then keeps pSD.i1 inside it.
PSD_TOP = HEIGHT

# Activ keeps this far from the cell's sides, so that Act.b holds between abutted cells and
# the NWell, reaching NWELL_SIDE past the side, encloses P+Activ by NW.c1.
SIDE_MARGIN = 0.31
NWELL_SIDE = RULES["NW.c1"] - SIDE_MARGIN                  # 0.31

# NWell top, past the top edge so that it encloses the top PMOS Activ by NW.c1. Flipped rows share it.
NWELL_TOP = PMOS_TOP + RULES["NW.c1"]                      # 5.26

# Metal2 and above, MIM and TopMetal1 keep half their space from every edge of the cell, so that no
# neighbour in any flip, nor a row above or below, comes closer than the space
EDGE_CLEARANCE = {
    "Metal2": RULES["Mn.e"] / 2,
    "Metal3": RULES["Mn.e"] / 2,
    "Metal4": RULES["Mn.e"] / 2,
    "Metal5": RULES["Mn.e"] / 2,
    "MIM": RULES["MIM.b"] / 2,
    "TopMetal1": RULES["TM1.b"] / 2,
}

# Vmim stand this far apart, as the kit's cap_cmim PCell draws them
VMIM_SPACE = 0.84

# Ties in crawl_tap_1 sit where the rows' outer transistors do, two contacts tall
TIE_HEIGHT = 2 * RULES["Cnt.a"] + RULES["Cnt.b"] + 2 * RULES["Cnt.c"]   # 0.64

# ThickGateOx over the whole cell, past every edge by half of what a one-site cell lacks of TGO.f,
# so that abutted cells merge and a lone fill cell is still wide enough
TGO_MARGIN = 0.20

# Tap policy: tapless logic cells, crawl_tap_1 within LU.a and LU.b of every device
TAP_REACH = min(RULES["LU.a"], RULES["LU.b"])
TAP_SITES = 2

# OpenROAD's tapcell puts a row's first tap this far from the row's start, and its rows take
# turns between taps. A device's nearest tie of its own well then lies at most this far plus
# one tap along the row, and one row height across it.
TAP_DISTANCE = round(SITE_WIDTH * math.floor((TAP_REACH - TAP_SITES * SITE_WIDTH - HEIGHT) / SITE_WIDTH + 1e-9), 4)

# Limits that the placer reads, in um
PLACER_LIMITS = {
    "grid": GRID,
    "site_width": SITE_WIDTH,
    "nmos_length_min": NMOS_LENGTH_MIN,
    "pmos_length_min": PMOS_LENGTH_MIN,
    "nmos_width_max": round(NMOS_TOP_MAX - NMOS_BOTTOM, 4),
    "pmos_width_max": round(PMOS_TOP - PMOS_BOTTOM_MIN, 4),
    "side_margin": SIDE_MARGIN,
    "end_diffusion": END_DIFFUSION,
    "contacted_gap": CONTACTED_GAP,
    "plain_gap": PLAIN_GAP,
    "break_gap": BREAK_GAP,
    "contact_offset": round(RULES["Cnt.f"] + RULES["Cnt.a"] / 2, 4),
}


def placer_limits():
    lines = ["# Row template limits for the CRAWL placer, written by python3 -m layout.template"]
    lines += [f"{key} {value:.4f}" for key, value in PLACER_LIMITS.items()]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if sys.argv[1:] == ["--tap-distance"]:
        print(f"{TAP_DISTANCE:g}")
    elif sys.argv[1:]:
        sys.exit("usage: python3 -m layout.template [--tap-distance]")
    else:
        print(placer_limits(), end="")
