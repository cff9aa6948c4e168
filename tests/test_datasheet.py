"""The committed datasheets (cells/<name>/<name>.md): every figure against the files it quotes
(ixshift/verify/datasheets.py, which reads the sheet and the Liberty files apart from the sheet's
writer), and every sheet equal to what the writer makes of the committed Liberty files today.

Shared case c-datasheet (tests/fixtures/c-datasheet, as taken from ../shared/cases): ixs_lsup_1's
typ A -> X rise delay doubled in its sheet went through CI; here it is one miss.

The gates: each kind of figure planted 0.45 of its printed unit off its reference on each side
passes and 0.55 off fails as the one miss of its sheet; the references of the plants are read the
writer's way (ixshift.views.datasheet.records and interp), the check's apart."""
from __future__ import annotations

import json
import math
import re
import shutil
from pathlib import Path

import pytest

from ixshift.cells import generate
from ixshift.corners import CORNERS, corner_name, full
from ixshift.request import load
from ixshift.verify import datasheets as D
from ixshift.views import datasheet as W
from ixshift.views.lefread import parse as parse_lef

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "fixtures" / "c-datasheet" / "README.md"
TYP, SLOW = full("typ"), full("slow")


@pytest.fixture(scope="module")
def libs():
    return D.read_libs(ROOT / "lib")


RINGS = json.loads((ROOT / "reports" / "ring.json").read_text())


@pytest.fixture(scope="module")
def recs():
    """The writer's reading of the same files, as `make datasheets` reads them."""
    return W.lib_records(ROOT / "lib", CORNERS)


def sheet(name: str) -> str:
    return (ROOT / "cells" / name / f"{name}.md").read_text()


def ring_of(name: str):
    return next((r for r in RINGS if r["cell"] == name), None)


def misses(name: str, md: str, libs, lef: str | None = "committed", ring="committed") -> list[str]:
    lef = (ROOT / "cells" / name / f"{name}.lef").read_text() if lef == "committed" else lef
    return D.check(md, libs, lef, ring_of(name) if ring == "committed" else ring)[1]


def copy_cells(tmp: Path) -> Path:
    shutil.copytree(ROOT / "cells", tmp / "cells")
    return tmp / "cells"


# ---------------------------------------------------------------- the committed sheets
def test_committed_sheets_agree_with_their_files(libs):
    n, figures, ms = D.check_library(ROOT / "cells", libs, RINGS)
    assert ms == []
    assert n == len(load(ROOT / "library.yaml")) == 52
    assert figures >= 1500, figures


def test_committed_sheets_are_what_the_writer_makes_of_the_committed_liberty(recs):
    """The words too (description, unit use, guard ring lines): the rebuild from the request and
    lib/ gives each committed sheet to the byte."""
    differ = []
    for r in load(ROOT / "library.yaml"):
        d = generate(r)
        n = d.circuit.name
        if W.sheet(d, {c: recs[c][n] for c in recs if n in recs[c]}) != sheet(n):
            differ.append(n)
    assert differ == []


def test_main_exit_code_on_a_miss(tmp_path, capsys):
    """The command, as `make datasheet-check` runs it, exits 1 on a copy with one row garbled."""
    cells = copy_cells(tmp_path)
    p = cells / "ixs_lv_inv_1" / "ixs_lv_inv_1.md"
    p.write_text(p.read_text().replace("| typ | A -> Y |", "| typ | A -> Y | 1 |", 1))
    assert D.main(["--cells-dir", str(cells)]) == 1
    assert "MISS ixs_lv_inv_1" in capsys.readouterr().out


def test_sign_off_line_of_a_cell_on_request(tmp_path):
    """deliver.datasheet_check on a library cell laid out as a delivered folder: PASS as committed,
    FAIL with the sheet's delay doubled, FAIL without its Liberty file."""
    from ixshift import deliver
    r = next(r for r in load(ROOT / "library.yaml") if r.name == "ixs_iso0_1")
    n = r.name
    for f in (f"{n}.md", f"{n}.lef"):
        shutil.copy(ROOT / "cells" / n / f, tmp_path / f)
    shutil.copy(ROOT / "lib" / f"ixshift_{TYP}.lib", tmp_path / f"{n}__{TYP}.lib")
    shutil.copy(ROOT / "lib" / f"ixshift_{SLOW}.lib", tmp_path / f"{n}__{SLOW}.lib")
    files = {(n, c): tmp_path / f"{n}__{c}.lib" for c in (TYP, SLOW)}

    def line():
        j = deliver.Job(r, generate(r))
        deliver.datasheet_check(j, files, [TYP, SLOW], tmp_path)
        (c,) = j.checks
        return c
    c = line()
    assert c.ok and c.name == "datasheet figures vs Liberty and LEF", c
    md = (tmp_path / f"{n}.md").read_text()
    (tmp_path / f"{n}.md").write_text(md.replace("| typ | A -> X | 172 |", "| typ | A -> X | 344 |"))
    c = line()
    assert not c.ok and "1 misses" in c.detail and "typ A -> X rise ps: sheet 344" in c.detail, c
    files[(n, SLOW)].unlink()
    c = line()
    assert not c.ok and "could not compare" in c.detail, c


