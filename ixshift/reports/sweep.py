"""`make sweep`: the up-shifter and both clamps at the first SPAN + 1 unit counts per
side that the request check offers from the minimum, and what each extra unit buys.

Variants: drive 1 of each function.  The minima are asked of the cell families' registry
(ixshift.cells.min_units), so the sweep follows any change of the unit.  Each side is swept with
the other side at its minimum (the up-shifter has two sides, lv_units and hv_units; the clamps
only hv_units); every variant names both of its counts (e.g. ixs_lsup_1_lv2_hv9).

Per variant, all from files written into <out>/sweep/ (ignored):
  * cell area from its LEF SIZE;
  * on-grid Via1 access points per signal pin, from its LEF (ixshift.views.lefread.access_points,
    the check tests/test_lef.py asserts);
  * a small block using the variant BLOCK_N times (kit sg13g2_buf_1 drivers in kit rows; for
    the clamps, an ixs_lsup_1 before each), placed and routed by OpenROAD with flow/sweep.tcl,
    which calls the procs of flow/ixshift.tcl as the mixed demo does: connected pins without an
    access point, OpenROAD's #stdCellPinNoAp / #stdCellPinCnt, the access points OpenROAD made
    per pin of the variant, DRT violations, routed wirelength;
  * A -> X delay, typ corner, on the Magic-extracted netlist, at 4 fF and at FO4, with the bench
    of `make compare` (ixshift.reports.compare: measure_cin, measure), in the same run;
  * with --verify, the kit's DRC and LVS (ixshift.verify.library) on the written files.

Writes reports/sweep.md and reports/sweep.png.

  python -m ixshift.reports.sweep [--out build] [--steps build,verify,route,sim,report] [-j N]
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from ..build import build_cell
from ..cells import generate, min_units
from ..paths import KIT, ROOT
from ..progress import jobs as jobs_knob
from ..progress import pmap
from ..request import Request, accepted_units, make
from ..verify.arrays import SUPPORT

FUNCTIONS = ("up-shift", "isolate-to-0", "isolate-to-1")
DRIVE = 1
SPAN = 6          # the minimum to the minimum + SPAN units per side (issue 12)
BLOCK_N = 4       # uses of the variant in its block
TECH_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
KIT_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
IXS_LEF = ROOT / "lef/ixshift.lef"
TCL = ROOT / "flow/sweep.tcl"


# in the DRC's abutment array each variant stands beside itself and these (both orientations,
# both sides, rows above and below); the library's own array puts the default-count cells, whose
# edges the variants share, beside every cell
ABUT_PARTNERS = {"ixs_lv_inv_1", "ixs_hv_inv_1", "ixs_hv_tap", "ixs_lv_tap"}


def variants(functions=FUNCTIONS, span: int = SPAN) -> list[Request]:
    """Every variant, in order: per function, per side, the first span + 1 counts the request
    check offers from the minimum (ixshift.request.accepted_units: counts a family cannot make
    faster than its default are not offered), the all-minimum variant once."""
    out: list[Request] = []
    for f in functions:
        base = make({"function": f, "drive": DRIVE})
        mins = min_units(base)
        for side in sorted(mins):
            for n in accepted_units({"function": f, "drive": DRIVE}, side)[:span + 1]:
                r = make({"function": f, "drive": DRIVE, **dict(mins, **{side: n})})
                if r not in out:
                    out.append(r)
    return out


def support() -> list[Request]:
    return [make(d) for d in SUPPORT]


def units(r: Request) -> dict:
    return {k: v for k, v in (("lv_units", r.lv_units), ("hv_units", r.hv_units)) if v is not None}


# ------------------------------------------------------------------ LEF figures
def lef_figures(name: str, out: Path) -> dict:
    from ..views.lefread import access_points, parse
    m = parse((out / "cells" / name / f"{name}.lef").read_text())[name]
    w, h = m["size"]
    pins = {p: len(access_points(m, p)) for p, u in m["use"].items() if u == "SIGNAL"}
    return {"width": w, "height": h, "area": round(w * h, 4), "access": pins}


# ------------------------------------------------------------------ the routed block
def block_netlist(r: Request, name: str, top: str) -> str:
    """BLOCK_N uses of the variant, each driven from a kit sg13g2_buf_1 (1.2 V logic); for a
    clamp, through an ixs_lsup_1 first, with one SLEEP for all."""
    n = BLOCK_N
    clamp = r.function != "up-shift"
    ports = [f"A{i}" for i in range(n)] + [f"X{i}" for i in range(n)] + (["SLEEP"] if clamp else [])
    L = [f"// unit-count sweep block for {name} (ixshift/reports/sweep.py)",
         f"module {top} ({', '.join(ports)});"]
    L += [f"  input A{i};" for i in range(n)] + [f"  output X{i};" for i in range(n)]
    if clamp:
        L.append("  input SLEEP;")
    L.append("  wire " + ", ".join([f"a{i}" for i in range(n)] + ([f"h{i}" for i in range(n)] if clamp else [])) + ";")
    for i in range(n):
        L.append(f"  sg13g2_buf_1 drv{i} (.A(A{i}), .X(a{i}));")
        if clamp:
            L.append(f"  ixs_lsup_1 lsx{i} (.A(a{i}), .X(h{i}));")
            L.append(f"  {name} dut{i} (.A(h{i}), .SLEEP(SLEEP), .X(X{i}));")
        else:
            L.append(f"  {name} ls{i} (.A(a{i}), .X(X{i}));")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def route_block(r: Request, out: Path) -> dict:
    """The variant's block through OpenROAD (flow/sweep.tcl); the counts from its log."""
    from ..flow.demo import drc_report_count, parse_openroad_log
    name = r.name
    run = (out / "route" / name).resolve()
    run.mkdir(parents=True, exist_ok=True)
    top = "sweep_" + name
    (run / f"{top}.v").write_text(block_netlist(r, name, top))
    w = lef_figures(name, out)["width"]
    # the shifters in one row pair with a tap column between each pair (<= 26 um apart),
    # the clamps' block needs room for the ixs_lsup_1 beside them
    if r.function != "up-shift":
        from ..views.lefread import parse
        w = parse(IXS_LEF.read_text())["ixs_lsup_1"]["size"][0]
    shifters = BLOCK_N * w
    core_w = round((shifters + 6 * 1.92 + 40.0) / 0.48) * 0.48
    env = dict(os.environ, TECH_LEF=str(TECH_LEF), KIT_LEF=str(KIT_LEF), IXS_LEF=str(IXS_LEF),
               VAR_LEF=str((out / "cells" / name / f"{name}.lef").resolve()),
               NETLIST=str(run / f"{top}.v"), TOP=top, VARIANT=name, CORE_W=f"{core_w:.2f}",
               HV_ROWS="1" if r.function == "up-shift" else "2", OUT=str(run))
    log = run / "openroad.log"
    t = time.time()
    with open(log, "w") as f:
        p = subprocess.run(["openroad", "-exit", "-no_splash", "-no_init", str(TCL)], cwd=run, env=env,
                           stdout=f, stderr=subprocess.STDOUT)
    text = log.read_text()
    if p.returncode != 0 or "IXS: done" not in text:
        tail = "\n".join(text.splitlines()[-20:])
        raise RuntimeError(f"{name}: openroad exited {p.returncode}; log {log}:\n{tail}")
    res = parse_openroad_log(text)
    res["drt_report_violations"] = drc_report_count(run / "drt_violations.rpt")
    wl = re.findall(r"Total wire length = ([\d.]+) um", text)
    res["wirelength_um"] = float(wl[-1]) if wl else None
    res["variant_access"] = {p: int(n) for p, n in re.findall(r"^IXS: variant pin (\S+) access points (\d+)", text, re.M)}
    res["pdn_power"] = dict(re.findall(r"^IXS: pdn check_power_grid (\w+) (\w+)", text, re.M))
    res["variant_orients"] = re.search(r"^IXS: variant orientations (.*)$", text, re.M).group(1).split()[::2]
    res["seconds"] = round(time.time() - t, 1)
    res["core_w"] = core_w
    return res


