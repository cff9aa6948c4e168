"""The kit's DRC and LVS on the whole library: one merged DRC layout, per-cell LVS in parallel."""
from __future__ import annotations

import json
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db

from .. import template as T
from .arrays import Lib, abutment_array, harness, harness_cdl, missing_pairings, port_order
from ..build import atomic_write, designs, write_gds
from ..cells import Design
from ..request import Request
from ..progress import Progress
from ..progress import jobs as jobs_knob
from .kit import by_owner, check_fused_wells, check_nw_b1, run_drc, run_lvs

HARNESS_GAP = 20000   # harness rows are 20 um apart in the DRC layout



def _drc_layout(ds: list[Design], out: Path, partners: set[str] | None = None):
    """One GDS: every cell between taps (one harness per row, 20 um apart) and the abutment
    array above them, each cell read from its GDS under out/cells.  Returns the path and the
    harness bounding boxes (um) by cell."""
    lib = Lib(ds, out)
    top = lib.layout.create_cell("DRC_ALL")
    boxes = {}
    y = 0
    for d in ds:
        if d.kind == "WELLTAP":
            continue
        h = harness(lib, d.circuit.name)
        top.insert(db.CellInstArray(h.cell_index(), db.Trans(0, y)))
        boxes[d.circuit.name] = db.DBox(h.dbbox()).moved(db.DVector(0, y * T.DBU))
        y += h.bbox().height() + HARNESS_GAP
    ab = abutment_array(lib, partners=partners)
    top.insert(db.CellInstArray(ab.cell_index(), db.Trans(0, y + HARNESS_GAP)))
    boxes["<abutment array>"] = db.DBox(ab.dbbox()).moved(db.DVector(0, (y + HARNESS_GAP) * T.DBU))
    path = out / "verify" / "drc_all.gds"
    write_gds(lib.layout, path)
    return path, boxes, {"NW.b1 (ixshift check)": check_nw_b1(lib.layout, top),
                         "fused 1.2 V / 3.3 V NWell (ixshift check)": check_fused_wells(lib.layout, top),
                         "edge pairing not in the abutment array (ixshift check)":
                             len(missing_pairings(lib, ab, partners))}


def drc_library(reqs: list[Request], out: Path, partners: set[str] | None = None) -> dict[str, dict[str, int]]:
    """Kit DRC (no density) over one merged layout; prints per cell and rule, returns errors.
    `partners`: see verify.arrays.abutment_array (None: every cell beside every cell)."""
    t = time.time()
    ds = designs(reqs)
    path, boxes, ours = _drc_layout(ds, out, partners)
    res = run_drc(path, "DRC_ALL", out / "verify" / "drc")
    per = by_owner(res, boxes, "<outside>")
    for rule, n in ours.items():
        if n:
            per.setdefault("<all>", {})[rule] = n
    summary = {"cells": len(boxes) - 1, "errors": per, "seconds": round(time.time() - t, 1)}
    atomic_write(out / "verify" / "drc_summary.json", json.dumps(summary, indent=1))
    for n in boxes:
        print(f"DRC {n}: " + ("clean" if n not in per else ", ".join(f"{r} x{c}" for r, c in per[n].items())))
    for n in per:
        if n not in boxes:
            print(f"DRC {n}: " + ", ".join(f"{r} x{c}" for r, c in per[n].items()))
    print(f"DRC: {sum(sum(v.values()) for v in per.values())} errors, {time.time() - t:.1f} s")
    return per


PORTS = "<ports>"   # the key of the port-order check among a cell's LVS results


def lvs_cell(d: Design, support: list[Design], build: Path, run: Path) -> dict[str, str]:
    """The per-cell LVS: the cell between taps, read from its written GDS and CDL under
    `build`, through the kit's deck (every circuit pair and the deck's verdict line, the pin
    nets paired by name: ixshift.verify.kit.run_lvs), plus PORTS: the .SUBCKT line of the
    written CDL in the views' port order (arrays.port_order).  Every value must be 'Match'."""
    ds = [d] + [x for x in support if x.circuit.name != d.circuit.name]
    by = {x.circuit.name: x for x in ds}
    lib = Lib(ds, build)
    top = harness(lib, d.circuit.name)
    gds = run / f"H_{d.circuit.name}.gds"
    write_gds(lib.layout, gds)
    taps = {s: by[f"ixs_{s}_tap"] for s in ("lv", "hv")}
    cdl = run / f"H_{d.circuit.name}.cdl"
    atomic_write(cdl, harness_cdl(d, taps, by, lib=lib))
    res = run_lvs(gds, cdl, top.name, run / "out")
    res[PORTS] = port_order(lib.cdl(d.circuit.name), d)
    return res


def lvs_one(args) -> tuple[str, dict[str, str], float]:
    name, reqs, out = args
    t = time.time()
    ds = designs(reqs)
    d = next(x for x in ds if x.circuit.name == name)
    return name, lvs_cell(d, ds, out, out / "verify" / "lvs" / name), time.time() - t


def lvs_library(reqs: list[Request], out: Path, jobs: int | None = None) -> dict[str, dict]:
    """The kit's LVS for every cell (between taps) against its request CDL, in parallel."""
    t = time.time()
    ds = designs(reqs)
    names = [d.circuit.name for d in ds if d.kind != "WELLTAP"]
    jobs = jobs_knob(jobs)
    prog = Progress(len(names), f"LVS on {jobs} jobs")
    bad = {}
    results = {}
    with ProcessPoolExecutor(jobs) as ex:
        for name, res, secs in ex.map(lvs_one, [(n, reqs, out) for n in names]):
            ok = all(v == "Match" for v in res.values())
            results[name] = {"result": res, "seconds": round(secs, 1)}
            print(f"LVS {name}: {'match' if ok else res} ({secs:.1f} s)", flush=True)
            prog.step(name)
            if not ok:
                bad[name] = res
    atomic_write(out / "verify" / "lvs_summary.json", json.dumps(results, indent=1))
    print(f"LVS: {len(names) - len(bad)}/{len(names)} match, {time.time() - t:.1f} s")
    return bad
