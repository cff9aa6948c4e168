"""Procedure: the input edge a real driver stage makes (the pre-driver waveform).

Why: an input pin in a block is driven by a cell, whose output edge has a slow tail after its
80 % point that an ideal linear ramp of the same 20-80 % time lacks (a kit sg13g2_buf_1 into
24 fF: 80 % at 169 ps, 98 % only at 432 ps; ../shared/notes/toolchain.md, "Shifters near their
lowest VDD").  So every input edge of the characterization (combinational arcs, CLK and D of the
flip-flops) is the edge of a real driver, as commercial characterizers do with a pre-driver:

  bench/char/predriver.sp: an ideal ramp of PRE_SLEW -> the driver -> the very input pin being
  characterized (Load: the cell with its other inputs at the arc's values; a driver into a fixed
  4 fF gave a drive-4 buffer's input, 8.5 fF, a tail 6 % short).  The driver of a 1.2 V input is
  the kit's sg13g2_buf_1 (its schematic netlist); of a 3.3 V input our ixs_hv_buf_1 (its request
  netlist: the kit has no 3.3 V core buffer).  The pin's rising and falling edges are read at
  the levels LEVELS and normalized: time from the edge's start in units of its own 20-80 % time.

  Shape.edge(t0, slew, v0, v1): that edge time-scaled so that its 20-80 % time is the table's
  input slew.  The Liberty's input_net_transition stays the 20-80 % time of the pin's waveform.

One shape per (corner the cell runs at, cell, pin).
"""
from __future__ import annotations

import threading
from dataclasses import dataclass
from pathlib import Path

from ...paths import KIT_SPICE
from .. import spice as SP
from ..cellinfo import inst, loads, supply_sources

LEVELS = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.93, 0.95, 0.97, 0.98,
          0.99, 0.995, 0.999)
PRE_SLEW = {"VDD": 0.05, "VDDH": 0.08}     # ns, 20-80 % of the ideal ramp into the driver
DRIVER = {"VDD": "sg13g2_buf_1", "VDDH": "ixs_hv_buf_1"}


@dataclass(frozen=True)
class Shape:
    """Normalized edges: (time from the edge's start in units of its 20-80 % time, level 0..1),
    from level 0 to level 1, for a rising and a falling edge."""
    rise: tuple[tuple[float, float], ...]
    fall: tuple[tuple[float, float], ...]
    source: str = ""

    @classmethod
    def linear(cls) -> "Shape":
        """An ideal ramp: 0-100 % in 1 / 0.6 of its 20-80 % time (the old convention)."""
        e = ((0.0, 0.0), (1 / SP.SLEW_FULL, 1.0))
        return cls(e, e, "ideal linear ramp")

    def _e(self, rising: bool):
        return self.rise if rising else self.fall

    def span(self, slew_ns: float) -> float:
        """Seconds from an edge's start to its end, the longer of the two edges."""
        return max(self.rise[-1][0], self.fall[-1][0]) * slew_ns * 1e-9

    def t50(self, slew_ns: float, rising: bool) -> float:
        """Seconds from an edge's start to its 50 % point."""
        pts = self._e(rising)
        for (t1, l1), (t2, l2) in zip(pts, pts[1:]):
            if l1 <= 0.5 <= l2:
                return (t1 + (0.5 - l1) / (l2 - l1) * (t2 - t1)) * slew_ns * 1e-9
        raise ValueError("shape does not cross 50 %")

    def edge(self, t0: float, slew_ns: float, v0: float, v1: float) -> list[tuple[float, float]]:
        """PWL points of an edge from v0 to v1 that starts at t0 (s)."""
        return [(t0 + t * slew_ns * 1e-9, v0 + lv * (v1 - v0)) for t, lv in self._e(v1 > v0)]

    def as_dict(self) -> dict:
        return {"source": self.source, "rise": [list(p) for p in self.rise], "fall": [list(p) for p in self.fall]}


def pwl(v0: float, edges, shape: Shape) -> str:
    """A PWL source text: starts at v0, then edges (start time s, slew ns, end value)."""
    pts, cur = [(0.0, v0)], v0
    for t0, slew, v in edges:
        pts += shape.edge(t0, slew, cur, v)
        cur = v
    text = [(f"{t:.6g}", f"{v:.6g}") for t, v in pts]
    if any(float(b[0]) < float(a[0]) for a, b in zip(text, text[1:])):
        raise SP.CharError(f"PWL goes back in time (edges overlap): {edges}")
    return "PWL(" + " ".join(f"{t} {v}" for t, v in text) + ")"


def _normalize(t, y, rising: bool) -> tuple[tuple[float, float], ...]:
    """Level-crossing times of one recorded edge -> normalized points (start at level 0)."""
    lv = [x if rising else 1 - x for x in y]
    peak, mono = 0.0, []
    for x in lv:                     # the edge as a rising, never-falling curve
        peak = max(peak, x)
        mono.append(peak)

    def at(level):
        for i in range(1, len(mono)):
            if mono[i] >= level > mono[i - 1]:
                return t[i - 1] + (level - mono[i - 1]) / (mono[i] - mono[i - 1]) * (t[i] - t[i - 1])
        raise SP.CharError(f"pre-driver edge never reached {level:g}")
    tl = {lv_: at(lv_) for lv_ in LEVELS}
    s = tl[0.8] - tl[0.2]
    # level 0 and 1: the first and last segments continued to the rails
    t_start = tl[0.01] - 0.01 * (tl[0.02] - tl[0.01]) / 0.01
    t_end = tl[0.999] + 0.001 * (tl[0.999] - tl[0.995]) / 0.004
    pts = [(0.0, 0.0)] + [((tl[x] - t_start) / s, x) for x in LEVELS] + [((t_end - t_start) / s, 1.0)]
    return tuple((SP.sig(a), b) for a, b in pts)


