"""ngspice characterization of every cell on its extracted netlist (build/cells/<n>/<n>.pex.spice).

Procedures (after the model of stineje/CharLib: one procedure per measured quantity, writing
plain data; the Liberty writer, ixshift/views/liberty.py, only formats that data):

  arc(cell, arc, corner)   one transient per timing arc: a copy of the cell for every
                           (input slew, output load) point of the 5x5 table, each copy with its own
                           input and supply sources, so one run yields cell_rise/cell_fall,
                           rise/fall_transition, internal energy per supply and the input pin
                           capacitance (charge drawn from the input source on each edge).
  leakage(cell, corner)    one operating point with a copy per input state.

The decks are filled from the templates in bench/char/.  Results go to build/char/<corner>.json
(one file per corner, values rounded to 4 significant digits so that a rebuild gives the same
Liberty).  Run: python -m ixshift.characterize [--corners typ,slow,fast] [-j N] [cells...]

Conventions (stated once, used by the Liberty writer too):
  delays between the 50 % points of the input's and the output's own supply;
  transitions between 20 % and 80 % of the output supply; the input ramps are linear with a
  20-80 % time equal to the table's input slew (0-100 % = slew / 0.6);
  internal energy of an output edge = energy drawn from each supply pin during the half period
  that holds the edge, less V * C_load * dV_out on the output's supply for a rising output (the
  charge the load takes, which the tools count as switching power); leakage over the window is not
  subtracted (pA to nA over a few ns: below 1e-4 of the edge energies measured).
"""
from __future__ import annotations

import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .cells import Design, generate

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench" / "char"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

# corner: (model section, VDD, VDDH, temperature C)
CORNERS = {
    "typ": ("mos_tt", 1.20, 3.30, 25.0),
    "slow": ("mos_ss", 1.08, 3.00, 125.0),
    "fast": ("mos_ff", 1.32, 3.60, -40.0),
}
GROUND = "VSS"
LO_PCT, HI_PCT = 20.0, 80.0           # slew thresholds
SLEW_FULL = (HI_PCT - LO_PCT) / 100   # 20-80 % of a linear ramp
T0 = 0.1e-9                           # first input edge
TSTEP_DIV = 10                        # .tran step = fastest input ramp / TSTEP_DIV
TMAX = 10e-12                         # .tran maximum step
# first guess of the time an output needs after the input ramp to reach its rail (98 %),
# ns per pF per unit of drive; doubled and rerun when a copy has not settled
SETTLE = {"VDD": 15.0, "VDDH": 70.0}
SETTLE_CORNER = {"typ": 1.0, "slow": 2.0, "fast": 0.7}
# ngspice options: the default tolerances; the step is capped at TMAX so that 20-80 %
# transitions of 30 ps are resolved (measured on ixs_iso0_1 against reltol=1e-4 with a 1 ps
# step: transitions within 4 %, delays within 1 %; tests/test_agreement.py rechecks a point)
OPTIONS = "reltol=1e-3"

# table indices.  Input slews (ns, 20-80 %) by the supply of the input pin; output loads
# (pF) scale with the drive.  Spacing is geometric so that bilinear interpolation between
# points stays within a few per cent (tests/test_agreement.py re-simulates an off-grid point).
SLEWS = {"VDD": (0.02, 0.05, 0.12, 0.3, 0.75), "VDDH": (0.03, 0.08, 0.2, 0.5, 1.25)}
# (pF per unit of drive) by the output's supply: the thick-oxide pMOS are narrow (0.3 um) and
# slow, so 3.3 V outputs get half the range (slow corner rise transition about 2 ns at the top)
LOADS = {"VDD": (0.002, 0.005, 0.012, 0.03, 0.075), "VDDH": (0.001, 0.0025, 0.006, 0.015, 0.035)}

# function -> {output: Liberty boolean expression over the input pins}
LOGIC = {
    "inv": {"Y": "!A"},
    "buf": {"X": "A"},
    "up-shift": {"X": "A"},
    "isolate-to-0": {"X": "A & !SLEEP"},
    "isolate-to-1": {"X": "A | SLEEP"},
    "tiehi": {"HI": "1"},
    "tielo": {"LO": "0"},
}
SEQUENTIAL = {"dff"}     # characterized by ixshift/flop.py (CLK->Q, setup/hold, leakage per state)


