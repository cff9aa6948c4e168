"""Test arrays for the kit's checks: each cell between tap cells, and abutment arrays in which
every cell stands beside every cell that may be its neighbour, in every orientation.

Row rules (docs/template.md): 1.2 V and 3.3 V cells never share a row; a 1.2 V region and a
3.3 V region meet on a VSS edge; a level shifter straddles that edge (1.2 V half in the
flipped row below, 3.3 V half in the unflipped row above, or the whole cell mirrored in x at
the upper end of a 3.3 V region).
"""
from __future__ import annotations

import re

import klayout.db as db

from .. import template as T
from ..build import Lib
from ..cells import Design

TAP_EVERY = 28000   # a tap cell at least every 28 um of row: LU.a / LU.b 20 um to the nearest tie


def tap_name(supply):
    return f"ixs_{supply}_tap"


# the requests of the cells a harness stands a cell between: taps, fill to pad tap columns, and
# the probe inverters of a cell without devices (every user of harness/harness_cdl builds these)
SUPPORT = ([{"function": "tap", "supply": s} for s in ("lv", "hv")]
           + [{"function": "fill", "supply": s, "sites": n} for s in ("lv", "hv") for n in (1, 2, 4, 8)]
           + [{"function": "inv", "supply": s, "drive": 1} for s in ("lv", "hv")])


def harness(lib: Lib, cell: str, top_name: str | None = None) -> db.Cell:
    """The cell between two tap cells (both rows for a double-height cell), with the pin
    labels of the cell's own layout copied to the top so the kit's LVS names the nets."""
    top = lib.layout.create_cell(top_name or f"H_{cell}")
    d = lib.d[cell]
    if not d.circuit.devices and d.kind == "SPACER":
        return _spacer_harness(lib, top, d)
    if lib.height(cell) == T.ROW_H:
        tap = tap_name(d.req.supply)
        x = lib.place(top, tap, 0, 0)
        x0 = x
        x = lib.place(top, cell, x, 0)
        lib.place(top, tap, x, 0)
    else:
        # double height: 1.2 V row flipped below, 3.3 V row above; taps padded to one width
        w = max(lib.width("ixs_lv_tap"), lib.width("ixs_hv_tap"))
        _tap_column(lib, top, 0, w)
        x0 = w
        lib.place(top, cell, x0, 0)
        _tap_column(lib, top, x0 + lib.width(cell), w)
    for lay, text, lx, ly in lib.labels(cell):
        top.shapes(lib.layout.layer(*T.LAYERS[lay])).insert(db.Text(text, db.Trans(lx + x0, ly)))
    return top


def spacer_probe(supply):
    return f"ixs_{supply}_inv_1"


def _spacer_harness(lib: Lib, top, d: Design):
    """A cell without devices (fill) carries only the rails: it stands between two inverters
    whose supplies are labelled on the left one only, so a broken rail splits a net.  The
    probes stand without their own labels: the harness names their pins A1/Y1, A2/Y2."""
    s = d.req.supply
    inv = spacer_probe(s)
    probe = lib.bare(inv)
    x = lib.place(top, tap_name(s), 0, 0)
    xs = []
    for name in (probe, d.circuit.name, probe):
        xs.append(x)
        x = lib.place(top, name, x, 0)
    lib.place(top, tap_name(s), x, 0)
    for i, x0 in ((1, xs[0]), (2, xs[2])):
        for lay, text, lx, ly in lib.labels(inv):
            if text in ("A", "Y"):
                text = f"{text}{i}"
            elif i == 2:
                continue
            top.shapes(lib.layout.layer(*T.LAYERS[lay])).insert(db.Text(text, db.Trans(lx + x0, ly)))
    return top


def _tap_column(lib: Lib, top, x, w):
    """A 1.2 V tap (flipped row) under a 3.3 V tap, padded with fill to width w."""
    xl = lib.place(top, "ixs_lv_tap", x, 0, "MX")
    _pad(lib, top, "lv", xl, x + w, 0, "MX")
    xh = lib.place(top, "ixs_hv_tap", x, T.ROW_H, "R0")
    _pad(lib, top, "hv", xh, x + w, T.ROW_H, "R0")


