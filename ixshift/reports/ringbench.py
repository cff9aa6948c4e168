"""What the p+ guard ring buys, measured with the kit's models only: bench/ring/coupling.sp.

The kit's models hold no substrate network, so there is no substrate coupling to simulate as
such (cited in the bench and in reports/ring.md): every sg13_lv/hv MOS is PSP with rfmode=0,
which zeroes its bulk resistances (libs.tech/ngspice/models/sg13g2_moslv_parm.lib lines 315-316,
sg13g2_moshv_parm.lib likewise), and the substrate tie ptap1 is a resistor whose value the
schematic tool writes (resistors_mod.lib lines 19-26; xschem sg13g2_pr/ptap1.sym line 20:
R = 1 / (A/980 + P/980), A in um2, P in um; Magic's extract tech uses the same 980 per area and
per perimeter).  What the kit does model, and this bench measures, per ring cell (typ corner):
  - the substrate node B under the cell (one node: no spreading resistance), fed by the cell's own
    switching through its nMOS drain junctions (PSP) and its Magic-extracted substrate
    capacitances, held by the ptap1 of the tap cells beside it, with and without the ring's
    ptap1 (its area and perimeter as the kit's LVS extracts them) to SUB at 0 V;
  - the bounce of B and the glitch it puts on a quiet 1.2 V victim inverter whose nMOS body is B;
  - the substrate capacitance Magic extracts per net of the ring cell (all of it lands on the
    ring's node, which Magic joins to the substrate);
  - the DC substrate current the ring carries (junction leakage of the nMOS drains, from PSP),
    at the slow corner (125 C), per input state.
The taps are taken as if beside the cell with no substrate between (the kit has no spreading
resistance): that is the taps' best case, so the ring's measured gain is a lower bound.

Run: python -m ixshift.reports.ringbench [--out build]  -> reports/ring.md, reports/ring.json,
cells/<cell>/<cell>_ring.png (B and the victim with and without the ring, per ring cell:
the figure of its datasheet)
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from .. import template as T
from ..cells import Design
from ..paths import ROOT
from ..sim.spice import parse_meas, run_spice
from . import write_report
from .proof import CORNERS, MODELS, netfile

BENCH = ROOT / "bench" / "ring" / "coupling.sp"
CORNER = "typ"
HALF = 2.0        # ns each input level is held
T0 = 0.5          # ns, first edge
RAMP = 0.05       # ns
CYCLES = 3
LOAD = "10f"


def ptap1_r(area_um2: float, perim_um: float) -> float:
    """The kit's ptap1 value (xschem sg13g2_pr/ptap1.sym line 20): area and perimeter terms in
    parallel, 980 ohm um2 and 980 ohm um."""
    return 1.0 / (area_um2 / 980.0 + perim_um / 980.0)


def tap_ties(supply: str) -> tuple[float, float]:
    """Area (um2) and perimeter (um) of a tap cell's p+ tie (ixshift/cells/tapfill.py)."""
    w = T.TAP_SITES[supply] * T.SITE_W
    a, b = (w - 380) / 1000, T.PTAP_H / 1000
    return a * b, 2 * (a + b)


def taps_of(d: Design) -> list[str]:
    """The tap cells a harness puts beside the cell: two per row it stands in."""
    return ["hv", "hv"] if d.canvas.height == T.ROW_H else ["lv", "lv", "hv", "hv"]


def deck(d: Design, out: Path, ring: bool, corner: str = CORNER) -> tuple[str, Path]:
    section, vdd, vddh, temp = CORNERS[corner]
    name = d.circuit.name
    vin = vdd if d.req.function in ("up-shift", "enable-gated-up-shift") else vddh
    ties = []
    for i, s in enumerate(taps_of(d)):
        a, p = tap_ties(s)
        ties.append(f"XRT{i} B 0 ptap1 R={ptap1_r(a, p):.4g}   $ tap cell ixs_{s}_tap: A={a:.4g}p P={p:.4g}u")
    tap = d.circuit.taps[0]
    ra, rp = tap.area / 1e6, tap.perim / 1e3
    if ring:
        ties += [f"XRR B SUBN ptap1 R={ptap1_r(ra, rp):.4g}   $ the ring: A={ra:.4g}p P={rp:.4g}u",
                 "VSUB SUBN 0 0"]
    conn = {"A": "A", "SLEEP": "SLEEP", "X": "X", "VDD": "VDD", "VDDH": "VDDH", "VSS": "VSS", "SUB": "B"}
    period = 2 * HALF
    tstop = T0 + CYCLES * period
    wave = Path(out) / "ring" / f"{name}_{'ring' if ring else 'noring'}.dat"
    text = BENCH.read_text().format(
        cell=name, section=section, temp=temp, vdd=vdd, vddh=vddh, models=MODELS,
        netfile=netfile(d, "extracted", out), half=HALF, vin=vin, load=LOAD,
        taps=", ".join(f"ixs_{s}_tap" for s in taps_of(d)),
        t0=T0, ramp=RAMP, pw=HALF - RAMP, period=period,
        sleep="VSLEEP SLEEP 0 0" if "SLEEP" in d.circuit.pins else "",
        ports=" ".join(conn[p] for p in d.circuit.pins), ties="\n".join(ties),
        tm=T0 + period, tstop=tstop, wave=wave.name)
    return text, wave


