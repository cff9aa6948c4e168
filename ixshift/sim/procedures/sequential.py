"""ngspice characterization of the positive-edge D flip-flops (function `dff`: pins D, CLK, Q),
on their extracted netlists, in the conventions of ixshift/sim/characterize.py (50 % delays,
20-80 % transitions, driven input edges (procedures/predriver.py), energies less the load's C dV on a rising output).

Procedures (each writes plain data; ixshift/views/liberty.py formats it):

  clkq(cell, corner, i)     CLK -> Q for the CLK slew i and every Q load of the 5x5 table, one
                            copy per load.  Per copy the clock rises three times: the first edge
                            stores 0, D then rises, the second edge gives Q rising, D falls, the
                            third edge gives Q falling.  Each event has its own slot of H, so the
                            energy of a Q edge is the supply charge over the slot of its clock
                            edge (internal power, related pin CLK), and the CLK and D pin
                            capacitances are the charge their sources give over their edges' slots.
  constraint(cell, corner, kind, edge, row)
                            setup_rising / hold_rising for D rising or falling, one row (D slew)
                            of the CON_SLEW_IDX x CON_SLEW_IDX table (D slew x CLK slew), found
                            by a search on the offset x between the 50 % points of D and CLK
                            (setup: D changes x before the edge, hold: x after).  Pass criterion,
                            stated once: after the clock edge Q reaches the new value's 50 % no
                            later than 1.1 times the clock-to-Q delay of the same point with D
                            changed RANGE before (setup) or after (hold) the edge, and is within
                            10 % of that value's rail at the end of the window (no recovery to
                            the old value).  The first deck holds the reference and FIRST offsets
                            evenly over [-RANGE, RANGE]; then one offset per point and deck halves
                            the bracket until it is 2 RANGE / RESOLUTION wide.  The constraint is
                            the smallest passing offset (the top of the final bracket): on the
                            safe side by less than that resolution.  Q carries the table's
                            second load.
  leakage(cell, corner)     the four states D = Q = 0/1 with CLK low/high (see char_leakage).
"""
from __future__ import annotations


from .. import cellinfo as CI
from .. import spice as SP
from . import predriver
from .predriver import Shape, pwl

def is_flop(ci: CI.CellInfo) -> bool:
    return ci.function in CI.SEQUENTIAL


def supply(ci) -> str:
    return ci.pin_supply["Q"]


def shape_of(ci, corner, pex, run) -> dict[str, Shape]:
    """The pre-driver edges of CLK (driven with D low) and of D (CLK low)."""
    return {p: predriver.shape(corner, supply(ci), run.parent,
                               predriver.Load(ci, p, pex, ((q, 0),)))
            for p, q in (("CLK", "D"), ("D", "CLK"))}


def _copy(ci, k, v, clk_edges, d_edges, load_pf, shapes: dict[str, Shape], d0=0.0) -> tuple[list[str], str]:
    """clk_edges, d_edges: (start s, slew ns, end value)."""
    src, conn = CI.supply_sources(ci, k, v)
    conn.update({"D": f"d_{k}", "CLK": f"clk_{k}", "Q": f"q_{k}"})
    lines = src + [f"VCLK_{k} clk_{k} 0 {pwl(0.0, clk_edges, shapes['CLK'])}",
                   f"VD_{k} d_{k} 0 {pwl(d0, d_edges, shapes['D'])}",
                   CI.inst(ci, k, conn), f"CL_{k} q_{k} 0 {load_pf}p"]
    return lines


