"""The guard ring cells (issue 12): SUB in every view, and the CDL's ptap1 the ring the layout
holds.  Their kit DRC and LVS run with every cell's (tests/test_drc.py, tests/test_lvs.py,
tests/test_flush.py); the mixed block places and routes one of each (tests/test_mixed.py)."""
import re
from pathlib import Path

import klayout.db as db

from ixshift import template as T
from ixshift.corners import CORNERS
from ixshift.views.liberty import lib_path

ROOT = Path(__file__).resolve().parents[1]


def rings(ds):
    out = [d for d in ds if d.req.guard_ring]
    assert {d.req.function for d in out} == {"up-shift", "down-shift", "enable-gated-up-shift",
                                              "isolate-to-0", "isolate-to-1"}
    return out


def macro(lef: str, name: str) -> str:
    m = re.search(rf"^MACRO {name}\n(.*?)^END {name}$", lef, re.M | re.S)
    assert m, name
    return m.group(1)


def test_sub_in_lef_cdl_verilog_liberty(lib_designs):
    ds, _ = lib_designs
    lef = (ROOT / "lef" / "ixshift.lef").read_text()
    ver = (ROOT / "verilog" / "ixshift.v").read_text()
    libs = {c: p.read_text() for c, p in ((c, lib_path(ROOT / "lib", c)) for c in CORNERS)}
    for d in rings(ds):
        n = d.circuit.name
        pin = re.search(r"PIN SUB\n(.*?)END SUB", macro(lef, n), re.S)
        assert pin and "USE GROUND ;" in pin.group(1) and "LAYER Metal1 ;" in pin.group(1), n
        cdl = (ROOT / "cells" / n / f"{n}.cdl").read_text()
        assert re.search(rf"^\.SUBCKT {n} .*\bSUB$", cdl, re.M), n
        assert re.search(r"^RSUB SUB VSS ptap1 A=\S+p P=\S+u$", cdl, re.M), n
        mod = re.search(rf"module {n} \((.*?)endmodule", ver, re.S)
        assert mod and re.search(r"`ifdef USE_POWER_PINS\n  , VDD, VDDH, VSS, SUB\n", mod.group(1)), n
        assert "inout SUB;" in mod.group(1), n
        for corner, text in libs.items():
            cell = re.search(rf"cell \({n}\) {{(.*?)\n  }}\n", text, re.S)
            assert cell, (n, corner, "not in the Liberty")
            g = re.search(r"pg_pin \(SUB\) {(.*?)}", cell.group(1), re.S)
            assert g and "pg_type : pwell;" in g.group(1) and "voltage_name : VSS;" in g.group(1), (n, corner)


def test_cdl_ptap1_is_the_ring_of_the_gds(lib_designs, out):
    """The CDL's ptap1 (written from the request) has the area and perimeter of the p+ Activ
    under the Substrate marker in the built GDS, which is what the kit's LVS measures."""
    ds, _ = lib_designs
    for d in rings(ds):
        n = d.circuit.name
        ly = db.Layout()
        ly.read(str(out / "cells" / n / f"{n}.gds"))
        c = ly.cell(n)
        get = lambda name: db.Region(c.begin_shapes_rec(ly.layer(*T.LAYERS[name]))).merged()
        tie = get("Activ") & get("pSD") & get("Substrate")
        cdl = (out / "cells" / n / f"{n}.cdl").read_text()
        a, p = re.search(r"^RSUB SUB VSS ptap1 A=(\S+)p P=(\S+)u$", cdl, re.M).groups()
        assert abs(float(a) - tie.area() * 1e-6) < 1e-4, (n, a, tie.area())
        assert abs(float(p) - tie.perimeter() * 1e-3) < 1e-3, (n, p, tie.perimeter())
        texts = [s.text.string for s in c.shapes(ly.layer(*T.LAYERS["TEXT"])).each() if s.is_text()]
        assert texts == ["sub!"], (n, texts)


def test_ring_lvs_needs_the_ptap1(reqs, lib_designs, out):
    """A ring cell's CDL without its ptap1 (or with SUB on VSS) must not match: the ring is a
    device of its own to the kit's LVS, not a wire."""
    from ixshift.verify.kit import run_lvs
    from ixshift.verify.library import lvs_one
    name, res, _ = lvs_one(("ixs_iso1_1_gr", reqs, out))
    assert set(res.values()) == {"Match"}, res
    run = out / "verify" / "lvs" / name
    good = (run / f"H_{name}.cdl").read_text()
    for tag, bad in (("noptap", re.sub(r"^RSUB .*\n", "", good, flags=re.M)),
                     ("shorted", good.replace("RSUB SUB VSS", "RSUB VSS VSS"))):
        assert bad != good
        (run / f"{tag}.cdl").write_text(bad)
        res = run_lvs(run / f"H_{name}.gds", run / f"{tag}.cdl", f"H_{name}", run / tag)
        assert "Match" not in set(res.values()), (tag, res)


def test_ring_bench_shows_less_substrate_bounce(lib_designs, out):
    """The ring bench (reports/ring.md) rerun on one clamp: with the ring's ptap1 beside the taps'
    the substrate node bounces less, by about the ratio of the tie conductances, and the quiet
    victim's glitch drops with it; the committed reports/ring.json holds the same figures."""
    import json
    from ixshift.reports.ringbench import run_cell
    ds, _ = lib_designs
    d = next(x for x in ds if x.circuit.name == "ixs_iso1_1_gr")
    r = run_cell(d, out.resolve())
    assert r["noring"]["x_swing"] > 3.0 and r["ring"]["x_swing"] > 3.0       # X did switch
    want = (1 / r["ring_r"] + 1 / r["taps_r"]) * r["taps_r"]
    assert r["gain"] > 2.0 and abs(r["gain"] / want - 1) < 0.5, (r["gain"], want)
    assert r["ring"]["glitch_mv"] < r["noring"]["glitch_mv"] / 2
    committed = next(x for x in json.loads((ROOT / "reports" / "ring.json").read_text())
                     if x["cell"] == d.circuit.name)
    assert abs(committed["gain"] / r["gain"] - 1) < 0.02, (committed["gain"], r["gain"])
