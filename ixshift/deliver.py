"""A cell on request: every view of one or more requested cells, and their sign-off.

  ixshift cell --function isolate-to-0 --drive 2 --hv-units 8 --corners typ,slow --out mycells
  ixshift lib --requests mine.yaml --corners typ,slow,fast --out mylib

Each cell gets a folder of its own, <out>/cells/<name>/ (as the SkyWater libraries keep theirs):

  <name>.cdl              the request's netlist (written from the request, never from the layout)
  <name>.gds, <name>.lef  layout and abstract
  <name>.pex.spice        Magic extraction (C with coupling) the Liberty is characterized on
  <name>__<corner>.lib    Liberty at each requested corner, from our own ngspice runs with the
                          library's procedures (ixshift/sim/characterize.py)
  <name>.v                Verilog with a specify block from that Liberty
  <name>.md, <name>.png   the half-page datasheet and its picture
  signoff.md              each check's own verdict, with its numbers

The data flows as in the library build: request -> circuit -> layout -> checks on the layout ->
extraction -> characterization -> views -> checks on the views.  Everything is made in
<out>/ixshift-work/ (kept, for a look at what failed; a name of its own, since each run empties
it first); a cell folder is replaced only when every check of
every cell of the run passed, so a failed run leaves the previous folders as they were.
`ixshift lib` also writes the merged files a flow reads: <out>/<lib>.lef, <out>/<lib>.gds,
<out>/<lib>.v and <out>/lib/<lib>_<corner>.lib (flow/README.md, "Your own cells").
"""
from __future__ import annotations

import json
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import template as T
from .build import Lib, atomic_write, build_cell, write_gds
from .cells import Design, generate
from .corners import ALIASES, full
from .paths import KIT, ROOT
from .progress import jobs as jobs_knob
from .request import Request, RequestError, make, parse_corners, shown
from .verify.arrays import SUPPORT

SIGNOFF_CORNERS = ("typ", "slow")   # the extracted netlist against the Verilog model, always at these
MIN_ACCESS = 2                      # on-grid Via1 access points per signal pin (tests/test_lef.py)


class SignoffError(RuntimeError):
    """A check failed: the message names the cell, the check and its numbers."""


@dataclass
class Check:
    name: str
    ok: bool
    detail: str
    applies: bool = True       # False: the check has nothing to look at in this cell (N/A, says why)

    def line(self) -> str:
        return f"- {'N/A' if not self.applies else 'PASS' if self.ok else 'FAIL'} {self.name}: {self.detail}"


@dataclass
class Job:
    """One requested cell on its way through the stages."""
    req: Request
    design: Design
    checks: list[Check] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.design.circuit.name

    def add(self, name: str, ok: bool, detail: str, applies: bool = True) -> bool:
        self.checks.append(Check(name, bool(ok), detail, applies))
        return bool(ok)

    @property
    def failed(self) -> list[Check]:
        return [c for c in self.checks if not c.ok]


def corner_names(text: str | list | tuple) -> list[str]:
    """--corners: grid names or typ/slow/fast, comma-separated, each checked as a request's
    corners are (request.parse_corners); their grid names in order."""
    return [full(c) for c in parse_corners(text)]


def short(corner: str) -> str:
    return next((k for k, v in ALIASES.items() if v == corner), corner)


def log(msg: str):
    print(msg, file=sys.stderr, flush=True)


# ---------------------------------------------------------------- stage 1: files and layout checks
def build_files(jobs: list[Job], build: Path) -> list[Design]:
    """CDL, GDS and LEF of every requested cell and of the support cells, into build/cells."""
    support = [make(d) for d in SUPPORT]
    names = {j.name for j in jobs}
    sup = [build_cell(r, build) for r in support if r.name not in names]
    for j in jobs:
        build_cell(j.req, build)
    return sup


