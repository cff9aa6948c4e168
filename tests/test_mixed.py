"""The mixed block (issue 10 item 4): kit logic from RTL beside Ixshift rows through ORFS
(flow/mixed/config.mk), then the merged GDS, the kit's DRC and LVS, OpenSTA and Icarus.  One run
(about 4-5 min) into a temporary folder, so a stale build/mixed cannot make it pass; every figure
of the issue is asserted on its own.  `make mixed-demo` runs the same into build/mixed and writes
reports/mixed.md."""
from __future__ import annotations

import pytest

from .tools import require
from ixshift.flow import mixed


@pytest.fixture(scope="module")
def run(lib_designs, out, tmp_path_factory):
    for t in ("openroad", "yosys", "iverilog", "vvp", "make"):
        require(t)
    if not mixed.FLOW_HOME.is_dir():
        pytest.fail(f"ORFS is not at FLOW_HOME={mixed.FLOW_HOME}", pytrace=False)
    d = tmp_path_factory.mktemp("mixed")
    rc = mixed.main(["--out", str(d), "--gds", str(out / "ixshift.gds"), "--cells", str(out / "cells"),
                     "--report-dir", str(d / "report"), "--steps", "orfs,final,gds,drc,lvs,sim,report"])
    import json
    return rc, json.loads((d / "summary.json").read_text())


def test_kit_logic_from_rtl(run):
    _, S = run
    assert S["orfs"]["synth_kit_cells"] >= 300
    assert S["cells"]["ixs_masters"] and any(m.startswith("ixs_lsup_") for m in S["cells"]["ixs_masters"])
    assert any(m.startswith("ixs_iso0_") for m in S["cells"]["ixs_masters"])
    assert any(m.startswith("ixs_iso1_") for m in S["cells"]["ixs_masters"])
    assert "ixs_hv_dff_1" in S["cells"]["ixs_masters"]
    # issue 11: the down-shifter and the enable-gated up-shifter, each used functionally
    assert any(m.startswith("ixs_lsdn_") for m in S["cells"]["ixs_masters"])
    assert any(m.startswith("ixs_lseg_") for m in S["cells"]["ixs_masters"])
    # issue 12: one of each guard ring cell, SUB tied to VSS (one bridge per SUB leg shape)
    rings = {"ixs_lsup_1_gr": 4, "ixs_lseg_1_gr": 4, "ixs_iso0_1_gr": 2, "ixs_iso1_1_gr": 2, "ixs_lsdn_1_gr": 2}
    assert set(rings) <= set(S["cells"]["ixs_masters"])
    assert S["orfs"]["sub_bridges"] == sum(rings.values())


def test_clock_tree_on_the_1v2_clock(run):
    _, S = run
    assert S["orfs"]["cts_buffers"] >= 1


def test_pin_access_and_route(run):
    _, S = run
    o = S["orfs"]
    assert o["pin_count"] > 1000
    assert o["pin_no_ap"] == 0 and o["macro_no_ap"] == 0
    assert o["drt_violations"] == 0 and o["drt_report_violations"] == 0


def test_power_grid_and_rows(run):
    _, S = run
    o = S["orfs"]
    assert o["power_grid"] == {"VDD": "clean", "VSS": "clean", "VDDH": "clean"}
    assert o["supply_open"] == 0
    assert o["domain_check"]


def test_kit_drc_on_merged_gds(run):
    _, S = run
    assert S["drc_total"] == 0, S["drc"]
    assert S["nw_b1"] == 0 and S["nw_fused"] == 0


def test_kit_lvs_deck_says_match(run):
    from ixshift.verify.kit import DECK
    _, S = run
    assert S["lvs"][DECK] == "Match" and set(S["lvs"].values()) == {"Match"}, S["lvs"]


def test_sta_both_clocks_and_crossings(run):
    _, S = run
    sta = S["sta"]
    assert sta["setup_ns"] is not None and sta["setup_ns"] >= 0
    assert sta["hold_ns"] is not None and sta["hold_ns"] >= 0
    for c in ("clk_lv", "clk_hv"):
        assert sta["clocks"][c]["setup"] is not None
    assert len(sta["crossings"]) == 8
    for k, v in sta["crossings"].items():
        assert v["setup"] and v["setup"]["to"].startswith("reg_hv") and v["setup"]["slack_ns"] >= 0, (k, v)


def test_signoff_at_every_kit_corner(run):
    """Issue 15: setup and hold met at typ and at the kit's slow and fast corners, each with our
    Liberty of that process, temperature and VDD at every VDDH; every crossing timed there."""
    _, S = run
    so = S["signoff"]
    assert sorted(so) == sorted(mixed.SIGNOFF) and len(so) == 7
    for c, r in so.items():
        assert r["setup_ns"] is not None and r["setup_ns"] >= 0, (c, r["setup_ns"])
        assert r["hold_ns"] is not None and r["hold_ns"] >= 0, (c, r["hold_ns"])
        assert r["libs"][1] == f"ixshift_{c}.lib"
        xs = r["crossings"]
        assert len(xs) == 8 and all(v["setup"] and v["hold"] for v in xs.values()), c
    # the slow corners are slower than typ: the Liberty files differ as their corners do
    typ = so[mixed.full("typ")]["setup_ns"]
    assert all(so[c]["setup_ns"] < typ for c in so if c.startswith("ss_"))


def test_gate_level_simulation(run):
    _, S = run
    sim = S["sim"]
    assert not sim.get("error"), sim
    assert sim["checks"] >= 4 and sim["fails"] == 0, sim["fail_lines"]


def test_nothing_missed(run):
    rc, S = run
    assert S["missed"] == [] and rc == 0, S["missed"]


def test_missed_list_sees_failures():
    """figures_missed reads the numbers: a bad figure is listed (so the tests above can fail)."""
    S = {"orfs": {"synth_kit_cells": 420, "pin_no_ap": 0, "macro_no_ap": 0, "drt_violations": 3,
                  "drt_report_violations": 3, "power_grid": {"VDD": "clean", "VSS": "clean", "VDDH": "FAILED"},
                  "supply_open": 0, "domain_check": True, "cts_buffers": 5},
         "drc_total": 2, "lvs": {"<deck>": "Comparison mode: FAIL (netlists do not match)"},
         "sta": {"setup_ns": -0.1, "hold_ns": 0.2, "clocks": {}, "crossings": {}},
         "sim": {"checks": 4, "fails": 1, "fail_lines": ["x"]}}
    miss = " | ".join(mixed.figures_missed(S))
    for word in ("detailed-route", "check_power_grid", "kit DRC", "LVS", "STA slack", "clk_lv",
                 "crossing", "simulation"):
        assert word in miss, (word, miss)
    assert mixed.parse_sta("IXS_WNS_SETUP 3.2e-09\nIXS_CLK_SETUP clk_hv 3.22\n")["clocks"]["clk_hv"]["setup"] == 3.22
