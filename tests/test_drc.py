"""The kit's DRC (run_drc.py --no_density): zero errors on every cell between tap cells and on
the abutment array, read from the report database rule by rule."""
import json

import klayout.db as db

from ixshift.verify.library import drc_library


def test_kit_drc_zero_errors(reqs, lib_designs, out):
    per = drc_library(reqs, out)
    assert per == {}, json.dumps(per, indent=1)
    summary = json.loads((out / "verify" / "drc_summary.json").read_text())
    assert summary["cells"] == len([r for r in reqs if r.function != "tap"])


# The abutment array's own check (arrays.missing_pairings, run by drc_library): every pairing
# of two cells' edges it is built to show.  Planted cases on hand-placed rows.

def _small(lib_designs, out, names):
    from ixshift.build import Lib
    ds, _ = lib_designs
    return Lib([d for d in ds if d.circuit.name in names], out)


def _row(lib, cells, y=0, orient="R0"):
    """cells: [(name, mirrored)] side by side from x = 0 in one row."""
    from ixshift.verify.arrays import _o
    top = lib.layout.create_cell("ROW")
    x = 0
    for name, m in cells:
        x = lib.place(top, name, x, y, _o(orient, "MY" if m else "R0"))
    return top


def test_edge_pairings_name_the_touching_edges(lib_designs, out):
    from ixshift.verify.arrays import edge_pairings
    a, b = "ixs_lv_inv_1", "ixs_lv_inv_2"
    lib = _small(lib_designs, out, {a, b})
    for orient in ("R0", "MX"):                 # a row flipped in y shows the same edges
        assert edge_pairings(lib, _row(lib, [(a, False), (b, False)], orient=orient)) == {frozenset({(a, "R"), (b, "L")})}
        assert edge_pairings(lib, _row(lib, [(a, False), (b, True)], orient=orient)) == {frozenset({(a, "R"), (b, "R")})}
        assert edge_pairings(lib, _row(lib, [(a, True), (b, False)], orient=orient)) == {frozenset({(a, "L"), (b, "L")})}
        assert edge_pairings(lib, _row(lib, [(a, True), (b, True)], orient=orient)) == {frozenset({(a, "L"), (b, "R")})}
    # b|a is the mirror image of a|b: one item
    assert edge_pairings(lib, _row(lib, [(b, False), (a, False)])) == {frozenset({(a, "L"), (b, "R")})}
    # cells that do not touch make no pairing
    top = lib.layout.create_cell("GAP")
    lib.place(top, b, lib.place(top, a, 0, 0) + 480, 0)
    assert edge_pairings(lib, top) == set()


def test_missing_pairings_names_each_pairing_left_out(lib_designs, out):
    from ixshift.verify.arrays import missing_pairings
    a, b = "ixs_lv_inv_1", "ixs_lv_inv_2"
    lib = _small(lib_designs, out, {a, b})
    full = [(x, mx, y, my) for x, y in ((a, a), (a, b), (b, b)) for mx in (False, True) for my in (False, True)]
    every = lib.layout.create_cell("ALL")
    x = 0
    for i, (p, mp, q, mq) in enumerate(full):
        x = lib.place(every, q, lib.place(every, p, x, 0, "MY" if mp else "R0"), 0, "MY" if mq else "R0") + 480
    assert missing_pairings(lib, every) == []
    # each of the pairings left out in turn: that one is named, no other
    for k, (p, mp, q, mq) in enumerate(full):
        top = lib.layout.create_cell(f"LESS{k}")
        x = 0
        for i, (p2, mp2, q2, mq2) in enumerate(full):
            if (p2, mp2, q2, mq2) in ((p, mp, q, mq), (q, not mq, p, not mp)):
                continue                                     # the pairing and its mirror image
            x = lib.place(top, q2, lib.place(top, p2, x, 0, "MY" if mp2 else "R0"), 0, "MY" if mq2 else "R0") + 480
        got = missing_pairings(lib, top)
        want = {frozenset({(p, "L" if mp else "R"), (q, "R" if mq else "L")})}
        assert {frozenset({(x1, e1), (x2, e2)}) for x1, e1, x2, e2 in got} == want, (k, got)