def drc_checks(jobs: list[Job], support: list[Design], build: Path):
    """The kit's DRC (--no_density, flat) on one layout: each cell between taps and beside itself in
    the four mirror pairs (ixshift.verify.arrays.self_abutment); our NW.b1 and fused-well checks on
    each cell's part of it."""
    from .verify.arrays import harness, self_abutment
    from .verify.kit import by_owner, check_fused_wells, check_nw_b1, run_drc
    lib = Lib([j.design for j in jobs] + support, build)
    top = lib.layout.create_cell("SIGNOFF_DRC")
    boxes, ours, y = {}, {}, 0
    for j in jobs:
        part = lib.layout.create_cell(f"PART_{j.name}")
        h = harness(lib, j.name)
        part.insert(db.CellInstArray(h.cell_index(), db.Trans()))
        ab = self_abutment(lib, j.name)
        part.insert(db.CellInstArray(ab.cell_index(), db.Trans(0, h.bbox().height() + 20000)))
        ours[j.name] = (check_nw_b1(lib.layout, part), check_fused_wells(lib.layout, part))
        top.insert(db.CellInstArray(part.cell_index(), db.Trans(0, y)))
        boxes[j.name] = db.DBox(part.dbbox()).moved(db.DVector(0, y * T.DBU))
        y += part.bbox().height() + 20000
    gds = build / "signoff" / "drc.gds"
    write_gds(lib.layout, gds)
    t = time.time()
    try:
        res = run_drc(gds, top.name, build / "signoff" / "drc")
    except RuntimeError as e:          # the deck raised, a part did not complete, or no report
        for j in jobs:
            j.add("kit DRC", False, " ".join(str(e).split())[:600])
        return
    secs = time.time() - t
    verdict = deck_line(build / "signoff" / "drc", r"KLayout DRC Check (?:Passed|Failed)[^\n]*?(?= ---|$)")
    mine = {j.name: {} for j in jobs}
    mine.update(by_owner(res, boxes, "<outside every cell's part>"))
    stray = sum(mine.get("<outside every cell's part>", {}).values())
    # the deck's own verdict counts too: "Passed", or "Failed" for markers in another cell's part
    # (one layout holds every cell of a run); a "Failed" with no marker found fails every cell
    deck_ok = bool(verdict) and ("Passed" in verdict or sum(sum(v.values()) for v in mine.values()) > 0)
    for j in jobs:
        total = sum(mine[j.name].values())
        j.add("kit DRC", total == 0 and stray == 0 and deck_ok,
              f"run_drc.py --no_density --run_mode=flat on the cell between taps and beside itself in the "
              f"four mirror pairs (R0|R0, R0|MY, MY|R0, MY|MY), "
              f"{'in three rows R0/MX/R0' if lib.height(j.name) == T.ROW_H else 'in two row pairs, R0/MY and MX/R180'}: "
              f"{total} violation(s)" + (f" ({', '.join(f'{r} x{n}' for r, n in sorted(mine[j.name].items()))})"
                                         if total else "")
              + (f", {stray} outside every cell's part" if stray else "")
              + f"; deck: \"{verdict or 'no verdict line'}\"; {secs:.0f} s")
        nw, fused = ours[j.name]
        j.add("NW.b1 (ixshift check, the deck misses it)", nw == 0,
              f"{nw} NWell pair(s) of different potentials closer than {T.NW_B1 / 1000:g} um")
        j.add("fused 1.2 V / 3.3 V NWell (ixshift check)", fused == 0,
              f"{fused} merged NWell(s) holding thin- and thick-oxide pMOS")


def deck_line(run_dir: Path, pattern: str) -> str | None:
    """The last line matching pattern in a deck's saved output (run_drc.out / run_lvs.out)."""
    for f in sorted(run_dir.glob("*.out")):
        m = list(re.finditer(pattern, f.read_text(errors="replace")))
        if m:
            return m[-1].group(0).strip()
    return None


def lvs_check(j: Job, support: list[Design], build: Path) -> Check:
    """The per-cell LVS (ixshift.verify.library.lvs_cell): every circuit pair Match, the pin nets
    paired by name, the deck's own verdict line, and the CDL's ports in the views' order."""
    from .verify.kit import DECK
    from .verify.library import PORTS, lvs_cell
    if j.design.kind == "WELLTAP":
        return Check("kit LVS against the request CDL", True, "a tap cell has no devices, so the deck has nothing to "
                     "compare (the library does not LVS its taps either); its ties are checked on Magic's "
                     "extraction (wells tied by the tap)", applies=False)
    run = build / "signoff" / "lvs" / j.name
    t = time.time()
    try:
        res = lvs_cell(j.design, support, build, run)
    except RuntimeError as e:          # the deck wrote no database: its own words
        return Check("kit LVS against the request CDL", False, " ".join(str(e).split())[:600])
    line = deck_line(run / "out", r"Comparison mode: [^\n|]*")
    pairs = {k: v for k, v in res.items() if k not in (DECK, PORTS)}
    ok = all(v == "Match" for v in res.values())
    return Check("kit LVS against the request CDL", ok,
                 f"run_lvs.py --run_mode=flat: deck verdict \"{line or 'none'}\"; circuit pairs "
                 + ", ".join(f"{k} {v}" for k, v in sorted(pairs.items()))
                 + f"; .SUBCKT port order {res[PORTS]}; {time.time() - t:.0f} s")


