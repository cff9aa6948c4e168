"""Half-page datasheet per cell: cells/<name>/<name>.md with a layout picture <name>.png.

The request and circuit (function, pins, supplies) and the layout (size, picture) come from the
generator; every figure of characterization comes from the Liberty files the sheet names
(lib/ixshift_<corner>.lib: the typical and slow corners, and a shifter's supply grid), read back
by records(), so a sheet quotes the file a user's tools read.  Delays, energies and setup/hold
are interpolated at one stated point (50 ps input slew, 5 fF load) in those NLDM tables.
ixshift/verify/datasheets.py checks every figure of a written sheet against the files apart
from this module.

  python -m ixshift.views.datasheet [--lib-dir lib] [--cells-dir cells]
"""
from __future__ import annotations

import argparse
import itertools
import json
import sys
import tempfile
from pathlib import Path

from ..cells import Design, generate
from ..sim.cellinfo import evaluate
from ..request import load

from ..corners import CORNERS as GRID, VDDHS, VDDS, corner_name, full, text as corner_text
from ..paths import ROOT
SLEW, LOAD = 0.05, 0.005           # ns, pF: the datasheet's operating point
CORNERS = ("typ", "slow")          # short names of ixshift/corners.py
SHIFTERS = ("up-shift", "down-shift", "enable-gated-up-shift")
SWEEP_PT = ("tt", "ss")            # the shifters' delay over the supply grid at these


def interp(xs, ys, table, x, y) -> float:
    """Bilinear interpolation in a table indexed [x][y] (clamped to the grid's last cell)."""
    def seg(v, grid):
        i = max(0, min(len(grid) - 2, next((k for k in range(len(grid) - 1) if v <= grid[k + 1]), len(grid) - 2)))
        return i, (v - grid[i]) / (grid[i + 1] - grid[i])
    i, fx = seg(x, xs)
    j, fy = seg(y, ys)
    t = table
    return ((1 - fx) * (1 - fy) * t[i][j] + fx * (1 - fy) * t[i + 1][j]
            + (1 - fx) * fy * t[i][j + 1] + fx * fy * t[i + 1][j + 1])


def _axes(lib, t) -> tuple[list[float], list[float], list[list[float]]]:
    """A table's (slew axis, load or clock-slew axis, values [slew][other]), oriented by its
    template's variables."""
    from .liberty import floats, template
    tmpl = template(lib, t)
    xs, ys = (floats(t.complex[f"index_{k}"][0]) for k in (1, 2))
    vals = [floats(r) for r in t.complex["values"]]
    first = ("input_net_transition", "input_transition_time", "constrained_pin_transition")
    if tmpl.attrs["variable_1"] in first:
        return xs, ys, vals
    if tmpl.attrs["variable_2"] in first:
        return ys, xs, [list(col) for col in zip(*vals)]
    raise ValueError(f"table {t.name} ({t.args[0]}): no input-slew variable in its template")


def records(text: str) -> dict[str, dict]:
    """Each cell of a Liberty file as the record sheet() reads (the shape of a characterization
    record, build/char/<corner>.json): pins, arcs with their delay and energy tables,
    setup/hold tables and leakage states."""
    from .liberty import parse
    lib = parse(text)
    out = {}
    for c in lib.find("cell"):
        pins = {p.args[0]: p for p in c.find("pin")}
        rec = {"inputs": [p for p, g in pins.items() if g.attrs["direction"] == "input"],
               "outputs": [p for p, g in pins.items() if g.attrs["direction"] == "output"],
               "pins": {}, "arcs": [], "constraints": []}
        if c.find("ff"):
            rec["ff"] = dict(c.one("ff").attrs)
        states = c.find("leakage_power")
        rec["leakage"] = ([{"power": float(g.attrs["value"])} for g in states] if states
                          else [{"power": float(c.attrs["cell_leakage_power"])}])
        for p, g in pins.items():
            cap = g.attrs.get("rise_capacitance")
            rec["pins"][p] = {"supply": g.attrs.get("related_power_pin"), "function": g.attrs.get("function"),
                              "cap_rise": None if cap is None else float(cap)}
            for t in g.find("timing"):
                kind = t.attrs.get("timing_type", "combinational")
                rel = t.attrs["related_pin"]
                if kind in ("setup_rising", "hold_rising"):
                    for e in ("rise", "fall"):
                        xs, ys, v = _axes(lib, t.one(f"{e}_constraint"))
                        rec["constraints"].append({"kind": kind.split("_")[0], "edge": e, "d_slews": xs,
                                                   "clk_slews": ys, "values": v})
                    continue
                a = {"pin": rel, "out": p, "timing_type": kind, "power": {}}
                for k in ("cell_rise", "cell_fall"):
                    a["slews"], a["loads"], a[k] = _axes(lib, t.one(k))
                for ip in (x for x in g.find("internal_power") if x.attrs["related_pin"] == rel):
                    a["power"][ip.attrs["related_pg_pin"]] = {e: _axes(lib, ip.one(f"{e}_power"))[2]
                                                              for e in ("rise", "fall")}
                rec["arcs"].append(a)
        out[c.args[0]] = rec
    return out