@pytest.mark.parametrize("corners", [["typ"], ["typ", "slow"], ["typ", "fast"], ["slow", "fast", "typ"],
                                     [corner_name("tt", 1.08, 3.00), "typ"], [corner_name("ss", 1.32, 3.60)]],
                         ids=["typ", "typ+slow", "typ+fast", "three", "grid name", "ss only"])
def test_sheets_at_other_corners(libs, recs, corners):
    """A cell on request shows the corners asked for: the writer's sheet at other corner sets
    checks clean against those files alone, and its first delay doubled is the one miss."""
    for r in load(ROOT / "library.yaml"):
        if r.name not in ("ixs_lsup_1", "ixs_lv_dff_1", "ixs_iso1_1_gr"):
            continue
        d = generate(r)
        n = r.name
        grid = [full(c) for c in corners]
        md = W.sheet(d, {c: recs[c][n] for c in grid if n in recs[c]}, corners=corners)
        ls = {c: libs[c] for c in grid}
        assert misses(n, md, ls) == [], (n, corners)
        row = re.search(r"^\| \S+ \| \S+ -> \S+ \| ([0-9]+) \|", md, re.M)
        bad = md.replace(row.group(0), row.group(0).replace(f"| {row.group(1)} |", f"| {2 * int(row.group(1))} |"))
        assert len(misses(n, bad, ls)) == 1, (n, corners)


# ---------------------------------------------------------------- shared case c-datasheet
def test_case_c_datasheet(tmp_path, libs, recs):
    text = re.sub(r"\s+", " ", CASE.read_text())
    m = re.search(r"typ A -> X rise delay written as (\d+) ps in place of (\d+) ps", text)
    assert m and "ixs_lsup_1" in text
    new, old = m.groups()
    md = sheet("ixs_lsup_1")
    line = f"| typ | A -> X | {old} |"
    assert md.count(line) == 1
    bad = md.replace(line, f"| typ | A -> X | {new} |")
    ms = misses("ixs_lsup_1", bad, libs)
    assert len(ms) == 1 and "typ A -> X rise ps: sheet 1110" in ms[0], ms
    # through the library check, as `make datasheet-check` reads a copy
    cells = copy_cells(tmp_path)
    (cells / "ixs_lsup_1" / "ixs_lsup_1.md").write_text(bad)
    assert len(D.check_library(cells, libs, RINGS)[2]) == 1
    # the case's reference: bilinear interpolation of the committed typical file at 0.05 ns / 0.005 pF
    ref = re.search(r"gives\s+(\d+) / (\d+) ps for ixs_lsup_1 A->X \(and (\d+) / (\d+) ps, (\d+) / (\d+) ps for "
                    r"ixs_iso0_1", text)
    assert ref, "the case's reference figures"
    lib = libs[TYP]
    got = []
    for cell, pin in (("ixs_lsup_1", "A"), ("ixs_iso0_1", "A"), ("ixs_iso0_1", "SLEEP")):
        t = next(t for t in lib.cell(cell).one("pin", "X").find("timing") if t.attrs["related_pin"] == pin)
        got += [round(D.at(lib, t.one(k), 0.05, 0.005) * 1000) for k in ("cell_rise", "cell_fall")]
    assert got == [int(x) for x in ref.groups()]


# ---------------------------------------------------------------- gates: each kind of figure
def arc(R, corner, cell, pin, k):
    a = next(a for a in R[corner][cell]["arcs"] if a["pin"] == pin)
    return W.interp(a["slews"], a["loads"], a[k], W.SLEW, W.LOAD)


def energy(R, corner, cell, pin):
    a = next(a for a in R[corner][cell]["arcs"] if a["pin"] == pin)
    return sum(W.interp(a["slews"], a["loads"], t[e], W.SLEW, W.LOAD) for t in a["power"].values() for e in ("rise", "fall"))


