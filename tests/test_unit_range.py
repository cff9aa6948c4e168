"""The unit counts a request accepts (ixshift.request.accepted_units) against the request check
itself (ixshift.request.make), for every function, supply, drive and side, with and without a
guard ring: every count in the range is accepted, the counts just below and just past it are
refused, and the range's last cell keeps the limit that applies (24 um between the tap columns,
12.96 um for a ring's bar, LU.d1).  Shared case c-ring-range (tests/fixtures/c-ring-range) is the
two requests of its README and the README's ring sentences.  No cell is built: widths come from
the family's generator alone.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ixshift import request as R
from ixshift import template as T
from ixshift.cells import generate, min_units, unusable
from ixshift.cells import ring
from ixshift.request import RequestError, accepted_units, cell_width, make, width_limit

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "fixtures" / "c-ring-range"
SIDES = ("lv_units", "hv_units")
RING_LIMIT = 12960      # the case's limit: the refusal's own 12.96 um (LU.d1)
PATCHES = ROOT / "tests" / "cases" / "patches"
PAST = 3                # counts past the range's end that must all be refused


def requests() -> list[dict]:
    """Every first-release function x supply x drive, with a ring where one is offered."""
    out = []
    for f, (supplies, first) in R.FUNCTIONS.items():
        if not first:
            continue
        drives = R.DRIVES_OF.get(f, R.DRIVES) if f in R.DRIVEN else (1,)
        for supply in supplies:
            for drive in drives:
                for ring_on in ((False, True) if f in R.RING_OK else (False,)):
                    d = {"function": f, "supply": supply, "drive": drive}
                    if ring_on:
                        d["guard_ring"] = True
                    out.append(d)
    return out


REQUESTS = requests()


def _id(d):
    return f"{d['function']}-{d['supply']}-{d['drive']}" + ("-gr" if d.get("guard_ring") else "")


def _sides(d) -> list[str]:
    return [s for s in SIDES if min_units(R._fields(d)).get(s, 0)]


@pytest.mark.parametrize("d", REQUESTS, ids=_id)
def test_range_is_what_make_accepts(d):
    """Each side with units: every count of accepted_units is accepted and within width_limit;
    one below the minimum is refused on that field, and so is every other count from the minimum
    up to PAST counts past the width limit: by the family (cells.unusable, before drawing) or by
    the width, each refusal naming the accepted counts.  A side without units is refused by
    accepted_units (no range to give)."""
    sides = _sides(d)
    limit = RING_LIMIT if d.get("guard_ring") else T.MAX_CELL_W
    for side in SIDES:
        if side not in sides:
            with pytest.raises(RequestError, match=f"^{side}: "):
                accepted_units(d, side)
            continue
        ok = accepted_units(d, side)
        need = min_units(R._fields(d))[side]
        assert list(ok) == sorted(set(ok)) and (not ok or ok[0] == need)
        for n in ok:
            r = make(dict(d, **{side: n}))
            assert cell_width(r) <= width_limit(r)[0] <= limit
        if need > 1:
            with pytest.raises(RequestError, match=f"^{side}: {need - 1} is fewer units"):
                make(dict(d, **{side: need - 1}))
        n, wide = need, 0
        while wide < PAST:
            if n in ok:
                n += 1
                continue
            with pytest.raises(RequestError, match=f"^{side}: {n} ") as e:
                make(dict(d, **{side: n}))
            r = R._fields(dict(d, **{side: n}))
            if cell_width(r) > width_limit(r)[0]:
                wide += 1
            else:
                assert unusable(r) and unusable(r)[0] == side, (side, n)
            assert R._counts(side, ok) in str(e.value)
            n += 1
        assert not ok or ok[-1] < n - PAST


def test_every_family_has_a_range():
    """The sweep above is not empty: every unit family is in it, each ring family with a
    non-empty ring range at drive 1, within the plain one."""
    fams = {d["function"] for d in REQUESTS if _sides(d)}
    assert fams >= R.RING_OK | {"inv", "buf"}
    for f in R.RING_OK:
        supply = R.FUNCTIONS[f][0][0]
        for side in _sides({"function": f, "supply": supply}):
            plain = accepted_units({"function": f, "drive": 1}, side)
            ringed = accepted_units({"function": f, "drive": 1, "guard_ring": True}, side)
            assert ringed and ringed[0] == plain[0] and set(ringed) <= set(plain), (f, side)


def test_case_inputs():
    """Shared case c-ring-range, input 1: the two ring requests of its README.  Their ranges end
    by the ring's 12.96 um or before (the clamp's own limit, cells.unusable): the last count
    builds a ring cell no wider, the count 21 the README names is refused (it was inside the
    range the case met)."""
    text = (CASE / "README.md").read_text()
    assert "range(4, 22)" in text and "range(7, 22)" in text
    for d in ({"function": "up-shift", "drive": 1, "guard_ring": True},
              {"function": "isolate-to-0", "drive": 2, "guard_ring": True}):
        ok = accepted_units(d, "hv_units")
        assert ok and 21 not in ok
        top = generate(make(dict(d, hv_units=ok[-1])))
        assert top.canvas.width <= RING_LIMIT and top.canvas.name.endswith(R.RING_SUFFIX)
        with pytest.raises(RequestError, match=r"^hv_units: 21 .*: hv_units ") as e:
            make(dict(d, hv_units=21))
        r = R._fields(dict(d, hv_units=21))
        assert unusable(r) or ("up to 12.96 um" in str(e.value) and cell_width(r) > RING_LIMIT)


def test_readme_says_what_rings_do():
    """Shared case c-ring-range, input 2: the README no longer says ring requests are refused
    (they are built), and its accepted-units sentence names the ring's limit."""
    text = " ".join((ROOT / "README.md").read_text().split())
    assert not re.search(r"guard ring option yet|requests for one are refused", text, re.I)
    m = re.search(r"A unit count is accepted from .*?accepted_units` gives the counts", text)
    assert m and "24 um" in m.group(0) and "12.96 um" in m.group(0), m and m.group(0)
    assert ring.max_width() == RING_LIMIT


