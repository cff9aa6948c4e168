"""Liberty delays against a simulation behind a real driver (issue 15 item 2).

Every arc of the shifters, clamps and buffers at drives 1 and 4 (SAMPLE), at the corners CI
rebuilds typ and slow, on the extracted netlists: an ideal ramp (two rates) drives a real driver
stage -- the kit's sg13g2_buf_1 for a 1.2 V pin, our ixs_hv_buf_1 for a 3.3 V pin (the kit has
no 3.3 V core buffer) --, whose output drives the pin; the other inputs hold the arc's side
values; the output carries two loads between the table's points.  The pin's own 20-80 % slew and
the load index the committed Liberty (bilinear, as OpenSTA reads it); its cell_rise and
cell_fall must agree with the simulated pin-to-output delays within TOL.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ixshift.corners import full
from ixshift.sim import spice as SP
from ixshift.sim.cellinfo import info, inst, loads, supply_sources
from ixshift.sim.characterize import default_jobs, pex_of
from ixshift.sim.extract import extract_library
from ixshift.sim.procedures.predriver import driver
from ixshift.views.liberty import lib_path, lookup, parse

ROOT = Path(__file__).resolve().parents[1]
TOL = 0.05
CORNERS = ("typ", "slow")
FAMILIES = ("up-shift", "down-shift", "enable-gated-up-shift", "isolate-to-0", "isolate-to-1", "buf")
RAMPS = (0.03, 0.3)          # ns, 20-80 % of the ideal ramp into the driver


@pytest.fixture(scope="module")
def char(lib_designs, out):
    """The extracted netlists (the committed Liberty is the one compared; tests/test_liberty.py
    shows it equals a rebuild)."""
    ds, _ = lib_designs
    extract_library(ds, out)


def sample(ds):
    return [d for d in ds if d.req.function in FAMILIES and d.req.drive in (1, 4) and not d.req.guard_ring]


def deck(ci, arc, corner, pex, run, cl):
    """One copy per (ramp, load); returns the deck and its copies (k, ramp, load)."""
    v = SP.volts(corner)
    vin, vout = v[ci.pin_supply[arc.pin]], v[ci.pin_supply[arc.out]]
    netlist, _ = driver(ci.pin_supply[arc.pin], run, "X", "a", "b", "s")
    lines, meas, copies = [f".include {netlist}"], [], []
    t_r, t_f, t_end = 0.2e-9, 6e-9 * SP.settle_factor(corner), 12e-9 * SP.settle_factor(corner)
    for k, (ramp, c) in enumerate((r, c) for r in RAMPS for c in cl):
        copies.append((k, ramp, c))
        full_ = ramp * 1e-9 / SP.SLEW_FULL
        src, conn = supply_sources(ci, k, v)
        for p, val in arc.side.items():
            conn[p] = f"side_{k}_{p}"
            src.append(f"VSIDE_{k}_{p} side_{k}_{p} 0 {v[ci.pin_supply[p]] if val else 0}")
        conn[arc.pin] = f"pin_{k}"
        for o in ci.outputs:
            conn[o] = f"out_{k}" if o == arc.out else f"nc_{k}_{o}"
        _, drv = driver(ci.pin_supply[arc.pin], run, f"XDRV_{k}", f"in_{k}", f"pin_{k}", f"vdrv_{k}")
        lines += [f"* copy {k}: ramp {ramp} ns into the driver, load {c} pF"] + src + [
            f"VDRV_{k} vdrv_{k} 0 {vin}",
            f"VIN_{k} in_{k} 0 PWL(0 0 {t_r:.6g} 0 {t_r + full_:.6g} {vin} {t_f:.6g} {vin} {t_f + full_:.6g} 0)",
            drv, inst(ci, k, conn), f"CL_{k} out_{k} 0 {c}p"]
        for e in ("rise", "fall"):
            E = e.upper()
            a, b = (0.2, 0.8) if e == "rise" else (0.8, 0.2)
            meas.append(f".meas tran s{e}_{k} TRIG v(pin_{k}) VAL={a * vin} {E}=1 TARG v(pin_{k}) VAL={b * vin} {E}=1")
        ein = {"rise": "RISE", "fall": "FALL"} if arc.unate == "positive_unate" else {"rise": "FALL", "fall": "RISE"}
        for e in ("rise", "fall"):
            meas.append(f".meas tran d{e}_{k} TRIG v(pin_{k}) VAL={vin / 2} {ein[e]}=1 "
                        f"TARG v(out_{k}) VAL={vout / 2} {e.upper()}=1")
    text = SP.header(f"{ci.name} {arc.pin}->{arc.out} behind a driver, {corner}", corner, pex, (netlist,)) + \
        "\n".join(lines) + f"\n.tran 1p {t_end:.6g} 0 5p\n" + "\n".join(meas) + "\n.end\n"
    return text, copies


def check(ci, arc, corner, out, lib):
    """[(copy, edge, pin slew ns, load pF, simulated ns, Liberty ns)] for one arc."""
    cl = loads(ci, arc.out)
    cl = [SP.sig((cl[0] * cl[1]) ** 0.5), SP.sig((cl[2] * cl[3]) ** 0.5)]
    run = out.resolve() / "driven" / full(corner) / ci.name
    text, copies = deck(ci, arc, corner, pex_of(ci.name, out), run, cl)
    m = SP.parse_meas(SP.run_spice(text, run, f"{arc.pin}_{arc.out}"))
    t = next(t for t in lib.one("cell", ci.name).one("pin", arc.out).find("timing")
             if t.attrs["related_pin"] == arc.pin)
    rows = []
    for k, ramp, c in copies:
        for e in ("rise", "fall"):
            # the input edge that makes this output edge
            ein = e if arc.unate == "positive_unate" else {"rise": "fall", "fall": "rise"}[e]
            s, d = m[f"s{ein}_{k}"] * 1e9, m[f"d{e}_{k}"] * 1e9
            rows.append((k, e, s, c, d, lookup(t, f"cell_{e}", s, c)))
    return rows


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_matches_driven_input(char, lib_designs, out, corner):
    ds, _ = lib_designs
    lib = parse(lib_path(ROOT / "lib", full(corner)).read_text())
    jobs = [(info(d), a) for d in sample(ds) for a in info(d).arcs]
    assert len(jobs) >= 20

    def one(j):
        ci, arc = j
        return ci.name, f"{arc.pin}->{arc.out}", check(ci, arc, corner, out, lib)
    with ThreadPoolExecutor(default_jobs()) as ex:
        res = list(ex.map(one, jobs))
    bad, worst = [], 0.0
    for name, arc, rows in res:
        for k, e, s, c, d, want in rows:
            err = want / d - 1
            worst = max(worst, abs(err))
            if abs(err) > TOL:
                bad.append(f"{name} {arc} {e}: pin slew {s * 1e3:.1f} ps, load {c * 1e3:.2f} fF: "
                           f"simulated {d * 1e3:.1f} ps, Liberty {want * 1e3:.1f} ps ({100 * err:+.1f} %)")
    print(f"{corner}: {sum(len(r) for *_, r in res)} delays on {len(res)} arcs behind a driver, "
          f"worst {100 * worst:.1f} %")
    assert not bad, "\n".join(bad)