def access_check(j: Job, build: Path):
    from .views.lefread import access_points, parse
    m = parse((build / "cells" / j.name / f"{j.name}.lef").read_text())[j.name]
    pins = {p: len(access_points(m, p)) for p, u in m["use"].items() if u == "SIGNAL"}
    layers = {p: sorted(m["pins"][p]) for p in pins}
    ok = all(n >= MIN_ACCESS for n in pins.values()) and all(v == ["Metal1"] for v in layers.values())
    if not pins:
        j.add("Via1 access on the tech LEF's Metal2 grid", True, "no signal pins", applies=False)
        return
    j.add("Via1 access on the tech LEF's Metal2 grid", ok,
          ", ".join(f"{p} {n}" for p, n in pins.items()) + f" on-grid access points (>= {MIN_ACCESS} each); "
          + ("every signal pin on Metal1 only" if all(v == ["Metal1"] for v in layers.values())
             else f"pin layers {layers}"))


def oxide_check(j: Job, path: Path, what: str):
    from .verify.oxide import high_inputs, subckts, violations
    text = path.read_text()
    bad = violations(text, high_inputs([j.design]))
    ndev = sum(len(devs) for _, devs in subckts(text).values())
    j.add(f"oxide stress ({what})", not bad,
          f"{len(bad)} thin-oxide terminal(s) on a net that can reach 3.3 V among {ndev} MOS devices"
          + (f": {bad[0]}" if bad else ""))


# ---------------------------------------------------------------- stage 3: views
def write_liberty(jobs: list[Job], libs: dict, cdir: dict[str, Path], merged: Path | None, lib_name: str) -> dict:
    """Per cell and corner <name>__<corner>.lib; with `merged`, <merged>/lib/<lib_name>_<corner>.lib."""
    from .views.liberty import liberty
    paths = {}
    for corner, data in libs.items():
        for j in jobs:
            rec = next(c for c in data["cells"] if c["name"] == j.name)
            text = liberty(dict(data, cells=[rec]), name=f"{j.name}__{corner}")
            p = cdir[j.name] / f"{j.name}__{corner}.lib"
            p.write_text(text)
            paths[(j.name, corner)] = p
        if merged is not None:
            p = merged / "lib" / f"{lib_name}_{corner}.lib"
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(liberty(data, name=f"{lib_name}_{corner}"))   # the run characterized these cells only
    return paths


def verilog_corner(corners: list[str]) -> str:
    """The corner whose Liberty gives the specify block: typ when requested, else the first."""
    return full("typ") if full("typ") in corners else corners[0]


def verilog_head(what: str, lib_file: str, corner: str) -> str:
    return "\n".join([f"// {what}: Ixshift cell(s) on request for IHP SG13G2, written by ixshift/deliver.py.",
                      f"// Path delays (ns): {lib_file} ({corner}), middle table point (input slew and load index 2).",
                      "`timescale 1ns/1ps", ""])


def write_verilog(j: Job, lib_file: Path, corner: str, path: Path) -> str:
    """The cell's module from its Liberty at `corner`, written with its header; returns the module."""
    from .views.verilog import checks_from, delays_from, module
    text = lib_file.read_text()
    body = module(j.design, delays_from(text).get(j.name), checks_from(text).get(j.name))
    path.write_text(verilog_head(j.name, lib_file.name, corner) + body)
    return body


def specify_check(j: Job, vfile: Path, lib_file: Path, corner: str, run_dir: Path):
    """The written specify block against the Liberty it names, read apart from its writer, and
    its delays as Icarus applies them (ixshift/verify/specify.py)."""
    from .verify.specify import SpecifyError, compare, simulate
    name = f"Verilog specify vs Liberty at {short(corner)}"
    try:
        libtext = lib_file.read_text()
        n, misses = compare(vfile.read_text(), libtext, [j.name])
        ns, sm = simulate(vfile, libtext, run_dir, [j.name])
    except (SpecifyError, OSError, ValueError, KeyError) as e:
        j.add(name, False, f"could not compare: {type(e).__name__}: {e}")
        return
    misses += sm
    if not n and not misses:
        j.add(name, True, "no arc and no timing check in the Liberty: no specify block to compare", applies=False)
        return
    j.add(name, not misses, f"{n} path delays and limits, {ns} edges run in Icarus, {len(misses)} misses"
          + (f": {misses[0]}" if misses else ""))


