"""Demonstration block (issue 5): flow/demo.v through OpenROAD (flow/demo.tcl), then merged GDS,
the kit's DRC and LVS, OpenSTA, an Icarus simulation, a picture and reports/demo.md.

  python -m ixshift.flow.demo [--out build/demo] [--steps openroad,gds,drc,lvs,sta,sim,png,report]

Everything is built into build/demo/ (ignored); only reports/demo.md and reports/demo.png are
written into the tree.  Counts are read from OpenROAD's own log (build/demo/openroad.log).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

from ..corners import full
from ..paths import ROOT
from ..views.liberty import lib_path
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = PDK_ROOT / "ihp-sg13g2"
TECH_LEF = PDK / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = PDK / "libs.tech/klayout/tech/sg13g2.map"
IXS_LEF = ROOT / "lef/ixshift.lef"
FLOW = ROOT / "flow"
TOP = "ixs_demo"
CORNERS = ("typ", "slow")          # short names of ixshift/corners.py


# ------------------------------------------------------------------ OpenROAD
def run_openroad(out: Path, libs: list[Path] | None = None) -> Path:
    """Floorplan to routed DEF; returns the log path.  Raises if OpenROAD fails."""
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TECH_LEF=str(TECH_LEF), IXS_LEF=str(IXS_LEF),
               NETLIST=str(FLOW / "demo.v"), OUT=str(out.resolve()),
               LIBS=" ".join(str(p) for p in libs or []))
    log = out / "openroad.log"
    with open(log, "w") as f:
        p = subprocess.run(["openroad", "-exit", "-no_splash", "-no_init", str(FLOW / "demo.tcl")],
                           cwd=out, env=env, stdout=f, stderr=subprocess.STDOUT)
    if p.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        raise RuntimeError(f"openroad exited {p.returncode}; log {log}:\n" + "\n".join(tail))
    return log


def parse_openroad_log(text: str) -> dict:
    """The counts OpenROAD printed: pin access (pin_access statistics and our per-pin listing of
    connected pins without a preferred access point), detailed-route violations (the last
    'Number of violations' of detailed_route), check_power_grid per net."""
    def last_int(pattern):
        m = re.findall(pattern, text, re.M)
        return int(m[-1]) if m else None

    res = {
        "pin_no_ap": last_int(r"^#stdCellPinNoAp\s*=\s*(\d+)"),
        "pin_count": last_int(r"^#stdCellPinCnt\s*=\s*(\d+)"),
        "macro_no_ap": last_int(r"^#macroNoAp\s*=\s*(\d+)"),
        "iterm_no_ap": len(re.findall(r"^IXS: no access point ", text, re.M)),
        "iterm_checked": last_int(r"^IXS: connected signal pins checked for access: (\d+)"),
        "drt_violations": last_int(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)"),
        "power_grid": dict(re.findall(r"^IXS: final check_power_grid (\w+) (\w+)", text, re.M)),
        "domain_check": bool(re.search(r"^IXS: domain check clean", text, re.M)),
        "boundary_tap_pitch": (lambda m: float(m[-1]) if m else None)(
            re.findall(r"^IXS: .*boundary tap pitch max ([\d.]+) um", text, re.M)),
    }
    for k in ("pin_no_ap", "pin_count", "drt_violations", "iterm_checked"):
        if res[k] is None:
            raise ValueError(f"OpenROAD log has no {k} line")
    return res


def drc_report_count(path: Path) -> int:
    """Violations listed in detailed_route -output_drc (one 'violation type' line each)."""
    if not path.exists():
        return 0
    return len(re.findall(r"^\s*violation type:", path.read_text(), re.M))


def read_conn(out: Path, top: str = TOP) -> list[tuple[str, str, dict[str, str]]]:
    rows = []
    for line in (out / f"{top}.conn").read_text().splitlines():
        parts = line.split()
        pins = dict(p.split("=", 1) for p in parts[2:])
        rows.append((parts[0], parts[1], pins))
    return rows


def read_ports(out: Path, top: str = TOP) -> list[tuple[str, str]]:
    return [tuple(l.split()[::2]) for l in (out / f"{top}.ports").read_text().splitlines()]


# ------------------------------------------------------------------ GDS
def merge_gds(out: Path, cells_gds: Path, *, top_name: str = TOP, def_path: Path | None = None,
              extra_gds: tuple[Path, ...] = (), extra_lefs: tuple[Path, ...] = ()) -> Path:
    """Routed DEF + the cells' GDS (ours, and extra_gds such as the kit's): the DEF is read with
    the kit's layer map, every macro is resolved to its GDS cell (macro_resolution_mode 2: always
    the foreign layout).  Writes out/<top>.gds with only the block's top pin labels."""
    import klayout.db as db
    libs = []
    for g in (cells_gds, *extra_gds):
        lib = db.Layout()
        lib.read(str(g))
        libs.append(lib)
    cfg = db.LEFDEFReaderConfiguration()
    cfg.map_file = str(LAYER_MAP)
    cfg.lef_files = [str(TECH_LEF), *map(str, extra_lefs), str(IXS_LEF)]
    cfg.read_lef_with_def = False
    cfg.macro_layouts = libs
    cfg.macro_resolution_mode = 2
    cfg.produce_lef_pins = False
    opt = db.LoadLayoutOptions()
    opt.lefdef_config = cfg
    ly = db.Layout()
    ly.read(str(def_path or out / f"{top_name}.def"), opt)
    top = ly.cell(top_name)
    if top is None:
        raise RuntimeError("DEF read produced no top cell")
    # every placed macro must have come with its GDS (not an empty abstract)
    def has_gds(name):
        return any(l.cell(name) is not None and not l.cell(name).is_empty() for l in libs)
    missing = [c.name for c in ly.each_cell() if c.name != top_name and c.is_empty() and has_gds(c.name)]
    if missing:
        raise RuntimeError(f"cells without their GDS after the merge: {missing}")
    strip_cell_labels(ly, top)
    gds = out / f"{top_name}.gds"
    ly.write(str(gds))
    return gds


