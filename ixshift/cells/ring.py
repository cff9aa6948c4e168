"""The p+ guard ring option (guard_ring: true), its netlist and its layout side by side.

After the p+ shield of ../shared/refs/000_c247dd7cd39137d8.txt line 1102 (chapter 5.6): a p+
substrate tie of its own net around the circuit, led to its own pin (SUB) so the block decides
where it meets ground (the thesis takes it to a pad of its own; our blocks tie SUB to VSS).

Layout.  The family draws its cell as usual; the ring cell is that cell moved right by RING_DX
(3 sites) and widened by two RING_DX, with the template's rails, wells, pSD bands and VDDH track
drawn again across the new width.  The ring itself is p+ (pSD + Activ) in the substrate only:
  - a leg at each side (Activ, Cont, Metal1 on SUB) through every PWell band of the cell, from
    the VSS edge to NW.f short of the NWell;
  - a bar of Activ under the VSS rail joining the legs and running on to 0.11 from the cell's
    sides: under the shared rail of a double-height cell, between its 1.2 V and its 3.3 V
    devices; under the bottom rail of a single-height one, where a ring cell of the row across
    that edge puts its own bar against it (template.py RING_BAR_*: the two stay DRC-clean
    together in any offset, and SUB of both meet, as they do in the block anyway).
Why not a closed rectangle: the unit's gate poly runs from the nMOS through the channel to the
pMOS, so an Activ leg across the channel would make transistors; p+ inside the NWell is no
substrate tie (the kit's LVS takes ptap1_tie = pSD Activ NOT NWell, tap_derivations.lvs) and
would break NW.c/NW.f at the well edge; and the rows' NWell and ThickGateOx must run on through
the cell to its neighbours.  So the ring closes on the NWell edges: each PWell region holding
nMOS is bounded by the ring on three sides and the NWell on the fourth.
Its Metal1 is open where the VSS rail crosses it (the rail must stay, the bar lies under it):
the legs' Metal1 stops M1.e short of the rail and the bar is uncontacted Activ, which LU.d1
(6 um from a Cont) allows up to max_width.
In a 3.3 V band the legs and bar stay outside ThickGateOx (an Activ across a TGO edge breaks
TGO.a), so the ring cell's ThickGateOx starts RING_TGO_X in from its sides below RING_TGO_Y.

Netlist.  The kit's LVS makes a ptap1 device (TIE, WELL) of p+ Activ under its Substrate marker
with a sub! label, and merges any other p+ Activ in PWell into the substrate net
(general_derivations.lvs: ptap1_mk, ptap; general_connections.lvs: connect(pwell, ptap)).  Plain
p+ would short SUB to the substrate, i.e. to VSS wherever a tap cell stands; so the ring carries
the marker and label, and the request CDL carries the same ptap1 (TIE SUB, WELL VSS: the tap
cells hold the substrate at VSS), its area and perimeter those of the ring this module draws.
Our tap cells stay without the marker (docs/template.md): they are the short to VSS.
"""
from __future__ import annotations

import klayout.db as db

from .. import template as T
from ..circuit import Tap
from ..layout.canvas import Canvas
from ..layout.unit import Band, rails
from .common import Design

FUNCTIONS_OK = ("up-shift", "down-shift", "enable-gated-up-shift", "isolate-to-0", "isolate-to-1")
CONT = 160


def bands(height: int) -> list[Band]:
    if height == T.ROW_H:
        return [Band("hv", False, 0)]
    return [Band("lv", True, 0), Band("hv", False, T.ROW_H)]


def bar_y(height: int) -> tuple[int, int]:
    """The bar's Activ (cell y): under the VSS rail that has PWell on both sides."""
    if height == T.ROW_H:
        return 0, T.RING_BAR_HV
    return T.ROW_H - T.RING_BAR_LV, T.ROW_H + T.RING_BAR_HV


def max_width() -> int:
    """Widest ring cell LU.d1 allows: the middle of the bar within 6 um (Manhattan, the
    conservative measure) of the lowest leg contact, rounded down to whole sites."""
    cont_x = T.RING_X0 + T.RING_W // 2 + CONT // 2
    rise = T.RING_M1_Y0 + 50 - T.RING_BAR_HV      # from the bar up to the first contact
    w = 2 * (T.RING_LU_D1 - rise + cont_x)
    return w // T.SITE_W * T.SITE_W


