"""Procedure: one combinational timing arc.  A copy of the cell per (input slew, output load)
point, each with its own input and supply sources, so one run yields cell_rise/cell_fall,
rise/fall_transition, internal energy per supply and the input pin capacitance."""
from __future__ import annotations

from pathlib import Path

from ..cellinfo import Arc, CellInfo, inst, loads, slews, supply_sources
from . import predriver
from .predriver import Shape, pwl
from ..spice import (BENCH, GROUND, GROUNDS, HI_PCT, LO_PCT, SETTLE, settle_factor, SLEW_FULL, T0, TMAX,
                     TSTEP_DIV, CharError, DELAY_TABLES, header, parse_meas, point_tables, run_tran, sig,
                     volts)


# ---------------------------------------------------------------- procedure: one timing arc
def arc_deck(ci: CellInfo, arc: Arc, corner: str, pex: Path, points, settle: float,
             nudge: float = 1.37e-12, shape: Shape | None = None, span=None) -> tuple[str, float]:
    """points: list of (k, slew ns, load pF).  settle: ns per pF after an input edge.
    shape: the input edges (predriver.py; an ideal ramp when None).  span: the points whose
    slowest sets the half period (default: points; a re-simulation of one point of a table row
    gives the row, so its copy sees the window the row's deck had)."""
    shape = shape or Shape.linear()
    v = volts(corner)
    vin, vout = v[ci.pin_supply[arc.pin]], v[ci.pin_supply[arc.out]]
    side_src = [f"VSIDE_{p} side_{p} 0 {v[ci.pin_supply[p]] if val else 0}" for p, val in arc.side.items()]
    copies, meas = [], []
    hmax, fmin = 0.0, 1.0
    pos = arc.unate == "positive_unate"
    # one half period for every copy: all edges fall in two bursts
    h = max(shape.span(s) + 0.2e-9 + settle * c / ci.strength * 1e-9 for _, s, c in (span or points))
    hmax = h
    for k, s, c in points:
        full = s * 1e-9 / SLEW_FULL
        fmin = min(fmin, full)
        src, conn = supply_sources(ci, k, v)
        conn.update({p: f"side_{p}" for p in arc.side})
        conn[arc.pin] = f"in_{k}"
        for o in ci.outputs:
            conn[o] = f"out_{k}" if o == arc.out else f"nc_{k}_{o}"
        copies += [f"* copy {k}: slew {s} ns, load {c} pF, half period {h:.4g} s"] + src + [
            f"VIN_{k} in_{k} 0 {pwl(0.0, ((T0, s, vin), (T0 + h, s, 0.0)), shape)}",
            inst(ci, k, conn),
            f"CL_{k} out_{k} 0 {c}p"]
        e_in_r, e_in_f = ("RISE", "FALL") if pos else ("FALL", "RISE")
        for edge, ein in (("rise", e_in_r), ("fall", e_in_f)):
            E = edge.upper()
            meas.append(f".meas tran d{edge}_{k} TRIG v(in_{k}) VAL={vin / 2} {ein}=1 "
                        f"TARG v(out_{k}) VAL={vout / 2} {E}=1")
            a, b = (LO_PCT, HI_PCT) if edge == "rise" else (HI_PCT, LO_PCT)
            meas.append(f".meas tran t{edge}_{k} TRIG v(out_{k}) VAL={vout * a / 100} {E}=1 "
                        f"TARG v(out_{k}) VAL={vout * b / 100} {E}=1")
        for half, (t1, t2) in enumerate(((T0, T0 + h), (T0 + h, T0 + 2 * h))):
            for p in ci.used_supplies:
                if p in GROUNDS:
                    continue
                meas.append(f".meas tran q{p.lower()}_{half}_{k} INTEG i(V{p}_{k}) FROM={t1:.6g} TO={t2:.6g}")
            meas.append(f".meas tran qin_{half}_{k} INTEG i(VIN_{k}) FROM={t1:.6g} TO={t2:.6g}")
            meas.append(f".meas tran vend_{half}_{k} FIND v(out_{k}) AT={t2 - 1e-12:.6g}")
        meas.append(f".meas tran tset_{k} WHEN v(out_{k})={0.98 * vout} RISE=1")
        meas.append(f".meas tran vstart_{k} FIND v(out_{k}) AT={T0:.6g}")
    # margin past the last window; ngspice-45 stopped with "Timestep too small" exactly at
    # tstop for some round values (7.35 ns, 7.45 ns; 7.4513 ns ran), hence the odd offset
    tstop = T0 + 2 * hmax + 0.1e-9 + nudge
    text = header(f"{ci.name} {arc.pin}->{arc.out} {corner}", corner, pex) + \
        (BENCH / "arc.sp").read_text().format(
            cell=ci.name, pin=arc.pin, out=arc.out, unate=arc.unate,
            side=", ".join(f"{p}={x}" for p, x in arc.side.items()) or "none",
            vout_mid=vout / 2, lo_pct=LO_PCT, hi_pct=HI_PCT, side_sources="\n".join(side_src),
            copies="\n".join(copies), tstep=f"{fmin / TSTEP_DIV:.4g}", tstop=f"{tstop:.6g}", tmax=f"{TMAX:.4g}",
            meas="\n".join(meas))
    return text, tstop


