"""More units than a drive's default (shared case c-units-drive): a request the check accepts
drives the default's largest load at least as fast as the default, its Liberty load axis follows
its larger output, and a count the family cannot make faster is refused before anything is drawn.

- The case's five requests (tests/fixtures/c-units-drive/requests.yaml): each is refused in one
  line naming its side and the counts offered, or accepted; and one request per family with more
  units (the case's where accepted) is simulated again beside its default: the A -> X arc, both
  extracted (Magic), at the default's largest load, typ, the middle input slew, with the
  characterization's own arc procedure.  Both edges must be no slower than the default's.
- ixshift/cells/units.yaml (`make units`) against the generator: each verified count's request
  CDL digest is today's, and the request check offers no count outside it.
- The judgement (ixshift.verify.units.slower) on unequal inputs in both orders, and the sign-off's
  check (deliver.drive_check) just inside, just past, and on a missing or garbled file.
- Two faults planted by patches on a copy (tests/cases/patches/units_*.patch): the extra units
  sent to the output stage alone (the dealing the case met), and the request check that ignores
  the verified counts; each fails its test there, and the unpatched copy passes them.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest
import yaml

from ixshift.build import build_cell
from ixshift.cells import generate, min_units, strength, unusable, verified_units
from ixshift.corners import full
from ixshift.deliver import Job, drive_check
from ixshift.request import RequestError, _counts, _fields, accepted_units, load, make, read
from ixshift.sim.cellinfo import LOADS, info, loads, slews
from ixshift.sim.characterize import pex_of
from ixshift.sim.extract import extract_cell
from ixshift.sim.procedures.combinational import simulate_arc
from ixshift.verify.units import default_of, has_extra_units, slower
from ixshift.views.liberty import lib_path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "fixtures" / "c-units-drive"
PATCHES = ROOT / "tests" / "cases" / "patches"
CORNER = full("typ")


def case_entries() -> list[dict]:
    return [e for e, _ in read(CASE / "requests.yaml", "requests")]


def accepted(d: dict) -> bool:
    try:
        make(d)
        return True
    except RequestError:
        return False


def largest(function: str, supply: str, drive: int, side: str) -> dict:
    """The request of the largest count the check offers on that side."""
    d = {"function": function, "supply": supply, "drive": drive}
    ok = accepted_units(d, side)
    assert len(ok) > 1, (d, side, ok)
    return dict(d, **{side: ok[-1]})


# per family, where the case has no accepted request: the largest count offered at this drive
FALLBACK = {"up-shift": ("up-shift", "mixed", 1, "hv_units"),
            "enable-gated-up-shift": ("enable-gated-up-shift", "mixed", 2, "hv_units"),
            "down-shift": ("down-shift", "hv", 4, "hv_units"),
            "isolate-to-0": ("isolate-to-0", "hv", 2, "hv_units"),
            "isolate-to-1": ("isolate-to-1", "hv", 1, "hv_units"),
            "buf-lv": ("buf", "lv", 1, "lv_units"),
            "buf-hv": ("buf", "hv", 4, "hv_units"),
            "inv-hv": ("inv", "hv", 2, "hv_units")}


def pick(family: str) -> dict:
    """One request with more units of a family: the case's where the check accepts it."""
    for e in case_entries():
        if e["function"] == family and accepted(e):
            return e
    return largest(*FALLBACK[family])


# --- the case's requests --------------------------------------------------------------------

def test_case_requests_are_refused_or_accepted():
    """Each of the case's five: accepted, or refused in one line on its own side naming the counts
    the check offers there (the lv 23 up-shifter and the hv 24 isolate-to-1 clamp are refused)."""
    seen = {}
    for e in case_entries():
        side = "lv_units" if "lv_units" in e else "hv_units"
        try:
            make(e)
            seen[f"{e['function']} {side}"] = "accepted"
        except RequestError as err:
            msg = str(err)
            assert "\n" not in msg and msg.startswith(f"{side}: {e[side]} "), msg
            ok = accepted_units({k: v for k, v in e.items() if k != side}, side)
            assert msg.endswith(_counts(side, ok)), msg
            seen[f"{e['function']} {side}"] = "refused"
    assert seen["up-shift lv_units"] == "refused" and seen["isolate-to-1 hv_units"] == "refused", seen
    assert len(seen) == 5


