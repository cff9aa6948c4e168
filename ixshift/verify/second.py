"""A second simulation of Liberty entries, written apart from the characterization.

Why: every other comparison of a Liberty value with a simulation (tests/test_liberty.py's rebuild,
ixshift/verify/grid.py, the off-grid arc of tests/test_agreement.py) runs the characterization's
own procedures (ixshift/sim/procedures), so a fault in how they book a value (which output edge,
which half period, which supply, a sign, a factor, a mean for a max) is in both and cancels.
A writer that filed the rising-output energy under fall_power went through CI that way (shared
case c-power-edges).

This bench uses nothing of ixshift/sim but the ngspice runner (spice.run_spice: the kit's
.spiceinit, one thread), the models folder and spice.oxides (which MOS libraries a netlist's
devices need).  It reads what it needs from the Liberty file
itself: the corner (the model section named in the header comment, voltage_map,
nom_temperature), the input-edge driver of each supply, each pin's direction, function and
related power pin, the tables' indices; the cell is the extracted netlist
(<build>/cells/<cell>/<cell>.pex.spice), wired by its own port names.  Its decks hold one copy of
the cell each and are measured here:

- Input edges: as the Liberty's header says, the output edge of a named driver (the kit's
  sg13g2_buf_1 from the kit's netlist, or ixs_hv_buf_1 from its committed CDL) into the very pin,
  its ideal input ramp as stated, the cell's other inputs at the arc's values and its outputs at
  the table's smallest load; recorded, made monotonic, thinned to SHAPE_ERR and time-scaled so
  its 20-80 % time is the table's slew.  The arc's other inputs are found from the output's
  `function`: the values at which the output follows the pin; the sense (positive or negative)
  also comes from it and must be the file's timing_sense.
- arc(): a rising and a falling input edge, each followed by a window long enough for every
  node to settle (checked: the output within 0.1 % of its rail).  cell_rise / cell_fall from
  the pin's 50 % to the output's, transitions 20-80 %, per supply the energy -V * integral
  of its source current over the window holding that output edge, less C * V^2 of the load on a
  rising output (the load's charge is switching energy, not internal), and the pin's rise and
  fall capacitance: the charge its source gives over each edge's window, over the swing.
- A flip-flop's CLK -> Q: the clock stores 0, D rises, the clock gives Q rising, D falls, the
  clock gives Q falling; the energy of a Q edge is booked over the window of its clock's rising
  edge (up to the clock's falling edge), as README "Liberty corners" states; CLK's and D's
  capacitances from their edges' windows.
- leakage(): per `when` state of the file, a transient that sets the state (a flip-flop clocked
  into the stated Q, its clock then at the stated level) and holds it HOLD (1 ms: floating
  stack nodes settle by leakage); the power is sum(V * I) of the supplies, each current its
  mean over the last fifth.  cell_leakage_power is the mean of the states (a cell without
  inputs: its one state).
- constraint(): setup_rising / hold_rising at a table point: D's edge placed at the Liberty's
  value must pass (Q reaches the new value's 50 % no later than 1.1 x the clock-to-Q of D
  changed far from the clock, and holds it), and at the value less the search's stated
  resolution it must fail, each with MARGIN to spare.
- limits(): max_transition is the largest input slew of the pin's tables and max_capacitance the
  largest load of the output's.

compare() gives, per entry, (label, kind, Liberty value, second value) and the misses: an entry
apart by more than TOL of the larger magnitude (and more than FLOOR of its unit), a constraint
whose bracket does not hold, a table, group or state the file lacks or a supply without
internal_power that draws energy, a deck that failed or did not settle.  CI_PLAN is what CI
compares (tests/test_second.py); `make lib-second` compares the whole typical file (full_plan).
"""
from __future__ import annotations

import itertools
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ..paths import KIT_SPICE, ROOT
from ..sim.spice import MODELS, oxides, parse_meas, run_spice
from ..views.liberty import Group, floats, function_value, parse, template

# Agreement: the two simulations differ by the time step control of one deck against another,
# the window lengths and the tables' 4 significant digits.  Measured on the committed typ file
# (tests/test_second.py's set, see README "Liberty corners"): worst within 1 %.  A halved,
# doubled or swapped entry is off by far more wherever its two candidates differ by more than
# 2 TOL; tests/test_second.py requires that of the entries it uses to show a swap is caught.
TOL = 0.03
FLOOR = {"delay": 1e-3, "power": 1e-4, "leakage": 1e-5, "cap": 1e-5}   # ns, pJ, nW, pF: closer is equal
# the characterization's stated conditions (README "Liberty corners"): an input's capacitance
# is the charge its source gives over an edge of the pin's timing deck at the middle input slew
# and the smallest load ([2][0] of the arc's tables), over the swing; in a flip-flop's CLK -> Q
# decks D's edges have the second slew of the CLK -> Q table's input slews
CAP_POINT = (2, 0)
CLKQ_D_SLEW = 1
# clock-to-Q push-out of the setup/hold pass criterion, and the search's resolution by the
# flip-flop's supply at typ (README "Liberty corners": 2 x RANGE / 64, RANGE 1.2 ns on VDD and
# 2.5 ns on VDDH, scaled by the corner's settling factor: 1 at tt)
PUSHOUT = 0.10
RESOLUTION_TT = {"VDD": 2 * 1.2 / 64, "VDDH": 2 * 2.5 / 64}
MARGIN = 0.003                      # ns: the bracket's offsets stand this far outside the entry
SETTLE_TRIES = 4                    # window doublings before a deck counts as not settled
HOLD = 1e-3                         # s: a leakage state is held this long (see leakage())


class SecondError(RuntimeError):
    pass


# ---------------------------------------------------------------- what the Liberty file says
@dataclass
class Corner:
    name: str
    section: str                    # the model section, e.g. mos_tt
    volts: dict[str, float]         # voltage_map
    temp: float
    drivers: dict[str, tuple[str, float]]   # supply -> (driver cell, its input ramp 20-80 % ns)


def corner_of(text: str, lib: Group | None = None) -> Corner:
    lib = lib or parse(text)
    head = re.search(r"corner (\S+): (mos_\w+), ", text)
    if not head:
        raise SecondError("the Liberty header names no corner and model section")
    volts = {m.group(1): float(m.group(2)) for m in re.finditer(r"voltage_map \((\w+), ([-0-9.]+)\)", text)}
    drivers = {m.group(1): (m.group(2), float(m.group(3))) for m in re.finditer(
        r"Input edges on (\w+): the edge of (\S+) \((?:kit|Ixshift)\), ([0-9.]+) ns ramp in", text)}
    if not volts:
        raise SecondError("the Liberty file has no voltage_map")
    for sup in (s for s, v in volts.items() if v):
        if sup not in drivers:
            raise SecondError(f"the Liberty header states no input-edge driver for {sup}")
    return Corner(head.group(1), head.group(2), volts, float(lib.attrs["nom_temperature"]), drivers)