def _pad(lib, top, supply, x0, x1, y, orient):
    x = x0
    for s in (8, 4, 2, 1):
        name = f"ixs_{supply}_fill_{s}"
        while x + s * T.SITE_W <= x1:
            x = lib.place(top, name, x, y, orient)
    assert x == x1, (x0, x1)


def subckt_pins(cdl: str, name: str) -> list[str]:
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s+(.*)$", cdl, re.M | re.I)
    if not m:
        raise ValueError(f"no .SUBCKT {name} in its CDL")
    return m.group(1).split()


def port_order(cdl: str, d: Design) -> str:
    """'Match' when the .SUBCKT line of the cell's CDL lists its ports in the order every other
    view gives them (the request's pin order: the Verilog module's, the one a netlist that
    instantiates the cell by position uses); what differs otherwise.  The deck's comparison
    cannot see an order: it compares the flattened harness by topology and pin names, so two
    ports of a cell without devices between them (taps, fills), or two ports the circuit treats
    alike, read the same in either order."""
    try:
        got = subckt_pins(cdl, d.circuit.name)
    except ValueError as e:
        return f"PortOrder({e})"
    want = list(d.circuit.pins)
    return "Match" if got == want else f"PortOrder({' '.join(got)} != {' '.join(want)})"


def harness_cdl(d: Design, tap_designs: dict[str, Design], fills: dict[str, Design] | None = None,
                top: str | None = None, lib: Lib | None = None) -> str:
    """Schematic of the harness: the cell's request CDL and the tap CDLs, instanced at a top
    whose ports are the cell's pins.  With a Lib read from the build, the CDL files written
    there are used (the files a user takes).  Instances list their nets in the views' port
    order (the request's), so a CDL whose .SUBCKT line orders them otherwise is wired as a
    netlist that instantiates it by position would wire it."""
    text = (lambda x: lib.cdl(x.circuit.name)) if lib is not None else (lambda x: x.circuit.cdl())
    if not d.circuit.devices and d.kind == "SPACER":
        inv = fills[spacer_probe(d.req.supply)]
        t = tap_designs[d.req.supply]
        sup = " ".join(t.circuit.pins)
        return (text(inv) + text(t) + text(d) +
                f".SUBCKT {top or 'H_' + d.circuit.name} A1 Y1 A2 Y2 {sup}\n"
                f"XI1 A1 Y1 {' '.join(inv.circuit.pins[2:])} {inv.circuit.name}\n"
                f"XF {' '.join(d.circuit.pins)} {d.circuit.name}\n"
                f"XI2 A2 Y2 {' '.join(inv.circuit.pins[2:])} {inv.circuit.name}\n"
                f"XTa {sup} {t.circuit.name}\nXTb {sup} {t.circuit.name}\n.ENDS\n")
    # the cell is instanced in its views' port order, never the order its own CDL file gives:
    # a file with two ports swapped then connects the harness pin A to what the file calls
    # SLEEP, and the pin-name check of the comparison sees it (ixshift.verify.kit._pin_names)
    pins = list(d.circuit.pins)
    taps = [tap_designs[d.req.supply]] if d.canvas.height == T.ROW_H else list(tap_designs.values())
    parts = [text(d)] + [text(t) for t in taps if t.circuit.name != d.circuit.name]   # a tap between its own kind
    inst = [f"XC {' '.join(pins)} {d.circuit.name}"]
    for i, t in enumerate(taps):
        inst += [f"XT{i}a {' '.join(t.circuit.pins)} {t.circuit.name}",
                 f"XT{i}b {' '.join(t.circuit.pins)} {t.circuit.name}"]
    parts.append(f".SUBCKT {top or 'H_' + d.circuit.name} {' '.join(pins)}\n" + "\n".join(inst) + "\n.ENDS\n")
    return "\n".join(parts)