def strip_cell_labels(ly, top) -> int:
    """Remove the pin labels inside the placed cells, so the layout carries only the block's own
    top pins.  With --top_lvl_pins the kit's LVS turns every label in the flattened layout into a
    top-level pin: hundreds of cell pins against the netlist's few, and the deck's own verdict
    is FAIL although the circuit pair matches.  A guard ring's `sub!` on TEXT (63/0) stays: it is
    no pin but the kit's ptap1 recognition label (ixshift/cells/ring.py), on a layer no conductor
    takes labels from.  Returns the number of labels left on the top."""
    from .. import template as T
    keep = ly.find_layer(*T.LAYERS["TEXT"])
    for c in ly.each_cell():
        if c.cell_index() == top.cell_index():
            continue
        for li in ly.layer_indexes():
            texts = [s for s in c.shapes(li).each() if s.is_text() and not (li == keep and s.text.string == "sub!")]
            for s in texts:
                c.shapes(li).erase(s)
    n = sum(1 for li in ly.layer_indexes() for s in top.shapes(li).each() if s.is_text())
    if n == 0:
        raise RuntimeError("the merged layout has no top-level pin labels")
    return n


# ------------------------------------------------------------------ LVS netlist
def cdl_subckts(cells_dir: Path, masters: set[str],
                extra_cdl: Path | None = None, sub_tied: set[str] = frozenset()) -> tuple[str, dict[str, list[str]]]:
    """The .SUBCKT of every master: ours from cells_dir/<m>/<m>.cdl, others (the kit's) from
    extra_cdl, one library CDL.  A guard ring cell whose every instance ties SUB to VSS
    (sub_tied) is written without its ptap1: with both ends on one net it is a shorted device,
    which the kit deck's simplify drops from the flat layout netlist (a kept one stood unmatched
    in the mixed block); the per-cell LVS (tests/test_lvs.py, tests/test_ring.py) checks it."""
    text, pins = [], {}
    lib = extra_cdl.read_text() if extra_cdl else ""
    for m in sorted(masters):
        f = cells_dir / m / f"{m}.cdl"
        if f.exists():
            t = f.read_text()
        else:
            blk = re.search(rf"^\.SUBCKT\s+{m}\s.*?^\.ENDS[^\n]*", lib, re.M | re.I | re.S)
            if not blk:
                raise RuntimeError(f"no CDL for {m}")
            t = blk.group(0)
        if m in sub_tied:
            t, k = re.subn(r"^R\S* SUB VSS ptap1 .*\n", "* ptap1 SUB-VSS left out: SUB is tied to VSS in this block\n", t, flags=re.M)
            if k != 1:
                raise RuntimeError(f"{m}: no ptap1 from SUB to VSS in its CDL")
        hdr = re.search(rf"^\.SUBCKT\s+{m}\s+(.*)$", t, re.M | re.I)
        pins[m] = hdr.group(1).split()
        text.append(t.strip())
    return "\n\n".join(text), pins


