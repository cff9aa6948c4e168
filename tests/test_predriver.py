"""The pre-driver edges (ixshift/sim/procedures/predriver.py): a driven edge time-scaled to a
table slew has that slew between its 20 % and 80 % points, keeps the driver's slow tail, and
the PWL writer refuses edges that overlap."""
from __future__ import annotations

import pytest

from ixshift.corners import full
from ixshift.sim.cellinfo import info
from ixshift.sim.characterize import pex_of
from ixshift.sim.extract import extract_library
from ixshift.sim.procedures.predriver import Load, Shape, pwl, shape
from ixshift.sim.spice import CharError


def crossing(pts, level):
    for (t1, v1), (t2, v2) in zip(pts, pts[1:]):
        if (v1 - level) * (v2 - level) <= 0 and v1 != v2:
            return t1 + (level - v1) / (v2 - v1) * (t2 - t1)
    raise AssertionError(f"no crossing of {level}")


@pytest.fixture(scope="module")
def driven(lib_designs, out):
    """The driven edges into the input A of ixs_lv_inv_1 (VDD) and ixs_hv_inv_1 (VDDH), at typ."""
    ds, _ = lib_designs
    ds = {d.circuit.name: d for d in ds if d.circuit.name in ("ixs_lv_inv_1", "ixs_hv_inv_1")}
    extract_library(list(ds.values()), out)
    return {s: shape(full("typ"), s, out / "predriver_test",
                     Load(info(ds[n]), "A", pex_of(n, out)))
            for s, n in (("VDD", "ixs_lv_inv_1"), ("VDDH", "ixs_hv_inv_1"))}


@pytest.mark.parametrize("slew", [0.02, 0.3, 1.25])
def test_scaled_edge_has_the_table_slew(driven, slew):
    for sup, sh in driven.items():
        for v0, v1 in ((0.0, 1.2), (1.2, 0.0)):
            pts = sh.edge(1e-9, slew, v0, v1)
            lo, hi = (0.2 * 1.2, 0.8 * 1.2) if v1 > v0 else (0.8 * 1.2, 0.2 * 1.2)
            t2080 = crossing(pts, hi) - crossing(pts, lo)
            assert t2080 == pytest.approx(slew * 1e-9, rel=2e-3), (sup, v0, v1)
            assert pts[0] == (1e-9, v0) and pts[-1][1] == v1


def test_driven_edge_has_a_tail(driven):
    """What an ideal ramp lacks: from 80 % to 98 % the driven edge takes longer than the
    linear ramp of the same 20-80 % time (0.3 slews), and it ends later."""
    lin = Shape.linear()
    for sup, sh in driven.items():
        for rising in (True, False):
            pts = sh.edge(0.0, 1.0, 0.0, 1.0) if rising else sh.edge(0.0, 1.0, 1.0, 0.0)
            a, b = (0.8, 0.98) if rising else (0.2, 0.02)
            tail = crossing(pts, b) - crossing(pts, a)
            assert tail > 1.5 * 0.3e-9, (sup, rising, tail)
        assert sh.span(1.0) > 1.5 * lin.span(1.0)
        assert "sg13g2_buf_1" in driven["VDD"].source and "ixs_hv_buf_1" in driven["VDDH"].source


def test_overlapping_edges_are_refused(driven):
    sh = driven["VDD"]
    ok = pwl(0.0, ((0.1e-9, 0.1, 1.2), (0.1e-9 + sh.span(0.1) + 1e-12, 0.1, 0.0)), sh)
    assert ok.startswith("PWL(0 0 ")
    with pytest.raises(CharError):
        pwl(0.0, ((0.1e-9, 0.1, 1.2), (0.1e-9 + sh.span(0.1) / 2, 0.1, 0.0)), sh)
