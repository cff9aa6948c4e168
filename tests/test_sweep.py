"""The unit-count sweep: every variant of the up-shifter and both clamps, the first
SPAN + 1 counts per side the request check offers, builds, is kit DRC/LVS clean on the files written
into the build folder, and its block routes with 0 violations and every pin accessed.  The delay
benches of `make sweep` are not rerun here (the compare procedures are tested by test_compare)."""
from ixshift.cells import min_units
from ixshift.reports import sweep as SW
from ixshift.request import accepted_units, make


def test_variants_follow_the_registry():
    """The minima are the families' min_units: each axis starts there and holds the first SPAN + 1
    counts the request check offers (accepted_units)."""
    vs = SW.variants()
    n = 0
    for f in SW.FUNCTIONS:
        mins = min_units(make({"function": f, "drive": SW.DRIVE}))
        mine = [r for r in vs if r.function == f]
        for side, m in mins.items():
            want = accepted_units({"function": f, "drive": SW.DRIVE}, side)[:SW.SPAN + 1]
            counts = sorted(getattr(r, side) for r in mine)
            assert counts[0] == m == want[0], (f, side)
            assert set(counts) == set(want), (f, side)
            n += len(want)
        n -= len(mins) - 1
    assert len(vs) == n == len({r.name for r in vs})


def test_route_check_can_fail():
    good = {"pin_no_ap": 0, "iterm_no_ap": 0, "drt_violations": 0, "drt_report_violations": 0,
            "domain_check": True, "power_grid": {"VDD": "clean", "VSS": "clean", "VDDH": "clean"},
            "variant_access": {"A": 2, "X": 4}}
    assert SW.route_ok(good)
    for k, v in (("drt_violations", 1), ("pin_no_ap", 1), ("iterm_no_ap", 2),
                 ("variant_access", {"A": 0, "X": 4}), ("power_grid", {"VDD": "FAILED"})):
        assert not SW.route_ok(dict(good, **{k: v})), k
    assert not SW.route_ok({"error": "openroad exited 1"})


def test_every_variant_builds_verifies_and_routes(out):
    o = out / "sweep"
    (o / "results.json").unlink(missing_ok=True)
    S = SW.sweep(o, ["build", "verify", "route"])
    assert len(S["variants"]) == len(SW.variants())
    for name, v in S["variants"].items():
        assert "build_error" not in v, (name, v.get("build_error"))
        assert (o / "cells" / name / f"{name}.gds").exists(), name
        assert v["drc"] == {}, (name, v["drc"])
        assert v["lvs"] == "match", (name, v["lvs"])
        assert SW.route_ok(v["route"]), (name, v["route"])
        assert v["route"]["pin_count"] > 0 and v["route"]["wirelength_um"] > 0, name
        assert min(v["access"].values()) >= 2, (name, v["access"])
    assert S["drc_errors"] == {} and S["lvs_bad"] == {}
    assert SW.failures(S) == []
    # more hv units make a wider cell
    for f in SW.FUNCTIONS:
        hv = sorted((v["hv_units"], v["area"]) for v in S["variants"].values()
                    if v["function"] == f and v.get("lv_units") in (None, v["min"].get("lv_units")))
        assert all(a1 > a0 for (_, a0), (_, a1) in zip(hv, hv[1:])), (f, hv)