# --- one arc of each family again, beside its default ---------------------------------------

def arc_delays(req, out: Path, load_pf: float) -> tuple[float, float]:
    """(cell_rise, cell_fall) ns of A -> X of the request's extracted cell at `load_pf`."""
    d = build_cell(req, out)
    extract_cell(d, out)
    ci = info(d)
    arc = next(a for a in ci.arcs if a.pin == "A")
    s = slews(ci, "A")[1]
    r = simulate_arc(ci, arc, CORNER, pex_of(ci.name, out), out.resolve() / "units_drive" / ci.name,
                     [(0, s, load_pf)])[0]
    return r["drise"], r["dfall"]


@pytest.mark.parametrize("family", sorted(FALLBACK))
def test_more_units_drive_the_default_load_as_fast(family, out):
    d = pick(family)
    req = make(d)
    base = default_of(req)
    assert has_extra_units(req) and not has_extra_units(base)
    ci0 = info(generate(base))
    load_pf = loads(ci0, ci0.outputs[0])[-1]
    new = arc_delays(req, out / "units_drive", load_pf)
    old = arc_delays(base, out / "units_drive", load_pf)
    bad = slower({("A", k, 0): t for k, t in zip(("rise", "fall"), new)},
                 {("A", k, 0): t for k, t in zip(("rise", "fall"), old)})
    assert not bad, f"{req.name} against {base.name} at {load_pf} pF: {bad}"


def test_liberty_limits_follow_the_output():
    """A picked cell with more output fingers gets a load axis that many times the default's
    (cells.strength: output stage in units of the drive-1 default's); the library's cells keep
    LOADS x drive."""
    grown = 0
    for family in FALLBACK:
        req = make(pick(family))
        ci, ci0 = info(generate(req)), info(generate(default_of(req)))
        sup = ci.pin_supply[ci.outputs[0]]
        assert loads(ci, ci.outputs[0])[-1] == pytest.approx(LOADS[sup][-1] * strength(req), rel=1e-3)
        assert ci0.strength == req.drive and loads(ci0, ci0.outputs[0])[-1] == pytest.approx(LOADS[sup][-1] * req.drive)
        assert strength(req) >= req.drive
        grown += strength(req) > req.drive
    assert grown >= 6, grown
    for r in load(ROOT / "library.yaml"):
        assert strength(r) == r.drive, r.name


# --- the verified counts ---------------------------------------------------------------------

def test_verified_counts_are_the_generators():
    """Every count units.yaml lists as verified is drawn today as it was when verified (the
    digest of its request CDL), so a change of the dealing cannot keep a stale list."""
    from ixshift.reports.units import digest
    table = verified_units()
    assert table, "ixshift/cells/units.yaml is missing or empty: run `make units`"
    n = 0
    for k, entry in table.items():
        function, supply, drive, side = k.split()
        for count in entry["verified"][1:]:
            r = _fields({"function": function, "supply": supply, "drive": int(drive), side: count})
            assert digest(r) == entry["cdl"][count], (k, count)
            n += 1
    assert n > 100, n


def test_check_offers_only_verified_counts():
    """For every family with a table entry: accepted_units is the verified list (the default
    first), and each count between them is refused by unusable."""
    for k, entry in verified_units().items():
        function, supply, drive, side = k.split()
        d = {"function": function, "supply": supply, "drive": int(drive)}
        ok = accepted_units(d, side)
        assert set(ok) <= set(entry["verified"]), (k, ok, entry["verified"])
        assert ok[0] == entry["verified"][0] == min_units(_fields(d))[side]
        for n in range(ok[0], ok[-1]):
            r = _fields(dict(d, **{side: n}))
            assert (n in ok) == (unusable(r) is None), (k, n)


# --- the judgement and the sign-off's check --------------------------------------------------