def write_spice(out: Path, cells_dir: Path, *, top: str = TOP, extra_cdl: Path | None = None) -> Path:
    """The routed netlist (from the ODB after fillers) as SPICE over the request CDLs (and the
    kit's library CDL for kit cells)."""
    conn = read_conn(out, top)
    ports = [n for n, _ in read_ports(out, top)]
    masters = {m for _, m, _ in conn}
    tied = {m for m in masters if any(mm == m and "SUB" in pm for _, mm, pm in conn)
            and all(pm.get("SUB") == pm.get("VSS") for _, mm, pm in conn if mm == m)}
    body, pins = cdl_subckts(cells_dir, masters, extra_cdl, tied)
    L = [f"* {top} routed netlist (OpenROAD ODB after fillers) over the cells' CDLs",
         body, "", f".SUBCKT {top} " + " ".join(ports)]
    for inst, master, pm in conn:
        nets = []
        for p in pins[master]:
            n = pm.get(p, "-")
            nets.append(f"nc_{inst}_{p}" if n == "-" else n)
        L.append(f"X{inst} " + " ".join(nets) + f" {master}")
    L.append(".ENDS")
    sp = out / f"{top}.cdl"
    sp.write_text("\n".join(L) + "\n")
    return sp


# ------------------------------------------------------------------ STA
def run_sta(out: Path, corner: str, lib: Path) -> dict:
    """OpenSTA (inside OpenROAD) on the routed ODB, wire parasitics estimated from the
    placement with the tech LEF's per-layer resistance and capacitance (Metal3 for signals,
    Metal4 for clocks).  Worst slack is 'INF' when no path is constrained."""
    tcl = out / f"sta_{corner}.tcl"
    rpt = out / f"sta_{corner}.rpt"
    tcl.write_text(f"""read_lef {TECH_LEF}
read_lef {IXS_LEF}
read_liberty {lib}
read_db {out / (TOP + '.odb')}
read_sdc {FLOW / 'demo.sdc'}
set_wire_rc -signal -layer Metal3
set_wire_rc -clock -layer Metal4
estimate_parasitics -placement
report_checks -unconstrained -path_delay max -group_path_count 3 > {out / ('sta_' + corner + '_unconstrained.rpt')}
report_checks -path_delay max -format full_clock_expanded -digits 3 > {rpt}
report_checks -path_delay min -format full_clock_expanded -digits 3 >> {rpt}
report_checks -unconstrained -from [get_ports SLEEP] -to [get_pins reg*/D] -path_delay max -digits 3 > {out / ('sta_' + corner + '_sleep.rpt')}
report_checks -unconstrained -through [get_pins ls*/X] -to [get_pins reg*/D] -path_delay max -digits 3 >> {out / ('sta_' + corner + '_sleep.rpt')}
report_checks -unconstrained -through [get_pins eg*/X] -to [get_ports Z*] -path_delay max -digits 3 >> {out / ('sta_' + corner + '_sleep.rpt')}
report_checks -unconstrained -through [get_pins dn*/X] -to [get_ports Y*] -path_delay max -digits 3 >> {out / ('sta_' + corner + '_sleep.rpt')}
puts "IXS_WNS_SETUP [sta::worst_slack_cmd max]"
puts "IXS_WNS_HOLD [sta::worst_slack_cmd min]"
report_check_types -max_slew -max_capacitance -violators >> {rpt}
exit
""")
    p = subprocess.run(["openroad", "-no_splash", "-no_init", "-exit", str(tcl)], cwd=out,
                       capture_output=True, text=True)
    (out / f"sta_{corner}.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise RuntimeError(f"sta {corner} failed:\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    s = re.search(r"IXS_WNS_SETUP (\S+)", p.stdout)
    h = re.search(r"IXS_WNS_HOLD (\S+)", p.stdout)
    def num(m):
        v = m.group(1) if m else "nan"
        # sta::worst_slack_cmd answers in seconds (OpenSTA's internal unit), not in the
        # Liberty's ns: the report printed 6.44e-9 s as "0.000 ns" before the flip-flops had timing
        return None if v.upper().startswith("INF") or v == "nan" or abs(float(v)) > 1e29 else float(v) * 1e9
    in_lib = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)", lib.read_text(), re.M))
    nolib = sorted({m for _, m, _ in read_conn(out)} - in_lib)
    # informative, unconstrained: SLEEP pin -> register D, and shifter -> clamp -> register D
    paths = []
    for block in (out / f"sta_{corner}_sleep.rpt").read_text().split("Startpoint:")[1:]:
        rows = re.findall(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+[\^v]\s+(\S+)", block, re.M)
        if rows:
            paths.append((block.split()[0], rows[-1][2], round(float(rows[-1][1]) - float(rows[0][1]), 3)))
    return {"setup_ns": num(s), "hold_ns": num(h), "report": str(rpt), "cells_without_liberty": nolib,
            "paths": paths}


# ------------------------------------------------------------------ simulation
def run_sim(out: Path, models: Path, *, tb: str = "tb_demo", sources: tuple[Path, ...] = ()) -> dict:
    """Icarus on out/<top>.sim.v with the testbench flow/<tb>.v (or the given sources) and the
    cells' models; counts the testbench's CHECK PASS/FAIL lines."""
    sim = out / "sim"
    sim.mkdir(exist_ok=True)
    exe = sim / "tb.vvp"
    srcs = [str(x) for x in sources] or [str(FLOW / f"{tb}.v"), str(out / f"{TOP}.sim.v"), str(models)]
    cmd = ["iverilog", "-g2005", "-o", str(exe), "-s", tb, *srcs]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{p.stdout}{p.stderr}")
    p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, cwd=sim)
    (sim / "vvp.log").write_text(p.stdout + p.stderr)
    checks = re.findall(r"^CHECK (\w+) (.*)$", p.stdout, re.M)
    fails = [c for c in checks if c[0] != "PASS"]
    if not checks or "DONE" not in p.stdout:
        fails.append(("FAIL", "testbench did not finish"))
    return {"checks": len(checks), "fails": len(fails), "fail_lines": [c[1] for c in fails][:10],
            "models": str(models), "log": str(sim / "vvp.log")}


