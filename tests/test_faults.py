"""Planted faults (issues 3, 6 and 14): a damaged copy of a cell must be caught, and each test
names the check that caught it.  The damage is done to the files the build wrote (GDS, CDL)
in a scratch build folder, and the checks read those files, as `make drc` / `make lvs` do.
The library itself is never changed."""
import re

import klayout.db as db

from ixshift import template as T
from ixshift.build import Lib, build_cell, write_gds
from ixshift.cells import generate
from ixshift.reports.proof import upshift_run, clamp_run
from ixshift.request import make
from ixshift.verify.arrays import harness
from ixshift.verify.kit import run_drc
from ixshift.verify.library import drc_library, lvs_one

from ixshift.views.lefread import access_points, parse


def _build(reqs, tmp_path, *extra):
    """The support cells (taps, fills, inverters) and the extra requests, built into a scratch
    folder as `make build` writes them.  Returns (requests, build folder)."""
    rs = [r for r in reqs if r.function in {"tap", "fill", "inv"}] + [make(e) for e in extra]
    out = tmp_path / "build"
    for r in rs:
        build_cell(r, out)
    return rs, out


def _edit_gds(out, name, edit):
    """Damage the written GDS of one cell: edit(layout, cell, design)."""
    path = out / "cells" / name / f"{name}.gds"
    ly = db.Layout()
    ly.read(str(path))
    edit(ly, ly.cell(name))
    ly.write(str(path))


def _edit_cdl(out, name, edit):
    path = out / "cells" / name / f"{name}.cdl"
    good = path.read_text()
    bad = edit(good)
    assert bad != good, "the CDL edit changed nothing"
    path.write_text(bad)


def _lvs(rs, out, name):
    """The library's own per-cell LVS (reads out/cells): the set of verdicts."""
    return set(lvs_one((name, rs, out))[1].values())


def _column_x(req, i):
    from ixshift.layout.unit import column_x
    return column_x(generate(req).units)[i]


def test_shifter_inputs_swapped_caught_by_lvs_and_simulation(reqs, tmp_path):
    """True and complement inputs of the shifter's 3.3 V half swapped in the written CDL: the
    mirror's input branch (MN1, gate AN) and NB's pull-down (MN2, gate AB)."""
    def swap(cdl):
        cdl2 = re.sub(r"^(MMN1_\d+ NC\d+) AN ", r"\1 AB ", cdl, flags=re.M)
        return re.sub(r"^(MMN2_\d+ NB) AB ", r"\1 AN ", cdl2, flags=re.M)
    rs, out = _build(reqs, tmp_path, {"function": "up-shift", "drive": 1})
    assert _lvs(rs, out, "ixs_lsup_1") == {"Match"}
    _edit_cdl(out, "ixs_lsup_1", swap)
    assert _lvs(rs, out, "ixs_lsup_1") != {"Match"}, "LVS missed the swap"
    d = generate(make({"function": "up-shift", "drive": 1}))
    for x in d.circuit.devices:
        if x.name.startswith("MN1_"):
            x.g = "AB"
        elif x.name.startswith("MN2_"):
            x.g = "AN"
    r = upshift_run(d, "schematic", "typ", tmp_path)
    assert not r["ok"], "the switching bench missed the swap"


def test_enable_contact_removed_caught_by_lvs(reqs, tmp_path):
    """The only contact of the isolation-enable gate (SLEEP) removed from the written GDS."""
    req = {"function": "isolate-to-0", "drive": 1}
    rs, out = _build(reqs, tmp_path, req)
    name = "ixs_iso0_1"
    assert _lvs(rs, out, name) == {"Match"}
    x = _column_x(make(req), 0)                      # SLEEP drives the first column's gate

    def cut(ly, cell):
        li = ly.layer(*T.LAYERS["Cont"])
        hit = [s for s in cell.shapes(li).each() if s.bbox().contains(db.Point(x, T.Y_GATE["hv"]))]
        assert len(hit) == 1
        cell.shapes(li).erase(hit[0])
    _edit_gds(out, name, cut)
    assert _lvs(rs, out, name) != {"Match"}, "LVS missed the open gate"


def test_thick_oxide_device_as_thin_caught_by_lvs(reqs, tmp_path):
    """One sg13_hv_nmos of the shifter emitted as sg13_lv_nmos in the written CDL."""
    from ixshift.layout.unit import UNIT_W
    W = f"{UNIT_W[('hv', 'n')] / 1000:g}"
    rs, out = _build(reqs, tmp_path, {"function": "up-shift", "drive": 1})
    assert f"sg13_hv_nmos m=1 w={W}u l=0.45u" in (out / "cells" / "ixs_lsup_1" / "ixs_lsup_1.cdl").read_text()
    _edit_cdl(out, "ixs_lsup_1",
              lambda cdl: cdl.replace(f"sg13_hv_nmos m=1 w={W}u l=0.45u", f"sg13_lv_nmos m=1 w={W}u l=0.13u", 1))
    assert _lvs(rs, out, "ixs_lsup_1") != {"Match"}


