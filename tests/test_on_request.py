"""A cell on request (issue 19): `ixshift lib` / `ixshift cell` build a variant that library.yaml
does not hold, with every view and its sign-off; a planted fault makes the command fail and
leaves the cell folder as it was; a request the layout cannot meet is refused before anything
is built."""
from __future__ import annotations

import hashlib
import random
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from .tools import require
from .test_faults import _edit_gds, cut_top_contact_column
from ixshift import template as T
from ixshift.cells import generate, min_units
from ixshift.corners import full
from ixshift.progress import jobs
from ixshift.request import RequestError, accepted_units, cell_width, load, make
from ixshift.verify.sta import sta_output
from ixshift.views.lefread import parse as parse_lef
from ixshift.views.liberty import parse as parse_lib

ROOT = Path(__file__).resolve().parents[1]
SEED = 19                      # the variants are drawn with this seed (issue 19)
CORNER = full("typ")
LIB = "mine"
# what every requested cell's signoff.md must hold, each line PASS
SIGNOFF = ["Via1 access on the tech LEF's Metal2 grid", "oxide stress (request CDL)", "kit DRC",
           "NW.b1 (ixshift check", "fused 1.2 V / 3.3 V NWell", "kit LVS against the request CDL",
           "Magic extraction", "oxide stress (extracted netlist)", "OpenSTA read_liberty",
           "extracted netlist in ngspice vs Verilog model at typ", "extracted netlist in ngspice vs Verilog model at slow",
           "off-grid arc vs Liberty at typ", "more units than ", "datasheet figures vs Liberty and LEF",
           "Verilog specify vs Liberty at typ"]


def pick_variants(seed: int = SEED) -> list[dict]:
    """An up-shifter and a clamp with a unit count above the library's (so not in library.yaml),
    drawn from the counts each accepts (ixshift.request.accepted_units)."""
    rng = random.Random(seed)
    out = []
    for functions in (("up-shift",), ("isolate-to-0", "isolate-to-1")):
        f = rng.choice(functions)
        drive = rng.choice((1, 2, 4))
        sides = sorted(min_units(make({"function": f, "drive": drive})))
        side = rng.choice(sides)
        ok = accepted_units({"function": f, "drive": drive}, side)
        out.append({"function": f, "drive": drive, side: rng.choice(list(ok)[1:])})
    return out


@pytest.fixture(scope="module")
def delivered(out):
    """`ixshift lib` on the two variants at one corner, as a user runs it."""
    exe = require("ixshift")
    for t in ("ngspice", "magic", "sta", "iverilog"):
        require(t)
    base = (out / "on_request").resolve()
    base.mkdir(parents=True, exist_ok=True)
    reqs = base / f"{LIB}.yaml"
    reqs.write_text(yaml.safe_dump({"cells": pick_variants()}))
    dest = base / "out"
    p = subprocess.run([exe, "lib", "--requests", str(reqs), "--corners", "typ", "--out", str(dest)],
                       capture_output=True, text=True, cwd=base)
    (base / "lib.log").write_text(p.stdout + p.stderr)
    assert p.returncode == 0, p.stdout + p.stderr[-4000:]
    return load(reqs), dest, p


def test_variants_are_new_and_seeded():
    v = pick_variants()
    assert v == pick_variants() and v != pick_variants(SEED + 1)
    lib = {r.name for r in load(ROOT / "library.yaml")}
    assert [x["function"] for x in v][0] == "up-shift" and v[1]["function"].startswith("isolate")
    for d in v:
        assert make(d).name not in lib