def test_limit_is_the_tighter_one():
    """width_limit keeps the smaller of the tap-column and ring limits: tightest on unequal
    limits in both orders, then the two real requests (plain: MAX_CELL_W; ring: 12.96 um)."""
    a, b = (T.MAX_CELL_W - T.SITE_W, "a"), (T.MAX_CELL_W, "b")
    assert R.tightest([a, b]) == a and R.tightest([b, a]) == a
    plain = R._fields({"function": "up-shift", "drive": 1})
    ringed = R._fields({"function": "up-shift", "drive": 1, "guard_ring": True})
    assert width_limit(plain)[0] == T.MAX_CELL_W and "tap columns" in width_limit(plain)[1]
    assert width_limit(ringed)[0] == RING_LIMIT and "LU.d1" in width_limit(ringed)[1]


@pytest.mark.parametrize("d, side, msg", [
    ({"function": "up-shift", "drive": 1, "colour": 1}, "hv_units", "^colour: unknown field"),
    ({"drive": 1}, "hv_units", "^function: missing"),
    ({"function": "up-shift", "drive": 3}, "hv_units", "^drive: 3 is not one of"),
    ({"function": "up-shift", "drive": 1}, "xx_units", "^xx_units: up-shift"),
    ({"function": "tap", "supply": "hv", "guard_ring": True}, "hv_units", "^guard_ring: tap cannot"),
])
def test_garbled_request_is_refused(d, side, msg):
    """A request or side that is garbled or missing gets no range: RequestError on its field."""
    with pytest.raises(RequestError, match=msg):
        accepted_units(d, side)


def test_no_count_fits():
    """A request that leaves no room (ring at drive 4) gets an empty range, and every count is
    refused (a width that never grows: test_planted_width_never_grows)."""
    d = {"function": "up-shift", "drive": 4, "guard_ring": True}
    ok = accepted_units(d, "hv_units")
    assert not ok
    with pytest.raises(RequestError, match="^hv_units: 14 makes .*no hv_units count fits"):
        make(dict(d, hv_units=14))


