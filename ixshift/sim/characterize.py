"""ngspice characterization of every cell on its extracted netlist (build/cells/<n>/<n>.pex.spice).

Procedures (after the model of stineje/CharLib: one procedure per measured quantity, writing
plain data; the Liberty writer, ixshift/views/liberty.py, only formats that data):

  arc(cell, arc, corner)   one transient per timing arc: a copy of the cell for every
                           (input slew, output load) point of the 5x5 table, each copy with its own
                           input and supply sources, so one run yields cell_rise/cell_fall,
                           rise/fall_transition, internal energy per supply and the input pin
                           capacitance (charge drawn from the input source on each edge).
  leakage(cell, corner)    one operating point with a copy per input state.

The decks are filled from the templates in bench/char/.  Results go to build/char/<corner>.json
(one file per corner, values rounded to 4 significant digits so that a rebuild gives the same
Liberty).  Run: python -m ixshift.sim.characterize [--corners all|ci|typ,ss_125C_1v08_3v60,...] [-j N] [cells...]

Corners (ixshift/corners.py): the grid of process/temperature x VDD x VDDH.  A cell runs once per
corner of the supplies it connects (a 1.2 V inverter is the same at every VDDH) and that result
goes into every corner file that maps to it (the record's "simulated_at").

Conventions (stated once, used by the Liberty writer too):
  delays between the 50 % points of the input's and the output's own supply;
  transitions between 20 % and 80 % of the output supply; every input edge is the edge of a
  real driver (procedures/predriver.py: the kit's sg13g2_buf_1 for 1.2 V inputs, ixs_hv_buf_1 for
  3.3 V inputs), time-scaled so that its 20-80 % time is the table's input slew;
  internal energy of an output edge = energy drawn from each supply pin during the half period
  that holds the edge, less V * C_load * dV_out on the output's supply for a rising output (the
  charge the load takes, which the tools count as switching power); leakage over the window is not
  subtracted (pA to nA over a few ns: below 1e-4 of the edge energies measured).
"""
from __future__ import annotations

import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..cells import Design
from .cellinfo import SEQUENTIAL, CellInfo, info, slews
from ..corners import CI_CORNERS, full, pt, with_supplies
from .procedures import constraint, predriver, sequential
from .procedures.combinational import char_arc, char_arc_part
from .procedures.leakage import char_leakage, flop_leakage
from ..progress import Progress
from ..progress import jobs as jobs_knob
from .spice import CORNERS, HI_PCT, LO_PCT, CharError, volts


# ---------------------------------------------------------------- the library
def pex_of(name: str, out: Path) -> Path:
    p = Path(out).resolve() / "cells" / name / f"{name}.pex.spice"
    if not p.exists():
        raise CharError(f"{p} missing: run `make extract` (python -m ixshift.sim.extract) first")
    return p


def default_jobs() -> int:
    return jobs_knob()