def route_ok(res: dict) -> bool:
    return (res.get("pin_no_ap") == 0 and res.get("iterm_no_ap") == 0 and res.get("drt_violations") == 0
            and res.get("drt_report_violations") == 0 and res.get("domain_check") is True
            and res.get("power_grid") == {"VDD": "clean", "VSS": "clean", "VDDH": "clean"}
            and all(n > 0 for n in res.get("variant_access", {}).values()) and bool(res.get("variant_access")))


# ------------------------------------------------------------------ delay
def delays(ds, out: Path, jobs: int) -> dict:
    """A -> X at typ, 4 fF and FO4, on the extracted netlists (the `make compare` bench)."""
    from ..sim.extract import extract_cell
    from .compare import CIN_REF, kit_dut, measure, measure_cin, our_dut
    pmap(lambda d: extract_cell(d, out), ds, "extract", jobs, what=lambda d: d.circuit.name)
    run = (out / "sim").resolve()
    cin = measure_cin(kit_dut(CIN_REF), "typ", run)
    res = pmap(lambda d: measure(our_dut(d, out), "typ", 4 * cin, run), ds, "delay", jobs,
               what=lambda d: d.circuit.name)
    return {"fo4_f": 4 * cin, "cells": {d.circuit.name: r for d, r in zip(ds, res)}}


