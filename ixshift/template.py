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
M2_PITCH = 480        # Metal2 track x = k * 480 from the cell origin: the tech LEF's Metal2
M2_OFFSET = 0         # grid (PITCH 0.48 OFFSET 0.0), on which the kit's own pins sit

# ---- rails ------------------------------------------------------------------
RAIL_HW = 200         # rails 0.40 wide centred on the row edges (M1.e: wide-line space 0.22 kept below)
# VDDH: a horizontal Metal2 wire at one fixed y in every 3.3 V cell (never a shared rail).
VDDH_Y0 = 4200        # 0.42 wide, from 4.20 to 4.62: Via1 M1 endcap (V1.c1 0.05) stays
VDDH_Y1 = 4620        # M1.e 0.22 below the VDD rail (4.84); pins keep Metal2 space 0.21 below it

# ---- the kit's sg13g2_stdcell row edges (measured on its GDS, 3.78 um rows) -------
KIT_ROW_H = 3780      # the kit's CoreSite (tech LEF): 9 Metal1 tracks of 0.42
# Every kit cell carries a substrate tie across its VSS edge and an NWell tie across its VDD
# edge.  Our rows stand flush on them: VSS edge on VSS edge (every row kind), VDD edge on VDD
# edge (1.2 V rows and the shifters' 1.2 V half only: a 3.3 V NWell on the kit's 1.2 V NWell
# would break NW.b1).  What of the kit's cell reaches past its edge into ours:
KIT_VSS_ACT = 150     # p+ tie Activ to 0.15 past the VSS edge (Cont to 0.08)
KIT_VSS_PSD = 180     # its pSD to 0.18 past the VSS edge
KIT_VDD_ACT = 150     # n+ tie Activ to 0.15 past the VDD edge (Cont to 0.08; its pSD stops
                      # 0.18 before the edge)
KIT_VSS_M1 = 220      # rails 0.44 wide, centred on the edges

# ---- device band (unit rows) ---------------------------------------------------
# nMOS Activ start above the VSS edge:
#  lv: pSD.j 0.30 from the thin gate to the kit's pSD (0.18 past the edge) -> 0.48
#  hv: TGO_Y0 0.43 + TGO.c 0.34 -> 0.77; taken one Metal1 track (0.42) above its former 0.40,
#      so the whole 3.3 V channel (joiners, gate contacts, pin bars) moves by one track
N_ACT_Y0 = {"lv": 480, "hv": 820}
# pMOS Activ end below the VDD edge: pSD.i 0.30 (lv) / pSD.i1 0.40 (hv) enclosure of the gate
# by the pSD band (PSD_Y1)
P_ACT_Y1 = {"lv": 4560, "hv": 4600}
# Metal1 levels of the middle channel, all on Metal1 tracks
# joins nMOS drains; nMOS source strips end >= 0.18 below it.  1.2 V: track 4; 3.3 V: above
# the 1.30 um thick-oxide nMOS, whose contact column ends at 1.52
Y_NJOIN = {"lv": 1680, "hv": 2380}
# poly contacts of shared gates (between two tracks, so a gate pin bar Y_GATE -/+ 0.355 holds
# Via1 access points on tracks 2.10 and 2.52 (lv) / 2.52 and 2.94 (hv))
Y_GATE = {"lv": 2310, "hv": 2730}
Y_PJOIN = {"lv": 2940, "hv": 3360}   # joins pMOS drains (tracks 7 / 8)
PIN_HW = 355          # half height of a gate pin bar around Y_GATE
# Largest unit widths the band can hold (lv pMOS Activ must start >= 0.24 above Y_PJOIN so
# source strips keep M1.b 0.18 from the joiner; thick nMOS Activ must end NW.d1 0.62 below the
# NWell)
WN_MAX = 1300
WP_MAX = 1300