def write_datasheet(j: Job, libfiles: dict, corners: list[str], folder: Path):
    """The sheet quotes the cell's own Liberty files, as the library's sheets quote lib/."""
    from .views.datasheet import picture, records, sheet
    recs = {c: records(libfiles[(j.name, c)].read_text())[j.name] for c in corners}
    (folder / f"{j.name}.md").write_text(sheet(j.design, recs, corners=[short(c) for c in corners],
                                               libs=f"{j.name}__<corner>.lib"))
    picture(j.design, folder / f"{j.name}.png")


def datasheet_check(j: Job, libfiles: dict, corners: list[str], folder: Path):
    """Every figure of the written sheet against the cell's Liberty files, LEF and ring bench
    record (ixshift/verify/datasheets.py, which reads them apart from the sheet's writer)."""
    from .verify.datasheets import SheetError, check_folder, read_lib
    name = "datasheet figures vs Liberty and LEF"
    try:
        libs = {c: read_lib(libfiles[(j.name, c)].read_text()) for c in corners}
        ring = ROOT / "reports" / "ring.json"
        n, misses = check_folder(folder, j.name, libs, json.loads(ring.read_text()) if ring.exists() else [])
    except (SheetError, OSError, ValueError, KeyError) as e:
        j.add(name, False, f"could not compare: {type(e).__name__}: {e}")
        return
    j.add(name, not misses and n > 0, f"{n} figures, {len(misses)} misses" + (f": {misses[0]}" if misses else ""))


# ---------------------------------------------------------------- stage 4: checks on the views
def sta_check(j: Job, lib_files: list[Path], tmp: Path):
    from .verify.sta import sta_output
    said = sta_output(lib_files, tmp)
    j.add("OpenSTA read_liberty", said.strip() == "",
          f"{len(lib_files)} file(s) ({', '.join(p.name for p in lib_files)}): "
          + ("no warning" if not said.strip() else said.strip().splitlines()[0]))


def vector_check(j: Job, corner: str, build: Path, vfile: Path):
    from .verify.agreement import cell_vectors, logic_cells, vectors_agree
    if not logic_cells([j.design]):
        j.add(f"extracted netlist vs Verilog at {corner}", True, "no inputs and outputs: nothing to compare",
              applies=False)
        return
    same, ver, sp = vectors_agree(j.design, corner, build, vfile, build / "signoff" / "vectors" / corner / j.name)
    n = len(cell_vectors(j.design))
    eq = sum(1 for a, b in zip(ver, sp) if a == b)
    xs = sum(1 for a, b in zip(ver, sp) if a != b and set(a) == {"x"})
    j.add(f"extracted netlist in ngspice vs Verilog model at {corner} ({full(corner)})", same,
          f"{eq}/{n} vectors equal (every single-input change from every input state)"
          + (f", {xs} before the first clock edge, where the model is x" if xs else "")
          + ("" if same else f"; Verilog {' '.join(ver)}; ngspice {' '.join(sp)}"))


def drive_check(j: Job, lib_file: Path, corner: str):
    """A cell with units beyond its drive's default drives the default's largest load at least as
    fast as the default (ixshift/verify/units.py), against the library's committed Liberty.  A
    cell of the default counts gets no line: the check is one of a cell with more units."""
    from .verify.units import against_default, default_of, has_extra_units
    if not has_extra_units(j.req):          # the drive's default counts: no line (README's list)
        return
    name = f"more units than {default_of(j.req).name}: at least as fast at its largest load, {short(corner)}"
    try:
        bad, what = against_default(j.req, lib_file.read_text(), corner)
    except (OSError, ValueError, KeyError, IndexError) as e:
        j.add(name, False, f"could not compare: {type(e).__name__}: {e}")
        return
    j.add(name, not bad, what + (": none slower" if not bad else f": {len(bad)} slower: " + "; ".join(bad)))


