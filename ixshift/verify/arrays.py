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
# An abutment array's rows end (with a tap) once past 300 um and go on in the next row: the kit's
# flat deck slows down more than in proportion on long rows (one merged rail polygon per row).
# The library's DRC layout in one process, 2026-12-18, the same cells and pairings each time:
# 349 CPU-s with the shifter rows 10.8 mm long, 215 with them cut at 1 mm, 200 at 0.3 mm, 167
# with every row cut at 0.3 mm (the single-height rows had been up to 1.3 mm).
ROW_MAX = 300000
MIRROR_PAIRS = (("R0", "R0"), ("R0", "MY"), ("MY", "R0"), ("MY", "MY"))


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

    def add_pair(self, a, oa, b, ob):
        """a then b, with no tap between them when both fit in one tap span (the a|b edge is
        what the pair is placed for); a pair wider than a span gets its tap between, as a
        placement under the tap pitch would."""
        if self.since + self.lib.width(a) + self.lib.width(b) > TAP_EVERY:
            self.add(tap_name(self.supply))
        self.add(a, oa)
        self.add(b, ob)

    def close(self):
        self.add(tap_name(self.supply))


def abutment_array(lib: Lib, top_name: str = "ABUT", partners: set[str] | None = None) -> db.Cell:
    """1.2 V rows, then (on a VSS edge) 3.3 V rows; the shifters straddle both edges.

    In each single-height row, cell a stands left of cells b in the four orientation pairs
    (R0|R0, R0|MY, MY|R0, MY|MY): a's right or left edge against b's left or right edge, every
    pairing of the two cells' edges.  b|a needs no row of its own: it is the same pairing seen
    in a mirror, and the deck's rules do not change under a mirror (edge_pairings).  So each
    unordered pair is placed once: a = names[i] stands beside names[i .. i + N//2] (cyclic);
    until 2026-12-18 every ordered pair was placed, twice the array for the same pairings.  A
    row past ROW_MAX goes on in the next row.  Rows alternate R0 / MX, so cells also meet the
    cells of the rows above and below across VDD and VSS edges.  With `partners`, b is only a
    itself or one of the partners (the unit-count sweep: its variants share their edges with
    the library's cells, which the library's full array checks; all-against-all of 27
    variants took the kit deck 800 s).  missing_pairings checks the array for every pairing."""
    top = lib.layout.create_cell(top_name)
    y = 0
    for supply in ("lv", "hv"):
        names = lib.names(supply)
        k = 0                               # this region's rows so far: even ones R0, odd ones MX
        for i, a in enumerate(names):
            row = RowBuilder(lib, top, supply, y, ("R0", "MX")[k % 2])
            bs = ([names[(i + j) % len(names)] for j in range(len(names) // 2 + 1)] if partners is None
                  else [n for n in names if n == a or n in partners])
            for b in bs:
                if row.x > ROW_MAX:         # the row goes on in the next one
                    row.close()
                    y, k = y + T.ROW_H, k + 1
                    row = RowBuilder(lib, top, supply, y, ("R0", "MX")[k % 2])
                for oa, ob in MIRROR_PAIRS:
                    row.add_pair(a, _o(row.orient, oa), b, _o(row.orient, ob))
            row.close()
            y, k = y + T.ROW_H, k + 1
        if k % 2:
            # keep the region an even number of rows, so the region boundary is a VSS edge
            row = RowBuilder(lib, top, supply, y, "MX")
            row.close()
            y += T.ROW_H
    shifters = [n for n in lib.d if lib.height(n) == 2 * T.ROW_H]
    if shifters:
        # two empty rows keep the shifter block's flipped 1.2 V row off the 3.3 V region's VSS edge
        _shifter_rows(lib, top, shifters, y + 2 * T.ROW_H, partners)
    return top


def edge_pairings(lib: Lib, top: db.Cell) -> set[frozenset]:
    """The cell edges that touch in `top`'s rows (top may be read back from a GDS; its instances
    are named as lib's cells): for two cells side by side in a row, {(left cell, its edge that
    faces right), (right cell, its edge that faces left)}, an edge named in the cell's own frame
    ("L" or "R"); a double-height cell stands in both of its rows.  The set form makes a pairing
    and its mirror image one item (a.R|b.L mirrored in x is b.L|a.R): the deck's rules measure
    widths, spaces and enclosures, which a mirror keeps."""
    rows: dict[int, list[tuple[int, int, str, bool]]] = {}
    for inst in top.each_inst():
        name = top.layout().cell(inst.cell_index).name
        if name not in lib.d:
            continue
        t = inst.trans
        b = lib.boxes[name].transformed(t)
        flipped = (t * db.Point(1000, 0)).x < (t * db.Point(0, 0)).x      # MY or R180
        for y in range(b.bottom, b.top, T.ROW_H):
            rows.setdefault(y, []).append((b.left, b.right, name, flipped))
    out = set()
    for cells in rows.values():
        cells.sort()
        for (l0, r0, a, fa), (l1, r1, b, fb) in zip(cells, cells[1:]):
            if r0 == l1:
                out.add(frozenset({(a, "L" if fa else "R"), (b, "R" if fb else "L")}))
    return out


def missing_pairings(lib: Lib, top: db.Cell, partners: set[str] | None = None) -> list[tuple]:
    """The edge pairings abutment_array(lib, partners=partners) must show and `top` lacks:
    each edge of one cell against each edge of the other, for every two single-height cells of
    one supply (with `partners`: a cell and itself or a partner) and every shifter with every
    single-height cell (or partner), where the two fit between taps (widths within TAP_EVERY:
    a wider pair has a tap between them, as a row tapped every TAP_EVERY would)."""
    have = edge_pairings(lib, top)
    shifters = [n for n in lib.d if lib.height(n) == 2 * T.ROW_H]
    want = []
    for s in ("lv", "hv"):
        names = lib.names(s)
        if partners is None:
            want += [(a, b) for i, a in enumerate(names) for b in names[i:]]
            want += [(x, c) for x in shifters for c in names]
        else:
            want += [(a, b) for a in names for b in names if b == a or b in partners]
            want += [(x, c) for x in shifters for c in names if c in partners]
    miss = []
    for a, b in want:
        if lib.width(a) + lib.width(b) > TAP_EVERY:
            continue
        for ea, eb in (("L", "L"), ("L", "R"), ("R", "L"), ("R", "R")):
            if frozenset({(a, ea), (b, eb)}) not in have and not (a == b and (a, eb, b, ea) in miss):
                miss.append((a, ea, b, eb))
    return miss


def _o(row, cell):
    """Orientation of a cell mirrored in y (cell) inside a row flipped or not (row)."""
    if row == "R0":
        return cell
    return "MX" if cell == "R0" else "R180"


def _shifter_rows(lib: Lib, top, shifters, y0, partners: set[str] | None = None):
    """Two row pairs: 1.2 V below 3.3 V (shifters R0) and 3.3 V below 1.2 V (MX); each shifter
    between two columns of single-height cells (a 1.2 V cell in the 1.2 V row, a 3.3 V cell in
    the 3.3 V row, padded with fill to one width): [N s N], N unmirrored and [N s N] mirrored,
    so each neighbour's left and right edge meets each of the shifter's edges, every pairing
    with no tap between (edge_pairings).  Until 2026-12-18 each shifter stood right of one
    column in R0 and in MY, which placed every shifter twice as often for the same pairings.
    A triple wider than TAP_EVERY is split by a tap column after the shifter, the shifter
    placed again after it: a run past TAP_EVERY always has a tap in it (LU.a, 20 um to a
    tie); a shifter and a neighbour wider than TAP_EVERY together are never side by side.
    Where only the wider of a column's two cells is too wide, each cell gets a column of its
    own (fill in the other row), so the narrower one still meets the shifter."""
    lv, hv = lib.names("lv"), lib.names("hv")
    if partners is not None:
        lv, hv = [n for n in lv if n in partners], [n for n in hv if n in partners]
    n = max(len(lv), len(hv))

    def width(cell):                        # None: no cell, fill only
        return lib.width(cell) if cell else 0

    for pair, (olv, ohv, os_) in enumerate((("MX", "R0", "R0"), ("R0", "MX", "MX"))):
        block = 0                           # blocks of four rows, one above the other

        def rows():
            y = y0 + block * 4 * T.ROW_H + pair * 2 * T.ROW_H
            return (y + (0 if pair == 0 else T.ROW_H), y + (T.ROW_H if pair == 0 else 0), y)

        def column(x, a, b, w, mirror, right):
            """a over b as one column of width w, the cells against the column's `right` side;
            a cell None is fill only."""
            ylv, yhv, _ = rows()
            for cell, y, o, supply in ((a, ylv, olv, "lv"), (b, yhv, ohv, "hv")):
                if cell is None:
                    _pad(lib, top, supply, x, x + w, y, o)
                    continue
                wc = lib.width(cell)
                if right:
                    _pad(lib, top, supply, x, x + w - wc, y, o)
                    lib.place(top, cell, x + w - wc, y, _o(o, "MY" if mirror else "R0"))
                else:
                    lib.place(top, cell, x, y, _o(o, "MY" if mirror else "R0"))
                    _pad(lib, top, supply, x + wc, x + w, y, o)
            return x + w

        def taps(x):
            ylv, yhv, _ = rows()
            return _column_taps(lib, top, x, ylv, yhv, olv, ohv)

        def shifter(x, s):
            return lib.place(top, s, x, rows()[2], os_)

        def fresh(x):
            """A tap column; past ROW_MAX, the row ends there and goes on in the next block."""
            nonlocal block
            x = taps(x)
            if x > ROW_MAX:
                block += 1
                x = taps(0)
            return x

        x, since = taps(0), 0
        for s in shifters:
            ws = lib.width(s)
            for i in range(n):
                a, b = (lv[i % len(lv)] if lv else None), (hv[i % len(hv)] if hv else None)
                wa, wb = width(a), width(b)
                cols = [(a, b)]
                if a and b and ws + max(wa, wb) > TAP_EVERY >= ws + min(wa, wb):
                    cols = [(a, None), (None, b)]
                for (a, b), mirror in ((c, m) for c in cols for m in (False, True)):
                    w = max(width(a), width(b))
                    if ws + 2 * w <= TAP_EVERY:                 # [N s N]
                        if since + ws + 2 * w > TAP_EVERY:
                            x, since = fresh(x), 0
                        x = column(x, a, b, w, mirror, right=True)
                        x = shifter(x, s)
                        x = column(x, a, b, w, mirror, right=False)
                        since += ws + 2 * w
                    elif ws + w <= TAP_EVERY:                   # [N s] tap [s N]
                        if since + ws + w > TAP_EVERY:
                            x = fresh(x)
                        x = column(x, a, b, w, mirror, right=True)
                        x = taps(shifter(x, s))
                        x = column(shifter(x, s), a, b, w, mirror, right=False)
                        since = ws + w
                    else:                                       # s | tap | N: never side by side
                        x = taps(shifter(fresh(x), s))
                        x = column(x, a, b, w, mirror, right=False)
                        since = w
        taps(x)


def _column_taps(lib, top, x, ylv, yhv, olv, ohv):
    w = max(lib.width("ixs_lv_tap"), lib.width("ixs_hv_tap"))
    xl = lib.place(top, "ixs_lv_tap", x, ylv, olv)
    _pad(lib, top, "lv", xl, x + w, ylv, olv)
    xh = lib.place(top, "ixs_hv_tap", x, yhv, ohv)
    _pad(lib, top, "hv", xh, x + w, yhv, ohv)
    return x + w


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
    rows are (1.2 V below 3.3 V, then 3.3 V below 1.2 V; here the cell R0/MY in the first and
    MX/R180 in the second), so it also meets itself across the 3.3 V rows' shared edge."""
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
