"""Measure every figure of figures.yaml, each with the procedure that already measures it
elsewhere, on only the cells and corners the figure names:

  lsup_area          LEF SIZE of ixs_lsup_1 as the build writes it (ixshift.build)
  lsup_cin           input A capacitance of ixs_lsup_1: the larger of a direct ngspice
                     measurement on the extracted netlist (compare.measure_cin, typ) and the
                     committed typical Liberty (lib/ixshift_tt_025C_1v20_3v30.lib) -- met only if both are
  lsup_min_vdd       lowest VDD at which every shifter switches (reports/lowvdd.py, slow)
  lsup_edge_0v90     slowest edge of any shifter at VDD 0.90 V, same bench
  hv_inv_fo4_ratio   ixs_hv_inv_1 FO4 slower / faster edge, typ (compare.py)
  hv_dff_clkq        ixs_hv_dff_1 CLK->Q / sg13g2_dfrbpq_1, slower ratio of the two edges, typ 4 fF
  clamp_area         clamps' LEF area / the kit's and2 (iso0) or or2 (iso1) of the same drive,
                     the kit's largest (drive 2) where it has no such drive; the worst clamp
  lsup_vdd_charge    VDD charge per cycle behind a kit buf_1 / sg13g2_LevelUp's (buf1bench.py),
                     worse of typ and slow
  lsup_delay_buf1    delay from the buf_1's input to X / LevelUp's, worst of both edges, typ and slow
  lseg_area          ixs_lseg_k area / (ixs_lsup_k + ixs_iso0_k), worst drive (reports/lseg.py)
  lseg_delay         ixs_lseg_k delay / the pair's, extracted, slow, worst edge and drive (same)
  make_time_8, make_test_time_8, make_test_time_2
                     run times recorded by .ci/run in build/ci_times.json (None: not measured)
  bench_cell         wall time of `ixshift cell` for one up-shifter variant at typ, slow and fast
                     (`make bench-cell`, reports/bench_cell.json, committed)

measure_all() -> {id: {"value": float | None, "detail": str}} in each target's unit.
`make figures` prints every figure beside its target and the list (python -m ixshift.reports.figures).
"""
from __future__ import annotations

import re
import sys
import time
from pathlib import Path

from .. import figures as F
from ..build import build_cell
from ..cells import generate
from ..corners import full
from ..paths import ROOT
from ..views.liberty import lib_path
from ..request import load
from ..sim.extract import extract_cell
from . import buf1bench, compare, lowvdd, lseg

LIB_TYP = lib_path(ROOT / "lib", full("typ"))
CLAMP_KIT = {"isolate-to-0": "and2", "isolate-to-1": "or2"}
TIMES = {  # id: (record key, at most this many cores, from a clean build folder)
    "make_time_8": ("make", 8, True),
    "make_test_time_8": ("make_test", 8, False),
    "make_test_time_2": ("make_test", 2, False),
}


def liberty_pin_cap(cell: str, pin: str, path: Path = LIB_TYP) -> float:
    """capacitance of a pin in a Liberty file, F (the file's unit is pF, checked)."""
    text = path.read_text()
    if not re.search(r'capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)', text, re.I):
        raise ValueError(f"{path}: capacitive_load_unit is not 1 pF")
    i = text.index(f"cell ({cell})")
    j = text.index(f"pin ({pin})", i)
    m = re.search(r"\bcapacitance\s*:\s*([-0-9.eE+]+)\s*;", text[j:])
    return float(m.group(1)) * 1e-12


def lef_area(name: str, lef: Path) -> float:
    w, h = compare.lef_sizes(lef)[name]
    return w * h