# ------------------------------------------------------------------ run
def sweep(out: Path, steps: list[str], jobs: int | None = None, functions=FUNCTIONS,
          span: int = SPAN) -> dict:
    """The sweep into out (= <build>/sweep); returns the results (also out/results.json)."""
    from ..verify.library import drc_library, lvs_library
    jobs = jobs_knob(jobs)
    out = Path(out)
    vs = variants(functions, span)
    reqs = vs + support()
    res_path = out / "results.json"
    S = json.loads(res_path.read_text()) if res_path.exists() else {}
    S["variants"] = {r.name: {"function": r.function, "drive": r.drive, **units(r),
                              "min": min_units(r)} | S.get("variants", {}).get(r.name, {}) for r in vs}
    S["span"], S["block_n"] = span, BLOCK_N
    if set(steps) - {"report"}:
        S["jobs"] = jobs
    V = S["variants"]
    t0 = time.time()
    times = S.setdefault("seconds", {})

    def save():
        out.mkdir(parents=True, exist_ok=True)
        res_path.write_text(json.dumps(S, indent=1) + "\n")

    if "build" in steps:
        # a variant the generator refuses is a row of the report (and a failure), not a lost sweep
        ds = pmap(lambda r: _try(build_cell, r, out), reqs, "build", 1, what=lambda r: r.name)
        for r, d in zip(reqs, ds):
            if isinstance(d, dict):
                if r not in vs:
                    raise RuntimeError(f"{r.name}: {d['error']}")
                V[r.name]["build_error"] = d["error"]
            elif r in vs:
                V[r.name].pop("build_error", None)
                V[r.name]["devices"] = len(d.circuit.devices)
                V[r.name].update(lef_figures(r.name, out))
        times["build"] = round(time.time() - t0, 1)
        save()
    built = [r for r in vs if "build_error" not in V[r.name]]
    reqs = built + support()
    if "verify" in steps:
        t = time.time()
        drc = drc_library(reqs, out, partners=ABUT_PARTNERS)
        lvs = lvs_library(reqs, out, jobs)
        S["drc_errors"] = drc
        S["lvs_bad"] = lvs
        for r in built:
            V[r.name]["drc"] = drc.get(r.name, {})
            V[r.name]["lvs"] = "match" if r.name not in lvs else lvs[r.name]
        times["verify"] = round(time.time() - t, 1)
        save()
    if "route" in steps:
        t = time.time()
        got = pmap(lambda r: _try(route_block, r, out), built, "route", jobs, what=lambda r: r.name)
        for r, g in zip(built, got):
            V[r.name]["route"] = g
        times["route"] = round(time.time() - t, 1)
        save()
    if "sim" in steps:
        t = time.time()
        d = delays([generate(r) for r in built], out, jobs)
        S["fo4_f"] = d["fo4_f"]
        for n, m in d["cells"].items():
            V[n]["delay"] = {k: m[k] for k in ("tplh_c4", "tphl_c4", "tplh_fo4", "tphl_fo4")}
        times["sim"] = round(time.time() - t, 1)
        save()
    if "report" in steps:
        (ROOT / "reports").mkdir(exist_ok=True)
        plot(S, ROOT / "reports" / "sweep.png")
        (ROOT / "reports" / "sweep.md").write_text(report(S))
    save()
    return S


