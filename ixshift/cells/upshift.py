"""The 1.2 V -> 3.3 V up-shifter: a double-height cell tiled from the unit.

Circuit: an output-cut current mirror (bench/sizing/RESULTS2.md, "fbm"), all devices unit-sized:
  1.2 V half : inverter A -> AN (1 unit, the only load on A), inverters AN -> AB (`lb` units);
  3.3 V half : `na` input branches NM <- MN3 (gate X) <- NCi <- MN1 (gate AN) <- VSS; NM is the
               drain and gate of the diode pMOS MP1; `m2` pMOS MP2 (gate NM) raise NB; `nb`
               nMOS MN2 (gate AB) pull NB down; X = `xo` thick inverter fingers on NB.
  A falls: AN turns MN1 on, the mirror raises NB unopposed, X falls and its own gate on MN3 cuts
  the branch, so nothing flows statically.  NB then stays high through MP2's subthreshold current
  (NM drifts to VDDH - |Vtp|), which is all MN2 has to overcome when A rises.  No edge depends on
  a 1.2 V-gated nMOS overpowering a conducting pMOS, which is what held the former latch (V5,
  bench/sizing/RESULTS.md) to 0.9 V and forced the narrow thick pMOS on the whole library.

Layout: columns are units; the 1.2 V half is a flipped row below the shared VSS edge, the 3.3 V
half an unflipped row above it.  3.3 V nMOS row: the branches, then MN2, then the output; pMOS
row: MP1, MP2, then the output (a diffusion break where a row cannot continue).  The nMOS gates
of the mirror are split from the pMOS ones: nMOS contacts at NPAD_FBM, the pMOS gates (all NM)
on one poly bar at PBAR_FBM.  AN and AB cross the VSS rail on Metal2 to their nMOS gate
contacts; X returns to the MN3 gates on a Metal2 strap above the pin bars (XSTRAP_Y).

Enable-gated (issue 11, `enable-gated-up-shift`, ixs_lseg_*): the per-block power-down of
../shared/refs/000_c247dd7cd39137d8.txt lines 948-950 (chapter 5.2) in one cell: the same mirror,
with X = NOR(NB, SLEEP) in place of the output inverter.  SLEEP is on VDDH (the always-on
destination) and active high, as the clamps' (ixshift/cells/clamp.py) and as OpenROAD's isolation
matcher takes it (function A & !SLEEP, AND on top).  The `xo` output pMOS (gate NB) reach VDDH
only through `ns` pMOS gated by SLEEP (node XM), and `ns` nMOS gated by SLEEP pull X to VSS.  With
SLEEP high X = 0, and X on the MN3 gates cuts the input branch, so nothing of the 1.2 V side (A,
AN, AB floating with VDD off) reaches X and no branch current flows.  Layout: the output columns
(gate NB, pMOS X|XM alternating, xo odd so the last is XM), then the SLEEP columns (pMOS
XM|VDDH alternating, ns odd so the cell ends on VDDH) on one poly bar with its only contact and
the pin on the last column; more than one XM contact is joined by a Metal2 strap at STRAP_Y.
"""
from __future__ import annotations

from .. import template as T
from ..circuit import Circuit
from ..layout.canvas import Canvas
from .common import (STRAP_Y, Design, check_devices, deal, dev, fingers, gate_group, m2_strap,
                     on_grid_bar, unused_comment)
from ..layout.unit import (Band, Slot, Unit, cell_width, column_x, connect_supplies, draw_band,
                           join_net, m1, poly_bar, rails, strip, via1)

FUNCTIONS = ("up-shift", "enable-gated-up-shift")

# per drive (bench/sizing/unit2/drives.md): input branches, NB pull-downs, mirror outputs,
# output inverter fingers, AB inverter fingers
SIZES = {1: dict(na=1, nb=1, m2=2, xo=1, lb=1),
         2: dict(na=1, nb=2, m2=3, xo=2, lb=1),
         4: dict(na=3, nb=4, m2=6, xo=4, lb=2)}
