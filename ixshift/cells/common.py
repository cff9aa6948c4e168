"""What every cell family shares: the Design record, the device helper, the layout helpers that
put pins on the Metal2 grid, the single-band builder and the checks run on every generated cell.

A family module (inv, buf, ...) writes its netlist and its layout from the request; this module
turns them into a Design.  Nothing here imports the request module: the request asks the
families (ixshift.cells.min_units), never the other way round.
"""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass, field

from .. import template as T
from ..circuit import Circuit, Device
from ..layout.canvas import Canvas
from ..layout.unit import (UNIT_W, Band, Slot, Unit, cell_width, column_x, connect_supplies,
                           draw_band, join_net, m1, poly_bar, rails, via1)

NPAD = {"lv": 1620, "hv": 2420}    # split-gate poly contacts: >= Activ + 0.22 (Cnt.e 0.14)
PPAD = {"lv": 3000, "hv": 3360}


@dataclass
class Design:
    req: object                  # the ixshift.request.Request it was built from
    circuit: Circuit
    kind: str                    # CORE | WELLTAP | SPACER | TIE (LEF class and flow role)
    canvas: Canvas
    units: list[Unit] = field(default_factory=list)
    drawn: list[Device] = field(default_factory=list)
    pins: dict[str, str] = field(default_factory=dict)   # pin -> INPUT/OUTPUT/INOUT
    use: dict[str, str] = field(default_factory=dict)    # pin -> POWER/GROUND/SIGNAL
    # pin -> supply (VDD / VDDH) where the oxide of the devices does not tell it: a thick-oxide
    # cell whose output swings to VDD (the down-shifter)
    pin_supply: dict[str, str] = field(default_factory=dict)


def hi(ox):
    return "VDD" if ox == "lv" else "VDDH"


def supplies_of(req) -> list[str]:
    return {"lv": ["VDD", "VSS"], "hv": ["VDD", "VDDH", "VSS"], "mixed": ["VDD", "VDDH", "VSS"]}[req.supply]


def dev(name, ox, kind, d, g, s, w=None):
    b = "VSS" if kind == "n" else hi(ox)
    return Device(name, ox, kind, d, g, s, b, w or UNIT_W[(ox, kind)])


def units_of(req, need: dict, side=None) -> int:
    """Units on one side: the requested count, else the family's minimum (the library default)."""
    side = side or f"{req.supply}_units"
    return getattr(req, side) or need[side]


def deal(base: dict, cost, budget: int, order: tuple, step: dict | None = None, ok=None,
         tie=None) -> dict:
    """Units beyond a family's default spread over its stages so that every stage keeps about its
    default share (drive grows by adding units to every stage, the variable-size cell of the
    bipolar/BiCMOS LSI thesis, ch. 2).  Each step grows by `step` (default 1; a callable gives
    the step from the stage's size) the stage furthest below its share (size / default; ties in
    `order`) whose growth keeps cost(sizes) <= budget (and ok(sizes)); tie(sizes) grows along the
    stages another one's growth needs.  A growth that costs no unit (a slot of a shorter
    diffusion row) is taken only by the stage furthest below its share.  Sending every extra unit
    to the output stage alone left the stage driving it at its default size, and such cells were
    slower than the default at every load (shared case c-units-drive)."""
    s = dict(base)
    step = step or {}
    if cost(s) >= budget:
        return s
    while True:
        ranked = sorted(order, key=lambda k: (s[k] / base[k], order.index(k)))
        for i, k in enumerate(ranked):
            inc = step.get(k, 1)
            t = dict(s, **{k: s[k] + (inc(s[k]) if callable(inc) else inc)})
            t = tie(t) if tie else t
            c = cost(t)
            if c <= budget and (ok is None or ok(t)) and (c > cost(s) or i == 0):
                s = t
                break
        else:
            return s


