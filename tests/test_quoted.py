"""Every figure the docs quote from a generated file, against that file today
(ixshift/verify/quoted.py, quoted.yaml).

Shared case c-readme-figures (tests/fixtures/c-readme-figures, as taken from ../shared/cases): the
README gave the clamps' A->X fall at typ, 4 fF as 233 / 206 / 269 and 369 / 324 / 437 ps beside
reports/compare.md, which says 155.5 / 136.2 / 164.7 and 219.7 / 189.3 / 248.5; its expected.yaml
holds a separate simulation's values.  Here the case's README is six figure misses, and the
README's figures, the report and the Liberty each agree with that simulation within the case's
tolerance.

The gates: a figure whose source is 0.45 of the printed unit away passes and 0.55 away fails, on
each side, as the one miss of its text, for its first and for its last figure; a claim that
`holds` fails alone; a number beside a source without an entry, a text or a source row missing or
found twice, a garbled or missing file: each is a miss or an error, never a pass."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest
import yaml

from ixshift.verify import quoted as Q

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "fixtures" / "c-readme-figures"
REG = yaml.safe_load(Q.REGISTRY.read_text())
TPHL = 9           # reports/compare.md's column tpHL ours, counted as line.split("|") counts
CLAMPS = 'A->X falling at typ, 4 fF (reports/compare.md), drives 1 / 2 / 4: isolate-to-0 {} / {} / {} ps'


def tree(tmp: Path) -> Path:
    """A copy of the documents and of every source quoted.yaml names, under tmp."""
    for rel in set(Q.DOCS) | {q["source"] for q in REG["quotes"]}:
        (tmp / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, tmp / rel)
    return tmp


def edit(path: Path, old: str, new: str, count: int = 1):
    text = path.read_text()
    assert text.count(old) == count, f"{old!r} is in {path} {text.count(old)} times"
    path.write_text(text.replace(old, new))


def compare_row(cell: str) -> tuple[str, str]:
    """The typ 4 fF row of reports/compare.md for cell, and its tpHL ours."""
    line = next(ln for ln in (ROOT / "reports/compare.md").read_text().splitlines()
                if ln.startswith(f"| {cell} |") and "| typ |" in ln and "| 4 fF |" in ln)
    return line, line.split("|")[TPHL].strip()


def with_tphl(line: str, new: str) -> str:
    cols = line.split("|")
    cols[TPHL] = f" {new} "
    return "|".join(cols)


def figure_misses(res) -> list[Q.Miss]:
    return [m for m in res.misses if " figure " in m.where]


# ---------------------------------------------------------------- the committed docs
def test_committed_docs_quote_their_sources():
    res = Q.check()
    assert not res.misses, "\n".join(map(str, res.misses))
    assert res.quotes == len(REG["quotes"]) and res.figures == sum(len(q["figures"]) for q in REG["quotes"])
    assert res.figures >= 13 and res.blocks >= 15


def test_make_quoted_runs_the_check():
    import subprocess
    p = subprocess.run(["make", "-s", "quoted"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0 and "PASS: " in p.stdout, p.stdout + p.stderr


# ---------------------------------------------------------------- shared case c-readme-figures
def test_case_readme_figures_are_misses():
    res = Q.check(docs={"README.md": (CASE / "README.md").read_text()})
    want = {"ixs_iso0_1": ("233", "155.5"), "ixs_iso0_2": ("206", "136.2"), "ixs_iso0_4": ("269", "164.7"),
            "ixs_iso1_1": ("369", "219.7"), "ixs_iso1_2": ("324", "189.3"), "ixs_iso1_4": ("437", "248.5")}
    misses = figure_misses(res)
    assert len(misses) == 6, misses
    for cell, (readme, report) in want.items():
        qi, k = quoted_figure(cell, "A->X", "fall")
        says = [m.says for m in misses if m.where.endswith(f" figure {k + 1} ({cell} typ 4 fF tpHL ours)")]
        assert len(says) == 1 and says[0].startswith(f"says {readme}, the source {report}"), (cell, misses)
    # the figures with no source today stand beside reports/compare.md with no entry
    loose = {m.says.split('"')[1] for m in res.misses if m.where.startswith("line ")}
    assert {"414 ps", "701 ps", "512 ps"} <= loose


def expected() -> dict:
    return yaml.safe_load((CASE / "expected.yaml").read_text())


def quoted_figure(cell: str, arc: str, edge: str) -> tuple[int, int]:
    """(quote index, figure index) of quoted.yaml's figure of that arc of cell at the case's point."""
    found = []
    for qi, q in enumerate(REG["quotes"]):
        for k, f in enumerate(q["figures"]):
            if q["source"] == "reports/compare.md" and f.get("row", {}).get("cell") == cell \
                    and f["row"].get("corner") == "typ" and f["row"].get("load") == "4 fF" and arc == "A->X" \
                    and f["column"] == {"fall": "tpHL ours", "rise": "tpLH ours"}[edge]:
                found.append((qi, k))
            if f.get("cell") == cell and f.get("related_pin") == arc.split("->")[0] and f.get("pin") == arc.split("->")[1] \
                    and f.get("table") == f"cell_{edge}" and f.get("slew") == 0.0966 and f.get("load") == 0.004 \
                    and q["source"] == "lib/ixshift_tt_025C_1v20_3v30.lib":
                found.append((qi, k))
    assert len(found) == 1, (cell, arc, edge, found)
    return found[0]


def test_case_separate_simulation_against_readme_and_sources():
    """The README's figures and what their sources say, each within the case's tolerance of the
    separate simulation; the case's README's figures are not."""
    exp = expected()
    tol = exp["tolerance_percent"] / 100
    ours = Q.check().values
    old = Q.check(docs={"README.md": (CASE / "README.md").read_text()}).values
    assert len(exp["arcs"]) == 7
    for key, a in exp["arcs"].items():
        cell = key.split()[0]
        qi, k = quoted_figure(cell, a["arc"], a["edge"])
        printed, source = ours[("README.md", qi, k)]
        for what, v in (("README", printed), ("source", source)):
            assert abs(v - a["ps"]) <= tol * a["ps"], f"{key}: {what} {v} against {a['ps']} simulated"
        if a["arc"] == "A->X":
            was, _ = old[("README.md", qi, k)]
            assert abs(was - a["ps"]) > tol * a["ps"], f"{key}: the case's README {was} passes"


# ---------------------------------------------------------------- gates: one figure past its rounding
@pytest.mark.parametrize("which", [0, 2], ids=["first", "last"])
@pytest.mark.parametrize("off,fails", [(0.045, False), (0.055, True), (-0.045, False), (-0.055, True)],
                         ids=["up-inside", "up-past", "down-inside", "down-past"])
def test_one_figure_past_its_rounding(tmp_path, which, off, fails):
    """README prints 1 decimal: the source 0.45 of 0.1 away passes, 0.55 away fails, as the one
    miss, for the first and for the last figure of the text (the others as they are)."""
    root = tree(tmp_path)
    cell = ("ixs_iso0_1", "ixs_iso0_2", "ixs_iso0_4")[which]
    line, v = compare_row(cell)
    edit(root / "reports/compare.md", line, with_tphl(line, f"{float(v) + off:.3f}"))
    res = Q.check(root=root)
    if not fails:
        assert not res.misses, "\n".join(map(str, res.misses))
        return
    assert len(res.misses) == 1, "\n".join(map(str, res.misses))
    m = res.misses[0]
    assert f"figure {which + 1} ({cell} " in m.where and m.says.startswith(f"says {v}, ")


@pytest.mark.parametrize("off,fails", [(0.45, False), (0.55, True), (-0.45, False), (-0.55, True)])
def test_liberty_figure_past_its_rounding(tmp_path, off, fails):
    """The SLEEP->X figure, read from the Liberty between table points: every entry of that table
    in a copy moved so that the value at the point is 0.45 / 0.55 of the printed unit from the
    README's figure."""
    root = tree(tmp_path)
    qi = next(i for i, q in enumerate(REG["quotes"]) if q["source"].endswith(".lib"))
    printed, v = Q.check(root=root).values[("README.md", qi, 0)]
    delta = (printed + off * 0.1 - v) / 1000            # ns: the README prints ps to 0.1
    lib = root / "lib/ixshift_tt_025C_1v20_3v30.lib"
    text = lib.read_text()
    i = text.index('related_pin : "SLEEP"', text.index("cell (ixs_iso0_4)"))
    j = text.index("values (", text.index("cell_rise", i))
    k = text.index(");", j)
    moved = re.sub(r"[0-9.]+(?:e-?[0-9]+)?", lambda m: f"{float(m.group(0)) + delta:.9f}", text[j + 8:k])
    lib.write_text(text[:j + 8] + moved + text[k:])
    res = Q.check(root=root)
    assert res.values[("README.md", qi, 0)][1] == pytest.approx(printed + off * 0.1, abs=1e-6)
    assert bool(res.misses) == fails, "\n".join(map(str, res.misses))
    if fails:
        assert len(res.misses) == 1 and "ixs_iso0_4" in res.misses[0].where