def test_pin_half_track_off_grid_caught_by_lef_check(lib_designs):
    """A shifter pin moved half a Metal2 track (0.24 um) in a copy of the LEF."""
    _, repo = lib_designs
    lef = parse((repo / "lef" / "ixshift.lef").read_text())
    m = lef["ixs_lsup_1"]
    assert len(access_points(m, "A")) >= 2
    bad = dict(m)
    bad["pins"] = dict(m["pins"])
    bad["pins"]["A"] = {"Metal1": [(a + 0.24, b, c + 0.24, e) for a, b, c, e in m["pins"]["A"]["Metal1"]]}
    assert len(access_points(bad, "A")) < 2, "the LEF access check missed the moved pin"


def test_spacing_cut_caught_by_drc(reqs, tmp_path):
    """A Metal1 spacing cut below M1.b (0.18) in one cell's written GDS."""
    rs, out = _build(reqs, tmp_path)
    name = "ixs_lv_inv_2"
    # a Metal1 bar beside the input pin bar (first gate column, 0.21 wide), 0.10 from it
    xa = _column_x(make({"function": "inv", "supply": "lv", "drive": 2}), 0) + 105
    y = T.Y_GATE["lv"]
    _edit_gds(out, name, lambda ly, cell: cell.shapes(ly.layer(*T.LAYERS["Metal1"])).insert(
        db.Box(xa + 100, y - T.PIN_HW, xa + 100 + 160, y + T.PIN_HW)))
    lib = Lib([generate(r) for r in rs], out)
    top = harness(lib, name)
    gds = tmp_path / "cut.gds"
    write_gds(lib.layout, gds)
    res = run_drc(gds, top.name, tmp_path / "drc")
    assert "M1.b" in res, f"DRC missed the spacing cut: {sorted(res)}"


def test_inner_node_cut_caught_by_lvs_and_simulation(reqs, tmp_path):
    """An inner node of an asymmetric cell cut: the clamp's internal Z strap opened."""
    req = {"function": "isolate-to-1", "drive": 1}
    rs, out = _build(reqs, tmp_path, req)
    name = "ixs_iso1_1"
    x = _column_x(make(req), 2)

    def cut(ly, cell):
        # remove the Metal1 of net Z where it meets the output stage's gate contact
        li = ly.layer(*T.LAYERS["Metal1"])
        region = db.Region(cell.shapes(li)) - db.Region(db.Box(x - 300, T.Y_GATE["hv"] + 100, x + 300, T.Y_PJOIN["hv"] + 100))
        cell.shapes(li).clear()
        cell.shapes(li).insert(region)
    _edit_gds(out, name, cut)
    assert _lvs(rs, out, name) != {"Match"}, "LVS missed the cut node"
    d = generate(make(req))
    for dev in d.circuit.devices:                   # the same cut in the simulated netlist
        if dev.g == "Z":
            dev.g = "Zcut"
    r = clamp_run(d, "schematic", "typ", "0", tmp_path)
    assert not r["ok"], "the clamp bench missed the cut"


def test_asymmetric_inputs_swapped_caught_by_lvs(reqs, tmp_path):
    """The two inputs of an asymmetric cell (the clamp's A and SLEEP) swapped in the written CDL."""
    rs, out = _build(reqs, tmp_path, {"function": "isolate-to-0", "drive": 1})

    def swap(cdl):
        return cdl.replace("MNS SB SLEEP", "MNS SB A").replace("MPS SB SLEEP", "MPS SB A") \
                  .replace("MNA2_0 Z A mid", "MNA2_0 Z SLEEP mid").replace("MPA2_0 Z A VDDH", "MPA2_0 Z SLEEP VDDH")
    _edit_cdl(out, "ixs_iso0_1", swap)
    assert _lvs(rs, out, "ixs_iso0_1") != {"Match"}


def test_pin_labels_swapped_caught_by_lvs(reqs, tmp_path):
    """Issue 14: ixs_iso1_1 with its A and SLEEP labels exchanged in the written GDS.  The
    harness used to copy the generator's labels onto the top, so each input net carried both
    names and the check passed."""
    rs, out = _build(reqs, tmp_path, {"function": "isolate-to-1", "drive": 1})
    name = "ixs_iso1_1"
    assert _lvs(rs, out, name) == {"Match"}

    def swap(ly, cell):
        n = 0
        for li in ly.layer_indexes():
            for s in cell.shapes(li).each():
                if s.is_text() and s.text.string in ("A", "SLEEP"):
                    s.text = db.Text({"A": "SLEEP", "SLEEP": "A"}[s.text.string], s.text.trans)
                    n += 1
        assert n == 2
    _edit_gds(out, name, swap)
    assert _lvs(rs, out, name) != {"Match"}, "LVS missed the swapped labels"