@dataclass
class Cell:
    name: str
    group: Group
    pins: dict[str, Group]
    pg: dict[str, str]              # pg_pin -> voltage name
    ports: list[str] = field(default_factory=list)

    def direction(self, p):
        return self.pins[p].attrs["direction"]

    @property
    def inputs(self):
        return [p for p in self.pins if self.direction(p) == "input"]

    @property
    def outputs(self):
        return [p for p in self.pins if self.direction(p) == "output"]

    def supply(self, p) -> str:
        return self.pins[p].attrs["related_power_pin"]

    def is_flop(self) -> bool:
        return bool(self.group.find("ff"))


def cell_of(lib: Group, name: str, pex: Path) -> Cell:
    g = lib.one("cell", name)
    m = re.search(rf"^\.subckt {re.escape(name)} (.*)$", pex.read_text(), re.M | re.I)
    if not m:
        raise SecondError(f"{pex}: no .subckt {name}")
    return Cell(name, g, {p.args[0]: p for p in g.find("pin")},
                {p.args[0]: p.attrs["voltage_name"] for p in g.find("pg_pin")}, m.group(1).split())


def sensitize(cell: Cell, pin: str, out: str) -> tuple[dict[str, int], str]:
    """The other inputs' values at which `out` follows `pin` (the first such assignment in name
    order), and the sense there."""
    fn = cell.pins[out].attrs["function"]
    others = sorted(p for p in cell.inputs if p != pin)
    for vals in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, vals))
        lo, hi = function_value(fn, {**side, pin: 0}), function_value(fn, {**side, pin: 1})
        if lo != hi:
            return side, "positive_unate" if hi else "negative_unate"
    raise SecondError(f"{cell.name}: {out} = {fn} never follows {pin}")


def values(g: Group) -> list[list[float]]:
    return [floats(r) for r in g.complex["values"]]


def index(g: Group, k: int) -> list[float]:
    return floats(g.complex[f"index_{k}"][0])


# ---------------------------------------------------------------- decks
def _head(title: str, corner: Corner, pex: Path, also=()) -> list[str]:
    """The models of the corner's section for the oxides the cell (and the netlists `also`)
    use, the cell, the temperature; ngspice's default reltol (1e-3) and, in the transients below,
    a 5 ps maximum step: 2 ps with reltol 1e-4 cost 40 % more CPU for the same agreement (within
    0.1 % of the worst delay and energy).  A MOS library no device uses is not read: it costs
    ngspice 0.05 to 0.12 s a start and changes nothing (the runner's spice.oxides finds them)."""
    return ([f"* Ixshift second simulation (ixshift/verify/second.py): {title}"]
            + [f".lib {MODELS}/cornerMOS{ox}.lib {corner.section}" for ox in oxides([pex, *also])]
            + [f".include {pex}", f".temp {corner.temp:g}", ".option reltol=1e-3"])


def _dut(cell: Cell, corner: Corner, nodes: dict[str, str], name: str = "XDUT") -> list[str]:
    """Supply sources V<pin> (one per supply pin, ground pins on node 0) and the instance, its
    ports wired by name; `nodes` wires the signal pins."""
    lines, conn = [], {}
    for p in cell.ports:
        if p in nodes:
            conn[p] = nodes[p]
        elif p in cell.pg:
            v = corner.volts[cell.pg[p]]
            if v == 0:
                conn[p] = "0"
            else:
                conn[p] = f"sup_{p}"
                lines.append(f"V{p} sup_{p} 0 {v:g}")
        else:
            raise SecondError(f"{cell.name}: port {p} is neither a pin nor a pg_pin of the Liberty cell")
    return lines + [f"{name} {' '.join(conn[p] for p in cell.ports)} {cell.name}"]


def _driver(corner: Corner, supply: str, run: Path) -> tuple[Path, str, list[str]]:
    """(netlist file, subcircuit name, its ports) of the driver the header names for inputs on
    `supply`: a kit cell from the kit's netlist, an Ixshift cell from its committed CDL (renamed,
    so the driver never clashes with the cell under test)."""
    name, _ = corner.drivers[supply]
    if name.startswith("sg13g2_"):
        m = re.search(rf"^\.subckt {name} (.*)$", KIT_SPICE.read_text(), re.M | re.I)
        return KIT_SPICE, name, m.group(1).split()
    cdl = (ROOT / "cells" / name / f"{name}.cdl").read_text()
    body = [("X" + ln if ln.startswith("M") else ln) for ln in cdl.splitlines() if not ln.startswith("*")]
    text = "\n".join(body).replace(f".SUBCKT {name} ", f".SUBCKT drv_{name} ") + "\n"
    run.mkdir(parents=True, exist_ok=True)
    (run / f"drv_{name}.sp").write_text(text)
    ports = re.search(rf"^\.SUBCKT drv_{name} (.*)$", text, re.M).group(1).split()
    return run / f"drv_{name}.sp", f"drv_{name}", ports


def _meas(log: str, keys: list[str], where: str) -> dict[str, float]:
    m = parse_meas(log)
    missing = [k for k in keys if k not in m]
    if missing:
        raise SecondError(f"{where}: no {', '.join(missing)} in ngspice's output")
    return m


Edge = list[tuple[float, float]]          # (time in units of the 20-80 % time, level 0..1)


def driven_edges(cell: Cell, corner: Corner, pex: Path, pin: str, side: dict[str, int], run: Path) -> tuple[Edge, Edge]:
    """The driver's rising and falling edge into `pin`, normalized (module docstring)."""
    sup = cell.supply(pin)
    v = corner.volts[sup]
    drv, sub, ports = _driver(corner, sup, run)
    ramp = corner.drivers[sup][1] / 0.6 * 1e-9        # 0-100 % of a ramp whose 20-80 % is stated
    t1, t2, t3 = 0.2e-9, 3.2e-9, 6.2e-9
    nodes = {pin: "pin"}
    lines = _head(f"{cell.name} {pin}: the input edge of {sub}", corner, pex, also=[drv]) + [f".include {drv.resolve()}"]
    for q in cell.inputs:
        if q != pin:
            nodes[q] = f"side_{q}"
            lines.append(f"VS_{q} side_{q} 0 {corner.volts[cell.supply(q)] * side.get(q, 0):g}")
    for o in cell.outputs:
        nodes[o] = f"o_{o}"
        lines.append(f"CO_{o} o_{o} 0 {smallest_load(cell, o):g}p")
    lines += _dut(cell, corner, nodes)
    dconn = {"A": "din", "X": "pin"}
    lines += [f"VDRV dsup 0 {v:g}", f"VDIN din 0 PWL(0 0 {t1:g} 0 {t1 + ramp:.6g} {v:g} {t2:g} {v:g} {t2 + ramp:.6g} 0)",
              f"XDRV {' '.join(dconn.get(p, '0' if p == 'VSS' else 'dsup') for p in ports)} {sub}",
              f".tran 0.2p {t3:g} 0 1p", ".control", "run", "wrdata edge.txt v(pin)", ".endc", ".end"]
    run_spice("\n".join(lines) + "\n", run, f"edge_{pin}")
    rows = [[float(x) for x in ln.split()] for ln in (run / "edge.txt").read_text().splitlines() if ln.strip()]
    rise = [(t, y / v) for t, y in rows if t < t2]
    fall = [(t, 1 - y / v) for t, y in rows if t >= t2]
    return _normalize(rise, f"{cell.name} {pin} rising"), _normalize(fall, f"{cell.name} {pin} falling")