class CharError(RuntimeError):
    pass


def evaluate(expr: str, values: dict[str, int]) -> int:
    """A Liberty expression of !, &, |, parentheses, 0/1 and pin names."""
    toks = re.findall(r"[A-Za-z_][A-Za-z_0-9]*|[01]|[!&|()]", expr)
    py = []
    for t in toks:
        py.append({"!": " not ", "&": " and ", "|": " or ", "(": "(", ")": ")"}.get(t)
                  or (t if t in "01" else str(int(values[t]))))
    return int(bool(eval("".join(py), {"__builtins__": {}}, {})))


def sig(x: float, n: int = 4) -> float:
    if x == 0 or not math.isfinite(x):
        return x
    return float(f"{x:.{n}g}")


# ---------------------------------------------------------------- what a cell is, from its design
@dataclass
class Arc:
    pin: str
    out: str
    unate: str                 # positive_unate | negative_unate
    side: dict[str, int]       # the other inputs, at values that sensitize pin -> out


@dataclass
class CellInfo:
    name: str
    function: str
    kind: str
    drive: int
    width: float               # um
    height: float
    inputs: list[str]
    outputs: list[str]
    pg: list[str]              # supply pins in port order
    ports: list[str]
    pin_supply: dict[str, str]
    used_supplies: list[str]   # supply pins some device connects to
    logic: dict[str, str] = field(default_factory=dict)
    arcs: list[Arc] = field(default_factory=list)

    @property
    def area(self) -> float:
        return round(self.width * self.height, 4)

    def states(self) -> list[dict[str, int]]:
        return [dict(zip(self.inputs, v)) for v in itertools.product((0, 1), repeat=len(self.inputs))]


def info(d: Design) -> CellInfo:
    c = d.circuit
    f = d.req.function
    row = "VDD" if d.req.supply == "lv" else "VDDH"
    pg = [p for p in c.pins if c.pininfo[p] == "B"]
    ins = [p for p in c.pins if c.pininfo[p] == "I"]
    outs = [p for p in c.pins if c.pininfo[p] == "O"]
    sup = {}
    for p in ins + outs:
        oxs = {dv.ox for dv in c.devices if (dv.g == p if p in ins else p in (dv.d, dv.s))}
        if p in ins and "lv" in oxs:
            oxs = {"lv"}        # an input on a thin-oxide gate is a 1.2 V signal (shifter inputs)
        if len(oxs) > 1:
            raise CharError(f"{c.name}: output {p} is driven by thin and thick oxide devices")
        sup[p] = {"lv": "VDD", "hv": "VDDH"}[oxs.pop()] if oxs else row
    used = [p for p in pg if any(p in (dv.d, dv.s, dv.b) for dv in c.devices)]
    ci = CellInfo(c.name, f, d.kind, d.req.drive, d.canvas.width / 1000, d.canvas.height / 1000,
                  ins, outs, pg, list(c.pins), sup, used)
    if f in SEQUENTIAL:      # pins and supplies only: the CLK->Q arc is ixshift/flop.py's
        return ci
    if outs:
        if f not in LOGIC:
            raise CharError(f"{c.name}: no logic function known for {f}")
        ci.logic = dict(LOGIC[f])
        if set(ci.logic) != set(outs):
            raise CharError(f"{c.name}: outputs {outs} differ from the function's {list(ci.logic)}")
    for out in outs:
        for pin in ins:
            others = [p for p in ins if p != pin]
            for vals in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, vals))
                lo = evaluate(ci.logic[out], {**side, pin: 0})
                hi = evaluate(ci.logic[out], {**side, pin: 1})
                if lo != hi:
                    ci.arcs.append(Arc(pin, out, "positive_unate" if hi else "negative_unate", side))
                    break
    return ci


def volts(corner: str) -> dict[str, float]:
    _, vdd, vddh, _ = CORNERS[corner]
    return {"VDD": vdd, "VDDH": vddh, "VSS": 0.0}


def slews(ci: CellInfo, pin: str) -> tuple:
    return SLEWS[ci.pin_supply[pin]]