def offgrid_check(j: Job, lib_file: Path, corner: str, build: Path):
    from .verify.agreement import OFFGRID_TOL, offgrid_arc
    from .views.liberty import parse
    cell = next(c for c in parse(lib_file.read_text()).find("cell") if c.args[0] == j.name)
    r = offgrid_arc(j.design, cell, corner, build, build.resolve() / "signoff" / "offgrid" / corner / j.name)
    worst = max(e[2] for e in r["errors"].values())
    j.add(f"off-grid arc vs Liberty at {short(corner)} ({corner})", worst <= OFFGRID_TOL,
          f"{r['arc']} at slew {r['slew']:.4g} ns, load {r['load']:.4g} pF: "
          + ", ".join(f"{k} sim {e[0] * 1000:.1f} / lib {e[1] * 1000:.1f} ps ({100 * e[2]:.1f} %)"
                      for k, e in r["errors"].items())
          + f"; worst {100 * worst:.1f} % (tolerance {100 * OFFGRID_TOL:.0f} %)")


# ---------------------------------------------------------------- the run
def tool_versions() -> str:
    """The versions of the tools whose verdicts the sign-off reports, as they say them."""
    import subprocess
    from .verify.kit import PYEXE
    asks = (("KLayout", ["klayout", "-v"], r"KLayout (\S+)"),
            ("its Python module for the kit's decks", [PYEXE, "-c", "import klayout.db as d; print(d.__version__)"],
             r"(\S+)"),
            ("ngspice", ["ngspice", "-v"], r"ngspice-(\S+)"), ("Magic", ["magic", "--version"], r"(\S+)"),
            ("OpenSTA", ["sta", "-version"], r"(\S+)"), ("Icarus Verilog", ["iverilog", "-V"], r"version (\S+)"))
    out = []
    for name, cmd, pat in asks:
        try:
            r = subprocess.run(cmd, capture_output=True, text=True)
            m = re.search(pat, r.stdout + r.stderr)
            out.append(f"{name} {m.group(1) if m else '?'}")
        except (OSError, subprocess.SubprocessError):
            out.append(f"{name} missing")
    return ", ".join(out)


def signoff_md(j: Job, corners: list[str], started: float, tools: str = "") -> str:
    r = j.req
    what = ", ".join(f"{k} {v}" for k, v in (("function", r.function), ("supply", r.supply), ("drive", r.drive),
                                              ("lv_units", r.lv_units), ("hv_units", r.hv_units),
                                              ("guard_ring", r.guard_ring or None)) if v is not None)
    L = [f"# {j.name}: sign-off", "",
         f"Request: {what}; corners {', '.join(corners)}.  Size {j.design.canvas.width / 1000:.2f} x "
         f"{j.design.canvas.height / 1000:.2f} um.  Written by `ixshift` (ixshift/deliver.py) on "
         f"{time.strftime('%Y-%m-%d', time.gmtime(started))}; every line is the tool's own verdict.", ""]
    if tools:
        L += [f"Tools: {tools}; kit {KIT}.", ""]
    L += [c.line() for c in j.checks]
    run = [c for c in j.checks if c.applies]
    L += ["", f"{sum(c.ok for c in run)}/{len(run)} checks pass"
          + (f" ({len(j.checks) - len(run)} not applicable)." if len(run) < len(j.checks) else ".")]
    return "\n".join(L) + "\n"


def fail(jobs: list[Job], stage: str) -> SignoffError:
    lines = [f"{j.name}: {c.name} failed: {c.detail}" for j in jobs for c in j.failed]
    return SignoffError(f"sign-off failed at {stage} ({len(lines)} check(s)); no cell folder was changed\n"
                        + "\n".join(lines))


def install(src: Path, dst: Path):
    """Put a finished cell folder in place: the old one is moved aside first, then removed."""
    dst.parent.mkdir(parents=True, exist_ok=True)
    old = dst.with_name(f".old-{dst.name}")
    if old.exists():
        shutil.rmtree(old)
    if dst.exists():
        os.replace(dst, old)
    os.replace(src, dst)
    if old.exists():
        shutil.rmtree(old)


def places(names: list[str], corners: list[str], lib_name: str | None) -> list[tuple[str, bool]]:
    """What deliver puts under out (path, is it a folder): its work folder, a folder per cell and,
    for a library, the merged files beside lib/."""
    at = [("ixshift-work", True), ("cells", True)] + [(f"cells/{n}", True) for n in names]
    if lib_name:
        at += [(f"{lib_name}.{x}", False) for x in ("lef", "gds", "v")] + [("lib", True)]
        at += [(f"lib/{lib_name}_{c}.lib", False) for c in corners]
    return at


