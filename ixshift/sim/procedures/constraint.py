"""Procedure: setup and hold of the flip-flops by search (see sequential.py for the conventions
and the pass criterion)."""
from __future__ import annotations

from .. import cellinfo as CI
from .. import spice as SP
from .sequential import _copy, _spice, shape_of, supply

CON_SLEW_IDX = (0, 2, 4)        # constraint tables: these of the 5 input slews (3x3)
CON_LOAD_IDX = 1                # Q load of the constraint copies: index into the load table
PUSHOUT = 0.10                  # pass: clock-to-Q at most (1 + PUSHOUT) x the reference
FIRST = 3                       # first search deck: offsets per point (besides the reference)
RESOLUTION = 64                 # final bracket <= 2 RANGE / RESOLUTION (then halving decks)
# search range (ns) by the flip-flop's supply, scaled by settle_factor
RANGE = {"VDD": 1.2, "VDDH": 2.5}   # VDD 0.6 -> 1.2: clocked by CLK itself (no CKD), the 1.2 V
                                 # flip-flop's hold at fast, largest slews, lies below -0.4 ns
KINDS = [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")]


def flop_range(ci, corner) -> float:
    return RANGE[supply(ci)] * SP.settle_factor(corner)


def con_slews(ci, pin) -> list[float]:
    s = CI.slews(ci, pin)
    return [s[i] for i in CON_SLEW_IDX]


# ---------------------------------------------------------------- setup / hold
def con_deck(ci, corner, pex, kind, edge, copies, shapes, nudge=1.37e-12):
    """copies: (k, D slew ns, CLK slew ns, offset ns).  The first clock edge stores the old Q,
    the second is the one under test; the window between them and after the second is as
    short as the deck's largest offset allows."""
    v = SP.volts(corner)
    vq = v[supply(ci)]
    c = CI.loads(ci, "Q")[CON_LOAD_IDX]
    s0 = 0.2e-9 * SP.settle_factor(corner) + SP.SETTLE[supply(ci)] * SP.settle_factor(corner) * c / ci.drive * 1e-9
    new = vq if edge == "rise" else 0.0     # D's value after its transition under test
    old = vq - new
    sd_, sc_ = shapes["D"], shapes["CLK"]
    fd = max(sd_.span(sd) for _, sd, _, _ in copies)          # whole edges
    fc = max(sc_.span(sc) for _, _, sc, _ in copies)
    hd = max(sd_.t50(sd, new > old) for _, sd, _, _ in copies)   # start to 50 %
    hc = max(sc_.t50(sc, True) for _, _, sc, _ in copies)
    xs = [x * 1e-9 for *_, x in copies]
    e1 = SP.T0
    a = e1 + fc + s0                       # Q has settled after the first edge; CLK falls here
    # the edge under test: after every D change before it.  Setup: D's edge x before the clock's
    # 50 % point.  Hold: D's change back (one whole D edge) and then its edge x after that point,
    # so a negative x needs -x more room (without it a large CLK slew made the two D edges of a
    # hold copy overlap, a PWL going back in time).  At least hc: the clock's edge under test
    # starts after its falling edge has ended.
    if kind == "setup":
        room = max([x + hd for x in xs] + [fd, hc])
    else:
        room = max([fd + hd - x for x in xs] + [fd, hc])
    mid2 = a + fc + room + s0
    e2 = mid2 - hc
    tend = mid2 + max(abs(x) for x in xs) + fd + 2 * s0
    lines, meas, mids = [], [], {}
    for k, sd, sc, x in copies:
        h_d = sd_.t50(sd, new > old)
        m2 = e2 + sc_.t50(sc, True)         # this copy's CLK 50 % point of the edge under test
        mids[k] = m2
        clk = [(e1, sc, vq), (a, sc, 0), (e2, sc, vq)]
        if kind == "setup":                 # Q holds old; D old -> new, x before the edge
            d0, q_new = old, new
            d = [(m2 - x * 1e-9 - h_d, sd, new)]
        else:
            # hold, D rising (falling) after the edge: D is 0 (1) at the edge, so Q must become
            # 0 (1); Q held 1 (0) before, stored by the first edge
            d0, q_new = new, old
            d = [(a + sc_.span(sc), sd, old), (m2 + x * 1e-9 - h_d, sd, new)]
        lines += [f"* copy {k}: {kind} D {edge}, D slew {sd} ns, CLK slew {sc} ns, offset {x:.6g} ns"] + \
            _copy(ci, k, v, clk, d, c, shapes, d0=d0)
        E = "RISE" if q_new > 0 else "FALL"
        meas.append(f".meas tran tq_{k} WHEN v(q_{k})={vq / 2} TD={m2:.6g} {E}=1")
        meas.append(f".meas tran vinit_{k} FIND v(q_{k}) AT={e2:.6g}")
        meas.append(f".meas tran vfin_{k} FIND v(q_{k}) AT={tend:.6g}")
    tstop = tend + 0.05e-9 + nudge
    fmin = min(min(sd, sc) for _, sd, sc, _ in copies) * 1e-9 / SP.SLEW_FULL
    deck = SP.header(f"{ci.name} {kind} D {edge} {corner}", corner, pex) + (SP.BENCH / "dff.sp").read_text().format(
        cell=ci.name, what=f"{kind} search, D {edge}: one copy per (D slew, CLK slew, offset)",
        copies="\n".join(lines), tstep=f"{fmin / SP.TSTEP_DIV:.4g}", tstop=f"{tstop:.6g}",
        tmax=f"{SP.TMAX_DELAY:.4g}", meas="\n".join(meas))
    q_before = old if kind == "setup" else new
    return deck, mids, (q_before, q_new)


def char_constraint(ci, corner, pex, run, kind, edge, row) -> dict:
    """Row `row` (a D slew of CON_SLEWS) of the constraint table of (kind, D edge) over
    CON_SLEWS (D) x CON_SLEWS (CLK), ns.  One search per row keeps the decks small and their
    windows as short as that row's D slew allows."""
    vq = SP.volts(corner)[supply(ci)]
    R = flop_range(ci, corner)
    SD, SC = con_slews(ci, "D"), con_slews(ci, "CLK")
    pts = [(row, j) for j in range(len(SC))]
    lo = {p: -R for p in pts}
    hi = {p: R for p in pts}
    ref = {}
    it = 0
    shapes = shape_of(ci, corner, pex, run)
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
            box["d"] = con_deck(ci, corner, pex, kind, edge, copies, shapes, n)
            return box["d"][0]
        m = _spice(deck, run, f"{kind}_{edge}_r{row}_{it}")
        _, mid2, (qold, qnew) = box["d"]
        ok = {}
        for k, (p, x) in where.items():
            vi, vf = m.get(f"vinit_{k}"), m.get(f"vfin_{k}")
            if vi is None or vf is None or abs(vi - qold) > 0.1 * vq:
                raise SP.CharError(f"{ci.name} {kind} {edge} {corner}: copy {k} did not hold the old Q "
                                  f"before the edge ({run}/{kind}_{edge}_r{row}_{it}.log)")
            tq = m.get(f"tq_{k}")
            tcq = None if tq is None else tq - mid2[k]
            if first and x == cands[p][-1]:
                if tcq is None or abs(vf - qnew) > 0.1 * vq:
                    raise SP.CharError(f"{ci.name} {kind} {edge} {corner}: reference copy {k} fails "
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
            raise SP.CharError(f"{ci.name} {kind} {edge} {corner}: search did not converge")
    for p in pts:
        if lo[p] == -R:
            raise SP.CharError(f"{ci.name} {kind} {edge} {corner}: every offset passed down to "
                              f"{hi[p]:.3g} ns at point {p}: widen RANGE")
    return {"row": row, "values": [SP.sig(hi[p]) for p in pts], "ref_tcq": [SP.sig(ref[p] * 1e9) for p in pts],
            "decks": it}


def constraint_table(ci, corner, kind, edge, rows: list[dict]) -> dict:
    R = flop_range(ci, corner)
    rows = sorted(rows, key=lambda r: r["row"])
    return {"kind": kind, "edge": edge, "d_slews": con_slews(ci, "D"), "clk_slews": con_slews(ci, "CLK"),
            "values": [r["values"] for r in rows], "ref_tcq": [r["ref_tcq"] for r in rows],
            "decks": sum(r["decks"] for r in rows), "resolution_ns": SP.sig(2 * R / RESOLUTION),
            "range_ns": SP.sig(R),
            "criterion": f"clock-to-Q <= {1 + PUSHOUT:g} x the reference (D changed {R:g} ns away) "
                         f"and Q at the new value at the end; Q load {CI.loads(ci, 'Q')[CON_LOAD_IDX]:g} pF"}