# ------------------------------------------------------------------ main
def cell_kinds(conn) -> dict:
    kinds = Counter()
    for _, m, _ in conn:
        k = re.sub(r"^ixs_(lv_|hv_)?", "", m)
        k = re.sub(r"_\d+$", "", k)
        dom = ("1.2 V" if m.startswith("ixs_lv_") else
               "shifter" if m.startswith(("ixs_lsup", "ixs_lseg")) else "3.3 V row")
        kinds[(dom, k)] += 1
    return {f"{d} {k}": n for (d, k), n in sorted(kinds.items())}


def library_row_cells() -> list[str]:
    return re.findall(r"^MACRO (\S+)", IXS_LEF.read_text(), re.M)


def area_of(conn) -> tuple[float, float, float]:
    """(instance area without fillers/taps, with them, core area) from LEF sizes."""
    sizes = dict((m, float(w) * float(h)) for m, w, h in
                 re.findall(r"^MACRO (\S+)\n(?:.*\n)*?  SIZE ([\d.]+) BY ([\d.]+)", IXS_LEF.read_text(), re.M))
    phys = re.compile(r"_(fill|decap)_\d+$|_tap$")
    logic = sum(sizes[m] for i, m, _ in conn if not (phys.search(m) and i.startswith(("FILL_", "TAP", "BTAP"))))
    total = sum(sizes[m] for _, m, _ in conn)
    return logic, total


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default="build/demo")
    ap.add_argument("--steps", default="openroad,gds,drc,lvs,sta,sim,png,report")
    a = ap.parse_args(argv)
    out = (ROOT / a.out) if not Path(a.out).is_absolute() else Path(a.out)
    steps = a.steps.split(",")
    out.mkdir(parents=True, exist_ok=True)
    summ_path = out / "summary.json"
    S = json.loads(summ_path.read_text()) if summ_path.exists() and "openroad" not in steps else {}
    t0 = time.time()
    cells_dir = ROOT / "build/cells"
    libs = {c: lib_path(ROOT / "lib", full(c)) for c in CORNERS}

    def stamp(name):
        S.setdefault("seconds", {})[name] = round(time.time() - t0, 1)
        summ_path.write_text(json.dumps(S, indent=1))
        print(f"[demo] {name} done at {S['seconds'][name]} s", flush=True)

    if "openroad" in steps:
        log = run_openroad(out)
        S["openroad"] = parse_openroad_log(log.read_text())
        S["openroad"]["drt_report_violations"] = drc_report_count(out / "drt_violations.rpt")
        geo = dict(re.findall(r"^IXS: (core|die) ([\d.]+ x [\d.]+) um", log.read_text(), re.M))
        S["geometry"] = {k: " x ".join(f"{float(v):.2f}" for v in g.split(" x ")) for k, g in geo.items()}
        conn = read_conn(out)
        S["cells"] = cell_kinds(conn)
        S["instances"] = len(conn)
        used = {m for _, m, _ in conn}
        S["library_cells_unused"] = sorted(set(library_row_cells()) - used)
        logic, total = area_of(conn)
        cw, ch = (float(v) for v in S["geometry"]["core"].split(" x "))
        S["utilization"] = {"cells_without_fill_tap": round(logic / (cw * ch), 3),
                            "with_fill_tap": round(total / (cw * ch), 3)}
        stamp("openroad")
    if "gds" in steps:
        merge_gds(out, ROOT / "build/ixshift.gds")
        stamp("gds")
    if "drc" in steps:
        from ..verify.kit import check_fused_wells, check_nw_b1, run_drc
        import klayout.db as db
        res = run_drc(out / f"{TOP}.gds", TOP, out / "drc")
        ly = db.Layout()
        ly.read(str(out / f"{TOP}.gds"))
        S["drc"] = {r: len(v) for r, v in res.items() if v}
        S["drc_total"] = sum(S["drc"].values())
        S["nw_b1"] = check_nw_b1(ly, ly.cell(TOP))
        S["nw_fused"] = check_fused_wells(ly, ly.cell(TOP))
        stamp("drc")
    if "lvs" in steps:
        from ..verify.kit import run_lvs
        cdl = write_spice(out, cells_dir)
        res = run_lvs(out / f"{TOP}.gds", cdl, TOP, out / "lvs")
        S["lvs"] = res
        S["lvs_ok"] = bool(res) and all(v == "Match" for v in res.values())
        stamp("lvs")
    if "sta" in steps:
        S["sta"] = {}
        for c in CORNERS:
            if libs[c].exists():
                try:
                    S["sta"][c] = run_sta(out, c, libs[c])
                    S["sta"][c]["lib_committed"] = subprocess.run(
                        ["git", "ls-files", "--error-unmatch", str(libs[c].relative_to(ROOT))],
                        cwd=ROOT, capture_output=True).returncode == 0
                except RuntimeError as e:
                    S["sta"][c] = {"error": str(e)[:500]}
            else:
                S["sta"][c] = {"error": f"{libs[c].relative_to(ROOT)} missing"}
        stamp("sta")
    if "sim" in steps:
        models = ROOT / "verilog/ixshift.v"
        standin = out / "sim/standin_models.v"
        if models.exists():
            S["sim"] = run_sim(out, models)
            S["sim"]["standin"] = False
            S["sim"]["models_committed"] = subprocess.run(
                ["git", "ls-files", "--error-unmatch", "verilog/ixshift.v"], cwd=ROOT,
                capture_output=True).returncode == 0
        elif standin.exists():
            S["sim"] = run_sim(out, standin)
            S["sim"]["standin"] = True
        else:
            S["sim"] = {"error": "no Verilog models (verilog/ixshift.v) and no stand-in under build/"}
        stamp("sim")
    if "png" in steps:
        from ..layout.render import png
        png(str(out / f"{TOP}.gds"), TOP, str(ROOT / "reports/demo.png"), 1200, 700)
        stamp("png")
    if "report" in steps:
        (ROOT / "reports/demo.md").write_text(report(S))
        stamp("report")
    summ_path.write_text(json.dumps(S, indent=1))
    bad = []
    o = S.get("openroad", {})
    if o.get("pin_no_ap") or o.get("iterm_no_ap") or o.get("drt_violations"):
        bad.append("pin access / route violations")
    if S.get("drc_total"):
        bad.append("DRC")
    if "lvs_ok" in S and not S["lvs_ok"]:
        bad.append("LVS")
    if S.get("sim", {}).get("fails"):
        bad.append("simulation")
    if bad:
        print("[demo] FAILED: " + ", ".join(bad))
        return 1
    return 0