def _normalize(pts: list[tuple[float, float]], what: str) -> Edge:
    """Make the level never fall, clip it to 0..1, keep it from its last 0 to its first 1, and
    measure time from the 20 % crossing in units of the 20-80 % time."""
    env, top = [], 0.0
    for t, y in pts:
        top = min(1.0, max(top, y))
        env.append((t, max(0.0, top)))
    start = max((i for i, (_, y) in enumerate(env) if y <= 0.0), default=0)
    end = next((i for i, (_, y) in enumerate(env) if y >= 1.0 - 1e-4), None)
    if end is None:
        raise SecondError(f"{what}: the driven edge never reached its rail")
    env = env[start:end + 1]

    def cross(level):
        for (ta, ya), (tb, yb) in zip(env, env[1:]):
            if ya < level <= yb:
                return ta + (level - ya) / (yb - ya) * (tb - ta)
        raise SecondError(f"{what}: no {level:.0%} crossing")
    t20, t80 = cross(0.2), cross(0.8)
    out, last = [], None
    for t, y in env:
        tau = (t - t20) / (t80 - t20)
        if last is None or y > last[1] or (t, y) == env[-1]:
            out.append((tau, y))
            last = (tau, y)
    out[-1] = (out[-1][0], 1.0)
    # the 20 % and 80 % points exactly, then each stretch between them thinned to SHAPE_ERR
    a = next(k for k, (tau, _) in enumerate(out) if tau >= 0)
    b = next(k for k, (tau, _) in enumerate(out) if tau >= 1)
    pts = out[:a] + [(0.0, 0.2)] + [p for p in out[a:b] if 0 < p[0] < 1] + [(1.0, 0.8)] + [p for p in out[b:] if p[0] > 1]
    i20, i80 = pts.index((0.0, 0.2)), pts.index((1.0, 0.8))
    return _thin(pts[:i20 + 1]) + _thin(pts[i20:i80 + 1])[1:] + _thin(pts[i80:])[1:]


SHAPE_ERR = 5e-4      # of the swing: a recorded edge's points are thinned to this (each PWL point
                      # is a breakpoint of the transient: 1000 of them made a flip-flop deck 10 s)