def check_places(out: Path, names: list[str], corners: list[str], lib_name: str | None):
    """A file where deliver puts a folder, or a folder where it puts a file, is refused before
    anything is built: found only at the install, it would cost the whole run."""
    for rel, folder in places(names, corners, lib_name):
        p = Path(out) / rel
        if p.exists() and p.is_dir() != folder:
            raise RequestError(f"out: {shown(p)} is a {'file' if folder else 'folder'}; ixshift writes "
                               f"a {'folder' if folder else 'file'} there")


def deliver(reqs: list[Request], corners, out: Path, jobs: int | None = None,
            lib_name: str | None = None) -> list[Job]:
    """Every view and the sign-off of each request into out/cells/<name>/; with lib_name also the
    merged library files in out/.  Raises SignoffError (nothing installed) when a check fails."""
    started = time.time()
    out = Path(out)
    corners = corner_names(corners)
    n = jobs_knob(jobs)
    names = [r.name for r in reqs]
    if len(set(names)) != len(names):
        raise RequestError(f"requests: a cell is asked for twice ({', '.join(sorted({x for x in names if names.count(x) > 1}))})")
    check_places(out, names, corners, lib_name)
    work = out / "ixshift-work"     # emptied first: a name no folder of the user's has
    if work.exists():
        shutil.rmtree(work)
    build = work / "build"
    js = [Job(r, generate(r)) for r in reqs]
    step = Steps(len(js), started)

    step("build", "CDL, GDS, LEF")
    support = build_files(js, build)
    for j in js:
        access_check(j, build)
        oxide_check(j, build / "cells" / j.name / f"{j.name}.cdl", "request CDL")
    step("drc+lvs", f"kit DRC on one layout and {len(js)} kit LVS run(s) on {n} jobs")
    with ThreadPoolExecutor(n) as ex:
        lvs = [ex.submit(lvs_check, j, support, build) for j in js]
        drc_checks(js, support, build)
        for j, f in zip(js, lvs):
            j.checks.append(f.result())
    if any(j.failed for j in js):
        raise fail(js, "the layout checks (before any simulation)")

    step("extract", "Magic")
    from .sim.extract import extract_cell, own_nodes
    with ThreadPoolExecutor(n) as ex:
        list(ex.map(lambda j: extract_cell(j.design, build), js))
    for j in js:
        pex = build / "cells" / j.name / f"{j.name}.pex.spice"
        oxide_check(j, pex, "extracted netlist")
        text = pex.read_text()
        mos = len(re.findall(r"^X\S*\s.*\bsg13_(?:lv|hv)_[np]mos\b", text, re.M))
        want = len(j.design.circuit.devices)
        ncap = len(re.findall(r"^C", text, re.M))
        j.add("Magic extraction", mos == want,
              f"{mos} MOS devices (request CDL {want}), {ncap} capacitors (C with coupling)")
        if j.design.kind == "WELLTAP":
            stray = own_nodes(j.design, build)
            j.add("wells tied by the tap (Magic)", not stray,
                  f"{len(stray)} NWell or substrate node(s) of its own" + (f": {', '.join(stray)}" if stray else
                                                                          ": both on its supply pins"))
    if any(j.failed for j in js):
        raise fail(js, "extraction")

    step("characterize", f"{len(corners)} corner(s)")
    from .sim.characterize import characterize
    libs = characterize([j.design for j in js], corners, build, n, json_dir=work / "char")

    step("views", "Liberty, Verilog, datasheet")
    new = {j.name: work / "cells" / j.name for j in js}
    for j in js:
        if new[j.name].exists():
            shutil.rmtree(new[j.name])
        new[j.name].mkdir(parents=True)
        for ext in ("cdl", "gds", "lef", "pex.spice"):
            shutil.copyfile(build / "cells" / j.name / f"{j.name}.{ext}", new[j.name] / f"{j.name}.{ext}")
    merged = work / "merged" if lib_name else None
    libfiles = write_liberty(js, libs, new, merged, lib_name or "")
    vc = verilog_corner(corners)
    modules = []
    for j in js:
        modules.append(write_verilog(j, libfiles[(j.name, vc)], vc, new[j.name] / f"{j.name}.v"))
        write_datasheet(j, libfiles, corners, new[j.name])

    step("sign-off", f"OpenSTA, specify vs Liberty, ngspice vs Verilog at {', '.join(SIGNOFF_CORNERS)}, off-grid arcs")

    def views_checks(j):
        sta_check(j, [libfiles[(j.name, c)] for c in corners], build / "signoff" / "sta" / j.name)
        datasheet_check(j, libfiles, corners, new[j.name])
        specify_check(j, new[j.name] / f"{j.name}.v", libfiles[(j.name, vc)], vc, build / "signoff" / "specify" / j.name)
        for c in SIGNOFF_CORNERS:
            vector_check(j, c, build, new[j.name] / f"{j.name}.v")
        if j.design.kind == "CORE" and any(v == "O" for v in j.design.circuit.pininfo.values()):
            for c in corners:
                offgrid_check(j, libfiles[(j.name, c)], c, build)
                drive_check(j, libfiles[(j.name, c)], c)
    with ThreadPoolExecutor(n) as ex:
        list(ex.map(views_checks, js))
    tools = tool_versions()
    for j in js:
        (new[j.name] / "signoff.md").write_text(signoff_md(j, corners, started, tools))
    if any(j.failed for j in js):
        raise fail(js, "the checks on the views")

    if merged is not None:
        write_merged(js, build, merged, lib_name, modules, vc)
    step("install", f"{len(js)} cell folder(s) into {out / 'cells'}")
    for j in js:
        install(new[j.name], out / "cells" / j.name)
    if merged is not None:
        for f in sorted(merged.rglob("*")):
            if f.is_file():
                dst = out / f.relative_to(merged)
                dst.parent.mkdir(parents=True, exist_ok=True)
                os.replace(f, dst)
    step.done()
    return js