def simulate_arc(ci: CellInfo, arc: Arc, corner: str, pex: Path, run: Path, points,
                 settle: float | None = None, stem: str | None = None, span=None) -> dict[int, dict]:
    """Run the arc deck; double the settling time until every copy's output reaches its rail
    before the next input edge.  Returns per copy: delays (ns), transitions (ns), charges (C).
    settle: ns per pF of load per unit of drive after the input ramp (first guess SETTLE)."""
    settle = settle or SETTLE[ci.pin_supply[arc.out]] * settle_factor(corner)
    shape = predriver.shape(corner, ci.pin_supply[arc.pin], run.parent,
                            predriver.Load(ci, arc.pin, pex, tuple(sorted(arc.side.items()))))
    v = volts(corner)
    vout = v[ci.pin_supply[arc.out]]
    pos = arc.unate == "positive_unate"
    stem = stem or f"arc_{arc.pin}_{arc.out}"
    for attempt in range(6):
        log, nudge = run_tran(lambda n: arc_deck(ci, arc, corner, pex, points, settle, n, shape, span)[0], run, stem)
        m = parse_meas(log)
        tstop = arc_deck(ci, arc, corner, pex, points, settle, nudge, shape, span)[1]
        bad = []
        res = {}
        for k, s, c in points:
            want0 = vout if pos else 0.0      # output after the input's rising edge
            want1 = vout - want0
            keys = [f"{q}_{k}" for q in ("drise", "dfall", "trise", "tfall", "vend_0", "vend_1", "vstart")]
            if any(x not in m for x in keys) or abs(m[f"vend_0_{k}"] - want0) > 0.02 * vout \
                    or abs(m[f"vend_1_{k}"] - want1) > 0.02 * vout:
                bad.append(k)
                continue
            res[k] = {"drise": m[f"drise_{k}"] * 1e9, "dfall": m[f"dfall_{k}"] * 1e9,
                      "trise": m[f"trise_{k}"] * 1e9, "tfall": m[f"tfall_{k}"] * 1e9,
                      "q": {p: (m[f"q{p.lower()}_0_{k}"], m[f"q{p.lower()}_1_{k}"])
                            for p in ci.used_supplies if p not in GROUNDS},
                      "qin": (m[f"qin_0_{k}"], m[f"qin_1_{k}"]),
                      # output voltage at the start and end of each half period
                      "vout": (m[f"vstart_{k}"], m[f"vend_0_{k}"], m[f"vend_1_{k}"]),
                      # for tuning SETTLE: the half period used and when the output rose to 98 %
                      "h": (tstop - 0.1e-9 - nudge - T0) / 2, "tset": m.get(f"tset_{k}"), "attempts": attempt + 1}
        if not bad:
            return res
        settle *= 2
    raise CharError(f"{ci.name} {arc.pin}->{arc.out} {corner}: copies {bad} never settled ({run}/{stem}.log)")


def arc_points(ci: CellInfo, arc: Arc) -> list[list[tuple]]:
    """The table points (k, slew, load) of an arc, one deck per input slew."""
    S, L = slews(ci, arc.pin), loads(ci, arc.out)
    return [[(i * len(L) + j, s, c) for j, c in enumerate(L)] for i, s in enumerate(S)]


def char_arc_part(ci: CellInfo, arc: Arc, corner: str, pex: Path, run: Path, i: int) -> dict:
    pts = arc_points(ci, arc)[i]
    return simulate_arc(ci, arc, corner, pex, run, pts, stem=f"arc_{arc.pin}_{arc.out}_s{i}")


def point_values(ci: CellInfo, arc: Arc, corner: str, r: dict, c: float) -> dict:
    """What one simulated copy (load c pF) gives each table of the arc at its point: the four
    delay/transition values (ns) and, per supply, the internal energy of the rising and the falling
    output edge (pJ).  char_arc fills the tables with it; ixshift/verify/grid.py re-simulates one
    point and compares."""
    v = volts(corner)
    rise_half = 0 if arc.unate == "positive_unate" else 1      # half period holding the output's rise
    osup = ci.pin_supply[arc.out]

    def energy(p, half):     # pJ
        e = -v[p] * r["q"][p][half]
        if p == osup and half == rise_half:
            # the charge the load took from this supply over the half period (C dV with the
            # output's own start and end voltages, not a full swing: the output is within 2 % of
            # its rail at the end, and the rest arrives in the next half)
            e -= c * 1e-12 * (r["vout"][half + 1] - r["vout"][half]) * v[p]
        return e * 1e12
    return {**{k: r[x] for k, x in DELAY_TABLES.items()},
            "power": {p: {"rise": energy(p, rise_half), "fall": energy(p, 1 - rise_half)}
                      for p in ci.used_supplies if p not in GROUNDS}}


def char_arc(ci: CellInfo, arc: Arc, corner: str, res: dict) -> dict:
    """The tables of an arc from the per-copy results of its decks."""
    v = volts(corner)
    S, L = slews(ci, arc.pin), loads(ci, arc.out)
    vin = v[ci.pin_supply[arc.pin]]
    pts = {(i, j): point_values(ci, arc, corner, res[i * len(L) + j], c)
           for i in range(len(S)) for j, c in enumerate(L)}
    mid = res[2 * len(L) + 0]              # middle slew, smallest load
    return {
        "pin": arc.pin, "out": arc.out, "unate": arc.unate, "side": arc.side,
        "slews": list(S), "loads": list(L),
        **point_tables(pts, len(S), len(L)),
        # pF: charge from the input source over its rising (falling) edge's half period / V
        "cap_rise": sig(-mid["qin"][0] / vin * 1e12), "cap_fall": sig(mid["qin"][1] / vin * 1e12),
    }
