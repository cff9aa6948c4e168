"""Every committed Liberty corner file against a re-simulation of every cell at one point of its
tables: `python -m ixshift.verify.grid` (all 26 corners CI does not rebuild whole, `make
lib-grid`); tests/test_liberty_grid.py runs it for CI_FILES only.

Why: the grid's 27 files took 383 CPU-min to characterize (`make views`), so CI rebuilds whole only
the file at CI_CORNERS (tests/test_liberty.py).  The others are checked here, each cell against the
characterization's own procedures run again on a fresh extraction:

- A cell that connects one supply only runs once per corner of that supply and its result goes
  into every file that maps to that run (corners.with_supplies): its group must be the same text
  in each of those files, in all 27 files.  Where the run is at a CI corner, the group is
  thereby the rebuilt one.
- Every other run (cell, corner it runs at) of the files asked for is simulated again at one
  point of its tables, one copy per deck, in the window its table row had
  (combinational.arc_deck's `span`): each timing arc, a flip-flop's CLK -> Q included, gives
  cell_rise, cell_fall, rise_transition, fall_transition and, per supply, rise_power and
  fall_power at that point; the leakage deck runs again whole (leakage_power per state and
  cell_leakage_power).  Each must agree with the committed entry of every file that maps to the
  run within TOL of the larger of the two magnitudes, or within FLOOR of an energy's unit (a
  near-zero energy of the other supply).
- The point: the run's corner is the n-th of ORDER (from 0), n = 5 a + b, and its point is slew
  index (b + 2) mod 5, load index (a + b + 2) mod 5, so that between them the 26 corners visit
  all 25 points of a 5 x 5 table, and CI_FILES take two of the middle ones.

Not compared here: the other 24 points of each table at those runs, and the flip-flops' setup and
hold tables (README, "Liberty corners"); pin capacitances are compared at every corner with a
second measurement by tests/test_libdata.py.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..corners import ALIASES, CI_CORNERS, CORNERS, with_supplies
from ..progress import Progress
from ..progress import jobs as jobs_knob
from ..sim.cellinfo import SEQUENTIAL, CellInfo, info
from ..sim.characterize import pex_of
from ..sim.procedures import sequential as flop
from ..sim.procedures.combinational import arc_points, point_values, simulate_arc
from ..sim.procedures.leakage import char_leakage, flop_leakage
from ..sim.spice import DELAY_TABLES, CharError
from ..views.liberty import cell_groups, floats, parse, when

# The re-simulated copy differs from the committed table entry only by ngspice's step control
# (one copy per deck against five), by a settling window the table row's deck may have doubled
# for a slower copy, and by the entry's 4 significant digits.  All 26 files (`make lib-grid` at
# ff3ef24): worst delay 0.11 %, energy 0.76 % (ixs_lseg_4), leakage 0.05 %.  A halved or swapped
# entry is off by 2x or more.
TOL = 0.02
FLOOR = {"power": 1e-4}     # pJ: energies nearer zero than this are compared as equal

# The files CI re-simulates (every cell they hold): the slow and fast sign-off corners, the ones
# the README pairs with the kit's slow and fast sg13g2_stdcell files.  All 26 (1216 decks) took
# 1475 s on 2 cores (taskset, 2 jobs; an earlier, uncommitted point rule), which a 2-core CI
# within 60 min cannot hold; figures.yaml `not_built:` lists the rest.
CI_FILES = (ALIASES["slow"], ALIASES["fast"])
OTHERS = [c for c in CORNERS if c not in CI_CORNERS]
ORDER = list(CI_FILES) + [c for c in OTHERS if c not in CI_FILES] + list(CI_CORNERS)


def point(corner: str) -> tuple[int, int]:
    """(slew index, load index) re-simulated for a run at this corner (module docstring)."""
    n = ORDER.index(corner)
    a, b = divmod(n, 5)
    return (b + 2) % 5, (a + b + 2) % 5


def runs(cis: list[CellInfo], corners) -> dict[tuple[str, str], list[str]]:
    """(corner a cell runs at, cell) -> the files (corners) that take that run's result."""
    out: dict = {}
    for c in corners:
        for ci in cis:
            out.setdefault((with_supplies(c, ci.used_supplies), ci.name), []).append(c)
    return out


def arcs_of(ci: CellInfo) -> list[tuple[str, str]]:
    """(related pin, output) of every timing arc the Liberty has for the cell."""
    return [("CLK", "Q")] if ci.function in SEQUENTIAL else [(a.pin, a.out) for a in ci.arcs]