# enable-gated up-shift: output pMOS/nMOS fingers on NB (odd, see the layout note above) and
# SLEEP columns (odd) per drive; the mirror counts are those of SIZES, except drive 2 with a
# third NB pull-down (its tpLH at the slow corner was 1.011x lsup_2 + iso0_2 with two)
EG = {1: dict(xo=1, ns=1), 2: dict(xo=3, ns=1, nb=3), 4: dict(xo=5, ns=3)}
# 3.3 V band levels (band-local y), all between the 0.70 um nMOS (Activ 0.82-1.52) and the
# 1.00 um pMOS (Activ 3.60-4.60):
NPAD_FBM = 1840      # split nMOS gate contacts: contact 0.24 above the nMOS Activ (Cnt.e 0.14)
PBAR_FBM = 3360      # the pMOS gates' poly bar: contact 0.16 below the pMOS Activ (Cnt.e 0.14),
                     # poly 0.09 from it (Gat.e 0.07)
NBJ_Y = 2940         # NB's pMOS drains joined on Metal1 track 7 (X uses track 8, Y_PJOIN)
XSTRAP_Y = 3780      # Metal2 strap of X back to the MN3 gates: above the pin bars, 0.32 below
                     # the VDDH wire (Metal2 space 0.21)
# 1.2 V band (band-local): AN reaches the AB inverters' gate contact along the nMOS joiner
# track, AB runs to the MN2 columns on the pMOS joiner track; both climb on Metal2.


def npad_via(cv, band, x, net):
    """Via1 onto a split nMOS gate contact, its Metal1 grown to M1.d 0.09 um2 (0.26 x 0.35)."""
    via1(cv, band, x, NPAD_FBM, net, m2_vertical=True)
    band.box(cv, "Metal1", x - 130, NPAD_FBM - 175, x + 130, NPAD_FBM + 175, net)


def enabled(req) -> bool:
    return req.function == "enable-gated-up-shift"


def _base(req) -> dict:
    """The drive's default counts (the library cell)."""
    s = dict(SIZES[req.drive], ns=0)
    if enabled(req):
        s.update(EG[req.drive])
    return s


def min_units(req) -> dict:
    z = _base(req)
    return {"lv_units": 1 + z["lb"], "hv_units": hv_columns(z)}


def hv_columns(s) -> int:
    """3.3 V columns (units) of a set of counts: the mirror region (the longer of its two rows),
    then the output and SLEEP columns."""
    return len(_hv_chains(s)[0]) + s["xo"] + s["ns"]


HV_STAGES = ("nb", "na", "m2", "ns", "xo")     # order of growth among stages equally far below
                                               # their default share (common.deal)


def sizes(req) -> dict:
    """The counts of a request: 3.3 V units beyond the drive's default are dealt over the stages in
    proportion to the default's (common.deal): the input branches (2 columns each), the NB
    pull-downs, the mirror's MP2 and the output (and SLEEP) fingers.  The mirror keeps at least
    as many MP2 as output fingers: after X falls MN3 cuts NM off and only MP2's weak tail
    finishes NB (with 8 output fingers on 2 MP2, X still sat at 70 mV 30 ns after its fall).
    The enable-gated cell's output and SLEEP columns stay odd (the layout note above): they grow
    by two.  So do the input branches: with an even count the first column is an MN1 (gate AN),
    and AN's Metal2 from the 1.2 V half does not reach it (its gate floated in the first `make
    units` run, lsup at na 4).  1.2 V units: see unusable."""
    s = _base(req)
    need = min_units(req)
    hv = req.hv_units or need["hv_units"]
    grow = [k for k in HV_STAGES if s[k]]
    dealt = deal({k: s[k] for k in grow}, lambda t: hv_columns({**s, **t}), hv, tuple(grow),
                 {"na": 2, "xo": 2, "ns": 2} if s["ns"] else {"na": 2},
                 tie=lambda t: dict(t, m2=max(t["m2"], t["xo"])))
    s.update(dealt)
    if hv_columns(s) != hv:
        raise ValueError(f"{req.name}: the counts {s} fill {hv_columns(s)} 3.3 V columns, not {hv}")
    # 1.2 V units past the default widen the AB inverter (drawn so that accepted_units finds the
    # width limit; unusable refuses them: they only slow the cell)
    s["lb"] += (req.lv_units or need["lv_units"]) - need["lv_units"]
    return s


