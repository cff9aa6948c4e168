"""Specify blocks against the Liberty they are read from, read apart from the Verilog writer.

verilog/ixshift.v (and each cell on request's .v) says that a path's delays are the Liberty's
cell_rise and cell_fall at the middle point of the arc's tables (the middle entry of the input-slew
index and of the load index), and a $setup/$hold limit is the larger of the rise and fall
constraint at the middle point of its tables, 0 when that is negative.  This check reads the
Verilog text itself (`timescale, modules, specify paths, timing checks) and the Liberty with
liberty.parse, each table oriented by its template's variables and read in the file's time_unit;
it does not use ixshift/views/verilog.py.

- compare(): every Liberty arc with delay tables has one path ((i => o) for a combinational arc,
  (posedge c => (o +: d)) for rising_edge) and every path one arc; the path's first (rise) value
  is cell_rise, the second (fall) value cell_fall; every setup_rising / hold_rising group one
  $setup / $hold and every timing check one group.  A value passes when it is its reference,
  converted to the module's time unit, rounded to DIGITS significant digits: at most half a unit
  of that last digit away.  A line in a specify block of no known kind, a module without its
  cell or a cell without its module, a table without its template's slew or load axis: a miss.
- simulate(): Icarus runs the file and measures each arc's delay with the output rising and with
  it falling (each other input set so that the output follows the related pin, from the Liberty
  function; a flip-flop's data pin from its ff group), and each must be the Liberty's cell_rise /
  cell_fall within half the module's time precision (Icarus rounds a delay to it) plus the printed
  half unit.  It catches what a text reading assumes: which slot a simulator takes for which edge,
  the time unit, a path that does not reach the output.

  python -m ixshift.verify.specify [--verilog verilog/ixshift.v] [--liberty lib/ixshift_tt_025C_1v20_3v30.lib]
"""
from __future__ import annotations

import itertools
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..views.liberty import Group, floats, function_value, parse, template

# the significant digits the Verilog files print a delay or a limit to (their writer's %.4g)
DIGITS = 4
SLEW_VARS = ("input_net_transition", "input_transition_time")
LOAD_VARS = ("total_output_net_capacitance",)
CON_VARS = ("constrained_pin_transition", "related_pin_transition")
_S = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
NUM = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
TIMESCALE = re.compile(r"`timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*/\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)")
PATH = re.compile(rf"\(\s*(?:(posedge|negedge)\s+)?(\w+)\s*=>\s*(?:\(\s*(\w+)\s*\+?:\s*(\w+)\s*\)|(\w+))\s*\)"
                  rf"\s*=\s*\(\s*({NUM})\s*,\s*({NUM})\s*\)\s*;")
SETUP = re.compile(rf"\$setup\s*\(\s*(\w+)\s*,\s*(posedge|negedge)\s+(\w+)\s*,\s*({NUM})\s*\)\s*;")
HOLD = re.compile(rf"\$hold\s*\(\s*(posedge|negedge)\s+(\w+)\s*,\s*(\w+)\s*,\s*({NUM})\s*\)\s*;")
# lines of a specify block that carry no delay: preprocessor lines (the timing checks sit in
# `ifndef __ICARUS__) and comments
QUIET = re.compile(r"`(ifdef|ifndef|else|endif)\b.*|//.*")
EDGE = {"combinational": "", "rising_edge": "posedge", "falling_edge": "negedge"}
CHECK = {"setup_rising": ("setup", "posedge"), "hold_rising": ("hold", "posedge"),
         "setup_falling": ("setup", "negedge"), "hold_falling": ("hold", "negedge")}


class SpecifyError(Exception):
    """The file cannot be read as a whole (no timescale before a module, a module not closed)."""


@dataclass
class Module:
    name: str
    unit: float                 # seconds per delay unit (`timescale)
    precision: float            # seconds (`timescale)
    # (edge, input, output) -> (rise, fall) as printed; edge "" for a combinational path
    paths: dict = field(default_factory=dict)
    # (setup|hold, data pin, edge, clock pin) -> limit as printed
    checks: dict = field(default_factory=dict)
    data: dict = field(default_factory=dict)       # (edge, clock, output) -> the data source after +:
    misses: list = field(default_factory=list)