def write_merged(js: list[Job], build: Path, merged: Path, lib_name: str, modules: list[str], vc: str):
    """<lib>.lef (the site and every macro), <lib>.gds, <lib>.v (the cells' modules, which the
    same data as merged/lib's Liberty gave); the Liberty per corner is already in merged/lib."""
    from .views.lef import library_lef
    merged.mkdir(parents=True, exist_ok=True)
    atomic_write(merged / f"{lib_name}.lef", library_lef([j.design for j in js]))
    ly = db.Layout()
    ly.dbu = T.DBU
    for j in js:
        src = db.Layout()
        src.read(str(build / "cells" / j.name / f"{j.name}.gds"))
        ly.create_cell(j.name).copy_tree(src.cell(j.name))
    write_gds(ly, merged / f"{lib_name}.gds")
    atomic_write(merged / f"{lib_name}.v", verilog_head(lib_name, f"lib/{lib_name}_{vc}.lib", vc) + "\n".join(modules))


class Steps:
    """One line per stage on stderr: which, elapsed, and the estimate of what is left from the
    stages' measured share of a run (a shifter at three corners on 8 cores, `make bench-cell`)."""
    # share of the wall time of each stage in `make bench-cell` (reports/bench_cell.json)
    SHARE = {"build": 0.005, "drc+lvs": 0.57, "extract": 0.01, "characterize": 0.32, "views": 0.01,
             "sign-off": 0.075, "install": 0.01}

    def __init__(self, cells: int, t0: float):
        self.cells, self.t0, self.seen = cells, t0, []

    def __call__(self, stage: str, what: str):
        el = time.time() - self.t0
        done = sum(self.SHARE[s] for s in self.seen)
        left = f", ~{el / done * (1 - done):.0f} s left" if done > 0.05 else ""
        self.seen.append(stage)
        log(f"[{len(self.seen)}/{len(self.SHARE)}] {stage}: {what} ({self.cells} cell(s)) {el:6.1f} s{left}")

    def done(self):
        log(f"[{len(self.SHARE)}/{len(self.SHARE)}] done in {time.time() - self.t0:.1f} s")


def summary(js: list[Job], out: Path) -> str:
    return "\n".join(f"{j.name}: {j.design.canvas.width / 1000:.2f} x {j.design.canvas.height / 1000:.2f} um, "
                     f"{sum(c.ok for c in j.checks if c.applies)}/{sum(c.applies for c in j.checks)} checks pass "
                     f"-> {out / 'cells' / j.name}/" for j in js)