def strength(req) -> float:
    """Output fingers against the drive's default (cells.strength)."""
    return req.drive * sizes(req)["xo"] / _base(req)["xo"]


def unusable(req) -> tuple[str, str] | None:
    """The unit counts the up-shifters cannot use (cells/__init__.unusable).  1.2 V units: the A
    inverter is one pair (A's load), so a wider AB inverter only loads AN; one to four more
    slowed both edges at every drive (schematic, typ, the drive's largest load).  3.3 V units
    that add no input branch: X's fall is set by the mirror's branch current, and more NB
    pull-downs and output fingers without a branch made it slower than the default's (the
    counts past the default until the branches grow by two, the first four at each drive)."""
    need = min_units(req)
    if req.lv_units is not None and req.lv_units > need["lv_units"]:
        return "lv_units", (f"is more than the {need['lv_units']} 1.2 V units of drive {req.drive}: "
                            "the A inverter stays one pair, and a wider AB inverter only loads AN "
                            "(slower at every load)")
    if req.hv_units is not None and req.hv_units > need["hv_units"] and sizes(req)["na"] == _base(req)["na"]:
        return "hv_units", ("adds no input branch to the mirror, and without one the cell is slower "
                            "than the default at its largest load (X's fall)")
    return None


def upshift_netlist(req):
    s = sizes(req)
    devs = [dev("NI", "lv", "n", "AN", "A", "VSS"), dev("PI", "lv", "p", "AN", "A", "VDD")]
    for i in range(s["lb"]):
        devs += [dev(f"NB{i}", "lv", "n", "AB", "AN", "VSS"), dev(f"PB{i}", "lv", "p", "AB", "AN", "VDD")]
    for i in range(s["na"]):
        devs += [dev(f"MN1_{i}", "hv", "n", f"NC{i}", "AN", "VSS"),
                 dev(f"MN3_{i}", "hv", "n", "NM", "X", f"NC{i}")]
    devs.append(dev("MP1", "hv", "p", "NM", "NM", "VDDH"))
    devs += [dev(f"MP2_{i}", "hv", "p", "NB", "NM", "VDDH") for i in range(s["m2"])]
    devs += [dev(f"MN2_{i}", "hv", "n", "NB", "AB", "VSS") for i in range(s["nb"])]
    top = "XM" if s["ns"] else "VDDH"
    for i in range(s["xo"]):
        devs += [dev(f"NX{i}", "hv", "n", "X", "NB", "VSS"), dev(f"PX{i}", "hv", "p", "X", "NB", top)]
    if not s["ns"]:
        return devs, {"A": "I", "X": "O"}
    devs += [dev(f"PS{i}", "hv", "p", "XM", "SLEEP", "VDDH") for i in range(s["ns"])]
    devs += [dev(f"NS{i}", "hv", "n", "X", "SLEEP", "VSS") for i in range(s["ns"])]
    return devs, {"A": "I", "SLEEP": "I", "X": "O"}