# Metal2 strap (band-local y, Metal1 track 9, as the up-shifter's N1 strap) joining what two
# copies of the NAND/NOR stage share but cannot reach on Metal1: the NOR's series node, the
# NAND's SB gates.  It lies above the pin bars, so their Via1 access points stay free and the
# router leaves them downward.
STRAP_Y = 3780


def m2_strap(cv, band, xs, net):
    """Via1 at each x on the strap level and one Metal2 bar across them (Metal1 reaches each
    via from below: the caller's strips or verticals)."""
    for x in xs:
        via1(cv, band, x, STRAP_Y, net, m2_vertical=False)
    band.box(cv, "Metal2", min(xs) - 100, STRAP_Y - 100, max(xs) + 100, STRAP_Y + 100, net)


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
        poly_bar(cv, band, xs[idx[0]], xs[idx[-1]], T.Y_GATE[band.ox], net)
    if pin:
        x = xs[idx[0]]
        y = T.Y_GATE[band.ox]      # the bar holds Via1 access points on the two tracks around y
        band.box(cv, "Metal1", x - 105, y - T.PIN_HW, x + 105, y + T.PIN_HW, net)


def grid_x(x):
    """Nearest Metal2 track to x."""
    return T.M2_OFFSET + round((x - T.M2_OFFSET) / T.M2_PITCH) * T.M2_PITCH


def on_grid_bar(cv, band, x, y0, y1, net):
    """Widen a vertical Metal1 net segment so a Via1 fits on the nearest Metal2 track."""
    g = grid_x(x)
    band.box(cv, "Metal1", min(x - 80, g - 105), y0, max(x + 80, g + 105), y1, net)


def drain_to_gate(cv, band, x_from, x_gate, net):
    """An inverter's pMOS drains (joined at Y_PJOIN) to the next stage's gate contact at x_gate."""
    yp, yg = T.Y_PJOIN[band.ox], T.Y_GATE[band.ox]
    m1(cv, band, x_from, yp, x_gate, yp, net)
    m1(cv, band, x_gate, yp, x_gate, yg, net)


def output(cv, bd, net):
    """The output stage's drains joined, and its pin bar on the Metal2 grid."""
    join_net(cv, bd, net)
    out_bar(cv, bd, net)


def out_bar(cv, bd, net):
    """Output pins: the vertical between the joiners, widened onto the Metal2 grid."""
    ns = [c for c in bd.contacts if c.net == net and c.kind == "n"]
    x = ns[0].x
    on_grid_bar(cv, bd.band, x, T.Y_NJOIN[bd.band.ox] - 80, T.Y_PJOIN[bd.band.ox] + 80, net)


# ---------------------------------------------------------------- one band of units
def single_band(req, netlist, layout, kind="CORE", width=None) -> Design:
    """A single-height cell: the family's netlist (the CDL) and its units and routing."""
    devs, pins = netlist(req)
    ox = req.supply
    probe = Canvas(req.name, 0, 0)
    units, route = layout(req, probe, None)
    w = width or cell_width(units)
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
                   comment=unused_comment(units))
    d = Design(req, circ, kind, cv, units, bd.devices)
    d.pins = {p: {"I": "INPUT", "O": "OUTPUT"}[v] for p, v in pins.items()}
    check_devices(d)
    return d


def unused_comment(units):
    un = Counter(s for u in units for s in u.unused())
    return ("unit slots left empty: " + ", ".join(f"{k} x{v}" for k, v in sorted(un.items()))
            + f" (of {len(units)} units)")


def sig(dev: Device):
    return (dev.model, dev.g, tuple(sorted((dev.d, dev.s))), dev.b, dev.w, dev.l)


def check_devices(d: Design):
    want = Counter(sig(x) for x in d.circuit.devices)
    got = Counter(sig(x) for x in d.drawn)
    if want != got:
        raise ValueError(f"{d.circuit.name}: drawn devices differ from the circuit: "
                         f"missing {dict(want - got)}, extra {dict(got - want)}")


def label_pins(d: Design):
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
