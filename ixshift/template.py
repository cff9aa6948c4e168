"""The Ixshift row template: every fixed offset of the library in one place.

All lengths are integers in database units (1 dbu = 1 nm), y measured from the
VSS edge of an unflipped (R0) row.  Each constant names the rule of
SG13G2_os_layout_rules.pdf (Rev. 0.4) or the tech-LEF fact that sets it.
Tests read the generated GDS and assert these offsets (tests/test_template.py).
"""

DBU = 0.001  # um per database unit

# ---- site and tracks (kit tech LEF sg13g2_tech.lef) -------------------------
SITE_NAME = "IxshiftSite"
SITE_W = 480          # one Metal2 pitch (Metal2 VERTICAL pitch 0.48)
ROW_H = 5040          # 12 Metal1 tracks of 0.42 (Metal1 HORIZONTAL pitch 0.42)
M1_PITCH = 420        # Metal1 track y = k * 420 from the row edge
M2_PITCH = 480        # Metal2 track x = 240 + k * 480 (site centres)
M2_OFFSET = 240

# ---- rails ------------------------------------------------------------------
RAIL_HW = 200         # rails 0.40 wide centred on the row edges (M1.e: wide-line space 0.22 kept below)
# VDDH: a horizontal Metal2 wire at one fixed y in every 3.3 V cell (never a shared rail).
VDDH_Y0 = 4200        # 0.42 wide, from 4.20 to 4.62: Via1 M1 endcap (V1.c1 0.05) stays
VDDH_Y1 = 4620        # M1.e 0.22 below the VDD rail (4.84); pins keep Metal2 space 0.21 below it

# ---- device band (unit rows) ---------------------------------------------------
N_ACT_Y0 = 400        # nMOS Activ starts 0.40 above the VSS edge (TGO.b 0.27 to a thin-oxide
                      # neighbour across a VSS edge, TGO.c 0.34 from the row edge)
P_ACT_Y1 = 4600       # pMOS Activ ends 0.44 below the VDD edge: pSD.i1 0.40 enclosure of the
                      # thick gate by the pSD band that ends on the edge
# Metal1 levels of the middle channel, all on Metal1 tracks
# joins nMOS drains; nMOS source strips end >= 0.18 below it.  1.2 V: track 4; 3.3 V: above
# the 1.30 um thick-oxide nMOS, whose contact column ends at 1.52
Y_NJOIN = {"lv": 1680, "hv": 1960}
Y_GATE = 2310         # poly contacts of shared gates (between tracks 5 and 6, so a gate pin bar
                      # from 1.955 to 2.665 holds Via1 access points on tracks 2.10 and 2.52)
Y_PJOIN = 2940        # joins pMOS drains (track 7)
# Largest unit widths the band can hold (pMOS Activ must start >= 0.24 above Y_PJOIN so source
# strips keep M1.b 0.18 from the joiner; thick nMOS Activ must end NW.d1 0.62 below the NWell)
WN_MAX = 1300
WP_MAX = 1400

# ---- wells and implants --------------------------------------------------------
# One NWell edge and one pSD edge for every row, thin or thick oxide:
#  thick: NW.c1 0.62 from pMOS Activ (>= 3.20) and NW.d1 0.62 from nMOS Activ (<= 1.70) -> 2.32..2.58
#  thin : NW.c 0.31 / NW.d 0.31 hold inside that window too
#  pSD  : pSD.j1 0.40 from the thick nMOS gate, pSD.i1 0.40 enclosure of the thick pMOS gate
NWELL_Y0 = 2340
NWELL_Y1 = ROW_H + 310  # runs 0.31 over the VDD edge so flipped neighbours merge (NW.b 0.62)
PSD_Y0 = 2340
PSD_Y1 = ROW_H          # ends on the VDD edge; the flipped neighbour's band continues it
# Two NWells of different nets only meet across a VSS edge: their distance is 2 * NWELL_Y0
# = 4.68 um >= NW.b1 1.80 (the kit's deck does not flag NW.b1; verify.check_nw_b1 does).
NW_B1 = 1800

# ThickGateOx band of 3.3 V rows: from the VSS edge (TGO.b 0.27 to the thin nMOS Activ of a
# 1.2 V row across it, which starts 0.40 away) to 0.43 past the VDD edge (merges with the
# flipped 3.3 V neighbour; TGO.f 0.86 width, TGO.e 0.86 space never arise between cells).
TGO_Y0 = 0
TGO_Y1 = ROW_H + 430
TGO_X_OVER = 300      # past the left/right cell edges: Activ sits 0.13 inside, TGO.a 0.27
                      # (only 3.3 V cells stand beside a 3.3 V cell; docs/template.md)

# Tap cells: the NWell tie sits low in the NWell band, the pSD band is cut below it.
NTAP_Y0 = {"lv": 2600, "hv": 2960}   # NW.e 0.24 / NW.e1 0.62 above the NWell edge
NTAP_H = 300
TAP_PSD_Y0 = {"lv": 2960, "hv": 3300}  # pSD.d1 0.03 above the tie; still pSD.c 0.18 below the
                                      # neighbours' pMOS Activ (>= 3.30 / 4.30)
TAP_SITES = {"lv": 2, "hv": 4}       # NW.e1 0.62 tie enclosure also at a row end

# ---- horizontal grid of devices --------------------------------------------------
GATE_X0 = 720         # first gate centre, on Metal2 track 1
GATE_PITCH = 960      # two sites per unit column: contact-gate-contact with Cnt.f 0.11
END_CONT = 440        # end contact centre 0.44 from the outer gate: Activ edge 0.59 from it,
                      # 0.13 from the cell edge (half of Act.b 0.21 is 0.105)
BREAK = 480           # a diffusion break between columns costs one site

# ---- layer map (kit sg13g2.lyp) ------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "prBoundary": (189, 4),
}


def m1_track(k: int) -> int:
    return k * M1_PITCH


def m2_track(k: int) -> int:
    return M2_OFFSET + k * M2_PITCH
