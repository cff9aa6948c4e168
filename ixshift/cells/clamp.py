"""Isolation clamps on VDDH: isolate-to-0 (X = A & !SLEEP) and isolate-to-1 (X = A | SLEEP)."""
from __future__ import annotations

from .. import template as T
from .common import STRAP_Y, deal, dev, drain_to_gate, fingers, gate_group, m2_strap, output, single_band, units_of
from ..layout.unit import Slot, Unit, join_net, m1, strip

FUNCTIONS = ("isolate-to-0", "isolate-to-1")


MAX_COPIES = 2     # the gate-stage layouts drawn (iso_layout): one copy or two


def _default(req) -> dict:
    """The drive's default: gate-stage copies g and output fingers k.  Each copy drives Z through
    one thick pMOS (NAND) or two in series (NOR); with the first unit's 0.3 um pMOS, one copy
    driving the 4-unit output stage made X fall slower at drive 4 than at drive 1 (typ, 4 fF,
    reports/compare.md then: iso1 701 vs 369 ps, iso0 414 vs 233 ps): drives 2 and 4 get two.
    On the 1.0 um pMOS one copy costs less but still slows X (bench/sizing/unit2/clamps.md)."""
    return {"g": 1 if req.drive == 1 else 2, "k": req.drive}


def _head(req, g: int) -> int:
    """Units before the output stage: SLEEP inverter + NAND2 copies (isolate-to-0), NOR2
    copies (isolate-to-1)."""
    return (1 if req.function == "isolate-to-0" else 0) + 2 * g


def stages(req) -> tuple[int, int]:
    """(g, k) of a request: units beyond the default are dealt over the gate stage (a copy is two
    units, at most MAX_COPIES) and the output inverter in proportion to the default's
    (common.deal)."""
    n = units_of(req, min_units(req))
    s = deal(_default(req), lambda t: _head(req, t["g"]) + t["k"], n, ("g", "k"),
             ok=lambda t: t["g"] <= MAX_COPIES)
    return s["g"], s["k"]


def unusable(req) -> tuple[str, str] | None:
    """The counts the clamps cannot use (cells/__init__.unusable): an output stage more than
    twice the gate stage's copies (the ratio of the drive-4 cells).  The layouts draw one or two
    copies, so a clamp takes at most 2 x 2 output fingers; past that ratio Z's slower edge made X
    slower than the default at its largest load (isolate-to-1 at drive 2 with 5 fingers on 2
    copies: X fell 354 against 349 ps, schematic, typ, 70 fF)."""
    g, k = stages(req)
    if req.hv_units is not None and k > 2 * g:
        return "hv_units", (f"is more than the clamp can use: its output stage would be {k} fingers "
                            f"on {g} gate-stage cop{'y' if g == 1 else 'ies'} (at most twice, and at "
                            f"most {MAX_COPIES} copies are drawn)")
    return None


def strength(req) -> float:
    """Output fingers against the drive's default (cells.strength)."""
    return req.drive * stages(req)[1] / _default(req)["k"]


def min_units(req) -> dict:
    d = _default(req)
    return {"hv_units": _head(req, d["g"]) + d["k"]}


def iso_netlist(req):
    """isolate-to-0: X = A & !SLEEP (NAND + inverters); isolate-to-1: X = A | SLEEP (NOR +
    inverter).  SLEEP is active high on the always-on 3.3 V supply; with SLEEP high the
    gate of A is in series with an off device, so a floating A draws no crowbar current."""
    g, k = stages(req)
    h = "VDDH"
    if req.function == "isolate-to-0":       # each NAND copy has its own series node
        devs = [dev("NS", "hv", "n", "SB", "SLEEP", "VSS"), dev("PS", "hv", "p", "SB", "SLEEP", h)]
        for j in range(g):
            mid = "mid" if j == 0 else f"mid{j}"
            devs += [dev(f"NA1_{j}", "hv", "n", mid, "SB", "VSS"), dev(f"NA2_{j}", "hv", "n", "Z", "A", mid),
                     dev(f"PA1_{j}", "hv", "p", "Z", "SB", h), dev(f"PA2_{j}", "hv", "p", "Z", "A", h)]
    else:                       # copies share the series node: a 2x wide NOR
        devs = []
        for j in range(g):
            devs += [dev(f"NO1_{j}", "hv", "n", "Z", "A", "VSS"), dev(f"NO2_{j}", "hv", "n", "Z", "SLEEP", "VSS"),
                     dev(f"PO1_{j}", "hv", "p", "Z", "A", "mid"), dev(f"PO2_{j}", "hv", "p", "mid", "SLEEP", h)]
    for i in range(k):
        devs += [dev(f"NX{i}", "hv", "n", "X", "Z", "VSS"), dev(f"PX{i}", "hv", "p", "X", "Z", h)]
    return devs, {"A": "I", "SLEEP": "I", "X": "O"}


def iso_layout(req, cv, bands):
    g, k = stages(req)
    two = g == 2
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
        n_out0 = _head(req, g)
        if req.function == "isolate-to-0":
            gate_group(cv, band, xs, [0], "SLEEP", pin=True)
            gate_group(cv, band, xs, [2, 3] if two else [2], "A", pin=True)
            join_net(cv, bd, "SB")
            sb = [c.x for c in bd.contacts if c.net == "SB" and c.kind == "p"]
            drain_to_gate(cv, band, max(sb), xs[1], "SB")
            if two:             # the second copy's SB gate, over the Z joiner on Metal2
                for x in (xs[1], xs[4]):
                    m1(cv, band, x, T.Y_GATE["hv"], x, STRAP_Y, "SB")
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
            m1(cv, band, xs[n_out0], ny, xs[n_out0], T.Y_GATE["hv"], "Z")
        elif req.function == "isolate-to-0":
            m1(cv, band, zx, T.Y_GATE["hv"], xs[n_out0], T.Y_GATE["hv"], "Z")
        else:
            drain_to_gate(cv, band, zx, xs[n_out0], "Z")
        output(cv, bd, "X")
    return units, route


def generate(req):
    return single_band(req, iso_netlist, iso_layout)
