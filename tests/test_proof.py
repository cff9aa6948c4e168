"""Issue 3 proof benches: every shifter switches both edges at typ and slow, every clamp holds
with VDD = 0 V for 1.2 us (data input at 0, at VDDH, floating) and releases; on the request
CDL and on the Magic-extracted netlist.  Issue 11: the down-shifters switch, read as 0 with VDDH
off and draw under 1 nA from VDDH with VDD off; the enable-gated up-shifters switch, clamp on
SLEEP, and hold the clamp with VDD off (slow corner, lowest stated supplies)."""
from ixshift.cells import generate
from ixshift.reports.proof import PROVED, report, run_all


def test_shifters_and_clamps(reqs, lib_designs, out):
    ds = [generate(r) for r in reqs if r.function in PROVED and not r.guard_ring]
    assert {d.req.function for d in ds} == set(PROVED)
    res = run_all(ds, out)
    # 3 up-shifters x 2 netlists x 2 corners + 6 clamps x 2 x 2 x 3 data conditions
    # + 3 down-shifters x 2 x (2 corners + 5 power-down cases at slow)
    # + 3 enable-gated x 2 x (2 corners + 1 power-down at slow)
    assert len(res) == 3 * 4 + 6 * 12 + 3 * 2 * 7 + 3 * 2 * 3
    bad = [r for r in res if not r["ok"]]
    assert not bad, report(bad)
