"""Proof benches of the shifters and clamps (ngspice, the kit's models), on the request CDL
(schematic) and on the Magic-extracted netlist with coupling capacitance.

  up-shift : both edges switch, at typ (tt_025C_1v20_3v30: mos_tt, 1.20/3.30 V, 25 C) and slow (ss_125C_1v08_3v00: mos_ss, 1.08/3.00 V,
             125 C); delays, VDDH charge per cycle and static currents are measured.
  clamps   : VDD = 0 V (source domain off) for 1.2 us with SLEEP high and the data input at 0 V,
             at VDDH or floating: the output must hold its clamp value; then SLEEP falls and the
             output must follow a driven data input.

Decks are filled from bench/proof/*.sp; runs go to build/proof/.  `make proof` writes
reports/proof.md.
"""
from __future__ import annotations

import json
import os
import sys
from pathlib import Path

from ..cells import Design, generate

from ..sim.spice import parse_meas, run_spice, spice_of_cdl
from ..corners import spec, text as corner_text
from ..paths import KIT, KIT_SPICE  # noqa: F401 (benchmark reads KIT_SPICE here)
from ..request import load

from ..paths import ROOT
from ..progress import pmap
from . import write_report
BENCH = ROOT / "bench" / "proof"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OPTIONS = "method=gear"
# the short names of ixshift/corners.py: (model section, VDD, VDDH, temperature C)
CORNERS = {c: spec(c) for c in ("typ", "slow")}
HOLD_TOL = 0.10          # a held output stays within 10 % of VDDH of its clamp value
PROVED = ("up-shift", "down-shift", "enable-gated-up-shift", "isolate-to-0", "isolate-to-1")


def netfile(d: Design, netlist: str, out: Path) -> Path:
    """The netlist file a bench includes: 'schematic' (request CDL) or 'extracted' (Magic)."""
    name = d.circuit.name
    if netlist == "schematic":
        p = out / "proof" / "netlists" / f"{name}.sch.spice"
        p.parent.mkdir(parents=True, exist_ok=True)
        text = spice_of_cdl(d.circuit.cdl())
        if not p.exists() or p.read_text() != text:   # benches run in parallel: never rewrite
            p.write_text(text)                          # a file another run may be reading
        return p
    from ..sim.extract import extract_cell, paths
    p = paths(name, out)
    # an extraction older than the GDS is of another layout (it gave stale extracted rows)
    if not p["pex"].exists() or (p["gds"].exists() and p["pex"].stat().st_mtime < p["gds"].stat().st_mtime):
        extract_cell(d, out)
    return p["pex"]


def _fill(template: str, **kw) -> str:
    return (BENCH / template).read_text().format(models=MODELS, options=OPTIONS, **kw)


def upshift_deck(netfile_: Path, inst: str, name: str, netlist: str, corner: str) -> str:
    """bench/proof/upshift.sp for one netlist and corner (the proof and `make bench` share it)."""
    section, vdd, vddh, temp = CORNERS[corner]
    return _fill("upshift.sp", cell=name, netlist=netlist, corner=corner, section=section,
                 netfile=netfile_, temp=temp, vdd=vdd, vddh=vddh, vdd_half=vdd / 2,
                 vddh_half=vddh / 2, inst=inst)


def upshift_run(d: Design, netlist: str, corner: str, out: Path) -> dict:
    vddh = CORNERS[corner][2]
    name = d.circuit.name
    deck = upshift_deck(netfile(d, netlist, out), f"XDUT {' '.join(d.circuit.pins)} {name}",
                        name, netlist, corner)
    m = parse_meas(run_spice(deck, out / "proof" / name, f"{netlist}_{corner}"))
    ok = (m.get("x_hi", 0) > 0.9 * vddh and m.get("x_lo", vddh) < 0.1 * vddh
          and "tplh" in m and "tphl" in m)
    return {"cell": name, "netlist": netlist, "corner": corner, "ok": ok,
            "tplh_ps": round(m["tplh"] * 1e12) if "tplh" in m else None,
            "tphl_ps": round(m["tphl"] * 1e12) if "tphl" in m else None,
            "q_vddh_fC": round(-m["q_vddh"] * 1e15, 1) if "q_vddh" in m else None,
            "i_vddh_nA": [round(-m[k] * 1e9, 3) for k in ("i_vddh_hi", "i_vddh_lo") if k in m],
            "i_vdd_nA": [round(-m[k] * 1e9, 3) for k in ("i_vdd_hi", "i_vdd_lo") if k in m]}


