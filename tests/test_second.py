"""The typical Liberty file against a second simulation written apart from the characterization
(ixshift/verify/second.py, plan CI_PLAN): delay, transition, internal energy per supply and edge,
timing sense, leakage per state and its mean, input capacitances, setup/hold and the limits.

Every case below that damages the file edits a copy of the committed text (never lib/ itself)
and runs the same comparison again; the decks of the undamaged entries are the same text, so
ngspice runs them once (spice.run_spice reads a finished deck's log).  Shared case
c-power-edges (tests/fixtures/c-power-edges, as taken from ../shared/cases): its
swap_committed.py on a copy of the file must fail; tests/test_liberty.py shows that the writer
with its writer_swap.patch writes exactly that copy.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ixshift.cmdline import worst_text
from ixshift.sim.extract import extract_cell
from ixshift.verify import second as S
from ixshift.views.liberty import lib_path, parse

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "fixtures" / "c-power-edges"
TEXT = lib_path(ROOT / "lib", S.CI_FILE).read_text()
PLAN = S.CI_PLAN
PLAN_CELLS = sorted(set(PLAN.arcs) | set(PLAN.flops) | set(PLAN.leakage) | set(PLAN.caps))


@pytest.fixture(scope="module")
def build(lib_designs, out):
    """The plan's cells extracted into the test build."""
    ds, _ = lib_designs
    for d in ds:
        if d.circuit.name in PLAN_CELLS:
            extract_cell(d, out)
    return out


def run(build, text, plan=PLAN, folder="second"):
    from ixshift.progress import jobs
    return S.compare(text, plan, build, build / folder, jobs())


@pytest.fixture(scope="module")
def base(build):
    return run(build, TEXT)


# ---------------------------------------------------------------- editing a copy of the text
def _block(text: str, head: str, lo: int = 0, hi: int | None = None) -> tuple[int, int]:
    """(start, end) of the first group in text[lo:hi] whose header line matches `head`."""
    m = re.compile(head, re.M).search(text, lo, len(text) if hi is None else hi)
    if not m:
        raise KeyError(head)
    depth, i = 0, text.index("{", m.start())
    while True:
        c = text[i]
        depth += c == "{"
        depth -= c == "}"
        i += 1
        if depth == 0:
            return m.start(), i


def _groups(text, head, lo, hi):
    while True:
        try:
            a, b = _block(text, head, lo, hi)
        except KeyError:
            return
        yield a, b
        lo = b


def cell_span(text, cell):
    return _block(text, rf"^  cell \({re.escape(cell)}\) \{{")


def pin_span(text, cell, pin):
    return _block(text, rf"^    pin \({pin}\) \{{", *cell_span(text, cell))


def table_span(text, cell, pin, group, table, related=None, pg=None, ttype=None):
    """The values(...) of `table` in the `group` (timing / internal_power) of `pin` with these
    related pin, related pg pin and timing type."""
    lo, hi = pin_span(text, cell, pin)
    for a, b in _groups(text, rf"^      {group} \(\) \{{", lo, hi):
        g = text[a:b]
        if related and f'related_pin : "{related}";' not in g:
            continue
        if pg and f"related_pg_pin : {pg};" not in g:
            continue
        if ttype and f"timing_type : {ttype};" not in g:
            continue
        ta, tb = _block(text, rf"^        {table} \(\w+\) \{{", a, b)
        va = text.index("values (", ta, tb)
        return va, text.index(");", va) + 2
    raise KeyError((cell, pin, group, table, related, pg))


def set_entry(text, span, i, j, fn):
    """The values block at `span` with entry [i][j] replaced by fn(old)."""
    a, b = span
    rows = re.findall(r'"([^"]*)"', text[a:b])
    vals = [[float(x) for x in r.split(",")] for r in rows]
    vals[i][j] = fn(vals[i][j])
    new = "values ( \\\n" + ", \\\n".join(
        " " * 12 + '"' + ", ".join(f"{x:.7g}" for x in r) + '"' for r in vals) + " \\\n" + " " * 10 + ");"
    return text[:a] + new + text[b:]