def _try(fn, *a):
    try:
        return fn(*a)
    except Exception as e:       # one failed block is a row of the report, not a lost sweep
        return {"error": str(e)[-1500:]}


def failures(S: dict) -> list[str]:
    bad = []
    for n, v in S["variants"].items():
        if "build_error" in v:
            bad.append(f"{n}: not built: {v['build_error']}")
            continue
        if "drc" in v and v["drc"]:
            bad.append(f"{n}: DRC {v['drc']}")
        if "lvs" in v and v["lvs"] != "match":
            bad.append(f"{n}: LVS {v['lvs']}")
        if "route" in v and not route_ok(v["route"]):
            bad.append(f"{n}: route {v['route'].get('error') or {k: v['route'].get(k) for k in ('pin_no_ap', 'iterm_no_ap', 'drt_violations', 'power_grid', 'variant_access')}}")
    for owner, e in S.get("drc_errors", {}).items():
        if owner not in S["variants"]:
            bad.append(f"DRC {owner}: {e}")
    return bad


# ------------------------------------------------------------------ report
SHORT = {"up-shift": "lsup", "isolate-to-0": "iso0", "isolate-to-1": "iso1"}


def _series(S):
    """(function, side) -> variants of that axis, in unit order (the all-minimum one in both)."""
    out = {}
    for n, v in S["variants"].items():
        for side, m in v["min"].items():
            others = {k: x for k, x in v["min"].items() if k != side}
            if "build_error" not in v and all(v.get(k) == x for k, x in others.items()):
                out.setdefault((v["function"], side), []).append(n)
    for k in out:
        out[k].sort(key=lambda n: S["variants"][n][k[1]])
    return out


