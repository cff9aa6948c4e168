"""`make compare`: our output-driving logic cells, on their EXTRACTED netlists, beside the kit's
nearest sg13g2_stdcell buffer / inverter (matched by drive; sg13g2_dfrbpq_1 for the flip-flops)
on the SAME ngspice bench, in the same run.  Writes reports/compare.md; raw decks, logs and
build/compare/results.json go to build/compare/ (ignored).

Bench (bench/compare/*.sp):
  * one ideal linear input ramp, 20-80 % = SLEW (0.0966 ns, an index point of the kit's Liberty
    tables), swinging the input pin's own supply; delays between the 50 % points of the
    input's and the output's supply (tpLH = output rising, tpHL = output falling);
  * two loads: 4 fF, and fanout-4 = 4 x the input capacitance of the kit's sg13g2_inv_1,
    measured first in the same run at the same corner (charge from the input source over an
    edge / swing, mean of rise and fall, output loaded with 4 fF);
  * clamps pass data with SLEEP held at 0; only the data arc A -> X is timed;
  * leakage: static power sum(V * I) over the supplies, mean over all input states (a static
    copy of the cell per state in the same deck, current averaged over the last LEAK_WIN);
    flip-flops: two static copies, clock low, D = Q = 0 and D = Q = 1 (the stored state set by
    .ic on the node equal to Q, checked at the end of the run).  Currents of a copy that has
    switched are not used: the kit's flip-flop still drew 1 nA 20 ns after a clock edge
    against 0.4 nA static (measured while writing this);
  * area from the LEF SIZE (lef/ixshift.lef, the kit's sg13g2_stdcell.lef).
Our netlists: build/cells/<n>/<n>.pex.spice (python -m ixshift.sim.extract: Magic C extraction
with coupling).  The kit's netlist is its schematic SPICE
($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, included in place):
it has no wiring parasitics.
Corners: typ = tt_025C_1v20_3v30 (mos_tt, VDD 1.20, VDDH 3.30, 25 C); slow = ss_125C_1v08_3v00
(mos_ss, 1.08 / 3.00, 125 C) (ixshift/corners.py).

Run: python -m ixshift.reports.compare [--out build] [--corners typ,slow] [-j N] [--report PATH] [cells...]
"""
from __future__ import annotations

import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..progress import jobs as jobs_knob
from ..sim.spice import parse_meas, run_spice

from ..corners import spec
from ..paths import KIT, KIT_SPICE, KIT_STD, ROOT
BENCH = ROOT / "bench" / "compare"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
KIT_LEF = KIT_STD / "lef" / "sg13g2_stdcell.lef"
KIT_LIB_TYP = KIT_STD / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
OUR_LEF = ROOT / "lef" / "ixshift.lef"

# corner: (model section, VDD, VDDH, temperature C)
CORNERS = {c: spec(c) for c in ("typ", "slow")}     # short names of ixshift/corners.py
SLEW = 0.0966e-9          # s, 20-80 % of the input ramp
FULL = SLEW / 0.6         # 0-100 % of the linear ramp
T0 = 0.2e-9               # first input edge
C4 = 4e-15                # F
CIN_REF = "sg13g2_inv_1"  # the fanout-4 unit
# half period (s) of the combinational benches per corner; doubled and rerun while an output
# has not settled within 2 % of its rail before the next edge
HALF = {"typ": 2.0e-9, "slow": 4.0e-9}
LEAK_WIN = 0.5e-9
OUR_CELLS = re.compile(r"^ixs_(lv_inv_[124]|lv_buf_[124]|hv_inv_\d+|hv_buf_\d+|iso0_\d+|iso1_\d+"
                       r"|lsup_\d+|lv_dff_1|hv_dff_1)$")


class CompareError(RuntimeError):
    pass


@dataclass
class Dut:
    name: str
    netlist: Path
    ports: list[str]
    pin: str                        # data input (flip-flop: D)
    out: str
    inverting: bool
    supplies: list[str]             # non-ground supply pins
    pin_supply: dict[str, str]      # pin -> VDD | VDDH
    side: dict[str, int] = field(default_factory=dict)   # other inputs, held static
    clock: str | None = None        # flip-flops
    inputs: list[str] = field(default_factory=list)      # every input (leakage states)
    kit: bool = False
    state: str | None = None        # flip-flops: the node (port, or internal net of the subckt)
                                    # that equals Q in a held state; .ic steers the leakage copies

    @property
    def seq(self) -> bool:
        return self.clock is not None