def loads(ci: CellInfo, out: str) -> tuple:
    return tuple(sig(x * ci.drive) for x in LOADS[ci.pin_supply[out]])


# ---------------------------------------------------------------- running ngspice
def header(title: str, corner: str, pex: Path) -> str:
    section, vdd, vddh, temp = CORNERS[corner]
    return (BENCH / "header.sp").read_text().format(
        title=title, corner=corner, section=section, vdd=vdd, vddh=vddh, temp=temp, pex=pex,
        models=MODELS, options=OPTIONS)


def place_spiceinit(run: Path) -> None:
    """Put the kit's .spiceinit (it loads the PSP OSDI model) into run, atomically.

    Threads share run folders: a plain copy let one ngspice read the file while another
    thread was still writing it, and the run failed with 'Unknown model type psp103va'
    (CI, stop 7).  Copy to a private name, then rename, so a reader sees all or nothing."""
    run.mkdir(parents=True, exist_ok=True)
    dst = run / ".spiceinit"
    if dst.exists():
        return
    tmp = run / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    shutil.copy(SPICEINIT, tmp)
    os.replace(tmp, dst)


def run_spice(deck: str, run: Path, stem: str, timeout: float = 600) -> str:
    place_spiceinit(run)
    (run / f"{stem}.sp").write_text(deck)
    # ngspice links libgomp; its spinning threads, with more processes than cores, made
    # decks 40x slower (0.6 s -> 24 s measured with 3 decks on 2 cores): wait passively
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1",
               OMP_WAIT_POLICY="passive")
    r = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=run, capture_output=True, text=True,
                       env=env, timeout=timeout)
    log = r.stdout + r.stderr
    (run / f"{stem}.log").write_text(log)
    # a measurement that finds no crossing prints "Error: measure ..."; callers check for the
    # values they need.  Any other error fails the run.
    if r.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b(?!: measure)", log, re.M):
        raise CharError(f"ngspice failed on {run / stem}.sp:\n{log[-1500:]}")
    return log


def parse_meas(log: str) -> dict[str, float]:
    out = {}
    for m in re.finditer(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return out


def inst(ci: CellInfo, k, conn: dict[str, str]) -> str:
    return f"X{k} " + " ".join(conn[p] for p in ci.ports) + f" {ci.name}"


def supply_sources(ci: CellInfo, k, v: dict[str, float]) -> tuple[list[str], dict[str, str]]:
    lines, conn = [], {}
    for p in ci.pg:
        if p == GROUND:
            conn[p] = "0"
        else:
            conn[p] = f"{p}_{k}"
            lines.append(f"V{p}_{k} {p}_{k} 0 {v[p]}")
    return lines, conn


# ---------------------------------------------------------------- procedure: one timing arc
def arc_deck(ci: CellInfo, arc: Arc, corner: str, pex: Path, points, settle: float,
             nudge: float = 1.37e-12) -> tuple[str, float]:
    """points: list of (k, slew ns, load pF).  settle: ns per pF after an input edge."""
    v = volts(corner)
    vin, vout = v[ci.pin_supply[arc.pin]], v[ci.pin_supply[arc.out]]
    side_src = [f"VSIDE_{p} side_{p} 0 {v[ci.pin_supply[p]] if val else 0}" for p, val in arc.side.items()]
    copies, meas = [], []
    hmax, fmin = 0.0, 1.0
    pos = arc.unate == "positive_unate"
    # one half period for every copy: all edges fall in two bursts
    h = max(s * 1e-9 / SLEW_FULL + 0.2e-9 + settle * c / ci.drive * 1e-9 for _, s, c in points)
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
            f"VIN_{k} in_{k} 0 PWL(0 0 {T0:.6g} 0 {T0 + full:.6g} {vin} {T0 + h:.6g} {vin} "
            f"{T0 + h + full:.6g} 0)",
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
                if p == GROUND:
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
                 settle: float | None = None, stem: str | None = None) -> dict[int, dict]:
    """Run the arc deck; double the settling time until every copy's output reaches its rail
    before the next input edge.  Returns per copy: delays (ns), transitions (ns), charges (C).
    settle: ns per pF of load per unit of drive after the input ramp (first guess SETTLE)."""
    settle = settle or SETTLE[ci.pin_supply[arc.out]] * SETTLE_CORNER[corner]
    v = volts(corner)
    vout = v[ci.pin_supply[arc.out]]
    pos = arc.unate == "positive_unate"
    stem = stem or f"arc_{arc.pin}_{arc.out}"
    for attempt in range(6):
        for nudge in (1.37e-12, 7.3e-12, 23.1e-12):
            deck, tstop = arc_deck(ci, arc, corner, pex, points, settle, nudge)
            try:
                m = parse_meas(run_spice(deck, run, stem))
                break
            except CharError as e:
                if "Timestep too small" not in str(e):
                    raise
        else:
            raise CharError(f"{ci.name} {arc.pin}->{arc.out} {corner}: time step too small ({run}/{stem}.log)")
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
                            for p in ci.used_supplies if p != GROUND},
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