def designs(out: Path) -> dict:
    """The library's designs by name; the shifters, clamps, hv_inv_1 and hv_dff_1 built fresh
    into out (GDS, CDL, LEF), the ones simulated extracted."""
    # the plain cells: a guard ring variant (same circuit, in a ring) is no figure of its own
    ds = {d.circuit.name: d for d in (generate(r) for r in load(ROOT / "library.yaml") if not r.guard_ring)}
    need = [n for n, d in ds.items() if d.req.function in ("up-shift", "isolate-to-0", "isolate-to-1")]
    need += ["ixs_hv_inv_1", "ixs_hv_dff_1"]
    for n in need:
        build_cell(ds[n].req, out)
    for n in need:
        if ds[n].req.function not in ("isolate-to-0", "isolate-to-1"):
            extract_cell(ds[n], out)
    return ds


def measure_all(out: Path, jobs: int = 3) -> dict:
    out = Path(out).resolve()
    t0 = time.time()
    ds = designs(out)
    res: dict[str, dict] = {}
    cell_lef = lambda n: out / "cells" / n / f"{n}.lef"

    # areas from the LEF the build writes
    a = lef_area("ixs_lsup_1", cell_lef("ixs_lsup_1"))
    res["lsup_area"] = {"value": a, "detail": f"ixs_lsup_1 LEF SIZE {a:.2f} um2"}
    worst, parts = 0.0, []
    for n, d in sorted(ds.items()):
        if d.req.function in CLAMP_KIT:
            kit = f"sg13g2_{CLAMP_KIT[d.req.function]}_{min(d.req.drive, 2)}"
            q = lef_area(n, cell_lef(n)) / lef_area(kit, compare.KIT_LEF)
            worst = max(worst, q)
            parts.append(f"{n}/{kit} {q:.2f}")
    res["clamp_area"] = {"value": worst, "detail": ", ".join(parts)}

    # input capacitance: ngspice on the extracted netlist, and the committed Liberty
    lsup = ds["ixs_lsup_1"]
    c_sim = compare.measure_cin(compare.our_dut(lsup, out), "typ", out / "figures" / "cin")
    c_lib = liberty_pin_cap("ixs_lsup_1", "A")
    res["lsup_cin"] = {"value": max(c_sim, c_lib) * 1e15,
                       "detail": f"ngspice extracted typ {c_sim * 1e15:.2f} fF; lib/ixshift_tt_025C_1v20_3v30.lib "
                                 f"{c_lib * 1e15:.2f} fF (the committed Liberty, from the last `make views`)"}

    # low VDD, slow corner, every shifter
    low = lowvdd.run_all([d for d in ds.values() if d.req.function == "up-shift"], out, jobs)
    mins = [r["min_vdd"] for r in low]
    res["lsup_min_vdd"] = {"value": None if None in mins else max(mins),
                           "detail": ", ".join(f"{r['cell']} {r['min_vdd']} V" for r in low)}
    edges = []
    for r in low:
        x = r["levels"][0.90]
        edges.append(max(x["tplh"], x["tphl"]) * 1e9 if x["ok"] else float("inf"))
    res["lsup_edge_0v90"] = {"value": max(edges),
                             "detail": ", ".join(f"{r['cell']} {e:.2f} ns" for r, e in zip(low, edges))}

    # compare procedure: hv_inv_1 and hv_dff_1 beside the kit's, typ
    cr = compare.compare([ds["ixs_hv_inv_1"], ds["ixs_hv_dff_1"]], ["typ"], out, jobs)
    inv = cr["sim"]["ixs_hv_inv_1|typ"]
    hi, lo = max(inv["tplh_fo4"], inv["tphl_fo4"]), min(inv["tplh_fo4"], inv["tphl_fo4"])
    res["hv_inv_fo4_ratio"] = {"value": hi / lo, "detail": f"FO4 {cr['fo4']['typ'] * 1e15:.2f} fF: tpLH "
                               f"{inv['tplh_fo4'] * 1e12:.0f} ps, tpHL {inv['tphl_fo4'] * 1e12:.0f} ps"}
    ff, kit = cr["sim"]["ixs_hv_dff_1|typ"], cr["sim"]["sg13g2_dfrbpq_1|typ"]
    q = {k: ff[f"{k}_c4"] / kit[f"{k}_c4"] for k in ("tplh", "tphl")}
    res["hv_dff_clkq"] = {"value": max(q.values()), "detail": ", ".join(
        f"{k} {ff[f'{k}_c4'] * 1e12:.0f} / {kit[f'{k}_c4'] * 1e12:.0f} ps" for k in q)}

    # behind a kit buf_1, beside LevelUp
    bb = buf1bench.run_all(out, jobs, lsup)
    rq = buf1bench.ratios(bb)
    qv = {c: rq[(c, "q_vdd")] for c in buf1bench.CORNERS}
    res["lsup_vdd_charge"] = {"value": max(qv.values()),
                              "detail": ", ".join(f"{c} {v:.3f}" for c, v in qv.items())}
    qd = {(c, k): rq[(c, k)] for c in buf1bench.CORNERS for k in ("tplh", "tphl")}
    res["lsup_delay_buf1"] = {"value": max(qd.values()),
                              "detail": ", ".join(f"{c} {k} {v:.3f}" for (c, k), v in qd.items())}

    # the enable-gated up-shifter against the up-shifter + clamp pair (extracted, slow)
    rows = lseg.run_all(out, jobs)
    wa, wd, da, dd = lseg.worst_ratios(rows)
    res["lseg_area"] = {"value": wa, "detail": da}
    res["lseg_delay"] = {"value": wd, "detail": dd}

    # run times: recorded by .ci/run, never by this run
    for fid, (key, cores, clean) in TIMES.items():
        r = F.latest_record(key, cores, clean)
        res[fid] = ({"value": None, "detail": f"not measured in this run: no successful `{key}` record on "
                                              f"<= {cores} cores{' from clean' if clean else ''} in {F.times_file()}"}
                    if r is None else
                    {"value": r["seconds"] / 60, "detail": f"{r['seconds']:.0f} s on {r['cores']} cores, "
                                                          f"commit {r['commit']}, {r['date']} ({F.times_file()})"})
    res["bench_cell"] = bench_cell_figure()
    res["_seconds"] = time.time() - t0
    return res


