"""Mixed demonstration block (issue 10 item 4): kit sg13g2_stdcell logic from RTL beside Ixshift
rows, through ORFS unchanged (flow/mixed/config.mk and the hooks in flow/orfs/, which call
flow/ixshift.tcl), then the checks: pin access and route violations from ORFS's logs,
check_power_grid on VDD/VSS/VDDH, a merged GDS with the kit's DRC (flat, --no_density), the kit's
LVS verdict, OpenSTA over both Liberty files, Icarus with both Verilog libraries, a picture and
reports/mixed.md.

  python -m ixshift.flow.mixed [--out build/mixed] [--gds build/ixshift.gds] [--cells build/cells]
                               [--steps orfs,final,gds,drc,lvs,sim,upf,png,report] [--report-dir reports]

Everything is built into --out (ignored); only the report and its PNG are written to --report-dir.
Exit 1 when a figure misses (the list is printed).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from ..corners import VDDHS, corner_name, full, pt
from ..paths import ROOT
from ..views.liberty import lib_path
from ..progress import jobs
from . import demo

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT = demo.PDK / "libs.ref/sg13g2_stdcell"
KIT_GDS = KIT / "gds/sg13g2_stdcell.gds"
KIT_LEF = KIT / "lef/sg13g2_stdcell.lef"
KIT_CDL = KIT / "cdl/sg13g2_stdcell.cdl"
KIT_V = KIT / "verilog/sg13g2_stdcell.v"
KIT_UDP = KIT / "verilog/sg13g2_udp.v"
KIT_LIB = KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
IXS_LIB = lib_path(ROOT / "lib", full("typ"))
# Sign-off: OpenSTA at typ and at the kit's slow and fast corners (its sg13g2_stdcell Liberty
# exists at VDD 1.08 V 125 C and 1.32 V -40 C only), each with our Liberty of the same process,
# temperature and VDD at every VDDH of the grid (ixshift/corners.py).
KIT_LIBS = {"tt": KIT_LIB, "ss": KIT / "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
            "ff": KIT / "lib/sg13g2_stdcell_fast_1p32V_m40C.lib"}
SIGNOFF = [full("typ")] + [corner_name(p, v, vh) for p, v in (("ss", 1.08), ("ff", 1.32)) for vh in VDDHS]
CONFIG = ROOT / "flow/mixed/config.mk"
MIXED = ROOT / "flow/mixed"
TOP = "ixs_mixed"
PHYS = re.compile(r"_(fill|decap)_\d+$|_tap$")


def orfs_dirs(work: Path) -> dict[str, Path]:
    sub = Path("ihp-sg13g2") / TOP / "base"
    return {k: work / k / sub for k in ("logs", "results", "reports", "objects")}


# ------------------------------------------------------------------ ORFS
def run_orfs(out: Path, gds: Path, jobs: int) -> Path:
    """`make -C $FLOW_HOME DESIGN_CONFIG=flow/mixed/config.mk` from synthesis to the final
    report, in out/orfs (removed first, so nothing stale is read).  Returns the work dir."""
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    cmd = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
           f"NUM_CORES={jobs}", f"IXS_GDS={gds}", f"IXS_BUILD={out}"]
    log = out / "orfs.log"
    with open(log, "w") as f:
        p = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT)
    if p.returncode != 0:
        tail = log.read_text().splitlines()[-40:]
        raise RuntimeError(f"ORFS exited {p.returncode}; log {log}:\n" + "\n".join(tail))
    return work


def parse_orfs(work: Path) -> dict:
    """Figures from ORFS's own logs: Yosys cell counts, pin access and the last detailed-route
    violation count (5_2_route.log), the route DRC report, our IXS lines (grid checks, domain
    check), the CTS buffers."""
    d = orfs_dirs(work)
    logs, reps = d["logs"], d["reports"]
    route = (logs / "5_2_route.log").read_text()
    r = demo.parse_openroad_log(route + "\nIXS: connected signal pins checked for access: 0\n")
    res = {k: r[k] for k in ("pin_no_ap", "pin_count", "macro_no_ap", "drt_violations")}
    rpt = reps / "5_route_drc.rpt"
    res["drt_report_violations"] = demo.drc_report_count(rpt) if rpt.exists() else None
    final = (logs / "6_report.log").read_text()
    res["power_grid"] = dict(re.findall(r"^IXS: final check_power_grid (\w+) (\w+)", final, re.M))
    m = re.search(r"^IXS: final supply pins not on their net: (\d+)", final, re.M)
    res["supply_open"] = int(m.group(1)) if m else None
    fill = (logs / "5_3_fillcell.log").read_text()
    res["domain_check"] = bool(re.search(r"^IXS: domain check clean", fill, re.M))
    m = re.search(r"^IXS: (\d+) SUB-to-VSS bridges", fill, re.M)
    res["sub_bridges"] = int(m.group(1)) if m else None
    stat = (reps / "synth_stat.txt").read_text()
    cells = dict((c, int(n)) for n, _, c in re.findall(r"^\s+(\d+)\s+([\d.E+]+)\s+(\w+)\s*$", stat, re.M))
    res["synth_kit_cells"] = sum(n for c, n in cells.items() if c.startswith("sg13g2_"))
    res["synth_ixs_cells"] = {c: n for c, n in cells.items() if c.startswith("ixs_")}
    cts = (logs / "4_1_cts.log").read_text()
    res["cts_clocks"] = re.findall(r"\[INFO CTS-0010\]\s+Clock net \"?(\S+?)\"? has", cts) or \
        re.findall(r"Clock net \"(\S+)\"", cts)
    m = re.findall(r"\[INFO CTS-0018\]\s+Created (\d+) clock buffers", cts)
    res["cts_buffers"] = sum(map(int, m)) if m else 0
    res["cts_buffer_masters"] = sorted(set(re.findall(r"(sg13g2_\w*buf\w*|ixs_\w+)", " ".join(
        re.findall(r"^.*(?:CTS-0024|CTS-0049|Buffer|buffer list).*$", cts, re.M)))))
    times = {}
    for f in sorted(logs.glob("*.log")):
        m = re.search(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)", f.read_text())
        if m:
            h = int(m.group(1) or 0)
            times[f.stem] = round(h * 3600 + int(m.group(2)) * 60 + float(m.group(3)), 1)
    res["stage_seconds"] = times
    return res


# ------------------------------------------------------------------ after ORFS
def kit_models(out: Path) -> Path:
    """The kit's Verilog with each specify block replaced by plain assigns (out/sim/): Icarus 13
    stops on them ("sorry: ifnone with an edge-sensitive path is not supported").  Their delays
    are all 0; the timing checks drive the cells' delayed_<pin> copies of the inputs, which
    become `assign delayed_<pin> = <pin>;`."""
    text = KIT_V.read_text()

    def one(m):
        body = m.group(0)
        pins = sorted(set(re.findall(r"\bdelayed_(\w+)", body)))
        return "\n".join(f"\tassign delayed_{p} = {p};" for p in pins)
    stripped, n = re.subn(r"^\s*specify\b.*?^\s*endspecify\b", one, text, flags=re.M | re.S)
    if n == 0:
        raise RuntimeError(f"no specify block found in {KIT_V}")
    d = out / "sim"
    d.mkdir(parents=True, exist_ok=True)
    f = d / "sg13g2_stdcell_nospecify.v"
    f.write_text(f"// {KIT_V} with its {n} specify blocks replaced (ixshift/flow/mixed.py)\n" + stripped)
    return f


def run_final(out: Path, work: Path) -> None:
    """flow/mixed/final.tcl on 6_final.odb: connections, ports, simulation netlist."""
    env = dict(os.environ, RESULTS=str(orfs_dirs(work)["results"]), OUT=str(out))
    p = subprocess.run(["openroad", "-exit", "-no_splash", "-no_init", str(MIXED / "final.tcl")],
                       cwd=out, env=env, capture_output=True, text=True)
    (out / "final.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise RuntimeError(f"final.tcl failed:\n{p.stdout[-3000:]}{p.stderr[-2000:]}")


def run_sta(out: Path, work: Path, corner: str) -> dict:
    """flow/mixed/sta.tcl at one corner: the kit's Liberty of its process corner and ours."""
    kit, ixs = KIT_LIBS[pt(corner)], lib_path(ROOT / "lib", corner)
    env = dict(os.environ, RESULTS=str(orfs_dirs(work)["results"]), OUT=str(out), CORNER=corner,
               KIT_LIB=str(kit), IXS_LIB=str(ixs))
    p = subprocess.run(["openroad", "-exit", "-no_splash", "-no_init", str(MIXED / "sta.tcl")],
                       cwd=out, env=env, capture_output=True, text=True)
    (out / f"sta_{corner}.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise RuntimeError(f"sta.tcl {corner} failed:\n{p.stdout[-3000:]}{p.stderr[-2000:]}")
    return {**parse_sta(p.stdout), "libs": [kit.name, ixs.name]}


def _ns(v: str, scale: float = 1e9):
    """sta::worst_slack_cmd answers in seconds (scale 1e9), get_property slack in the Liberty's
    ns (scale 1); None for an unconstrained (infinite) slack."""
    try:
        x = float(v)
    except ValueError:
        return None
    return None if abs(x) > 1e29 else round(x * scale, 3)


def parse_sta(text: str) -> dict:
    s = re.search(r"IXS_WNS_SETUP (\S+)", text)
    h = re.search(r"IXS_WNS_HOLD (\S+)", text)
    clocks = {}
    for kind, clk, v in re.findall(r"^IXS_CLK_(SETUP|HOLD) (\S+) (\S+)", text, re.M):
        clocks.setdefault(clk, {})[kind.lower()] = _ns(v, 1)
    xing = {}
    for kind, inst, rest in re.findall(r"^IXS_XING_(SETUP|HOLD) (\S+) (.*)$", text, re.M):
        parts = rest.split()
        xing.setdefault(inst, {})[kind.lower()] = None if parts[0] == "none" else {
            "slack_ns": _ns(parts[0], 1), "from": parts[1], "to": parts[2]}
    return {"setup_ns": _ns(s.group(1)) if s else None, "hold_ns": _ns(h.group(1)) if h else None,
            "clocks": clocks, "crossings": xing}


def count_cells(out: Path) -> dict:
    conn = demo.read_conn(out, TOP)
    kit = [m for _, m, _ in conn if m.startswith("sg13g2_")]
    ixs = [m for _, m, _ in conn if m.startswith("ixs_")]
    return {"instances": len(conn),
            "kit_logic": sum(1 for m in kit if not PHYS.search(m)),
            "kit_physical": sum(1 for m in kit if PHYS.search(m)),
            "ixs_logic": sum(1 for m in ixs if not PHYS.search(m)),
            "ixs_physical": sum(1 for m in ixs if PHYS.search(m)),
            "ixs_masters": sorted({m for m in ixs if not PHYS.search(m)})}


# ------------------------------------------------------------------ UPF (issue 10 item 6)
def try_upf(out: Path, work: Path) -> dict:
    """flow/mixed/upf.tcl, twice: the power intent (flow/mixed/mixed.upf) on the synthesized mixed
    netlist with its explicit shifters and clamps taken out, and the same intent
    (flow/mixed/demo_ixs.upf) on flow/demo.v, which has one row height.  26Q2 has no eval_upf
    command; initialize_floorplan evaluates the UPF.  What was inserted, or the tools' messages,
    go to the report."""
    runs = {"mixed": {"UPF": str(MIXED / "mixed.upf")},
            "ixsonly": {"UPF": str(MIXED / "demo_ixs.upf"), "NETLIST": str(ROOT / "flow/demo.v"),
                        "TECH_LEF": str(demo.TECH_LEF), "IXS_LEF": str(demo.IXS_LEF)}}
    res = {"inserted": {}, "lines": [], "messages": [], "errors": [], "exit": []}
    for mode, extra in runs.items():
        env = dict(os.environ, MODE=mode, RESULTS=str(orfs_dirs(work)["results"]), OUT=str(out),
                   KIT_LIB=str(KIT_LIB), IXS_LIB=str(IXS_LIB), **extra)
        p = subprocess.run(["openroad", "-exit", "-no_splash", "-no_init", str(MIXED / "upf.tcl")],
                           cwd=out, env=env, capture_output=True, text=True)
        text = p.stdout + p.stderr
        (out / f"upf_{mode}.log").write_text(text)
        res["messages"] += [f"{mode}: {m}" for m in re.findall(r"^\[(?:ERROR|WARNING) (?:UPF|IFP)-\d+\].*$", text, re.M)]
        res["errors"] += [f"{mode}: {m}" for m in re.findall(r"^Error: .*$", text, re.M)]
        res["inserted"].update({k: int(v) for k, v in re.findall(r"^IXS_UPF_INSERTED (\w+) (\d+)", text, re.M)})
        res["lines"] += re.findall(r"^IXS_UPF (.*)$", text, re.M)
        res["exit"].append(p.returncode)
    return res


# ------------------------------------------------------------------ main
def figures_missed(S: dict) -> list[str]:
    """Every figure of issue 10 item 4 that the run did not meet (empty: all met)."""
    bad = []
    o = S.get("orfs", {})
    if not o:
        return ["ORFS not run"]
    if o.get("synth_kit_cells", 0) < 300:
        bad.append(f"kit cells after Yosys {o.get('synth_kit_cells')} < 300")
    if o.get("pin_no_ap") != 0 or o.get("macro_no_ap") != 0:
        bad.append(f"pins without access {o.get('pin_no_ap')}")
    if o.get("drt_violations") != 0 or o.get("drt_report_violations"):
        bad.append(f"detailed-route violations {o.get('drt_violations')}")
    if o.get("power_grid") != {"VDD": "clean", "VSS": "clean", "VDDH": "clean"}:
        bad.append(f"check_power_grid {o.get('power_grid')}")
    if o.get("supply_open") != 0:
        bad.append(f"supply pins not on their net {o.get('supply_open')}")
    if not o.get("domain_check"):
        bad.append("cells outside their rows")
    if not o.get("sub_bridges"):
        bad.append(f"guard ring SUB pins not tied to VSS ({o.get('sub_bridges')} bridges)")
    if o.get("cts_buffers", 0) < 1:
        bad.append("no clock tree on clk_lv")
    if S.get("drc_total") != 0:
        bad.append(f"kit DRC {S.get('drc_total')} errors")
    if S.get("nw_b1") or S.get("nw_fused"):
        bad.append(f"NW.b1 {S.get('nw_b1')} / fused wells {S.get('nw_fused')}")
    lvs = S.get("lvs", {})
    if not lvs or set(lvs.values()) != {"Match"}:
        bad.append(f"LVS {lvs}")
    sta = S.get("sta", {})
    if sta.get("setup_ns") is None or sta.get("hold_ns") is None:
        bad.append("STA: no constrained path")
    elif sta["setup_ns"] < 0 or sta["hold_ns"] < 0:
        bad.append(f"STA slack setup {sta['setup_ns']} / hold {sta['hold_ns']} ns")
    for c in ("clk_lv", "clk_hv"):
        if sta.get("clocks", {}).get(c, {}).get("setup") is None:
            bad.append(f"STA: clock {c} has no constrained path")
    xs = sta.get("crossings", {})
    if len(xs) != 8 or any(not v.get("setup") or v["setup"]["slack_ns"] is None
                           or not v["setup"]["to"].startswith("reg_hv") for v in xs.values()):
        bad.append(f"STA: not every crossing through a shifter is timed into the 3.3 V register ({len(xs)} found)")
    so = S.get("signoff", {})
    if sorted(so) != sorted(SIGNOFF):
        bad.append(f"STA sign-off corners run: {sorted(so)}")
    for c, r in so.items():
        if r.get("setup_ns") is None or r.get("hold_ns") is None or r["setup_ns"] < 0 or r["hold_ns"] < 0:
            bad.append(f"STA {c}: setup {r.get('setup_ns')} / hold {r.get('hold_ns')} ns")
        if len([v for v in r.get("crossings", {}).values() if v.get("setup") and v.get("hold")]) != 8:
            bad.append(f"STA {c}: not every crossing timed")
    sim = S.get("sim", {})
    if not sim or sim.get("error") or sim.get("fails") or sim.get("checks", 0) < 4:
        bad.append(f"simulation {sim.get('error') or sim.get('fail_lines') or sim.get('checks')}")
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default="build/mixed")
    ap.add_argument("--gds", default="build/ixshift.gds", help="the library GDS (make build)")
    ap.add_argument("--cells", default="build/cells", help="the cells' CDLs (make build)")
    ap.add_argument("--steps", default="orfs,final,gds,drc,lvs,sim,upf,png,report")
    ap.add_argument("--report-dir", default="reports")
    ap.add_argument("--jobs", type=int, default=jobs())
    a = ap.parse_args(argv)
    rel = lambda p: (ROOT / p) if not Path(p).is_absolute() else Path(p)
    out, gds, cells, rdir = rel(a.out), rel(a.gds), rel(a.cells), rel(a.report_dir)
    for f, what in ((gds, "the library GDS"), (cells, "the cells' CDLs")):
        if not f.exists():
            print(f"[mixed] {f} missing ({what}): run `make build` first")
            return 1
    steps = a.steps.split(",")
    out.mkdir(parents=True, exist_ok=True)
    summ = out / "summary.json"
    S = json.loads(summ.read_text()) if summ.exists() and "orfs" not in steps else {}
    t0 = time.time()
    work = out / "orfs"

    def stamp(name):
        S.setdefault("seconds", {})[name] = round(time.time() - t0, 1)
        summ.write_text(json.dumps(S, indent=1))
        print(f"[mixed] {name} done at {S['seconds'][name]} s", flush=True)

    if "orfs" in steps:
        run_orfs(out, gds, min(a.jobs, 8))
        S["orfs"] = parse_orfs(work)
        stamp("orfs")
    if "final" in steps:
        run_final(out, work)
        S["signoff"] = {c: run_sta(out, work, c) for c in SIGNOFF}
        S["sta"] = S["signoff"][full("typ")]
        S["cells"] = count_cells(out)
        stamp("final")
    if "gds" in steps:
        res = orfs_dirs(work)["results"]
        demo.merge_gds(out, gds, top_name=TOP, def_path=res / "6_final.def",
                       extra_gds=(KIT_GDS,), extra_lefs=(KIT_LEF,))
        stamp("gds")
    if "drc" in steps:
        from ..verify.kit import check_fused_wells, check_nw_b1, run_drc
        import klayout.db as db
        res = run_drc(out / f"{TOP}.gds", TOP, out / "drc")
        S["drc"] = {r: len(v) for r, v in res.items() if v}
        S["drc_total"] = sum(S["drc"].values())
        S["drc_where"] = {r: [f"{b.left:.2f},{b.bottom:.2f}" for b in v[:3]] for r, v in res.items() if v}
        # how many markers touch the kit / Ixshift row edge (the kit's top VDD rail)
        d = (orfs_dirs(work)["results"] / "6_final.def").read_text()
        units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", d).group(1))
        y_edge = int(re.search(r"^ROW IXS_LV_0 \S+ \d+ (\d+)", d, re.M).group(1)) / units
        on_edge = sum(1 for v in res.values() for b in v if b.bottom - 0.5 <= y_edge <= b.top + 0.5)
        S["drc_edge"] = {"y_um": y_edge, "on_edge": on_edge}
        ly = db.Layout()
        ly.read(str(out / f"{TOP}.gds"))
        S["nw_b1"] = check_nw_b1(ly, ly.cell(TOP))
        S["nw_fused"] = check_fused_wells(ly, ly.cell(TOP))
        stamp("drc")
    if "lvs" in steps:
        from ..verify.kit import run_lvs
        cdl = demo.write_spice(out, cells, top=TOP, extra_cdl=KIT_CDL)
        S["lvs"] = run_lvs(out / f"{TOP}.gds", cdl, TOP, out / "lvs")
        stamp("lvs")
    if "sim" in steps:
        srcs = (MIXED / "tb_mixed.v", MIXED / "mixed_core.v", out / f"{TOP}.sim.v",
                ROOT / "verilog/ixshift.v", kit_models(out), KIT_UDP)
        try:
            S["sim"] = demo.run_sim(out, ROOT / "verilog/ixshift.v", tb="tb_mixed", sources=srcs)
        except RuntimeError as e:
            S["sim"] = {"error": str(e)[:600]}
        stamp("sim")
    if "upf" in steps:
        S["upf"] = try_upf(out, work)
        stamp("upf")
    if "png" in steps:
        from ..layout.render import png
        rdir.mkdir(parents=True, exist_ok=True)
        png(str(out / f"{TOP}.gds"), TOP, str(rdir / "mixed.png"), 1000, 1000)
        stamp("png")
    S["missed"] = figures_missed(S)
    if "report" in steps:
        rdir.mkdir(parents=True, exist_ok=True)
        (rdir / "mixed.md").write_text(report(S))
        stamp("report")
    summ.write_text(json.dumps(S, indent=1))
    if S["missed"]:
        print("[mixed] FAILED:\n  " + "\n  ".join(S["missed"]))
        return 1
    print("[mixed] every figure met")
    return 0