def characterize(designs: list[Design], corners, out: Path, jobs: int | None = None,
                 merge: bool = False, json_dir: Path | None = None) -> dict:
    """Characterize every cell at every corner; writes <json_dir>/<corner>.json (default
    build/char/); returns them."""
    out = Path(out)
    json_dir = Path(json_dir) if json_dir else out / "char"
    jobs = jobs_knob(jobs)
    cis = [info(d) for d in designs]
    corners = [full(c) for c in corners]
    # a cell runs once per corner of the supplies it connects (ixshift/corners.py, with_supplies)
    runs = sorted({(with_supplies(c, ci.used_supplies), n) for c in corners for n, ci in enumerate(cis)})
    tasks = []     # (corner it runs at, cell, what, argument)
    for corner, c in runs:
        ci = cis[c]
        tasks.append((corner, ci, "leak", None))
        if ci.function in SEQUENTIAL:
            tasks += [(corner, ci, "clkq", i) for i in range(len(slews(ci, "CLK")))]
            tasks += [(corner, ci, "con", (k, e, r)) for k, e in constraint.KINDS
                      for r in range(len(constraint.CON_SLEW_IDX))]
        for n, a in enumerate(ci.arcs):
            tasks += [(corner, ci, "arc", (n, i)) for i in range(len(slews(ci, a.pin)))]
    # longest first: constraint searches, then slow slews of the slow corner; leakage last
    rank = {"con": 0, "clkq": 1, "arc": 1, "leak": 2}

    def slew_index(tk):
        return tk[3] if tk[2] == "clkq" else tk[3][1] if tk[2] == "arc" else 0
    order = sorted(range(len(tasks)), key=lambda i: (rank[tasks[i][2]], tasks[i][1].pin_supply.get("CLK") != "VDDH",
                                                     -slew_index(tasks[i]), pt(tasks[i][0]) != "ss"))
    # the estimate by class (kind, slew index or constraint row, process corner); until a class has
    # finished decks of its own: prior seconds of one deck (9 cells x 3 corners on 4 jobs: a
    # constraint search 20-28 s, CLK->Q 4-10 s, an arc 0.8-3.7 s by slew, leakage 0.2 s)
    prog = Progress(len(tasks), f"characterize {len(corners)} corners ({len(runs)} cell runs) on {jobs} jobs",
                    [(tk[2], tk[3][2] if tk[2] == "con" else slew_index(tk), pt(tk[0])) for tk in tasks], workers=jobs,
                    weights=lambda c: {"con": 25.0, "clkq": 4 + 1.3 * c[1], "arc": 0.8 + 0.6 * c[1]}.get(c[0], 0.2))

    def one(i):
        corner, ci, what, arg = tasks[i]
        pex, run = pex_of(ci.name, out), out.resolve() / "char" / corner / ci.name
        if what == "leak":
            r = flop_leakage(ci, corner, pex, run) if ci.function in SEQUENTIAL \
                else char_leakage(ci, corner, pex, run)
            label = "leakage"
        elif what == "clkq":
            r = sequential.char_clkq_part(ci, corner, pex, run, arg)
            label = f"CLK->Q slew {arg}"
        elif what == "con":
            r = constraint.char_constraint(ci, corner, pex, run, *arg)
            label = f"{arg[0]} D {arg[1]} row {arg[2]}"
        else:
            n, si = arg
            a = ci.arcs[n]
            r = char_arc_part(ci, a, corner, pex, run, si)
            label = f"{a.pin}->{a.out} slew {si}"
        prog.step(f"{corner} {ci.name} {label}", i=i)
        return i, r

    results: dict = {}
    t = time.time()
    with ThreadPoolExecutor(jobs) as ex:
        for i, r in ex.map(one, order):
            results[i] = r
    by_run: dict = {}
    for i, tk in enumerate(tasks):
        by_run.setdefault((tk[0], tk[1].name), []).append(i)
    libs = {}
    for corner in corners:
        cells = []
        for ci in cis:
            at = with_supplies(corner, ci.used_supplies)
            idx = by_run[(at, ci.name)]
            leak = next(results[i] for i in idx if tasks[i][2] == "leak")
            arcs = []
            for n, a in enumerate(ci.arcs):
                res = {}
                for i in idx:
                    if tasks[i][2] == "arc" and tasks[i][3][0] == n:
                        res.update(results[i])
                arcs.append(char_arc(ci, a, at, res))
            if ci.function in SEQUENTIAL:
                res = {}
                for i in idx:
                    if tasks[i][2] == "clkq":
                        res.update(results[i])
                arcs.append(sequential.clkq_arc(ci, at, res))
                cons = [constraint.constraint_table(ci, at, k, e, [results[i] for i in idx if tasks[i][2] == "con"
                                                                 and tasks[i][3][:2] == (k, e)])
                        for k, e in constraint.KINDS]
                cells.append(cell_record(ci, leak, arcs, cons, at))
            else:
                cells.append(cell_record(ci, leak, arcs, at=at))
        section, vdd, vddh, temp = CORNERS[corner]
        lib = {"corner": corner, "section": section, "voltages": volts(corner), "temperature": temp,
               "predriver": {s: {"source": predriver.description(s)} for s in ("VDD", "VDDH")},
               "thresholds": {"delay_pct": 50.0, "slew_lower_pct": LO_PCT, "slew_upper_pct": HI_PCT},
               "cells": cells}
        path = json_dir / f"{corner}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        if merge and path.exists():      # a subset of cells: keep the others' records
            old = json.loads(path.read_text())
            mine = {c["name"] for c in cells}
            cells += [c for c in old["cells"] if c["name"] not in mine]
            cells.sort(key=lambda c: c["name"])
        path.write_text(json.dumps(lib, indent=1, sort_keys=True) + "\n")
        libs[corner] = lib
    reruns = sum(1 for i, tk in enumerate(tasks) if tk[2] in ("arc", "clkq")
                 and max(v["attempts"] for v in results[i].values()) > 1)
    print(f"characterized {len(cis)} cells x {len(corners)} corners ({len(runs)} cell runs, {len(tasks)} decks, "
          f"{reruns} rerun with a longer window) in {time.time() - t:.1f} s on {jobs} jobs", flush=True)
    return libs


