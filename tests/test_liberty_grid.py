"""The committed Liberty corner files against a re-simulation of every cell (ixshift/verify/grid.py):
in all 27 files the groups a cell's one run fills are equal text; in the files of grid.CI_FILES
(slow and fast) every run not at a CI corner, re-simulated at one point of its tables, agrees
with each entry there (delay, transition, internal energy per supply and edge, leakage per state)
within grid.TOL.  The other 24 files are compared with a re-simulation by `make lib-grid` only
(figures.yaml `not_built:`).

The planted cases below damage copies of the committed text (never lib/ itself) and reuse the one
re-simulation, so they cost no simulation: shared case c-lib-corners (its halve.py run on a copy),
an entry just past and just inside the tolerance on each side for each kind, one corner of two,
a group changed off the compared point, a missing or garbled file, a missing table or cell, a run
not re-simulated, and the worst deviation reported in both orders.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ixshift.cmdline import worst_text
from ixshift.corners import CI_CORNERS, CORNERS, with_supplies
from ixshift.sim.cellinfo import info
from ixshift.sim.extract import extract_library
from ixshift.verify import grid
from ixshift.views.liberty import lib_path

ROOT = Path(__file__).resolve().parents[1]
# shared case c-lib-corners as taken from ../shared/cases (its README and halve.py)
CASE = ROOT / "tests" / "fixtures" / "c-lib-corners"
TEXTS = {c: lib_path(ROOT / "lib", c).read_text() for c in CORNERS}


@pytest.fixture(scope="module")
def cis(lib_designs):
    ds, _ = lib_designs
    return [info(d) for d in ds]


@pytest.fixture(scope="module")
def sims(lib_designs, out, cis):
    """The runs of the CI_FILES not at a CI corner, re-simulated at their points on a fresh
    extraction."""
    ds, _ = lib_designs
    extract_library(ds, out)
    return grid.resimulate(cis, out, corners=grid.CI_FILES)


def compare(texts, cis, sims):
    return grid.compare(texts, cis, sims, grid.CI_FILES)


@pytest.fixture(scope="module")
def verdict(sims, cis):
    return compare(TEXTS, cis, sims)


def test_ci_files_agree_with_resimulation(verdict, sims, cis):
    misses, st = verdict
    expect = {r for r in grid.runs(cis, grid.CI_FILES) if r[0] not in CI_CORNERS}
    assert set(sims) == expect and len({n for _, n in sims}) == len(cis)
    print(f"{len(sims)} cell runs re-simulated, {st['entries']} entries compared, {st['groups']} groups; worst: "
          f"{worst_text(st['worst'])}")
    assert not misses, f"{len(misses)} entries differ from the re-simulation:\n" + "\n".join(misses[:40])
    assert set(st["worst"]) == {"delay", "power", "leakage"}
    # every run's every arc and leakage compared: at least 4 delay/transition entries per arc per file
    assert st["entries"] >= 4 * sum(len(grid.arcs_of(next(c for c in cis if c.name == n))) for _, n in sims)


def test_points_visit_every_table_point():
    """The 26 corners `make lib-grid` re-simulates visit all 25 points of a 5 x 5 table between
    them; CI's two files two different points."""
    pts = {grid.point(c) for c in grid.OTHERS}
    assert pts == {(i, j) for i in range(5) for j in range(5)}
    assert len({grid.point(c) for c in grid.CI_FILES}) == 2 and set(grid.CI_FILES) <= set(grid.OTHERS)


# ---------------------------------------------------------------- planted damage on copies
def _table_span(text: str, cell: str, table: str, related: str, pg: str | None = None) -> tuple[int, int]:
    """Start and end of the `values ( ... );` block of `table` in the arc of `cell` from `related`."""
    a = text.index(f"  cell ({cell}) {{")
    b = text.index("\n  }\n", a)
    kind = "internal_power" if table.endswith("_power") else "timing"
    head = rf'{kind} \(\) \{{\n\s*related_pin : "{related}";\n' + (rf"\s*related_pg_pin : {pg};\n" if pg else "")
    m = re.compile(head).search(text, a, b)
    k = text.index(f"{table} (", m.end())
    v = text.index("values (", k)
    return v, text.index(");", v)


def edit(text: str, cell: str, table: str, related: str, i: int, j: int, f, pg: str | None = None) -> str:
    """The text with entry [i][j] of one table replaced by f(entry)."""
    v, e = _table_span(text, cell, table, related, pg)
    rows = text[v:e].split("\n")[1:]
    nums = rows[i].strip().split('"')[1].split(", ")
    nums[j] = f"{f(float(nums[j])):.7g}"
    rows[i] = rows[i].split('"')[0] + '"' + ", ".join(nums) + '"' + rows[i].split('"', 2)[2]
    return text[:v] + "\n".join([text[v:e].split("\n")[0]] + rows) + text[e:]


