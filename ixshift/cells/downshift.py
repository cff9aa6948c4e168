"""The 3.3 V -> 1.2 V down-shifter: a single-height cell of the 3.3 V row, all thick oxide.

Circuit (issue 11; sizes from a schematic sweep at the slow corner, 4 fF per unit of drive):
  AB  = !A   thick inverter on VDDH (`f1` fingers): the only gates A reaches
  ABB = !AB  thick inverter on VDDH (`f2` fingers)
  X pulled up to VDD by `pu` thick nMOS gated by ABB (gate 3.0-3.6 V, so they pass the whole
            1.2 V without a threshold drop) and pulled down by `pd` thick nMOS gated by AB;
  one thick nMOS gated by VDD between ABB and X (the power-down pull): with VDDH on it is off
            whenever X is high (X = VDD = its gate) and carries nothing when X is low
            (ABB = X = 0); with VDDH at 0 both inverters' outputs sit at 0 V, the push-pull
            stage is off, and it pulls X to 0 through ABB.
So X = A with VDD and VDDH on, and X = 0 (a defined low) with VDDH at 0, whatever A does.
With VDD at 0 and A at 3.3 V nothing conducts from VDDH but the power-down pull's
sub-threshold current (its gate at 0 V): reports/proof.md states the measured figure.

Every device is sg13_hv: no sg13_lv gate can see A (the oxide check, ixshift/verify/oxide.py,
is run on it like every cell).  The cell stands in a 3.3 V row and takes VDD from that row's
VDD rail (the rail every 3.3 V cell carries), so it needs no second well.
"""
from __future__ import annotations

from .. import template as T
from .common import STRAP_Y, deal, dev, drain_to_gate, gate_group, on_grid_bar, single_band, units_of
from ..layout.unit import BandDraw, Slot, Unit, join_net, m1, strip, via1

FUNCTIONS = ("down-shift",)

# per drive: input inverter fingers, second inverter fingers, X pull-downs, X pull-ups
SIZES = {1: dict(f1=1, f2=1, pd=1, pu=1),
         2: dict(f1=2, f2=2, pd=2, pu=2),
         4: dict(f1=3, f2=4, pd=4, pu=4)}
X_STRAP_Y = 1260      # Metal2 strap joining X's contacts (Metal1 track 3, over the nMOS
                      # contacts, far below the pin access tracks 2.52 / 2.94)


def min_units(req) -> dict:
    z = SIZES[req.drive]
    return {"hv_units": z["f1"] + z["f2"] + z["pd"] + z["pu"] + 1}


def sizes(req) -> dict:
    """Units beyond the drive's default are dealt over the four stages in proportion to the
    default's (common.deal); the power-down pull stays one device.  An even f1 before an odd f2
    is skipped: _chain's diffusion for it puts A's pin bar against AB's joiner."""
    s = dict(SIZES[req.drive])
    n = units_of(req, min_units(req)) - 1
    return deal(s, lambda t: sum(t.values()), n, ("pu", "pd", "f2", "f1"),
                ok=lambda t: t["f1"] % 2 or not t["f2"] % 2)


def strength(req) -> float:
    """X's pull-ups and pull-downs against the drive's default (cells.strength)."""
    s, z = sizes(req), SIZES[req.drive]
    return req.drive * (s["pu"] + s["pd"]) / (z["pu"] + z["pd"])


def downshift_netlist(req):
    s = sizes(req)
    h = "VDDH"
    devs = []
    for i in range(s["f1"]):
        devs += [dev(f"NA{i}", "hv", "n", "AB", "A", "VSS"), dev(f"PA{i}", "hv", "p", "AB", "A", h)]
    for i in range(s["f2"]):
        devs += [dev(f"NB{i}", "hv", "n", "ABB", "AB", "VSS"), dev(f"PB{i}", "hv", "p", "ABB", "AB", h)]
    devs += [dev(f"ND{i}", "hv", "n", "X", "AB", "VSS") for i in range(s["pd"])]
    devs += [dev(f"NU{i}", "hv", "n", "X", "ABB", "VDD") for i in range(s["pu"])]
    devs += [dev("NPD", "hv", "n", "X", "VDD", "ABB")]
    return devs, {"A": "I", "X": "O"}