def test_every_figure_of_the_readme_is_compared():
    """Each figure of each quote in turn printed one unit off is one miss, naming it."""
    base = Q.check()
    readme = (ROOT / "README.md").read_text()
    n = 0
    for qi, q in enumerate(REG["quotes"]):
        if q["doc"] != "README.md":
            continue
        m = Q.pattern(q["text"]).search(readme)
        for k in range(len(q["figures"])):
            printed = m.group(k + 1)
            d = Q.decimals(printed)
            wrong = f"{float(printed) + 10.0 ** -d:.{d}f}"
            res = Q.check(docs={"README.md": readme[:m.start(k + 1)] + wrong + readme[m.end(k + 1):]})
            assert len(res.misses) == 1 and f"figure {k + 1} " in res.misses[0].where, (q["text"], k, res.misses)
            n += 1
    assert n == sum(len(q["figures"]) for q in REG["quotes"] if q["doc"] == "README.md") and not base.misses


# ---------------------------------------------------------------- claims that hold
@pytest.mark.parametrize("cell", ["ixs_iso0_4", "ixs_iso1_4"])
def test_slower_claim_fails_alone(tmp_path, cell):
    """"Drive 4 ... is slower than drive 1 at 4 fF": drive 4 made faster than drive 1 in the
    report for one clamp (the other as it is) fails the claim, and the figures of that clamp."""
    root = tree(tmp_path)
    line, v = compare_row(cell)
    edit(root / "reports/compare.md", line, with_tphl(line, "100.0"))
    res = Q.check(root=root)
    claims = [m for m in res.misses if "does not hold" in m.says]
    assert len(claims) == 1 and "slower than drive 1" in claims[0].where, res.misses
    assert len(figure_misses(res)) == 1 and cell in figure_misses(res)[0].where


