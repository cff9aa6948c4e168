"""The specify blocks against the Liberty they are read from (ixshift/verify/specify.py), which
reads both files apart from the Verilog writer: the library's file passes, in text and in Icarus;
each delay slot and each timing-check limit fails just past the printed rounding on either side,
with the cell's other values right; the larger of rise and fall constraint is required in both
orders; missing, extra and garbled lines, modules, units and tools fail; and shared case
c-verilog-delays (tests/fixtures/c-verilog-delays, as taken from ../shared/cases: the writer with
each combinational path's rise and fall exchanged) fails, while the same writer unpatched passes."""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from .tools import require
from ixshift.corners import full
from ixshift.verify.specify import DIGITS, SpecifyError, compare, expected, read_verilog, simulate
from ixshift.views.liberty import lib_path

ROOT = Path(__file__).resolve().parents[1]
VFILE = ROOT / "verilog" / "ixshift.v"
LIBTYP = lib_path(ROOT / "lib", full("typ"))
CASE = ROOT / "tests" / "fixtures" / "c-verilog-delays"
PATCHES = ROOT / "tests" / "cases" / "patches"
HEAD = "`timescale 1ns/1ps\n"


@pytest.fixture(scope="module")
def libtext():
    return LIBTYP.read_text()


def module(name: str) -> str:
    """One module of the committed file, with the file's timescale."""
    text = VFILE.read_text()
    m = re.search(rf"^`celldefine\nmodule {name} \(.*?^`endcelldefine\n", text, re.M | re.S)
    assert m, name
    return HEAD + m.group(0)


def half_unit(ref: float) -> float:
    return 0.5 * 10.0 ** (math.floor(math.log10(abs(ref))) - DIGITS + 1)


def set_path(text: str, path: str, slot: int, value: str) -> str:
    """text with the given slot (0 rise, 1 fall) of the path `path` (e.g. 'SLEEP => X') set."""
    pat = re.compile(rf"(\({re.escape(path)}\) = \()([^,]+), ([^)]+)(\);)")
    m = pat.search(text)
    assert m, path
    vals = [m.group(2), m.group(3)]
    vals[slot] = value
    return text[:m.start()] + f"{m.group(1)}{vals[0]}, {vals[1]}{m.group(4)}" + text[m.end():]


def test_library_file_is_its_liberty(libtext, tmp_path):
    """Every path and timing check of verilog/ixshift.v, every value, and every edge in Icarus."""
    require("iverilog")
    exp = expected(libtext)
    paths = sum(len(e.paths) for e in exp.values())
    checks = sum(len(e.checks) for e in exp.values())
    assert paths >= 40 and checks >= 4
    n, misses = compare(VFILE.read_text(), libtext)
    assert misses == [] and n == 2 * paths + checks, misses
    ns, sm = simulate(VFILE, libtext, tmp_path)
    assert sm == [] and ns == 2 * paths, sm


@pytest.mark.parametrize("path", ["A => X", "SLEEP => X"])
@pytest.mark.parametrize("slot", [0, 1])
@pytest.mark.parametrize("side", [+1, -1])
def test_each_slot_just_past_and_just_inside(libtext, path, slot, side):
    """ixs_lseg_1: one of its four delay values moved just past half a unit of the fourth digit
    (above or below) fails, and names that path and edge alone; just inside it passes.  The
    other three stay as written (each position of the one bad value among four)."""
    name = "ixs_lseg_1"
    inp = path.split()[0]
    ref = expected(libtext)[name].paths[("", inp, "X")][slot] / 1e-9
    text = module(name)
    for f, bad in ((1.02, True), (0.98, False)):
        t = set_path(text, path, slot, f"{ref + side * f * half_unit(ref):.10g}")
        n, misses = compare(t, libtext, [name])
        assert n == 4
        if bad:
            assert len(misses) == 1 and f"({path}): {('rise', 'fall')[slot]} delay" in misses[0], misses
        else:
            assert misses == [], misses