def report(S: dict) -> str:
    o = S.get("openroad", {})
    L = ["# Demonstration block (generated by `make demo`, ixshift/flow/demo.py)", "",
         "8-bit ripple counter in the 1.2 V domain -> 8 up-shifters -> 8 isolation clamps -> 8-bit "
         "register in the 3.3 V domain; count bits 7:5 also through 3 enable-gated up-shifters "
         "(ixs_lseg_*) to the 3.3 V outputs Z = q[7:5] & !SLEEP, and register bits 5:3 through 3 "
         "down-shifters (ixs_lsdn_*) to the 1.2 V outputs Y (flow/demo.v), placed and routed by OpenROAD "
         "(flow/demo.tcl), merged and checked with the kit's KLayout decks.", "",
         "![routed block](demo.png)", "",
         "| what | value |", "|---|---|",
         f"| die | {S.get('geometry', {}).get('die', '?')} um |",
         f"| core | {S.get('geometry', {}).get('core', '?')} um (4 rows 1.2 V, 4 rows 3.3 V) |",
         f"| utilization | {S.get('utilization', {}).get('cells_without_fill_tap', '?')} of netlist cells (spare and physical group included), "
         f"{S.get('utilization', {}).get('with_fill_tap', '?')} with taps and fillers |",
         f"| instances | {S.get('instances', '?')} |",
         f"| library row cells not used | {', '.join(S.get('library_cells_unused', [])) or 'none'} |",
         f"| pins without access (pin_access, #stdCellPinNoAp) | {o.get('pin_no_ap')} of {o.get('pin_count')} |",
         f"| connected pins without a preferred access point | {o.get('iterm_no_ap')} of {o.get('iterm_checked')} |",
         f"| detailed-route violations (last DRT-0199) | {o.get('drt_violations')} |",
         f"| check_power_grid (after fillers) | {', '.join(f'{k} {v}' for k, v in o.get('power_grid', {}).items())} |",
         "| clock tree | none: CLK_LV drives one flip-flop (ripple counter), CLK_HV eight through one "
         "ixs_hv_buf_2; clock_tree_synthesis knows no voltage domains |",
         f"| kit DRC (run_drc.py --no_density, flat) | {S.get('drc_total', '?')} errors |",
         f"| NW.b1 (our check) | {S.get('nw_b1', '?')} |",
         f"| fused 1.2 V / 3.3 V NWell (our check) | {S.get('nw_fused', '?')} |",
         f"| kit LVS vs routed netlist | {'all Match' if S.get('lvs_ok') else S.get('lvs', '?')} |"]
    for c, r in S.get("sta", {}).items():
        if "error" in r:
            L.append(f"| STA {c} | not run: {r['error'][:120]} |")
        else:
            f = lambda v: "no constrained path" if v is None else f"{v:.3f} ns"
            miss = [m for m in r.get("cells_without_liberty", []) if not re.search(r"_(fill|decap)_\d+$|_tap$", m)]
            note = f" (no Liberty for {', '.join(miss)})" if miss else ""
            if not r.get("lib_committed", True):
                note += f" [lib/ixshift_{full(c)}.lib not yet committed]"
            L.append(f"| STA {c} ({full(c)}): worst setup / hold slack | {f(r['setup_ns'])} / {f(r['hold_ns'])}{note} |")
            for a, b, d in r.get("paths", []):
                L.append(f"| STA {c}: longest {a} -> {b} (unconstrained) | {d:.3f} ns |")
    sim = S.get("sim", {})
    if "error" in sim:
        L.append(f"| simulation | not run: {sim['error']} |")
    elif sim:
        src = ("STAND-IN models under build/ (not committed)" if sim.get("standin") else
               "verilog/ixshift.v" + ("" if sim.get("models_committed") else ", not yet committed"))
        L.append(f"| Icarus gate-level simulation ({src}) | {sim['checks'] - sim['fails']} of {sim['checks']} checks pass |")
    L += ["", "## Cells by kind", "", "| kind | count |", "|---|---|"]
    L += [f"| {k} | {n} |" for k, n in S.get("cells", {}).items()]
    if S.get("drc"):
        L += ["", "## DRC errors by rule", ""] + [f"- {r}: {n}" for r, n in S["drc"].items()]
    L += ["", "Run times (cumulative, s): " + ", ".join(f"{k} {v}" for k, v in S.get("seconds", {}).items()), ""]
    return "\n".join(L)


if __name__ == "__main__":
    sys.exit(main())