def edit_leak(text: str, cell: str, when: str, f) -> str:
    a = text.index(f"  cell ({cell}) {{")
    m = re.compile(rf'when : "{re.escape(when)}";\n\s*value : ([-+0-9.eE]+);').search(text, a)
    return text[:m.start(1)] + f"{f(float(m.group(1))):.7g}" + text[m.end(1):]


def damaged(corner: str, new: str) -> dict[str, str]:
    return {**TEXTS, corner: new}


def run_of(cis, cell: str, corner: str) -> tuple[str, str]:
    ci = next(c for c in cis if c.name == cell)
    return with_supplies(corner, ci.used_supplies), cell


# a shifter (both supplies, so one file per run) at a corner no CI file rebuilds whole
SHIFTER, SCORNER = "ixs_lsup_1", "ss_125C_1v08_3v00"


def test_shared_case_lib_corners(verdict, sims, cis, tmp_path):
    """Shared case c-lib-corners: its halve.py, run at the root of a copy, halves the cell_rise table
    of ixs_iso1_2 A -> X in the slow file; the check names that cell and file, and nothing else."""
    halve = CASE / "halve.py"
    assert halve.is_file(), f"shared case missing: {halve}"
    shutil.copytree(ROOT / "lib", tmp_path / "lib")
    subprocess.run([sys.executable, str(halve)], cwd=tmp_path, check=True)
    texts = {c: lib_path(tmp_path / "lib", c).read_text() for c in CORNERS}
    assert [c for c in CORNERS if texts[c] != TEXTS[c]] == ["ss_125C_1v08_3v00"]
    misses, _ = compare(texts, cis, sims)
    assert misses and all("ixs_iso1_2" in m for m in misses), misses
    assert any("ss_125C_1v08_3v00" in m and "A->X cell_rise" in m for m in misses), misses


def _cases(cis, sims):
    """(name, corner, run, edit function of the text, kind, re-simulated value) for one entry of
    each kind at its run's point."""
    at, _ = run_of(cis, SHIFTER, SCORNER)
    i, j = grid.point(at)
    s = sims[(at, SHIFTER)]
    yield "delay", lambda t, f: edit(t, SHIFTER, "cell_fall", "A", i, j, f), s["arcs"][("A", "X")]["cell_fall"]
    yield "power", lambda t, f: edit(t, SHIFTER, "rise_power", "A", i, j, f, "VDDH"), \
        s["arcs"][("A", "X")]["power"]["VDDH"]["rise"]
    leak = s["leakage"][1]
    w = " & ".join(p if v else f"!{p}" for p, v in sorted(leak["state"].items()))
    yield "leakage", lambda t, f: edit_leak(t, SHIFTER, w, f), leak["power"]


@pytest.mark.parametrize("side", ["high", "low"])
def test_entry_just_past_tolerance_fails(verdict, sims, cis, side):
    """Each kind, each side: the committed entry set just past TOL from the re-simulated value
    fails, naming that entry alone; just inside passes."""
    assert not verdict[0]
    t = grid.TOL
    for kind, ed, s in _cases(cis, sims):
        past = (lambda x: s / (1 - 1.02 * t)) if side == "high" else (lambda x: s * (1 - 1.02 * t))
        inside = (lambda x: s / (1 - 0.98 * t)) if side == "high" else (lambda x: s * (1 - 0.98 * t))
        misses, _ = compare(damaged(SCORNER, ed(TEXTS[SCORNER], past)), cis, sims)
        assert len(misses) == 1 and SCORNER in misses[0] and SHIFTER in misses[0], (kind, misses)
        misses, _ = compare(damaged(SCORNER, ed(TEXTS[SCORNER], inside)), cis, sims)
        assert not misses, (kind, misses)


def test_power_floor(sims, cis):
    """An energy within FLOOR of its re-simulated value passes however large the ratio; just past
    FLOOR and TOL it fails."""
    _, ed, s = list(_cases(cis, sims))[1]
    fl = grid.FLOOR["power"]
    assert abs(s) > 10 * fl
    ok, _ = grid._close("power", 0.4 * fl, -0.5 * fl)
    bad, _ = grid._close("power", 0.6 * fl, -0.5 * fl)
    assert ok and not bad


def test_one_corner_of_many(sims, cis):
    """The same entry halved in one file: that file alone is named; every other corner passes."""
    for corner in grid.CI_FILES:
        at, _ = run_of(cis, SHIFTER, corner)
        i, j = grid.point(at)
        misses, _ = compare(damaged(corner, edit(TEXTS[corner], SHIFTER, "cell_rise", "A", i, j, lambda x: x / 2)),
                                 cis, sims)
        assert len(misses) == 1 and misses[0].startswith(f"{corner} {SHIFTER} A->X cell_rise"), misses