def test_every_view_of_each_cell(delivered):
    reqs, dest, _ = delivered
    lef_macros = parse_lef((dest / f"{LIB}.lef").read_text())
    for r in reqs:
        n = r.name
        folder = dest / "cells" / n
        want = {f"{n}.cdl", f"{n}.gds", f"{n}.lef", f"{n}.pex.spice", f"{n}__{CORNER}.lib", f"{n}.v",
                f"{n}.md", f"{n}.png", "signoff.md"}
        assert {f.name for f in folder.iterdir()} == want, n
        d = generate(r)
        # the CDL is the request's, never the layout's
        assert (folder / f"{n}.cdl").read_text() == d.circuit.cdl()
        # GDS: the cell, its prBoundary the LEF's SIZE
        ly = db.Layout()
        ly.read(str(folder / f"{n}.gds"))
        box = db.Region(ly.cell(n).begin_shapes_rec(ly.layer(*T.LAYERS["prBoundary"]))).bbox()
        m = parse_lef((folder / f"{n}.lef").read_text())[n]
        assert (box.width() / 1000, box.height() / 1000) == m["size"] == lef_macros[n]["size"]
        # Magic's extraction holds the request's MOS devices
        pex = (folder / f"{n}.pex.spice").read_text()
        assert len(re.findall(r"^X.*\bsg13_(?:lv|hv)_[np]mos\b", pex, re.M)) == len(d.circuit.devices)
        # Liberty: the cell, its area the LEF's, its pins the CDL's, timing and power on every arc
        lib = parse_lib((folder / f"{n}__{CORNER}.lib").read_text())
        (cell,) = lib.find("cell")
        assert cell.args[0] == n and float(cell.attrs["area"]) == float(f"{m['size'][0] * m['size'][1]:.4g}")
        pins = {p.args[0] for p in cell.find("pin")}
        assert pins == {p for p in d.circuit.pins if d.circuit.pininfo[p] != "B"}
        out_pin = cell.one("pin", "X")
        assert out_pin.find("timing") and out_pin.find("internal_power")
        assert cell.find("leakage_power")
        # Verilog with a specify block whose delays are the Liberty's middle point
        v = (folder / f"{n}.v").read_text()
        assert f"module {n} (" in v and "specify" in v and re.search(r"\(A => X\) = \([0-9.]+, [0-9.]+\);", v)
        # the datasheet and its picture
        md = (folder / f"{n}.md").read_text()
        assert md.startswith(f"# {n}\n") and f"![{n}]({n}.png)" in md and "| typ | A -> X |" in md
        # its figures are its own Liberty file's (ixshift/verify/datasheets.py), and a doubled
        # delay in it is the one miss
        from ixshift.verify.datasheets import check, read_lib
        libs = {CORNER: read_lib((folder / f"{n}__{CORNER}.lib").read_text())}
        lef = (folder / f"{n}.lef").read_text()
        figures, misses = check(md, libs, lef)
        assert misses == [] and figures > 10, misses
        row = re.search(r"^\| typ \| A -> X \| ([0-9]+) \|", md, re.M)
        bad = md.replace(row.group(0), f"| typ | A -> X | {2 * int(row.group(1))} |")
        assert len(check(bad, libs, lef)[1]) == 1
        assert (folder / f"{n}.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_specify_gate_on_the_written_files(delivered, tmp_path):
    """The sign-off's specify gate (deliver.specify_check, ixshift/verify/specify.py) on each
    delivered cell's own .v and Liberty passes; with one delay slot of one path off by 2 % (each
    path and slot in turn, the others as written), or the .v gone, it fails."""
    from ixshift import deliver as D
    reqs, dest, _ = delivered
    for r in reqs:
        folder = dest / "cells" / r.name
        lib = folder / f"{r.name}__{CORNER}.lib"
        text = (folder / f"{r.name}.v").read_text()

        def verdict(vtext: str | None, tag: str) -> list:
            f = tmp_path / r.name / tag / f"{r.name}.v"
            f.parent.mkdir(parents=True)
            if vtext is not None:
                f.write_text(vtext)
            j = D.Job(r, generate(r))
            D.specify_check(j, f, lib, CORNER, tmp_path / r.name / tag / "run")
            return [(c.ok, c.applies) for c in j.checks]
        assert verdict(text, "ok") == [(True, True)]
        paths = list(re.finditer(r"\((\w+) => (\w+)\) = \(([0-9.e-]+), ([0-9.e-]+)\);", text))
        assert paths
        for m in paths:
            for slot in (0, 1):
                vals = [m.group(3), m.group(4)]
                vals[slot] = f"{float(vals[slot]) * 1.02:.4g}"
                bad = text[:m.start()] + f"({m.group(1)} => {m.group(2)}) = ({vals[0]}, {vals[1]});" + text[m.end():]
                assert verdict(bad, f"{m.group(1)}{slot}") == [(False, True)], (m.group(0), slot)
        assert verdict(None, "gone") == [(False, True)]


def test_every_signoff_line(delivered):
    reqs, dest, _ = delivered
    for r in reqs:
        text = (dest / "cells" / r.name / "signoff.md").read_text()
        lines = [ln for ln in text.splitlines() if ln.startswith("- ")]
        assert all(ln.startswith("- PASS ") for ln in lines), text
        for name in SIGNOFF:
            assert any(ln.startswith(f"- PASS {name}") for ln in lines), (r.name, name, text)
        assert 'deck verdict "Comparison mode: PASS (netlists match)."' in text
        assert 'deck: "KLayout DRC Check Passed' in text
        assert re.search(r"kit DRC: .*: 0 violation\(s\)", text)
        assert f"{len(lines)}/{len(lines)} checks pass." in text
        tools = re.search(r"^Tools: (.*)$", text, re.M).group(1)
        assert "missing" not in tools and "?" not in tools and "ngspice" in tools and "KLayout" in tools, tools


def test_sta_reads_the_new_liberty(delivered, tmp_path):
    reqs, dest, _ = delivered
    files = [dest / "cells" / r.name / f"{r.name}__{CORNER}.lib" for r in reqs] + \
        [dest / "lib" / f"{LIB}_{CORNER}.lib"]
    said = sta_output(files, tmp_path)
    assert said.strip() == "", said


def test_merged_library(delivered, tmp_path):
    """The files a flow reads: one LEF (site and every macro), one GDS, one Verilog (its delays
    the merged Liberty's), one Liberty per corner, all holding every requested cell."""
    reqs, dest, _ = delivered
    names = {r.name for r in reqs}
    lef = (dest / f"{LIB}.lef").read_text()
    assert f"SITE {T.SITE_NAME}" in lef and set(parse_lef(lef)) == names
    lib = parse_lib((dest / "lib" / f"{LIB}_{CORNER}.lib").read_text())
    assert lib.args == [f"{LIB}_{CORNER}"] and {c.args[0] for c in lib.find("cell")} == names
    assert sorted(p.name for p in (dest / "lib").iterdir()) == [f"{LIB}_{CORNER}.lib"]
    ly = db.Layout()
    ly.read(str(dest / f"{LIB}.gds"))
    assert {c.name for c in ly.each_cell() if c.is_top()} == names
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "a.out"), str(dest / f"{LIB}.v")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    # its specify blocks are the merged typical Liberty's (ixshift/verify/specify.py)
    from ixshift.verify.specify import compare
    n, misses = compare((dest / f"{LIB}.v").read_text(), (dest / "lib" / f"{LIB}_{CORNER}.lib").read_text())
    assert misses == [] and n >= 2 * len(names), misses