def _hv_chains(s) -> tuple[list, list, bool]:
    """The 3.3 V rows of the mirror region as (gate, left, right) per column, and whether the
    output columns need a diffusion break before them."""
    n, cur = [], "NM" if s["na"] % 2 else "VSS"
    for i in range(s["na"]):       # each branch: MN3 beside NM, MN1 beside VSS
        if cur == "NM":
            n += [("X", "NM", f"NC{i}"), ("AN", f"NC{i}", "VSS")]
            cur = "VSS"
        else:
            n += [("AN", "VSS", f"NC{i}"), ("X", f"NC{i}", "NM")]
            cur = "NM"
    if cur != "VSS":
        raise ValueError("the input branches must end on VSS before MN2")
    for _ in range(s["nb"]):
        nxt = "NB" if cur == "VSS" else "VSS"
        n.append(("AB", cur, nxt))
        cur = nxt
    p, pc = [("NM", "NM", "VDDH")], "VDDH"
    for _ in range(s["m2"]):
        nxt = "NB" if pc == "VDDH" else "VDDH"
        p.append(("NM", pc, nxt))
        pc = nxt
    cols = max(len(n), len(p))
    # the output starts on VSS / VDDH; a row that ends elsewhere, or stops short of the last
    # mirror column, needs a break (a short row ends in its own contact anyway)
    brk = (len(n) == cols and cur != "VSS") or (len(p) == cols and pc != "VDDH")
    return n + [None] * (cols - len(n)), p + [None] * (cols - len(p)), brk


def _eg_output(xo: int, ns: int) -> list[Unit]:
    """NOR(NB, SLEEP): xo columns on NB (pMOS X|XM|X..., ending on XM), then ns columns on
    SLEEP (pMOS XM|VDDH|..., ending on VDDH); nMOS X/VSS alternating under both.  Shared gates;
    NB's contact on its first column, SLEEP's only contact on its last."""
    if xo % 2 == 0 or ns % 2 == 0:
        raise ValueError("enable-gated: xo and ns must be odd")
    units, nl, pl = [], "VSS", "X"
    for i in range(xo + ns):
        nr = "X" if nl == "VSS" else "VSS"
        if i < xo:
            pr = "XM" if pl == "X" else "X"
            g, c = "NB", i == 0
        else:
            pr = "VDDH" if pl == "XM" else "XM"
            g, c = "SLEEP", i == xo + ns - 1
        units.append(Unit(hv_n=Slot(g, nl, nr, contact=c), hv_p=Slot(g, pl, pr, contact=c)))
        nl, pl = nr, pr
    return units


def upshift_units(req) -> tuple[list[Unit], dict]:
    s = sizes(req)
    n, p, brk = _hv_chains(s)
    M = len(n)
    units = []
    for c in range(M):
        u = Unit()
        if n[c]:
            g, l, r = n[c]
            u.hv_n = Slot(g, l, r, pad=NPAD_FBM)
        if p[c]:
            g, l, r = p[c]
            u.hv_p = Slot(g, l, r, pad=PBAR_FBM, contact=(c == 0))
        units.append(u)
    if s["ns"]:
        units += _eg_output(s["xo"], s["ns"])
    else:
        units += fingers("hv", "NB", "X", s["xo"])
    units[M].gap_before = brk
    # 1.2 V row: A -> AN (column 0, AN on the left end), AN -> AB (columns 1..lb)
    # more 1.2 V units than 3.3 V columns: the cell grows by columns with only a 1.2 V pair
    # (a unit count per side is the request's to choose, ch. 2's variable-size cell)
    units += [Unit() for _ in range(1 + s["lb"] - len(units))]
    units[0].lv_n = Slot("A", "AN", "VSS", contact=True)
    units[0].lv_p = Slot("A", "AN", "VDD", contact=True)
    left = "VSS"
    for i in range(s["lb"]):
        right = "AB" if left == "VSS" else "VSS"
        units[1 + i].lv_n = Slot("AN", left, right, contact=(i == 0))
        units[1 + i].lv_p = Slot("AN", "VDD" if left == "VSS" else left, "VDD" if right == "VSS" else right,
                                 contact=(i == 0))
        left = right
    cols = {"mn1": [c for c in range(M) if n[c] and n[c][0] == "AN"],
            "mn3": [c for c in range(M) if n[c] and n[c][0] == "X"],
            "mn2": [c for c in range(M) if n[c] and n[c][0] == "AB"],
            "mp": [c for c in range(M) if p[c]], "out0": M,
            "nb": list(range(M, M + s["xo"])), "sleep": list(range(M + s["xo"], len(units)))}
    return units, cols