@pytest.mark.parametrize("drive", ["1", "4"])
def test_lseg_faster_claim_fails_alone(tmp_path, drive):
    root = tree(tmp_path)
    rep = root / "reports/lseg.md"
    line = next(ln for ln in rep.read_text().splitlines() if ln.startswith(f"| {drive} | ixs_lseg_{drive} |"))
    cols = line.split("|")
    cols[4] = " 9999 "            # tpLH ps of the enable-gated shifter, now slower than the pair
    edit(rep, line, "|".join(cols))
    res = Q.check(root=root)
    assert len(res.misses) == 1 and "does not hold" in res.misses[0].says, res.misses


# ---------------------------------------------------------------- reduced rows: max and min, both orders
TABLE = """| count | cell | worst | where | slower |
|---|---|---|---|---|
| 5 | a | {a} | A->X cell_rise slew 1.25 ns fast | 2 |
| 6 | b | {b} | A->X cell_rise slew 1.25 ns fast | 1 |
| 7 | c | 0.900 | A->X cell_rise slew 1.25 ns fast | 0 |
"""


@pytest.mark.parametrize("a,b", [("1.050", "1.070"), ("1.070", "1.050")], ids=["greater-last", "greater-first"])
def test_reduce_max_and_min_in_both_orders(tmp_path, a, b):
    text = TABLE.format(a=a, b=b)
    (tmp_path / "r.md").write_text(text)
    sel = {"slower": "[1-9][0-9]*"}
    assert Q.md_value(text, {"rows": sel, "column": "worst", "reduce": "max"}) == 1.07
    assert Q.md_value(text, {"rows": sel, "column": "worst", "reduce": "min"}) == 1.05
    assert Q.md_value(text, {"rows": sel, "reduce": "count"}) == 2
    assert Q.md_value(text, {"rows": {"count": "[0-9]+"}, "reduce": "count"}) == 3
    assert Q.Sources(tmp_path).value("r.md", {"rows": sel, "column": "worst", "reduce": "max",
                                              "expr": "100 * (v - 1)"}) == pytest.approx(7.0)