def test_damaged_gds_on_disk_caught_by_lvs(reqs, tmp_path):
    """Issue 14: the checks read build/cells/<c>/<c>.gds.  One pMOS contact column of a written
    inverter removed (the terminal comes off its Metal1): the library's LVS must fail although
    the generator would draw it whole."""
    rs, out = _build(reqs, tmp_path)
    name = "ixs_lv_inv_1"
    assert _lvs(rs, out, name) == {"Match"}
    _edit_gds(out, name, lambda ly, cell: cut_top_contact_column(ly, cell, T.NWELL_Y0["lv"]))
    assert _lvs(rs, out, name) != {"Match"}, "LVS read the generator, not the damaged file"


def cut_top_contact_column(ly, cell, nwell_y0):
    """Erase the contacts of the topmost contact's column above the NWell edge: a pMOS terminal
    comes off its Metal1 (also tests/test_on_request.py)."""
    li = ly.layer(*T.LAYERS["Cont"])
    conts = sorted(cell.shapes(li).each(), key=lambda s: (s.bbox().center().y, s.bbox().center().x))
    x = conts[-1].bbox().center().x
    column = [s for s in conts if s.bbox().center().x == x and s.bbox().center().y > nwell_y0]
    assert len(column) >= 1
    for s in column:
        cell.shapes(li).erase(s)


def test_fused_well_in_a_written_cell_caught_by_drc(reqs, tmp_path):
    """Issue 14: the NWell of the written 3.3 V inverter stretched down across its VSS edge into
    the 1.2 V row below it in the abutment array: one merged well holds thin- and thick-oxide
    pMOS.  The library DRC (which reads the written files) must report it."""
    rs, out = _build(reqs, tmp_path)
    _edit_gds(out, "ixs_hv_inv_1", lambda ly, cell: cell.shapes(ly.layer(*T.LAYERS["NWell"])).insert(
        db.Box(0, -T.ROW_H + 1000, 1440, T.NWELL_Y0["hv"] + 100)))
    per = drc_library(rs, out)
    assert per.get("<all>", {}).get("fused 1.2 V / 3.3 V NWell (ixshift check)", 0) > 0, per


def test_enable_gated_sleep_contact_removed_caught_by_lvs(reqs, tmp_path):
    """Issue 11: the enable-gated up-shifter's only SLEEP contact (the poly contact on the last
    SLEEP column, whose bar reaches every SLEEP gate) removed from the written GDS."""
    req = {"function": "enable-gated-up-shift", "drive": 1}
    rs, out = _build(reqs, tmp_path, req)
    name = "ixs_lseg_1"
    assert _lvs(rs, out, name) == {"Match"}
    d = generate(make(req))
    last = max(i for i, u in enumerate(d.units) if u.hv_n.gate == "SLEEP")
    x = _column_x(make(req), last)
    y = T.ROW_H + T.Y_GATE["hv"]                      # the 3.3 V half, above the shared VSS edge

    def cut(ly, cell):
        li = ly.layer(*T.LAYERS["Cont"])
        hit = [s for s in cell.shapes(li).each() if s.bbox().contains(db.Point(x, y))]
        assert len(hit) == 1
        cell.shapes(li).erase(hit[0])
    _edit_gds(out, name, cut)
    assert _lvs(rs, out, name) != {"Match"}, "LVS missed the open SLEEP gate"


def test_downshift_input_device_as_thin_caught_by_oxide_check_and_lvs(reqs, tmp_path):
    """Issue 11: the down-shifter's input device (the nMOS of its first inverter, gated by the
    3.3 V input A) emitted as sg13_lv in the written CDL.  The oxide check must name it (its gate
    on A, a 3.3 V input; its drain on AB, which a thick pMOS joins to VDDH), and LVS must fail."""
    from ixshift.verify.oxide import check_files, high_inputs
    req = {"function": "down-shift", "drive": 1}
    rs, out = _build(reqs, tmp_path, req)
    name = "ixs_lsdn_1"
    path = out / "cells" / name / f"{name}.cdl"
    hi = high_inputs([generate(make(req))])
    assert check_files([path], hi) == {}
    assert _lvs(rs, out, name) == {"Match"}
    _edit_cdl(out, name, lambda cdl: re.sub(r"^(MNA0 AB A VSS VSS) sg13_hv_nmos (m=1 w=[0-9.]+u) l=0.45u",
                                            r"\1 sg13_lv_nmos \2 l=0.13u", cdl, flags=re.M))
    found = check_files([path], hi)[str(path)]
    assert any("MNA0 has its g on A" in v for v in found), found
    assert any("MNA0 has its d on AB" in v for v in found), found
    assert _lvs(rs, out, name) != {"Match"}