# ---------------------------------------------------------------- CLK -> Q
def clkq_deck(ci, corner, pex, points, settle, shapes: dict[str, Shape], nudge=1.37e-12, span=None):
    """points: (k, CLK slew ns, load pF); span: the points whose slowest sets the slot (default
    points, see combinational.arc_deck).  Returns (deck, slot starts, H, tstop)."""
    v = SP.volts(corner)
    vq = v[supply(ci)]
    sd = CI.slews(ci, "D")[1]
    h = max(max(shapes["CLK"].span(s), shapes["D"].span(sd)) + 0.2e-9 + settle * c / ci.drive * 1e-9
            for _, s, c in (span or points))
    t = [SP.T0 + n * h for n in range(7)]      # slots: CLK r, CLK f, D r, CLK r (Q r), CLK f, D f, CLK r (Q f)
    lines, meas = [], []
    for k, s, c in points:
        clk = [(t[0], s, vq), (t[1], s, 0), (t[3], s, vq), (t[4], s, 0), (t[6], s, vq)]
        d = [(t[2], sd, vq), (t[5], sd, 0)]
        lines += [f"* copy {k}: CLK slew {s} ns, load {c} pF, slot {h:.4g} s"] + _copy(ci, k, v, clk, d, c, shapes)
        for edge, slot in (("rise", 3), ("fall", 6)):
            E = edge.upper()
            td = f"TD={t[slot]:.6g}"
            meas.append(f".meas tran d{edge}_{k} TRIG v(clk_{k}) VAL={vq / 2} {td} RISE=1 "
                        f"TARG v(q_{k}) VAL={vq / 2} {td} {E}=1")
            a, b = (SP.LO_PCT, SP.HI_PCT) if edge == "rise" else (SP.HI_PCT, SP.LO_PCT)
            meas.append(f".meas tran t{edge}_{k} TRIG v(q_{k}) VAL={vq * a / 100} {td} {E}=1 "
                        f"TARG v(q_{k}) VAL={vq * b / 100} {td} {E}=1")
        for n in range(7):
            t1, t2 = t[n], t[n] + h
            for p in ci.used_supplies:
                if p != SP.GROUND:
                    meas.append(f".meas tran q{p.lower()}_{n}_{k} INTEG i(V{p}_{k}) FROM={t1:.6g} TO={t2:.6g}")
            meas.append(f".meas tran qclk_{n}_{k} INTEG i(VCLK_{k}) FROM={t1:.6g} TO={t2:.6g}")
            meas.append(f".meas tran qd_{n}_{k} INTEG i(VD_{k}) FROM={t1:.6g} TO={t2:.6g}")
            meas.append(f".meas tran vend_{n}_{k} FIND v(q_{k}) AT={t2 - 1e-12:.6g}")
    tstop = SP.T0 + 7 * h + 0.1e-9 + nudge
    deck = SP.header(f"{ci.name} CLK->Q {corner}", corner, pex) + (SP.BENCH / "dff.sp").read_text().format(
        cell=ci.name, what="CLK -> Q: three clock edges per copy (store 0, Q rises, Q falls)",
        copies="\n".join(lines), tstep=f"{min(s for _, s, _ in points) * 1e-9 / SP.SLEW_FULL / SP.TSTEP_DIV:.4g}",
        tstop=f"{tstop:.6g}", tmax=f"{SP.TMAX:.4g}", meas="\n".join(meas))
    return deck, t, h, tstop


def _spice(deck, run, stem):
    """deck(nudge) -> text; run with spice.run_tran's retries; the measurements."""
    return SP.parse_meas(SP.run_tran(deck, run, stem)[0])