class RowBuilder:
    """Fills a row left to right, dropping a tap cell whenever TAP_EVERY is reached."""

    def __init__(self, lib: Lib, top, supply, y, orient):
        self.lib, self.top, self.supply, self.y, self.orient = lib, top, supply, y, orient
        self.x = 0
        self.since = 0
        self.add(tap_name(supply))

    def add(self, name, orient=None):
        o = orient or self.orient
        w = self.lib.width(name)
        if name != tap_name(self.supply) and self.since + w > TAP_EVERY:
            self.add(tap_name(self.supply))
        self.x = self.lib.place(self.top, name, self.x, self.y, o)
        self.since = 0 if name == tap_name(self.supply) else self.since + w

    def close(self):
        self.add(tap_name(self.supply))


def abutment_array(lib: Lib, top_name: str = "ABUT", partners: set[str] | None = None) -> db.Cell:
    """1.2 V rows, then (on a VSS edge) 3.3 V rows; the shifters straddle both edges.

    In each single-height row, cell a is followed by every cell b with the four orientation
    pairs (R0|R0, R0|MY, MY|R0, MY|MY).  Rows alternate R0 / MX, so cells also meet the cells
    of the rows above and below across VDD and VSS edges.  With `partners`, b is only a itself
    or one of the partners (the unit-count sweep: its variants share their edges with the
    library's cells, which the library's full array checks; all-against-all of 27 variants took
    the kit deck 800 s)."""
    top = lib.layout.create_cell(top_name)
    y = 0
    for supply in ("lv", "hv"):
        names = lib.names(supply)
        for i, a in enumerate(names):
            orient = "R0" if i % 2 == 0 else "MX"
            row = RowBuilder(lib, top, supply, y, orient)
            for b in (names if partners is None else [n for n in names if n == a or n in partners]):
                for oa, ob in (("R0", "R0"), ("R0", "MY"), ("MY", "R0"), ("MY", "MY")):
                    row.add(a, _o(orient, oa))
                    row.add(b, _o(orient, ob))
            row.close()
            y += T.ROW_H
        if len(names) % 2:
            # keep the region an even number of rows, so the region boundary is a VSS edge
            row = RowBuilder(lib, top, supply, y, "MX")
            row.close()
            y += T.ROW_H
    shifters = [n for n in lib.d if lib.height(n) == 2 * T.ROW_H]
    if shifters:
        # two empty rows keep the shifter block's flipped 1.2 V row off the 3.3 V region's VSS edge
        _shifter_rows(lib, top, shifters, y + 2 * T.ROW_H, partners)
    return top


def _o(row, cell):
    """Orientation of a cell mirrored in y (cell) inside a row flipped or not (row)."""
    if row == "R0":
        return cell
    return "MX" if cell == "R0" else "R180"


def _shifter_rows(lib: Lib, top, shifters, y0, partners: set[str] | None = None):
    """Two row pairs: 1.2 V below 3.3 V (shifters R0/MY) and 3.3 V below 1.2 V (MX/R180);
    each shifter beside every single-height cell of both supplies (or every partner), both
    sides, both mirrors."""
    lv, hv = lib.names("lv"), lib.names("hv")
    if partners is not None:
        lv, hv = [n for n in lv if n in partners], [n for n in hv if n in partners]
    n = max(len(lv), len(hv))
    for pair, (olv, ohv, os_) in enumerate((("MX", "R0", ("R0", "MY")), ("R0", "MX", ("MX", "R180")))):
        ylv = y0 + pair * 2 * T.ROW_H + (0 if pair == 0 else T.ROW_H)
        yhv = y0 + pair * 2 * T.ROW_H + (T.ROW_H if pair == 0 else 0)
        x = 0
        since = 0
        x = _column_taps(lib, top, x, ylv, yhv, olv, ohv)
        for s in shifters:
            for so in os_:
                for i in range(n):
                    for mirror in (False, True):
                        a, b = lv[i % len(lv)], hv[i % len(hv)]
                        w = max(lib.width(a), lib.width(b))
                        if since + lib.width(s) + w > TAP_EVERY:
                            x = _column_taps(lib, top, x, ylv, yhv, olv, ohv)
                            since = 0
                        x = lib.place(top, s, x, y0 + pair * 2 * T.ROW_H, so)
                        if lib.width(s) + w > TAP_EVERY:
                            # a wide shifter beside a wide neighbour (ixs_lseg_4 and ixs_lsdn_4,
                            # 23 + 17 um) would leave devices over 20 um from a tie (LU.a): a tap
                            # column between them, as any row tapped every TAP_EVERY would have
                            x = _column_taps(lib, top, x, ylv, yhv, olv, ohv)
                            since = -lib.width(s)
                        wa, wb = lib.width(a), lib.width(b)
                        lib.place(top, a, x, ylv, _o(olv, "MY" if mirror else "R0"))
                        _pad(lib, top, "lv", x + wa, x + w, ylv, olv)
                        lib.place(top, b, x, yhv, _o(ohv, "MY" if mirror else "R0"))
                        _pad(lib, top, "hv", x + wb, x + w, yhv, ohv)
                        x += w
                        since += w + lib.width(s)
        x = lib.place(top, shifters[0], x, y0 + pair * 2 * T.ROW_H, os_[0])
        _column_taps(lib, top, x, ylv, yhv, olv, ohv)