def test_missing_pairings_width_limit(lib_designs, out, monkeypatch):
    """A pair whose widths add up to TAP_EVERY must be in the array; one unit past it has a
    tap between and is not asked for."""
    import ixshift.verify.arrays as A
    a, b = "ixs_lv_inv_1", "ixs_lv_inv_2"
    lib = _small(lib_designs, out, {a, b})
    empty = lib.layout.create_cell("EMPTY")
    monkeypatch.setattr(A, "TAP_EVERY", lib.width(a) + lib.width(b))
    assert any({x1, x2} == {a, b} for x1, _, x2, _ in A.missing_pairings(lib, empty))
    monkeypatch.setattr(A, "TAP_EVERY", lib.width(a) + lib.width(b) - 1)
    assert not any({x1, x2} == {a, b} for x1, _, x2, _ in A.missing_pairings(lib, empty))


def test_shifter_pairings_in_the_array(lib_designs, out):
    """A shifter's rows: the array of a small library shows every shifter pairing; without the
    3.3 V neighbour left of the unmirrored shifter, exactly that pairing is missing."""
    from ixshift.verify.arrays import abutment_array, edge_pairings, missing_pairings
    names = {"ixs_lv_inv_1", "ixs_hv_inv_1", "ixs_lsup_1", "ixs_lv_tap", "ixs_hv_tap"} | \
        {f"ixs_{s}_fill_{n}" for s in ("lv", "hv") for n in (1, 2, 4, 8)}
    lib = _small(lib_designs, out, names)
    top = abutment_array(lib)
    assert missing_pairings(lib, top) == []
    # erase every 3.3 V inverter whose right edge touches the shifter's left edge
    gone = frozenset({("ixs_hv_inv_1", "R"), ("ixs_lsup_1", "L")})
    for inst in list(top.each_inst()):
        if lib.layout.cell(inst.cell_index).name != "ixs_hv_inv_1":
            continue
        probe = lib.layout.create_cell("PROBE")
        for other in top.each_inst():
            if other.bbox().touches(inst.bbox()) and lib.layout.cell(other.cell_index).name == "ixs_lsup_1":
                probe.insert(db.CellInstArray(other.cell_index, other.trans))
        probe.insert(db.CellInstArray(inst.cell_index, inst.trans))
        if gone in edge_pairings(lib, probe):
            inst.delete()
    miss = missing_pairings(lib, top)
    assert {frozenset({(x1, e1), (x2, e2)}) for x1, e1, x2, e2 in miss} == {gone}, miss


def test_drc_run_that_did_not_complete_fails(tmp_path, monkeypatch):
    """run_drc's verdict on the runner's own output (tests/cases/drc_stand_in.py stands in for
    the kit's run_drc.py): both parts completed with a merged report reads as clean; a part
    without its "completed in" line, no merged report, or a traceback on the console is a
    failure, never a clean result."""
    import sys
    from pathlib import Path
    import pytest
    import ixshift.verify.kit as K
    ly = db.Layout()
    top = ly.create_cell("T")
    top.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    gds = tmp_path / "t.gds"
    ly.write(str(gds))
    monkeypatch.setattr(K, "DRC", Path(__file__).parent / "cases" / "drc_stand_in.py")
    monkeypatch.setattr(K, "PYEXE", sys.executable)
    monkeypatch.setenv("IXS_STAND_IN", "complete")
    assert K.run_drc(gds, "T", tmp_path / "complete") == {}
    for how in ("one-part", "no-report", "traceback"):
        monkeypatch.setenv("IXS_STAND_IN", how)
        with pytest.raises(RuntimeError):
            K.run_drc(gds, "T", tmp_path / how)


def test_wide_cells_array_misses_no_pairing(tmp_path):
    """The cells of bench/units/drc_sample.yaml (unit counts up to 24 um wide): a shifter's
    column partner too wide to stand beside it must not keep the other row's cell from it
    (the array at 0496d18 lacked 40 such pairings, e.g. ixs_lseg_1_hv12 with ixs_iso0_1_hv5,
    column partner ixs_lv_buf_1_lv24)."""
    from pathlib import Path
    from ixshift.build import Lib, build_cell
    from ixshift.request import load
    from ixshift.verify.arrays import abutment_array, missing_pairings
    reqs = load(Path(__file__).resolve().parents[1] / "bench" / "units" / "drc_sample.yaml")
    ds = [build_cell(r, tmp_path) for r in reqs]
    lib = Lib(ds, tmp_path)
    assert missing_pairings(lib, abutment_array(lib)) == []