# ---------------------------------------------------------------- the re-simulation
def todo(cis: list[CellInfo], corners) -> list[tuple[str, str]]:
    """The runs the files of `corners` take that are not at a CI corner: (corner, cell)."""
    return sorted(r for r in runs(cis, corners) if r[0] not in CI_CORNERS)


def resimulate(cis: list[CellInfo], out: Path, jobs: int | None = None, corners=OTHERS) -> dict:
    """The runs of the files of `corners` (todo), each at its point.  Returns {(corner, cell):
    {"point": (i, j), "arcs": {(pin, out): values at the point (combinational.point_values)},
    "leakage": [...]}}."""
    out = Path(out)
    todo_ = todo(cis, corners)
    by = {ci.name: ci for ci in cis}
    tasks = []
    for at, name in todo_:
        ci = by[name]
        tasks.append((at, ci, "leak", None))
        tasks += [(at, ci, "arc", a) for a in arcs_of(ci)]
    prog = Progress(len(tasks), f"re-simulate {len(todo_)} cell runs at one table point",
                    [t[2] for t in tasks], workers=jobs_knob(jobs),
                    weights=lambda k: {"arc": 2.0, "leak": 0.3}[k])

    def one(t):
        at, ci, what, arc = t
        pex, run = pex_of(ci.name, out), out.resolve() / "grid" / at / ci.name
        i, j = point(at)
        if what == "leak":
            r = flop_leakage(ci, at, pex, run) if ci.function in SEQUENTIAL else char_leakage(ci, at, pex, run)
        elif ci.function in SEQUENTIAL:
            row = flop.clkq_points(ci)[i]
            x = flop.simulate_clkq(ci, at, pex, run, [row[j]], stem=f"clkq_{i}_{j}", span=row)[row[j][0]]
            r = flop.clkq_point(ci, at, x, row[j][2])
        else:
            a = next(a for a in ci.arcs if (a.pin, a.out) == arc)
            row = arc_points(ci, a)[i]
            x = simulate_arc(ci, a, at, pex, run, [row[j]], stem=f"arc_{a.pin}_{a.out}_{i}_{j}", span=row)[row[j][0]]
            r = point_values(ci, a, at, x, row[j][2])
        prog.step(f"{at} {ci.name} {what} {arc or ''}", cls=what)
        return t, r

    res: dict = {}
    with ThreadPoolExecutor(jobs_knob(jobs)) as ex:
        # longest first: the flip-flops and the shifters' arcs at the slow corners
        order = sorted(tasks, key=lambda t: (t[2] != "arc", t[1].function not in SEQUENTIAL, not t[0].startswith("ss")))
        for (at, ci, what, arc), r in ex.map(one, order):
            d = res.setdefault((at, ci.name), {"point": point(at), "arcs": {}})
            if what == "leak":
                d["leakage"] = r
            else:
                d["arcs"][arc] = r
    return res


# ---------------------------------------------------------------- the comparison
def _close(kind: str, lib: float, sim: float) -> tuple[bool, float]:
    """(agrees, deviation relative to the larger magnitude)."""
    big = max(abs(lib), abs(sim))
    rel = abs(lib - sim) / big if big else 0.0
    return rel <= TOL or abs(lib - sim) <= FLOOR.get(kind, 0.0), rel


def _value(group, k: str, i: int, j: int) -> float:
    return [floats(r) for r in group.one(k).complex["values"]][i][j]


def entries(cell, ci: CellInfo, i: int, j: int):
    """(label, kind, committed value, key into a re-simulated run) of one parsed cell group."""
    for pin, o in arcs_of(ci):
        (t,) = [t for t in cell.one("pin", o).find("timing") if t.attrs["related_pin"] == pin]
        for k in DELAY_TABLES:
            yield f"{pin}->{o} {k}", "delay", _value(t, k, i, j), ("arcs", (pin, o), k)
        for g in cell.one("pin", o).find("internal_power"):
            if g.attrs["related_pin"] != pin:
                continue
            p = g.attrs["related_pg_pin"]
            for e in ("rise", "fall"):
                yield f"{pin}->{o} {e}_power {p}", "power", _value(g, f"{e}_power", i, j), ("arcs", (pin, o), p, e)
    for g in cell.find("leakage_power"):
        yield f"leakage_power when {g.attrs['when']}", "leakage", float(g.attrs["value"]), ("leakage", g.attrs["when"])
    yield "cell_leakage_power", "leakage", float(cell.attrs["cell_leakage_power"]), ("leakage", None)