def _column_taps(lib, top, x, ylv, yhv, olv, ohv):
    w = max(lib.width("ixs_lv_tap"), lib.width("ixs_hv_tap"))
    xl = lib.place(top, "ixs_lv_tap", x, ylv, olv)
    _pad(lib, top, "lv", xl, x + w, ylv, olv)
    xh = lib.place(top, "ixs_hv_tap", x, yhv, ohv)
    _pad(lib, top, "hv", xh, x + w, yhv, ohv)
    return x + w


MIRROR_PAIRS = (("R0", "R0"), ("R0", "MY"), ("MY", "R0"), ("MY", "MY"))


def pairs_abut(lib: Lib, cell: str) -> bool:
    """Whether two copies of the cell stand side by side between taps: not when they would take
    a run past TAP_EVERY (LU.a, 20 um to a tie), where a tapped row always has a tap between them."""
    return 2 * lib.width(cell) <= TAP_EVERY


def self_abutment(lib: Lib, cell: str, top_name: str | None = None) -> db.Cell:
    """One cell beside itself in the four mirror pairs (R0|R0, R0|MY, MY|R0, MY|MY), a tap
    (column) before every pair that would take the run past TAP_EVERY and at both row ends; a
    cell wider than TAP_EVERY / 2 gets a tap between the two of a pair too (pairs_abut).

    Single height: three rows R0 / MX / R0, so the cell also meets itself across a VDD edge and a
    VSS edge.  Double height (the shifters): two row pairs stacked as the library's shifter
    rows are (1.2 V below 3.3 V with the cell R0/MY, then 3.3 V below 1.2 V with it MX/R180),
    so it also meets itself across the 3.3 V rows' shared edge."""
    top = lib.layout.create_cell(top_name or f"ABUT_{cell}")
    w, abut = lib.width(cell), pairs_abut(lib, cell)
    if lib.height(cell) == T.ROW_H:
        tap = tap_name(lib.d[cell].req.supply)
        rows = [(i * T.ROW_H, orient, lambda x, y, o: lib.place(top, tap, x, y, o))
                for i, orient in enumerate(("R0", "MX", "R0"))]
    else:
        rows = []
        for pair, (olv, ohv, base) in enumerate((("MX", "R0", "R0"), ("R0", "MX", "MX"))):
            y = pair * 2 * T.ROW_H
            ylv, yhv = (y, y + T.ROW_H) if pair == 0 else (y + T.ROW_H, y)
            rows.append((y, base, lambda x, y, o, ylv=ylv, yhv=yhv, olv=olv, ohv=ohv:
                         _column_taps(lib, top, x, ylv, yhv, olv, ohv)))
    for y, orient, taps in rows:
        x = taps(0, y, orient)
        since = 0
        for oa, ob in MIRROR_PAIRS:
            if since and since + 2 * w > TAP_EVERY:
                x, since = taps(x, y, orient), 0
            x = lib.place(top, cell, x, y, _o(orient, oa))
            if not abut:
                x = taps(x, y, orient)
            x = lib.place(top, cell, x, y, _o(orient, ob))
            since += 2 * w
        taps(x, y, orient)
    return top
