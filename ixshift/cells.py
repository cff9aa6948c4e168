"""Cell designs: for each function a netlist method and a layout method, both from the request.

netlist(req) writes the circuit the request asks for (the CDL); layout(req) places units
and draws the wiring.  generate() builds both and refuses a cell whose drawn devices do not
equal its circuit's devices (a check that runs before the kit's LVS).
"""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass, field

from . import template as T
from .canvas import Canvas
from .circuit import Circuit, Device
from .request import Request
from .unit import (UNIT_W, Band, Slot, Unit, cell_width, column_x, connect_supplies,
                   draw_band, join_net, m1, poly_bar, rails, strip, via1)

PIN_LO, PIN_HI = 1955, 2665   # gate pin bar span: Via1 access on Metal1 tracks 2.10 and 2.52


@dataclass
class Design:
    req: Request
    circuit: Circuit
    kind: str                    # CORE | WELLTAP | SPACER | TIE (LEF class and flow role)
    canvas: Canvas
    units: list[Unit] = field(default_factory=list)
    drawn: list[Device] = field(default_factory=list)
    pins: dict[str, str] = field(default_factory=dict)   # pin -> INPUT/OUTPUT/INOUT
    use: dict[str, str] = field(default_factory=dict)    # pin -> POWER/GROUND/SIGNAL


def hi(ox):
    return "VDD" if ox == "lv" else "VDDH"


def supplies_of(req: Request) -> list[str]:
    return {"lv": ["VDD", "VSS"], "hv": ["VDD", "VDDH", "VSS"], "mixed": ["VDD", "VDDH", "VSS"]}[req.supply]


def _dev(name, ox, kind, d, g, s, w=None):
    b = "VSS" if kind == "n" else hi(ox)
    return Device(name, ox, kind, d, g, s, b, w or UNIT_W[(ox, kind)])


def gate_copies(req: Request) -> int:
    """Parallel copies of the clamps' NAND2 / NOR2 stage.  Each drives Z through one 0.3 um
    thick pMOS (NAND) or two in series (NOR); one copy driving the 4-unit output stage made X
    fall slower at drive 4 than at drive 1 (typ, 4 fF, reports/compare.md before this change:
    iso1 701 vs 369 ps, iso0 414 vs 233 ps): drives 2 and 4 get two."""
    return 1 if req.drive == 1 else 2


def iso_base(req: Request) -> int:
    """Units before the output stage: SLEEP inverter + NAND2 copies (isolate-to-0), NOR2
    copies (isolate-to-1)."""
    return (1 if req.function == "isolate-to-0" else 0) + 2 * gate_copies(req)


# Metal2 strap (band-local y, Metal1 track 8, as the up-shifter's N1 strap) joining what two
# copies of the NAND/NOR stage share but cannot reach on Metal1: the NOR's series node, the
# NAND's SB gates.  It lies above the pin bars, so their Via1 access points stay free and the
# router leaves them downward.
STRAP_Y = 3360


def m2_strap(cv, band, xs, net):
    """Via1 at each x on the strap level and one Metal2 bar across them (Metal1 reaches each
    via from below: the caller's strips or verticals)."""
    for x in xs:
        via1(cv, band, x, STRAP_Y, net, m2_vertical=False)
    band.box(cv, "Metal2", min(xs) - 100, STRAP_Y - 100, max(xs) + 100, STRAP_Y + 100, net)