def get_entry(text, span, i, j):
    a, b = span
    return float(re.findall(r'"([^"]*)"', text[a:b])[i].split(",")[j])


def set_attr(text, span, attr, fn, when=None):
    """`attr : x;` in text[span] (inside the leakage_power group of `when` if given) -> fn(x)."""
    lo, hi = span
    if when:
        for a, b in _groups(text, r"^    leakage_power \(\) \{", lo, hi):
            if f'when : "{when}";' in text[a:b]:
                lo, hi = a, b
                break
        else:
            raise KeyError(when)
    m = re.compile(rf"^(\s*{attr} : )([^;]+);", re.M).search(text, lo, hi)
    x = fn(float(m.group(2)))
    return text[:m.start(2)] + f"{x:.7g}" + text[m.end(2):]


def swap_tables(text, span_a, span_b):
    """Exchange two values blocks (span_a before span_b)."""
    (a1, b1), (a2, b2) = span_a, span_b
    assert b1 <= a2
    return text[:a1] + text[a2:b2] + text[b1:a2] + text[a1:b1] + text[b2:]


def misses_of(res):
    return res[1]


# ---------------------------------------------------------------- the committed file agrees
def test_typical_file_agrees_with_second_simulation(base):
    entries, misses = base
    kinds = {}
    for _, k, _, _ in entries:
        kinds[k] = kinds.get(k, 0) + 1
    print(f"{len(entries)} entries compared {kinds}; worst: {worst_text(S.worst(entries))}")
    assert not misses, "\n".join(misses)
    # every kind of entry is compared: 4 delays of 5 arcs and CLK->Q, 4 constraints,
    # 4 + 4 leakage states and 2 means, 3 capacitance attributes of 5 pins
    assert kinds["delay"] == 4 * (5 + 1) and kinds["constraint"] == 4
    assert kinds["power"] == 2 * (1 + 1 + 2 + 1 + 1 + 1) and kinds["leakage"] == 10 and kinds["cap"] == 15


