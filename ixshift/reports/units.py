"""`make units`: which unit counts make a cell at least as fast as its drive's default, verified.

A request may ask for more units on a side than its drive's default (lv_units, hv_units); the
family deals them over its stages (ixshift/cells, common.deal).  Drive grows by adding units (the
bipolar/BiCMOS LSI thesis, ch. 2), so a count is offered only where the cell it makes drives the
default's largest load at least as fast as the default (shared case c-units-drive).  This run
finds those counts:

  for every family with unit counts, supply, drive and side (the other side at its default),
  every count from the default up to the width limit (template.MAX_CELL_W) that the family's own
  rules do not refuse (cells.unusable), and the default itself: the cell as `ixshift cell` draws
  it, the kit's LVS between taps against its request CDL (a count whose LVS does not match is not
  verified), Magic-extracted, each timing arc simulated with the characterization's own procedure
  (combinational.simulate_arc: the pre-driver's edge, one copy per input slew of the arc's table)
  at the default's largest load (its max_capacitance), at typ, slow and fast.  A count is
  verified when none of its delays (cell_rise, cell_fall, every arc, slew and corner) is larger
  than the default's (ixshift.verify.units.slower).

Writes ixshift/cells/units.yaml (per family, supply, drive and side: the verified counts and the
digest of each one's request CDL, which tests/test_units_drive.py compares with the generator, so
a change of the dealing cannot keep a stale list) and reports/units.md (each count's slowest
delay against the default's).  The request check refuses the other counts (cells.unusable).

  python -m ixshift.reports.units [--out build] [-j N]
"""
from __future__ import annotations

import hashlib
import json
import subprocess
import sys
import time
from pathlib import Path

import yaml

from ..build import build_cell
from ..cells import generate, min_units, unusable
from ..corners import full
from ..paths import ROOT
from ..progress import jobs as jobs_knob
from ..progress import pmap
from ..sim.cellinfo import info, loads, slews
from ..sim.characterize import pex_of
from ..sim.extract import extract_cell
from ..sim.procedures.combinational import simulate_arc
from ..verify.arrays import SUPPORT
from ..verify.units import slower

TABLE = ROOT / "ixshift" / "cells" / "units.yaml"
REPORT = ROOT / "reports" / "units.md"
CORNERS = ("typ", "slow", "fast")
# (function, supply) of every family with unit counts (the first release's, request.FUNCTIONS)
# The inverters are not run (ixshift/cells/inv.py ONE_STAGE): cells.unusable offers every
# inverter count that fits.
FAMILIES = (("up-shift", "mixed"), ("enable-gated-up-shift", "mixed"), ("down-shift", "hv"),
            ("isolate-to-0", "hv"), ("isolate-to-1", "hv"), ("buf", "lv"), ("buf", "hv"))
DRIVES = (1, 2, 4)


def key(function: str, supply: str, drive: int, side: str) -> str:
    return f"{function} {supply} {drive} {side}"


def digest(req) -> str:
    """The request CDL's digest: what the verified count was, as the generator draws it today."""
    return hashlib.sha256(generate(req).circuit.cdl().encode()).hexdigest()[:16]


def candidates() -> dict[str, list]:
    """key -> [default request, then each count past it that fits and the family's rules take]."""
    from dataclasses import replace
    from ..request import _fields, cell_width, width_limit
    out = {}
    for f, supply in FAMILIES:
        for drive in DRIVES:
            base = _fields({"function": f, "supply": supply, "drive": drive})
            for side, need in sorted(min_units(base).items()):
                reqs, n = [base], need + 1
                while True:
                    r = replace(base, **{side: n})
                    if cell_width(r) > width_limit(r)[0]:
                        break
                    if not unusable(r, verified=False):
                        reqs.append(r)
                    n += 1
                if len(reqs) > 1:
                    out[key(f, supply, drive, side)] = reqs
    return out


def measure(req, out: Path, load: float) -> dict:
    """(arc, kind, slew, corner) -> delay ns of the request's extracted cell at `load` pF, after the
    kit's LVS of the cell between taps against its request CDL; {"error": why} when the LVS does
    not match or a step fails (the count is then not verified)."""
    from ..request import make
    from ..verify.library import lvs_one
    try:
        d = build_cell(req, out)
        _, lvs, _ = lvs_one((d.circuit.name, [req] + [make(x) for x in SUPPORT], out))
        if not lvs or any(v != "Match" for v in lvs.values()):
            return {"error": f"kit LVS: {lvs}"}
        return _delays(d, out, load)
    except Exception as e:              # recorded as not verified, with its reason
        return {"error": f"{type(e).__name__}: {str(e).splitlines()[0] if str(e) else ''}"}


def _delays(d, out: Path, load: float) -> dict:
    extract_cell(d, out)
    ci = info(d)
    pex = pex_of(ci.name, out)
    res = {}
    for corner in CORNERS:
        for arc in ci.arcs:
            pts = [(k, s, load) for k, s in enumerate(slews(ci, arc.pin))]
            run = out.resolve() / "units" / ci.name / corner
            r = simulate_arc(ci, arc, full(corner), pex, run, pts, stem=f"arc_{arc.pin}_{arc.out}")
            for k, s, _ in pts:
                res[(f"{arc.pin}->{arc.out}", "cell_rise", s, corner)] = r[k]["drise"]
                res[(f"{arc.pin}->{arc.out}", "cell_fall", s, corner)] = r[k]["dfall"]
    return res