@pytest.mark.parametrize("first", [True, False], ids=["worst-first", "worst-last"])
def test_units_worst_figure_one_of_many(tmp_path, first):
    """The README's "by at most 7.3 %": one slower count of reports/units.md made 1.09 (the first
    or the last of the slower rows other than the 25 % one) is the one miss."""
    root = tree(tmp_path)
    rep = root / "reports/units.md"
    rows = [ln for ln in rep.read_text().splitlines() if re.match(r"\| \d+ \| ixs_\w+ \| [0-9.]+ \| .* \| [1-9]\d* \|$", ln)
            and "ixs_iso0_1_hv6 " not in ln]
    assert len(rows) == 27
    line = rows[0] if first else rows[-1]
    cols = line.split("|")
    cols[3] = " 1.090 "
    edit(rep, line, "|".join(cols))
    res = Q.check(root=root)
    assert len(res.misses) == 1 and "figure 4 " in res.misses[0].where and "says 7.3" in res.misses[0].says, res.misses


# ---------------------------------------------------------------- coverage
@pytest.mark.parametrize("doc,where", [
    ("README.md", "- Figures below their targets"),
    ("flow/README.md", "# Your own cells"),
])
def test_figure_beside_a_source_without_an_entry(tmp_path, doc, where):
    root = tree(tmp_path)
    edit(root / doc, where, "- ixs_iso0_2 SLEEP->X rises in 301 ps at typ, 4 fF (reports/compare.md).\n" + where)
    res = Q.check(root=root)
    assert {m.says.split('"')[1] for m in res.misses} == {"301 ps", "4 fF"}, res.misses
    assert all(m.doc == doc and "reports/compare.md" in m.says for m in res.misses)


def test_figure_beside_a_liberty_path_without_an_entry(tmp_path):
    root = tree(tmp_path)
    edit(root / "README.md", "- Figures below their targets",
         "- ixs_lsup_1 A->X rise is 0.55 ns at slow (lib/ixshift_ss_125C_1v08_3v00.lib).\n- Figures below their targets")
    res = Q.check(root=root)
    assert [m.says.split('"')[1] for m in res.misses] == ["0.55 ns"], res.misses


def test_a_not_quoted_entry_no_longer_in_its_document(tmp_path):
    root = tree(tmp_path)
    edit(root / "README.md", "(1 ps, 0.01 fJ, 0.01 fF, 0.01 um, three", "(1 ps, 0.01 fJ, 0.01 fF, 0.001 um, three")
    res = Q.check(root=root)
    assert any(m.where.startswith("not_quoted ") and "found 0 times" in m.says for m in res.misses)
    assert any('"0.001 um"' in m.says for m in res.misses)


def test_domain_names_are_not_figures():
    assert [m.group(0) for m in Q.NUMBER.finditer("a 1.2 V input, 3.3 V, 1.08 V, 7 %, 0.7x, 2 / 3 / 4 ps")] \
        == ["1.2 V", "3.3 V", "1.08 V", "7 %", "0.7x", "2 / 3 / 4 ps"]


# ---------------------------------------------------------------- removed or garbled inputs
def test_text_missing_or_twice(tmp_path):
    root = tree(tmp_path)
    readme = (root / "README.md").read_text()
    gone = Q.check(root=root, docs={"README.md": readme.replace("isolate-to-1", "isolate-to-one")})
    assert any("found 0 times" in m.says and "isolate-to-1" in m.where for m in gone.misses)
    m = Q.pattern("isolate-to-1 {} / {} / {} ps").search(readme)
    twice = Q.check(root=root, docs={"README.md": readme + "\n" + m.group(0) + "\n"})
    assert any("found 2 times" in x.says for x in twice.misses)


def test_figure_garbled_in_the_document(tmp_path):
    root = tree(tmp_path)
    edit(root / "README.md", "155.5 / 136.2", "155.x / 136.2")
    res = Q.check(root=root)
    assert [m.where for m in res.misses if "found 0 times" in m.says] == [f'"{CLAMPS}"'], res.misses