# ---------------------------------------------------------------- shared case c-power-edges
def test_case_swapped_power_fails(build, tmp_path):
    """swap_committed.py of the case on a copy of the typical file: every rise_power /
    fall_power pair of the plan's arcs is a miss, ixs_iso0_1 A -> X apart by more than 2x."""
    (tmp_path / "lib").mkdir()
    name = lib_path(ROOT / "lib", S.CI_FILE).name
    shutil.copy(ROOT / "lib" / name, tmp_path / "lib" / name)
    r = subprocess.run([sys.executable, str(CASE / "swap_committed.py")], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    swapped = (tmp_path / "lib" / name).read_text()
    assert swapped != TEXT
    entries, misses = run(build, swapped)
    n_power = sum(1 for e in entries if e[1] == "power")
    power = [m for m in misses if "_power " in m]
    assert n_power == 14 and len(power) == len(misses) == n_power, "\n".join(misses)
    got = {e[0]: (e[2], e[3]) for e in entries}
    lib_r, sim_r = got["ixs_iso0_1 A->X [2][2] rise_power VDDH"]
    assert lib_r / sim_r > 2.0


# ---------------------------------------------------------------- each term, just past and just inside
# (label of the entry, how to find it in the text): one of each kind of entry and side
ENTRIES = {
    "cell_rise": ("ixs_iso0_1 A->X [2][2] cell_rise", ("ixs_iso0_1", "X", "timing", "cell_rise", "A", None, None), (2, 2)),
    "cell_fall": ("ixs_lv_inv_1 A->Y [2][2] cell_fall", ("ixs_lv_inv_1", "Y", "timing", "cell_fall", "A", None, None), (2, 2)),
    "rise_transition": ("ixs_lsup_1 A->X [2][2] rise_transition", ("ixs_lsup_1", "X", "timing", "rise_transition", "A", None, None), (2, 2)),
    "fall_transition": ("ixs_hv_buf_1 A->X [2][2] fall_transition", ("ixs_hv_buf_1", "X", "timing", "fall_transition", "A", None, None), (2, 2)),
    "clkq": ("ixs_lv_dff_1 CLK->Q [2][2] cell_rise", ("ixs_lv_dff_1", "Q", "timing", "cell_rise", "CLK", None, None), (2, 2)),
    "rise_power": ("ixs_lsup_1 A->X [2][2] rise_power VDD", ("ixs_lsup_1", "X", "internal_power", "rise_power", "A", "VDD", None), (2, 2)),
    "fall_power": ("ixs_iso0_1 SLEEP->X [2][2] fall_power VDDH", ("ixs_iso0_1", "X", "internal_power", "fall_power", "SLEEP", "VDDH", None), (2, 2)),
}
ATTRS = {   # label, cell, pin (None: the cell's own attribute), attribute, when
    "leakage_state": ("ixs_iso0_1 leakage_power when A & !SLEEP", "ixs_iso0_1", None, "value", "A & !SLEEP"),
    "leakage_flop": ("ixs_lv_dff_1 leakage_power when CLK & D & Q", "ixs_lv_dff_1", None, "value", "CLK & D & Q"),
    "leakage_mean": ("ixs_iso0_1 cell_leakage_power (mean of the states)", "ixs_iso0_1", None, "cell_leakage_power", None),
    "rise_capacitance": ("ixs_lsup_1 A rise_capacitance", "ixs_lsup_1", "A", "rise_capacitance", None),
    "fall_capacitance": ("ixs_lv_dff_1 CLK fall_capacitance", "ixs_lv_dff_1", "CLK", "fall_capacitance", None),
    "capacitance": ("ixs_iso0_1 SLEEP capacitance", "ixs_iso0_1", "SLEEP", "capacitance", None),
}
STEP = 0.002       # the cases stand this far (relative) outside and inside TOL


def _moved(sim: float, rel: float, up: bool) -> float:
    """A value `rel` apart from `sim` by the comparison's measure (of the larger magnitude)."""
    return sim / (1 - rel) if up else sim * (1 - rel)


@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("term", list(ENTRIES) + list(ATTRS))
def test_each_term_just_past_and_inside(build, base, term, side):
    got = {e[0]: e[3] for e in base[0]}
    up = side == "above"
    if term in ENTRIES:
        label, where, (i, j) = ENTRIES[term]
        sim = got[label]

        def edit(rel):
            return set_entry(TEXT, table_span(TEXT, *where), i, j, lambda _: _moved(sim, rel, up))
    else:
        label, cell, pin, attr, when = ATTRS[term]
        sim = got[label]

        def edit(rel):
            span = pin_span(TEXT, cell, pin) if pin else cell_span(TEXT, cell)
            return set_attr(TEXT, span, attr, lambda _: _moved(sim, rel, up), when)
    past = misses_of(run(build, edit(S.TOL + STEP)))
    assert len(past) == 1 and past[0].startswith(label + ":"), past
    inside = misses_of(run(build, edit(S.TOL - STEP)))
    assert inside == [], inside


def _con_span(text, kind, edge):
    return table_span(text, "ixs_lv_dff_1", "D", "timing", f"{edge}_constraint", "CLK", None, f"{kind}_rising")


@pytest.mark.parametrize("kind,edge", [("setup", "rise"), ("hold", "fall")])
def test_constraint_just_past_and_inside(build, kind, edge):
    """The bracket of a setup/hold entry x: D at x + MARGIN must pass and at x - res - MARGIN
    fail, res the search's resolution.  The search left the true boundary in (x - res, x], so
    x + res + MARGIN + 1 ps passes below its bracket and x - res - MARGIN - 1 ps fails above it;
    x +- 1 ps keeps both."""
    res = S.RESOLUTION_TT["VDD"]
    x0 = get_entry(TEXT, _con_span(TEXT, kind, edge), 0, 0)
    label = f"ixs_lv_dff_1 {kind}_rising {edge}_constraint [0][0] = {x0:g}"
    flop = S.Plan({}, ["ixs_lv_dff_1"], [], [], [(0, 0)])      # no table points: the constraints

    def con_only(text):
        return [m for m in misses_of(run(build, text, flop)) if "_constraint" in m]
    for dx, ok in ((res + S.MARGIN + 0.001, False), (-(res + S.MARGIN + 0.001), False), (0.001, True), (-0.001, True)):
        text = set_entry(TEXT, _con_span(TEXT, kind, edge), 0, 0, lambda x: x + dx)
        ms = con_only(text)
        if ok:
            assert ms == [], (dx, ms)
        else:
            assert len(ms) == 1 and ms[0].startswith(label.rsplit(" = ", 1)[0]), (dx, ms)
            assert ("passes" in ms[0]) == (dx > 0), ms


# ---------------------------------------------------------------- an edge, a sense or a state swapped
def test_swapped_rise_fall_fail(build):
    """Each kind of rise/fall pair of the plan, exchanged in a copy: delays, transitions, the
    setup tables, and a leakage state filed under another; a timing_sense turned."""
    t = TEXT
    cases = {
        "cell": lambda t: swap_tables(t, table_span(t, "ixs_iso0_1", "X", "timing", "cell_rise", "A"),
                                      table_span(t, "ixs_iso0_1", "X", "timing", "cell_fall", "A")),
        "transition": lambda t: swap_tables(t, table_span(t, "ixs_lsup_1", "X", "timing", "rise_transition", "A"),
                                            table_span(t, "ixs_lsup_1", "X", "timing", "fall_transition", "A")),
        "constraint": lambda t: swap_tables(t, _con_span(t, "setup", "rise"), _con_span(t, "setup", "fall")),
        "state": lambda t: t.replace('when : "!A & !SLEEP";', 'when : "@";').replace(
            'when : "A & !SLEEP";', 'when : "!A & !SLEEP";').replace('when : "@";', 'when : "A & !SLEEP";'),
        "sense": lambda t: t.replace("timing_sense : positive_unate;", "timing_sense : negative_unate;", 1),
    }
    want = {"cell": "ixs_iso0_1 A->X [2][2] cell_", "transition": "ixs_lsup_1 A->X [2][2] ",
            "constraint": "ixs_lv_dff_1 setup_rising", "state": "ixs_iso0_1 leakage_power when ",
            "sense": "timing_sense negative_unate"}
    for name, fn in cases.items():
        copy = fn(t)
        assert copy != t
        ms = misses_of(run(build, copy))
        assert ms and all(want[name] in m for m in ms), (name, ms)


# ---------------------------------------------------------------- min, max and mean in both orders
def test_min_max_mean_written_in_place_of_another_fail(build, base):
    """cell_leakage_power is the mean of the states: the largest or the smallest in its place
    fails; max_transition / max_capacitance are the largest axis value: the smallest fails."""
    states = [float(x) for x in re.findall(r'when : "[^"]*";\s*value : ([^;]+);', TEXT[slice(*cell_span(TEXT, "ixs_iso0_1"))])]
    assert len(states) == 4 and max(states) > 1.1 * min(states)
    for pick in (max, min):
        copy = set_attr(TEXT, cell_span(TEXT, "ixs_iso0_1"), "cell_leakage_power", lambda _: pick(states))
        ms = misses_of(run(build, copy))
        assert len(ms) == 1 and ms[0].startswith("ixs_iso0_1 cell_leakage_power"), ms
    copy = set_attr(TEXT, pin_span(TEXT, "ixs_lv_inv_1", "A"), "max_transition", lambda _: 0.03)
    copy = set_attr(copy, pin_span(copy, "ixs_lv_inv_1", "Y"), "max_capacitance", lambda _: 0.001)
    ms = misses_of(run(build, copy))
    assert sorted(m.split(":")[0] for m in ms) == ["ixs_lv_inv_1 A", "ixs_lv_inv_1 Y"], ms


def test_worst_and_limits_in_both_orders():
    """worst() takes the larger difference whichever entry comes first; limits() the larger axis
    end whichever table holds it."""
    a = ("a", "delay", 1.0, 1.01)
    b = ("b", "delay", 1.0, 1.02)
    assert S.worst([a, b])["delay"][1] == "b" and S.worst([b, a])["delay"][1] == "b"
    lib = parse(TEXT)
    base_cell = lib.one("cell", "ixs_lv_dff_1")
    c = S.Cell("ixs_lv_dff_1", base_cell, {p.args[0]: p for p in base_cell.find("pin")},
               {p.args[0]: p.attrs["voltage_name"] for p in base_cell.find("pg_pin")})
    assert S.limits(c, lib) == []
    big = max(float(x) for x in re.findall(r"[0-9.]+", c.pins["Q"].find("timing")[0].one("cell_rise").complex["index_1"][0]))
    for pin, attr, wrong in (("CLK", "max_transition", big / 2), ("Q", "max_capacitance", 0.0001)):
        keep = c.pins[pin].attrs[attr]
        c.pins[pin].attrs[attr] = str(wrong)
        ms = S.limits(c, lib)
        c.pins[pin].attrs[attr] = keep
        assert len(ms) == 1 and f"{pin}: {attr}" in ms[0], ms


# ---------------------------------------------------------------- removed or garbled input
def test_removed_or_garbled_input_fails(build, tmp_path):
    one = S.Plan({"ixs_lv_inv_1": [("A", "Y")]}, [], ["ixs_lv_inv_1"], [(2, 2)], [])
    with pytest.raises(S.SecondError):
        run(build, re.sub(r"corner \S+: mos_\w+, ", "", TEXT, count=1), one)
    with pytest.raises(S.SecondError, match="no input-edge driver for VDD"):
        run(build, TEXT.replace("Input edges on VDD:", "Input edges on VDD -"), one)
    a, b = cell_span(TEXT, "ixs_lv_inv_1")
    ms = misses_of(run(build, TEXT[:a] + TEXT[b:], one))
    assert ms and all(m.startswith("ixs_lv_inv_1") for m in ms), ms
    a, b = table_span(TEXT, "ixs_lv_inv_1", "Y", "timing", "rise_transition", "A")
    ms = misses_of(run(build, TEXT[:a] + TEXT[b:], one))
    assert len(ms) == 1 and "ixs_lv_inv_1 arc" in ms[0], ms
    a, b = _block(TEXT, r"^      internal_power \(\) \{", *pin_span(TEXT, "ixs_lv_inv_1", "Y"))
    ms = misses_of(run(build, TEXT[:a] + TEXT[b:], one))
    assert len(ms) == 1 and "no internal_power for VDD" in ms[0], ms
    # the extracted netlist: missing, then cut short (ngspice fails)
    fake = tmp_path / "b"
    (fake / "cells" / "ixs_lv_inv_1").mkdir(parents=True)
    ms = misses_of(S.compare(TEXT, one, fake, tmp_path / "run"))
    assert ms and all(m.startswith("ixs_lv_inv_1") for m in ms), ms
    pex = (build / "cells" / "ixs_lv_inv_1" / "ixs_lv_inv_1.pex.spice").read_text()
    (fake / "cells" / "ixs_lv_inv_1" / "ixs_lv_inv_1.pex.spice").write_text(pex[:len(pex) // 2])
    ms = misses_of(S.compare(TEXT, one, fake, tmp_path / "run"))
    assert ms and all(m.startswith("ixs_lv_inv_1") for m in ms), ms


def test_each_task_has_a_folder_of_its_own(build, tmp_path, monkeypatch):
    """compare runs a cell's tasks side by side; each must write into its own folder (the CI
    plan's flip-flop tasks clkq, con and caps all simulate its driven edges, and shared one
    folder: a task read another's half-written edge.txt on 2 cores)."""
    seen = []
    monkeypatch.setattr(S, "_task", lambda lib, corner, cell, pex, run, plan, what, arg: seen.append(run) or ([], []))
    S.compare(TEXT, PLAN, build, tmp_path / "run", 2)
    assert len(seen) == len(set(seen)) > len(PLAN.flops) * 3, seen
