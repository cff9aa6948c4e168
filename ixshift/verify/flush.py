"""Our rows flush against rows of the kit's sg13g2_stdcell (issue 10): the kit's DRC on them.

The kit's cells are read from the kit's GDS into the test layout, beside ours, as neighbours
only; they never enter our library's GDS (build.build_library writes our designs alone).
Where the rows meet is fixed by the supplies (docs/template.md, "Beside the kit's rows"):
every VSS edge, and a VDD edge only of a 1.2 V row or of a shifter's 1.2 V half.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from .. import template as T
from ..build import Lib, write_gds
from ..progress import jobs
from .arrays import RowBuilder, _column_taps, _o, _pad, tap_name
from .kit import PDK, check_fused_wells, check_nw_b1, run_drc

KIT_STDCELL = PDK / "libs.ref/sg13g2_stdcell"


def kit_sizes() -> dict[str, int]:
    """Width (dbu) of every kit standard cell, from the kit's own LEF (SIZE w BY 3.78)."""
    txt = (KIT_STDCELL / "lef" / "sg13g2_stdcell.lef").read_text()
    out = {}
    for name, w, h in re.findall(r"^MACRO (\S+)\n(?:.*\n)*?\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", txt, re.M):
        assert round(float(h) * 1000) == T.KIT_ROW_H, (name, h)
        out[name] = round(float(w) * 1000)
    return out


class KitCells:
    """The kit's standard cells read from its GDS into a test layout."""

    def __init__(self, layout: db.Layout):
        self.layout = layout
        kit = db.Layout()
        kit.read(str(KIT_STDCELL / "gds" / "sg13g2_stdcell.gds"))
        assert kit.dbu == layout.dbu
        self.w = {n: w for n, w in kit_sizes().items() if kit.cell(n) is not None}
        self.names = sorted(self.w)
        self.cells = {}
        for n in self.names:
            c = layout.create_cell(n)
            c.copy_tree(kit.cell(n))
            self.cells[n] = c

    def place(self, top: db.Cell, name: str, x: int, y: int, orient: str = "R0") -> int:
        t = {"R0": db.Trans(x, y), "MX": db.Trans(db.Trans.M0, x, y + T.KIT_ROW_H)}[orient]
        top.insert(db.CellInstArray(self.cells[name].cell_index(), t))
        return x + self.w[name]

    def row(self, top: db.Cell, y: int, orient: str, width: int, start: int = 0) -> int:
        """A row of kit cells, every kit cell in turn from `start`, up to exactly `width`
        (the kit's fill_1 closes it).  Returns the next index."""
        x, i = 0, start
        while True:
            n = self.names[i % len(self.names)]
            if x + self.w[n] > width:
                break
            x = self.place(top, n, x, y, orient)
            i += 1
        while x < width:
            x = self.place(top, "sg13g2_fill_1", x, y, orient)
        assert x == width, (x, width)
        return i


def _our_row(lib: Lib, top, supply, y, orient, names, width=None) -> int:
    """Our row: a tap, the cells (each as it is and mirrored in x), a tap, fill up to `width` and
    a closing tap.  Returns the row's end.  The tap after the cells keeps the last one within
    LU.a of a tie whatever the fill's length (a 23.5 um cell on request before 30 um of fill
    left devices past 20 um; a row of the flow has a tap column at most 26 um on)."""
    row = RowBuilder(lib, top, supply, y, orient)
    for n in names:
        row.add(n, orient)
        row.add(n, _o(orient, "MY"))
    if names:
        row.add(tap_name(supply))
    if width is not None:
        end = width - lib.width(tap_name(supply))
        _pad(lib, top, supply, row.x, end, y, orient)
        row.x = end
    row.close()
    return row.x