def tree(folder: Path) -> dict[str, str]:
    return {str(p.relative_to(folder)): hashlib.sha1(p.read_bytes()).hexdigest()
            for p in sorted(folder.rglob("*")) if p.is_file()}


def test_planted_fault_fails_and_leaves_the_folder(delivered, monkeypatch, capsys):
    """The clamp's GDS loses a pMOS contact column in the command's own build: `ixshift cell`
    must exit non-zero naming the check, and the clamp's folder from the good run stays as it
    was, byte for byte."""
    from ixshift import cli
    from ixshift import deliver as D
    reqs, dest, _ = delivered
    clamp = reqs[1]
    before = tree(dest / "cells" / clamp.name)
    orig = D.build_files

    def damaged(jobs, build):
        sup = orig(jobs, build)
        _edit_gds(build, clamp.name, lambda ly, cell: cut_top_contact_column(ly, cell, T.NWELL_Y0["hv"]))
        return sup
    monkeypatch.setattr(D, "build_files", damaged)
    argv = ["cell", "--function", clamp.function, "--drive", str(clamp.drive), "--hv-units", str(clamp.hv_units),
            "--corners", "typ", "--out", str(dest)]
    rc = cli.main(argv)
    err = capsys.readouterr().err
    assert rc == 1, err
    assert re.search(rf"{clamp.name}: kit LVS against the request CDL failed: .*Comparison mode: FAIL", err), err
    assert "no cell folder was changed" in err
    assert tree(dest / "cells" / clamp.name) == before