def downshift_run(d: Design, netlist: str, corner: str, out: Path) -> dict:
    """bench/proof/downshift.sp: A switches 0 <-> VDDH, X must reach within 10 % of 0 and VDD."""
    section, vdd, vddh, temp = CORNERS[corner]
    name = d.circuit.name
    deck = _fill("downshift.sp", cell=name, netlist=netlist, corner=corner, section=section,
                 netfile=netfile(d, netlist, out), temp=temp, vdd=vdd, vddh=vddh, vdd_half=vdd / 2,
                 vddh_half=vddh / 2, inst=f"XDUT {' '.join(d.circuit.pins)} {name}")
    m = parse_meas(run_spice(deck, out / "proof" / name, f"{netlist}_{corner}"))
    ok = (m.get("x_hi", 0) > 0.9 * vdd and m.get("x_lo", vdd) < 0.1 * vdd
          and "tplh" in m and "tphl" in m)
    return {"cell": name, "netlist": netlist, "corner": corner, "ok": ok, "shift": "down",
            "tplh_ps": round(m["tplh"] * 1e12) if "tplh" in m else None,
            "tphl_ps": round(m["tphl"] * 1e12) if "tphl" in m else None,
            "q_vddh_fC": round(-m["q_vddh"] * 1e15, 1) if "q_vddh" in m else None,
            "i_vddh_nA": [round(-m[k] * 1e9, 3) for k in ("i_vddh_hi", "i_vddh_lo") if k in m],
            "i_vdd_nA": [round(-m[k] * 1e9, 3) for k in ("i_vdd_hi", "i_vdd_lo") if k in m]}


def lseg_run(d: Design, netlist: str, corner: str, out: Path) -> dict:
    """bench/proof/lseg.sp: switches with SLEEP low (as upshift_run), SLEEP pulls X to 0 and
    holds it while A toggles."""
    r = _lseg(d, netlist, corner, out, "lseg.sp", "")
    m, vddh = r.pop("m"), CORNERS[corner][2]
    ok = (m.get("x_hi", 0) > 0.9 * vddh and m.get("x_lo", vddh) < 0.1 * vddh and "tplh" in m
          and "tphl" in m and m.get("x_pre", 0) > 0.9 * vddh and "tsleep" in m
          and m.get("x_max_sleep", vddh) < HOLD_TOL * vddh)
    return {**r, "ok": ok,
            "tplh_ps": round(m["tplh"] * 1e12) if "tplh" in m else None,
            "tphl_ps": round(m["tphl"] * 1e12) if "tphl" in m else None,
            "tsleep_ps": round(m["tsleep"] * 1e12) if "tsleep" in m else None,
            "q_vddh_fC": round(-m["q_vddh"] * 1e15, 1) if "q_vddh" in m else None,
            "i_vddh_nA": [round(-m[k] * 1e9, 3) for k in ("i_vddh_hi", "i_vddh_lo") if k in m],
            "i_vdd_nA": [round(-m[k] * 1e9, 3) for k in ("i_vdd_hi", "i_vdd_lo") if k in m]}


def lseg_pd_run(d: Design, netlist: str, corner: str, out: Path) -> dict:
    """bench/proof/lseg_pd.sp: SLEEP holds X at 0 while VDD is off, X follows A afterwards."""
    r = _lseg(d, netlist, corner, out, "lseg_pd.sp", "_pd")
    m, vddh = r.pop("m"), CORNERS[corner][2]
    held = m["x_max_hold"] < HOLD_TOL * vddh and m["x_min_hold"] > -HOLD_TOL * vddh
    follows = m["x_follow_hi"] > 0.9 * vddh and m["x_follow_lo"] < 0.1 * vddh
    return {**r, "ok": held and follows and m["x_before"] > 0.9 * vddh, "held": held,
            "released": follows, "x_hold_min": round(m["x_min_hold"], 3),
            "x_hold_max": round(m["x_max_hold"], 3), "i_vddh_off_nA": round(-m["i_vddh_off"] * 1e9, 3)}