# ---- wells and implants --------------------------------------------------------
# One NWell edge and one pSD edge per row kind:
#  thin : NW.c 0.31 from pMOS Activ (>= 3.26), NW.d 0.31 from nMOS Activ (<= 1.38) -> 2.34
#  thick: NW.c1 0.62 from pMOS Activ (>= 4.30), NW.d1 0.62 from nMOS Activ (<= 2.12) -> 2.74..3.68;
#         2.76 = the thin edge one track (0.42) up, as the channel
#  pSD  : the same edge; pSD.j/j1 0.30/0.40 from the nMOS gate, pSD.i/i1 enclosure of the pMOS gate
NWELL_Y0 = {"lv": 2340, "hv": 2760}
NWELL_Y1 = ROW_H + 310  # runs 0.31 over the VDD edge so flipped neighbours merge (NW.b 0.62)
PSD_Y0 = {"lv": 2340, "hv": 2760}
# lv: pSD stops 0.18 before the VDD edge: pSD.d1 0.03 from the kit's n+ tie Activ (0.15 past the
# edge), Cnt.g1 0.09 from its Cont (0.08 past); two of our own lv rows leave 0.36 >= pSD.b 0.31.
# hv: ends on the VDD edge (only a flipped 3.3 V row stands there; its band continues it).
PSD_Y1 = {"lv": ROW_H - 180, "hv": ROW_H}
# Two NWells of different nets only meet across a VSS edge: 2.34 + 2.76 = 5.10 um (ours) and
# 1.74 + 2.76 = 4.50 um (a kit row under a 3.3 V row) >= NW.b1 1.80 (the kit's deck does not
# flag NW.b1; verify.check_nw_b1 does).
NW_B1 = 1800

# ThickGateOx band of 3.3 V rows: from 0.43 above the VSS edge (TGO.b 0.27 past the kit's tie
# Activ, which reaches 0.15 into the row -> 0.42; 0.43 so two 3.3 V rows flipped on a shared VSS
# edge keep TGO.e 0.86) to 0.43 past the VDD edge (merges with the flipped 3.3 V neighbour).
TGO_Y0 = 430
TGO_Y1 = ROW_H + 430
TGO_X_OVER = 300      # past the left/right cell edges: Activ sits >= 0.13 inside, TGO.a 0.27
                      # (only 3.3 V cells stand beside a 3.3 V cell; docs/template.md)

# Tap cells: the NWell tie sits low in the NWell band, the pSD band is cut below it.
NTAP_Y0 = {"lv": 2600, "hv": 3380}   # NW.e 0.24 / NW.e1 0.62 above the NWell edge
NTAP_H = 300
TAP_PSD_Y0 = {"lv": 2960, "hv": 3720}  # pSD.d1 0.03 above the tie; still pSD.c 0.18 below the
                                      # neighbours' pMOS Activ (>= 3.26 / 4.30)
# The substrate tie (p+ Activ in its own pSD, enclosure pSD.c1 0.03):
#  lv: its pSD 0.31 (pSD.b) above the kit's pSD at 0.18 -> pSD 0.49, Activ 0.52
#  hv: inside the ThickGateOx by TGO.a 0.27 -> Activ 0.70 (pSD 0.67)
PTAP_Y0 = {"lv": 520, "hv": 700}
PTAP_H = 300
PTAP_PSD = 30          # pSD.c1 below the tie
PTAP_PSD_H = 400       # 0.40 tall: pSD.k 0.25 um2 over the 0.64 um of a 2-site tap
TAP_SITES = {"lv": 2, "hv": 4}       # NW.e1 0.62 tie enclosure also at a row end

# ---- horizontal grid of devices --------------------------------------------------
GATE_X0 = 960         # first gate centre, on Metal2 track 2 (x = 0.48 k): gates, inner contacts
                      # and pin bars on the Metal2 grid; END_CONT leaves the first Activ 0.37
                      # from the cell edge (track 1 would leave -0.11)
GATE_PITCH = 960      # two sites per unit column: contact-gate-contact with Cnt.f 0.11
END_CONT = 440        # end contact centre 0.44 from the outer gate: Activ edge 0.59 from it,
                      # >= 0.105 from the cell edge (half of Act.b 0.21)
BREAK = 480           # a diffusion break between columns costs one site