def lib_records(lib_dir: Path, corners) -> dict[str, dict]:
    """{grid corner: {cell: record}} from lib_dir/ixshift_<corner>.lib, for the corners there are."""
    from .liberty import lib_path
    return {c: records(lib_path(lib_dir, c).read_text()) for c in corners if lib_path(lib_dir, c).exists()}


def picture(d: Design, path: Path):
    import klayout.db as db
    from ..layout.render import png
    from .. import template as T
    ly = db.Layout()
    ly.dbu = T.DBU
    d.canvas.write(ly)
    w = 140 + int(520 * d.canvas.width / max(d.canvas.width, d.canvas.height))
    h = 140 + int(520 * d.canvas.height / max(d.canvas.width, d.canvas.height))
    # a private scratch file: the cell's own <name>.gds may stand beside the picture
    with tempfile.TemporaryDirectory(prefix="sheet-") as tmp:
        gds = Path(tmp) / f"{d.canvas.name}.gds"
        ly.write(str(gds))
        png(str(gds), d.canvas.name, str(path), w, h)


def truth_table(rec: dict | None) -> list[str]:
    if not rec:
        return []
    ins = rec["inputs"]
    outs = [o for o in rec["outputs"] if rec["pins"][o].get("function")]
    if not outs or len(ins) > 3 or "ff" in rec:
        return []
    L = ["| " + " | ".join(ins + outs) + " |", "|" + "---|" * (len(ins) + len(outs))]
    for vals in itertools.product((0, 1), repeat=len(ins)):
        v = dict(zip(ins, vals))
        L.append("| " + " | ".join([str(x) for x in vals] +
                                   [str(evaluate(rec["pins"][o]["function"], v)) for o in outs]) + " |")
    return L