def _lseg(d, netlist, corner, out, bench, tag):
    section, vdd, vddh, temp = CORNERS[corner]
    name = d.circuit.name
    deck = _fill(bench, cell=name, netlist=netlist, corner=corner, section=section,
                 netfile=netfile(d, netlist, out), temp=temp, vdd=vdd, vddh=vddh, vdd_half=vdd / 2,
                 vddh_half=vddh / 2, inst=f"XDUT {' '.join(d.circuit.pins)} {name}")
    m = parse_meas(run_spice(deck, out / "proof" / name, f"{netlist}_{corner}{tag}"))
    return {"cell": name, "netlist": netlist, "corner": corner, "gated": tag or "switch", "m": m}


# power-down cases of the down-shifter: (VDD source, VDDH source, A source, .ic)
DS_PD = {
    "vddh_off, A falls with VDDH": ("{vdd}", "PWL(0 {vddh} 20n {vddh} 120n 0)", "EA A 0 VDDH 0 1", ""),
    "vddh_off, A at 0 V": ("{vdd}", "PWL(0 {vddh} 20n {vddh} 120n 0)", "VA A 0 0", ""),
    "vddh_off, A floating": ("{vdd}", "PWL(0 {vddh} 20n {vddh} 120n 0)", "RA A 0 1e12\nCA A 0 1f",
                             ".ic v(A)={half}"),
    "vdd_off, A at VDDH": ("0", "{vddh}", "VA A 0 {vddh}", ""),
    "vdd_off, A at 0 V": ("0", "{vddh}", "VA A 0 0", ""),
}
DS_HOLD = 0.10          # VDDH off: the kit inverter reading X stays within 10 % of VDD of VDD


def downshift_pd_run(d: Design, netlist: str, corner: str, case: str, out: Path) -> dict:
    section, vdd, vddh, temp = CORNERS[corner]
    name = d.circuit.name
    sv, sh, src, ic = (x.format(vdd=vdd, vddh=vddh, half=vddh / 2) for x in DS_PD[case])
    deck = _fill("downshift_pd.sp", cell=name, netlist=netlist, corner=corner, section=section,
                 case=case, netfile=netfile(d, netlist, out), temp=temp, vdd_src=sv, vddh_src=sh,
                 kit_spice=KIT_SPICE,
                 data_source=src, ic=ic, inst=f"XDUT {' '.join(d.circuit.pins)} {name}")
    stem = f"{netlist}_{corner}_pd_" + case.replace(",", "").replace(" ", "_")
    m = parse_meas(run_spice(deck, out / "proof" / name, stem))
    r = {"cell": name, "netlist": netlist, "corner": corner, "case": case,
         "x_min": round(m["x_min"], 4), "x_max": round(m["x_max"], 4), "y_min": round(m["y_min"], 4),
         "i_vddh_nA": round(-m["i_vddh"] * 1e9, 4), "i_vdd_nA": round(-m["i_vdd"] * 1e9, 4)}
    if case.startswith("vddh_off"):
        # X held at 0 as a 1.2 V gate reads it (the kit's inverter's output stays high)
        r["ok"] = m["x_max"] < 0.5 * vdd and m["y_min"] > (1 - DS_HOLD) * vdd
    else:
        # VDD off: no more than leakage from VDDH; 1 nA is far below any path through a channel
        # that is on (uA) and above the measured sub-threshold figures, which the report states
        r["ok"] = abs(m["i_vddh"]) < 1e-9
    return r


DATA = {"0": ("VA A 0 0", ""), "vddh": ("VA A 0 {vddh}", ""),
        "float": ("RA A 0 1e12\nCA A 0 1f", ".ic v(A)={half}")}