def char_arc(ci: CellInfo, arc: Arc, corner: str, res: dict) -> dict:
    """The tables of an arc from the per-copy results of its decks."""
    v = volts(corner)
    S, L = slews(ci, arc.pin), loads(ci, arc.out)
    pos = arc.unate == "positive_unate"
    rise_half = 0 if pos else 1           # half period holding the output's rising edge
    vin, vout = v[ci.pin_supply[arc.pin]], v[ci.pin_supply[arc.out]]
    osup = ci.pin_supply[arc.out]

    def table(f):
        return [[sig(f(res[i * len(L) + j], c)) for j, c in enumerate(L)] for i in range(len(S))]

    power = {}
    for p in ci.used_supplies:
        if p == GROUND:
            continue

        def energy(r, c, half, p=p):     # pJ
            e = -v[p] * r["q"][p][half]
            if p == osup and half == rise_half:
                # the charge the load took from this supply over the half period (C dV with
                # the output's own start and end voltages, not a full swing: the output is
                # within 2 % of its rail at the end, and the rest arrives in the next half)
                e -= c * 1e-12 * (r["vout"][half + 1] - r["vout"][half]) * v[p]
            return e * 1e12
        power[p] = {"rise": table(lambda r, c: energy(r, c, rise_half)),
                    "fall": table(lambda r, c: energy(r, c, 1 - rise_half))}
    mid = res[2 * len(L) + 0]              # middle slew, smallest load
    return {
        "pin": arc.pin, "out": arc.out, "unate": arc.unate, "side": arc.side,
        "slews": list(S), "loads": list(L),
        **delay_tables(table),
        "power": power,
        # pF: charge from the input source over its rising (falling) edge's half period / V
        "cap_rise": sig(-mid["qin"][0] / vin * 1e12), "cap_fall": sig(mid["qin"][1] / vin * 1e12),
    }



def delay_tables(table) -> dict:
    """The four NLDM tables of an arc from its simulated points (50 % delays, 20-80 %
    transitions); `table(f)` maps f(result, load) over the slew x load grid."""
    return {"cell_rise": table(lambda r, c: r["drise"]), "cell_fall": table(lambda r, c: r["dfall"]),
            "rise_transition": table(lambda r, c: r["trise"]),
            "fall_transition": table(lambda r, c: r["tfall"])}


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
        vecs += [f"i(V{p}_{k})" for p in ci.pg if p != GROUND]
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
            if p == GROUND:
                continue
            key = f"i_v{p.lower()}_{k}"
            if key not in m:
                raise CharError(f"{ci.name} leakage {corner}: no current {key} in {run}/leak.log")
            by[p] = sig(-m[key] * v[p] * 1e9)          # nW
        out.append({"state": st, "power": sig(sum(by.values())), "by_supply": by})
    return out


# ---------------------------------------------------------------- the library
def pex_of(name: str, out: Path) -> Path:
    p = Path(out).resolve() / "cells" / name / f"{name}.pex.spice"
    if not p.exists():
        raise CharError(f"{p} missing: run `make extract` (python -m ixshift.extract) first")
    return p


