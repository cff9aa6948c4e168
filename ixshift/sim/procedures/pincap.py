"""Procedure: input pin capacitance by a second, independent measurement (tests/test_libdata.py
checks the Liberty's against it).

The characterization takes a pin's capacitance from its timing deck: the charge the ideal source
of the driven edge gives over the half period of an edge at the table's middle slew, divided by
the swing.  Here another bench (bench/char/pincap.sp) drives the pin through a resistor R_DRV from
a slow linear ramp (QS_RAMP, quasi-static: every internal node follows), and the charge through
the resistor over each edge's window, divided by the swing, is the rise / fall capacitance.
The other inputs hold the values that sensitize the pin's first arc, outputs carry the table's
smallest load.  A flip-flop's D moves with CLK low; its CLK first stores 0 (D low), then D rises
and CLK rises (Q 0 -> 1) and falls: those two edges are measured, the states of the timing deck.

Tried first and dropped: the mean over the swing of the small-signal (AC) capacitance at DC
points.  It agreed within 5 % at typ, but missed the charge of regenerative switching (a DC sweep
jumps there): the up-shifter's A read 2.7 instead of 4.1 fF at ss.
"""
from __future__ import annotations

from pathlib import Path

from .. import cellinfo as CI
from .. import spice as SP
from .predriver import Shape, pwl

R_DRV = 10e3          # ohm
QS_RAMP = 5e-9        # s, 0-100 % of the slow ramps
SETTLE_T = 10e-9      # s after a ramp before the window ends


def _pwl(v0, edges) -> str:
    """Linear QS_RAMP edges (start s, end value) from v0."""
    return pwl(v0, [(t, QS_RAMP * 1e9 * SP.SLEW_FULL, v) for t, v in edges], Shape.linear())


def sweep_deck(ci: CI.CellInfo, corner: str, pex: Path) -> tuple[str, list[str], list[tuple]]:
    """The deck and, per copy, its pin and measurement windows (rise, fall)."""
    v = SP.volts(corner)
    flop = ci.function in CI.SEQUENTIAL
    slot = QS_RAMP + SETTLE_T
    copies, meas, pins, windows = [], [], [], []
    for k, p in enumerate(ci.inputs):
        vp = v[ci.pin_supply[p]]
        src, conn = CI.supply_sources(ci, k, v)
        t = [0.1e-9 + n * slot for n in range(6)]
        if flop and p == "CLK":          # store 0, D rises, then the measured CLK edges
            src.append(f"VS_{k}_D s_{k}_D 0 {_pwl(0.0, [(t[1], vp)])}")
            conn["D"] = f"s_{k}_D"
            edges, win = [(t[0], vp), (t[0] + slot / 2, 0.0), (t[2], vp), (t[3], 0.0)], (t[2], t[3], t[4])
        else:                              # D with CLK low; a combinational pin with its side inputs
            arc = next((a for a in ci.arcs if a.pin == p), None)
            side = arc.side if arc else {q: 0 for q in ci.inputs if q != p}
            for q, val in side.items():
                conn[q] = f"s_{k}_{q}"
                src.append(f"VS_{k}_{q} s_{k}_{q} 0 {v[ci.pin_supply[q]] if val else 0}")
            edges, win = [(t[0], vp), (t[1], 0.0)], (t[0], t[1], t[2])
        conn[p] = f"in_{k}"
        src += [f"VIN_{k} src_{k} 0 {_pwl(0.0, edges)}", f"RIN_{k} src_{k} in_{k} {R_DRV:g}"]
        for o in ci.outputs:
            conn[o] = f"out_{k}_{o}"
            src.append(f"CL_{k}_{o} out_{k}_{o} 0 {CI.loads(ci, o)[0]}p")
        copies += [f"* copy {k}: pin {p} through {R_DRV:g} ohm"] + src + [CI.inst(ci, k, conn)]
        a, b, c = win
        meas += [f".meas tran qr_{k} INTEG i(VIN_{k}) FROM={a:.6g} TO={b:.6g}",
                 f".meas tran qf_{k} INTEG i(VIN_{k}) FROM={b:.6g} TO={c:.6g}",
                 f".meas tran vr_{k} FIND v(in_{k}) AT={b - 1e-12:.6g}",
                 f".meas tran vf_{k} FIND v(in_{k}) AT={c - 1e-12:.6g}"]
        pins.append(p)
        windows.append(win)
    tstop = max(w[2] for w in windows) + 0.1e-9
    text = SP.header(f"{ci.name} pin capacitance {corner}", corner, pex) + \
        (SP.BENCH / "pincap.sp").read_text().format(
            cell=ci.name, r=f"{R_DRV:g}", ramp=f"{QS_RAMP * 1e9:g}", copies="\n".join(copies),
            tstop=f"{tstop:.6g}", meas="\n".join(meas))
    return text, pins, windows


def pin_caps(ci: CI.CellInfo, corner: str, pex: Path, run: Path) -> dict[str, tuple[float, float]]:
    """{pin: (rise, fall) capacitance pF} by the resistor-driven slow ramps."""
    if not ci.inputs:
        return {}
    deck, pins, _ = sweep_deck(ci, corner, pex)
    m = SP.parse_meas(SP.run_spice(deck, run, "pincap"))
    v = SP.volts(corner)
    out = {}
    for k, p in enumerate(pins):
        vp = v[ci.pin_supply[p]]
        if any(f"{x}_{k}" not in m for x in ("qr", "qf", "vr", "vf")) or \
                abs(m[f"vr_{k}"] - vp) > 1e-3 * vp or abs(m[f"vf_{k}"]) > 1e-3 * vp:
            raise SP.CharError(f"{ci.name} pin capacitance {corner}: pin {p} did not settle "
                               f"({run}/pincap.log)")
        # the source gives charge on a rising edge: ngspice's current into its + node is negative
        out[p] = (SP.sig(-m[f"qr_{k}"] / vp * 1e12), SP.sig(m[f"qf_{k}"] / vp * 1e12))
    return out