@pytest.mark.parametrize("slot", [0, 1])
def test_dff_path_each_slot(libtext, slot):
    name = "ixs_lv_dff_1"
    ref = expected(libtext)[name].paths[("posedge", "CLK", "Q")][slot] / 1e-9
    text = module(name)
    for f, bad in ((1.02, True), (-1.02, True), (0.98, False), (-0.98, False)):
        t = set_path(text, "posedge CLK => (Q +: D)", slot, f"{ref + f * half_unit(ref):.10g}")
        n, misses = compare(t, libtext, [name])
        assert len(misses) == bad and n == 4, misses
    # the data source of the edge path is the ff's next_state
    n, misses = compare(text.replace("(Q +: D)", "(Q +: CLK)"), libtext, [name])
    assert len(misses) == 1 and "data source 'CLK'" in misses[0], misses


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("side", [+1, -1])
def test_each_limit_just_past_and_just_inside(libtext, kind, side):
    name = "ixs_lv_dff_1"
    ref = expected(libtext)[name].checks[(kind, "D", "posedge", "CLK")] / 1e-9
    text = module(name)
    pat = r"(\$setup\(D, posedge CLK, )([^)]+)(\);)" if kind == "setup" else r"(\$hold\(posedge CLK, D, )([^)]+)(\);)"
    for f, bad in ((1.02, True), (0.98, False)):
        t = re.sub(pat, lambda m: m.group(1) + f"{ref + side * f * half_unit(ref):.10g}" + m.group(3), text)
        assert t != text
        n, misses = compare(t, libtext, [name])
        assert n == 4 and len(misses) == bad, misses
        if bad:
            assert f"${kind}(D, posedge CLK)" in misses[0]


def swap_constraints(libtext: str, cell: str, timing_type: str) -> str:
    """The Liberty with the rise_constraint and fall_constraint values of one timing group exchanged."""
    start = libtext.index(f"cell ({cell})")
    i = libtext.index(f"timing_type : {timing_type};", start)
    r0 = libtext.index("rise_constraint", i)
    f0 = libtext.index("fall_constraint", i)
    vr = re.compile(r"values \((.*?)\);", re.S)
    mr, mf = vr.search(libtext, r0), vr.search(libtext, f0)
    a, b = mr.group(1), mf.group(1)
    out = libtext[:mr.start(1)] + b + libtext[mr.end(1):mf.start(1)] + a + libtext[mf.end(1):]
    return out