# ---- the widest cell a request may ask for ------------------------------------------
# Every device lies within 20 um of a substrate/well tie (LU.a / LU.b), and ties live only in
# tap cells: the flow places tap columns at most TAP_PITCH_MAX apart (flow/ixshift.tcl,
# tap_pitch_max, in whole sites), so a cell must fit between two columns of the widest tap
# (TAP_SITES["hv"], below).  A request for a wider cell is refused before anything is built
# or simulated (ixshift/request.py).
TAP_PITCH_MAX = 26000
MAX_CELL_W = (TAP_PITCH_MAX // SITE_W) * SITE_W - max(TAP_SITES.values()) * SITE_W   # 24.00 um

# ---- p+ guard ring (guard_ring: true; ixshift/cells/ring.py) ------------------------
# The ring lies in the substrate (PWell) only: p+ in an NWell is no substrate tie (the kit's
# LVS takes ptap1_tie = pSD Activ NOT NWell, lvs/rule_decks/tap_derivations.lvs) and would
# break NW.c/NW.f.  Its legs stand in columns of their own at both cell sides; a bar under the
# VSS rail joins them (under the shared rail of a double-height cell, under the bottom rail of
# a single-height one).  All x from the cell's own left edge (mirrored at the right edge).
RING_DX = 1440        # the family's cell moves right by 3 sites (the Metal2 pin grid stays):
                      # its first Activ (0.37 from its old edge) lands 1.81 from the new edge,
                      # TGO.a 0.27 inside the ring cell's ThickGateOx (RING_TGO_X)
RING_X0 = 570         # leg Activ 0.57 - 0.87: TGO.b 0.27 from a 3.3 V neighbour's ThickGateOx,
RING_W = 300          # which reaches TGO_X_OVER 0.30 into this cell; 0.30 = Cont 0.16 + 2 Cnt.c
RING_TGO_X = 1160     # the ring cell's ThickGateOx starts here below RING_TGO_Y: TGO.e 0.86 from
                      # the neighbour's (0.30), TGO.b 0.29 from the leg
RING_LEG_TOP = {"lv": 2100, "hv": 2520}   # leg Activ ends NW.f 0.24 below the NWell edge (2.34 /
                      # 2.76): it stays outside ThickGateOx, so NW.f (not NW.f1 0.62) applies
RING_TGO_Y = 2790     # above it ThickGateOx runs the whole width again: TGO.b 0.27 over the leg
# The bar (Activ, uncontacted: the VSS rail's Metal1 lies on it), 0.15 each side of the VSS edge
# it lies under (a single-height cell's: 0 - 0.15, its own side only):
#  3.3 V side: TGO.b 0.27 below TGO_Y0 0.43 (0.28);
#  1.2 V side (double height): pSD.j 0.30 from the 1.2 V nMOS gate at 0.48 -> pSD 0.18, Activ 0.15
RING_BAR_HV = 150
RING_BAR_LV = 150
RING_PSD = 30         # pSD.c1 0.03 enclosure of the ring's P+Activ in PWell
RING_BAR_X = 110      # the bar runs to 0.11 from the cell's sides: two bars that end at one cell
                      # edge (the same row, or rows across a shared VSS edge, where the bars of
                      # both touch at the edge) keep Act.b 0.21 between their ends; its pSD
                      # runs the whole width, so such pSD merges instead (pSD.b)
RING_BAR_PSD_OUT = 180  # the bar's pSD 0.18 both sides of the edge, also past a single-height
                      # cell's VSS edge: pSD.a 0.31, pSD.j 0.30 from a 1.2 V gate 0.48 beyond it,
                      # and the same strip as its mirror image across the edge (two ring cells
                      # there meet corner to corner: no neck under pSD.a)
RING_M1_Y0 = 420      # leg Metal1 starts M1.e 0.22 from the 0.40 wide VSS rail
RING_M1_HW = 100      # leg Metal1 0.20 wide over the 0.16 contacts
RING_CONT_PITCH = 340 # Cont 0.16 + Cnt.b 0.18
RING_LU_D1 = 6000     # LU.d1: no part of a substrate tie's Activ more than 6 um from a Cont:
                      # the bar's middle limits a ring cell's width (ring.max_width)

# ---- layer map (kit sg13g2.lyp) ------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "prBoundary": (189, 4),
    "Substrate": (40, 0), "TEXT": (63, 0),   # the kit LVS's ptap1 marker and its sub! label
}


def m1_track(k: int) -> int:
    return k * M1_PITCH


def m2_track(k: int) -> int:
    return M2_OFFSET + k * M2_PITCH