def simulate_clkq(ci, corner, pex, run, points, stem="clkq", span=None) -> dict[int, dict]:
    """Per copy: drise/dfall/trise/tfall (ns), supply charges per slot, pin charges, Q levels."""
    settle = SP.SETTLE[supply(ci)] * SP.settle_factor(corner)
    vq = SP.volts(corner)[supply(ci)]
    shapes = shape_of(ci, corner, pex, run)
    for attempt in range(6):
        box = {}

        def deck(n):
            box["d"] = clkq_deck(ci, corner, pex, points, settle, shapes, n, span)
            return box["d"][0]
        m = _spice(deck, run, stem)
        _, t, h, _ = box["d"]
        res, bad = {}, []
        # Q after each slot: 0 0 0 1 1 1 0
        want = [0, 0, 0, vq, vq, vq, 0]
        for k, s, c in points:
            keys = [f"{q}_{k}" for q in ("drise", "dfall", "trise", "tfall")] + \
                [f"vend_{n}_{k}" for n in range(7)]
            if any(x not in m for x in keys) or \
                    any(abs(m[f"vend_{n}_{k}"] - want[n]) > 0.02 * vq for n in range(7)):
                bad.append(k)
                continue
            res[k] = {"drise": m[f"drise_{k}"] * 1e9, "dfall": m[f"dfall_{k}"] * 1e9,
                      "trise": m[f"trise_{k}"] * 1e9, "tfall": m[f"tfall_{k}"] * 1e9,
                      "q": {p: [m[f"q{p.lower()}_{n}_{k}"] for n in range(7)]
                            for p in ci.used_supplies if p != SP.GROUND},
                      "qclk": [m[f"qclk_{n}_{k}"] for n in range(7)],
                      "qd": [m[f"qd_{n}_{k}"] for n in range(7)],
                      "vq": [m[f"vend_{n}_{k}"] for n in range(7)], "attempts": attempt + 1}
        if not bad:
            return res
        settle *= 2
    raise SP.CharError(f"{ci.name} CLK->Q {corner}: copies {bad} never settled ({run}/{stem}.log)")


def clkq_points(ci) -> list[list[tuple]]:
    S, L = CI.slews(ci, "CLK"), CI.loads(ci, "Q")
    return [[(i * len(L) + j, s, c) for j, c in enumerate(L)] for i, s in enumerate(S)]


def char_clkq_part(ci, corner, pex, run, i) -> dict:
    return simulate_clkq(ci, corner, pex, run, clkq_points(ci)[i], stem=f"clkq_s{i}")


def clkq_point(ci, corner, r: dict, c: float) -> dict:
    """What one simulated copy (Q load c pF) gives each CLK -> Q table at its point: the four
    delay/transition values (ns) and, per supply, the internal energy of Q rising (slot 3) and
    falling (slot 6), pJ.  clkq_arc fills the tables with it; ixshift/verify/grid.py re-simulates
    one point and compares."""
    v = SP.volts(corner)

    def energy(p, slot):     # pJ
        e = -v[p] * r["q"][p][slot]
        if p == supply(ci) and slot == 3:     # Q rising: the load's charge is switching power
            e -= c * 1e-12 * (r["vq"][3] - r["vq"][2]) * v[p]
        return e * 1e12
    return {**{k: r[x] for k, x in SP.DELAY_TABLES.items()},
            "power": {p: {"rise": energy(p, 3), "fall": energy(p, 6)}
                      for p in ci.used_supplies if p != SP.GROUND}}


def clkq_arc(ci, corner, res) -> dict:
    v = SP.volts(corner)
    S, L = CI.slews(ci, "CLK"), CI.loads(ci, "Q")
    vq = v[supply(ci)]
    sig = SP.sig
    pts = {(i, j): clkq_point(ci, corner, res[i * len(L) + j], c) for i in range(len(S)) for j, c in enumerate(L)}
    mid = res[2 * len(L) + 0]
    return {
        "pin": "CLK", "out": "Q", "unate": "non_unate", "timing_type": "rising_edge", "side": {},
        "slews": list(S), "loads": list(L),
        **SP.point_tables(pts, len(S), len(L)),
        # pF: CLK over its rising (slot 3) and falling (slot 4) edges, D over slots 2 and 5
        "cap_rise": sig(-mid["qclk"][3] / vq * 1e12), "cap_fall": sig(mid["qclk"][4] / vq * 1e12),
        "d_cap_rise": sig(-mid["qd"][2] / vq * 1e12), "d_cap_fall": sig(mid["qd"][5] / vq * 1e12),
    }