def test_slower_on_unequal_inputs_both_orders():
    a = {("A->X", "cell_rise", 0.05): 0.500, ("A->X", "cell_fall", 0.05): 0.400}
    b = {("A->X", "cell_rise", 0.05): 0.501, ("A->X", "cell_fall", 0.05): 0.400}
    assert slower(a, b) == [] and slower(a, a) == []
    assert slower(b, a) == ["A->X cell_rise at slew 0.05 ns: 501.0 ps against 500.0 ps"]
    c = {("A->X", "cell_rise", 0.05): 0.499, ("A->X", "cell_fall", 0.05): 0.401}
    assert slower(c, a) == ["A->X cell_fall at slew 0.05 ns: 401.0 ps against 400.0 ps"]
    assert slower(a, c) == ["A->X cell_rise at slew 0.05 ns: 500.0 ps against 499.0 ps"]
    assert slower({}, a) and "missing" in slower({}, a)[0]


def test_worst_ratio_on_unequal_inputs_both_orders():
    """reports/units.md's worst: the largest new/base ratio, not the smallest."""
    from ixshift.reports.units import worst
    a = {("A->X", "cell_rise", 0.05, "typ"): 0.5, ("A->X", "cell_fall", 0.05, "typ"): 0.4}
    b = {("A->X", "cell_rise", 0.05, "typ"): 0.45, ("A->X", "cell_fall", 0.05, "typ"): 0.44}
    assert worst(b, a) == (pytest.approx(1.1), ("A->X", "cell_fall", 0.05, "typ"))
    assert worst(a, b) == (pytest.approx(0.5 / 0.45), ("A->X", "cell_rise", 0.05, "typ"))


def test_deal_grows_the_stage_furthest_below_its_share():
    """common.deal: each unit to the stage with the smallest size / default (ties in `order`), so
    a stage of default 4 takes units until it is as far grown as one of default 1; the order
    decides a tie, both ways; a growth that costs nothing goes only to the stage furthest below."""
    from ixshift.cells.common import deal
    total = lambda t: sum(t.values())
    assert deal({"a": 1, "b": 4}, total, 8, ("a", "b")) == {"a": 2, "b": 6}
    assert deal({"a": 1, "b": 4}, total, 8, ("b", "a")) == {"a": 2, "b": 6}
    assert deal({"a": 1, "b": 4}, total, 6, ("a", "b")) == {"a": 2, "b": 4}
    assert deal({"a": 1, "b": 4}, total, 6, ("b", "a")) == {"a": 1, "b": 5}
    assert deal({"a": 1, "b": 4}, total, 5, ("a", "b")) == {"a": 1, "b": 4}     # the default's own count
    # b costs nothing up to 6: it grows only when it is the furthest below its share
    free = lambda t: t["a"] + max(t["b"], 6)
    assert deal({"a": 2, "b": 4}, free, 9, ("a", "b")) == {"a": 3, "b": 6}
    dear = lambda t: 2 * t["a"] + max(t["b"], 6)
    assert deal({"a": 1, "b": 4}, dear, 9, ("a", "b")) == {"a": 1, "b": 4}     # a does not fit, b not first
    assert deal({"a": 1, "b": 4}, dear, 9, ("b", "a")) == {"a": 1, "b": 5}     # b first on the tie, then a is


def renamed_default(req) -> str:
    """The committed Liberty text of the typ corner with the request's default renamed as the
    request's cell (a cell exactly as fast as its default)."""
    text = lib_path(ROOT / "lib", CORNER).read_text()
    return text.replace(f"cell ({default_of(req).name})", f"cell ({req.name})")


def scaled_entry(text: str, cell: str, kind: str, factor: float) -> str:
    """`text` with one value of the first `kind` table of `cell` multiplied by factor (the middle
    row's largest load, where the default's largest load is)."""
    start = text.index(f"cell ({cell})")
    i = text.index(f"{kind} (", start)
    j = text.index("values (", i)
    k = text.index(");", j)
    rows = re.findall(r'"([^"]*)"', text[j:k])
    vals = [float(x) for x in rows[2].split(",")]
    vals[-1] *= factor
    rows[2] = ", ".join(f"{v:.6g}" for v in vals)
    return text[:j] + "values (" + ", \\\n".join(f'"{r}"' for r in rows) + text[k:]