def test_group_of_a_shared_run_differs(sims, cis):
    """A 1.2 V inverter's run fills the three files that differ only in VDDH: one entry changed
    off the re-simulated point in one of them is caught, at a CI-corner run too."""
    for corner in ("ss_125C_1v08_3v60", "tt_025C_1v20_3v00"):
        at, _ = run_of(cis, "ixs_lv_inv_1", corner)
        assert at != corner
        i, j = grid.point(at)
        texts = damaged(corner, edit(TEXTS[corner], "ixs_lv_inv_1", "rise_transition", "A", (i + 1) % 5, j,
                                     lambda x: x * 1.001))
        misses, _ = compare(texts, cis, sims)
        assert len(misses) == 1 and "ixs_lv_inv_1: its group differs" in misses[0] and corner in misses[0], misses


def test_missing_or_garbled_input_fails(sims, cis):
    """A file missing, cut short, a table or a cell removed, a run not re-simulated: each a miss."""
    texts = dict(TEXTS)
    del texts[SCORNER]
    assert any(m.startswith(f"{SCORNER}: no Liberty file") for m in compare(texts, cis, sims)[0])
    t = TEXTS[SCORNER]
    misses = compare(damaged(SCORNER, t[: len(t) // 2]), cis, sims)[0]
    assert misses and any("does not parse" in m for m in misses), misses[:3]
    v, e = _table_span(t, SHIFTER, "fall_power", "A", "VDDH")
    a = t.rindex("fall_power (", 0, v)
    misses = compare(damaged(SCORNER, t[:a] + t[t.index("}\n", e) + 2:]), cis, sims)[0]
    assert len(misses) == 1 and "missing or garbled" in misses[0], misses
    a = t.index(f"  cell ({SHIFTER}) {{")
    misses = compare(damaged(SCORNER, t[:a] + t[t.index("\n  }\n", a) + 5:]), cis, sims)[0]
    assert misses == [f"{SCORNER}: no cell {SHIFTER}"], misses
    part = {k: v for k, v in sims.items() if k != run_of(cis, SHIFTER, SCORNER)}
    assert compare(TEXTS, cis, part)[0] == [f"{SHIFTER} at {SCORNER}: not re-simulated"]


def test_worst_is_the_largest_deviation(sims, cis):
    """Two entries off by 1.0 % and 1.5 % (inside TOL): the worst reported is the 1.5 % one,
    whichever of the two is changed first in the file and whichever order they are read."""
    at, _ = run_of(cis, SHIFTER, SCORNER)
    i, j = grid.point(at)
    s = sims[(at, SHIFTER)]["arcs"][("A", "X")]
    for a, b in ((0.010, 0.015), (0.015, 0.010)):
        t = edit(TEXTS[SCORNER], SHIFTER, "cell_rise", "A", i, j, lambda x: s["cell_rise"] / (1 - a))
        t = edit(t, SHIFTER, "cell_fall", "A", i, j, lambda x: s["cell_fall"] / (1 - b))
        misses, st = compare(damaged(SCORNER, t), cis, sims)
        rel, where = st["worst"]["delay"]
        assert not misses and abs(rel - max(a, b)) < 1e-3
        assert ("cell_rise" if a > b else "cell_fall") in where


def test_scope_is_the_ci_files(sims, cis):
    """CI's comparison takes its entries from the CI_FILES' runs only: an entry halved in a file
    outside them goes through it (figures.yaml `not_built:` lists this; `make lib-grid` compares
    all 26), while a comparison of every file without their re-simulation names each run as not
    re-simulated, never passes."""
    corner = "tt_025C_1v08_3v00"
    assert corner not in grid.CI_FILES
    at, _ = run_of(cis, SHIFTER, corner)
    i, j = grid.point(at)
    t = damaged(corner, edit(TEXTS[corner], SHIFTER, "cell_rise", "A", i, j, lambda x: x / 2))
    assert compare(t, cis, sims)[0] == []
    misses = grid.compare(TEXTS, cis, sims, grid.OTHERS)[0]
    assert f"{SHIFTER} at {at}: not re-simulated" in misses
    assert len(misses) == len(grid.todo(cis, grid.OTHERS)) - len(sims)


def test_command_without_extraction_fails(tmp_path, capsys):
    """`python -m ixshift.verify.grid` on a build folder with no extracted netlists exits 1."""
    assert grid.main(["--out", str(tmp_path), "--corners", "slow"]) == 1
    assert "make extract" in capsys.readouterr().err
