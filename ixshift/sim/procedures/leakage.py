"""Procedure: leakage per input state, one operating point with a copy of the cell per state."""
from __future__ import annotations

import itertools
import re
from pathlib import Path

from ..cellinfo import CellInfo, inst, supply_sources
from .. import cellinfo as CI
from .. import spice as SP
from ..spice import BENCH, GROUND, GROUNDS, CharError, header, parse_meas, run_spice, sig, volts
from .sequential import supply


# ---------------------------------------------------------------- procedure: leakage
def char_leakage(ci: CellInfo, corner: str, pex: Path, run: Path) -> list[dict]:
    v = volts(corner)
    states = ci.states()
    copies, vecs = [], []
    for k, st in enumerate(states):
        src, conn = supply_sources(ci, k, v)
        for p, val in st.items():
            conn[p] = f"in_{k}_{p}"
            src.append(f"VIN_{k}_{p} in_{k}_{p} 0 {v[ci.pin_supply[p]] if val else 0}")
        for o in ci.outputs:
            conn[o] = f"out_{k}_{o}"
        copies += [f"* copy {k}: " + (" ".join(f"{p}={x}" for p, x in st.items()) or "no inputs")] \
            + src + [inst(ci, k, conn)]
        vecs += [f"i(V{p}_{k})" for p in ci.pg if p not in GROUNDS]
    deck = header(f"{ci.name} leakage {corner}", corner, pex) + (BENCH / "leak.sp").read_text().format(
        cell=ci.name, copies="\n".join(copies), vectors=" ".join(vecs))
    log = run_spice(deck, run, "leak")
    if re.search(r"singular matrix|stepping failed", log):
        raise CharError(f"{ci.name} leakage {corner}: no clean operating point ({run}/leak.log)")
    m = parse_meas(log.replace("i(v", "i_v").replace(")", ""))
    out = []
    for k, st in enumerate(states):
        by = {}
        for p in ci.pg:
            if p in GROUNDS:
                continue
            key = f"i_v{p.lower()}_{k}"
            if key not in m:
                raise CharError(f"{ci.name} leakage {corner}: no current {key} in {run}/leak.log")
            by[p] = sig(-m[key] * v[p] * 1e9)          # nW
        out.append({"state": st, "power": sig(sum(by.values())), "by_supply": by})
    return out



# ---------------------------------------------------------------- flip-flops: a state per D/CLK

# ---------------------------------------------------------------- leakage
FORCE_R = 1e3       # ohm, Q to its state's value
FORCE_MAX = 1e-3    # V: a held state keeps Q this close to the value (a fight is tenths of a volt)


def flop_leakage(ci, corner, pex, run) -> list[dict]:
    """Static power in the four states D = Q = 0/1 with CLK low/high.  The latches are bistable
    and an operating point alone picks either state (ngspice settled a CLK-low copy at a
    metastable 0.6 V; a .nodeset on Q did not hold, a transient's currents were not quiet to
    1e-7 A), so: Q is led to the state's value through FORCE_R, the CLK-high copies get their
    clock from a DC sweep that starts at CLK low (continuation keeps the master's value), and a
    state counts as held only if the cell keeps Q within FORCE_MAX of the value (a cell that
    fights the resistor pulls Q far off).  Where Q is high, VFQ delivers the share of the
    output's off-leakage that would otherwise come through its on pMOS from Q's supply (with
    FORCE_R far below the pMOS's resistance, most of it), so VFQ's power is booked on that supply:
    left out, a state read 14 % low (ixs_lv_dff_1, D = Q = 1 at typ: 0.206 nW against 0.240 nW
    held by the cell alone, ixshift/verify/second.py)."""
    v = SP.volts(corner)
    vq = v[supply(ci)]
    states = [{"D": q, "CLK": k, "Q": q} for k, q in itertools.product((0, 1), repeat=2)]
    copies, meas = [], []
    for k, st in enumerate(states):
        src, conn = CI.supply_sources(ci, k, v)
        conn.update({"D": f"d_{k}", "CLK": "clks" if st["CLK"] else "0", "Q": f"q_{k}"})
        src += [f"VD_{k} d_{k} 0 {vq * st['D']}", f"VFQ_{k} fq_{k} 0 {vq * st['Q']}",
                f"RFQ_{k} q_{k} fq_{k} {FORCE_R:g}"]
        copies += [f"* copy {k}: D={st['D']} CLK={st['CLK']} Q={st['Q']}"] + src + [CI.inst(ci, k, conn)]
        meas += [f".meas dc i_v{p.lower()}_{k} FIND i(V{p}_{k}) AT={vq * (1 - 1e-7):.9g}" for p in ci.pg if p != SP.GROUND]
        meas.append(f".meas dc v_q_{k} FIND v(q_{k}) AT={vq * (1 - 1e-7):.9g}")
        meas.append(f".meas dc i_vfq_{k} FIND i(VFQ_{k}) AT={vq * (1 - 1e-7):.9g}")
    deck = SP.header(f"{ci.name} leakage {corner}", corner, pex) + (SP.BENCH / "dffleak.sp").read_text().format(
        cell=ci.name, copies="\n".join(copies), vclk=vq, vstep=f"{vq / 12:.6g}", meas="\n".join(meas))
    m = SP.parse_meas(SP.run_spice(deck, run, "leak"))
    out = []
    for k, st in enumerate(states):
        q = m.get(f"v_q_{k}")
        if q is None or abs(q - vq * st["Q"]) > FORCE_MAX:
            raise SP.CharError(f"{ci.name} leakage {corner}: state {st} not held by the cell "
                              f"(Q = {q}) ({run}/leak.log)")
        by = {}
        for p in ci.pg:
            if p == SP.GROUND:
                continue
            key = f"i_v{p.lower()}_{k}"
            if key not in m:
                raise SP.CharError(f"{ci.name} leakage {corner}: no current {key} in {run}/leak.log")
            by[p] = -m[key] * v[p] * 1e9
        if f"i_vfq_{k}" not in m:
            raise SP.CharError(f"{ci.name} leakage {corner}: no current i_vfq_{k} in {run}/leak.log")
        by[supply(ci)] += -m[f"i_vfq_{k}"] * vq * st["Q"] * 1e9
        by = {p: SP.sig(x) for p, x in by.items()}
        out.append({"state": st, "power": SP.sig(sum(by.values())), "by_supply": by})
    return out