def read_verilog(text: str) -> dict[str, Module]:
    """Modules with their specify paths and timing checks; a line of a specify block that is none
    of these (or a comment, or a preprocessor line) goes into the module's misses."""
    mods: dict[str, Module] = {}
    scale = None
    cur: Module | None = None
    inside = False
    for n, raw in enumerate(text.splitlines(), 1):
        ln = raw.strip()
        m = TIMESCALE.match(ln)
        if m:
            scale = (int(m.group(1)) * _S[m.group(2)], int(m.group(3)) * _S[m.group(4)])
            continue
        m = re.match(r"module\s+(\w+)", ln)
        if m:
            if cur is not None:
                raise SpecifyError(f"line {n}: module {m.group(1)} inside module {cur.name}")
            if scale is None:
                raise SpecifyError(f"line {n}: module {m.group(1)} has no `timescale before it")
            cur = Module(m.group(1), *scale)
            if cur.name in mods:
                cur.misses.append(f"module {cur.name} written twice")
            mods[cur.name] = cur
            continue
        if cur is None:
            continue
        if re.match(r"endmodule\b", ln):
            if inside:
                cur.misses.append("specify block not closed")
            cur, inside = None, False
            continue
        if re.match(r"specify\b", ln):
            inside = True
            continue
        if re.match(r"endspecify\b", ln):
            inside = False
            continue
        if not inside or not ln or QUIET.fullmatch(ln):
            continue
        m, s, h = PATH.fullmatch(ln), SETUP.fullmatch(ln), HOLD.fullmatch(ln)
        if m:
            edge, i = m.group(1) or "", m.group(2)
            o = m.group(3) or m.group(5)
            key, val = (edge, i, o), (float(m.group(6)), float(m.group(7)))
            if m.group(3) and not edge:
                cur.misses.append(f"line {n}: a data path without an edge: {ln}")
            if edge:
                cur.data[key] = m.group(4)
            target = cur.paths
        elif s:
            key, val, target = ("setup", s.group(1), s.group(2), s.group(3)), float(s.group(4)), cur.checks
        elif h:
            key, val, target = ("hold", h.group(3), h.group(1), h.group(2)), float(h.group(4)), cur.checks
        else:
            cur.misses.append(f"line {n}: not a path or timing check this check reads: {ln}")
            continue
        if key in target:
            cur.misses.append(f"line {n}: {key} written twice")
        target[key] = val
    if cur is not None:
        raise SpecifyError(f"module {cur.name} not closed")
    return mods


def _unit(text: str) -> float:
    m = re.fullmatch(r'\s*"?\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*"?\s*', text)
    if not m:
        raise SpecifyError(f"time_unit {text!r}")
    return int(m.group(1)) * _S[m.group(2)]


def _axes(lib: Group, t: Group, kinds: tuple[tuple[str, ...], tuple[str, ...]]):
    """t's values as [first kind][second kind] and its two indexes, by its template's variables."""
    tmpl = template(lib, t)
    if tmpl is None:
        raise SpecifyError(f"{t.name}: no template {t.args[:1]}")
    v1, v2 = tmpl.attrs.get("variable_1"), tmpl.attrs.get("variable_2")
    idx = [floats((t.complex.get(f"index_{k}") or tmpl.complex[f"index_{k}"])[0]) for k in (1, 2)]
    vals = [floats(r) for r in t.complex["values"]]
    if len(vals) != len(idx[0]) or any(len(r) != len(idx[1]) for r in vals):
        raise SpecifyError(f"{t.name} ({t.args[0]}): {len(vals)} rows for {len(idx[0])} x {len(idx[1])} indexes")
    if v1 in kinds[0] and v2 in kinds[1]:
        return vals
    if v2 in kinds[0] and v1 in kinds[1]:
        return [list(c) for c in zip(*vals)]
    raise SpecifyError(f"{t.name} ({t.args[0]}): template variables {v1}, {v2} are not {kinds}")