def clamp_run(d: Design, netlist: str, corner: str, data: str, out: Path) -> dict:
    section, vdd, vddh, temp = CORNERS[corner]
    name = d.circuit.name
    src, ic = DATA[data]
    deck = _fill("clamp.sp", cell=name, netlist=netlist, corner=corner, section=section, data=data,
                 netfile=netfile(d, netlist, out), temp=temp, vddh=vddh,
                 data_source=src.format(vddh=vddh), ic=ic.format(half=vddh / 2),
                 inst=f"XDUT {' '.join(d.circuit.pins)} {name}")
    m = parse_meas(run_spice(deck, out / "proof" / name, f"{netlist}_{corner}_{data}"))
    clamp = 0.0 if d.req.function == "isolate-to-0" else vddh
    held = (abs(m["x_min_hold"] - clamp) < HOLD_TOL * vddh and abs(m["x_max_hold"] - clamp) < HOLD_TOL * vddh)
    if data == "float":
        released = None                 # the output follows an undriven input: nothing to expect
    else:
        released = abs(m["x_release"] - m["a_release"]) < HOLD_TOL * vddh
    return {"cell": name, "netlist": netlist, "corner": corner, "data": data,
            "ok": held and released is not False, "held": held, "released": released,
            "x_hold_min": round(m["x_min_hold"], 3), "x_hold_max": round(m["x_max_hold"], 3)}


def jobs_for(designs: list[Design]) -> list[tuple]:
    jobs = []
    for d in designs:
        for netlist in ("schematic", "extracted"):
            for corner in CORNERS:
                if d.req.function == "up-shift":
                    jobs.append((upshift_run, d, netlist, corner))
                elif d.req.function == "enable-gated-up-shift":
                    jobs.append((lseg_run, d, netlist, corner))
                    if corner == "slow":
                        jobs.append((lseg_pd_run, d, netlist, corner))
                elif d.req.function == "down-shift":
                    jobs.append((downshift_run, d, netlist, corner))
                    if corner == "slow":        # power-down at the lowest stated supplies
                        for case in DS_PD:
                            jobs.append((downshift_pd_run, d, netlist, corner, case))
                elif d.req.function in ("isolate-to-0", "isolate-to-1"):
                    for data in DATA:
                        jobs.append((clamp_run, d, netlist, corner, data))
    return jobs


def run_all(designs: list[Design], out: Path, workers: int | None = None) -> list[dict]:
    # extract first (each cell once), then the benches in parallel
    for d in designs:
        if d.req.function in PROVED:
            netfile(d, "schematic", out)
            netfile(d, "extracted", out)
    jobs = jobs_for(designs)
    res = pmap(lambda j: j[0](*j[1:], out), jobs, "proof benches", workers,
               what=lambda j: " ".join(str(x) for x in j[1:] if isinstance(x, str)))
    (out / "proof").mkdir(parents=True, exist_ok=True)
    (out / "proof" / "proof.json").write_text(json.dumps(res, indent=1))
    return res



SHIFT_HEAD = ["| cell | netlist | corner | switches | tpLH ps | tpHL ps | VDDH charge/cycle fC | I(VDDH) X=1 / X=0 nA | I(VDD) nA |",
              "|---|---|---|---|---|---|---|---|---|"]


def _shift_row(r) -> str:
    """One switching-bench row, the same for up- and down-shifters."""
    return (f"| {r['cell']} | {r['netlist']} | {r['corner']} | {'yes' if r['ok'] else 'NO'} | "
            f"{r['tplh_ps']} | {r['tphl_ps']} | {r['q_vddh_fC']} | "
            f"{' / '.join(map(str, r['i_vddh_nA']))} | {' / '.join(map(str, r['i_vdd_nA']))} |")