def test_too_wide_a_request_is_refused_before_anything(tmp_path):
    """The widest accepted count builds a cell of at most MAX_CELL_W; one unit more is refused
    with one line naming the field, exit 2, nothing written (no simulation was started)."""
    exe = require("ixshift")
    f = {"function": "inv", "supply": "hv", "drive": 2}
    ok = accepted_units(f, "hv_units")
    top = make(dict(f, hv_units=ok[-1]))
    assert cell_width(top) <= T.MAX_CELL_W
    with pytest.raises(RequestError, match=r"^hv_units: .* um wide"):
        make(dict(f, hv_units=ok[-1] + 1))
    p = subprocess.run([exe, "cell", "--function", "inv", "--supply", "hv", "--drive", "2", "--hv-units",
                        str(ok[-1] + 1), "--out", str(tmp_path / "o")], capture_output=True, text=True,
                       cwd=tmp_path)
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(lines) == 1 and "hv_units" in lines[0] and "24 um" in lines[0], p.stderr
    assert list(tmp_path.iterdir()) == []


def test_tap_pitch_is_the_flows():
    """MAX_CELL_W follows the flow's tap column pitch (flow/ixshift.tcl tap_pitch_max)."""
    tcl = (ROOT / "flow" / "ixshift.tcl").read_text()
    pitch = float(re.search(r"variable tap_pitch_max ([0-9.]+)", tcl).group(1))
    assert round(pitch * 1000) == T.TAP_PITCH_MAX


def test_jobs_knob_reaches_the_command(delivered):
    """The run used the JOBS it was given (characterization prints its jobs)."""
    _, _, p = delivered
    assert f"on {jobs()} jobs" in p.stderr


def test_openroad_reads_the_user_library_beside_ours(delivered, tmp_path):
    """flow/README.md "Your own cells": the merged LEF and Liberty read beside the kit's and ours
    without a warning or an error (the shared site is one INFO line)."""
    exe = require("openroad")
    _, dest, _ = delivered
    from ixshift.paths import KIT_STD
    tcl = tmp_path / "read.tcl"
    tcl.write_text("".join(f"read_lef {p}\n" for p in (
        KIT_STD / "lef" / "sg13g2_tech.lef", KIT_STD / "lef" / "sg13g2_stdcell.lef", ROOT / "lef" / "ixshift.lef",
        dest / f"{LIB}.lef")) + f"read_liberty {ROOT / 'lib' / f'ixshift_{CORNER}.lib'}\n"
        f"read_liberty {dest / 'lib' / f'{LIB}_{CORNER}.lib'}\nexit\n")
    p = subprocess.run([exe, "-no_init", "-exit", str(tcl)], capture_output=True, text=True, cwd=tmp_path)
    text = p.stdout + p.stderr
    assert p.returncode == 0 and "[WARNING" not in text and "[ERROR" not in text, text
    assert re.search(rf"LEF file: {re.escape(str(dest / f'{LIB}.lef'))}, created 2 library cells", text), text