def leak_deck(d: Design, out: Path, a_high: bool, corner: str = "slow") -> str:
    """DC: the substrate current of one input state, all of it led through the ring."""
    section, vdd, vddh, temp = CORNERS[corner]
    vin = (vdd if d.req.function in ("up-shift", "enable-gated-up-shift") else vddh) if a_high else 0
    conn = {"A": "A", "SLEEP": "0", "X": "X", "VDD": "VDD", "VDDH": "VDDH", "VSS": "0", "SUB": "B"}
    return "\n".join([
        f"* {d.circuit.name}: substrate current through the ring, A = {int(a_high)}, {section} {temp} C",
        f".lib {MODELS}/cornerMOSlv.lib {section}", f".lib {MODELS}/cornerMOShv.lib {section}",
        f".include {netfile(d, 'extracted', out)}", f".temp {temp}",
        f"VVDD VDD 0 {vdd}", f"VVDDH VDDH 0 {vddh}", f"VA A 0 {vin}",
        f"X1 {' '.join(conn[p] for p in d.circuit.pins)} {d.circuit.name}",
        "VSUB B 0 0", ".op", ".control", "run", "print i(VSUB)", ".endc", ".end", ""])


def substrate_caps(d: Design, out: Path) -> dict[str, float]:
    """fF from each net to the ring's node (SUB) in the extracted netlist."""
    caps = {}
    for ln in netfile(d, "extracted", out).read_text().splitlines():
        t = ln.split()
        if t and t[0][0] in "Cc" and "SUB" in t[1:3]:
            other = t[2] if t[1] == "SUB" else t[1]
            caps[other] = caps.get(other, 0.0) + float(t[3].rstrip("f"))
    return caps


def run_cell(d: Design, out: Path) -> dict:
    run = Path(out) / "ring"
    res = {"cell": d.circuit.name}
    waves = {}
    for ring in (False, True):
        text, wave = deck(d, out, ring)
        m = parse_meas(run_spice(text, run, wave.stem))
        vdd = CORNERS[CORNER][1]
        key = "ring" if ring else "noring"
        res[key] = {"bounce_mv": (m["bmax"] - m["bmin"]) * 1e3, "glitch_mv": (vdd - m["vomin"]) * 1e3,
                    "x_swing": m["xmax"] - m["xmin"]}
        waves[key] = wave
    res["gain"] = res["noring"]["bounce_mv"] / res["ring"]["bounce_mv"]
    tap = d.circuit.taps[0]
    res["ring_r"] = ptap1_r(tap.area / 1e6, tap.perim / 1e3)
    res["taps_r"] = 1 / sum(1 / ptap1_r(*tap_ties(s)) for s in taps_of(d))
    res["area_um2"], res["perim_um"] = tap.area / 1e6, tap.perim / 1e3
    caps = substrate_caps(d, out)
    res["cap_total_ff"] = sum(caps.values())
    res["cap_top"] = sorted(caps.items(), key=lambda kv: -kv[1])[:3]
    leak = []
    for a_high in (False, True):
        log = run_spice(leak_deck(d, out, a_high), run, f"{d.circuit.name}_leak{int(a_high)}")
        import re
        m = re.search(r"i\(vsub\)\s*=\s*([-+0-9.eE]+)", log, re.I)
        leak.append(float(m.group(1)) if m else None)
    res["leak_pa"] = [x * 1e12 if x is not None else None for x in leak]
    res["waves"] = {k: str(v) for k, v in waves.items()}
    return res


