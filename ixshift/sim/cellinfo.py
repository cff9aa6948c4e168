"""What a cell is to the characterizer, from its design: pins, supplies per pin, logic, arcs,
and the table axes (input slews, output loads) by supply."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field

from .spice import GROUND, GROUNDS, CharError, sig

SLEWS = {"VDD": (0.02, 0.05, 0.12, 0.3, 0.75), "VDDH": (0.03, 0.08, 0.2, 0.5, 1.25)}
# (pF per unit of drive, CellInfo.strength) by the output's supply: 3.3 V outputs get half the range (set when the
# thick pMOS was 0.3 um and a slow-corner rise reached about 2 ns at the top; the 1.0 um pMOS of
# bench/sizing/RESULTS2.md is faster, the range is kept)
LOADS = {"VDD": (0.002, 0.005, 0.012, 0.03, 0.075), "VDDH": (0.001, 0.0025, 0.006, 0.015, 0.035)}

# function -> {output: Liberty boolean expression over the input pins}
LOGIC = {
    "inv": {"Y": "!A"},
    "buf": {"X": "A"},
    "up-shift": {"X": "A"},
    "down-shift": {"X": "A"},
    "enable-gated-up-shift": {"X": "A & !SLEEP"},
    "isolate-to-0": {"X": "A & !SLEEP"},
    "isolate-to-1": {"X": "A | SLEEP"},
    "tiehi": {"HI": "1"},
    "tielo": {"LO": "0"},
}
SEQUENTIAL = {"dff"}     # characterized by ixshift/flop.py (CLK->Q, setup/hold, leakage per state)


def evaluate(expr: str, values: dict[str, int]) -> int:
    """A Liberty expression of !, &, |, parentheses, 0/1 and pin names."""
    toks = re.findall(r"[A-Za-z_][A-Za-z_0-9]*|[01]|[!&|()]", expr)
    py = []
    for t in toks:
        py.append({"!": " not ", "&": " and ", "|": " or ", "(": "(", ")": ")"}.get(t)
                  or (t if t in "01" else str(int(values[t]))))
    return int(bool(eval("".join(py), {"__builtins__": {}}, {})))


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
    # the output stage in units of the drive-1 default's (ixshift.cells.strength): the load axis
    # and max_capacitance scale with it, so a cell with more output units gets the larger loads
    strength: float
    logic: dict[str, str] = field(default_factory=dict)
    arcs: list[Arc] = field(default_factory=list)

    @property
    def area(self) -> float:
        return round(self.width * self.height, 4)

    def states(self) -> list[dict[str, int]]:
        return [dict(zip(self.inputs, v)) for v in itertools.product((0, 1), repeat=len(self.inputs))]


def info(d) -> CellInfo:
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
    sup.update(getattr(d, "pin_supply", {}) or {})
    used = [p for p in pg if any(p in (dv.d, dv.s, dv.b) for dv in c.devices)]
    from ..cells import strength
    ci = CellInfo(c.name, f, d.kind, d.req.drive, d.canvas.width / 1000, d.canvas.height / 1000,
                  ins, outs, pg, list(c.pins), sup, used, strength(d.req))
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


def slews(ci: CellInfo, pin: str) -> tuple:
    return SLEWS[ci.pin_supply[pin]]


def loads(ci: CellInfo, out: str) -> tuple:
    return tuple(sig(x * ci.strength) for x in LOADS[ci.pin_supply[out]])


def inst(ci: CellInfo, k, conn: dict[str, str]) -> str:
    return f"X{k} " + " ".join(conn[p] for p in ci.ports) + f" {ci.name}"


def supply_sources(ci: CellInfo, k, v: dict[str, float]) -> tuple[list[str], dict[str, str]]:
    lines, conn = [], {}
    for p in ci.pg:
        if p in GROUNDS:
            conn[p] = "0"
        else:
            conn[p] = f"{p}_{k}"
            lines.append(f"V{p}_{k} {p}_{k} 0 {v[p]}")
    return lines, conn
