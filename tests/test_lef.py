"""The LEF: every signal pin on Metal1 with at least two on-grid Metal2 access points, and
the committed LEF equals what the build writes."""
from pathlib import Path

import pytest

from ixshift import template as T

from ixshift.views.lefread import access_points, parse

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def lef(lib_designs):
    _, repo = lib_designs
    return parse((repo / "lef" / "ixshift.lef").read_text())


def test_every_signal_pin_has_two_access_points(lef):
    n = 0
    for name, m in lef.items():
        assert m["site"] == T.SITE_NAME, name
        for pin, layers in m["pins"].items():
            if m["use"].get(pin) != "SIGNAL":
                continue
            assert set(layers) == {"Metal1"}, (name, pin, "signal pins are Metal1 only")
            pts = access_points(m, pin)
            assert len(pts) >= 2, (name, pin, pts)
            n += 1
    assert n > 0


def test_access_check_rejects_off_grid_pin(lef):
    """The check can fail: the same pin moved half a Metal2 track loses its access points."""
    m = dict(lef["ixs_lv_inv_1"])
    pins = {p: dict(v) for p, v in m["pins"].items()}
    pins["A"] = {"Metal1": [(x0 + 0.24, y0, x1 + 0.24, y1) for x0, y0, x1, y1 in pins["A"]["Metal1"]]}
    m["pins"] = pins
    assert len(access_points(lef["ixs_lv_inv_1"], "A")) >= 2
    assert len(access_points(m, "A")) < 2


def test_grid_is_the_tech_lefs(lef):
    """One make_tracks from the kit's tech LEF serves both libraries: our Metal2 grid is its
    Metal2 PITCH/OFFSET (x = 0.48 k from the cell origin), and the kit's own signal pins sit on
    it too: each pin of these kit cells has an access point on that grid, and none half a track
    off it."""
    import os
    import re
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef"
    tech = (kit / "sg13g2_tech.lef").read_text()
    m = re.search(r"LAYER Metal2\s.*?PITCH\s+([0-9.]+)\s*;\s*OFFSET\s+([0-9.]+)\s*;", tech, re.S)
    assert (round(float(m.group(1)) * 1000), round(float(m.group(2)) * 1000)) == (T.M2_PITCH, T.M2_OFFSET)
    kitlef = parse((kit / "sg13g2_stdcell.lef").read_text())
    for cell in ("sg13g2_inv_1", "sg13g2_nand2_1"):
        m = kitlef[cell]
        for pin, use in m["use"].items():
            if use == "SIGNAL":
                assert access_points(m, pin), (cell, pin)
                assert not access_points(m, pin, offset=T.M2_OFFSET + T.M2_PITCH // 2), (cell, pin)


def test_classes_and_power(lef):
    for name, m in lef.items():
        if "_tap" in name:
            assert m["class"] == "CORE WELLTAP", name
        elif "_fill" in name or "_decap" in name:
            assert m["class"] == "CORE SPACER", name
        assert m["use"].get("VSS") == "GROUND" and m["use"].get("VDD") == "POWER", name
        if "_hv_" in name or "iso" in name or "lsup" in name:
            assert m["use"].get("VDDH") == "POWER", name
            assert set(m["pins"]["VDDH"]) == {"Metal2"}, name


def test_committed_views_equal_build(lib_designs):
    """cells/<name>/<name>.{cdl,lef} and lef/ixshift.lef in git are what the build writes."""
    ds, repo = lib_designs
    files = [Path("lef/ixshift.lef")]
    for d in ds:
        n = d.circuit.name
        files += [Path("cells") / n / f"{n}.cdl", Path("cells") / n / f"{n}.lef"]
    for f in files:
        assert (ROOT / f).exists(), f"{f} is not committed; run the build"
        assert (ROOT / f).read_text() == (repo / f).read_text(), f"{f} differs from the build"
    committed = {p.name for p in (ROOT / "cells").iterdir()}
    assert committed == {d.circuit.name for d in ds}