def driver(supply: str, run: Path, name: str, a: str, x: str, vsup: str) -> tuple[Path, str]:
    """The driver of an input on `supply`: (netlist file to include, instance line `name` with
    input a, output x, supply node vsup, ground 0).  Its netlist is written into run."""
    drv = DRIVER[supply]
    run.mkdir(parents=True, exist_ok=True)
    if supply == "VDD":
        return KIT_SPICE, f"{name} {x} {a} {vsup} 0 {drv}"           # sg13g2_buf_1: X A VDD VSS
    from ...cells import generate
    from ...request import make
    d = generate(make({"function": "buf", "supply": "hv", "drive": 1}))
    netlist = run / f"{drv}.sch.spice"
    text = SP.spice_of_cdl(d.circuit.cdl())
    if not netlist.exists() or netlist.read_text() != text:     # runs share it: never rewrite
        netlist.write_text(text)
    conn = {"A": a, "X": x, "VSS": "0", "SUB": "0"}
    return netlist, f"{name} {' '.join(conn.get(p, vsup) for p in d.circuit.pins)} {drv}"


@dataclass(frozen=True)
class Load:
    """What the driver drives: a cell's input pin, its other inputs at `side` (the others 0), its
    outputs at the table's smallest load.  The driven edge then carries the pin's own kickback."""
    ci: object
    pin: str
    pex: Path
    side: tuple = ()

    def lines(self, corner: str, node: str) -> list[str]:
        ci, v = self.ci, SP.volts(corner)
        src, conn = supply_sources(ci, "dut", v)
        side = dict(self.side)
        for q in ci.inputs:
            if q != self.pin:
                conn[q] = f"side_{q}"
                src.append(f"VSIDE_{q} side_{q} 0 {v[ci.pin_supply[q]] if side.get(q) else 0}")
        conn[self.pin] = node
        for o in ci.outputs:
            conn[o] = f"dut_{o}"
            src.append(f"CDUT_{o} dut_{o} 0 {loads(ci, o)[0]}p")
        return src + [inst(ci, "dut", conn)]


def description(supply: str, load: str = "the cell's input pin") -> str:
    return (f"{DRIVER[supply]} ({'kit' if supply == 'VDD' else 'Ixshift'}), {PRE_SLEW[supply]} ns ramp in, "
            f"driving {load}")


def simulate(corner: str, supply: str, run: Path, load: Load) -> Shape:
    """Run bench/char/predriver.sp for one corner and supply, the driver into `load` (a cell's
    pin); return the normalized edges.  Each edge has 2 ns; a pin too heavy for its edge to end
    in that time (a cell on request with a wide input stage, at the slow corner) is run again
    with the times doubled, up to WINDOW_TRIES times (a count: the same sequence every run)."""
    for k in range(WINDOW_TRIES):
        try:
            return _simulate(corner, supply, run, load, 2 ** k)
        except SP.CharError as e:
            if "never reached" not in str(e) or k == WINDOW_TRIES - 1:
                raise


WINDOW_TRIES = 4


def _simulate(corner: str, supply: str, run: Path, load: Load, stretch: int) -> Shape:
    v = SP.volts(corner)[supply]
    drv = DRIVER[supply]
    netlist, inst = driver(supply, run, "XDRV", "in", "out", "S")
    full = PRE_SLEW[supply] * 1e-9 / SP.SLEW_FULL
    t_r, t_f, t_end = 0.2e-9, 0.2e-9 + 2e-9 * stretch, 0.2e-9 + 4e-9 * stretch
    pex, what = load.pex, f"{load.ci.name} {load.pin}"
    dut = [f".include {netlist}"] + load.lines(corner, "out")
    deck = SP.header(f"pre-driver {drv} into {what}, {corner}", corner, pex, (netlist,)) + \
        (SP.BENCH / "predriver.sp").read_text().format(
            driver=drv, supply=supply, v=v, inst=inst, load=what, dut="\n".join(dut),
            vin=f"PWL(0 0 {t_r:.6g} 0 {t_r + full:.6g} {v} {t_f:.6g} {v} {t_f + full:.6g} 0)",
            tstop=f"{t_end:.6g}", wave=run / "wave.txt")
    SP.run_spice(deck, run, "predriver")
    rows = [[float(x) for x in ln.split()] for ln in (run / "wave.txt").read_text().splitlines() if ln.strip()]
    t, y = [r[0] for r in rows], [r[1] / v for r in rows]
    half = next(i for i, x in enumerate(t) if x >= t_f)
    return Shape(_normalize(t[:half], y[:half], True), _normalize(t[half:], y[half:], False),
                 description(supply, what))


_SHAPES: dict[tuple, Shape] = {}
_LOCKS: dict[tuple, threading.Lock] = {}
_GUARD = threading.Lock()


def shape(corner: str, supply: str, where: Path, load: Load) -> Shape:
    """The pre-driver edges at `corner` (the corner the cell runs at) for an input on `supply`,
    into `load` (a cell's pin); simulated once per process, under where/_predriver/."""
    key = (corner, supply, load.ci.name, load.pin)
    run = Path(where) / "_predriver" / f"{load.ci.name}_{load.pin}"
    with _GUARD:
        lock = _LOCKS.setdefault(key, threading.Lock())
    with lock:
        if key not in _SHAPES:
            _SHAPES[key] = simulate(key[0], supply, run, load)
        return _SHAPES[key]