def con(R, corner, kind, edge):
    c = next(c for c in R[corner]["ixs_lv_dff_1"]["constraints"] if c["kind"] == kind and c["edge"] == edge)
    return W.interp(c["d_slews"], c["clk_slews"], c["values"], W.SLEW, W.SLEW)


def leak(R, corner, cell, f):
    return f(x["power"] for x in R[corner][cell]["leakage"])


def lef_size(cell):
    return parse_lef((ROOT / "cells" / cell / f"{cell}.lef").read_text())[cell]["size"]


# (name, cell, the figure: group 1 of a regex matching once, reference, printed unit, miss label)
GATES = [
    ("delay rise", "ixs_iso0_1", r"^\| typ \| SLEEP -> X \| (\S+) \|", lambda R: arc(R, TYP, "ixs_iso0_1", "SLEEP", "cell_rise") * 1e3, 1.0, "typ SLEEP -> X rise ps"),
    ("delay fall", "ixs_iso0_1", r"^\| slow \| A -> X \| \S+ \| (\S+) \|", lambda R: arc(R, SLOW, "ixs_iso0_1", "A", "cell_fall") * 1e3, 1.0, "slow A -> X fall ps"),
    ("energy", "ixs_iso0_1", r"^\| typ \| A -> X \| \S+ \| \S+ \| (\S+) \|", lambda R: energy(R, TYP, "ixs_iso0_1", "A") * 1e3, 0.01, "typ A -> X internal energy fJ"),
    ("clk-q", "ixs_lv_dff_1", r"^\| slow \| CLK -> Q \| (\S+) \|", lambda R: arc(R, SLOW, "ixs_lv_dff_1", "CLK", "cell_rise") * 1e3, 1.0, "slow CLK -> Q rise ps"),
    ("setup", "ixs_lv_dff_1", r"^\| typ \| setup \| D fall \| (\S+) \|", lambda R: con(R, TYP, "setup", "fall") * 1e3, 1.0, "typ setup D fall ps"),
    ("hold", "ixs_lv_dff_1", r"^\| slow \| hold \| D rise \| (\S+) \|", lambda R: con(R, SLOW, "hold", "rise") * 1e3, 1.0, "slow hold D rise ps"),
    ("cap", "ixs_lseg_1", r"^\| SLEEP \| input \| VDDH \| (\S+) \|", lambda R: R[TYP]["ixs_lseg_1"]["pins"]["SLEEP"]["cap_rise"] * 1e3, 0.01, "pin SLEEP cap typ fF"),
    ("leakage least", "ixs_lseg_1", r"typ: \S+ \([^)]*\): (\S+) \.\.", lambda R: leak(R, TYP, "ixs_lseg_1", min), None, "leakage typ least nW"),
    ("leakage greatest", "ixs_lseg_1", r"slow: \S+ \([^)]*\): \S+ \.\. (\S+) nW", lambda R: leak(R, SLOW, "ixs_lseg_1", max), None, "leakage slow greatest nW"),
    ("leakage volts", "ixs_lsup_1", r"slow: \S+ \(mos_ss, VDD (\S+) V", lambda R: 1.08, 0.01, "leakage slow VDD V"),
    ("leakage temperature", "ixs_lsup_1", r"typ: \S+ \(mos_tt, VDD \S+ V, VDDH \S+ V, (\S+) C\)", lambda R: 25.0, 1.0, "leakage typ temperature C"),
    ("sweep rise", "ixs_lsup_1", r"^\| ss \| 1\.20 \| \S+ / \S+ \| \S+ / \S+ \| (\S+) /", lambda R: arc(R, corner_name("ss", 1.20, 3.60), "ixs_lsup_1", "A", "cell_rise") * 1e3, 1.0, "sweep ss VDD 1.20 VDDH 3.60 rise ps"),
    ("sweep fall", "ixs_lsup_1", r"^\| tt \| 1\.08 \| \S+ / (\S+) \|", lambda R: arc(R, corner_name("tt", 1.08, 3.00), "ixs_lsup_1", "A", "cell_fall") * 1e3, 1.0, "sweep tt VDD 1.08 VDDH 3.00 fall ps"),
    ("width", "ixs_lsup_1", r"Size (\S+) x", lambda R: lef_size("ixs_lsup_1")[0], 0.01, "width um"),
    ("height", "ixs_lsup_1", r"Size \S+ x (\S+) um", lambda R: lef_size("ixs_lsup_1")[1], 0.01, "height um"),
    ("area", "ixs_lsup_1", r"um \((\S+) um2", lambda R: math.prod(lef_size("ixs_lsup_1")), 0.01, "area um2"),
    ("ring resistance", "ixs_iso0_1_gr", r"ring ptap1 (\S+) ohm", lambda R: ring_of("ixs_iso0_1_gr")["ring_r"], 0.1, "ring bench ring_r"),
    ("ring glitch", "ixs_iso0_1_gr", r"glitch \S+ -> (\S+) mV", lambda R: ring_of("ixs_iso0_1_gr")["ring"]["glitch_mv"], 0.001, "ring bench ring.glitch_mv"),
]


