"""Procedure: input pin capacitance by a second, independent method (tests/test_libdata.py checks
the Liberty's against it).

The characterization measures a pin's capacitance as the charge its source gives over an edge,
divided by the swing (a transient).  Here the same pin is held at DC points from 0 to its supply
in STEPS steps; at each an AC analysis (1 MHz, 1 V) gives the small-signal capacitance
C(v) = -Im(I) / (2 pi f), and the pin capacitance is the mean of C(v) over the swing (trapezoids):
the quasi-static charge from state to state, by another analysis and another bench
(bench/char/pincap.sp).  The other inputs sit at the values that sensitize the pin's first arc,
as in its timing deck; outputs carry the table's smallest load.  A flip-flop's D is swept with
CLK low (its master follows D, as in the CLK->Q deck's D slots), its CLK with D low and Q led to
0 through a resistor (the continuation keeps the latches' state, as in the leakage procedure).
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from .. import cellinfo as CI
from .. import spice as SP

STEPS = 24
FREQ = 1e6


def sweep_deck(ci: CI.CellInfo, corner: str, pex: Path) -> tuple[str, list[str]]:
    v = SP.volts(corner)
    copies, pins = [], []
    for k, p in enumerate(ci.inputs):
        src, conn = CI.supply_sources(ci, k, v)
        arc = next((a for a in ci.arcs if a.pin == p), None)
        side = arc.side if arc else {q: 0 for q in ci.inputs if q != p}
        for q, val in side.items():
            conn[q] = f"s_{k}_{q}"
            src.append(f"VS_{k}_{q} s_{k}_{q} 0 {v[ci.pin_supply[q]] if val else 0}")
        conn[p] = f"in_{k}"
        src.append(f"VIN_{k} in_{k} 0 DC 0 AC 1")
        for o in ci.outputs:
            conn[o] = f"out_{k}_{o}"
            src.append(f"CL_{k}_{o} out_{k}_{o} 0 {CI.loads(ci, o)[0]}p")
            if ci.function in CI.SEQUENTIAL:       # Q led to 0 (see the docstring)
                src.append(f"RQ_{k} out_{k}_{o} 0 1k")
        copies += [f"* copy {k}: pin {p}, others {side or 'none'}"] + src + [CI.inst(ci, k, conn)]
        pins.append(p)
    loop = []
    for k, p in enumerate(pins):
        loop.append(f"  let vv = {v[ci.pin_supply[p]]} * n / {STEPS}")
        loop.append(f"  alter VIN_{k} dc = $&vv")
    loop.append(f"  ac lin 1 {FREQ:g} {FREQ:g}")
    for k in range(len(pins)):
        loop.append(f"  let cim = imag(i(VIN_{k}))")
        loop.append(f"  echo PINCAP {k} $&n $&cim")
    text = SP.header(f"{ci.name} pin capacitance {corner}", corner, pex) + \
        (SP.BENCH / "pincap.sp").read_text().format(cell=ci.name, copies="\n".join(copies),
                                                    steps=STEPS, loop="\n".join(loop))
    return text, pins


def pin_caps(ci: CI.CellInfo, corner: str, pex: Path, run: Path) -> dict[str, float]:
    """{pin: capacitance pF} by the AC sweep."""
    if not ci.inputs:
        return {}
    deck, pins = sweep_deck(ci, corner, pex)
    log = SP.run_spice(deck, run, "pincap")
    pts: dict[int, dict[int, float]] = {}
    for k, n, im in re.findall(r"^PINCAP (\d+) (\d+) (\S+)", log, re.M):
        pts.setdefault(int(k), {})[int(n)] = float(im)
    out = {}
    for k, p in enumerate(pins):
        c = pts.get(k, {})
        if sorted(c) != list(range(STEPS + 1)):
            raise SP.CharError(f"{ci.name} pin capacitance {corner}: pin {p} has {len(c)} of "
                               f"{STEPS + 1} points ({run}/pincap.log)")
        cs = [-c[n] / (2 * math.pi * FREQ) for n in range(STEPS + 1)]
        mean = (sum(cs) - (cs[0] + cs[-1]) / 2) / STEPS
        out[p] = SP.sig(mean * 1e12)
    return out