def plot(S: dict, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(8, 8), sharex=True)
    for (f, side), names in _series(S).items():
        vs = [S["variants"][n] for n in names]
        x = [v["area"] for v in vs]
        lab = f"{SHORT[f]} {side.split('_')[0]}"
        mk = "o" if side == "hv_units" else "s"
        acc = [min(v["access"].values()) for v in vs]
        a1.plot(x, acc, mk + "-", label=f"{lab}: LEF, fewest of any pin")
        rts = [v.get("route", {}) for v in vs]
        if all(r.get("variant_access") for r in rts):
            per = [{p: n / len(r["variant_orients"]) for p, n in r["variant_access"].items()} for r in rts]
            a1.plot(x, [min(d.values()) for d in per], mk + ":", label=f"{lab}: OpenROAD, fewest of any pin")
            a1.plot(x, [d["X"] for d in per], mk + "--", label=f"{lab}: OpenROAD, output X")
        if all("delay" in v for v in vs):
            a2.plot(x, [max(v["delay"]["tplh_c4"], v["delay"]["tphl_c4"]) * 1e12 for v in vs], mk + "-",
                    label=f"{lab}: 4 fF")
            a2.plot(x, [max(v["delay"]["tplh_fo4"], v["delay"]["tphl_fo4"]) * 1e12 for v in vs], mk + "--",
                    label=f"{lab}: FO4")
    a1.set_ylabel("Via1 access points per pin\n(OpenROAD: per orientation)")
    a1.legend(fontsize=6, ncol=2)
    a1.grid(alpha=0.3)
    a2.set_ylabel("A->X delay, worse edge, typ (ps)")
    a2.set_xlabel("cell area (um2)")
    a2.legend(fontsize=6, ncol=2)
    a2.grid(alpha=0.3)
    fig.suptitle(f"Unit-count sweep, drive {DRIVE}: minimum to minimum + {S['span']} units per side")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def report(S: dict) -> str:
    fo4 = S.get("fo4_f")
    L = ["# Unit-count sweep (generated by `make sweep`, ixshift/reports/sweep.py)", "",
         f"Drive {DRIVE} of the up-shifter and both clamps, each side from its minimum "
         "(`ixshift.cells.min_units`, the cell families' registry) through the first "
         f"{S['span'] + 1} counts the request check offers (`ixshift.request.accepted_units`), "
         "the other side at its minimum. Extra units are dealt over every stage in proportion to "
         "the default's (ixshift.cells.common.deal); counts whose cell is not at least as fast as "
         "the default at its largest load are not offered (reports/units.md), so the up-shifter "
         "has no lv count past its minimum.", "",
         "![sweep](sweep.png)", "",
         "Columns: area from the LEF SIZE; **LEF AP**: on-grid Via1 access points per signal pin "
         "counted from the LEF (ixshift.views.lefread.access_points, what tests/test_lef.py "
         "asserts); **OR AP**: the valid access points OpenROAD's pin_access stored for each pin "
         "of the variant's master, summed over its unique instance classes (the orientations in "
         "brackets: clamps placed R0 and MX have one class each; the plot divides by their count); the "
         f"block uses the variant {S['block_n']} times (flow/sweep.tcl with the procs "
         "of flow/ixshift.tcl; kit sg13g2_buf_1 drivers, and an ixs_lsup_1 before each clamp): "
         "**no AP**: connected pins of the block without an access point, **#stdCellPinNoAp/Cnt**: "
         "OpenROAD's own pin-access count over the block's unique instances, **DRT**: detailed-route "
         "violations, **WL**: routed wirelength. Delay: A -> X, typ (mos_tt, 1.20 / 3.30 V, 25 C), "
         "Magic-extracted netlist, the `make compare` bench (input ramp 20-80 % 96.6 ps), "
         "at 4 fF and at FO4" + (f" ({fo4 * 1e15:.2f} fF, 4 x the kit sg13g2_inv_1 input)" if fo4 else "")
         + "; tpLH / tpHL = output rising / falling. DRC: the kit deck, flat, no density, on one merged "
         "layout of every variant between taps and in the abutment array; LVS: the kit deck per "
         "variant between taps (circuit pairs and the deck's own verdict).", "",
         "| variant | lv | hv | area um2 | LEF AP per pin | OR AP per pin | no AP | #stdCellPinNoAp/Cnt | DRT | WL um "
         "| tpLH/tpHL 4 fF ps | tpLH/tpHL FO4 ps | DRC | LVS |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for n, v in S["variants"].items():
        if "build_error" in v:
            L.append(f"| {n} | {v.get('lv_units', '')} | {v.get('hv_units', '')} | not built: "
                     f"{v['build_error'][-120:]} |" + " |" * 11)
            continue
        rt = v.get("route", {})
        if "error" in rt:
            rcols = ["error", "error", "error", "error", "error"]
        elif rt:
            rcols = [" ".join(f"{p} {k}" for p, k in sorted(rt["variant_access"].items()))
                     + f" ({'/'.join(rt['variant_orients'])})",
                     str(rt["iterm_no_ap"]), f"{rt['pin_no_ap']}/{rt['pin_count']}",
                     str(rt["drt_violations"]), f"{rt['wirelength_um']:.0f}" if rt.get("wirelength_um") else "?"]
        else:
            rcols = ["-"] * 5
        dl = v.get("delay")
        dcols = ([f"{dl['tplh_c4'] * 1e12:.0f} / {dl['tphl_c4'] * 1e12:.0f}",
                  f"{dl['tplh_fo4'] * 1e12:.0f} / {dl['tphl_fo4'] * 1e12:.0f}"] if dl else ["-", "-"])
        drc = ("clean" if not v["drc"] else ", ".join(f"{r} x{c}" for r, c in v["drc"].items())) if "drc" in v else "-"
        L.append(f"| {n} | {v.get('lv_units', '')} | {v.get('hv_units', '')} | {v['area']:.2f} | "
                 + " ".join(f"{p} {k}" for p, k in sorted(v["access"].items())) + " | "
                 + " | ".join(rcols + dcols) + f" | {drc} | {v.get('lvs', '-') if isinstance(v.get('lvs'), str) else v.get('lvs', '-')} |")
    L += ["", "## What the extra units buy (from the table)", ""]
    for (f, side), names in _series(S).items():
        a, b = S["variants"][names[0]], S["variants"][names[-1]]
        if "delay" not in a or "delay" not in b:
            continue
        da, db_ = a["delay"], b["delay"]
        L.append(f"- {SHORT[f]} {side.split('_')[0]} {a[side]} -> {b[side]}: area {a['area']:.2f} -> "
                 f"{b['area']:.2f} um2; at 4 fF tpLH {da['tplh_c4'] * 1e12:.0f} -> {db_['tplh_c4'] * 1e12:.0f} ps, "
                 f"tpHL {da['tphl_c4'] * 1e12:.0f} -> {db_['tphl_c4'] * 1e12:.0f} ps; at FO4 tpLH "
                 f"{da['tplh_fo4'] * 1e12:.0f} -> {db_['tplh_fo4'] * 1e12:.0f} ps, tpHL "
                 f"{da['tphl_fo4'] * 1e12:.0f} -> {db_['tphl_fo4'] * 1e12:.0f} ps; fewest LEF access points "
                 f"of a pin {min(a['access'].values())} -> {min(b['access'].values())}.")
        best = []
        for k, lab in (("tplh_c4", "tpLH 4 fF"), ("tphl_c4", "tpHL 4 fF"), ("tplh_fo4", "tpLH FO4"),
                       ("tphl_fo4", "tpHL FO4")):
            n = min(names, key=lambda n: S["variants"][n]["delay"][k])
            best.append(f"{lab} at {S['variants'][n][side]}")
        L.append(f"  Fastest {side.split('_')[0]} count per delay: " + ", ".join(best) + ".")
    L += ["", "Where the units go: every stage grows with the count (the up-shifter's input branches, "
          "NB pull-downs, MP2 and output fingers; the clamps' NAND2 / NOR2 copies and output "
          "inverter), so the cell drives a larger load; at the fixed 4 fF and FO4 loads of this "
          "table a bigger cell is partly self-load. The comparison at the default's largest load, "
          "which the request check rests on, is reports/units.md.", ""]
    bad = failures(S)
    L += ["## Verdict", ""]
    L += [f"- {b}" for b in bad] or [f"Every one of the {len(S['variants'])} variants is kit-DRC clean, "
                                       "LVS-matched and routes with 0 violations and every pin accessed."]
    L += ["", "Run times (s): " + ", ".join(f"{k} {v}" for k, v in S.get("seconds", {}).items())
          + f" on JOBS={S.get('jobs')}.", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    from ..cmdline import parser
    ap = parser("ixshift.reports.sweep", __doc__, lib=None, jobs=True)
    ap.add_argument("--steps", default="build,verify,route,sim,report")
    a = ap.parse_args(argv)
    out = Path(a.out)
    out = (out if out.is_absolute() else ROOT / out) / "sweep"
    S = sweep(out, a.steps.split(","), a.jobs)
    bad = failures(S)
    print(f"sweep: {len(S['variants'])} variants, {len(bad)} failing" + "".join(f"\n  {b}" for b in bad))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
