"""The list of figures not yet met (figures.yaml): every figure is measured once per session
(ixshift/reports/figures.py, on only the cells and corners it names); a figure that misses its
target must have a row, a figure that meets it must not, and a row's measured value must be the
value measured now (within 5 %).  Run times are read from build/ci_times.json (.ci/run): with no
record they count as not measured and must keep their row.  No target may be looser than the
issue set it."""
from __future__ import annotations

import os

import pytest

from ixshift import figures as F
from ixshift.reports import figures as M

# The targets as the project's issues set them: the floor.  figures.yaml may be stricter, never looser.
ISSUE_TARGETS = {
    "lsup_area": ("<=", 40, "um2"),
    "lsup_cin": ("<=", 5, "fF"),
    "lsup_min_vdd": ("<=", 0.80, "V"),
    "lsup_edge_0v90": ("<=", 2, "ns"),
    "hv_inv_fo4_ratio": ("<=", 2, "x"),
    "hv_dff_clkq": ("<=", 2, "x"),
    "clamp_area": ("<=", 2, "x"),
    "lsup_vdd_charge": ("<=", 1, "x"),
    "lsup_delay_buf1": ("<=", 0.5, "x"),
    "lseg_area": ("<=", 1, "x"),
    "lseg_delay": ("<=", 1, "x"),
    "make_time_8": ("<=", 10, "min"),
    "make_test_time_8": ("<=", 10, "min"),
    "make_test_time_2": ("<=", 45, "min"),
    "bench_cell": ("<=", 3, "min"),
}
# the run-time figures: (record key, at most this many cores, from a clean build folder)
ISSUE_TIMES = {"make_time_8": ("make", 8, True), "make_test_time_8": ("make_test", 8, False),
               "make_test_time_2": ("make_test", 2, False)}

FIGS = F.load()


def test_targets_not_looser_than_the_issues():
    t = FIGS["targets"]
    assert set(ISSUE_TARGETS) <= set(t), f"targets missing: {sorted(set(ISSUE_TARGETS) - set(t))}"
    for fid, (op, floor, unit) in ISSUE_TARGETS.items():
        assert (t[fid]["op"], t[fid]["unit"]) == (op, unit), fid
        assert F.stricter_or_equal(op, t[fid]["value"], floor), \
            f"{fid}: target {op} {t[fid]['value']} is looser than the issue's {op} {floor}"
    for fid, (key, cores, clean) in ISSUE_TIMES.items():
        k, c, cl = M.TIMES[fid]
        assert k == key and c <= cores and (cl or not clean), f"{fid}: measured under looser conditions"


def test_every_target_has_a_procedure(measured):
    assert set(FIGS["targets"]) <= set(measured), sorted(set(FIGS["targets"]) - set(measured))


@pytest.fixture(scope="session")
def measured(out):
    jobs = int(os.environ.get("JOBS", "0")) or M.compare.default_jobs()
    return M.measure_all(out / "figures", jobs)


@pytest.mark.parametrize("fid", list(FIGS["targets"]))
def test_figure(measured, fid):
    rows = {r["id"]: r for r in FIGS["unmet"]}
    r = measured[fid]
    err = F.check(fid, FIGS["targets"][fid], r["value"], rows.get(fid))
    assert err is None, f"{err} [{r['detail']}]"


def test_check_fails_where_it_must():
    """The verdict itself, on planted values: each wrong pairing of figure and list is named."""
    t = {"op": "<=", "value": 40, "unit": "um2"}
    row = {"id": "a", "measured": 82.3, "date": "d", "source": "s"}
    assert "not in the list" in F.check("a", t, 82.3, None)
    assert "remove its row" in F.check("a", t, 39.0, row)
    assert "update the row" in F.check("a", t, 60.0, row)
    assert "not measured" in F.check("a", t, None, None)
    assert F.check("a", t, 82.3, row) is None and F.check("a", t, 40.0, None) is None
    assert F.check("a", t, None, row) is None
    assert "update the row" in F.check("a", t, 82.3, dict(row, measured="not measured"))
    ge = {"op": ">=", "value": 1, "unit": "x"}
    assert "not in the list" in F.check("b", ge, 0.5, None) and F.check("b", ge, 2, None) is None


def test_time_records(tmp_path):
    """Only a successful run on few enough cores (and from clean where asked) counts, the newest."""
    p = tmp_path / "ci_times.json"
    assert F.latest_record("make_test", 2, path=p) is None
    F.record("make_test", 1000, 0, False, p)
    F.record("make_test", 10, 1, False, p)         # failed run: not a measurement
    r = F.latest_record("make_test", 64, path=p)
    assert r["seconds"] == 1000 and r["rc"] == 0
    assert F.latest_record("make_test", r["cores"] - 1, path=p) is None
    assert F.latest_record("make", 64, clean=True, path=p) is None
    F.record("make", 300, 0, False, p)
    assert F.latest_record("make", 64, clean=True, path=p) is None
    F.record("make", 200, 0, True, p)
    assert F.latest_record("make", 64, clean=True, path=p)["seconds"] == 200


def test_release_refused_while_the_list_holds_a_row():
    assert (F.refusal(FIGS) is None) == (not FIGS["unmet"] and not FIGS["not_built"])
    assert "1 figure(s) not yet met" in F.refusal({"targets": {}, "unmet": [{"id": "a"}]})
    nb = {"id": "b", "what": "a check", "reason": "why"}
    assert "1 check(s) not built" in F.refusal({"targets": {}, "unmet": [], "not_built": [nb]})
    assert F.refusal({"targets": {}, "unmet": [], "not_built": []}) is None
    assert "b  a check  Why: why" in F.table({"targets": {}, "unmet": [], "not_built": [nb]})


def test_not_built_rows_are_whole(tmp_path):
    """A not_built row without its reason, or listed twice, makes the list unreadable (an error,
    never an empty list)."""
    p = tmp_path / "figures.yaml"
    p.write_text("targets: {}\nunmet: []\nnot_built:\n  - {id: x, what: a check}\n")
    with pytest.raises(ValueError, match="lacks"):
        F.load(p)
    p.write_text("targets: {}\nunmet: []\nnot_built:\n  - {id: x, what: a, reason: b}\n  - {id: x, what: a, reason: b}\n")
    with pytest.raises(ValueError, match="twice"):
        F.load(p)


def test_bench_cell_figure_reads_its_report(tmp_path):
    """bench_cell is read from the committed report of `make bench-cell`: a report of another
    command or of more than 8 cores is no measurement; 11 % past the 3 min target needs a row,
    11 % under it must have none."""
    import json
    from ixshift.reports import bench_cell as B
    t = FIGS["targets"]["bench_cell"]
    good = {"command": " ".join(B.COMMAND + ["--out", "<empty folder>"]), "seconds": 100.0, "cores": 8,
            "jobs": 8, "commit": "x", "date": "d"}
    p = tmp_path / "bench_cell.json"

    def fig(**kw):
        p.write_text(json.dumps(dict(good, **kw)))
        return M.bench_cell_figure(p)
    assert fig()["value"] == 100.0 / 60
    assert fig(command="ixshift cell --function inv")["value"] is None
    assert fig(cores=16)["value"] is None
    over, under = fig(seconds=1.11 * 180)["value"], fig(seconds=0.89 * 180)["value"]
    assert "not in the list" in F.check("bench_cell", t, over, None)
    assert F.check("bench_cell", t, under, None) is None
    assert M.bench_cell_figure(tmp_path / "missing.json")["value"] is None