def report(res: list[dict]) -> str:
    L = ["# Proof benches (generated by `make proof`, ixshift/reports/proof.py)", "",
         "ngspice with the kit's models; schematic = request CDL, extracted = Magic with coupling C.",
         f"Corners: typ = {corner_text('typ')}; slow = {corner_text('slow')}. Load 4 fF, input slew 50 ps.", "",
         "## Up-shifters", "",
         *SHIFT_HEAD]
    for r in res:
        if "tplh_ps" in r and "shift" not in r and "gated" not in r:
            L.append(_shift_row(r))
    ds = [r for r in res if r.get("shift") == "down"]
    if ds:
        L += ["", "## Down-shifters (A 0 <-> VDDH, X 0 <-> VDD)", "",
              *SHIFT_HEAD]
        for r in ds:
            L.append(_shift_row(r))
    eg = [r for r in res if r.get("gated") == "switch"]
    if eg:
        L += ["", "## Enable-gated up-shifters (SLEEP low: A switches; then SLEEP rises with A high)", "",
              "| cell | netlist | corner | pass | tpLH ps | tpHL ps | SLEEP->X fall ps | VDDH charge/cycle fC | I(VDDH) X=1 / X=0 nA |",
              "|---|---|---|---|---|---|---|---|---|"]
        for r in eg:
            L.append(f"| {r['cell']} | {r['netlist']} | {r['corner']} | {'yes' if r['ok'] else 'NO'} | "
                     f"{r['tplh_ps']} | {r['tphl_ps']} | {r['tsleep_ps']} | {r['q_vddh_fC']} | "
                     f"{' / '.join(map(str, r['i_vddh_nA']))} |")
    eg = [r for r in res if r.get("gated") == "_pd"]
    if eg:
        L += ["", "## Enable-gated up-shifters powered down (slow corner, VDD off 150 ns - 1.2 us under SLEEP)", "",
              "X must stay within 10 % of VDDH of 0 V from 25 ns until SLEEP falls at 1.3 us, while A's "
              "stimulus toggles (A = VDD x stimulus); afterwards X must follow A.", "",
              "| cell | netlist | held | X min..max while held (V) | I(VDDH) with VDD off nA | follows A after release |",
              "|---|---|---|---|---|---|"]
        for r in eg:
            L.append(f"| {r['cell']} | {r['netlist']} | {'yes' if r['held'] else 'NO'} | "
                     f"{r['x_hold_min']}..{r['x_hold_max']} | {r['i_vddh_off_nA']} | "
                     f"{'yes' if r['released'] else 'NO'} |")
    pd = [r for r in res if "case" in r]
    if pd:
        L += ["", "## Down-shifters powered down (slow corner: VDD 1.08 V, VDDH 3.00 V, 125 C)", "",
              "VDDH off: VDDH falls to 0 V between 20 and 120 ns; from 0.3 to 1.2 us X must read as "
              "0 (the stated level) to the kit's sg13g2_inv_1 on VDD: below VDD / 2, and the "
              "inverter's output Y within 10 % of VDD of VDD. VDD off: the DC current from VDDH, "
              "averaged over 0.7-1.2 us (pass: below 1 nA; negative = into VDDH).", "",
              "| cell | netlist | case | pass | X min..max V | inv_1 Y min V | I(VDDH) nA | I(VDD) nA |",
              "|---|---|---|---|---|---|---|---|"]
        for r in pd:
            L.append(f"| {r['cell']} | {r['netlist']} | {r['case']} | {'yes' if r['ok'] else 'NO'} | "
                     f"{r['x_min']}..{r['x_max']} | {r['y_min']} | {r['i_vddh_nA']} | {r['i_vdd_nA']} |")
    L += ["", "## Isolation clamps (VDD = 0 V, SLEEP high for 1.2 us, then released)", "",
          "| cell | netlist | corner | data input | held | X min..max while held (V) | follows A after release |",
          "|---|---|---|---|---|---|---|"]
    for r in res:
        if "data" in r:
            rel = {None: "n/a (floating)", True: "yes", False: "NO"}[r["released"]]
            L.append(f"| {r['cell']} | {r['netlist']} | {r['corner']} | {r['data']} | "
                     f"{'yes' if r['held'] else 'NO'} | {r['x_hold_min']}..{r['x_hold_max']} | {rel} |")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    out = Path(os.environ.get("IXSHIFT_BUILD", ROOT / "build"))
    # the plain cells; a guard ring variant is the same circuit (its extracted netlist is
    # characterized and checked against its Verilog like every cell's)
    reqs = [r for r in load(ROOT / "library.yaml")
            if r.function in PROVED and not r.guard_ring]
    ds = [generate(r) for r in reqs]
    from ..build import build_cell
    for r in reqs:
        build_cell(r, out)
    res = run_all(ds, out)
    write_report("proof.md", report(res).splitlines(), echo=False)
    bad = [r for r in res if not r["ok"]]
    print(f"proof: {len(res) - len(bad)}/{len(res)} pass")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