def _thin(pts: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """Douglas-Peucker: the fewest of `pts` (ends kept) whose polyline is within SHAPE_ERR of every
    point in level."""
    keep = {0, len(pts) - 1}
    stack = [(0, len(pts) - 1)]
    while stack:
        i, j = stack.pop()
        (ti, yi), (tj, yj) = pts[i], pts[j]
        far, k_far = 0.0, None
        for k in range(i + 1, j):
            tk, yk = pts[k]
            err = abs(yk - (yi + (yj - yi) * (tk - ti) / (tj - ti)))
            if err > far:
                far, k_far = err, k
        if k_far is not None and far > SHAPE_ERR:
            keep.add(k_far)
            stack += [(i, k_far), (k_far, j)]
    return [pts[k] for k in sorted(keep)]


def _pwl(v: float, edges: list[tuple[float, Edge, float, bool]]) -> str:
    """PWL text: 0 V (or v) before the first edge; edges (time of the 20 % point s, shape, slew
    ns, rising)."""
    first_rising = edges[0][3]
    pts = [(0.0, 0.0 if first_rising else v)]
    for t20, shape, slew, rising in edges:
        for tau, y in shape:
            t = t20 + tau * slew * 1e-9
            pts.append((t, v * y if rising else v * (1 - y)))
    for (a, _), (b, _) in zip(pts, pts[1:]):
        if b <= a:
            raise SecondError("input edges overlap")
    return "PWL(" + " ".join(f"{t:.9g} {y:.6g}" for t, y in pts) + ")"


def lead(shape: Edge, slew: float) -> float:
    """Seconds from an edge's start to its 20 % point."""
    return -shape[0][0] * slew * 1e-9


def span(shape: Edge, slew: float) -> float:
    return (shape[-1][0] - shape[0][0]) * slew * 1e-9


def _charges(cell: Cell, corner: Corner, k, t_from: float, t_to: float) -> list[str]:
    """Measurements q<pin><k>: the charge through each supply source over [t_from, t_to]."""
    return [f".meas tran q{p.lower()}{k} INTEG i(V{p}) FROM={t_from:.9g} TO={t_to:.9g}"
            for p in cell.pg if corner.volts[cell.pg[p]]]


def _energies(cell: Cell, corner: Corner, m: dict, k, edge: str, out: str, load: float) -> dict[str, float]:
    """{'<edge>_power <pin>': pJ} of an output edge from the charges q<pin><k>: -V * charge per
    supply pin, less C * V^2 of the load on the output's own supply for a rising output."""
    res = {}
    for p in cell.pg:
        v = corner.volts[cell.pg[p]]
        if not v:
            continue
        energy = -v * m[f"q{p.lower()}{k}"]
        if edge == "rise" and p == cell.supply(out):
            energy -= load * 1e-12 * v * v
        res[f"{edge}_power {p}"] = energy * 1e12
    return res


def smallest_load(cell: Cell, out: str) -> float:
    ts = cell.pins[out].find("timing")
    return min(index(t.one("cell_rise"), 2)[0] for t in ts if t.find("cell_rise"))


# ---------------------------------------------------------------- arcs
def arc(cell: Cell, corner: Corner, pex: Path, pin: str, out: str, slew: float, load: float,
        run: Path, shapes: tuple[Edge, Edge], side: dict[str, int], sense: str, stem: str) -> dict:
    """One table point of a combinational arc: {cell_rise, cell_fall, rise_transition,
    fall_transition (ns), rise_power/fall_power per supply (pJ)}."""
    vin, vout = corner.volts[cell.supply(pin)], corner.volts[cell.supply(out)]
    pos = sense == "positive_unate"
    rise_s, fall_s = shapes
    h = max(span(rise_s, slew), span(fall_s, slew)) + 2e-9
    for _ in range(SETTLE_TRIES):
        a = 0.2e-9 + lead(rise_s, slew)                   # the input's 20 % points
        b = a + h
        w0, w1, w2 = a - lead(rise_s, slew), b - lead(fall_s, slew), b + h
        nodes = {pin: "in", out: "out"}
        lines = _head(f"{cell.name} {pin}->{out} slew {slew} ns load {load} pF", corner, pex)
        for q, val in side.items():
            nodes[q] = f"side_{q}"
            lines.append(f"VS_{q} side_{q} 0 {corner.volts[cell.supply(q)] * val:g}")
        for o in cell.outputs:
            if o != out:
                nodes[o] = f"o_{o}"
                lines.append(f"CO_{o} o_{o} 0 {smallest_load(cell, o):g}p")
        lines += _dut(cell, corner, nodes)
        lines += [f"VIN in 0 {_pwl(vin, [(a, rise_s, slew, True), (b, fall_s, slew, False)])}",
                  f"CL out 0 {load:g}p", f".tran 0.5p {w2 + 1e-12:.9g} 0 5p"]
        meas = []
        for k, (ein, t_from, t_to) in enumerate((("RISE", w0, w1), ("FALL", w1, w2))):
            oe = "RISE" if pos == (ein == "RISE") else "FALL"
            lo, hi = (0.2, 0.8) if oe == "RISE" else (0.8, 0.2)
            meas += [f".meas tran d{k} TRIG v(in) VAL={vin / 2:g} {ein}=1 TARG v(out) VAL={vout / 2:g} {oe}=1",
                     f".meas tran t{k} TRIG v(out) VAL={vout * lo:g} {oe}=1 TARG v(out) VAL={vout * hi:g} {oe}=1",
                     f".meas tran s{k} TRIG v(in) VAL={vin * (0.2 if ein == 'RISE' else 0.8):g} {ein}=1 "
                     f"TARG v(in) VAL={vin * (0.8 if ein == 'RISE' else 0.2):g} {ein}=1",
                     f".meas tran v{k} FIND v(out) AT={t_to - 1e-12:.9g}"]
            meas += _charges(cell, corner, k, t_from, t_to)
            meas.append(f".meas tran qin{k} INTEG i(VIN) FROM={t_from:.9g} TO={t_to:.9g}")
        log = run_spice("\n".join(lines + meas + [".end"]) + "\n", run, stem)
        keys = [f"{x}{k}" for x in ("d", "t", "s", "v", "qin") for k in (0, 1)]
        m = _meas(log, keys, f"{run}/{stem}")
        ends = [vout if pos else 0.0, 0.0 if pos else vout]
        if all(abs(m[f"v{k}"] - ends[k]) <= 1e-3 * vout for k in (0, 1)):
            break
        h *= 2
    else:
        raise SecondError(f"{cell.name} {pin}->{out}: the output never settled ({run}/{stem}.log)")
    for k in (0, 1):
        if abs(m[f"s{k}"] * 1e9 / slew - 1) > 1e-3:
            raise SecondError(f"{cell.name} {pin}: input slew {m[f's{k}'] * 1e9:.4g} ns, not {slew} ({run}/{stem}.log)")
    # the pin's capacitance: the charge its source gives over the input's rising (falling) edge
    res = {"cap_rise": -m["qin0"] / vin * 1e12, "cap_fall": m["qin1"] / vin * 1e12}
    for k in (0, 1):
        e = "rise" if pos == (k == 0) else "fall"
        res[f"cell_{e}"] = m[f"d{k}"] * 1e9
        res[f"{e}_transition"] = m[f"t{k}"] * 1e9
        res.update(_energies(cell, corner, m, k, e, out, load))
    return res


def clkq(cell: Cell, corner: Corner, pex: Path, slew: float, load: float, run: Path,
         shapes: dict[str, tuple[Edge, Edge]], d_slew: float, stem: str) -> dict:
    """One table point of a flip-flop's CLK -> Q (module docstring)."""
    vq = corner.volts[cell.supply("Q")]
    (cr, cf), (dr, df) = shapes["CLK"], shapes["D"]
    h = max(span(cr, slew), span(cf, slew), span(dr, d_slew), span(df, d_slew)) + 2e-9
    for _ in range(SETTLE_TRIES):
        t = [0.2e-9 + n * h for n in range(8)]   # slots: CLK r, CLK f, D r, CLK r (Q r), CLK f, D f, CLK r (Q f), end
        clk = [(t[0] + lead(cr, slew), cr, slew, True), (t[1] + lead(cf, slew), cf, slew, False),
               (t[3] + lead(cr, slew), cr, slew, True), (t[4] + lead(cf, slew), cf, slew, False),
               (t[6] + lead(cr, slew), cr, slew, True)]
        d = [(t[2] + lead(dr, d_slew), dr, d_slew, True), (t[5] + lead(df, d_slew), df, d_slew, False)]
        lines = _head(f"{cell.name} CLK->Q slew {slew} ns load {load} pF", corner, pex)
        lines += _dut(cell, corner, {"CLK": "clk", "D": "d", "Q": "q"})
        lines += [f"VCLK clk 0 {_pwl(vq, clk)}", f"VD d 0 {_pwl(vq, d)}", f"CL q 0 {load:g}p",
                  f".tran 0.5p {t[7]:.9g} 0 5p"]
        meas = []
        for k, slot in ((0, 3), (1, 6)):
            e = "RISE" if k == 0 else "FALL"
            lo, hi = (0.2, 0.8) if k == 0 else (0.8, 0.2)
            meas += [f".meas tran d{k} TRIG v(clk) VAL={vq / 2:g} TD={t[slot]:.9g} RISE=1 TARG v(q) VAL={vq / 2:g} TD={t[slot]:.9g} {e}=1",
                     f".meas tran t{k} TRIG v(q) VAL={vq * lo:g} TD={t[slot]:.9g} {e}=1 TARG v(q) VAL={vq * hi:g} TD={t[slot]:.9g} {e}=1",
                     f".meas tran v{k} FIND v(q) AT={t[slot + 1] - 1e-12:.9g}"]
            meas += _charges(cell, corner, k, t[slot], t[slot + 1])
        meas.append(f".meas tran v2 FIND v(q) AT={t[3] - 1e-12:.9g}")
        for src, slot in (("clk", 3), ("clk", 4), ("d", 2), ("d", 5)):      # the pins' edges
            meas.append(f".meas tran q{src}{slot} INTEG i(V{src.upper()}) FROM={t[slot]:.9g} TO={t[slot + 1]:.9g}")
        log = run_spice("\n".join(lines + meas + [".end"]) + "\n", run, stem)
        m = _meas(log, [f"{x}{k}" for x in ("d", "t", "v") for k in (0, 1)] + ["v2"], f"{run}/{stem}")
        if abs(m["v0"] - vq) <= 1e-3 * vq and abs(m["v1"]) <= 1e-3 * vq and abs(m["v2"]) <= 1e-3 * vq:
            break
        h *= 2
    else:
        raise SecondError(f"{cell.name} CLK->Q: Q never settled ({run}/{stem}.log)")
    if any(k not in m for k in ("qclk3", "qclk4", "qd2", "qd5")):
        raise SecondError(f"{cell.name} CLK->Q: no pin charge in ngspice's output ({run}/{stem}.log)")
    res = {"CLK cap_rise": -m["qclk3"] / vq * 1e12, "CLK cap_fall": m["qclk4"] / vq * 1e12,
           "D cap_rise": -m["qd2"] / vq * 1e12, "D cap_fall": m["qd5"] / vq * 1e12}
    for k, e in ((0, "rise"), (1, "fall")):
        res[f"cell_{e}"] = m[f"d{k}"] * 1e9
        res[f"{e}_transition"] = m[f"t{k}"] * 1e9
        res.update(_energies(cell, corner, m, k, e, "Q", load))
    return res


# ---------------------------------------------------------------- leakage
def state_of(when: str) -> dict[str, int]:
    """'!A & SLEEP' -> {'A': 0, 'SLEEP': 1}."""
    out = {}
    for term in when.split("&"):
        term = term.strip()
        if not re.fullmatch(r"!?[A-Za-z_]\w*", term):
            raise SecondError(f"when {when!r}: not a conjunction of pins")
        out[term.lstrip("!")] = 0 if term.startswith("!") else 1
    return out


def leakage(cell: Cell, corner: Corner, pex: Path, state: dict[str, int], run: Path, stem: str) -> float:
    """nW drawn from the supplies in `state`: the mean over the last fifth of HOLD."""
    # currents of a few pA (ixs_hv_dff_1: 0.7 pA): below ngspice's default abstol (1 pA), at
    # which the transient's currents are only that exact (a state read 2.7 % off at reltol 1e-3)
    lines = _head(f"{cell.name} leakage {state}", corner, pex) + [".option reltol=1e-4 abstol=1e-15"]
    nodes = {o: f"o_{o}" for o in cell.outputs}
    flop = cell.is_flop()
    for p in cell.inputs:
        v = corner.volts[cell.supply(p)]
        nodes[p] = f"in_{p}"
        if flop and p == "CLK":      # a rising edge stores D, then CLK goes to the state's level
            end = v * state["CLK"]
            lines.append(f"VIN_{p} in_{p} 0 PWL(0 0 1n 0 1.02n {v:g} 3n {v:g} 3.02n {end:g})")
        else:
            val = state["Q"] if flop and p == "D" else state[p]
            lines.append(f"VIN_{p} in_{p} 0 {v * val:g}")
    lines += _dut(cell, corner, nodes) + [f".tran 10p {HOLD:g} 0 {HOLD / 50:g}"]
    sup = [p for p in cell.pg if corner.volts[cell.pg[p]]]
    # the mean over the last fifth of HOLD: a single time point carries the step control's
    # capacitive currents (a flip-flop read 2 uA at 20 ns where its leakage is 0.3 nW), and
    # the stack nodes of a clocked inverter that is off (the flip-flops' feedback) float and
    # settle by leakage alone, over microseconds (at 20 ns one state read 3.8 nW, not 0.29)
    meas = [f".meas tran i{p.lower()} AVG i(V{p}) FROM={0.8 * HOLD:g} TO={HOLD:g}" for p in sup]
    for o in cell.outputs:
        meas.append(f".meas tran vo_{o.lower()} FIND v(o_{o}) AT={HOLD:g}")
    log = run_spice("\n".join(lines + meas + [".end"]) + "\n", run, stem)
    m = _meas(log, [f"i{p.lower()}" for p in sup] + [f"vo_{o.lower()}" for o in cell.outputs], f"{run}/{stem}")
    if flop:
        vq = corner.volts[cell.supply("Q")]
        if abs(m["vo_q"] - vq * state["Q"]) > 0.05 * vq:
            raise SecondError(f"{cell.name}: Q is {m['vo_q']:.3g} V, not the state's {state['Q']} ({run}/{stem}.log)")
    return sum(-corner.volts[cell.pg[p]] * m[f"i{p.lower()}"] for p in sup) * 1e9


# ---------------------------------------------------------------- setup / hold
def _t50(shape: Edge) -> float:
    """The 50 % point of a normalized edge, in units of its 20-80 % time from its 20 % point."""
    for (ta, ya), (tb, yb) in zip(shape, shape[1:]):
        if ya < 0.5 <= yb:
            return ta + (0.5 - ya) / (yb - ya) * (tb - ta)
    raise SecondError("edge without a 50 % point")


def constraint(cell: Cell, corner: Corner, pex: Path, kind: str, edge: str, d_slew: float, clk_slew: float,
               offsets: list[float], run: Path, shapes: dict[str, tuple[Edge, Edge]], stem: str) -> list[bool]:
    """Does D's `edge` at each offset (ns) pass the criterion?  Setup: Q holds the old value, D
    changes to the new one `offset` before the clock's 50 % point, and Q must take it.  Hold: Q
    holds the new value, D goes back to the old one well before the clock, whose edge must then
    store the old value, and D's `edge` comes `offset` after that 50 % point.  One deck: the
    reference copy (D's edge FAR away) and a copy per offset; Q carries the table's second load
    (README "Liberty corners")."""
    vq = corner.volts[cell.supply("Q")]
    load = sorted({x for t in cell.pins["Q"].find("timing") for x in index(t.one("cell_rise"), 2)})[1]
    (cr, cf), (dr, df) = shapes["CLK"], shapes["D"]
    new = 1 if edge == "rise" else 0
    old = 1 - new
    far = 2.0
    t0 = 0.2e-9 + max(lead(x, clk_slew) for x in (cr, cf))       # the first clock edge's 20 % point
    h = max(span(cr, clk_slew), span(cf, clk_slew), span(dr, d_slew), span(df, d_slew)) + 2e-9
    c20 = t0 + 3 * h                                   # the clock edge under test, its 20 % point
    c50 = c20 + _t50(cr) * clk_slew * 1e-9
    clk = [(t0, cr, clk_slew, True), (t0 + h, cf, clk_slew, False), (c20, cr, clk_slew, True)]

    def d_edge(t50, to):
        shape = dr if to else df
        return (t50 - _t50(shape) * d_slew * 1e-9, shape, d_slew, bool(to))
    q_before, q_after = (old, new) if kind == "setup" else (new, old)
    tend = c50 + far * 1e-9 + h
    lines = _head(f"{cell.name} {kind} D {edge}, D slew {d_slew} ns, CLK slew {clk_slew} ns", corner, pex)
    lines += _dut(cell, corner, {"CLK": "c", "D": "d", "Q": "q"})[:-1]       # the supply sources
    meas = []
    for k, x in enumerate([far] + list(offsets)):
        if kind == "setup":
            d = [d_edge(c50 - x * 1e-9, new)]
        else:
            d = [d_edge(t0 + 1.5 * h, old), d_edge(c50 + x * 1e-9, new)]
        lines += [f"* copy {k}: offset {x:.6g} ns",
                  _dut(cell, corner, {"CLK": f"c{k}", "D": f"d{k}", "Q": f"q{k}"}, f"XDUT{k}")[-1],
                  f"VCLK{k} c{k} 0 {_pwl(vq, clk)}", f"VD{k} d{k} 0 {_pwl(vq, d)}", f"CL{k} q{k} 0 {load:g}p"]
        e = "RISE" if q_after else "FALL"
        meas += [f".meas tran tq{k} WHEN v(q{k})={vq / 2:g} TD={c50:.9g} {e}=1",
                 f".meas tran vb{k} FIND v(q{k}) AT={c20 - lead(cr, clk_slew):.9g}",
                 f".meas tran ve{k} FIND v(q{k}) AT={tend:.9g}"]
    lines.append(f".tran 0.5p {tend + 1e-12:.9g} 0 5p")
    log = run_spice("\n".join(lines + meas + [".end"]) + "\n", run, stem)
    m = parse_meas(log)
    for k in range(len(offsets) + 1):
        if abs(m.get(f"vb{k}", -1.0) - vq * q_before) > 0.1 * vq:
            raise SecondError(f"{cell.name} {kind} {edge}: copy {k} did not hold Q before the edge ({run}/{stem}.log)")
    if "tq0" not in m or abs(m["ve0"] - vq * q_after) > 0.1 * vq:
        raise SecondError(f"{cell.name} {kind} {edge}: the reference copy failed ({run}/{stem}.log)")
    ref = m["tq0"] - c50
    return [f"tq{k}" in m and m[f"tq{k}"] - c50 <= (1 + PUSHOUT) * ref and abs(m[f"ve{k}"] - vq * q_after) <= 0.1 * vq
            for k in range(1, len(offsets) + 1)]


# ---------------------------------------------------------------- the comparison
def _close(kind: str, lib: float, sim: float) -> tuple[bool, float]:
    big = max(abs(lib), abs(sim))
    rel = abs(lib - sim) / big if big else 0.0
    return rel <= TOL or abs(lib - sim) <= FLOOR[kind], rel


def _template_vars(lib: Group, g: Group) -> tuple[str, str]:
    t = template(lib, g)
    if t is None or t.name != "lu_table_template":
        raise SecondError(f"no lu_table_template {g.args[:1]}")
    return t.attrs["variable_1"], t.attrs["variable_2"]


@dataclass
class Plan:
    """What to compare in one file: arcs {cell: [(pin, out)]}, flip-flops (CLK -> Q at the table
    points, setup/hold at the constraint points), cells whose leakage states are compared, the
    table points (slew index, load index), the constraint points (D slew index, CLK slew index)
    and cells whose input capacitances are compared (at CAP_POINT)."""
    arcs: dict[str, list[tuple[str, str]]]
    flops: list[str]
    leakage: list[str]
    points: list[tuple[int, int]]
    con_points: list[tuple[int, int]]
    caps: list[str] = field(default_factory=list)


def compare(text: str, plan: Plan, build: Path, run: Path, jobs: int = 1) -> tuple[list[tuple], list[str]]:
    """Every entry of `plan` in the Liberty `text` against this bench.  Returns (entries: (label,
    kind, Liberty value, second value), misses)."""
    from concurrent.futures import ThreadPoolExecutor
    lib = parse(text)
    corner = corner_of(text, lib)
    build, run = Path(build).resolve(), Path(run).resolve()
    misses: list[str] = []
    entries: list[tuple] = []
    tasks = []
    cells = sorted(set(plan.arcs) | set(plan.flops) | set(plan.leakage) | set(plan.caps))
    got = {}
    for n in cells:
        pex = build / "cells" / n / f"{n}.pex.spice"
        try:
            got[n] = cell_of(lib, n, pex)
        except (ValueError, KeyError, OSError, SecondError) as e:
            misses.append(f"{n}: {e!r}")
    for n, arcs in plan.arcs.items():
        for pin, out in arcs:
            tasks.append(("arc", n, (pin, out)))
    tasks += [("clkq", n, None) for n in plan.flops] + [("con", n, None) for n in plan.flops]
    tasks += [("leak", n, None) for n in plan.leakage] + [("caps", n, None) for n in plan.caps]

    def one(task):
        what, n, arg = task
        if n not in got:
            return task, [], []
        try:
            # a folder per task: tasks of one cell run side by side, and two of them write decks
            # and edge files of the same names (a flip-flop's driven edges in clkq, caps and con;
            # an arc's point in arc and caps): one folder for the cell let a task read another's
            # half-written edge.txt ("the driven edge never reached its rail", CI on 2 cores)
            return (task,) + _task(lib, corner, got[n], build / "cells" / n / f"{n}.pex.spice",
                                   run / n / "_".join([what, *(arg or ())]), plan, what, arg)
        except (SecondError, ValueError, KeyError, IndexError, StopIteration, OSError, RuntimeError,
                subprocess.SubprocessError) as e:
            return task, [], [f"{n} {what} {arg or ''}: {e}"]
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        for _, es, ms in ex.map(one, tasks):
            entries += es
            misses += ms
    for n in cells:
        if n in got:
            misses += limits(got[n], lib)
    for label, kind, a, b in entries:
        if kind == "constraint":              # b: [passes just above the entry, passes below]
            continue
        ok, rel = _close(kind, a, b)
        if not ok:
            misses.append(f"{label}: Liberty {a:.4g}, second {b:.4g} ({100 * rel:.1f} % apart, TOL {100 * TOL:g} %)")
    return entries, misses


def _task(lib, corner, cell: Cell, pex: Path, run: Path, plan: Plan, what: str, arg):
    es, ms = [], []
    n = cell.name
    if what == "arc":
        pin, out = arg
        (t,) = [t for t in cell.pins[out].find("timing") if t.attrs["related_pin"] == pin]
        side, sense = sensitize(cell, pin, out)
        if t.attrs.get("timing_sense") != sense:
            ms.append(f"{n} {pin}->{out}: timing_sense {t.attrs.get('timing_sense')}, the function gives {sense}")
        shapes = driven_edges(cell, corner, pex, pin, side, run / f"edge_{pin}_{out}")
        powers = {g.attrs["related_pg_pin"]: g for g in cell.pins[out].find("internal_power")
                  if g.attrs["related_pin"] == pin}
        for i, j in plan.points:
            g = t.one("cell_rise")
            s, c = index(g, 1)[i], index(g, 2)[j]
            r = arc(cell, corner, pex, pin, out, s, c, run, shapes, side, sense, f"arc_{pin}_{out}_{i}_{j}")
            es += _entries(f"{n} {pin}->{out} [{i}][{j}]", t, powers, r, i, j, ms)
    elif what == "clkq":
        t = clkq_timing(cell)
        d_slew = index(t.one("cell_rise"), 1)[CLKQ_D_SLEW]
        shapes = flop_shapes(cell, corner, pex, run)
        powers = {g.attrs["related_pg_pin"]: g for g in cell.pins["Q"].find("internal_power")
                  if g.attrs["related_pin"] == "CLK"}
        for i, j in plan.points:
            g = t.one("cell_rise")
            s, c = index(g, 1)[i], index(g, 2)[j]
            r = clkq(cell, corner, pex, s, c, run, shapes, d_slew, f"clkq_{i}_{j}")
            es += _entries(f"{n} CLK->Q [{i}][{j}]", t, powers, r, i, j, ms)
    elif what == "caps":
        i, j = CAP_POINT
        if cell.is_flop():
            g = clkq_timing(cell).one("cell_rise")
            r = clkq(cell, corner, pex, index(g, 1)[i], index(g, 2)[j], run, flop_shapes(cell, corner, pex, run),
                     index(g, 1)[CLKQ_D_SLEW], f"clkq_{i}_{j}")
            got = {p: (r[f"{p} cap_rise"], r[f"{p} cap_fall"]) for p in ("CLK", "D")}
        else:
            got = {}
            for p in cell.inputs:
                out, t = next(((o, t) for o in cell.outputs for t in cell.pins[o].find("timing")
                               if t.attrs["related_pin"] == p), (None, None))
                if t is None:
                    continue                # a miss below
                side, sense = sensitize(cell, p, out)
                g = t.one("cell_rise")
                r = arc(cell, corner, pex, p, out, index(g, 1)[i], index(g, 2)[j], run,
                        driven_edges(cell, corner, pex, p, side, run / f"edge_{p}_{out}"), side, sense,
                        f"arc_{p}_{out}_{i}_{j}")
                got[p] = (r["cap_rise"], r["cap_fall"])
        for p in cell.inputs:
            if p not in got:
                ms.append(f"{n} {p}: no timing arc to measure its capacitance on")
                continue
            a = cell.pins[p].attrs
            for k, x in (("rise_capacitance", got[p][0]), ("fall_capacitance", got[p][1]),
                         ("capacitance", sum(got[p]) / 2)):
                if k not in a:
                    ms.append(f"{n} {p}: no {k}")
                    continue
                es.append((f"{n} {p} {k}", "cap", float(a[k]), x))
    elif what == "con":
        shapes = flop_shapes(cell, corner, pex, run)
        res = RESOLUTION_TT[cell.supply("Q")] if corner.name.startswith("tt_") else None
        if res is None:
            raise SecondError("constraints are compared at tt only (the search's resolution there)")
        for t in cell.pins["D"].find("timing"):
            kind = t.attrs["timing_type"].split("_")[0]
            for e in ("rise", "fall"):
                g = t.one(f"{e}_constraint")
                v1, v2 = _template_vars(lib, g)
                if (v1, v2) != ("constrained_pin_transition", "related_pin_transition"):
                    raise SecondError(f"{g.args[0]}: axes {v1}, {v2}")
                for i, j in plan.con_points:
                    x0 = values(g)[i][j]
                    ok = constraint(cell, corner, pex, kind, e, index(g, 1)[i], index(g, 2)[j],
                                    [x0 + MARGIN, x0 - res - MARGIN], run, shapes,
                                    f"{kind}_{e}_{i}_{j}_{x0:g}")     # a deck per entry value: each stays read
                    es.append((f"{n} {kind} D {e} [{i}][{j}] {x0:g} ns", "constraint", x0, ok))
                    if ok != [True, False]:
                        ms.append(f"{n} {kind}_rising {e}_constraint [{i}][{j}] = {x0:g} ns: "
                                  f"{'fails' if not ok[0] else 'passes'} at {x0 + MARGIN if not ok[0] else x0 - res - MARGIN:.4g} ns"
                                  f" (must pass at the entry + {MARGIN * 1e3:g} ps and fail {res * 1e3:.1f} + {MARGIN * 1e3:g} ps below it)")
    elif what == "leak":
        states = cell.group.find("leakage_power")
        if not cell.inputs:         # no states: cell_leakage_power is the one static power
            p = leakage(cell, corner, pex, {}, run, "leak")
            es.append((f"{n} cell_leakage_power (no inputs)", "leakage", float(cell.group.attrs["cell_leakage_power"]), p))
            if states:
                ms.append(f"{n}: leakage_power states, but no inputs")
            return es, ms
        if not states:
            ms.append(f"{n}: no leakage_power states")
        vals = []
        for g in states:
            st = state_of(g.attrs["when"])
            if set(st) != set(cell.inputs) | ({"Q"} if cell.is_flop() else set()):
                ms.append(f"{n}: when {g.attrs['when']!r} does not name every input")
                continue
            p = leakage(cell, corner, pex, st, run, "leak_" + "_".join(f"{k}{v}" for k, v in sorted(st.items())))
            vals.append(p)
            es.append((f"{n} leakage_power when {g.attrs['when']}", "leakage", float(g.attrs["value"]), p))
        if vals:
            es.append((f"{n} cell_leakage_power (mean of the states)", "leakage",
                       float(cell.group.attrs["cell_leakage_power"]), sum(vals) / len(vals)))
    return es, ms


def _entries(label, t: Group, powers: dict[str, Group], r: dict, i: int, j: int, ms: list[str]) -> list[tuple]:
    es = []
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        es.append((f"{label} {k}", "delay", values(t.one(k))[i][j], r[k]))
    sim_sup = {k.split()[1] for k in r if "_power " in k}
    for p, g in sorted(powers.items()):
        for e in ("rise", "fall"):
            key = f"{e}_power {p}"
            if key not in r:
                ms.append(f"{label}: internal_power for {p}, which the cell does not connect")
                continue
            es.append((f"{label} {key}", "power", values(g.one(f"{e}_power"))[i][j], r[key]))
    # a supply without internal_power groups must draw no energy over a rise and a fall: a pin
    # the devices do not use (an hv cell's VDD rail) still passes coupling charge back and forth
    # (ixs_hv_buf_1's VDD: +-1.2e-4 pJ per edge, 1e-7 pJ net at typ [2][2])
    for p in sorted(sim_sup - set(powers)):
        net = r[f"rise_power {p}"] + r[f"fall_power {p}"]
        if abs(net) > FLOOR["power"]:
            ms.append(f"{label}: no internal_power for {p}, which gives {r[f'rise_power {p}']:.4g} + "
                      f"{r[f'fall_power {p}']:.4g} = {net:.4g} pJ over a rise and a fall")
    return es


def clkq_timing(cell: Cell) -> Group:
    return next(t for t in cell.pins["Q"].find("timing") if t.attrs.get("timing_type") == "rising_edge")


def flop_shapes(cell: Cell, corner: Corner, pex: Path, run: Path) -> dict[str, tuple[Edge, Edge]]:
    """CLK's driven edges with D low, D's with CLK low."""
    return {p: driven_edges(cell, corner, pex, p, {q: 0}, run / f"edge_{p}")
            for p, q in (("CLK", "D"), ("D", "CLK"))}


def limits(cell: Cell, lib: Group) -> list[str]:
    """max_transition of each input = the largest input slew of the tables it is an axis of;
    max_capacitance of each output = the largest load of its tables."""
    ms = []
    for p, g in cell.pins.items():
        if g.attrs["direction"] == "input":
            slews = [index(t.one("cell_rise"), 1)[-1] for o in cell.outputs for t in cell.pins[o].find("timing")
                     if t.attrs["related_pin"] == p and t.find("cell_rise")]
            for q, qg in cell.pins.items():     # constraint tables of p (constrained) or against p
                for t in qg.find("timing"):
                    if not t.find("rise_constraint") or p not in (q, t.attrs["related_pin"]):
                        continue
                    tab = t.one("rise_constraint")
                    var = _template_vars(lib, tab)[0 if q == p else 1]
                    slews.append(index(tab, 1 if var == "constrained_pin_transition" else 2)[-1])
            if not slews:
                continue
            want = max(slews)
            have = float(g.attrs.get("max_transition", "nan"))
            if have != want:
                ms.append(f"{cell.name} {p}: max_transition {have:g}, the largest slew of its tables is {want:g}")
        elif g.attrs["direction"] == "output":
            loads = [index(t.one("cell_rise"), 2)[-1] for t in g.find("timing") if t.find("cell_rise")]
            if loads:
                have = float(g.attrs.get("max_capacitance", "nan"))
                if have != max(loads):
                    ms.append(f"{cell.name} {p}: max_capacitance {have:g}, the largest load of its tables is {max(loads):g}")
    return ms


# ---------------------------------------------------------------- what is compared
# CI (tests/test_second.py), in the typical file, which CI also rebuilds whole: shared case
# c-power-edges's arcs (ixs_iso0_1, ixs_lsup_1) at its point [2][2], with an inverter (negative
# sense, one supply), a 3.3 V buffer (the 3.3 V driver; VDD unused) and a flip-flop; the
# flip-flop's setup and hold at the fastest slews; leakage of a two-input cell and of the
# flip-flop; input capacitances of three cells; limits of every cell
CI_PLAN = Plan(
    arcs={"ixs_iso0_1": [("A", "X"), ("SLEEP", "X")], "ixs_lsup_1": [("A", "X")],
          "ixs_lv_inv_1": [("A", "Y")], "ixs_hv_buf_1": [("A", "X")]},
    flops=["ixs_lv_dff_1"], leakage=["ixs_iso0_1", "ixs_lv_dff_1"],
    points=[(2, 2)], con_points=[(0, 0)], caps=["ixs_iso0_1", "ixs_lsup_1", "ixs_lv_dff_1"])
CI_FILE = "tt_025C_1v20_3v30"


def full_plan(text: str) -> Plan:
    """`make lib-second`: every arc of every cell of the file at three points of its tables'
    diagonal, every flip-flop's setup and hold at the constraint tables' diagonal, every cell's
    leakage states and input capacitances."""
    lib = parse(text)
    arcs, flops, leak, caps = {}, [], [], []
    for c in lib.find("cell"):
        n = c.args[0]
        pins = c.find("pin")
        if not pins:
            continue
        leak.append(n)
        caps.append(n)
        if c.find("ff"):
            flops.append(n)
            continue
        arcs[n] = [(t.attrs["related_pin"], o.args[0]) for o in pins if o.attrs["direction"] == "output"
                   for t in o.find("timing")]
    return Plan(arcs, flops, leak, [(0, 0), (2, 2), (4, 4)], [(0, 0), (1, 1), (2, 2)], caps)


def worst(entries: list[tuple]) -> dict[str, tuple[float, str]]:
    """Per kind, the largest relative difference and its entry (constraints aside; a pair
    whose values are both smaller than FLOOR counts as equal)."""
    out: dict[str, tuple[float, str]] = {}
    for label, kind, a, b in entries:
        if kind == "constraint":
            continue
        rel = _close(kind, a, b)[1] if max(abs(a), abs(b)) > FLOOR[kind] else 0.0
        if kind not in out or rel > out[kind][0]:
            out[kind] = (rel, label)
    return out


def main(argv=None) -> int:
    """Compare one committed Liberty file with this bench (`make lib-second`: every cell of the
    typical file, after `make extract`); print every miss; exit 1 on any."""
    from ..cmdline import parser, run as run_step, verdict, worst_text
    from ..progress import jobs as jobs_knob
    from ..views.liberty import lib_path
    ap = parser("ixshift.verify.second", __doc__, lib=None, jobs=True)
    ap.add_argument("--file", default=CI_FILE, help="the corner of the lib/ file to compare")
    ap.add_argument("--plan", choices=("full", "ci"), default="full")
    a = ap.parse_args(argv)

    def go() -> int:
        import time
        t0 = time.time()
        text = lib_path(ROOT / "lib", a.file).read_text()
        plan = full_plan(text) if a.plan == "full" else CI_PLAN
        entries, misses = compare(text, plan, Path(a.out), Path(a.out) / "second" / a.file, jobs_knob(a.jobs))
        n_con = sum(1 for e in entries if e[1] == "constraint")
        return verdict(f"{len(entries) - n_con} entries and {n_con} constraints of {a.file} compared; worst: "
                       f"{worst_text(worst(entries))}", misses, f"; {time.time() - t0:.0f} s on {jobs_knob(a.jobs)} jobs")
    return run_step("second", go, SecondError, OSError, ValueError)


if __name__ == "__main__":
    import sys
    sys.exit(main())