def plant(md: str, rx: str, value: str) -> str:
    ms = list(re.finditer(rx, md, re.M))
    assert len(ms) == 1, rx
    return md[:ms[0].start(1)] + value + md[ms[0].end(1):]


@pytest.mark.parametrize("name,cell,rx,ref,unit,label", GATES, ids=[g[0] for g in GATES])
def test_gate_each_figure_kind(libs, recs, name, cell, rx, ref, unit, label):
    md = sheet(cell)
    r = ref(recs)
    u = unit if unit is not None else D.leak_unit(r)
    digits = max(0, -math.floor(math.log10(u))) + 3
    assert misses(cell, md, libs) == []
    for f in (0.45, -0.45):
        assert misses(cell, plant(md, rx, f"{r + f * u:.{digits}f}"), libs) == [], (name, f)
    for f in (0.55, -0.55):
        ms = misses(cell, plant(md, rx, f"{r + f * u:.{digits}f}"), libs)
        assert len(ms) == 1 and f"{cell}: {label}: sheet" in ms[0], (name, f, ms)


# ---------------------------------------------------------------- swaps, orders, sense
def test_rise_and_fall_swapped(libs):
    md = sheet("ixs_iso0_1")
    assert "| typ | A -> X | 172 | 150 |" in md
    ms = misses("ixs_iso0_1", md.replace("| typ | A -> X | 172 | 150 |", "| typ | A -> X | 150 | 172 |"), libs)
    assert sorted(m.split(": ")[1] for m in ms) == ["typ A -> X fall ps", "typ A -> X rise ps"], ms


def test_corners_swapped(libs):
    md = sheet("ixs_lsup_1")
    swapped = md.replace("| typ | A -> X |", "| @ | A -> X |").replace("| slow | A -> X |", "| typ | A -> X |") \
        .replace("| @ | A -> X |", "| slow | A -> X |")
    assert swapped != md
    assert len(misses("ixs_lsup_1", swapped, libs)) == 6   # rise, fall and energy at both


def test_setup_edges_swapped(libs):
    md = sheet("ixs_lv_dff_1")
    a, b = "| typ | setup | D rise |", "| typ | setup | D fall |"
    ms = misses("ixs_lv_dff_1", md.replace(a, "@").replace(b, a).replace("@", b), libs)
    assert len(ms) == 2 and all("typ setup D" in m for m in ms), ms


def test_sweep_columns_swapped(libs):
    md = sheet("ixs_lsup_1")
    bad = md.replace("| VDDH 3.00 V |", "| @ |").replace("| VDDH 3.60 V |", "| VDDH 3.00 V |").replace("| @ |", "| VDDH 3.60 V |")
    ms = misses("ixs_lsup_1", bad, libs)
    assert len(ms) >= 10 and all("sweep" in m for m in ms), ms


def test_truth_table_output_and_rows(libs):
    md = sheet("ixs_iso1_1")
    assert "| 0 | 1 | 1 |" in md
    ms = misses("ixs_iso1_1", md.replace("| 0 | 1 | 1 |", "| 0 | 1 | 0 |"), libs)
    assert len(ms) == 1 and "truth table" in ms[0] and "X = 0" in ms[0], ms
    ms = misses("ixs_iso1_1", md.replace("| 0 | 1 | 1 |\n", "| 0 | 1 | 1 |\n| 0 | 1 | 1 |\n"), libs)
    assert len(ms) == 1 and "each of the 4 input combinations once" in ms[0], ms
    ms = misses("ixs_iso1_1", md.replace("| 0 | 1 | 1 |\n", ""), libs)
    assert len(ms) == 1 and "each of the 4 input combinations once" in ms[0], ms