def run(out: Path, jobs: int | None = None) -> dict:
    from ..request import make
    cands = candidates()
    for x in SUPPORT:
        build_cell(make(x), out)
    def largest(req) -> float:          # the default's largest load (its max_capacitance)
        ci = info(generate(req))
        return loads(ci, ci.outputs[0])[-1]
    loads_of = {k: largest(v[0]) for k, v in cands.items()}
    work = {}          # each cell once (a default serves both its sides)
    for k, v in cands.items():
        for r in v:
            work.setdefault(r.name, (r, loads_of[k]))
    # the largest cells first: they take longest
    order = sorted(work.values(), key=lambda t: -len(generate(t[0]).circuit.devices))
    got = dict(zip([r.name for r, _ in order],
                   pmap(lambda t: measure(t[0], out, t[1]), order, "units", jobs, what=lambda t: t[0].name)))
    table, rows = {}, {}
    for k, v in cands.items():
        base = got[v[0].name]
        if "error" in base:
            raise RuntimeError(f"{v[0].name}, the default of {k}: {base['error']}")
        side = k.split()[-1]
        ok, dig = [getattr(v[0], side) or min_units(v[0])[side]], {}
        rows[k] = []
        for r in v[1:]:
            new = got[r.name]
            if "error" in new:
                rows[k].append((getattr(r, side), r.name, None, new["error"], None))
                continue
            bad = slower({(f"{a} {c}", kind, s): t for (a, kind, s, c), t in new.items()},
                         {(f"{a} {c}", kind, s): t for (a, kind, s, c), t in base.items()})
            ratio, where = worst(new, base)
            rows[k].append((getattr(r, side), r.name, ratio, where, len(bad)))
            if not bad:
                ok.append(getattr(r, side))
                dig[getattr(r, side)] = digest(r)
        table[k] = {"load_pF": loads_of[k], "verified": ok, "cdl": dig}
    return {"table": table, "rows": rows}


def worst(new: dict, base: dict) -> tuple[float, tuple]:
    """The largest ratio of a delay of `new` to the same delay of `base`, and its key."""
    key = max(sorted(base), key=lambda q: new[q] / base[q])
    return new[key] / base[key], key


def commit() -> str:
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip() or "unknown"
    except OSError:
        return "unknown"


def write(res: dict, seconds: float, jobs: int):
    head = (f"# Generated by `make units` (ixshift/reports/units.py) at {commit()}: the unit counts verified\n"
            f"# at least as fast as the drive's default at its largest load (typ, slow, fast; every arc and\n"
            f"# input slew), with the digest of each one's request CDL.  Do not edit: run it again.\n")
    TABLE.write_text(head + yaml.safe_dump(res["table"], sort_keys=True, width=100))
    L = ["# Unit counts against the drive's default (generated by `make units`, ixshift/reports/units.py)", "",
         f"Run at {commit()}, {seconds:.0f} s on {jobs} jobs.  Each count past the default that the family's "
         "rules take (ixshift.cells.unusable) and that fits the width limit, as `ixshift cell` draws it, "
         "Magic-extracted, every arc at every input slew of its table, at the default's largest load, "
         "typ / slow / fast (the characterization's own arc procedure).  **worst**: the largest ratio of "
         "one of its delays to the default's same delay, and which; **slower**: how many of its delays "
         "exceed the default's (0 = verified, offered by the request check).", ""]
    for k, rows in res["rows"].items():
        t = res["table"][k]
        L += [f"## {k} (default {t['verified'][0]}, load {t['load_pF']:g} pF)", ""]
        if not rows:
            L += ["No count past the default fits or the family's rules take none.", ""]
            continue
        L += ["| count | cell | worst | where | slower |", "|---|---|---|---|---|"]
        for n, name, ratio, where, nbad in rows:
            if ratio is None:
                L.append(f"| {n} | {name} | - | not measured: {where} | - |")
                continue
            arc, kind, s, c = where
            L.append(f"| {n} | {name} | {ratio:.3f} | {arc} {kind} slew {s:g} ns {c} | {nbad} |")
        L += ["", f"Verified: {', '.join(str(x) for x in t['verified'])}.", ""]
    REPORT.write_text("\n".join(L) + "\n")


def main(argv=None) -> int:
    from ..cmdline import parser
    a = parser("ixshift.reports.units", __doc__, lib=None, jobs=True).parse_args(argv)
    t = time.time()
    out = Path(a.out) / "units"
    res = run(out, a.jobs)
    write(res, time.time() - t, jobs_knob(a.jobs))
    (out / "results.json").write_text(json.dumps({k: [list(map(str, r)) for r in v] for k, v in res["rows"].items()},
                                                 indent=1))
    print(f"wrote {TABLE} and {REPORT} in {time.time() - t:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