def edge_metal(ly, cell):
    """A Metal1 bar 0.16 x 0.30 um 0.02 um inside the cell's right edge, where no Metal1 of the
    cell is within 0.30 um: alone it is legal, but a copy mirrored beside it (R0|MY) stands
    0.04 um away, under M1.b (0.18)."""
    li = ly.layer(*T.LAYERS["Metal1"])
    m1 = db.Region(cell.begin_shapes_rec(li)).merged()
    w = db.Region(cell.begin_shapes_rec(ly.layer(*T.LAYERS["prBoundary"]))).bbox().right
    for y in range(600, 4400, 20):
        bar = db.Box(w - 180, y, w - 20, y + 300)
        if (db.Region(bar.enlarged(300, 300)) & m1).is_empty():
            cell.shapes(li).insert(bar)
            return
    raise AssertionError("no free edge to put the bar")


def test_abutment_fault_fails_the_drc(out, monkeypatch, capsys):
    """A cell that is clean between taps but not beside itself mirrored: the sign-off's kit DRC
    fails on the pair (the self-abutment array), the command exits 1 naming it, and no folder is
    made."""
    from ixshift import cli
    from ixshift import deliver as D
    dest = (out / "on_request" / "abut").resolve()
    r = make({"function": "isolate-to-1", "drive": 1, "hv_units": 6})     # a count the check offers
    orig = D.build_files

    def damaged(jobs, build):
        sup = orig(jobs, build)
        _edit_gds(build, r.name, edge_metal)
        return sup
    monkeypatch.setattr(D, "build_files", damaged)
    rc = cli.main(["cell", "--function", "isolate-to-1", "--drive", "1", "--hv-units", "6", "--corners", "typ",
                   "--out", str(dest)])
    err = capsys.readouterr().err
    assert rc == 1, err
    assert re.search(rf"{r.name}: kit DRC failed: .* [1-9]\d* violation\(s\) \(.*M1\.b", err), err
    assert not (dest / "cells" / r.name).exists()


def test_gates_fail_just_past_their_limits(monkeypatch, tmp_path):
    """Each sign-off gate of ixshift/deliver.py on planted tool results, a case on each side of
    its limit: access points 1 / 2 (>= 2), off-grid error 11 % / 9 % (<= 10 %), one vector in
    disagreement / none, one oxide violation / none."""
    from ixshift import deliver as D
    from ixshift.verify import agreement, oxide
    from ixshift.views import lefread
    r = make({"function": "isolate-to-0", "drive": 1})
    d = generate(r)
    build = tmp_path / "b"
    from ixshift.build import build_cell
    build_cell(r, build)

    def verdict(fn, *a):
        j = D.Job(r, d)
        fn(j, *a)
        return [c.ok for c in j.checks]
    for n, ok in ((1, False), (2, True)):
        monkeypatch.setattr(lefread, "access_points", lambda m, p, n=n: [(0, 0)] * n)
        assert verdict(D.access_check, build) == [ok]
    lib = tmp_path / "x.lib"
    lib.write_text(f"library (x) {{ cell ({r.name}) {{ area : 1; }} }}\n")
    for err, ok in ((0.11, False), (0.09, True)):
        monkeypatch.setattr(agreement, "offgrid_arc", lambda *a, err=err: {
            "arc": "A->X", "slew": 0.1, "load": 0.01, "errors": {"cell_rise": (1.0, 1.0 / (1 + err), err)}})
        assert verdict(D.offgrid_check, lib, CORNER, build) == [ok]
    for same, ok in ((False, False), (True, True)):
        monkeypatch.setattr(agreement, "vectors_agree", lambda *a, same=same: (
            same, ["0", "1"], ["0", "1" if same else "0"]))
        assert verdict(D.vector_check, "typ", build, tmp_path / "x.v") == [ok]
    cdl = build / "cells" / r.name / f"{r.name}.cdl"
    for bad, ok in ((["one"], False), ([], True)):
        monkeypatch.setattr(oxide, "violations", lambda *a, bad=bad: bad)
        assert verdict(D.oxide_check, cdl, "request CDL") == [ok]
