"""ngspice characterization of the positive-edge D flip-flops (function `dff`: pins D, CLK, Q),
on their extracted netlists, in the conventions of ixshift/characterize.py (50 % delays,
20-80 % transitions, linear input ramps, energies less the load's C dV on a rising output).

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

import itertools
import re

from . import characterize as C

CON_SLEW_IDX = (0, 2, 4)        # constraint tables: these of the 5 input slews (3x3)
CON_LOAD_IDX = 1                # Q load of the constraint copies: index into the load table
PUSHOUT = 0.10                  # pass: clock-to-Q at most (1 + PUSHOUT) x the reference
FIRST = 3                       # first search deck: offsets per point (besides the reference)
RESOLUTION = 64                 # final bracket <= 2 RANGE / RESOLUTION (then halving decks)
# search range (ns) by the flip-flop's supply, scaled by SETTLE_CORNER
RANGE = {"VDD": 0.6, "VDDH": 2.5}
KINDS = [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")]


def is_flop(ci: C.CellInfo) -> bool:
    return ci.function in C.SEQUENTIAL


def supply(ci) -> str:
    return ci.pin_supply["Q"]


def flop_range(ci, corner) -> float:
    return RANGE[supply(ci)] * C.SETTLE_CORNER[corner]


def con_slews(ci, pin) -> list[float]:
    s = C.slews(ci, pin)
    return [s[i] for i in CON_SLEW_IDX]


def _pwl(points) -> str:
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def _ramps(v0: float, edges) -> list[tuple[float, float]]:
    """PWL points of a signal starting at v0 with linear ramps (start time, 0-100 % time, end value)."""
    pts, cur = [(0.0, v0)], v0
    for t, full, v in edges:
        pts += [(t, cur), (t + full, v)]
        cur = v
    return pts


def _copy(ci, k, v, clk_edges, d_edges, load_pf, d0=0.0) -> tuple[list[str], str]:
    src, conn = C.supply_sources(ci, k, v)
    conn.update({"D": f"d_{k}", "CLK": f"clk_{k}", "Q": f"q_{k}"})
    lines = src + [f"VCLK_{k} clk_{k} 0 {_pwl(_ramps(0.0, clk_edges))}",
                   f"VD_{k} d_{k} 0 {_pwl(_ramps(d0, d_edges))}",
                   C.inst(ci, k, conn), f"CL_{k} q_{k} 0 {load_pf}p"]
    return lines


# ---------------------------------------------------------------- CLK -> Q
def clkq_deck(ci, corner, pex, points, settle, nudge=1.37e-12):
    """points: (k, CLK slew ns, load pF).  Returns (deck, slot starts, H, tstop)."""
    v = C.volts(corner)
    vq = v[supply(ci)]
    dfull = C.slews(ci, "D")[1] * 1e-9 / C.SLEW_FULL
    h = max(s * 1e-9 / C.SLEW_FULL + 0.2e-9 + settle * c / ci.drive * 1e-9 for _, s, c in points)
    t = [C.T0 + n * h for n in range(7)]      # slots: CLK r, CLK f, D r, CLK r (Q r), CLK f, D f, CLK r (Q f)
    lines, meas = [], []
    for k, s, c in points:
        full = s * 1e-9 / C.SLEW_FULL
        clk = [(t[0], full, vq), (t[1], full, 0), (t[3], full, vq), (t[4], full, 0), (t[6], full, vq)]
        d = [(t[2], dfull, vq), (t[5], dfull, 0)]
        lines += [f"* copy {k}: CLK slew {s} ns, load {c} pF, slot {h:.4g} s"] + _copy(ci, k, v, clk, d, c)
        for edge, slot in (("rise", 3), ("fall", 6)):
            E = edge.upper()
            td = f"TD={t[slot]:.6g}"
            meas.append(f".meas tran d{edge}_{k} TRIG v(clk_{k}) VAL={vq / 2} {td} RISE=1 "
                        f"TARG v(q_{k}) VAL={vq / 2} {td} {E}=1")
            a, b = (C.LO_PCT, C.HI_PCT) if edge == "rise" else (C.HI_PCT, C.LO_PCT)
            meas.append(f".meas tran t{edge}_{k} TRIG v(q_{k}) VAL={vq * a / 100} {td} {E}=1 "
                        f"TARG v(q_{k}) VAL={vq * b / 100} {td} {E}=1")
        for n in range(7):
            t1, t2 = t[n], t[n] + h
            for p in ci.used_supplies:
                if p != C.GROUND:
                    meas.append(f".meas tran q{p.lower()}_{n}_{k} INTEG i(V{p}_{k}) FROM={t1:.6g} TO={t2:.6g}")
            meas.append(f".meas tran qclk_{n}_{k} INTEG i(VCLK_{k}) FROM={t1:.6g} TO={t2:.6g}")
            meas.append(f".meas tran qd_{n}_{k} INTEG i(VD_{k}) FROM={t1:.6g} TO={t2:.6g}")
            meas.append(f".meas tran vend_{n}_{k} FIND v(q_{k}) AT={t2 - 1e-12:.6g}")
    tstop = C.T0 + 7 * h + 0.1e-9 + nudge
    deck = C.header(f"{ci.name} CLK->Q {corner}", corner, pex) + (C.BENCH / "dff.sp").read_text().format(
        cell=ci.name, what="CLK -> Q: three clock edges per copy (store 0, Q rises, Q falls)",
        copies="\n".join(lines), tstep=f"{min(s for _, s, _ in points) * 1e-9 / C.SLEW_FULL / C.TSTEP_DIV:.4g}",
        tstop=f"{tstop:.6g}", tmax=f"{C.TMAX:.4g}", meas="\n".join(meas))
    return deck, t, h, tstop


def _spice(deck, run, stem):
    for nudge_try in range(3):
        try:
            return C.parse_meas(C.run_spice(deck(nudge_try), run, stem))
        except C.CharError as e:
            if "Timestep too small" not in str(e):
                raise
    raise C.CharError(f"time step too small ({run}/{stem}.log)")


def simulate_clkq(ci, corner, pex, run, points, stem="clkq") -> dict[int, dict]:
    """Per copy: drise/dfall/trise/tfall (ns), supply charges per slot, pin charges, Q levels."""
    settle = C.SETTLE[supply(ci)] * C.SETTLE_CORNER[corner]
    vq = C.volts(corner)[supply(ci)]
    nudges = (1.37e-12, 7.3e-12, 23.1e-12)
    for attempt in range(6):
        box = {}

        def deck(n):
            box["d"] = clkq_deck(ci, corner, pex, points, settle, nudges[n])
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
                            for p in ci.used_supplies if p != C.GROUND},
                      "qclk": [m[f"qclk_{n}_{k}"] for n in range(7)],
                      "qd": [m[f"qd_{n}_{k}"] for n in range(7)],
                      "vq": [m[f"vend_{n}_{k}"] for n in range(7)], "attempts": attempt + 1}
        if not bad:
            return res
        settle *= 2
    raise C.CharError(f"{ci.name} CLK->Q {corner}: copies {bad} never settled ({run}/{stem}.log)")


def clkq_points(ci) -> list[list[tuple]]:
    S, L = C.slews(ci, "CLK"), C.loads(ci, "Q")
    return [[(i * len(L) + j, s, c) for j, c in enumerate(L)] for i, s in enumerate(S)]


def char_clkq_part(ci, corner, pex, run, i) -> dict:
    return simulate_clkq(ci, corner, pex, run, clkq_points(ci)[i], stem=f"clkq_s{i}")


def clkq_arc(ci, corner, res) -> dict:
    v = C.volts(corner)
    S, L = C.slews(ci, "CLK"), C.loads(ci, "Q")
    vq = v[supply(ci)]
    sig = C.sig

    def table(f):
        return [[sig(f(res[i * len(L) + j], c)) for j, c in enumerate(L)] for i in range(len(S))]

    power = {}
    for p in ci.used_supplies:
        if p == C.GROUND:
            continue

        def energy(r, c, slot, p=p):     # pJ
            e = -v[p] * r["q"][p][slot]
            if p == supply(ci) and slot == 3:     # Q rising: the load's charge is switching power
                e -= c * 1e-12 * (r["vq"][3] - r["vq"][2]) * v[p]
            return e * 1e12
        power[p] = {"rise": table(lambda r, c: energy(r, c, 3)),
                    "fall": table(lambda r, c: energy(r, c, 6))}
    mid = res[2 * len(L) + 0]
    return {
        "pin": "CLK", "out": "Q", "unate": "non_unate", "timing_type": "rising_edge", "side": {},
        "slews": list(S), "loads": list(L),
        **C.delay_tables(table),
        "power": power,
        # pF: CLK over its rising (slot 3) and falling (slot 4) edges, D over slots 2 and 5
        "cap_rise": sig(-mid["qclk"][3] / vq * 1e12), "cap_fall": sig(mid["qclk"][4] / vq * 1e12),
        "d_cap_rise": sig(-mid["qd"][2] / vq * 1e12), "d_cap_fall": sig(mid["qd"][5] / vq * 1e12),
    }


# ---------------------------------------------------------------- setup / hold
def con_deck(ci, corner, pex, kind, edge, copies, nudge=1.37e-12):
    """copies: (k, D slew ns, CLK slew ns, offset ns).  The first clock edge stores the old Q,
    the second is the one under test; the window between them and after the second is as
    short as the deck's largest offset allows."""
    v = C.volts(corner)
    vq = v[supply(ci)]
    c = C.loads(ci, "Q")[CON_LOAD_IDX]
    s0 = 0.2e-9 * C.SETTLE_CORNER[corner] + C.SETTLE[supply(ci)] * C.SETTLE_CORNER[corner] * c / ci.drive * 1e-9
    fd = max(sd for _, sd, _, _ in copies) * 1e-9 / C.SLEW_FULL
    fc = max(sc for _, _, sc, _ in copies) * 1e-9 / C.SLEW_FULL
    xs = [x * 1e-9 for *_, x in copies]
    e1 = C.T0
    a = e1 + fc + s0                       # Q has settled after the first edge; CLK falls here
    # the edge under test: after every D change before it (setup: x; hold: the change back)
    mid2 = a + fc + max([x + fd / 2 for x in xs] + [fd]) + s0
    e2 = mid2 - fc / 2
    tend = mid2 + max(abs(x) for x in xs) + fd + 2 * s0
    new = vq if edge == "rise" else 0.0     # D's value after its transition under test
    old = vq - new
    lines, meas, mids = [], [], {}
    for k, sd, sc, x in copies:
        f_d, f_c = sd * 1e-9 / C.SLEW_FULL, sc * 1e-9 / C.SLEW_FULL
        m2 = e2 + f_c / 2                   # this copy's CLK 50 % point of the edge under test
        mids[k] = m2
        clk = [(e1, f_c, vq), (a, f_c, 0), (e2, f_c, vq)]
        if kind == "setup":                 # Q holds old; D old -> new, x before the edge
            d0, q_new = old, new
            d = [(m2 - x * 1e-9 - f_d / 2, f_d, new)]
        else:
            # hold, D rising (falling) after the edge: D is 0 (1) at the edge, so Q must become
            # 0 (1); Q held 1 (0) before, stored by the first edge
            d0, q_new = new, old
            d = [(a + f_c, f_d, old), (m2 + x * 1e-9 - f_d / 2, f_d, new)]
        lines += [f"* copy {k}: {kind} D {edge}, D slew {sd} ns, CLK slew {sc} ns, offset {x:.6g} ns"] + \
            _copy(ci, k, v, clk, d, c, d0=d0)
        E = "RISE" if q_new > 0 else "FALL"
        meas.append(f".meas tran tq_{k} WHEN v(q_{k})={vq / 2} TD={m2:.6g} {E}=1")
        meas.append(f".meas tran vinit_{k} FIND v(q_{k}) AT={e2:.6g}")
        meas.append(f".meas tran vfin_{k} FIND v(q_{k}) AT={tend:.6g}")
    tstop = tend + 0.05e-9 + nudge
    fmin = min(min(sd, sc) for _, sd, sc, _ in copies) * 1e-9 / C.SLEW_FULL
    deck = C.header(f"{ci.name} {kind} D {edge} {corner}", corner, pex) + (C.BENCH / "dff.sp").read_text().format(
        cell=ci.name, what=f"{kind} search, D {edge}: one copy per (D slew, CLK slew, offset)",
        copies="\n".join(lines), tstep=f"{fmin / C.TSTEP_DIV:.4g}", tstop=f"{tstop:.6g}",
        tmax=f"{C.TMAX:.4g}", meas="\n".join(meas))
    q_before = old if kind == "setup" else new
    return deck, mids, (q_before, q_new)