def middle_values(libtext: str, cell: str, timing_type: str) -> tuple[float, float]:
    from ixshift.views.liberty import floats, parse
    c = parse(libtext).one("cell", cell)
    t = next(t for p in c.find("pin") for t in p.find("timing") if t.attrs.get("timing_type") == timing_type)
    out = []
    for k in ("rise_constraint", "fall_constraint"):
        rows = [floats(r) for r in t.one(k).complex["values"]]
        out.append(rows[len(rows) // 2][len(rows[0]) // 2])
    return tuple(out)


@pytest.mark.parametrize("order", ["as written", "exchanged"])
def test_limit_is_the_larger_in_both_orders(libtext, order):
    """The setup limit of ixs_lv_dff_1 is the larger of its rise and fall constraint: with the
    larger in rise (the file) and in fall (the tables exchanged), the larger passes, the smaller
    fails, and the writer writes the larger."""
    from ixshift.views.verilog import checks_from
    name = "ixs_lv_dff_1"
    lib = libtext if order == "as written" else swap_constraints(libtext, name, "setup_rising")
    rise, fall = middle_values(lib, name, "setup_rising")
    assert rise != fall and (rise > fall) == (order == "as written")
    text = module(name)
    for v, bad in ((max(rise, fall), False), (min(rise, fall), True)):
        t = re.sub(r"(\$setup\(D, posedge CLK, )[^)]+\)", lambda m: m.group(1) + f"{v:.4g})", text)
        assert len(compare(t, lib, [name])[1]) == bad
    (written,) = [c for c in checks_from(lib)[name] if c[0] == "setup"]
    assert written[3] == max(rise, fall)


def test_negative_limit_is_zero(libtext):
    """A hold whose constraints are both negative gives a limit of 0, not the negative value."""
    name = "ixs_lv_dff_1"
    start = libtext.index(f"cell ({name})")
    i = libtext.index("timing_type : hold_rising;", start)
    j = libtext.index("pin (CLK)", i)
    neg = libtext[:i] + re.sub(r"values \((.*?)\);", lambda m: "values (" + re.sub(
        r"(?<![\d.e-])(\d+\.?\d*(?:e-?\d+)?)", lambda x: f"-{float(x.group(1)) + 0.01:g}", m.group(1)) + ");",
        libtext[i:j], flags=re.S) + libtext[j:]
    assert max(middle_values(neg, name, "hold_rising")) < 0
    text = module(name)
    zero = re.sub(r"(\$hold\(posedge CLK, D, )[^)]+\)", r"\g<1>0)", text)
    assert compare(zero, neg, [name])[1] == []
    low = re.sub(r"(\$hold\(posedge CLK, D, )[^)]+\)", r"\g<1>-0.01)", text)
    assert len(compare(low, neg, [name])[1]) == 1


def test_missing_extra_and_garbled(libtext):
    name = "ixs_iso0_1"
    text = module(name)
    ok = compare(text, libtext, [name])
    assert ok == (4, [])
    cases = {
        "a path removed": re.sub(r"^\s*\(SLEEP => X\).*\n", "", text, flags=re.M),
        "an extra path": text.replace("    (A => X)", "    (SLEEP => A) = (0.1, 0.1);\n    (A => X)"),
        "a garbled line": text.replace("(A => X) = (", "(A => X) = (( "),
        "three values": re.sub(r"\(A => X\) = \(([^)]+)\)", r"(A => X) = (\1, 0.2)", text),
        "a path written twice": re.sub(r"^(\s*\(A => X\).*\n)", r"\1\1", text, flags=re.M),
        "the specify block removed": re.sub(r"  specify.*?endspecify\n", "", text, flags=re.S),
        "the module removed": HEAD,
        "the time unit 1ps": text.replace("`timescale 1ns/1ps", "`timescale 1ps/1ps"),
        "a data path without an edge": text.replace("(A => X) =", "(A => (X +: A)) ="),
    }
    for what, t in cases.items():
        assert t != text, what
        n, misses = compare(t, libtext, [name])
        assert misses, what
    # the Liberty side: the cell gone, a template gone, its time unit changed, the file cut short
    start = libtext.index(f"cell ({name})")
    tmpl = re.compile(r"cell_rise \((\w+)\)").search(libtext, start).group(1)
    lib_cases = {
        "the cell removed": libtext.replace(f"cell ({name})", "cell (ixs_gone)"),
        "its template removed": libtext.replace(f"lu_table_template ({tmpl})", "lu_table_template (tmpl_gone)"),
        "time unit 1ps": libtext.replace('time_unit : "1ns";', 'time_unit : "1ps";'),
        "an arc's timing type unknown": libtext.replace("timing_type : combinational;", "timing_type : three_state_enable;", 1),
    }
    for what, lib in lib_cases.items():
        assert lib != libtext, what
        n, misses = compare(text, lib, [name]) if what != "an arc's timing type unknown" else compare(VFILE.read_text(), lib)
        assert misses, what
    with pytest.raises(ValueError):
        compare(text, libtext[: len(libtext) // 2], [name])
    with pytest.raises(SpecifyError):
        compare(text.replace("`timescale 1ns/1ps\n", ""), libtext, [name])
    with pytest.raises(SpecifyError):
        compare(text.replace("endmodule", ""), libtext, [name])
    assert read_verilog("")  == {}
    n, misses = compare("", libtext)
    timed = [c for c, e in expected(libtext).items() if e.paths or e.checks]
    assert len(timed) >= 30 and n == 0 and len(misses) == len(timed), misses


def icarus_passes(libtext, tmp_path, name, edges):
    """The library's module of `name` written alone to m.v: Icarus measures its `edges` output
    edges, none a miss.  Returns its text and the file."""
    require("iverilog")
    text = module(name)
    v = tmp_path / "m.v"
    v.write_text(text)
    assert simulate(v, libtext, tmp_path / "ok", [name]) == (edges, [])
    return text, v


@pytest.mark.parametrize("slot", [0, 1])
def test_icarus_each_edge(libtext, tmp_path, slot):
    """In Icarus, ixs_iso1_1's SLEEP => X with one slot one picosecond step off (above and below
    the value Icarus rounds the Liberty's to) fails for that output edge alone; the value as
    written passes; and the four edges of its two arcs are each measured."""
    name = "ixs_iso1_1"
    text, v = icarus_passes(libtext, tmp_path, name, 4)
    ref = expected(libtext)[name].paths[("", "SLEEP", "X")][slot] * 1e12
    for step in (+1, -1):
        v.write_text(set_path(text, "SLEEP => X", slot, f"{(round(ref) + step) / 1000:.4g}"))
        n, misses = simulate(v, libtext, tmp_path / f"s{step}", [name])
        edge = ("rising", "falling")[slot]
        assert n == 4 and len(misses) == 1 and f"(SLEEP => X): output {edge}" in misses[0], misses


def test_icarus_sees_unit_and_missing_path(libtext, tmp_path):
    name = "ixs_lv_dff_1"
    text, v = icarus_passes(libtext, tmp_path, name, 2)
    for i, t in enumerate((text.replace("`timescale 1ns/1ps", "`timescale 1ps/1ps"),
                           re.sub(r"^\s*\(posedge CLK.*\n", "", text, flags=re.M))):
        v.write_text(t)
        n, misses = simulate(v, libtext, tmp_path / str(i), [name])
        assert len(misses) == 2, misses
    v.write_text(text.replace("endmodule", "endmodul"))
    with pytest.raises(SpecifyError):
        simulate(v, libtext, tmp_path / "bad", [name])


def test_icarus_arc_that_cannot_be_driven(libtext, tmp_path):
    """An arc whose Liberty function does not depend on its related pin is a miss, and the bench
    still runs the cell's other arc."""
    require("iverilog")
    name = "ixs_iso0_1"
    v = tmp_path / "m.v"
    v.write_text(module(name))
    lib = libtext.replace('function : "A & !SLEEP";', 'function : "!SLEEP";', 1)
    assert lib != libtext
    n, misses = simulate(v, lib, tmp_path / "r", [name])
    assert "ixs_iso0_1 (A => X): no input state makes X follow A" in misses, misses


def test_icarus_missing_fails(libtext, tmp_path, monkeypatch):
    """Without iverilog on the PATH the run raises; it is never a pass."""
    v = tmp_path / "m.v"
    v.write_text(module("ixs_lv_inv_1"))
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(OSError):
        simulate(v, libtext, tmp_path / "r", ["ixs_lv_inv_1"])


def writer_copy(tmp: Path, patch: Path | None) -> Path:
    """A copy of the package, with `patch` applied when given."""
    shutil.copytree(ROOT / "ixshift", tmp / "ixshift", ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        r = subprocess.run(["git", "apply", "-p1", str(patch)], cwd=tmp, capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
    return tmp


def regenerate(copy: Path, liberty: Path, out: Path) -> str:
    """verilog/ixshift.v as the copy's writer writes it (`make verilog` in the copy)."""
    r = subprocess.run([sys.executable, "-c", "import sys, runpy, ixshift.views.verilog as V; "
                        "assert V.__file__.startswith(sys.argv[1]), V.__file__; "
                        "sys.argv = ['verilog'] + sys.argv[2:]; runpy.run_module('ixshift.views.verilog', run_name='__main__')",
                        str(copy), "--lib", str(ROOT / "library.yaml"), "--liberty", str(liberty), "--out", str(out)],
                       cwd=copy, env={**os.environ, "PYTHONPATH": str(copy)}, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return out.read_text()


def test_case_verilog_delays(libtext, tmp_path):
    """Shared case c-verilog-delays: the writer with verilog_swap.patch writes each combinational
    path as (fall, rise); the check fails, naming ixs_lseg_1 SLEEP -> X among the others, in the
    text and in Icarus.  The same writer unpatched writes the committed file, which passes."""
    require("iverilog")
    plain = regenerate(writer_copy(tmp_path / "plain", None), LIBTYP, tmp_path / "plain.v")
    assert plain == VFILE.read_text()
    assert compare(plain, libtext)[1] == []
    swapped = regenerate(writer_copy(tmp_path / "swap", CASE / "verilog_swap.patch"), LIBTYP, tmp_path / "swap.v")
    assert "(SLEEP => X) = (0.1156, 0.2478);" in swapped
    n, misses = compare(swapped, libtext)
    comb = sum(1 for e in expected(libtext).values() for k, (r, f) in e.paths.items()
               if not k[0] and f"{r / 1e-9:.4g}" != f"{f / 1e-9:.4g}")
    assert len(misses) == 2 * comb and comb >= 40, (comb, misses[:3])
    assert any(x.startswith("ixs_lseg_1 (SLEEP => X): rise delay 0.1156") for x in misses), misses
    ns, sm = simulate(tmp_path / "swap.v", libtext, tmp_path / "sim")
    assert any(x.startswith("ixs_lseg_1 (SLEEP => X): output rising") for x in sm), sm


@pytest.mark.parametrize("order", ["as written", "exchanged"])
def test_writer_taking_the_smaller_limit_fails(libtext, tmp_path, order):
    """tests/cases/patches/verilog_limit_min.patch (a deliberate test bug: the writer takes the
    smaller of rise and fall constraint) fails the check with the larger constraint in rise (the
    file) and in fall (ixs_lv_dff_1's setup tables exchanged)."""
    lib = libtext if order == "as written" else swap_constraints(libtext, "ixs_lv_dff_1", "setup_rising")
    lf = tmp_path / LIBTYP.name
    lf.write_text(lib)
    text = regenerate(writer_copy(tmp_path / "min", PATCHES / "verilog_limit_min.patch"), lf, tmp_path / "min.v")
    misses = compare(text, lib)[1]
    assert any(x.startswith("ixs_lv_dff_1 $setup(D, posedge CLK)") for x in misses), misses