def report(S: dict) -> str:
    o, c, sta, sim = S.get("orfs", {}), S.get("cells", {}), S.get("sta", {}), S.get("sim", {})
    f = lambda v: "none" if v is None else f"{v:.3f} ns"
    L = ["# Mixed block: kit logic beside Ixshift rows (generated by `make mixed-demo`, ixshift/flow/mixed.py)", "",
         "RTL (flow/mixed/mixed_core.v: 24-bit counter, 16-bit LFSR, 4-state machine, accumulator, "
         "CRC-8) synthesised into the kit's sg13g2_stdcell by ORFS; its 8 registered outputs go "
         "through `ixs_lsup_*` up-shifters and isolate-to-0 / isolate-to-1 clamps (bit 2 through one "
         "enable-gated up-shifter `ixs_lseg_1` instead) into eight `ixs_hv_dff_1`; register bit 0 "
         "comes back through a down-shifter `ixs_lsdn_1` as the 1.2 V output Y "
         "(flow/mixed/mixed.v). One of each guard ring cell stands in (`ixs_lsup_1_gr`, "
         "`ixs_lseg_1_gr`, `ixs_iso0_1_gr`, `ixs_iso1_1_gr`, `ixs_lsdn_1_gr`), their SUB tied to "
         "VSS by flow/ixshift.tcl. SLEEP and CLK_HV are 3.3 V top pins. ORFS ran "
         "unchanged with flow/mixed/config.mk (its hooks call flow/ixshift.tcl; flow/README.md).", "",
         "![routed block](mixed.png)", "",
         "| figure | value |", "|---|---|",
         f"| kit cells after Yosys (synth_stat) | {o.get('synth_kit_cells')} |",
         f"| Ixshift cells instantiated | {sum(o.get('synth_ixs_cells', {}).values())} ({', '.join(f'{k} {v}' for k, v in o.get('synth_ixs_cells', {}).items())}) |",
         f"| routed instances | {c.get('instances')}: kit {c.get('kit_logic')} logic + {c.get('kit_physical')} fill/decap, "
         f"Ixshift {c.get('ixs_logic')} logic + {c.get('ixs_physical')} tap/fill/decap |",
         f"| guard ring SUB pins tied to VSS (ixs::tie_sub Metal1 bridges) | {o.get('sub_bridges')} |",
         f"| clock tree on clk_lv (kit buffers) | {o.get('cts_buffers')} buffers; CLK_HV not buffered (dont_touch 3.3 V net) |",
         f"| pins without access (#stdCellPinNoAp, 5_2_route.log) | {o.get('pin_no_ap')} of {o.get('pin_count')} |",
         f"| detailed-route violations (last DRT-0199; 5_route_drc.rpt) | {o.get('drt_violations')}; {o.get('drt_report_violations')} |",
         f"| check_power_grid on the final block | {', '.join(f'{k} {v}' for k, v in o.get('power_grid', {}).items())} |",
         f"| supply pins not on their net | {o.get('supply_open')} |",
         f"| every cell in its own rows | {'yes' if o.get('domain_check') else 'NO'} |",
         f"| kit DRC on the merged GDS (run_drc.py flat, --no_density) | {S.get('drc_total')} errors |",
         f"| NW.b1 / fused 1.2 V-3.3 V NWell (our checks) | {S.get('nw_b1')} / {S.get('nw_fused')} |",
         f"| kit LVS (run_lvs.py flat, --top_lvl_pins): deck's own verdict | "
         f"{S.get('lvs', {}).get('<deck>', 'not run')} (\"Comparison mode:\" line); circuit pairs: "
         f"{', '.join(f'{k} {v}' for k, v in S.get('lvs', {}).items() if k != '<deck>')} |",
         f"| OpenSTA typ (both Liberty files, 6_final.spef): worst setup / hold slack | {f(sta.get('setup_ns'))} / {f(sta.get('hold_ns'))} |"]
    for clk, v in sta.get("clocks", {}).items():
        L.append(f"| OpenSTA {clk}: worst setup / hold slack | {f(v.get('setup'))} / {f(v.get('hold'))} |")
    so = S.get("signoff", {})
    if so:
        worst = min(so, key=lambda c: so[c].get("setup_ns") if so[c].get("setup_ns") is not None else -1e9)
        L.append(f"| OpenSTA sign-off, {len(so)} corners (table below): worst setup / hold slack | "
                 f"{f(so[worst].get('setup_ns'))} at {worst} / "
                 f"{f(min((r['hold_ns'] for r in so.values() if r.get('hold_ns') is not None), default=None))} |")
    xs = sta.get("crossings", {})
    if xs:
        worst = min((v["setup"]["slack_ns"] for v in xs.values() if v.get("setup")), default=None)
        L.append(f"| crossings timed (clk_lv -> shifter -> clamp -> clk_hv register, 5 ns) | "
                 f"{sum(1 for v in xs.values() if v.get('setup'))} of {len(xs)}, worst setup slack {f(worst)} |")
    if sim.get("error"):
        L.append(f"| Icarus gate-level simulation | not run: {sim['error'][:200]} |")
    elif sim:
        L.append(f"| Icarus gate-level simulation (kit sg13g2_stdcell.v with its zero-delay specify blocks replaced by assigns + verilog/ixshift.v, RTL reference) | "
                 f"{sim['checks'] - sim['fails']} of {sim['checks']} checks pass |")
    L.append(f"| ORFS stages (s) | {', '.join(f'{k} {v}' for k, v in o.get('stage_seconds', {}).items())} |")
    L.append(f"| run time (cumulative, s) | {', '.join(f'{k} {v}' for k, v in S.get('seconds', {}).items())} |")
    if so:
        L += ["", "## Sign-off corners (OpenSTA, 6_final.spef, flow/mixed/sta.tcl)", "",
              "The kit's sg13g2_stdcell Liberty exists at typ 1.20 V 25 C, slow 1.08 V 125 C and fast "
              "1.32 V -40 C; each runs with our Liberty of the same process, temperature and VDD at "
              "every VDDH (lib/ixshift_<corner>.lib).", "",
              "| corner | Liberty files | worst setup | worst hold | crossings: worst setup / hold |",
              "|---|---|---|---|---|"]
        for c, r in so.items():
            xr = [v for v in r.get("crossings", {}).values() if v.get("setup") and v.get("hold")]
            ws = min((v["setup"]["slack_ns"] for v in xr), default=None)
            wh = min((v["hold"]["slack_ns"] for v in xr), default=None)
            L.append(f"| {c} | {', '.join(r.get('libs', []))} | {f(r.get('setup_ns'))} | {f(r.get('hold_ns'))} | "
                     f"{len(xr)}: {f(ws)} / {f(wh)} |")
    if xs:
        L += ["", "## Crossings (setup, typ)", "", "| shifter | from | to | slack |", "|---|---|---|---|"]
        for k, v in sorted(xs.items()):
            s = v.get("setup")
            L.append(f"| {k} | {s['from'] if s else '-'} | {s['to'] if s else '-'} | {f(s['slack_ns']) if s else 'not timed'} |")
    if S.get("drc"):
        e = S.get("drc_edge", {})
        L += ["", "## DRC errors by rule (first places, um)", "",
              f"{e.get('on_edge')} of {S.get('drc_total')} markers lie within 0.5 um of the row edge "
              f"y = {e.get('y_um')} um where the Ixshift 1.2 V row's VDD edge abuts the kit's top VDD "
              "rail flush (the template's edge toward the kit's N-tap, issue 10 item 1).", ""]
        L += [f"- {r}: {n} ({'; '.join(S.get('drc_where', {}).get(r, []))})" for r, n in S["drc"].items()]
    u = S.get("upf")
    if u:
        L += ["", "## UPF (issue 10 item 6)", "",
              "flow/mixed/mixed.upf holds the power intent (two domains and their voltages, a "
              "level-shifter and an isolation strategy with our cells) in the subset OpenROAD "
              "26Q2's read_upf takes. flow/mixed/upf.tcl takes the explicit shifters and clamps out "
              "of the synthesized netlist (ORFS 1_synth.odb), reads the UPF and runs the floorplan "
              "command that evaluates it (26Q2 has no `eval_upf` command); then the same on "
              "flow/demo.v (one row height, flow/mixed/demo_ixs.upf).", ""]
        L += [f"- `{l}`" for l in u.get("lines", [])]
        L += [f"- tool message: `{m}`" for m in u.get("messages", []) + u.get("errors", [])]
        ins = u.get("inserted", {})
        L.append(f"- inserted by the UPF evaluation: {', '.join(f'{k} {v}' for k, v in ins.items()) if ins else 'nothing'}"
                 f"; openroad exit status {u.get('exit')}.")
        L.append("- Tried: the top domain as `-elements {*}`, `{/}`, `{}` and the top module's name "
                 "(each: `[ERROR UPF-0029] No TOP DOMAIN found, aborting`; `{.}` is accepted); "
                 "`create_logic_port SLEEP` (`[WARNING UPF-0023] Creation of 'SLEEP' dbNet from UPF "
                 "Logic Port failed`: the port exists, so it was dropped); on the one-height netlist "
                 "`-location self`, `parent` and `fanout` and no `-rule`: the floorplan ran and "
                 "inserted nothing, without a message. The Liberty already carries "
                 "`is_level_shifter`, `level_shifter_type`, `input_voltage_range`, "
                 "`isolation_cell_enable_pin`, `isolation_cell_data_pin` and AND/OR functions "
                 "(lib/ixshift_<corner>.lib), so it was not changed.")
        L.append("- The demo therefore keeps the explicit instances of flow/mixed/mixed.v.")
    miss = S.get("missed", [])
    L += ["", "## Figures missed", ""] + ([f"- {m}" for m in miss] if miss else ["none"]) + [""]
    return "\n".join(L)


if __name__ == "__main__":
    sys.exit(main())