def _chain(groups):
    """Units for groups of fingers (gate, net a, net b, count, with pMOS?, own gate contact?): each group's
    diffusion alternates a|b, starting on a or b, whichever orientation of all the groups
    needs the fewest diffusion breaks (one site each).  The gate contact is on a group's
    first column, for A on its last (A's pin bar there stays clear of AB's joiners)."""
    import itertools

    def build(starts):
        units, right, gaps = [], None, 0
        for (gate, a, b, k, with_p, cont), first in zip(groups, starts):
            left = a if first == 0 else b
            gap = bool(units) and right != left
            gaps += gap
            for i in range(k):
                r = b if left == a else a
                pad = None if with_p else T.Y_GATE["hv"]
                u = Unit(hv_n=Slot(gate, left, r, pad=pad, contact=(i == (k - 1 if gate == "A" else 0)) and cont))
                if with_p:
                    pl = "VDDH" if left == "VSS" else left
                    pr = "VDDH" if r == "VSS" else r
                    u.hv_p = Slot(gate, pl, pr, contact=False)
                u.gap_before = gap and i == 0
                units.append(u)
                left = r
            right = left
        return gaps, units
    return min((build(st) for st in itertools.product((0, 1), repeat=len(groups))),
               key=lambda g: g[0])[1]


def downshift_layout(req, cv, bands):
    s = sizes(req)
    units = _chain([("A", "AB", "VSS", s["f1"], True, True),
                    ("AB", "VSS", "ABB", s["f2"], True, True),
                    ("AB", "X", "VSS", s["pd"], False, False),     # on the second inverter's bar
                    ("ABB", "X", "VDD", s["pu"], False, True),
                    ("VDD", "X", "ABB", 1, False, True)])
    i2 = s["f1"]
    ipd = i2 + s["f2"]
    ipu = ipd + s["pd"]
    ipass = ipu + s["pu"]

    def route(bd, xs):
        band = bd.band
        gate_group(cv, band, xs, list(range(i2)), "A")
        gate_group(cv, band, xs, [i2 - 1], "A", pin=True)
        gate_group(cv, band, xs, list(range(i2, ipu)), "AB")
        gate_group(cv, band, xs, list(range(ipu, ipass)), "ABB")
        # AB: drains joined, then to the second inverter's gate contact
        join_net(cv, bd, "AB")
        ps = [c.x for c in bd.contacts if c.net == "AB" and c.kind == "p"]
        drain_to_gate(cv, band, max(ps), xs[i2], "AB")
        # ABB: drains joined; a Metal2 strap to the pull-up gates and the power-down pull
        abb = [c for c in bd.contacts if c.net == "ABB"]
        far = min((c for c in abb if c.kind == "n"), key=lambda c: abs(c.x - xs[ipass]))
        join_net(cv, BandDraw(band, [c for c in bd.contacts if c is not far]), "ABB")
        src = max(c.x for c in abb if c.kind == "p")
        strip(cv, band, far, STRAP_Y)
        m1(cv, band, xs[ipu], T.Y_GATE["hv"], xs[ipu], STRAP_Y, "ABB")
        xs_strap = [src, xs[ipu], far.x]
        for x in xs_strap:
            via1(cv, band, x, STRAP_Y, "ABB", m2_vertical=False)
        band.box(cv, "Metal2", min(xs_strap) - 100, STRAP_Y - 100, max(xs_strap) + 100, STRAP_Y + 100, "ABB")
        # the power-down pull's gate contact (drawn with its column): Metal1 up to the VDD rail
        gp = xs[ipass]
        m1(cv, band, gp, T.Y_GATE["hv"], gp, T.ROW_H, "VDD")
        # supplies of the push-pull stage: VDD drains up to the rail (connect_supplies only
        # takes VDD from pMOS of a 1.2 V band)
        for c in bd.contacts:
            if c.net == "VDD" and c.kind == "n":
                strip(cv, band, c, T.ROW_H)
        # X: contacts joined on a Metal2 strap low in the band; the pin bar on the contact
        # between the pull-downs and the pull-ups
        xc = [c for c in bd.contacts if c.net == "X"]
        for c in xc:
            strip(cv, band, c)
            via1(cv, band, c.x, X_STRAP_Y, "X", m2_vertical=False)
        band.box(cv, "Metal2", min(c.x for c in xc) - 100, X_STRAP_Y - 100,
                 max(c.x for c in xc) + 100, X_STRAP_Y + 100, "X")
        pin = min((c for c in xc if c.x < xs[ipu]), key=lambda c: abs(c.x - xs[ipu]))
        strip(cv, band, pin, T.Y_NJOIN["hv"])
        on_grid_bar(cv, band, pin.x, T.Y_NJOIN["hv"] - 80, T.Y_PJOIN["hv"] + 80, "X")
    return units, route


def generate(req):
    d = single_band(req, downshift_netlist, downshift_layout)
    d.pin_supply = {"A": "VDDH", "X": "VDD"}      # thick oxide throughout, X swings to VDD
    d.circuit.comment += "\n3.3 V input A, 1.2 V output X = A; X = 0 with VDDH at 0"
    return d