def plot(res: dict, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for key, style in (("noring", "-"), ("ring", "-")):
        rows = [ln.split() for ln in Path(res["waves"][key]).read_text().splitlines()[1:] if ln.strip()]
        t = [float(r[0]) * 1e9 for r in rows]
        label = "with ring (SUB at 0 V)" if key == "ring" else "without ring (taps only)"
        ax[0].plot(t, [float(r[1]) * 1e3 for r in rows], style, label=label)
        vdd = CORNERS[CORNER][1]
        ax[1].plot(t, [(float(r[2]) - vdd) * 1e3 for r in rows], style, label=label)
    ax[0].set_ylabel("substrate B (mV)")
    ax[1].set_ylabel("victim out - VDD (mV)")
    ax[1].set_xlabel("time (ns)")
    ax[0].legend(fontsize=8)
    ax[0].set_title(f"{res['cell']}: 3.3 V switching, kit models ({CORNER})", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def report(rs: list[dict]) -> list[str]:
    section, vdd, vddh, temp = CORNERS[CORNER]
    L = ["# Guard ring bench (generated by `make ringbench`, ixshift/reports/ringbench.py)", "",
         "The kit's models hold no substrate network: every sg13_lv/hv MOS is PSP with rfmode=0, "
         "which zeroes its bulk resistances (libs.tech/ngspice/models/sg13g2_moslv_parm.lib lines "
         "315-316: `rbulko = 'rfmode * ...'`, `rwello`, `rjunso`, `rjundo`), and ptap1 is a plain "
         "resistor whose value the schematic tool computes (resistors_mod.lib lines 19-26; "
         "libs.tech/xschem/sg13g2_pr/ptap1.sym line 20: R = 1 / (A/980 + P/980), A um2, P um). So "
         "substrate coupling over distance is not simulated. What is: the substrate under the "
         "cell as one node B (the cell's nMOS bodies and its Magic-extracted substrate "
         "capacitances), held by the ptap1 of the tap cells beside it (as if under the cell: the "
         "taps' best case, so the ring's gain is a lower bound), with and without the ring's "
         "ptap1 (A, P as the kit's LVS extracts them) to SUB at 0 V.", "",
         f"Bench bench/ring/coupling.sp, {section} {temp:g} C, VDD {vdd} V, VDDH {vddh} V: A toggled "
         f"every {HALF:g} ns ({LOAD} on X); victim: a 1.2 V inverter of kit devices, input low, "
         "nMOS body on B, 2 fF. Bounce = peak-to-peak of B after the first cycle; glitch = the "
         "victim output's largest drop from VDD.", "",
         "| cell | ring ptap1 A / P | R ring | R taps | B bounce no ring / ring (mV) | gain | "
         "victim glitch no ring / ring (mV) | C to substrate (fF, largest nets) | "
         "ring DC current A=0 / A=1, slow 125 C (pA) |",
         "|---|---|---|---|---|---|---|---|---|"]
    for r in rs:
        top = ", ".join(f"{n} {c:.2f}" for n, c in r["cap_top"])
        lk = " / ".join("-" if x is None else f"{x:.3g}" for x in r["leak_pa"])
        L.append(f"| {r['cell']} | {r['area_um2']:.3g} um2 / {r['perim_um']:.3g} um | "
                 f"{r['ring_r']:.1f} ohm | {r['taps_r']:.1f} ohm | "
                 f"{r['noring']['bounce_mv']:.2f} / {r['ring']['bounce_mv']:.2f} | {r['gain']:.1f}x | "
                 f"{r['noring']['glitch_mv']:.3f} / {r['ring']['glitch_mv']:.3f} | "
                 f"total {r['cap_total_ff']:.2f}; {top} | {lk} |")
    L += ["", "![B and the victim with and without the ring](../cells/ixs_lsup_1_gr/ixs_lsup_1_gr_ring.png)", "",
          "Tie SUB to VSS in the block (flow/ixshift.tcl does); a separate quiet ground for SUB, as "
          "the thesis's shield has (../shared/refs/000_c247dd7cd39137d8.txt line 1102), keeps "
          "the bounce of VSS off the ring as well."]
    return L


def main(argv=None) -> int:
    from ..cmdline import chosen_designs, parser
    a = parser("ixshift.reports.ringbench", __doc__, lib=str(ROOT / "library.yaml"), out=str(ROOT / "build"),
               cells=True).parse_args(argv)
    ds = chosen_designs(a, lambda d: d.req.guard_ring)
    out = Path(a.out).resolve()
    rs = [run_cell(d, out) for d in ds]
    for r in rs:                 # the figure of each ring cell's datasheet
        plot(r, ROOT / "cells" / r["cell"] / f"{r['cell']}_ring.png")
    keep = [{k: v for k, v in r.items() if k != "waves"} for r in rs]
    (ROOT / "reports" / "ring.json").write_text(json.dumps(keep, indent=1) + "\n")
    write_report("ring.md", report(rs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