def _shifter_pair(lib: Lib, top, y, orient, shifters, width=None) -> int:
    """Shifters of one orientation (R0 and MY, or MX and R180) in a row pair from y, a tap
    column before each and after the last; fill up to `width` and a closing tap column."""
    if orient == "R0":
        ylv, yhv, olv, ohv, os_ = y, y + T.ROW_H, "MX", "R0", ("R0", "MY")
    else:
        ylv, yhv, olv, ohv, os_ = y + T.ROW_H, y, "R0", "MX", ("MX", "R180")
    x = 0
    for s in shifters:
        for o in os_:
            x = _column_taps(lib, top, x, ylv, yhv, olv, ohv)
            x = lib.place(top, s, x, y, o)
    if shifters:        # the last shifter's own tap column after it, before the fill (_our_row)
        x = _column_taps(lib, top, x, ylv, yhv, olv, ohv)
    wcol = max(lib.width("ixs_lv_tap"), lib.width("ixs_hv_tap"))
    if width is not None:
        end = width - wcol
        _pad(lib, top, "lv", x, end, ylv, olv)
        _pad(lib, top, "hv", x, end, yhv, ohv)
        x = end
    return _column_taps(lib, top, x, ylv, yhv, olv, ohv)


# Bottom to top: what stands in each row, and its orientation.  Kit rows ("kit") meet ours on
# both kinds of edge they may share: "lv"/"hv" rows hold every single-height cell of that supply
# (each also mirrored), "lv-"/"hv-" rows only taps and fill, "sh" a shifter row pair.
FLUSH_STACK = [
    ("kit", "MX"),   # VSS on top
    ("lv", "R0"),    # VSS on the kit's VSS, VDD under the next kit row's VDD
    ("kit", "MX"),
    ("hv", "R0"),    # VSS on the kit's VSS
    ("hv", "MX"),    # shares the VDD edge with the row below, VSS under the kit's VSS
    ("kit", "R0"),
    ("lv", "MX"),    # VDD on the kit's VDD, VSS under the kit's VSS
    ("kit", "R0"),
    ("sh", "R0"),    # the shifters' 1.2 V VDD edge on the kit's VDD
    ("hv-", "MX"),
    ("kit", "R0"),
    ("lv-", "MX"),
    ("hv-", "R0"),
    ("sh", "MX"),    # the shifters' 1.2 V VDD edge under the kit's VDD
    ("kit", "MX"),
]


def flush_array(lib: Lib, kit: KitCells | None = None, top_name: str = "FLUSH") -> db.Cell:
    """Every single-height cell and every shifter flush against rows of the kit's cells
    (FLUSH_STACK), each in both legal orientations."""
    kit = kit or KitCells(lib.layout)
    shifters = [n for n in lib.d if lib.height(n) == 2 * T.ROW_H]
    test = {"lv": lib.names("lv"), "hv": lib.names("hv"), "lv-": [], "hv-": []}

    def build(top, width):
        y, k, end = 0, 0, 0
        for what, o in FLUSH_STACK:
            if what == "kit":
                if width is not None:
                    k = kit.row(top, y, o, width, k)
                y += T.KIT_ROW_H
            elif what == "sh":
                end = max(end, _shifter_pair(lib, top, y, o, shifters, width))
                y += 2 * T.ROW_H
            else:
                end = max(end, _our_row(lib, top, what[:2], y, o, test[what], width))
                y += T.ROW_H
        return end

    scratch = lib.layout.create_cell(f"{top_name}_sizing")
    width = build(scratch, None)
    lib.layout.delete_cell(scratch.cell_index())
    top = lib.layout.create_cell(top_name)
    build(top, width)
    return top


def drc_flush(lib: Lib, out: Path, modes=("flat", "deep")) -> dict[str, dict[str, int]]:
    """The flush array through the kit's DRC in each mode (deep mode has missed Cnt.g errors
    on such edges that flat mode found, and flat mode is the sign-off), plus our well checks.
    Returns {mode: {rule: count}}, empty dicts when clean."""
    top = flush_array(lib)
    path = out / "verify" / "flush.gds"
    write_gds(lib.layout, path)
    def one(mode):
        marks = run_drc(path, top.name, out / "verify" / f"flush_{mode}", mode=mode)
        return {r: len(m) for r, m in marks.items()}
    with ThreadPoolExecutor(max_workers=min(len(modes), jobs())) as ex:     # the modes side by side
        res = dict(zip(modes, ex.map(one, modes)))
    ours = {"NW.b1 (ixshift check)": check_nw_b1(lib.layout, top),
            "fused 1.2 V / 3.3 V NWell (ixshift check)": check_fused_wells(lib.layout, top)}
    res["ixshift"] = {r: n for r, n in ours.items() if n}
    return res