def generate(req) -> Design:
    s = sizes(req)
    devs, pins = upshift_netlist(req)
    units, cols = upshift_units(req)
    w = cell_width(units)
    cv = Canvas(req.name, w, 2 * T.ROW_H)
    lvb = Band("lv", True, 0)
    hvb = Band("hv", False, T.ROW_H)
    rails(cv, lvb, w)
    rails(cv, hvb, w)
    counter = [0]
    bl = draw_band(cv, lvb, units, w, counter)
    bh = draw_band(cv, hvb, units, w, counter)
    connect_supplies(cv, bl)
    connect_supplies(cv, bh)
    xs = column_x(units)
    lb = s["lb"]
    cx = lambda bd, net, kind: sorted(c.x for c in bd.contacts if c.net == net and c.kind == kind)

    # ---- 1.2 V half: A pin; AN (left end) to the AB gates along the nMOS joiner track
    gate_group(cv, lvb, xs, [0], "A", pin=True)
    gate_group(cv, lvb, xs, list(range(1, 1 + lb)), "AN")
    an_x = cx(bl, "AN", "n")[0]
    join_net(cv, bl, "AN", vx=an_x)
    nyl, pyl, gyl = T.Y_NJOIN["lv"], T.Y_PJOIN["lv"], T.Y_GATE["lv"]
    m1(cv, lvb, an_x, nyl, xs[1], nyl, "AN")
    m1(cv, lvb, xs[1], nyl, xs[1], gyl, "AN")
    # AB: its drains joined, then along the pMOS joiner track to the MN2 columns
    ab_x = cx(bl, "AB", "n")[0]
    join_net(cv, bl, "AB", vx=ab_x)
    m1(cv, lvb, ab_x, pyl, xs[cols["mn2"][-1]], pyl, "AB")

    # ---- Metal2 up across the shared VSS rail: AN to every MN1 gate, AB to every MN2 gate
    via1(cv, lvb, xs[1], gyl, "AN", m2_vertical=False)
    if cols["mn1"][-1] != 1:                # a Metal2 run along the 1.2 V gate level
        cv.box("Metal2", xs[1] - 100, lvb.y(gyl) - 100, xs[cols["mn1"][-1]] + 100, lvb.y(gyl) + 100, "AN")
    for c in cols["mn1"]:
        cv.box("Metal2", xs[c] - 100, lvb.y(gyl) - 100, xs[c] + 100, hvb.y(NPAD_FBM), "AN")
        npad_via(cv, hvb, xs[c], "AN")
    for c in cols["mn2"]:
        via1(cv, lvb, xs[c], pyl, "AB", m2_vertical=False)
        cv.box("Metal2", xs[c] - 100, lvb.y(pyl), xs[c] + 100, hvb.y(NPAD_FBM), "AB")
        npad_via(cv, hvb, xs[c], "AB")

    # ---- 3.3 V half
    nyh, pyh = T.Y_NJOIN["hv"], T.Y_PJOIN["hv"]
    # NM: the MN3 drains, MP1's drain at the left end, and the pMOS gates' poly bar
    poly_bar(cv, hvb, xs[cols["mp"][0]], xs[cols["mp"][-1]], PBAR_FBM, "NM")
    nm_n, nm_p = cx(bh, "NM", "n"), cx(bh, "NM", "p")
    for c in bh.contacts:
        if c.net == "NM":
            strip(cv, hvb, c, nyh if c.kind == "n" else PBAR_FBM)
    m1(cv, hvb, min(nm_n + nm_p), nyh, max(nm_n), nyh, "NM")
    m1(cv, hvb, nm_p[0], nyh, nm_p[0], PBAR_FBM, "NM")
    m1(cv, hvb, nm_p[0], PBAR_FBM, xs[cols["mp"][0]], PBAR_FBM, "NM")
    # the branches' middle nodes: one contact each, no wiring
    for c in bh.contacts:
        if c.net.startswith("NC"):
            strip(cv, hvb, c)
    # NB: MN2 drains on the nMOS joiner track, MP2 drains on NBJ_Y, up to the output gates
    out0 = cols["out0"]
    gate_group(cv, hvb, xs, cols["nb"], "NB")
    nb_n, nb_p = cx(bh, "NB", "n"), cx(bh, "NB", "p")
    for c in bh.contacts:
        if c.net == "NB":
            strip(cv, hvb, c, nyh if c.kind == "n" else NBJ_Y)
    if len(nb_n) > 1:
        m1(cv, hvb, nb_n[0], nyh, nb_n[-1], nyh, "NB")
    m1(cv, hvb, nb_n[-1], nyh, nb_n[-1], NBJ_Y, "NB")
    m1(cv, hvb, min(nb_p + nb_n), NBJ_Y, xs[out0], NBJ_Y, "NB")
    # down onto the output gate contact, as wide as its Metal1 (no notch under the joiner)
    hvb.box(cv, "Metal1", xs[out0] - 130, T.Y_GATE["hv"] - 80, xs[out0] + 130, NBJ_Y + 80, "NB")
    # X: the output, its pin bar, and the Metal2 strap back to the MN3 gates
    x_n = cx(bh, "X", "n")[0]
    join_net(cv, bh, "X", vx=x_n)
    on_grid_bar(cv, hvb, x_n, nyh - 80, pyh + 80, "X")
    x_p = cx(bh, "X", "p")[0]
    via1(cv, hvb, x_p, XSTRAP_Y, "X", m2_vertical=False)
    left = xs[cols["mn3"][0]]
    hvb.box(cv, "Metal2", left - 100, XSTRAP_Y - 100, x_p + 100, XSTRAP_Y + 100, "X")
    for c in cols["mn3"]:
        hvb.box(cv, "Metal2", xs[c] - 100, NPAD_FBM, xs[c] + 100, XSTRAP_Y + 100, "X")
        npad_via(cv, hvb, xs[c], "X")

    what = "1.2 V input A, 3.3 V output X = A"
    if s["ns"]:
        # SLEEP: one poly bar over its columns, its only contact on the last; the pin bar rises
        # from that contact to the tracks 2.94 / 3.36 (X's nMOS joiner runs at Y_NJOIN under it)
        ss = cols["sleep"]
        if len(ss) > 1:
            poly_bar(cv, hvb, xs[ss[0]], xs[ss[-1]], T.Y_GATE["hv"], "SLEEP")
        x = xs[ss[-1]]
        hvb.box(cv, "Metal1", x - 105, T.Y_GATE["hv"] + 65, x + 105, T.Y_PJOIN["hv"] + 145, "SLEEP")
        # XM: one contact per output/SLEEP pMOS junction; more than one joined on Metal2 above
        # the pin bars, left of the last SLEEP column (ns odd: its right contact is VDDH)
        xm = [c for c in bh.contacts if c.net == "XM"]
        for c in xm:
            strip(cv, hvb, c, STRAP_Y if len(xm) > 1 else None)
        if len(xm) > 1:
            m2_strap(cv, hvb, [c.x for c in xm], "XM")
        what = ("1.2 V input A, 3.3 V output X = A & !SLEEP; SLEEP on VDDH, active high, "
                "holds X = 0 also with VDD at 0")
    sup = ["VDD", "VDDH", "VSS"]
    sig = ["A", "SLEEP", "X"] if s["ns"] else ["A", "X"]
    circ = Circuit(req.name, sig + sup, {**pins, **{p: "B" for p in sup}}, devs,
                   comment=unused_comment(units) + "\n" + what)
    d = Design(req, circ, "CORE", cv, units, bl.devices + bh.devices)
    d.pins = {p: "OUTPUT" if p == "X" else "INPUT" for p in sig}
    check_devices(d)
    return d