def char_constraint(ci, corner, pex, run, kind, edge, row) -> dict:
    """Row `row` (a D slew of CON_SLEWS) of the constraint table of (kind, D edge) over
    CON_SLEWS (D) x CON_SLEWS (CLK), ns.  One search per row keeps the decks small and their
    windows as short as that row's D slew allows."""
    vq = C.volts(corner)[supply(ci)]
    R = flop_range(ci, corner)
    SD, SC = con_slews(ci, "D"), con_slews(ci, "CLK")
    pts = [(row, j) for j in range(len(SC))]
    lo = {p: -R for p in pts}
    hi = {p: R for p in pts}
    ref = {}
    it = 0
    nudges = (1.37e-12, 7.3e-12, 23.1e-12)
    while True:
        first = it == 0
        cands = {}
        for p in pts:
            w = hi[p] - lo[p]
            n = FIRST + 1 if first else 1
            cands[p] = [lo[p] + w * q / (n + (0 if first else 1)) for q in range(1, n + 1)]
        copies, where = [], {}
        for p in pts:
            for x in cands[p]:
                where[len(copies)] = (p, x)
                copies.append((len(copies), SD[p[0]], SC[p[1]], x))
        box = {}

        def deck(n):
            box["d"] = con_deck(ci, corner, pex, kind, edge, copies, nudges[n])
            return box["d"][0]
        m = _spice(deck, run, f"{kind}_{edge}_r{row}_{it}")
        _, mid2, (qold, qnew) = box["d"]
        ok = {}
        for k, (p, x) in where.items():
            vi, vf = m.get(f"vinit_{k}"), m.get(f"vfin_{k}")
            if vi is None or vf is None or abs(vi - qold) > 0.1 * vq:
                raise C.CharError(f"{ci.name} {kind} {edge} {corner}: copy {k} did not hold the old Q "
                                  f"before the edge ({run}/{kind}_{edge}_r{row}_{it}.log)")
            tq = m.get(f"tq_{k}")
            tcq = None if tq is None else tq - mid2[k]
            if first and x == cands[p][-1]:
                if tcq is None or abs(vf - qnew) > 0.1 * vq:
                    raise C.CharError(f"{ci.name} {kind} {edge} {corner}: reference copy {k} fails "
                                      f"(range too small?) ({run}/{kind}_{edge}_r{row}_{it}.log)")
                ref[p] = tcq
            ok[k] = (tcq, vf)
        for k, (p, x) in where.items():
            tcq, vf = ok[k]
            ok[k] = tcq is not None and tcq <= (1 + PUSHOUT) * ref[p] and abs(vf - qnew) <= 0.1 * vq
        for p in pts:
            res = [(x, ok[k]) for k, (q, x) in sorted(where.items()) if q == p]
            fails = [x for x, g in res if not g]
            if fails:
                lo[p] = max(lo[p], max(fails))
            hi[p] = min([hi[p]] + [x for x, g in res if g and x > lo[p]])
        it += 1
        if all(hi[p] - lo[p] <= 2 * R / RESOLUTION * 1.0001 for p in pts):
            break
        if it > 12:
            raise C.CharError(f"{ci.name} {kind} {edge} {corner}: search did not converge")
    for p in pts:
        if lo[p] == -R:
            raise C.CharError(f"{ci.name} {kind} {edge} {corner}: every offset passed down to "
                              f"{hi[p]:.3g} ns at point {p}: widen RANGE")
    return {"row": row, "values": [C.sig(hi[p]) for p in pts], "ref_tcq": [C.sig(ref[p] * 1e9) for p in pts],
            "decks": it}


