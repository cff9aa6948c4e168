"""Buffers: an input inverter stage driving an output stage; extra units go to the output."""
from __future__ import annotations

from .common import deal, dev, drain_to_gate, fingers, gate_group, hi, output, single_band, units_of
from ..layout.unit import join_net

FUNCTIONS = ("buf",)


def min_units(req) -> dict:
    return {f"{req.supply}_units": req.drive + max(1, req.drive // 2)}


def _buf_stages(req):
    """Input-stage and output-stage fingers: units beyond the default are dealt over both stages
    in proportion to the default's (common.deal).  The input stage grows from 1 to 2, then by
    two: an odd count past one puts AN's joiner against A's pin bar in the 3.3 V band."""
    base = {"k": req.drive, "k1": max(1, req.drive // 2)}
    n = units_of(req, min_units(req))
    s = deal(base, lambda t: t["k1"] + t["k"], n, ("k", "k1"), {"k1": lambda k1: 1 if k1 == 1 else 2})
    return s["k1"], s["k"]


def strength(req) -> float:
    """Output fingers against the drive's default (cells.strength)."""
    return float(_buf_stages(req)[1])


def buf_netlist(req):
    ox = req.supply
    k1, k = _buf_stages(req)
    devs = []
    for i in range(k1):
        devs += [dev(f"N1_{i}", ox, "n", "AN", "A", "VSS"), dev(f"P1_{i}", ox, "p", "AN", "A", hi(ox))]
    for i in range(k):
        devs += [dev(f"N2_{i}", ox, "n", "X", "AN", "VSS"), dev(f"P2_{i}", ox, "p", "X", "AN", hi(ox))]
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
        drain_to_gate(cv, band, max(ps), xs[k1], "AN")
        output(cv, bd, "X")
    return units, route


def generate(req):
    return single_band(req, buf_netlist, buf_layout)