class Progress:
    def __init__(self, total: int, label: str):
        self.total, self.done, self.label, self.t = total, 0, label, time.time()
        self.lock = threading.Lock()
        self.tty = sys.stderr.isatty()

    def step(self, what: str):
        with self.lock:
            self.done += 1
            msg = f"[{self.done:4d}/{self.total}] {self.label} {time.time() - self.t:6.1f} s  {what}"
            if self.tty:
                print("\r" + msg[:110].ljust(110), end="" if self.done < self.total else "\n",
                      file=sys.stderr, flush=True)
            elif self.done == self.total or self.done % max(1, self.total // 10) == 0:
                print(msg, file=sys.stderr, flush=True)


def default_jobs() -> int:
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 2


def characterize(designs: list[Design], corners, out: Path, jobs: int | None = None,
                 merge: bool = False) -> dict:
    """Characterize every cell at every corner; writes build/char/<corner>.json; returns them."""
    out = Path(out)
    jobs = jobs or default_jobs()
    cis = [info(d) for d in designs]
    tasks = []     # (corner, cell, what, argument)
    for corner in corners:
        for ci in cis:
            tasks.append((corner, ci, "leak", None))
            if ci.function in SEQUENTIAL:
                tasks += [(corner, ci, "clkq", i) for i in range(len(slews(ci, "CLK")))]
                tasks += [(corner, ci, "con", (k, e, r)) for k, e in flop.KINDS
                          for r in range(len(flop.CON_SLEW_IDX))]
            for n, a in enumerate(ci.arcs):
                tasks += [(corner, ci, "arc", (n, i)) for i in range(len(slews(ci, a.pin)))]
    # longest first: constraint searches, then slow slews of the slow corner; leakage last
    rank = {"con": 0, "clkq": 1, "arc": 1, "leak": 2}

    def slew_index(tk):
        return tk[3] if tk[2] == "clkq" else tk[3][1] if tk[2] == "arc" else 0
    order = sorted(range(len(tasks)), key=lambda i: (rank[tasks[i][2]], tasks[i][1].pin_supply.get("CLK") != "VDDH",
                                                     -slew_index(tasks[i]), tasks[i][0] != "slow"))
    prog = Progress(len(tasks), f"characterize {','.join(corners)} on {jobs} jobs")

    def one(i):
        corner, ci, what, arg = tasks[i]
        pex, run = pex_of(ci.name, out), out.resolve() / "char" / corner / ci.name
        if what == "leak":
            r = flop.char_leakage(ci, corner, pex, run) if ci.function in SEQUENTIAL \
                else char_leakage(ci, corner, pex, run)
            label = "leakage"
        elif what == "clkq":
            r = flop.char_clkq_part(ci, corner, pex, run, arg)
            label = f"CLK->Q slew {arg}"
        elif what == "con":
            r = flop.char_constraint(ci, corner, pex, run, *arg)
            label = f"{arg[0]} D {arg[1]} row {arg[2]}"
        else:
            n, si = arg
            a = ci.arcs[n]
            r = char_arc_part(ci, a, corner, pex, run, si)
            label = f"{a.pin}->{a.out} slew {si}"
        prog.step(f"{corner} {ci.name} {label}")
        return i, r

    results: dict = {}
    t = time.time()
    with ThreadPoolExecutor(jobs) as ex:
        for i, r in ex.map(one, order):
            results[i] = r
    libs = {}
    for corner in corners:
        cells = []
        for ci in cis:
            idx = [i for i, tk in enumerate(tasks) if tk[0] == corner and tk[1] is ci]
            leak = next(results[i] for i in idx if tasks[i][2] == "leak")
            arcs = []
            for n, a in enumerate(ci.arcs):
                res = {}
                for i in idx:
                    if tasks[i][2] == "arc" and tasks[i][3][0] == n:
                        res.update(results[i])
                arcs.append(char_arc(ci, a, corner, res))
            if ci.function in SEQUENTIAL:
                res = {}
                for i in idx:
                    if tasks[i][2] == "clkq":
                        res.update(results[i])
                arcs.append(flop.clkq_arc(ci, corner, res))
                cons = [flop.constraint_table(ci, corner, k, e, [results[i] for i in idx if tasks[i][2] == "con"
                                                                 and tasks[i][3][:2] == (k, e)])
                        for k, e in flop.KINDS]
                cells.append(cell_record(ci, leak, arcs, cons))
            else:
                cells.append(cell_record(ci, leak, arcs))
        section, vdd, vddh, temp = CORNERS[corner]
        lib = {"corner": corner, "section": section, "voltages": volts(corner), "temperature": temp,
               "thresholds": {"delay_pct": 50.0, "slew_lower_pct": LO_PCT, "slew_upper_pct": HI_PCT},
               "cells": cells}
        path = out / "char" / f"{corner}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        if merge and path.exists():      # a subset of cells: keep the others' records
            old = json.loads(path.read_text())
            mine = {c["name"] for c in cells}
            cells += [c for c in old["cells"] if c["name"] not in mine]
            cells.sort(key=lambda c: c["name"])
        path.write_text(json.dumps(lib, indent=1, sort_keys=True) + "\n")
        libs[corner] = lib
    reruns = sum(1 for i, tk in enumerate(tasks) if tk[2] in ("arc", "clkq")
                 and max(v["attempts"] for v in results[i].values()) > 1)
    print(f"characterized {len(cis)} cells x {len(corners)} corners ({len(tasks)} decks, "
          f"{reruns} rerun with a longer window) in {time.time() - t:.1f} s on {jobs} jobs", flush=True)
    return libs


def cell_record(ci: CellInfo, leak: list[dict], arcs: list[dict], constraints=None) -> dict:
    pins = {}
    for p in ci.inputs:
        a = next((x for x in arcs if x["pin"] == p), None)
        pins[p] = {"direction": "input", "supply": ci.pin_supply[p],
                   "cap_rise": a["cap_rise"] if a else None, "cap_fall": a["cap_fall"] if a else None,
                   "max_transition": max(a["slews"]) if a else None}
        if constraints is not None and p == "D":      # flip-flop: D's capacitance from the CLK->Q decks
            a = arcs[0]
            pins[p].update(cap_rise=a["d_cap_rise"], cap_fall=a["d_cap_fall"], max_transition=max(slews(ci, p)))
    for o in ci.outputs:
        a = next((x for x in arcs if x["out"] == o), None)
        pins[o] = {"direction": "output", "supply": ci.pin_supply[o],
                   "function": "IQ" if constraints is not None else ci.logic[o],
                   "max_capacitance": max(a["loads"]) if a else None}
    return {"name": ci.name, "function": ci.function, "kind": ci.kind, "drive": ci.drive,
            "area": ci.area, "width": ci.width, "height": ci.height, "ports": ci.ports, "pg": ci.pg,
            "used_supplies": ci.used_supplies, "inputs": ci.inputs, "outputs": ci.outputs,
            "pins": pins, "arcs": arcs, "leakage": leak,
            **({"ff": {"next_state": "D", "clocked_on": "CLK"}, "constraints": constraints}
               if constraints is not None else {})}


def main(argv=None) -> int:
    import argparse
    from .request import load
    ap = argparse.ArgumentParser(prog="python -m ixshift.characterize", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib", default="library.yaml")
    ap.add_argument("--out", default="build")
    ap.add_argument("--corners", default="typ,slow,fast")
    ap.add_argument("-j", "--jobs", type=int)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    ds = [generate(r) for r in load(a.lib)]
    if a.cells:
        ds = [d for d in ds if d.circuit.name in a.cells]
    try:
        characterize(ds, [c for c in a.corners.split(",") if c], Path(a.out), a.jobs, merge=bool(a.cells))
    except CharError as e:
        print(f"characterize: {e}", file=sys.stderr)
        return 1
    return 0


from . import flop  # noqa: E402  (flop uses this module's procedures)

if __name__ == "__main__":
    sys.exit(main())


# ---------------------------------------------------------------- for the tests: once per process
_LIBRARY_CHAR: dict = {}


def library_char(designs: list[Design], out: Path, corners=tuple(CORNERS)) -> dict:
    """Extract and characterize the library into out/ once per process (tests share it)."""
    key = (str(Path(out).resolve()), tuple(corners))
    if key not in _LIBRARY_CHAR:
        from .extract import extract_library
        extract_library(designs, Path(out))
        _LIBRARY_CHAR[key] = characterize(designs, list(corners), Path(out))
    return _LIBRARY_CHAR[key]