def test_ring_cells_docs_name():
    """docs/request.md: a ring is offered at drives 1 and 2 of every ring family and at drive 4
    of both clamps only (the library's default unit counts)."""
    built = set()
    for f in R.RING_OK:
        for drive in R.DRIVES:
            try:
                make({"function": f, "drive": drive, "guard_ring": True})
                built.add((f, drive))
            except RequestError as e:
                assert str(e).startswith("guard_ring: ") and "12.96 um" in str(e)
    want = {(f, dr) for f in R.RING_OK for dr in (1, 2)} | {("isolate-to-0", 4), ("isolate-to-1", 4)}
    assert built == want
    assert "drive 1 and 2 of every one of them and drive 4 of both clamps" in \
        " ".join((ROOT / "docs" / "request.md").read_text().split())


def _copy(dest: Path) -> Path:
    """The files this test reads, copied so a patch can damage them (never the clone's own)."""
    shutil.copytree(ROOT / "ixshift", dest / "ixshift", ignore=shutil.ignore_patterns("__pycache__"))
    for f in ("README.md", "docs/request.md", "tests/test_unit_range.py"):
        (dest / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / f, dest / f)
    shutil.copytree(CASE, dest / "tests" / "fixtures" / CASE.name)
    return dest


def _run(copy: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "tests/test_unit_range.py::test_case_inputs",
                           "tests/test_unit_range.py::test_range_is_what_make_accepts[up-shift-mixed-1-gr]"],
                          cwd=copy, capture_output=True, text=True)


def _apply(copy: Path, patch: str) -> None:
    p = subprocess.run(["git", "apply", "-p1", str(PATCHES / patch)], cwd=copy, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr


@pytest.mark.parametrize("patched", [False, True])
def test_planted_tap_only_range(tmp_path, patched):
    """The fault the case met, planted in a copy (tests/cases/patches/ring_range_tap_only.patch:
    accepted_units counting to the tap-column limit only) fails this file's case tests; the
    unpatched copy passes them (the copy is the code under test, not the installed package)."""
    copy = _copy(tmp_path)
    if patched:
        _apply(copy, "ring_range_tap_only.patch")
        assert "T.MAX_CELL_W:" in (copy / "ixshift" / "request.py").read_text()
    r = _run(copy)
    out = r.stdout + r.stderr
    if patched:
        assert r.returncode == 1 and "2 failed" in out, out[-3000:]
        assert "FAILED tests/test_unit_range.py::test_case_inputs" in out
        assert "FAILED tests/test_unit_range.py::test_range_is_what_make_accepts[up-shift-mixed-1-gr]" in out
    else:
        assert r.returncode == 0 and "2 passed" in out, out[-3000:]


@pytest.mark.parametrize("patched", [False, True])
def test_planted_width_never_grows(tmp_path, patched):
    """A cell width that does not grow with the unit count (tests/cases/patches/
    width_never_grows.patch, on a copy) ends accepted_units' search at MAX_UNITS_TRIED with an
    error, never a range; the unpatched copy gives the range."""
    copy = _copy(tmp_path)
    if patched:
        _apply(copy, "width_never_grows.patch")
    r = subprocess.run([sys.executable, "-c", "from ixshift.request import accepted_units; "
                        "print(accepted_units({'function': 'up-shift', 'drive': 1}, 'hv_units'))"],
                       cwd=copy, capture_output=True, text=True)
    if patched:
        assert r.returncode == 1 and "RuntimeError: accepted_units: ixs_lsup_1 still fits at hv_units 203 " \
            "(MAX_UNITS_TRIED 200)" in r.stderr, r.stdout + r.stderr[-3000:]
    else:
        want = str(accepted_units({"function": "up-shift", "drive": 1}, "hv_units"))
        assert r.returncode == 0 and r.stdout.strip() == want, r.stdout + r.stderr[-3000:]