def default_jobs() -> int:
    return jobs_knob()


def volts(corner: str) -> dict[str, float]:
    _, vdd, vddh, _ = CORNERS[corner]
    return {"VDD": vdd, "VDDH": vddh, "VSS": 0.0}


def fmt(x: float) -> str:
    return f"{x:.6g}"


# ---------------------------------------------------------------- the cells
def subckt_ports(text: str, name: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise CompareError(f"no .subckt {name}")
    return m.group(1).split()


def our_dut(d, out: Path) -> Dut:
    from ..sim.cellinfo import info
    ci = info(d)
    name = ci.name
    cdir = Path(out).resolve() / "cells" / name
    pex, cdl = cdir / f"{name}.pex.spice", cdir / f"{name}.cdl"
    if not pex.exists():
        raise CompareError(f"{pex} missing: run `make build` and `python3 -m ixshift.extract` first")
    ports = subckt_ports(cdl.read_text(), name)
    if subckt_ports(pex.read_text(), name) != ports:
        raise CompareError(f"{name}: port order of {pex} differs from {cdl}")
    if len(ci.outputs) != 1:
        raise CompareError(f"{name}: {len(ci.outputs)} outputs")
    supplies = [p for p in ci.pg if p != "VSS"]
    f = d.req.function
    if f == "dff":
        return Dut(name, pex, ports, "D", ci.outputs[0], False, supplies, ci.pin_supply,
                   clock="CLK", inputs=ci.inputs, state="Q")
    arcs = [a for a in ci.arcs if a.pin == "A"]
    if len(arcs) != 1:
        raise CompareError(f"{name}: no single arc from A")
    a = arcs[0]
    if any(v for p, v in a.side.items()):        # clamps: SLEEP must be 0 to pass data
        raise CompareError(f"{name}: data arc needs {a.side}")
    return Dut(name, pex, ports, "A", a.out, a.unate == "negative_unate", supplies, ci.pin_supply,
               side=dict(a.side), inputs=ci.inputs)


def kit_dut(name: str) -> Dut:
    ports = subckt_ports(KIT_SPICE.read_text(), name)
    sup = {p: "VDD" for p in ports}
    if name.startswith("sg13g2_dfrbpq"):
        return Dut(name, KIT_SPICE, ports, "D", "Q", False, ["VDD"], sup, side={"RESET_B": 1},
                   clock="CLK", inputs=["D", "CLK", "RESET_B"], kit=True,
                   state="net5")   # its netlist: Q = !net1, net1 = !net5
    out = "Y" if name.startswith("sg13g2_inv") else "X"
    return Dut(name, KIT_SPICE, ports, "A", out, out == "Y", ["VDD"], sup, inputs=["A"], kit=True)


def kit_match(d) -> str:
    f, drive = d.req.function, d.req.drive
    if f == "dff":
        return "sg13g2_dfrbpq_1"
    return f"sg13g2_{'inv' if f == 'inv' else 'buf'}_{drive}"


def lef_sizes(path: Path) -> dict[str, tuple[float, float]]:
    out, cur = {}, None
    for ln in path.read_text().splitlines():
        m = re.match(r"\s*MACRO\s+(\S+)", ln)
        if m:
            cur = m.group(1)
        m = re.match(r"\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", ln)
        if m and cur:
            out[cur] = (float(m.group(1)), float(m.group(2)))
            cur = None
    return out


# ---------------------------------------------------------------- decks
def header(title: str, corner: str, netlist: Path) -> str:
    section, vdd, vddh, temp = CORNERS[corner]
    return (BENCH / "header.sp").read_text().format(
        title=title, corner=corner, section=section, vdd=vdd, vddh=vddh, temp=temp,
        netlist=netlist, models=MODELS)


def instance(dut: Dut, tag: str, conn: dict[str, str]) -> str:
    return f"X{tag} " + " ".join(conn[p] for p in dut.ports) + f" {dut.name}"


def supplies(dut: Dut, tag: str, v: dict) -> tuple[list[str], dict[str, str]]:
    lines, conn = [], {"VSS": "0"}
    for p in dut.supplies:
        conn[p] = f"{p}_{tag}"
        lines.append(f"V{p}_{tag} {p}_{tag} 0 {v[p]}")
    return lines, conn


def ramp(name: str, node: str, edges: list[tuple[float, int]], vhi: float) -> str:
    """PWL source: edges = [(start time, new level 0/1)], starting at 0."""
    pts, lvl = ["0 0"], 0
    for t, new in edges:
        pts += [f"{fmt(t)} {vhi * lvl}", f"{fmt(t + FULL)} {vhi * new}"]
        lvl = new
    return f"V{name} {node} 0 PWL({' '.join(pts)})"


def cin_deck(dut: Dut, corner: str) -> tuple[str, float]:
    v = volts(corner)
    vin = v[dut.pin_supply[dut.pin]]
    h = HALF[corner]
    src, conn = supplies(dut, "c", v)
    conn.update({dut.pin: "in", dut.out: "out"})
    body = src + [ramp("IN", "in", [(T0, 1), (T0 + h, 0)], vin), instance(dut, "c", conn),
                  f"CL out 0 {fmt(C4)}"]
    tstop = T0 + 2 * h
    meas = [f".meas tran qin_r INTEG i(VIN) FROM={fmt(T0 - 0.05e-9)} TO={fmt(T0 + h)}",
            f".meas tran qin_f INTEG i(VIN) FROM={fmt(T0 + h)} TO={fmt(tstop)}"]
    text = header(f"{dut.name} input capacitance {corner}", corner, dut.netlist) + \
        (BENCH / "cin.sp").read_text().format(cell=dut.name, pin=dut.pin, vin=vin,
                                              load_ff=C4 * 1e15, slew=SLEW * 1e9, body="\n".join(body),
                                              tstop=fmt(tstop), meas="\n".join(meas))
    return text, vin


def load_copies(dut: Dut, v: dict, inputs: dict[str, str], fo4: float) -> list[tuple[str, list[str]]]:
    """The two loaded copies of a bench (4 fF and FO4), each with its own supplies, the side
    inputs held, the given input nets, and its output out_<tag>."""
    res = []
    for tag, c in (("c4", C4), ("fo4", fo4)):
        src, conn = supplies(dut, tag, v)
        conn.update({q: f"side_{q}" for q in dut.side})
        conn.update({**inputs, dut.out: f"out_{tag}"})
        res.append((tag, [f"* copy {tag}: load {c * 1e15:.4g} fF"] + src +
                    [instance(dut, tag, conn), f"CL_{tag} out_{tag} 0 {fmt(c)}"]))
    return res


def comb_deck(dut: Dut, corner: str, fo4: float, h: float) -> tuple[str, dict]:
    v = volts(corner)
    vin, vout = v[dut.pin_supply[dut.pin]], v[dut.pin_supply[dut.out]]
    body = [ramp("IN", "in", [(T0, 1), (T0 + h, 0)], vin)]
    body += [f"VSIDE_{p} side_{p} 0 {v[dut.pin_supply[p]] * x}" for p, x in dut.side.items()]
    tstop = T0 + 2 * h
    meas = []
    # input rising -> output rising for a buffer; which input edge makes the output rise:
    in_for = {"rise": "FALL" if dut.inverting else "RISE", "fall": "RISE" if dut.inverting else "FALL"}
    for tag, lines in load_copies(dut, v, {dut.pin: "in"}, fo4):
        body += lines
        meas += [f".meas tran tplh_{tag} TRIG v(in) VAL={vin / 2} {in_for['rise']}=1 "
                 f"TARG v(out_{tag}) VAL={vout / 2} RISE=1",
                 f".meas tran tphl_{tag} TRIG v(in) VAL={vin / 2} {in_for['fall']}=1 "
                 f"TARG v(out_{tag}) VAL={vout / 2} FALL=1",
                 f".meas tran v0_{tag} FIND v(out_{tag}) AT={fmt(T0 - 1e-12)}",
                 f".meas tran v1_{tag} FIND v(out_{tag}) AT={fmt(T0 + h - 1e-12)}",
                 f".meas tran v2_{tag} FIND v(out_{tag}) AT={fmt(tstop - 1e-12)}"]
    states = []
    for k in range(2 ** len(dut.inputs)):
        st = {p: (k >> i) & 1 for i, p in enumerate(dut.inputs)}
        states.append(st)
        tag = f"lk{k}"
        src, conn = supplies(dut, tag, v)
        for p, x in st.items():
            conn[p] = f"in_{tag}_{p}"
            src.append(f"VI_{tag}_{p} in_{tag}_{p} 0 {v[dut.pin_supply[p]] * x}")
        conn[dut.out] = f"out_{tag}"
        body += [f"* copy {tag}: " + " ".join(f"{p}={x}" for p, x in st.items())] + src + \
            [instance(dut, tag, conn)]
        meas += [f".meas tran i_{p.lower()}_{tag} AVG i(V{p}_{tag}) FROM={fmt(tstop - LEAK_WIN)} "
                 f"TO={fmt(tstop)}" for p in dut.supplies]
    text = header(f"{dut.name} {corner}", corner, dut.netlist) + (BENCH / "comb.sp").read_text().format(
        cell=dut.name, pin=dut.pin, out=dut.out, sense="inverting" if dut.inverting else "non-inverting",
        side=", ".join(f"{p}={x}" for p, x in dut.side.items()) or "(none)", fo4_ff=f"{fo4 * 1e15:.4g}",
        slew=SLEW * 1e9, leak_win=LEAK_WIN * 1e9, body="\n".join(body), tstop=fmt(tstop),
        meas="\n".join(meas))
    return text, {"vout": vout, "states": states, "tstop": tstop}


def dff_deck(dut: Dut, corner: str, fo4: float, h: float) -> tuple[str, dict]:
    v = volts(corner)
    vd, vc, vout = v[dut.pin_supply[dut.pin]], v[dut.pin_supply[dut.clock]], v[dut.pin_supply[dut.out]]
    p = 2 * h
    e = [T0, T0 + p, T0 + 2 * p]          # clock rising edges; high for p/2
    body = [ramp("CLK", "clk", [(e[0], 1), (e[0] + p / 2, 0), (e[1], 1), (e[1] + p / 2, 0),
                                (e[2], 1), (e[2] + p / 2, 0)], vc),
            ramp("D", "d", [(e[1] - p / 4, 1), (e[2] - p / 4, 0)], vd)]
    body += [f"VSIDE_{q} side_{q} 0 {v[dut.pin_supply[q]] * x}" for q, x in dut.side.items()]
    tstop = e[2] + p / 2
    meas = []
    for tag, lines in load_copies(dut, v, {dut.pin: "d", dut.clock: "clk"}, fo4):
        body += lines
        meas += [f".meas tran tplh_{tag} TRIG v(clk) VAL={vc / 2} RISE=2 "
                 f"TARG v(out_{tag}) VAL={vout / 2} TD={fmt(e[1])} RISE=1",
                 f".meas tran tphl_{tag} TRIG v(clk) VAL={vc / 2} RISE=3 "
                 f"TARG v(out_{tag}) VAL={vout / 2} TD={fmt(e[2])} FALL=1",
                 f".meas tran v0_{tag} FIND v(out_{tag}) AT={fmt(e[1] - 1e-12)}",
                 f".meas tran v1_{tag} FIND v(out_{tag}) AT={fmt(e[2] - 1e-12)}",
                 f".meas tran v2_{tag} FIND v(out_{tag}) AT={fmt(tstop - 1e-12)}"]
    # static copies for the leakage: clock low, D = Q = 0 and D = Q = 1; the stored state is
    # steered by a .ic on Q (or
    # the internal net equal to Q), and checked at the end of the run
    for k in (0, 1):
        tag = f"lk{k}"
        src, conn = supplies(dut, tag, v)
        conn.update({q: f"side_{q}" for q in dut.side})
        src += [f"VD_{tag} d_{tag} 0 {vd * k}", f"VC_{tag} clk_{tag} 0 0"]
        conn.update({dut.pin: f"d_{tag}", dut.clock: f"clk_{tag}", dut.out: f"out_{tag}"})
        body += [f"* copy {tag}: clock low, D = Q = {k}"] + src + [instance(dut, tag, conn),
                                                                 f".ic v({state_node(dut, tag)})={vout * k}"]
        meas += [f".meas tran i_{q.lower()}_{tag} AVG i(V{q}_{tag}) FROM={fmt(tstop - LEAK_WIN)} "
                 f"TO={fmt(tstop)}" for q in dut.supplies]
        meas.append(f".meas tran q_{tag} FIND v(out_{tag}) AT={fmt(tstop - 1e-12)}")
    text = header(f"{dut.name} {corner}", corner, dut.netlist) + (BENCH / "dff.sp").read_text().format(
        cell=dut.name, clk=dut.clock, out=dut.out, data=dut.pin,
        extra="".join(f", {q} held at {x}" for q, x in dut.side.items()), fo4_ff=f"{fo4 * 1e15:.4g}",
        period=fmt(p * 1e9), body="\n".join(body), tstop=fmt(tstop), meas="\n".join(meas))
    return text, {"vout": vout, "states": [{"Q": 0, "D": 0}, {"Q": 1, "D": 1}], "tstop": tstop}


def state_node(dut: Dut, tag: str) -> str:
    if dut.state in dut.ports:
        return f"out_{tag}" if dut.state == dut.out else f"{dut.state}_{tag}"
    return f"x{tag}.{dut.state}".lower()


# ---------------------------------------------------------------- running
def measure_cin(dut: Dut, corner: str, run: Path) -> float:
    deck, vin = cin_deck(dut, corner)
    m = parse_meas(run_spice(deck, run, f"cin_{dut.name}"))
    if "qin_r" not in m or "qin_f" not in m:
        raise CompareError(f"{dut.name} {corner}: no input charge in {run}/cin_{dut.name}.log")
    cr, cf = -m["qin_r"] / vin, m["qin_f"] / vin
    if not (cr > 0 and cf > 0):
        raise CompareError(f"{dut.name} {corner}: input charge of the wrong sign ({cr}, {cf})")
    return (cr + cf) / 2


def measure(dut: Dut, corner: str, fo4: float, run: Path) -> dict:
    h = HALF[corner]
    for attempt in range(3):
        deck, meta = (dff_deck if dut.seq else comb_deck)(dut, corner, fo4, h)
        stem = f"{dut.name}"
        m = parse_meas(run_spice(deck, run, stem))
        vout = meta["vout"]
        # expected output level before the 2nd edge, before the 3rd edge / end of run
        if dut.seq:
            want = (0.0, vout, 0.0)
        else:
            want = (vout, 0.0, vout) if dut.inverting else (0.0, vout, 0.0)
        bad = []
        for tag in ("c4", "fo4"):
            for i, w in enumerate(want):
                key = f"v{i}_{tag}"
                if key not in m or abs(m[key] - w) > 0.02 * vout:
                    bad.append(key)
            for k in ("tplh", "tphl"):
                if f"{k}_{tag}" not in m:
                    bad.append(f"{k}_{tag}")
        if dut.seq:     # the static copies must hold the state they were steered to
            bad += [f"q_lk{k}" for k in (0, 1) if f"q_lk{k}" not in m
                    or abs(m[f"q_lk{k}"] - vout * k) > 0.02 * vout]
        if not bad:
            break
        h *= 2
    else:
        raise CompareError(f"{dut.name} {corner}: {bad} not settled/measured ({run}/{stem}.log)")
    v = volts(corner)
    leaks = [sum(-m[f"i_{q.lower()}_lk{k}"] * v[q] for q in dut.supplies)
             for k in range(len(meta["states"]))]
    return {"tplh_c4": m["tplh_c4"], "tphl_c4": m["tphl_c4"], "tplh_fo4": m["tplh_fo4"],
            "tphl_fo4": m["tphl_fo4"], "leak": sum(leaks) / len(leaks), "leak_states": leaks,
            "half_period": h, "deck": str(run / f"{stem}.sp")}


def compare(designs, corners=("typ", "slow"), out: Path = ROOT / "build", jobs: int | None = None) -> dict:
    """designs: ixshift Designs of our cells (already extracted into out/cells/)."""
    out = Path(out).resolve()
    jobs = jobs or default_jobs()
    t0 = time.time()
    ours = [our_dut(d, out) for d in designs]
    pairs = {d.circuit.name: kit_match(d) for d in designs}
    kits = {n: kit_dut(n) for n in sorted(set(pairs.values()) | {CIN_REF})}
    runs = {c: out / "compare" / c for c in corners}
    with ThreadPoolExecutor(jobs) as ex:
        cin = dict(zip(corners, ex.map(lambda c: measure_cin(kits[CIN_REF], c, runs[c]), corners)))
        t1 = time.time()
        need = list(ours) + [k for n, k in kits.items() if n in pairs.values() or n == CIN_REF]
        tasks = [(dut, c) for c in corners for dut in need]
        # slow corner and flip-flops first
        tasks.sort(key=lambda t: (t[1] != "slow", not t[0].seq))
        res = dict(zip([(t[0].name, t[1]) for t in tasks],
                       ex.map(lambda t: measure(t[0], t[1], 4 * cin[t[1]], runs[t[1]]), tasks)))
    t2 = time.time()
    our_lef, kit_lef = lef_sizes(OUR_LEF), lef_sizes(KIT_LEF)
    area = {}
    for n in [d.name for d in ours] + list(kits):
        lef = kit_lef if n.startswith("sg13g2_") else our_lef
        if n not in lef:
            raise CompareError(f"{n}: no MACRO SIZE in {'kit' if n in kits else 'our'} LEF")
        w, hh = lef[n]
        area[n] = w * hh
    result = {
        "corners": {c: {"section": CORNERS[c][0], "VDD": CORNERS[c][1], "VDDH": CORNERS[c][2],
                        "temp": CORNERS[c][3]} for c in corners},
        "slew_20_80": SLEW, "c4": C4, "cin_inv_1": cin, "fo4": {c: 4 * cin[c] for c in corners},
        "pairs": pairs, "area": area,
        "supply": {d.name: d.pin_supply[d.out] for d in ours} | {n: "VDD" for n in kits},
        "input_supply": {d.name: d.pin_supply[d.pin] for d in ours} | {n: "VDD" for n in kits},
        "sim": {f"{n}|{c}": r for (n, c), r in res.items()},
        "runtime": {"cin_s": t1 - t0, "cells_s": t2 - t1, "total_s": time.time() - t0, "jobs": jobs,
                    "decks": len(tasks) + len(corners)},
    }
    (out / "compare").mkdir(parents=True, exist_ok=True)
    (out / "compare" / "results.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


# ---------------------------------------------------------------- report
def ratio(a: float, b: float) -> str:
    return f"{a / b:.3g}"


def sup_label(res: dict, name: str, corner: str) -> str:
    c = res["corners"][corner]
    vi, vo = c[res["input_supply"][name]], c[res["supply"][name]]
    return f"{vo:.2f}" if vi == vo else f"{vi:.2f}->{vo:.2f}"


def report(res: dict) -> str:
    corners = list(res["corners"])
    L = ["# Our cells beside the kit's (generated by `make compare`, ixshift/reports/compare.py)", "",
         "Same ngspice bench (bench/compare/) for both, same run. Ours: the Magic-extracted netlist "
         "(C with coupling, build/cells/<n>/<n>.pex.spice). Kit: its schematic netlist "
         "(libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, no wiring parasitics), so the kit "
         "figures are somewhat optimistic against ours.", "",
         f"Input: ideal linear ramp, 20-80 % = {res['slew_20_80'] * 1e9:.4g} ns, swinging the input "
         "pin's supply; delays between 50 % points of the input's and the output's supply. "
         "tpLH = output rising, tpHL = output falling. Clamps (iso0/iso1): data arc A -> X with "
         "SLEEP held at 0. Flip-flops: clock (rising) to Q; ours beside the kit's sg13g2_dfrbpq_1 "
         "(RESET_B held high), the kit's plainest flip-flop.", "",
         "Corners: " + "; ".join(f"{c} = {v['section']}, VDD {v['VDD']:.2f} V, VDDH {v['VDDH']:.2f} V, "
                                  f"{v['temp']:g} C" for c, v in res["corners"].items()) + ".", "",
         "Loads: 4 fF, and fanout-4 (FO4) = 4 x the input capacitance of the kit's sg13g2_inv_1 "
         "measured in the same run (charge from the input source per edge / swing, mean of rise and "
         "fall, 4 fF on its output): " +
         "; ".join(f"{c}: Cin {res['cin_inv_1'][c] * 1e15:.3f} fF, FO4 {res['fo4'][c] * 1e15:.2f} fF"
                   for c in corners) + ".", "",
         "Supplies column: the output's supply in V (input -> output for the up-shifters, whose input "
         "is a VDD signal). The 3.3 V cells (hv_*, iso*, lsup) run at VDDH while the kit cells are "
         "1.2 V cells at VDD: their ratios compare unlike supplies, as asked.", "",
         "## Delays (ps) and ratio ours / kit", "",
         "| cell | kit cell | corner | supplies ours / kit (V) | load | tpLH ours | tpLH kit | ratio | "
         "tpHL ours | tpHL kit | ratio |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    sim = res["sim"]
    for ours, kit in res["pairs"].items():
        for c in corners:
            a, b = sim[f"{ours}|{c}"], sim[f"{kit}|{c}"]
            for load in ("c4", "fo4"):
                lab = "4 fF" if load == "c4" else f"FO4 {res['fo4'][c] * 1e15:.2f} fF"
                cells = []
                for k in ("tplh", "tphl"):
                    x, y = a[f"{k}_{load}"], b[f"{k}_{load}"]
                    cells += [f"{x * 1e12:.1f}", f"{y * 1e12:.1f}", ratio(x, y)]
                L.append(f"| {ours} | {kit} | {c} | {sup_label(res, ours, c)} / {sup_label(res, kit, c)} "
                         f"| {lab} | " + " | ".join(cells) + " |")
    L += ["", "## Area and leakage", "",
          "Area from the LEF SIZE (lef/ixshift.lef; the kit's sg13g2_stdcell.lef). Leakage: static "
          "power sum(V x I) over the cell's supplies, mean over all input states (flip-flops: "
          "static copies with the clock low and D = Q = 0 / 1), pW.", "",
          "| cell | kit cell | area ours um2 | area kit um2 | ratio | " +
          " | ".join(f"leak {c} ours | leak {c} kit | ratio" for c in corners) + " |",
          "|---|---|---|---|---|" + "---|---|---|" * len(corners)]
    for ours, kit in res["pairs"].items():
        ao, ak = res["area"][ours], res["area"][kit]
        row = [ours, kit, f"{ao:.2f}", f"{ak:.2f}", ratio(ao, ak)]
        for c in corners:
            lo, lk = sim[f"{ours}|{c}"]["leak"], sim[f"{kit}|{c}"]["leak"]
            row += [f"{lo * 1e12:.4g}", f"{lk * 1e12:.4g}", ratio(lo, lk)]
        L.append("| " + " | ".join(row) + " |")
    rt = res["runtime"]
    L += ["", f"{rt['decks']} ngspice decks (each cell: one transient with the 4 fF and FO4 copies "
          "and the static leakage copies)."]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    from ..cmdline import chosen_designs, parser
    ap = parser("ixshift.reports.compare", __doc__, lib=str(ROOT / "library.yaml"), out=str(ROOT / "build"),
                corners="typ,slow", jobs=True, cells=True)
    ap.add_argument("--report", default=str(ROOT / "reports" / "compare.md"))
    a = ap.parse_args(argv)
    ds = chosen_designs(a, lambda d: OUR_CELLS.match(d.circuit.name))
    if not ds:
        print("compare: no cells", file=sys.stderr)
        return 2
    try:
        res = compare(ds, [c for c in a.corners.split(",") if c], Path(a.out), a.jobs)
    except Exception as e:        # CompareError, CharError from run_spice
        print(f"compare: {e}", file=sys.stderr)
        return 1
    text = report(res)
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    Path(a.report).write_text(text)
    print(text)
    rt = res["runtime"]
    print(f"compare: {rt['decks']} decks in {rt['total_s']:.1f} s on {rt['jobs']} jobs "
          f"(inv_1 input capacitance {rt['cin_s']:.1f} s, cells {rt['cells_s']:.1f} s)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