def ring_activ(W: int, H: int) -> db.Region:
    r = db.Region()
    for x0 in (T.RING_X0, W - T.RING_X0 - T.RING_W):
        for b in bands(H):
            r.insert(db.Box(x0, b.y(0), x0 + T.RING_W, b.y(T.RING_LEG_TOP[b.ox])))
    y0, y1 = bar_y(H)
    r.insert(db.Box(T.RING_BAR_X, y0, W - T.RING_BAR_X, y1))
    return r.merged()


def tap(W: int, H: int) -> Tap:
    """The ptap1 the kit's LVS extracts from the ring: area and perimeter of its Activ."""
    r = ring_activ(W, H)
    return Tap("SUB", "SUB", "VSS", int(r.area()), int(r.perimeter()))


def _draw_ring(cv: Canvas, W: int, H: int):
    act = ring_activ(W, H)
    for poly in act.each():
        for tr in poly.decompose_trapezoids(0):
            b = tr.bbox()
            cv.box("Activ", b.left, b.bottom, b.right, b.top)
            cv.box("Substrate", b.left, b.bottom, b.right, b.top)
    for poly in act.sized(T.RING_PSD).each():
        for tr in poly.decompose_trapezoids(0):
            bb = tr.bbox()
            cv.box("pSD", bb.left, bb.bottom, bb.right, bb.top)
    y0, y1 = bar_y(H)
    # the bar's pSD across the whole width (RING_BAR_X), 0.18 both sides of the edge
    edge = 0 if H == T.ROW_H else T.ROW_H
    cv.box("pSD", 0, edge - T.RING_BAR_PSD_OUT, W, edge + T.RING_BAR_PSD_OUT)
    for x0 in (T.RING_X0, W - T.RING_X0 - T.RING_W):
        cx = x0 + T.RING_W // 2
        for b in bands(H):
            # leg pSD up to the band's pSD edge (a gap would be under pSD.b 0.31)
            b.box(cv, "pSD", x0 - T.RING_PSD, 0, x0 + T.RING_W + T.RING_PSD, T.PSD_Y0[b.ox])
            top = T.RING_LEG_TOP[b.ox]
            y = T.RING_M1_Y0 + 50
            last = None
            while y + CONT <= top - 70:         # Cnt.c 0.07 inside the Activ
                b.box(cv, "Cont", cx - CONT // 2, y, cx + CONT // 2, y + CONT)
                last = y + CONT
                y += T.RING_CONT_PITCH
            b.box(cv, "Metal1", cx - T.RING_M1_HW, T.RING_M1_Y0, cx + T.RING_M1_HW, last + 50, "SUB")
    left = T.RING_X0 + T.RING_W // 2
    lb = bands(H)[-1]
    cv.label("TEXT", "sub!", left, lb.y(T.RING_LEG_TOP[lb.ox] // 2))
    for b in bands(H):
        if b.ox == "hv":
            b.box(cv, "ThickGateOx", T.RING_TGO_X, T.TGO_Y0, W - T.RING_TGO_X, T.TGO_Y1)
            b.box(cv, "ThickGateOx", -T.TGO_X_OVER, T.RING_TGO_Y, W + T.TGO_X_OVER, T.TGO_Y1)


def apply(d: Design) -> Design:
    """The family's design with the ring: moved, widened, ringed, SUB pin and ptap1 added."""
    old = d.canvas
    W, H = old.width + 2 * T.RING_DX, old.height
    if W > max_width():
        raise ValueError(f"{old.name}: a ring cell {W / 1000:g} um wide breaks LU.d1 "
                         f"(at most {max_width() / 1000:g} um)")
    cv = Canvas(old.name, W, H)
    for (layer, net), boxes in old.shapes.items():
        if layer == "ThickGateOx":
            continue
        for b in boxes:
            cv.shapes[(layer, net)].append(b.moved(db.Vector(T.RING_DX, 0)))
    for b in bands(H):
        rails(cv, b, W)
    cv.shapes.pop(("ThickGateOx", None), None)
    _draw_ring(cv, W, H)
    d.canvas = cv
    c = d.circuit
    c.pins.append("SUB")
    c.pininfo["SUB"] = "B"
    c.taps.append(tap(W, H))
    c.comment += ("\np+ guard ring on SUB (ptap1 to the substrate, which the tap cells hold at VSS); "
                  "tie SUB to VSS in the block")
    d.use["SUB"] = "GROUND"
    return d