@pytest.mark.parametrize("damage", ["row gone", "row twice", "entry garbled", "file gone"])
def test_report_damaged(tmp_path, damage):
    root = tree(tmp_path)
    rep = root / "reports/compare.md"
    line, v = compare_row("ixs_iso1_2")
    if damage == "row gone":
        edit(rep, line + "\n", "")
    elif damage == "row twice":
        edit(rep, line + "\n", line + "\n" + line + "\n")
    elif damage == "entry garbled":
        edit(rep, line, with_tphl(line, "n/a"))
    else:
        rep.unlink()
    res = Q.check(root=root)
    src = [m for m in res.misses if m.says.startswith("source: ")]
    assert src and all(m.source == "reports/compare.md" for m in src), res.misses
    if damage != "file gone":
        assert len(src) == 1 and "isolate-to-1" in src[0].where, src


@pytest.mark.parametrize("damage", ["garbled", "cell gone", "outside the table", "file gone"])
def test_liberty_damaged(tmp_path, damage):
    root = tree(tmp_path)
    lib = root / "lib/ixshift_tt_025C_1v20_3v30.lib"
    reg = tmp_path / "quoted.yaml"
    text = Q.REGISTRY.read_text()
    if damage == "garbled":
        lib.write_text(lib.read_text()[: len(lib.read_text()) // 3])
    elif damage == "cell gone":
        edit(lib, "cell (ixs_iso0_4)", "cell (ixs_iso0_4x)")
    elif damage == "outside the table":
        text = text.replace("slew: 0.0966, load: 0.004", "slew: 0.0966, load: 4.0")
    else:
        lib.unlink()
    reg.write_text(text)
    res = Q.check(registry=reg, root=root)
    assert len(res.misses) == 1 and res.misses[0].says.startswith("source: "), res.misses
    assert res.misses[0].source.endswith(".lib")


@pytest.mark.parametrize("damage", ["gone", "not yaml", "no quotes", "figures miscounted", "no why"])
def test_registry_damaged(tmp_path, damage):
    reg = tmp_path / "quoted.yaml"
    text = Q.REGISTRY.read_text()
    if damage == "not yaml":
        reg.write_text(text + "\n  - {doc: [\n")
    elif damage == "no quotes":
        reg.write_text("quotes: []\nnot_quoted: []\n")
    elif damage == "figures miscounted":
        reg.write_text(text.replace("isolate-to-1 {} / {} / {} ps", "isolate-to-1 {} / {} ps"))
    elif damage == "no why":
        reg.write_text(re.sub(r"\n    why: [^\n]*", "", text, count=1))
    with pytest.raises(Q.QuoteError):
        Q.check(registry=reg)


def test_document_gone(tmp_path):
    root = tree(tmp_path)
    (root / "docs/request.md").unlink()
    with pytest.raises(Q.QuoteError, match="docs/request.md"):
        Q.check(root=root)


# ---------------------------------------------------------------- --write
def test_write_puts_the_sources_figures_back(tmp_path):
    root = tree(tmp_path)
    edit(root / "README.md", "155.5 / 136.2 / 164.7", "233.0 / 206.0 / 269.0")
    assert len(Q.check(root=root).misses) == 3
    Q.check(root=root, write=True)
    assert "isolate-to-0 155.5 / 136.2 / 164.7 ps" in (root / "README.md").read_text()
    assert not Q.check(root=root).misses


@pytest.mark.parametrize("rel,old,new,quote", [
    ("reports/compare.md", "20-80 % = 0.0966 ns", "20-80 % = 0.05 ns", CLAMPS),
    ("reports/lseg.md", "slow corner (mos_ss", "typical corner (mos_tt", "At 4 fF, slow corner"),
])
def test_source_no_longer_says_its_conditions(tmp_path, rel, old, new, quote):
    """A report made at other conditions than the text names (its own header says so) is a miss."""
    root = tree(tmp_path)
    edit(root / rel, old, new)
    res = Q.check(root=root)
    assert len(res.misses) == 1 and res.misses[0].where.startswith(f'"{quote}') and f"{old!r}" in res.misses[0].says, res.misses


@pytest.mark.parametrize("order", ["plain-first", "ring-first"])
def test_row_keys_match_whole_cells(order):
    """row {cell: ixs_iso0_1} is the row of that cell, not also ixs_iso0_1_gr's, in either order."""
    rows = ["| ixs_iso0_1 | typ | 155.5 |", "| ixs_iso0_1_gr | typ | 171.0 |"]
    text = "| cell | corner | tpHL ours |\n|---|---|---|\n" + "\n".join(rows if order == "plain-first" else rows[::-1])
    assert Q.md_value(text, {"row": {"cell": "ixs_iso0_1", "corner": "typ"}, "column": "tpHL ours"}) == 155.5