def bench_cell_figure(path: Path | None = None) -> dict:
    """bench_cell: the committed report of `make bench-cell` (a benchmark, not a timed test), in
    minutes; not measured when the report is missing, ran another command or on more than 8 cores."""
    import json
    from . import bench_cell as B
    path = path or B.REPORT
    if not path.exists():
        return {"value": None, "detail": f"no {path.name}: run `make bench-cell`"}
    r = json.loads(path.read_text())
    want = " ".join(B.COMMAND + ["--out", "<empty folder>"])
    if r.get("command") != want or r.get("cores", 99) > 8:
        return {"value": None, "detail": f"{path.name} ran `{r.get('command')}` on {r.get('cores')} cores, "
                                         f"not `{want}` on <= 8"}
    return {"value": r["seconds"] / 60, "detail": f"{r['seconds']:.0f} s on {r['cores']} cores (JOBS {r['jobs']}), "
                                                  f"commit {r['commit']}, {r['date']} (reports/{path.name})"}


def main(argv=None) -> int:
    from ..cmdline import parser
    a = parser("ixshift.reports.figures", __doc__, lib=None, out=str(F.build_dir()), jobs=True).parse_args(argv)
    figs = F.load()
    res = measure_all(Path(a.out), a.jobs or 3)
    listed = {r["id"] for r in figs["unmet"]}
    for fid, t in figs["targets"].items():
        r = res[fid]
        v = "not measured" if r["value"] is None else f"{r['value']:.4g}"
        ok = {True: "met", False: "MISSED", None: "not measured"}[F.meets(t, r["value"])]
        print(f"{fid:18s} {t['op']} {t['value']:g} {t['unit']:4s} measured {v:>12s}  {ok:12s} "
              f"{'listed' if fid in listed else 'not listed'}  [{r['detail']}]")
    print(f"measured in {res['_seconds']:.0f} s\n")
    print(F.table(figs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