def min_units(req: Request) -> dict:
    f = req.function
    if f in ("inv",):
        return {f"{req.supply}_units": req.drive}
    if f == "buf":
        return {f"{req.supply}_units": req.drive + max(1, req.drive // 2)}
    if f == "up-shift":
        from .shifters import SIZES
        z = SIZES[req.drive]
        return {"lv_units": z["lv"], "hv_units": z["n1"] + z["n2"] + z["xn"]}
    if f in ("isolate-to-0", "isolate-to-1"):
        return {"hv_units": iso_base(req) + req.drive}
    return {}


# ---------------------------------------------------------------- helpers for layouts
def fingers(ox, gate, out, k, first_left=None):
    """k inverter fingers of one gate: slots alternating source|out, out|source."""
    src = hi(ox)
    nl = "VSS" if first_left is None else first_left
    units = []
    for i in range(k):
        a_is_src = (i % 2 == 0) == (nl == "VSS")
        n = Slot(gate, "VSS" if a_is_src else out, out if a_is_src else "VSS", contact=(i == 0))
        p = Slot(gate, src if a_is_src else out, out if a_is_src else src, contact=(i == 0))
        units.append(Unit(**{f"{ox}_n": n, f"{ox}_p": p}))
    return units


def gate_group(cv, band, xs, idx, net, pin=False):
    """Poly bar joining shared gates of columns idx; contact on the first; pin bar there."""
    if len(idx) > 1:
        poly_bar(cv, band, xs[idx[0]], xs[idx[-1]], T.Y_GATE, net)
    if pin:
        x = xs[idx[0]]
        band.box(cv, "Metal1", x - 105, PIN_LO, x + 105, PIN_HI, net)


def grid_x(x):
    """Nearest Metal2 track to x."""
    return T.M2_OFFSET + round((x - T.M2_OFFSET) / T.M2_PITCH) * T.M2_PITCH


def on_grid_bar(cv, band, x, y0, y1, net):
    """Widen a vertical Metal1 net segment so a Via1 fits on the nearest Metal2 track."""
    g = grid_x(x)
    band.box(cv, "Metal1", min(x - 80, g - 105), y0, max(x + 80, g + 105), y1, net)


# ---------------------------------------------------------------- functions
def inv_netlist(req):
    ox, k = req.supply, req.lv_units or req.hv_units or req.drive
    devs = []
    for i in range(k):
        devs += [_dev(f"N{i}", ox, "n", "Y", "A", "VSS"), _dev(f"P{i}", ox, "p", "Y", "A", hi(ox))]
    return devs, {"A": "I", "Y": "O"}


def inv_layout(req, cv, bands):
    ox, k = req.supply, req.lv_units or req.hv_units or req.drive
    units = fingers(ox, "A", "Y", k)
    return units, lambda bd, xs: (gate_group(cv, bd.band, xs, list(range(k)), "A", pin=True),
                                  join_net(cv, bd, "Y"), _out_bar(cv, bd, "Y"))


def _out_bar(cv, bd, net):
    """Output pins: the vertical between the joiners, widened onto the Metal2 grid."""
    ns = [c for c in bd.contacts if c.net == net and c.kind == "n"]
    x = ns[0].x
    on_grid_bar(cv, bd.band, x, T.Y_NJOIN[bd.band.ox] - 80, T.Y_PJOIN + 80, net)


def _buf_stages(req):
    """Input-stage and output-stage fingers; units beyond the default go to the output."""
    k1 = max(1, req.drive // 2)
    return k1, _units(req) - k1


def buf_netlist(req):
    ox = req.supply
    k1, k = _buf_stages(req)
    devs = []
    for i in range(k1):
        devs += [_dev(f"N1_{i}", ox, "n", "AN", "A", "VSS"), _dev(f"P1_{i}", ox, "p", "AN", "A", hi(ox))]
    for i in range(k):
        devs += [_dev(f"N2_{i}", ox, "n", "X", "AN", "VSS"), _dev(f"P2_{i}", ox, "p", "X", "AN", hi(ox))]
    return devs, {"A": "I", "X": "O"}


def buf_layout(req, cv, bands):
    ox = req.supply
    k1, k = _buf_stages(req)
    u1 = fingers(ox, "A", "AN", k1, first_left="VSS" if k1 % 2 == 0 else "AN")
    u2 = fingers(ox, "AN", "X", k)
    units = u1 + u2

    def route(bd, xs):
        band = bd.band
        gate_group(cv, band, xs, list(range(k1)), "A", pin=True)
        gate_group(cv, band, xs, list(range(k1, k1 + k)), "AN")
        join_net(cv, bd, "AN")
        ps = [c.x for c in bd.contacts if c.net == "AN" and c.kind == "p"]
        m1(cv, band, max(ps), T.Y_PJOIN, xs[k1], T.Y_PJOIN, "AN")
        m1(cv, band, xs[k1], T.Y_PJOIN, xs[k1], T.Y_GATE, "AN")
        join_net(cv, bd, "X")
        _out_bar(cv, bd, "X")
    return units, route


def tie_netlist(req):
    ox = req.supply
    devs = [_dev("N0", ox, "n", "LO", "HI", "VSS"), _dev("P0", ox, "p", "HI", "LO", hi(ox))]
    pin = "HI" if req.function == "tiehi" else "LO"
    return devs, {pin: "O"}


NPAD = {"lv": 1620, "hv": 2000}    # split-gate poly contacts: >= Activ + 0.22 (Cnt.e 0.14)
PPAD = {"lv": 3000, "hv": 3000}
TIE_LO_Y = {"lv": 2310, "hv": 2520}   # M1.b 0.18 above the HI strap at NPAD


def tie_layout(req, cv, bands):
    """Cross-coupled pair: nMOS (gate HI) pulls LO down, pMOS (gate LO) pulls HI up."""
    ox = req.supply
    units = [Unit(**{f"{ox}_n": Slot("HI", "LO", "VSS", pad=NPAD[ox])}),
             Unit(**{f"{ox}_p": Slot("LO", hi(ox), "HI", pad=PPAD[ox])})]

    def route(bd, xs):
        band = bd.band
        lo = next(c for c in bd.contacts if c.net == "LO")
        hic = next(c for c in bd.contacts if c.net == "HI")
        ylo = TIE_LO_Y[ox]
        strip(cv, band, lo, ylo)
        m1(cv, band, lo.x, ylo, xs[1], ylo, "LO")
        m1(cv, band, xs[1], ylo, xs[1], PPAD[ox], "LO")
        strip(cv, band, hic, NPAD[ox])
        m1(cv, band, hic.x, NPAD[ox], xs[0], NPAD[ox], "HI")
        # the output pin: a bar long enough for two Via1 access points on Metal1 tracks
        if req.function == "tiehi":
            on_grid_bar(cv, band, hic.x, NPAD[ox] - 80, hic.y1, "HI")
        else:
            on_grid_bar(cv, band, lo.x, lo.y0, ylo + 80, "LO")
    return units, route


def decap_netlist(req):
    ox = req.supply
    devs = []
    for i in range((req.sites - 1) // 2):
        if i % 2 == 0:
            devs.append(_dev(f"N{i}", ox, "n", "VSS", hi(ox), "VSS"))
        else:
            devs.append(_dev(f"P{i}", ox, "p", hi(ox), "VSS", hi(ox)))
    return devs, {}


def decap_layout(req, cv, bands):
    """MOS capacitors in alternate columns: nMOS gate on the high rail, pMOS gate on VSS."""
    ox, h = req.supply, hi(ox := req.supply)
    n = (req.sites - 1) // 2          # columns that fit the requested width
    units = []
    for i in range(n):
        if i % 2 == 0:
            units.append(Unit(**{f"{ox}_n": Slot(h, "VSS", "VSS", pad=NPAD[ox])}))
        else:
            units.append(Unit(**{f"{ox}_p": Slot("VSS", h, h, pad=PPAD[ox])}))

    def route(bd, xs):
        band = bd.band
        vddh_y = (T.VDDH_Y0 + T.VDDH_Y1) // 2
        for i, x in enumerate(xs):
            if i % 2 == 0:
                top = T.ROW_H if ox == "lv" else vddh_y
                m1(cv, band, x, NPAD[ox], x, top, h)
                if ox == "hv":
                    via1(cv, band, x, vddh_y, "VDDH", m2_vertical=False)
            else:
                m1(cv, band, x, PPAD[ox], x, 0, "VSS")
    return units, route


def _units(req, side=None):
    side = side or f"{req.supply}_units"
    return getattr(req, side) or min_units(req)[side]


def iso_netlist(req):
    """isolate-to-0: X = A & !SLEEP (NAND + inverters); isolate-to-1: X = A | SLEEP (NOR +
    inverter).  SLEEP is active high on the always-on 3.3 V supply; with SLEEP high the
    gate of A is in series with an off device, so a floating A draws no crowbar current."""
    k = _units(req) - iso_base(req)
    h = "VDDH"
    if req.function == "isolate-to-0":       # each NAND copy has its own series node
        devs = [_dev("NS", "hv", "n", "SB", "SLEEP", "VSS"), _dev("PS", "hv", "p", "SB", "SLEEP", h)]
        for j in range(gate_copies(req)):
            mid = "mid" if j == 0 else f"mid{j}"
            devs += [_dev(f"NA1_{j}", "hv", "n", mid, "SB", "VSS"), _dev(f"NA2_{j}", "hv", "n", "Z", "A", mid),
                     _dev(f"PA1_{j}", "hv", "p", "Z", "SB", h), _dev(f"PA2_{j}", "hv", "p", "Z", "A", h)]
    else:                       # copies share the series node: a 2x wide NOR
        devs = []
        for j in range(gate_copies(req)):
            devs += [_dev(f"NO1_{j}", "hv", "n", "Z", "A", "VSS"), _dev(f"NO2_{j}", "hv", "n", "Z", "SLEEP", "VSS"),
                     _dev(f"PO1_{j}", "hv", "p", "Z", "A", "mid"), _dev(f"PO2_{j}", "hv", "p", "mid", "SLEEP", h)]
    for i in range(k):
        devs += [_dev(f"NX{i}", "hv", "n", "X", "Z", "VSS"), _dev(f"PX{i}", "hv", "p", "X", "Z", h)]
    return devs, {"A": "I", "SLEEP": "I", "X": "O"}


def iso_layout(req, cv, bands):
    k = _units(req) - iso_base(req)
    two = gate_copies(req) == 2
    mid_strap = two and req.function == "isolate-to-1"     # the NOR copies' shared series node
    S = Slot
    if req.function == "isolate-to-0" and two:
        # columns SLEEP SB A A SB; nMOS diffusion SB|VSS|mid|Z|mid1|VSS, pMOS SB|VDDH|Z|VDDH|Z|VDDH
        units = [Unit(hv_n=S("SLEEP", "SB", "VSS"), hv_p=S("SLEEP", "SB", "VDDH")),
                 Unit(hv_n=S("SB", "VSS", "mid"), hv_p=S("SB", "VDDH", "Z")),
                 Unit(hv_n=S("A", "mid", "Z"), hv_p=S("A", "Z", "VDDH")),
                 Unit(hv_n=S("A", "Z", "mid1", contact=False), hv_p=S("A", "VDDH", "Z")),
                 Unit(hv_n=S("SB", "mid1", "VSS"), hv_p=S("SB", "Z", "VDDH"))]
        out = fingers("hv", "Z", "X", k)
    elif req.function == "isolate-to-0":
        units = [Unit(hv_n=S("SLEEP", "SB", "VSS"), hv_p=S("SLEEP", "SB", "VDDH")),
                 Unit(hv_n=S("SB", "VSS", "mid"), hv_p=S("SB", "VDDH", "Z")),
                 Unit(hv_n=S("A", "mid", "Z"), hv_p=S("A", "Z", "VDDH"))]
        out = fingers("hv", "Z", "X", k)
        out[0].gap_before = True
    elif two:
        # columns A A SLEEP SLEEP; pMOS diffusion mid|Z|mid|VDDH|mid, the three mids on a strap
        units = [Unit(hv_n=S("A", "VSS", "Z"), hv_p=S("A", "mid", "Z")),
                 Unit(hv_n=S("A", "Z", "VSS", contact=False), hv_p=S("A", "Z", "mid")),
                 Unit(hv_n=S("SLEEP", "VSS", "Z", contact=False), hv_p=S("SLEEP", "mid", "VDDH")),
                 Unit(hv_n=S("SLEEP", "Z", "VSS"), hv_p=S("SLEEP", "VDDH", "mid"))]
        out = fingers("hv", "Z", "X", k)
        out[0].gap_before = True
    else:
        units = [Unit(hv_n=S("A", "VSS", "Z"), hv_p=S("A", "Z", "mid")),
                 Unit(hv_n=S("SLEEP", "Z", "VSS"), hv_p=S("SLEEP", "mid", "VDDH"))]
        out = fingers("hv", "Z", "X", k)
    units = units + out

    def route(bd, xs):
        band = bd.band
        n_out0 = iso_base(req)
        if req.function == "isolate-to-0":
            gate_group(cv, band, xs, [0], "SLEEP", pin=True)
            gate_group(cv, band, xs, [2, 3] if two else [2], "A", pin=True)
            join_net(cv, bd, "SB")
            sb = [c.x for c in bd.contacts if c.net == "SB" and c.kind == "p"]
            m1(cv, band, max(sb), T.Y_PJOIN, xs[1], T.Y_PJOIN, "SB")
            m1(cv, band, xs[1], T.Y_PJOIN, xs[1], T.Y_GATE, "SB")
            if two:             # the second copy's SB gate, over the Z joiner on Metal2
                for x in (xs[1], xs[4]):
                    m1(cv, band, x, T.Y_GATE, x, STRAP_Y, "SB")
                m2_strap(cv, band, (xs[1], xs[4]), "SB")
        elif two:
            gate_group(cv, band, xs, [0, 1], "A", pin=True)
            # SLEEP's pin on the last column: the Z joiner passes the third at the pin bar's level
            gate_group(cv, band, xs, [2, 3], "SLEEP")
            gate_group(cv, band, xs, [3], "SLEEP", pin=True)
        else:
            gate_group(cv, band, xs, [0], "A", pin=True)
            gate_group(cv, band, xs, [1], "SLEEP", pin=True)
        zx = next(c.x for c in bd.contacts if c.net == "Z" and c.kind == "n")
        join_net(cv, bd, "Z", vx=zx)
        mids = [c for c in bd.contacts if c.net.startswith("mid")]
        for c in mids:
            strip(cv, band, c, STRAP_Y if mid_strap else None)
        if mid_strap:
            m2_strap(cv, band, [c.x for c in mids], "mid")
        gate_group(cv, band, xs, list(range(n_out0, n_out0 + k)), "Z")
        if req.function == "isolate-to-0" and two:   # under the second SB gate contact
            ny = T.Y_NJOIN["hv"]
            m1(cv, band, zx, ny, xs[n_out0], ny, "Z")
            m1(cv, band, xs[n_out0], ny, xs[n_out0], T.Y_GATE, "Z")
        elif req.function == "isolate-to-0":
            m1(cv, band, zx, T.Y_GATE, xs[n_out0], T.Y_GATE, "Z")
        else:
            m1(cv, band, zx, T.Y_PJOIN, xs[n_out0], T.Y_PJOIN, "Z")
            m1(cv, band, xs[n_out0], T.Y_PJOIN, xs[n_out0], T.Y_GATE, "Z")
        join_net(cv, bd, "X")
        _out_bar(cv, bd, "X")
    return units, route


# Metal1/Metal2 levels of the flip-flop (band-local y): n/p split-gate contacts, the four
# clock tracks on Metal2 (two per clock, joined at the clock inverters), the two levels of the
# shared-gate contacts and the pin bars (Via1 access on two Metal1 tracks, 0.21 clear of the
# clock tracks).  Thick oxide moves everything up past the 1.30 um nMOS.
DFF_LEVELS = {
    "lv": dict(np=1550, ckd_n=1000, ckb_n=1550, a=2310, b=2700, pp=3080, ckd_p=3080, ckb_p=3600,
               pin=(1955, 2665)),
    "hv": dict(np=2000, ckd_n=1400, ckb_n=2000, a=2520, b=2940, pp=3420, ckd_p=3420, ckb_p=3840,
               pin=(2375, 3085)),
}


def dff_netlist(req):
    """Positive-edge master-slave flip-flop: clock inverters CLK->CKB->CKD; master pass gate
    (open while CLK=0) and clocked feedback inverter (CLK=1); slave the same, clocks swapped."""
    ox, h = req.supply, hi(req.supply)
    D = _dev
    devs = [D("I1N", ox, "n", "CKB", "CLK", "VSS"), D("I1P", ox, "p", "CKB", "CLK", h),
            D("I2N", ox, "n", "CKD", "CKB", "VSS"), D("I2P", ox, "p", "CKD", "CKB", h),
            D("T1N", ox, "n", "M1", "CKB", "D"), D("T1P", ox, "p", "M1", "CKD", "D"),
            D("F1N1", ox, "n", "M1", "MB", "y1"), D("F1N2", ox, "n", "y1", "CKD", "VSS"),
            D("F1P1", ox, "p", "M1", "MB", "x1"), D("F1P2", ox, "p", "x1", "CKB", h),
            D("I3N", ox, "n", "MB", "M1", "VSS"), D("I3P", ox, "p", "MB", "M1", h),
            D("T2N", ox, "n", "S1", "CKD", "MB"), D("T2P", ox, "p", "S1", "CKB", "MB"),
            D("F2N1", ox, "n", "S1", "Q", "y2"), D("F2N2", ox, "n", "y2", "CKB", "VSS"),
            D("F2P1", ox, "p", "S1", "Q", "x2"), D("F2P2", ox, "p", "x2", "CKD", h),
            D("I4N", ox, "n", "Q", "S1", "VSS"), D("I4P", ox, "p", "Q", "S1", h)]
    return devs, {"D": "I", "CLK": "I", "Q": "O"}


def dff_layout(req, cv, bands):
    ox, h = req.supply, hi(req.supply)
    L = DFF_LEVELS[ox]
    S = Slot

    def col(ng, nl, nr, pg, pl, pr, npad=None, ppad=None, gap=False):
        return Unit(**{f"{ox}_n": S(ng, nl, nr, pad=npad), f"{ox}_p": S(pg, pl, pr, pad=ppad)},
                    gap_before=gap)
    a, b, np_, pp = L["a"], L["b"], L["np"], L["pp"]
    units = [col("CLK", "CKB", "VSS", "CLK", "CKB", h, a, a),
             col("CKB", "VSS", "CKD", "CKB", h, "CKD", np_, np_),
             col("CKB", "D", "M1", "CKD", "D", "M1", np_, pp, gap=True),
             col("MB", "M1", "y1", "MB", "M1", "x1", b, b),
             col("CKD", "y1", "VSS", "CKB", "x1", h, np_, pp),
             col("M1", "VSS", "MB", "M1", h, "MB", a, a),
             col("CKD", "MB", "S1", "CKB", "MB", "S1", np_, pp),
             col("Q", "S1", "y2", "Q", "S1", "x2", b, b),
             col("CKB", "y2", "VSS", "CKD", "x2", h, np_, pp),
             col("S1", "VSS", "Q", "S1", h, "Q", a, a)]

    def route(bd, xs):
        band = bd.band
        cx = lambda net, kind="n": next(c.x for c in bd.contacts if c.net == net and c.kind == kind)
        for net in ("CKB", "CKD", "D", "M1", "MB", "S1", "Q"):
            join_net(cv, bd, net)
        for net in ("x1", "y1", "x2", "y2"):
            for c in bd.contacts:
                if c.net == net:
                    strip(cv, band, c)
        p0, p1 = L["pin"]
        band.box(cv, "Metal1", xs[0] - 105, p0, xs[0] + 105, p1, "CLK")
        on_grid_bar(cv, band, cx("D"), p0, p1, "D")
        on_grid_bar(cv, band, cx("Q"), p0, p1, "Q")
        # data path on Metal1: M1 -> I3 gate (level a), MB -> F1 gate (b), S1 -> I4 (a), Q -> F2 (b)
        for net, x_to, y in (("M1", xs[5], a), ("MB", xs[3], b), ("S1", xs[9], a), ("Q", xs[7], b)):
            m1(cv, band, cx(net), y, x_to, y, net)
        # clocks: two Metal2 tracks each, joined on the clock inverters' drain verticals
        tracks = {"CKB": (L["ckb_n"], L["ckb_p"]), "CKD": (L["ckd_n"], L["ckd_p"])}
        # (net, column, side) of every clocked gate and of I2's input
        taps = [("CKB", 1, "n"), ("CKB", 2, "n"), ("CKD", 2, "p"), ("CKD", 4, "n"), ("CKB", 4, "p"),
                ("CKD", 6, "n"), ("CKB", 6, "p"), ("CKB", 8, "n"), ("CKD", 8, "p")]
        ends = {"CKB": [cx("CKB")] * 2, "CKD": [cx("CKD")] * 2}
        for net in ("CKB", "CKD"):
            for y in tracks[net]:
                via1(cv, band, cx(net), y, net, m2_vertical=False)
        for net, i, side in taps:
            pad = np_ if side == "n" else pp
            y = tracks[net][0 if side == "n" else 1]
            if y != pad:
                m1(cv, band, xs[i], pad, xs[i], y, net)
            via1(cv, band, xs[i], y, net, m2_vertical=False, m1=False)
            # Metal1 landing: horizontal endcaps, stretched over the channel for M1.d
            lo, up = (225, 105) if side == "n" else (105, 225)
            band.box(cv, "Metal1", xs[i] - 145, y - lo, xs[i] + 145, y + up, net)
            k = 0 if side == "n" else 1
            ends[net][k] = max(ends[net][k], xs[i])
        for net in ("CKB", "CKD"):
            for k, y in enumerate(tracks[net]):
                band.box(cv, "Metal2", cx(net) - 145, y - 100, ends[net][k] + 145, y + 100, net)
    return units, route


FUNCS = {
    "dff": (dff_netlist, dff_layout),
    "isolate-to-0": (iso_netlist, iso_layout),
    "isolate-to-1": (iso_netlist, iso_layout),
    "inv": (inv_netlist, inv_layout),
    "buf": (buf_netlist, buf_layout),
    "tiehi": (tie_netlist, tie_layout),
    "tielo": (tie_netlist, tie_layout),
    "decap": (decap_netlist, decap_layout),
}


# ---------------------------------------------------------------- support cells without units
def tap(req: Request) -> Design:
    """Substrate tie to VSS and NWell tie to VDD (1.2 V) or VDDH (3.3 V); no devices."""
    ox = req.supply
    w = T.TAP_SITES[ox] * T.SITE_W
    cv = Canvas(req.name, w, T.ROW_H)
    band = Band(ox, False, 0)
    rails(cv, band, w)
    cv.shapes[("pSD", None)].clear()
    band.box(cv, "pSD", 0, T.TAP_PSD_Y0[ox], w, T.PSD_Y1)
    cx = w // 2
    # ptap: p+ Activ in the PWell, 0.30 above the VSS edge (TGO.a 0.27 in 3.3 V rows); its pSD
    # 0.16 inside the cell edges, so two abutting taps keep pSD.b 0.31 and a neighbour's nMOS
    # Activ (0.13 inside its edge) keeps pSD.d 0.18
    band.box(cv, "Activ", 190, 300, w - 190, 600)
    band.box(cv, "pSD", 160, 250, w - 160, 650)
    for x in ((cx,) if w < 1400 else (cx - 170, cx + 170)):     # Cnt.c 0.07 in Activ
        band.box(cv, "Cont", x - 80, 370, x + 80, 530)
    band.box(cv, "Metal1", 130, 0, w - 130, 580, "VSS")
    # ntap: n+ Activ low in the NWell band, where this cell has no pSD
    ny0 = T.NTAP_Y0[ox]
    ny1 = ny0 + T.NTAP_H
    band.box(cv, "Activ", cx - 220, ny0, cx + 220, ny1)   # Act.d 0.122 um2
    band.box(cv, "Cont", cx - 80, ny0 + 70, cx + 80, ny1 - 70)
    if ox == "lv":
        band.box(cv, "Metal1", cx - 80, ny0 + 20, cx + 80, T.ROW_H, "VDD")
    else:
        vy = (T.VDDH_Y0 + T.VDDH_Y1) // 2
        band.box(cv, "Metal1", cx - 80, ny0 + 20, cx + 80, vy, "VDDH")
        via1(cv, band, cx, vy, "VDDH", m2_vertical=False)
    circ = Circuit(req.name, supplies_of(req), {p: "B" for p in supplies_of(req)})
    return Design(req, circ, "WELLTAP", cv)


def fill(req: Request) -> Design:
    w = req.sites * T.SITE_W
    cv = Canvas(req.name, w, T.ROW_H)
    rails(cv, Band(req.supply, False, 0), w)
    circ = Circuit(req.name, supplies_of(req), {p: "B" for p in supplies_of(req)})
    return Design(req, circ, "SPACER", cv)


# ---------------------------------------------------------------- entry point
def generate(req: Request) -> Design:
    if req.function == "tap":
        d = tap(req)
    elif req.function == "fill":
        d = fill(req)
    elif req.function in FUNCS:
        d = _single_band(req)
    else:
        from .shifters import generate_mixed   # shifters and clamps
        d = generate_mixed(req)
    d.canvas.check_shorts()
    _label_pins(d)
    return d


def _single_band(req: Request) -> Design:
    netlist, layout = FUNCS[req.function]
    devs, pins = netlist(req)
    ox = req.supply
    probe = Canvas(req.name, 0, 0)
    units, route = layout(req, probe, None)
    w = cell_width(units)
    if req.function == "decap":
        w = req.sites * T.SITE_W
    cv = Canvas(req.name, w, T.ROW_H)
    units, route = layout(req, cv, None)
    band = Band(ox, False, 0)
    rails(cv, band, w)
    counter = [0]
    bd = draw_band(cv, band, units, w, counter)
    connect_supplies(cv, bd)
    route(bd, column_x(units))
    sup = supplies_of(req)
    allpins = list(pins) + sup
    circ = Circuit(req.name, allpins, {**pins, **{p: "B" for p in sup}}, devs,
                   comment=_unused_comment(units))
    d = Design(req, circ, "TIE" if req.function.startswith("tie") else "CORE", cv, units, bd.devices)
    d.pins = {p: {"I": "INPUT", "O": "OUTPUT"}[v] for p, v in pins.items()}
    check_devices(d)
    return d


def _unused_comment(units):
    un = Counter(s for u in units for s in u.unused())
    return ("unit slots left empty: " + ", ".join(f"{k} x{v}" for k, v in sorted(un.items()))
            + f" (of {len(units)} units)")


def _sig(dev: Device):
    return (dev.model, dev.g, tuple(sorted((dev.d, dev.s))), dev.b, dev.w, dev.l)


def check_devices(d: Design):
    want = Counter(_sig(x) for x in d.circuit.devices)
    got = Counter(_sig(x) for x in d.drawn)
    if want != got:
        raise ValueError(f"{d.circuit.name}: drawn devices differ from the circuit: "
                         f"missing {dict(want - got)}, extra {dict(got - want)}")


def _label_pins(d: Design):
    """Metal1 text labels for the kit's LVS, on a shape of each pin net."""
    cv = d.canvas
    for p in d.circuit.pins:
        layer = "Metal2" if p == "VDDH" else "Metal1"
        r = cv.region(layer, p)
        if r.is_empty():
            continue
        # a point well inside the largest piece of the net
        poly = max(r.each(), key=lambda q: q.area())
        box = max(poly.decompose_trapezoids(), key=lambda q: q.area()).bbox()
        cv.label(layer + ".text", p, box.center().x, box.center().y)
        if p not in d.use:
            d.use[p] = {"VDD": "POWER", "VDDH": "POWER", "VSS": "GROUND"}.get(p, "SIGNAL")
