"""Checks: the kit's DRC and LVS decks, our own NW.b1 check, and the XOR against kit cells (in
every orientation, at any offset).

The kit's run_drc.py and run_lvs.py run with $PYTHON_EXE.  run_lvs.py exits 0 even on a
mismatch (../shared/notes/toolchain.md), so the LVS verdict is read from the .lvsdb.
"""
from __future__ import annotations

import functools
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from .. import template as T

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
DRC = PDK / "libs.tech/klayout/tech/drc/run_drc.py"
LVS = PDK / "libs.tech/klayout/tech/lvs/run_lvs.py"
PYEXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def run_drc(gds: Path, top: str, run_dir: Path, mode: str = "flat") -> dict[str, list[db.DBox]]:
    """Run the kit's deck (no density) in `mode` (flat or deep); {rule: [marker boxes in um]}.

    One process: the deck's main tables, then its extra-rules deck.  The runner's --mp (the
    rule tables as ~38 processes, each starting KLayout, reading the layout and deriving its
    layers again) is not used: it checks the same 862 rule categories for several times the
    CPU time, and a 2-core CI pays CPU time, not wall time.  Measured 2026-12-18: one cell's
    harness 11.5 CPU-s in one process, 98 CPU-s with --mp=3 or 8; the library's DRC layout
    622 CPU-s in one process, 856 with --mp=2 (1000 with --mp=4 in CI's test_drc).  A run is a
    failure (RuntimeError), never a clean report, when its console shows a Python traceback,
    when a part's log lacks its "completed in" line, or when it wrote no merged report
    (*_full.lyrdb).  While the deck runs, progress lines on stderr: parts done / total with an
    estimate, at least one a minute (ixshift.progress.Progress)."""
    import sys
    from ..progress import Progress, run_watched
    run_dir.mkdir(parents=True, exist_ok=True)
    for f in run_dir.glob("*.lyrdb"):
        f.unlink()
    cmd = [PYEXE, str(DRC), f"--path={gds}", f"--topcell={top}", "--no_density",
           f"--run_mode={mode}", f"--run_dir={run_dir}"]
    # Progress while the deck runs.  The deck's two parts ("main", the rule tables, and
    # "sg13g2_maximal", the extra rules) each write <gds>_<top>_<part>.log as they start (its
    # "completed in" line as they end).  A part's log is appended to (an earlier run's text
    # stays): only what it gained since this run began counts.
    names = ["main", "sg13g2_maximal"]
    # Prior seconds per part, start included: measured on the library's DRC layout
    # (build/verify/drc_all.gds, 885k shapes flat, one process, 2026-12-18): main 357 s, the
    # extra rules 252 s in flat mode; scaled by this layout's flat shape count over a start of
    # ~4 s.  The first part to end rescales the other to this machine and its load.
    ref = {"main": 357.0, "sg13g2_maximal": 252.0}
    ly = db.Layout()
    ly.read(str(gds))
    count, shapes = {}, 0
    if ly.has_cell(top):
        count[ly.cell(top).cell_index()] = 1
    for ci in ly.each_cell_top_down():
        if count.get(ci):
            c = ly.cell(ci)
            shapes += count[ci] * sum(c.shapes(li).size() for li in ly.layer_indexes())
            for inst in c.each_inst():
                count[inst.cell_index] = count.get(inst.cell_index, 0) + count[ci] * (
                    inst.na * inst.nb if inst.is_regular_array() else 1)
    prior = {n: 4.0 + (ref[n] - 4.0) * shapes / 885e3 for n in names}
    logs = {n: run_dir / f"{Path(gds).stem}_{top}_{n}.log" for n in names}
    before = {n: f.stat().st_size if f.exists() else 0 for n, f in logs.items()}
    started, ended = set(), set()
    with Progress(len(names), f"DRC {top} ({mode}, one process)",
                  names, workers=1, weights=prior, scale=1.0) as prog:
        def poll():
            for n in names:
                try:
                    if n in ended or not logs[n].exists() or logs[n].stat().st_size <= before[n]:
                        continue
                    with open(logs[n], "rb") as f:
                        f.seek(before[n])
                        done = b"completed in" in f.read()
                except OSError:          # a file the deck is writing: next time
                    continue
                if n not in started:
                    prog.start(n, n, cls=n, at=prog.clock())
                    started.add(n)
                if done:
                    ended.add(n)
                    prog.step(n, key=n)
        prog.show(f"started: {shapes} shapes flat")
        p = run_watched(cmd, poll, period=0.5)
        if len(ended) < len(names):
            prog.show(f"deck ended (exit {p.returncode}), {len(names) - len(ended)} parts not completed")
    print(f"DRC {top}: the deck took {prog.clock() - prog.t:.1f} s (exit {p.returncode})", file=sys.stderr,
          flush=True)
    # the deck's console, kept: its own verdict line ("KLayout DRC Check Passed/Failed") is read
    # from here by the sign-off of a cell on request (ixshift/deliver.py)
    (run_dir / "run_drc.out").write_text(p.stdout + p.stderr)
    said = p.stdout + p.stderr
    if "Traceback" in said or "generated an exception" in said or len(ended) < len(names):
        raise RuntimeError(f"DRC: the deck raised or a part did not complete (exit {p.returncode}; "
                           f"completed: {sorted(ended)} of {names}):\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    dbs = list(run_dir.glob("*_full.lyrdb"))
    if not dbs:
        raise RuntimeError(f"DRC produced no report (exit {p.returncode}):\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    out: dict[str, list[db.DBox]] = {}
    r = rdb.ReportDatabase()
    r.load(str(dbs[0]))
    for item in r.each_item():
        cat = r.category_by_id(item.category_id()).name()
        boxes = []
        for v in item.each_value():
            if v.is_box():
                boxes.append(v.box())
            elif v.is_polygon():
                boxes.append(v.polygon().bbox())
            elif v.is_edge_pair():
                boxes.append(v.edge_pair().bbox())
            elif v.is_edge():
                boxes.append(v.edge().bbox())
        out.setdefault(cat, []).extend(boxes or [db.DBox()])
    return out


def by_owner(res: dict[str, list[db.DBox]], boxes: dict[str, db.DBox], outside: str) -> dict[str, dict[str, int]]:
    """run_drc's markers counted per rule under the part of the layout (boxes, um) that holds
    each; a marker in none of them under `outside`."""
    per: dict[str, dict[str, int]] = {}
    for rule, marks in res.items():
        for m in marks:
            owner = next((n for n, b in boxes.items() if b.enlarged(1, 1).overlaps(m) or b.contains(m.center())),
                         outside)
            per.setdefault(owner, {}).setdefault(rule, 0)
            per[owner][rule] += 1
    return per


DECK = "<deck>"   # the key of the deck's own verdict among run_lvs's results


def deck_verdict(text: str) -> str:
    """run_lvs.py's own outcome line ('Comparison mode: PASS (netlists match).'): 'Match' for a
    pass, the line itself otherwise.  The deck exits 0 on a mismatch, and a circuit pair can read
    Match while the deck fails (extra top pins): both must pass."""
    m = re.findall(r"Comparison mode: [^\n]*", text)
    if not m:
        return "NoVerdict"
    return "Match" if "PASS (netlists match)" in m[-1] else m[-1].split("|")[0].strip()


def run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path) -> dict[str, str]:
    """Run the kit's LVS and return {circuit pair: status, DECK: the deck's verdict}; the caller
    requires every value to be 'Match'.

    The files an earlier run left in `run_dir` go first.  The deck appends to its log
    (<top>.log) and run_lvs.py reads its verdict from that log, a match first: in a used folder
    a mismatch read "Comparison mode: PASS" after an earlier pass."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for pat in ("*.lvsdb", "*.log", "*_extracted.cir", "run_lvs.out"):
        for f in run_dir.glob(pat):
            f.unlink()
    p = subprocess.run([PYEXE, str(LVS), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
                        f"--run_dir={run_dir}", "--run_mode=flat", "--top_lvl_pins"], capture_output=True, text=True)
    (run_dir / "run_lvs.out").write_text(p.stdout + p.stderr)
    dbs = list(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise RuntimeError(f"LVS produced no database (exit {p.returncode}):\n{p.stdout[-3000:]}{p.stderr[-2000:]}")
    lvs = db.LayoutVsSchematic()
    lvs.read(str(dbs[0]))
    xref = lvs.xref()
    res = {}
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        name = (a.name if a else "-") + "/" + (b.name if b else "-")
        res[name] = str(cp.status()).split(".")[-1]
        if a and b and a.name.upper() == top.upper() and res[name] == "Match":
            res[name] = _pin_names(xref, cp, b)
    if not res:
        res["<none>"] = "NoComparison"
    res[DECK] = deck_verdict(p.stdout + p.stderr)
    return res


def _pin_names(xref, cp, sch_circuit) -> str:
    """The kit's comparison pairs nets by topology only: two inputs of a cell exchanged, or a
    pin cut off from the gates it drives, can still 'Match'.  Require each pin net of the
    schematic top to pair with a layout net whose labels are that pin's name and no other (a
    net labelled 'A,SLEEP' is two pins shorted or a label on the wrong net)."""
    pins = {sch_circuit.net_for_pin(p).name.upper() for p in sch_circuit.each_pin()
            if sch_circuit.net_for_pin(p)}
    seen = set()
    for np_ in xref.each_net_pair(cp):
        a, b = np_.first(), np_.second()
        if b is None or b.name.upper() not in pins:
            continue
        seen.add(b.name.upper())
        if a is None or set(a.expanded_name().upper().split(",")) != {b.name.upper()}:
            return f"PinNetMismatch({b.name}->{a.expanded_name() if a else None})"
    if seen != pins:
        return f"PinNetMissing({sorted(pins - seen)})"
    return "Match"


def check_nw_b1(layout: db.Layout, top: db.Cell) -> int:
    """NWells of different potentials closer than NW.b1 (1.80 um).  The potential of an NWell
    piece is taken from the thick oxide: pieces overlapping ThickGateOx are 3.3 V (VDDH)."""
    nw = db.Region(top.begin_shapes_rec(layout.layer(*T.LAYERS["NWell"]))).merged()
    tgo = db.Region(top.begin_shapes_rec(layout.layer(*T.LAYERS["ThickGateOx"]))).merged()
    hv = nw.interacting(tgo)
    lv = nw.not_interacting(tgo)
    return hv.separation_check(lv, T.NW_B1).count()


def check_fused_wells(layout: db.Layout, top: db.Cell) -> int:
    """Merged NWells that hold both thin-oxide and thick-oxide pMOS gates: a 1.2 V well fused
    with a 3.3 V well (e.g. a 1.2 V row R0 under a 3.3 V row MX sharing a VDD rail), which
    check_nw_b1 cannot see because the two wells are one polygon."""
    def reg(name):
        li = layout.find_layer(*T.LAYERS[name])
        return db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    nw = reg("NWell")
    pgate = reg("Activ") & reg("GatPoly") & reg("pSD") & nw
    tgo = reg("ThickGateOx")
    thick, thin = pgate & tgo, pgate - tgo
    return nw.interacting(thick).interacting(thin).count()


KIT_GDS = [PDK / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
           PDK / "libs.ref/sg13g2_io/gds/sg13g2_io.gds"]
XOR_LAYERS = ("Activ", "GatPoly", "Metal1")
# The eight orientations of a cell (four rotations, each also mirrored).  A kit cell can only sit
# in our 5.04 um rows moved (the kit's rows are 3.78 um), and every other row is mirrored, so a
# copy is looked for in every orientation and at every offset, never at the kit's origin only.
ORIENTATIONS = tuple(db.Trans(rot, mirror, 0, 0) for mirror in (False, True) for rot in range(4))


class XorCell:
    """A cell's Activ, GatPoly and Metal1 (merged, in the database units of the layout it is
    compared in) and its devices: the gate poly and the Activ that GatPoly crosses."""

    def __init__(self, name: str, ly: db.Layout, cell: db.Cell, dbu: float):
        self.name = name
        self.layers = {}
        for n in XOR_LAYERS:
            li = ly.find_layer(*T.LAYERS[n])
            r = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
            if abs(ly.dbu - dbu) > 1e-12 * dbu:
                r = r.transformed(db.ICplxTrans(ly.dbu / dbu))
            self.layers[n] = r
        poly = self.layers["GatPoly"]
        self.devices = {"GatPoly": poly, "Activ": self.layers["Activ"].interacting(poly)}
        self.area = {n: r.area() for n, r in self.layers.items()}


def _anchor(layers: dict[str, db.Region]) -> db.Box:
    """The box a whole-cell comparison aligns on: the gate poly's, else all three layers'."""
    if not layers["GatPoly"].is_empty():
        return layers["GatPoly"].bbox()
    return (layers["Activ"] + layers["GatPoly"] + layers["Metal1"]).bbox()


def _equal(mine: XorCell, kit: XorCell) -> db.Trans | None:
    """A placement (orientation, then offset) of the kit cell whose Activ, GatPoly and Metal1 XOR
    with ours to nothing, or None."""
    if mine.area != kit.area:
        return None
    a, b = _anchor(mine.layers), _anchor(kit.layers)
    for o in ORIENTATIONS:
        t = db.Trans(a.p1 - b.transformed(o).p1) * o
        if all((mine.layers[n] ^ kit.layers[n].transformed(t)).is_empty() for n in XOR_LAYERS):
            return t
    return None


def _devices_in(mine: XorCell, kit: XorCell) -> db.Trans | None:
    """A placement of the kit cell at which each of its devices' GatPoly and Activ shapes is a
    shape of ours, unchanged, or None: the kit cell's transistors drawn in our cell, whatever
    its rails, Metal1 or other devices beside them."""
    kp, ka = kit.devices["GatPoly"], kit.devices["Activ"]
    mp, ma = mine.devices["GatPoly"], mine.devices["Activ"]
    if kp.is_empty() or kp.area() > mp.area() or ka.area() > ma.area():
        return None
    for o in ORIENTATIONS:
        ref = min(kp.transformed(o).each(), key=lambda q: (q.bbox().left, q.bbox().bottom))
        rb = ref.bbox()
        for q in mp.each():
            qb = q.bbox()
            if qb.width() != rb.width() or qb.height() != rb.height() or q.area() != ref.area():
                continue
            t = db.Trans(qb.p1 - rb.p1) * o
            if all((mine_r.overlapping(k) ^ k).is_empty()
                   for mine_r, k in ((mp, kp.transformed(t)), (ma, ka.transformed(t)))):
                return t
    return None


def _kit_cells(dbu: float, gds: list[Path] | None = None) -> list[XorCell]:
    """Every cell of the kit's standard and IO libraries (or of the GDS files `gds`).  A file
    missing or holding no cell raises: a comparison with nothing is not a pass."""
    return _read_kit(tuple(str(p) for p in (KIT_GDS if gds is None else gds)), dbu)


@functools.lru_cache(maxsize=4)
def _read_kit(paths: tuple[str, ...], dbu: float) -> list[XorCell]:
    """The kit's cells, read once per process for a given list of files and database unit
    (measured 2026-12-18: 0.04 s for the standard cells, 0.3 s for the IO library)."""
    kit = []
    for path in map(Path, paths):
        if not path.exists():
            raise FileNotFoundError(f"XOR against kit cells: no kit GDS {path}")
        ly = db.Layout()
        ly.read(str(path))
        cells = [XorCell(c.name, ly, c, dbu) for c in ly.each_cell()
                 if c.is_top() or c.name.startswith("sg13g2_")]
        if not cells:
            raise RuntimeError(f"XOR against kit cells: {path} holds no cell")
        kit += cells
    return kit


def xor_against_kit(ours: db.Layout, names: list[str],
                    gds: list[Path] | None = None) -> tuple[list[tuple[str, str, str]], int]:
    """Each of our cells against every kit standard and IO cell, in each of the eight
    orientations and at any offset.  A pair is found when the kit cell, so placed,

    - XORs with ours to nothing in Activ, GatPoly and Metal1, aligned on the GatPoly bounding box
      (on all three layers' box for a cell without gate poly): "equal"; or
    - has each of its transistors' GatPoly and Activ shapes unchanged among ours: "devices" (the
      kit cell with its rails moved to our row, or beside devices of ours).

    Returns the pairs found as (ours, kit cell, "equal|devices at <placement in um>") and the
    number of pairs compared.  A name not in the layout raises.  `gds`: the kit's files, KIT_GDS
    unless given."""
    kit = _kit_cells(ours.dbu, gds)
    found, n = [], 0
    for name in names:
        if not ours.has_cell(name):
            raise KeyError(f"XOR against kit cells: no cell {name} in the layout")
        mine = XorCell(name, ours, ours.cell(name), ours.dbu)
        for k in kit:
            n += 1
            for how, test in (("equal", _equal), ("devices", _devices_in)):
                t = test(mine, k)
                if t is not None:
                    found.append((name, k.name, f"{how} at {t.to_dtype(ours.dbu)}"))
                    break
    return found, n