def cell_record(ci: CellInfo, leak: list[dict], arcs: list[dict], constraints=None, at: str = "") -> dict:
    """One cell's data; `at`: the corner its simulations ran at (the same supplies it connects)."""
    pins = {}
    for p in ci.inputs:
        a = next((x for x in arcs if x["pin"] == p), None)
        pins[p] = {"direction": "input", "supply": ci.pin_supply[p],
                   "cap_rise": a["cap_rise"] if a else None, "cap_fall": a["cap_fall"] if a else None,
                   "max_transition": max(a["slews"]) if a else None}
        if constraints is not None and p == "D":      # flip-flop: D's capacitance from the CLK->Q decks
            a = arcs[0]
            pins[p].update(cap_rise=a["d_cap_rise"], cap_fall=a["d_cap_fall"], max_transition=max(slews(ci, p)))
    for o in ci.outputs:
        a = next((x for x in arcs if x["out"] == o), None)
        pins[o] = {"direction": "output", "supply": ci.pin_supply[o],
                   "function": "IQ" if constraints is not None else ci.logic[o],
                   "max_capacitance": max(a["loads"]) if a else None}
    return {"name": ci.name, "function": ci.function, "kind": ci.kind, "drive": ci.drive, "simulated_at": at,
            "area": ci.area, "width": ci.width, "height": ci.height, "ports": ci.ports, "pg": ci.pg,
            "used_supplies": ci.used_supplies, "inputs": ci.inputs, "outputs": ci.outputs,
            "pins": pins, "arcs": arcs, "leakage": leak,
            **({"ff": {"next_state": "D", "clocked_on": "CLK"}, "constraints": constraints}
               if constraints is not None else {})}


def main(argv=None) -> int:
    from ..cmdline import chosen_designs, corner_list, parser, run
    a = parser("ixshift.sim.characterize", __doc__, corners="all", jobs=True, cells=True).parse_args(argv)
    return run("characterize", lambda: characterize(chosen_designs(a), corner_list(a), Path(a.out), a.jobs,
                                                    merge=bool(a.cells)) and 0, CharError)



if __name__ == "__main__":
    sys.exit(main())


# ---------------------------------------------------------------- for the tests: once per process
_LIBRARY_CHAR: dict = {}


def library_char(designs: list[Design], out: Path, corners=CI_CORNERS) -> dict:
    """Extract and characterize the library into out/ once per process (tests share it)."""
    key = (str(Path(out).resolve()), tuple(corners))
    if key not in _LIBRARY_CHAR:
        from .extract import extract_library
        extract_library(designs, Path(out))
        _LIBRARY_CHAR[key] = characterize(designs, list(corners), Path(out))
    return _LIBRARY_CHAR[key]