def _check(req, text: str, tmp_path: Path):
    f = tmp_path / "x.lib"
    f.write_text(text)
    j = Job(req, generate(req))
    drive_check(j, f, CORNER)
    return j.checks[-1] if j.checks else None


def test_signoff_drive_check_gate(tmp_path):
    req = make(pick("up-shift"))
    same = renamed_default(req)
    c = _check(req, same, tmp_path)
    assert c.ok and c.applies and "none slower" in c.detail, c.detail
    assert _check(req, scaled_entry(same, req.name, "cell_rise", 0.999), tmp_path).ok
    past = _check(req, scaled_entry(same, req.name, "cell_rise", 1.01), tmp_path)
    assert not past.ok and "1 slower: A->X cell_rise at slew" in past.detail, past.detail
    fall = _check(req, scaled_entry(same, req.name, "cell_fall", 1.01), tmp_path)
    assert not fall.ok and "cell_fall" in fall.detail, fall.detail
    gone = _check(req, same.replace(f"cell ({req.name})", "cell (other)"), tmp_path)
    assert not gone.ok and "could not compare" in gone.detail
    garbled = _check(req, same[: len(same) // 2], tmp_path)
    assert not garbled.ok and "could not compare" in garbled.detail
    assert _check(default_of(req), same, tmp_path) is None      # default counts: no line


# --- planted faults --------------------------------------------------------------------------

def _copy(dest: Path) -> Path:
    shutil.copytree(ROOT / "ixshift", dest / "ixshift", ignore=shutil.ignore_patterns("__pycache__"))
    for f in ("tests/test_units_drive.py", "tests/conftest.py", "tests/__init__.py", "library.yaml",
              "pyproject.toml"):
        if (ROOT / f).exists():
            (dest / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / f, dest / f)
    shutil.copytree(ROOT / "lib", dest / "lib")
    shutil.copytree(CASE, dest / "tests" / "fixtures" / CASE.name)
    return dest


def _run(copy: Path, *tests: str) -> subprocess.CompletedProcess:
    env = {k: v for k, v in __import__("os").environ.items() if k != "IXSHIFT_TEST_OUT"}
    env["IXSHIFT_TEST_OUT"] = str(copy / "build" / "test")
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           *[f"tests/test_units_drive.py::{t}" for t in tests]],
                          cwd=copy, capture_output=True, text=True, env=env)


PLANTED = {"units_output_only.patch": ("test_verified_counts_are_the_generators",),
           "units_table_ignored.patch": ("test_check_offers_only_verified_counts",)}
CONTROL = ("test_verified_counts_are_the_generators", "test_check_offers_only_verified_counts",
           "test_case_requests_are_refused_or_accepted")


def test_unpatched_copy_passes(tmp_path):
    """The control of the planted faults: the copy as it is passes the tests they fail."""
    r = _run(_copy(tmp_path), *CONTROL)
    assert r.returncode == 0 and f"{len(CONTROL)} passed" in r.stdout, r.stdout[-3000:] + r.stderr[-2000:]


@pytest.mark.parametrize("patch", sorted(PLANTED))
def test_planted_fault_fails(tmp_path, patch):
    """Each patch (its first lines say it is a deliberate test bug) applied to a copy makes its
    tests fail there, and the case's refusals still hold (they do not rest on what it damaged):
    the extra units sent to the output stage alone no longer draw the verified cells; a check that
    ignores the verified counts offers counts `make units` found slower."""
    copy = _copy(tmp_path)
    p = subprocess.run(["git", "apply", "-p1", str(PATCHES / patch)], cwd=copy, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    tests = PLANTED[patch]
    r = _run(copy, *tests, "test_case_requests_are_refused_or_accepted")
    assert r.returncode == 1 and f"{len(tests)} failed, 1 passed" in r.stdout, r.stdout[-3000:] + r.stderr[-2000:]
    for t in tests:
        assert f"FAILED tests/test_units_drive.py::{t}" in r.stdout, r.stdout[-3000:]