def _sim_value(sim: dict, key):
    if key[0] == "leakage":
        leak = sim["leakage"]
        if key[1] is None:
            return sum(x["power"] for x in leak) / len(leak)
        (x,) = [x for x in leak if when(x["state"]) == key[1]]
        return x["power"]
    r = sim["arcs"][key[1]]
    return r[key[2]] if len(key) == 3 else r["power"][key[2]][key[3]]


def compare(texts: dict[str, str], cis: list[CellInfo], sims: dict, corners=OTHERS) -> tuple[list[str], dict]:
    """texts: corner -> the Liberty file's text, for every corner of the grid.  The groups of every
    run are compared as text across its files; the entries of the runs the files of `corners` take
    (todo) with `sims`.  Returns (misses, {"entries": n compared, "groups": n groups compared as
    text, "worst": {kind: (deviation, where)}})."""
    checked = set(todo(cis, corners))
    by = {ci.name: ci for ci in cis}
    misses, worst, n, ngroups = [], {}, 0, 0
    missing = sorted(set(CORNERS) - set(texts))
    misses += [f"{c}: no Liberty file" for c in missing]
    groups, parsed = {}, {}
    for c, text in texts.items():
        try:
            groups[c], parsed[c] = cell_groups(text), parse(text)
        except (ValueError, IndexError) as e:
            misses.append(f"{c}: the file does not parse ({e})")
    for (at, name), files in sorted(runs(cis, [c for c in CORNERS if c in groups]).items()):
        ci = by[name]
        have = {c: groups[c].get(f"cell {name}") for c in files}
        for c, g in have.items():
            if g is None:
                misses.append(f"{c}: no cell {name}")
        present = {c: g for c, g in have.items() if g is not None}
        if len(set(present.values())) > 1:
            ref = present[files[0]] if files[0] in present else next(iter(present.values()))
            odd = [c for c, g in present.items() if g != ref]
            misses.append(f"{name}: its group differs between the files of one run at {at} "
                          f"({', '.join(sorted(present))}; {', '.join(odd)} differ from {files[0]})")
        ngroups += len(present)
        if (at, name) not in checked:
            continue              # at a CI corner: rebuilt whole (tests/test_liberty.py); or not asked for
        sim = sims.get((at, name))
        if sim is None:
            misses.append(f"{name} at {at}: not re-simulated")
            continue
        i, j = sim["point"]
        for c in present:
            try:
                cell = parsed[c].one("cell", name)
                for label, kind, lib, key in entries(cell, ci, i, j):
                    try:
                        s = _sim_value(sim, key)
                    except (KeyError, ValueError) as e:
                        misses.append(f"{c} {name} {label}: no re-simulated value ({e!r})")
                        continue
                    n += 1
                    ok, rel = _close(kind, lib, s)
                    where = f"{c} {name} {label} [{i}][{j}]: Liberty {lib:.4g}, re-simulated {s:.4g}"
                    if rel > worst.get(kind, (-1.0, ""))[0]:
                        worst[kind] = (rel, where)
                    if not ok:
                        misses.append(f"{where} ({100 * rel:.1f} % apart, TOL {100 * TOL:g} %)")
            except (ValueError, KeyError, IndexError) as e:
                misses.append(f"{c} {name}: a table or entry is missing or garbled ({e!r})")
    return misses, {"entries": n, "groups": ngroups, "worst": worst}


def main(argv=None) -> int:
    """Re-simulate and compare; print every miss; exit 1 on any (`make lib-grid`: all 26, after
    `make extract`)."""
    from ..cmdline import chosen_designs, corner_list, parser, run, verdict, worst_text
    from ..views.liberty import lib_path
    from ..paths import ROOT
    a = parser("ixshift.verify.grid", __doc__, corners=",".join(OTHERS), jobs=True).parse_args(argv)
    corners = [c for c in corner_list(a) if c not in CI_CORNERS]

    def go() -> int:
        ds = chosen_designs(a)
        cis = [info(d) for d in ds]
        sims = resimulate(cis, Path(a.out), a.jobs, corners)
        paths = {c: lib_path(ROOT / "lib", c) for c in CORNERS}
        texts = {c: p.read_text() for c, p in paths.items() if p.exists()}
        misses, st = compare(texts, cis, sims, corners)
        return verdict(f"{len(sims)} cell runs re-simulated for {len(corners)} corner files, {st['entries']} "
                       f"entries and {st['groups']} groups compared; worst: {worst_text(st['worst'])}", misses)
    return run("grid", go, CharError, OSError, ValueError)


if __name__ == "__main__":
    import sys
    sys.exit(main())