def test_function_reader():
    assert [D.function_value("A & !SLEEP", {"A": a, "SLEEP": s}) for a in (0, 1) for s in (0, 1)] == [0, 0, 1, 0]
    assert [D.function_value("(A + SLEEP)", {"A": a, "SLEEP": s}) for a in (0, 1) for s in (0, 1)] == [0, 1, 1, 1]
    assert [D.function_value("A B'", {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [0, 0, 1, 0]
    assert D.function_value("1", {}) == 1 and D.function_value("0", {}) == 0 and D.function_value("!A", {"A": 1}) == 0


def test_leakage_least_and_greatest_in_both_orders(libs):
    """The sheet's 'least .. greatest' against the states in the file's order and reversed; a sheet
    that writes them the other way round fails in both."""
    md = sheet("ixs_lseg_1")
    assert "0.0882 .. 0.111 nW" in md
    swapped = md.replace("0.0882 .. 0.111 nW", "0.111 .. 0.0882 nW")
    text = (ROOT / "lib" / f"ixshift_{TYP}.lib").read_text()
    cell = re.search(r"\n  cell \(ixs_lseg_1\) \{.*?\n  \}\n", text, re.S).group(0)
    groups = re.findall(r"    leakage_power \(\) \{\n.*?\n    \}\n", cell, re.S)
    vals = [float(re.search(r"value : (\S+);", g).group(1)) for g in groups]
    assert len(set(vals)) == len(vals) == 4     # unequal; the greatest first in one order, last in the other
    rev = cell.replace("".join(groups), "".join(reversed(groups)))
    assert rev != cell
    for order in (cell, rev):
        ls = dict(libs)
        ls[TYP] = D.read_lib(text.replace(cell, order))
        assert misses("ixs_lseg_1", md, ls) == []
        ms = misses("ixs_lseg_1", swapped, ls)
        assert sorted(m.split(": ")[1] for m in ms) == ["leakage typ greatest nW", "leakage typ least nW"], ms


# ---------------------------------------------------------------- removed or garbled input
@pytest.mark.parametrize("cell,cut,what,twice", [
    ("ixs_iso0_1", "| slow | SLEEP -> X |", "delay table rows", "delay table rows"),
    ("ixs_lv_dff_1", "| slow | hold | D fall |", "setup/hold rows", "setup/hold rows"),
    ("ixs_lseg_1", "| SLEEP | input |", "pin table rows", "pin table rows"),
    ("ixs_lsup_1", "| ss | 1.32 |", "sweep table: files", "twice in the table"),
], ids=["delay row", "constraint row", "pin row", "sweep row"])
def test_a_row_removed_or_doubled(libs, cell, cut, what, twice):
    md = sheet(cell)
    line = next(ln for ln in md.splitlines() if ln.startswith(cut))
    ms = misses(cell, md.replace(line + "\n", ""), libs)
    assert len(ms) == 1 and what in ms[0], ms
    ms = misses(cell, md.replace(line + "\n", line + "\n" + line + "\n"), libs)
    assert ms and all(twice in m for m in ms), ms


@pytest.mark.parametrize("cell,start,what", [
    ("ixs_iso0_1", "Delays and internal energy at", "no delays section"),
    ("ixs_lv_dff_1", "Setup and hold of", "no constraints section"),
    ("ixs_lsup_1", "A -> X rise / fall (ps) against", "no sweep section"),
    ("ixs_iso0_1", "| A | SLEEP | X |", "no truth section"),
], ids=["delays", "constraints", "sweep", "truth"])
def test_a_section_removed(libs, cell, start, what):
    md = sheet(cell)
    blocks = md.split("\n\n")
    keep = [b for b in blocks if not b.startswith(start)]
    # the sentence and its table are two blocks: drop the table after a removed sentence too
    if start[0] != "|":
        i = next(k for k, b in enumerate(blocks) if b.startswith(start))
        keep = [b for k, b in enumerate(blocks) if k not in (i, i + 1)]
    assert len(keep) < len(blocks)
    ms = misses(cell, "\n\n".join(keep), libs)
    assert any(what in m for m in ms), ms


def test_garbled_sheets(libs):
    md = sheet("ixs_lsup_1")
    assert any("unparsed line" in m for m in misses("ixs_lsup_1", md + "\nSomething else: 3 ps.\n", libs))
    assert any("no leakage line" in m for m in misses("ixs_lsup_1", re.sub(r"(?m)^Leakage: .*$", "", md), libs))
    assert any("'5x5' is not a number" in m for m in misses("ixs_lsup_1", md.replace("| typ | A -> X | 555 |", "| typ | A -> X | 5x5 |"), libs))
    assert misses("ixs_lsup_1", md.replace("| A | X |", "| A | Q |"), libs) == [
        "ixs_lsup_1: truth table columns ['A', 'Q'], the file's inputs ['A'] and outputs ['X']"]
    assert any("a table of no known kind" in m for m in misses("ixs_lsup_1", md + "\n| a | b |\n|---|---|\n| 1 | 2 |\n", libs))
    assert any("table without its rule line" in m for m in misses("ixs_lsup_1", md.replace("| A | X |\n|---|---|", "| A | X |"), libs))
    assert any("sweep table: unparsed row ['tt', '1.0x'" in m for m in misses("ixs_lsup_1", md.replace("| tt | 1.08 |", "| tt | 1.0x |"), libs))
    assert misses("ixs_lsup_1", "", libs) == ["a sheet without its '# <cell>' title"]
    half = md[:len(md) // 2]
    assert misses("ixs_lsup_1", half, libs) != []
    # the stated point changed: every figure at it is off
    assert len(misses("ixs_lsup_1", md.replace("at 50 ps input slew, 5 fF load", "at 80 ps input slew, 5 fF load"), libs)) >= 4
    # the corner text of the leakage line
    ms = misses("ixs_lsup_1", md.replace("(mos_tt, VDD 1.20 V,", "(mos_tt, VDD 1.32 V,"), libs)
    assert len(ms) == 1 and "leakage typ VDD V" in ms[0], ms


def test_missing_files(tmp_path, libs):
    md = sheet("ixs_iso0_1_gr")
    assert any("no LEF" in m for m in misses("ixs_iso0_1_gr", md, libs, lef=None))
    assert any("no SIZE or SITE" in m for m in misses("ixs_iso0_1_gr", md, libs, lef="MACRO x\nEND x\n"))
    assert any("reports/ring.json has no record" in m for m in misses("ixs_iso0_1_gr", md, libs, ring=None))
    no_slow = {k: v for k, v in libs.items() if k != SLOW}
    assert any(f"no Liberty file of corner {SLOW}" in m for m in misses("ixs_iso0_1_gr", md, no_slow))
    cells = copy_cells(tmp_path)
    (cells / "ixs_lv_buf_1" / "ixs_lv_buf_1.md").unlink()
    shutil.rmtree(cells / "ixs_hv_inv_1")
    (cells / "ixs_lv_inv_2" / "ixs_lv_inv_2.png").unlink()
    ms = D.check_library(cells, libs, RINGS)[2]
    assert sorted(ms) == ["ixs_hv_inv_1: a cell of the Liberty files without a sheet", "ixs_lv_buf_1: no ixs_lv_buf_1.md",
                          "ixs_lv_inv_2: no ixs_lv_inv_2.png beside the sheet"], ms
    # a Liberty file cut in half or without its header, no Liberty file, no ring bench records
    text = (ROOT / "lib" / f"ixshift_{TYP}.lib").read_text()
    with pytest.raises(ValueError, match="not closed"):
        D.read_lib(text[:len(text) // 2])
    with pytest.raises(ValueError, match="closes no group"):
        D.read_lib(text + "}\n")
    with pytest.raises(D.SheetError):
        D.read_lib(re.sub(r"corner \S+: mos_tt, ", "", text, count=1))
    with pytest.raises(D.SheetError):
        D.read_libs(tmp_path / "nolib")
    assert D.main(["--ring", str(tmp_path / "no_ring.json")]) == 1


def test_units_read_from_the_file():
    """The check reads the file's units: one it does not know is an error, not a guess."""
    text = (ROOT / "lib" / f"ixshift_{TYP}.lib").read_text()
    lib = D.read_lib(text)
    assert (lib.ps, lib.ff, lib.fj, lib.nw) == (1000.0, 1000.0, 1000.0, 1.0)
    assert D.read_lib(text.replace("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);")).ff == 1.0
    assert D.read_lib(text.replace('time_unit : "1ns";', 'time_unit : "1ps";')).ps == 1.0
    for a, b in (("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, xf);"),
                 ("capacitive_load_unit (1, pf);", ""),
                 ('time_unit : "1ns";', 'time_unit : "1 parsec";'),
                 ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1nJ";')):
        assert a in text
        with pytest.raises((D.SheetError, KeyError)):
            D.read_lib(text.replace(a, b))