def constraint_table(ci, corner, kind, edge, rows: list[dict]) -> dict:
    R = flop_range(ci, corner)
    rows = sorted(rows, key=lambda r: r["row"])
    return {"kind": kind, "edge": edge, "d_slews": con_slews(ci, "D"), "clk_slews": con_slews(ci, "CLK"),
            "values": [r["values"] for r in rows], "ref_tcq": [r["ref_tcq"] for r in rows],
            "decks": sum(r["decks"] for r in rows), "resolution_ns": C.sig(2 * R / RESOLUTION),
            "criterion": f"clock-to-Q <= {1 + PUSHOUT:g} x the reference (D changed {R:g} ns away) "
                         f"and Q at the new value at the end; Q load {C.loads(ci, 'Q')[CON_LOAD_IDX]:g} pF"}


# ---------------------------------------------------------------- leakage
FORCE_R = 1e3       # ohm, Q to its state's value
FORCE_MAX = 1e-3    # V: a held state keeps Q this close to the value (a fight is tenths of a volt)


def char_leakage(ci, corner, pex, run) -> list[dict]:
    """Static power in the four states D = Q = 0/1 with CLK low/high.  The latches are bistable
    and an operating point alone picks either state (ngspice settled a CLK-low copy at a
    metastable 0.6 V; a .nodeset on Q did not hold, a transient's currents were not quiet to
    1e-7 A), so: Q is led to the state's value through FORCE_R, the CLK-high copies get their
    clock from a DC sweep that starts at CLK low (continuation keeps the master's value), and a
    state counts as held only if the cell keeps Q within FORCE_MAX of the value (a cell that
    fights the resistor pulls Q far off).  The supply current is the cell's: the resistor only
    takes the share of the output's off-leakage that would otherwise go through its on device."""
    v = C.volts(corner)
    vq = v[supply(ci)]
    states = [{"D": q, "CLK": k, "Q": q} for k, q in itertools.product((0, 1), repeat=2)]
    copies, meas = [], []
    for k, st in enumerate(states):
        src, conn = C.supply_sources(ci, k, v)
        conn.update({"D": f"d_{k}", "CLK": "clks" if st["CLK"] else "0", "Q": f"q_{k}"})
        src += [f"VD_{k} d_{k} 0 {vq * st['D']}", f"VFQ_{k} fq_{k} 0 {vq * st['Q']}",
                f"RFQ_{k} q_{k} fq_{k} {FORCE_R:g}"]
        copies += [f"* copy {k}: D={st['D']} CLK={st['CLK']} Q={st['Q']}"] + src + [C.inst(ci, k, conn)]
        meas += [f".meas dc i_v{p.lower()}_{k} FIND i(V{p}_{k}) AT={vq * (1 - 1e-7):.9g}" for p in ci.pg if p != C.GROUND]
        meas.append(f".meas dc v_q_{k} FIND v(q_{k}) AT={vq * (1 - 1e-7):.9g}")
    deck = C.header(f"{ci.name} leakage {corner}", corner, pex) + (C.BENCH / "dffleak.sp").read_text().format(
        cell=ci.name, copies="\n".join(copies), vclk=vq, vstep=f"{vq / 12:.6g}", meas="\n".join(meas))
    m = C.parse_meas(C.run_spice(deck, run, "leak"))
    out = []
    for k, st in enumerate(states):
        q = m.get(f"v_q_{k}")
        if q is None or abs(q - vq * st["Q"]) > FORCE_MAX:
            raise C.CharError(f"{ci.name} leakage {corner}: state {st} not held by the cell "
                              f"(Q = {q}) ({run}/leak.log)")
        by = {}
        for p in ci.pg:
            if p == C.GROUND:
                continue
            key = f"i_v{p.lower()}_{k}"
            if key not in m:
                raise C.CharError(f"{ci.name} leakage {corner}: no current {key} in {run}/leak.log")
            by[p] = C.sig(-m[key] * v[p] * 1e9)
        out.append({"state": st, "power": C.sig(sum(by.values())), "by_supply": by})
    return out