def _table(intro: str, head: list[str], rows: list[str]) -> list[str]:
    """A Markdown table with its line of introduction, or nothing when there are no rows."""
    if not rows:
        return []
    return [intro, "", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + rows + [""]


def sheet(d: Design, recs: dict[str, dict], corners=CORNERS, libs: str = "lib/ixshift_<corner>.lib") -> str:
    """recs: {grid corner name: the cell's record of that corner's Liberty file (records())}; the
    tables show `corners` (short or grid names; the library's sheets typ and slow, a cell on
    request its own); `libs`: how the sheet names the Liberty files its tables come from."""
    n = d.circuit.name
    grid = recs
    recs = {c: grid[full(c)] for c in corners if full(c) in grid}
    at = "typ" if "typ" in recs else next(iter(recs), "typ")   # the corner of the pin capacitances
    rec = recs.get(at)
    f = d.req.function
    what = {"inv": "inverter", "buf": "buffer", "tiehi": "tie-high", "tielo": "tie-low",
            "tap": "well tap (substrate to VSS, NWell to the row's supply)", "fill": "filler",
            "decap": "decoupling capacitor", "dff": "positive-edge D flip-flop",
            "up-shift": "1.2 V to 3.3 V level shifter (up-shift)",
            "down-shift": "3.3 V to 1.2 V level shifter (down-shift; thick oxide only, in a 3.3 V row; "
                          "X = 0 with VDDH off)",
            "enable-gated-up-shift": "1.2 V to 3.3 V level shifter with isolation (X = A & !SLEEP, "
                                     "SLEEP on VDDH, active high; holds X = 0 with VDD off)",
            "isolate-to-0": "isolation clamp to 0 (X = A & !SLEEP, SLEEP active high)",
            "isolate-to-1": "isolation clamp to 1 (X = A | SLEEP, SLEEP active high)"}[f]
    sup = {"lv": "1.2 V (VDD)", "hv": "3.3 V (VDDH)", "mixed": "input 1.2 V (VDD), output 3.3 V (VDDH)"}[d.req.supply]
    if f == "down-shift":
        sup = "input 3.3 V (VDDH), output 1.2 V (VDD)"
    L = [f"# {n}", "", f"{what}; supply {sup}; drive {d.req.drive}. "
         f"Size {d.canvas.width / 1000:.2f} x {d.canvas.height / 1000:.2f} um "
         f"({d.canvas.width * d.canvas.height / 1e6:.2f} um2, "
         f"{'double' if d.canvas.height > 5040 else 'single'} height, site IxshiftSite).", "",
         f"![{n}]({n}.png)", ""]
    tt = truth_table(rec)
    L += tt + ([""] if tt else [])
    L += [f"| pin | direction | supply | cap {at} (fF) |", "|---|---|---|---|"]
    for p in d.circuit.pins:
        if p in ("VDD", "VDDH", "VSS", "SUB"):
            continue
        info = (rec or {}).get("pins", {}).get(p, {})
        cap = info.get("cap_rise")
        L.append(f"| {p} | {d.pins.get(p, '').lower()} | {info.get('supply', '-')} | "
                 f"{'-' if cap is None else f'{cap * 1000:.2f}'} |")
    L.append(f"| {', '.join(x for x in d.circuit.pins if x in ('VDD', 'VDDH', 'VSS'))} | power | | |")
    if "SUB" in d.circuit.pins:
        L.append("| SUB | guard ring (ground: tie to VSS in the block) | | |")
    L.append("")
    arcs_rows = []
    for corner in recs:
        r = recs.get(corner)
        if not r:
            continue
        for a in r["arcs"]:          # records() files setup/hold under "constraints", not here
            sl, ld = a["slews"], a["loads"]
            cr = interp(sl, ld, a["cell_rise"], SLEW, LOAD)
            cf = interp(sl, ld, a["cell_fall"], SLEW, LOAD)
            e = sum(interp(sl, ld, v["rise"], SLEW, LOAD) + interp(sl, ld, v["fall"], SLEW, LOAD)
                    for v in a["power"].values())
            arcs_rows.append(f"| {corner} | {a['pin']} -> {a['out']} | {cr * 1000:.0f} | {cf * 1000:.0f} | "
                             f"{e * 1000:.2f} |")
    L += _table(f"Delays and internal energy at {SLEW * 1000:.0f} ps input slew, {LOAD * 1000:.0f} fF load "
                f"(extracted netlist, NLDM tables of {libs}):",
                ["corner", "arc", "rise ps", "fall ps", "internal energy per rise+fall fJ"], arcs_rows)
    cons = []
    for corner in recs:
        r = recs.get(corner)
        for c in (r or {}).get("constraints", []):
            v = interp(c["d_slews"], c["clk_slews"], c["values"], SLEW, SLEW)
            cons.append(f"| {corner} | {c['kind']} | D {c['edge']} | {v * 1000:.0f} |")
    L += _table(f"Setup and hold of D to the rising CLK at {SLEW * 1000:.0f} ps slews "
                "(criterion in the Liberty header):", ["corner", "check", "D edge", "ps"], cons)
    leak = []
    for corner in recs:
        r = recs.get(corner)
        if r and r["leakage"]:
            vals = [x["power"] for x in r["leakage"]]
            # named as the tables name it (typ, slow, fast: with the grid name after it)
            named = corner_text(corner) if corner == full(corner) else f"{corner}: {corner_text(corner)}"
            leak.append(f"{named}: {min(vals):.3g} .. {max(vals):.3g} nW over "
                        f"{len(vals)} input state{'s' if len(vals) != 1 else ''}")
    if leak:
        L += ["Leakage: " + "; ".join(leak) + ".", ""]
    if not recs:
        L += ["Not characterized yet (no Liberty data for this cell).", ""]
    if f in SHIFTERS:
        L += supply_sweep(d, grid, libs)
    L += ring_section(d)
    if d.circuit.comment:
        L += ["Unit use: " + d.circuit.comment.splitlines()[0] + ".", ""]
    return "\n".join(L)


def supply_sweep(d: Design, grid: dict, libs: str = "lib/ixshift_<corner>.lib") -> list[str]:
    """A shifter's A -> X delay against VDD (rows) and VDDH (columns) at the SWEEP_PT corners, from
    the corner grid's characterization."""
    rows, found = [], 0
    for p in SWEEP_PT:
        for vdd in VDDS:
            cells = []
            for vddh in VDDHS:
                r = grid.get(corner_name(p, vdd, vddh))
                a = next((a for a in (r or {}).get("arcs", []) if a["pin"] == "A"), None)
                if a is None:
                    cells.append("-")
                    continue
                found += 1
                sl, ld = a["slews"], a["loads"]
                cells.append(f"{interp(sl, ld, a['cell_rise'], SLEW, LOAD) * 1000:.0f} / "
                             f"{interp(sl, ld, a['cell_fall'], SLEW, LOAD) * 1000:.0f}")
            rows.append(f"| {p} | {vdd:.2f} | " + " | ".join(cells) + " |")
    if found < 2:      # one supply point (a cell on request at few corners) is no sweep
        return []
    return _table(f"A -> X rise / fall (ps) against the supplies, {SLEW * 1000:.0f} ps / {LOAD * 1000:.0f} fF "
                  f"({libs}; tt 25 C, ss 125 C):",
                  ["process", "VDD V"] + [f"VDDH {v:.2f} V" for v in VDDHS], rows)


def ring_section(d: Design) -> list[str]:
    """The guard ring option: on a ring cell what it is and what the ring bench measured
    (reports/ring.json, `make ringbench`); on a cell that could have one, how to ask for it."""
    from ..request import RING_OK, RING_SUFFIX
    if d.req.function not in RING_OK:
        return []
    if not d.req.guard_ring:
        from dataclasses import replace
        from ..request import cell_width, width_limit
        ringed = replace(d.req, guard_ring=True)
        w, (limit, why) = cell_width(ringed), width_limit(ringed)
        if w > limit:
            return [f"Guard ring option: none at this size ({w / 1000:g} um with the ring; {why}, "
                    "docs/request.md).", ""]
        return [f"Guard ring option: request `guard_ring: true` for {d.circuit.name}{RING_SUFFIX}, "
                "the same circuit inside a p+ substrate ring on its own pin SUB (tie it to VSS in "
                "the block); size and bench in reports/library.md and reports/ring.md.", ""]
    L = ["Guard ring: p+ (pSD, Activ, Cont, Metal1) in the substrate on pin SUB: a leg in a 1.44 um "
         "column at each side, joined by a bar under the VSS rail (ixshift/cells/ring.py). The kit's "
         "LVS extracts it as a ptap1 from SUB to the substrate, which the request CDL carries. Tie "
         "SUB to VSS in the block (flow/ixshift.tcl: global connect and ixs::tie_sub).", ""]
    p = ROOT / "reports" / "ring.json"
    rec = next((r for r in json.loads(p.read_text()) if r["cell"] == d.circuit.name), None) if p.exists() else None
    if rec:
        L += [f"Ring bench (reports/ring.md; the kit's models have no substrate network, so a lumped "
              f"substrate node with the kit's ptap1 values): ring ptap1 {rec['ring_r']:.1f} ohm beside "
              f"{rec['taps_r']:.1f} ohm of the row's taps; substrate bounce from the cell's own switching "
              f"{rec['noring']['bounce_mv']:.2f} mV without the ring, {rec['ring']['bounce_mv']:.2f} mV "
              f"with it ({rec['gain']:.1f}x less), quiet 1.2 V victim glitch {rec['noring']['glitch_mv']:.3f} "
              f"-> {rec['ring']['glitch_mv']:.3f} mV; substrate capacitance on the ring's node "
              f"{rec['cap_total_ff']:.2f} fF.", "",
              f"![ring bench]({d.circuit.name}_ring.png)", ""]
    return L


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--lib-dir", default=str(ROOT / "lib"), help="the Liberty files the sheets quote")
    ap.add_argument("--cells-dir", default=str(ROOT / "cells"))
    a = ap.parse_args(argv)
    data = lib_records(Path(a.lib_dir), GRID)
    n = 0
    for r in load(ROOT / "library.yaml"):
        d = generate(r)
        name = d.circuit.name
        recs = {c: data[c][name] for c in data if name in data[c]}
        folder = Path(a.cells_dir) / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.md").write_text(sheet(d, recs))
        picture(d, folder / f"{name}.png")
        n += 1
    print(f"datasheets: {n} cells -> {a.cells_dir}/<cell>/<cell>.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