def middle(lib: Group, t: Group, kinds) -> float:
    """The table's value at the middle entry of both its indexes (index 2 of 5, 1 of 3)."""
    vals = _axes(lib, t, kinds)
    return vals[len(vals) // 2][len(vals[0]) // 2]


@dataclass
class Expect:
    """One cell's specify contents as the Liberty gives them, in seconds."""
    paths: dict = field(default_factory=dict)      # (edge, i, o) -> (rise s, fall s)
    checks: dict = field(default_factory=dict)     # (kind, data, edge, clock) -> limit s
    data: dict = field(default_factory=dict)       # (edge, clock, output) -> the ff's next_state
    misses: list = field(default_factory=list)


def expected(lib: str | Group) -> dict[str, Expect]:
    """Every cell's paths and timing checks from the Liberty (its text, or the file parsed)."""
    lib = parse(lib) if isinstance(lib, str) else lib
    tu = _unit(lib.attrs.get("time_unit", ""))
    out = {}
    for c in lib.find("cell"):
        e = out[c.args[0]] = Expect()
        for pin in c.find("pin"):
            for t in pin.find("timing"):
                tt = t.attrs.get("timing_type", "combinational")
                rel = t.attrs.get("related_pin", "")
                try:
                    if tt in EDGE:
                        key = (EDGE[tt], rel, pin.args[0])
                        if key in e.paths:
                            e.misses.append(f"{key}: more than one timing group")
                        e.paths[key] = tuple(tu * middle(lib, t.one(k), (SLEW_VARS, LOAD_VARS))
                                             for k in ("cell_rise", "cell_fall"))
                        if EDGE[tt]:
                            ff = next(iter(c.find("ff")), None)
                            e.data[key] = (ff.attrs.get("next_state", "") if ff else "").strip()
                    elif tt in CHECK:
                        kind, edge = CHECK[tt]
                        v = [middle(lib, g, CON_VARS) for k in ("rise_constraint", "fall_constraint")
                             for g in t.find(k)]
                        if not v:
                            raise SpecifyError(f"{tt} without a constraint table")
                        e.checks[(kind, pin.args[0], edge, rel)] = tu * max(0.0, max(v))
                    else:
                        raise SpecifyError(f"timing_type {tt}: no rule for it in the specify block")
                except (SpecifyError, ValueError, KeyError) as x:
                    e.misses.append(f"pin {pin.args[0]} timing ({rel}, {tt}): {type(x).__name__}: {x}")
    return out


def half_digit(ref: float, digits: int = DIGITS) -> float:
    """Half a unit of the last of `digits` significant digits of ref (0 for 0)."""
    return 0.5 * 10.0 ** (math.floor(math.log10(abs(ref))) - digits + 1) if ref else 0.0


def rounded(printed: float, ref: float, digits: int = DIGITS) -> bool:
    """printed is ref rounded to `digits` significant digits (half a unit of the last digit, with
    room for the float noise of a tie)."""
    if ref == 0:
        return printed == 0
    return abs(printed - ref) <= half_digit(ref, digits) * (1 + 1e-9)


def _ps(s: float) -> str:
    return f"{s * 1e12:.2f} ps"


def _path_label(key) -> str:
    return f"({key[0] + ' ' if key[0] else ''}{key[1]} => {key[2]})"


def _check_label(key) -> str:
    return f"${key[0]}({key[1]}, {key[2]} {key[3]})"


def _paired(name: str, lib: dict, ver: dict, label, entry: str, line: str, misses: list):
    """The keys in both the Liberty's `lib` and the Verilog's `ver`; a key in one only is a miss
    (label(key) names it; entry and line name what each side calls it)."""
    for key in sorted(set(lib) | set(ver)):
        if key not in ver:
            misses.append(f"{name} {label(key)}: {entry} in the Liberty, no {line}")
        elif key not in lib:
            misses.append(f"{name} {label(key)}: {line} with no Liberty {entry}")
        else:
            yield key


def compare(vtext: str, libtext: str, cells: list[str] | None = None) -> tuple[int, list[str]]:
    """(values compared, misses) for every cell of the Liberty (or the named ones) that has an arc
    or a timing check, and every module with a specify path."""
    mods, exp = read_verilog(vtext), expected(libtext)
    names = cells if cells is not None else sorted(set(exp) | {m for m in mods if mods[m].paths or mods[m].checks})
    n, misses = 0, []
    for name in names:
        m, e = mods.get(name), exp.get(name)
        if e is None:
            misses.append(f"{name}: module with a specify block, no cell in the Liberty")
            continue
        misses += [f"{name}: {x}" for x in e.misses]
        if m is None:
            if e.paths or e.checks:
                misses.append(f"{name}: cell with timing in the Liberty, no module in the Verilog")
            continue
        misses += [f"{name}: {x}" for x in m.misses]
        for key in _paired(name, e.paths, m.paths, _path_label, "arc", "specify path", misses):
            path = _path_label(key)
            if key[0] and m.data.get(key) != e.data.get(key):
                misses.append(f"{name} {path}: data source {m.data.get(key)!r}, the Liberty's ff next_state "
                              f"{e.data.get(key)!r}")
            for slot, printed, ref, table in zip(("rise", "fall"), m.paths[key], e.paths[key], ("cell_rise", "cell_fall")):
                n += 1
                if not rounded(printed, ref / m.unit):
                    misses.append(f"{name} {path}: {slot} delay {printed:g} ({_ps(printed * m.unit)}), "
                                  f"Liberty {table} at the middle point {_ps(ref)}")
        for key in _paired(name, e.checks, m.checks, _check_label, "constraint", "timing check", misses):
            what = _check_label(key)
            n += 1
            if not rounded(m.checks[key], e.checks[key] / m.unit):
                misses.append(f"{name} {what}: limit {m.checks[key]:g} ({_ps(m.checks[key] * m.unit)}), "
                              f"Liberty: the larger of rise and fall constraint at the middle point, "
                              f"at least 0: {_ps(e.checks[key])}")
    return n, misses


# ---------------------------------------------------------------- Icarus
def _sensitize(lib_cell: Group, out_pin: str, rel: str, inputs: list[str]) -> dict[str, int] | None:
    """Values of the other inputs under which out_pin follows rel (first such in binary order)."""
    fn = lib_cell.one("pin", out_pin).attrs.get("function")
    if fn is None:
        return None
    others = [p for p in inputs if p != rel]
    for bits in itertools.product((0, 1), repeat=len(others)):
        v = dict(zip(others, bits))
        if function_value(fn, {**v, rel: 0}) != function_value(fn, {**v, rel: 1}):
            return v
    return None


PERIOD = 200          # ns per arc in the test bench: set-up from T - 100, output rising at T, falling
WINDOW = 40           # at T + 100; each measured edge gets WINDOW ns


def simulate(vfile: Path, libtext: str, run_dir: Path, cells: list[str] | None = None) -> tuple[int, list[str]]:
    """(edges measured, misses): every arc of the Liberty (or of the named cells) run in Icarus,
    the output rising and falling, each delay against the Liberty's table for that edge."""
    lib = parse(libtext)
    exp = expected(lib)
    mods = read_verilog(Path(vfile).read_text())
    names = cells if cells is not None else sorted(exp)
    tb = ["`timescale 1ns/1fs", "module ixs_specify_tb;"]
    init = []
    plan = []            # (arc, cell, key, input edge time ns, expected output value, ref seconds)
    misses = []
    k = 0
    for name in names:
        c = next(iter(lib.find("cell", name)), None)
        if c is None or name not in mods:
            misses.append(f"{name}: not in both the Liberty and the Verilog")
            continue
        ins = [p.args[0] for p in c.find("pin") if p.attrs.get("direction") == "input"]
        for key, (rise, fall) in sorted(exp[name].paths.items()):
            edge, rel, o = key
            i, k = k, k + 1         # arc i of the bench (one that cannot be run keeps its number)
            T = 200 + PERIOD * i
            regs = {p: f"i{i}_{p}" for p in ins}
            tb.append(f"  reg {', '.join(regs.values())};")
            tb.append(f"  wire o{i}; {name} u{i} (" + ", ".join([f".{p}({r})" for p, r in regs.items()] + [f".{o}(o{i})"]) + ");")
            tb.append(f"  always @(o{i}) $display(\"{i} %b %.6f\", o{i}, $realtime);")
            if edge == "":
                v = _sensitize(c, o, rel, ins)
                if v is None:
                    misses.append(f"{name} ({rel} => {o}): no input state makes {o} follow {rel}")
                    continue
                init.append(f"    #({T - 100} - $realtime) " + " ".join(f"{regs[p]} = {b};" for p, b in v.items())
                            + f" {regs[rel]} = 0;")
                fn = c.one("pin", o).attrs["function"]
                hi, lo = function_value(fn, {**v, rel: 1}), function_value(fn, {**v, rel: 0})
                init.append(f"    #({T} - $realtime) {regs[rel]} = 1;")
                init.append(f"    #({T + 100} - $realtime) {regs[rel]} = 0;")
                plan += [(i, name, key, T, hi, rise if hi else fall), (i, name, key, T + 100, lo, rise if lo else fall)]
            else:
                ff = next(iter(c.find("ff")), None)
                data = (ff.attrs.get("next_state", "") if ff else "").strip()
                if not re.fullmatch(r"\w+", data) or data not in regs:
                    misses.append(f"{name} ({edge} {rel} => {o}): next_state {data!r} is not one input pin")
                    continue
                on = 1 if edge == "posedge" else 0
                ck, d = regs[rel], regs[data]
                init.append(f"    #({T - 100} - $realtime) {ck} = {1 - on}; {d} = 0;")
                # a first capture of 0, then 1 at T (output rising), then 0 at T + 100
                for when, val in ((T - 80, None), (T - 70, "c"), (T - 60, 1), (T, None),
                                  (T + 20, "c"), (T + 30, 0), (T + 100, None)):
                    act = f"{ck} = {on};" if val is None else (f"{ck} = {1 - on};" if val == "c" else f"{d} = {val};")
                    init.append(f"    #({when} - $realtime) {act}")
                plan += [(i, name, key, T, 1, rise), (i, name, key, T + 100, 0, fall)]
    tb += ["  initial begin"] + init + [f"    #({200 + PERIOD * k} - $realtime) $finish;", "  end", "endmodule", ""]
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "tb.v").write_text("\n".join(tb))
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(run_dir / "tb.vvp"), str(vfile), str(run_dir / "tb.v")],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise SpecifyError(f"iverilog: {(r.stdout + r.stderr).strip()[:400]}")
    r = subprocess.run(["vvp", "-n", str(run_dir / "tb.vvp")], capture_output=True, text=True)
    if r.returncode != 0 or "$finish called" not in r.stdout + r.stderr:
        raise SpecifyError(f"vvp: rc {r.returncode}: {(r.stdout + r.stderr).strip()[-400:]}")
    events: dict[int, list[tuple[str, float]]] = {}
    for ln in r.stdout.splitlines():
        m = re.fullmatch(r"(\d+) ([01xz]) ([0-9.]+)", ln.strip())
        if m:
            events.setdefault(int(m.group(1)), []).append((m.group(2), float(m.group(3))))
    n = 0
    for k, name, key, T, val, ref in plan:
        path = _path_label(key)
        got = [(v, t) for v, t in events.get(k, []) if T <= t < T + WINDOW]
        if [v for v, _ in got] != [str(val)]:
            misses.append(f"{name} {path}: output {'rising' if val else 'falling'} expected once within "
                          f"{WINDOW} ns of the input edge at {T} ns, Icarus gave {got}")
            continue
        n += 1
        m = mods[name]
        delay = (got[0][1] - T) * 1e-9
        half_print = half_digit(ref / m.unit) * m.unit
        if abs(delay - ref) > m.precision / 2 + half_print + 1e-18:
            misses.append(f"{name} {path}: output {'rising' if val else 'falling'} {_ps(delay)} in Icarus, "
                          f"Liberty {'cell_rise' if val else 'cell_fall'} at the middle point {_ps(ref)}")
    return n, misses


def main(argv=None) -> int:
    import argparse
    import tempfile
    ap = argparse.ArgumentParser("ixshift.verify.specify", description=__doc__.split("\n\n")[0])
    ap.add_argument("--verilog", default="verilog/ixshift.v")
    ap.add_argument("--liberty", default="lib/ixshift_tt_025C_1v20_3v30.lib")
    a = ap.parse_args(argv)
    libtext = Path(a.liberty).read_text()
    n, misses = compare(Path(a.verilog).read_text(), libtext)
    with tempfile.TemporaryDirectory() as d:
        ns, sm = simulate(Path(a.verilog), libtext, Path(d))
    print(f"{a.verilog} against {a.liberty}: {n} values compared, {ns} edges simulated in Icarus, "
          f"{len(misses) + len(sm)} misses")
    for x in misses + sm:
        print("  " + x)
    return 1 if misses or sm or not n or not ns else 0


if __name__ == "__main__":
    sys.exit(main())
