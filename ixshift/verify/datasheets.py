"""Every figure of a datasheet against the files it quotes, read apart from the sheet's writer.

A datasheet (cells/<name>/<name>.md, or a cell on request's) states that its delays, energies,
setup/hold and leakage are the NLDM tables of the Liberty files it names, at a stated input slew
and load.  This check reads the sheet's Markdown itself (tables by their header rows, prose by its
sentences) and the files with liberty.parse, and does not use ixshift/views/datasheet.py:

- delay table: each arc of each shown corner once; cell_rise, cell_fall and the internal energy
  (rise_power + fall_power of every related_pg_pin of the arc) at the sentence's point, bilinear
  as OpenSTA reads a table (liberty.bilinear), each table oriented by its template's variables and
  read in the file's own units (time_unit, capacitive_load_unit, voltage_unit);
- setup/hold table: each constraint of the flip-flop's data pin once, at the sentence's slews;
- pin table: each signal pin once, its direction, related power pin and rise_capacitance in the
  corner the column names; the power row the cell's pg_pins (a SUB pin its own row);
- leakage: per shown corner the corner the file's header names (model section, voltage_map,
  nom_temperature), the least and the greatest leakage_power value, and their count
  (cell_leakage_power, one state, for a cell without inputs);
- truth table: every input combination once, each output the Liberty function's value;
- supply sweep (level shifters): each entry the A -> X cell_rise / cell_fall of the file whose
  header has that process, both supplies and the stated temperature; every such file that holds
  the cell is in the table;
- size: the LEF macro's SIZE and SITE, the area w x h, single or double height (the site's row);
- ring bench: the figures of reports/ring.json.

A printed figure passes when it is its reference rounded to the sheet's precision for its kind
(PRECISION): at most half a unit of that last digit away.  A figure the files lack, a row or
sentence missing, a line of no known kind, a missing file: each is a miss.

  python -m ixshift.verify.datasheets [--cells-dir cells] [--lib-dir lib]
"""
from __future__ import annotations

import itertools
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..corners import full
from ..paths import ROOT
from ..template import ROW_H
from ..views.lefread import parse as read_lef
from ..views.liberty import Group, bilinear, floats, function_value, parse, template

# the unit of the last digit each kind of figure is printed to (ps, fJ, fF, um, um2; leakage:
# three significant digits, LEAK_DIGITS)
PRECISION = {"delay": 1.0, "energy": 0.01, "cap": 0.01, "constraint": 1.0, "size": 0.01, "area": 0.01,
             "volt": 0.01}
LEAK_DIGITS = 3
# ring bench figures: reports/ring.json key -> the digits after the point the sheet prints
RING = [("ring_r", 1), ("taps_r", 1), (("noring", "bounce_mv"), 2), (("ring", "bounce_mv"), 2), ("gain", 1),
        (("noring", "glitch_mv"), 3), (("ring", "glitch_mv"), 3), ("cap_total_ff", 2)]
SLEW_VARS = ("input_net_transition", "input_transition_time", "constrained_pin_transition")
# the shifters' supply sweep: every file of these model sections at these temperatures that holds
# the cell (README, "Datasheets": the tt and ss files); a sweep of one file is none
SWEEP = {"mos_tt": 25.0, "mos_ss": 125.0}
NUM = r"-?[0-9]+(?:\.[0-9]+)?(?:e[-+]?[0-9]+)?"


class SheetError(Exception):
    pass


def close(printed: float, ref: float, unit: float) -> bool:
    """printed is ref rounded to `unit` (half a unit, with room for the float noise of a tie)."""
    return abs(printed - ref) <= unit / 2 * (1 + 1e-9) + 1e-15


def leak_unit(ref: float) -> float:
    """The last digit of LEAK_DIGITS significant digits of ref (0 prints as 0)."""
    return 10.0 ** (math.floor(math.log10(abs(ref))) - LEAK_DIGITS + 1) if ref else 0.0


@dataclass
class Lib:
    """One Liberty file as the check reads it: its library group, header corner and unit factors."""
    group: Group
    corner: str
    section: str
    volts: dict[str, float]
    temp: float
    ps: float          # picoseconds per time unit
    ff: float          # femtofarads per capacitance unit
    fj: float          # femtojoules per internal-power unit (voltage unit x capacitance unit)
    nw: float          # nanowatts per leakage power unit

    def cell(self, name: str) -> Group | None:
        return next(iter(self.group.find("cell", name)), None)


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _unit(text: str, base: str) -> float:
    m = re.fullmatch(rf"\s*([0-9.]+)\s*([fpnum]?){base}\s*", text.strip('"'), re.I)
    if not m:
        raise SheetError(f"unit {text!r} is not in {base}")
    return float(m.group(1)) * _SI[m.group(2).lower()]


def read_lib(text: str) -> Lib:
    g = parse(text)
    head = re.search(r"corner (\S+): (mos_\w+), ", text)
    if not head:
        raise SheetError(f"{g.args[0]}: the header names no corner and model section")
    cap = g.complex.get("capacitive_load_unit") or ["", ""]
    if cap[1].lower() not in ("ff", "pf", "nf"):
        raise SheetError(f"{g.args[0]}: capacitive_load_unit {cap}")
    ff = float(cap[0]) * _SI[cap[1].lower()[0]] / 1e-15
    volts = {m.group(1): float(m.group(2)) for m in re.finditer(r"voltage_map \((\w+), ([-0-9.]+)\)", text)}
    v = _unit(g.attrs["voltage_unit"], "V")
    r = lambda x: float(f"{x:.12g}")         # 1e-9 / 1e-12 is 1000.0000000000001 in floats
    return Lib(g, head.group(1), head.group(2), volts, float(g.attrs["nom_temperature"]),
               r(_unit(g.attrs["time_unit"], "s") / 1e-12), r(ff), r(v * ff), r(_unit(g.attrs["leakage_power_unit"], "W") / 1e-9))


def at(lib: Lib, t: Group, slew: float, other: float) -> float:
    """Table t at (input slew, load or related-pin slew), both in the file's units, oriented by its
    template's variables."""
    tmpl = template(lib.group, t)
    if tmpl is None:
        raise SheetError(f"{t.name}: no template {t.args[:1]}")
    xs, ys = (floats(t.complex[f"index_{k}"][0]) for k in (1, 2))
    vals = [floats(r) for r in t.complex["values"]]
    if tmpl.attrs["variable_1"] in SLEW_VARS:
        return bilinear(xs, ys, vals, slew, other)
    if tmpl.attrs["variable_2"] in SLEW_VARS:
        return bilinear(ys, xs, [list(c) for c in zip(*vals)], slew, other)
    raise SheetError(f"{t.name} ({t.args[0]}): no input-slew variable in its template")


def _table(lines: list[str]) -> tuple[list[str], list[list[str]]]:
    rows = [[c.strip() for c in ln.strip().strip("|").split("|")] for ln in lines]
    return rows[0], rows[2:]


class Check:
    """One sheet against its files.  libs: {grid corner: Lib}; lef: the cell's LEF text; ring: the
    cell's reports/ring.json record or None."""

    def __init__(self, name: str, libs: dict[str, Lib], lef: str | None, ring: dict | None):
        self.name, self.libs, self.lef, self.ring = name, libs, lef, ring
        self.misses: list[str] = []
        self.figures = 0

    def miss(self, what: str):
        self.misses.append(f"{self.name}: {what}")

    def fig(self, what: str, printed: str, ref: float, unit: float):
        self.figures += 1
        if not re.fullmatch(NUM, printed):
            return self.miss(f"{what}: {printed!r} is not a number")
        if not close(float(printed), ref, unit):
            self.miss(f"{what}: sheet {printed}, files {ref:.6g}")

    def lib(self, label: str) -> Lib | None:
        try:
            c = full(label)
        except KeyError:
            self.miss(f"unknown corner {label!r}")
            return None
        if c not in self.libs:
            self.miss(f"no Liberty file of corner {c} ({label})")
            return None
        return self.libs[c]

    def cell(self, label: str) -> Group | None:
        lib = self.lib(label)
        if lib is None:
            return None
        g = lib.cell(self.name)
        if g is None:
            self.miss(f"{lib.corner}: the Liberty file has no cell {self.name}")
        return g

    # -------------------------------------------------------------- prose
    def size(self, line: str):
        m = re.search(rf"Size ({NUM}) x ({NUM}) um \(({NUM}) um2, (single|double) height, site (\w+)\)", line)
        if not m:
            return self.miss("the description line states no size")
        if self.lef is None:
            return self.miss("no LEF to compare the size with")
        macro = read_lef(self.lef).get(self.name) or {}
        if not macro.get("size") or not macro.get("site"):
            return self.miss("the LEF has no SIZE or SITE")
        (w, h), site = macro["size"], macro["site"]
        self.fig("width um", m.group(1), w, PRECISION["size"])
        self.fig("height um", m.group(2), h, PRECISION["size"])
        self.fig("area um2", m.group(3), w * h, PRECISION["area"])
        rows = h * 1000 / ROW_H
        want = {1: "single", 2: "double"}.get(round(rows)) if abs(rows - round(rows)) < 1e-6 else None
        if m.group(4) != want:
            self.miss(f"{m.group(4)} height, the LEF's {h} um is {rows:g} rows")
        if m.group(5) != site:
            self.miss(f"site {m.group(5)}, the LEF's {site}")

    def leakage(self, line: str, shown: list[str]):
        parts = line[len("Leakage: "):].rstrip(".").split("; ")
        seen = []
        for part in parts:
            # "<short name>: <grid name> (...)" or "<grid name> (...)"
            m = re.fullmatch(rf"(?:(\w+): )?(\S+) \((mos_\w+), VDD ({NUM}) V, VDDH ({NUM}) V, ({NUM}) C\): "
                             rf"({NUM}) \.\. ({NUM}) nW over ([0-9]+) input states?", part)
            if not m:
                self.miss(f"leakage: unparsed {part!r}")
                continue
            label = m.group(1) or m.group(2)
            seen.append(label)
            lib, g = self.lib(label), self.cell(label)
            if lib is None or g is None:
                continue
            if m.group(2) != lib.corner or m.group(3) != lib.section:
                self.miss(f"leakage {label}: corner {m.group(2)} {m.group(3)}, the file's {lib.corner} {lib.section}")
            for sup, k in (("VDD", 4), ("VDDH", 5)):
                self.fig(f"leakage {label} {sup} V", m.group(k), lib.volts.get(sup, math.nan), PRECISION["volt"])
            self.fig(f"leakage {label} temperature C", m.group(6), lib.temp, 1.0)
            states = [float(x.attrs["value"]) * lib.nw for x in g.find("leakage_power")]
            if not states:
                states = [float(g.attrs["cell_leakage_power"]) * lib.nw]
            lo, hi = min(states), max(states)
            self.fig(f"leakage {label} least nW", m.group(7), lo, leak_unit(lo))
            self.fig(f"leakage {label} greatest nW", m.group(8), hi, leak_unit(hi))
            if int(m.group(9)) != len(states):
                self.miss(f"leakage {label}: {m.group(9)} states, the file has {len(states)}")
        if seen != shown:
            self.miss(f"leakage corners {seen}, the sheet's corners {shown}")

    def ring_bench(self, line: str):
        m = re.search(rf"ring ptap1 ({NUM}) ohm beside ({NUM}) ohm of the row's taps; substrate bounce from the "
                      rf"cell's own switching ({NUM}) mV without the ring, ({NUM}) mV with it \(({NUM})x less\), "
                      rf"quiet 1\.2 V victim glitch ({NUM}) -> ({NUM}) mV; substrate capacitance on the ring's "
                      rf"node ({NUM}) fF\.", line)
        if not m:
            return self.miss("ring bench: unparsed sentence")
        if self.ring is None:
            return self.miss("ring bench figures, but reports/ring.json has no record of the cell")
        for k, ((key, digits), printed) in enumerate(zip(RING, m.groups())):
            ref = self.ring[key[0]][key[1]] if isinstance(key, tuple) else self.ring[key]
            self.fig(f"ring bench {'.'.join(key) if isinstance(key, tuple) else key}", printed, ref, 10.0 ** -digits)

    # -------------------------------------------------------------- tables
    def truth(self, head: list[str], rows: list[list[str]], cell: Group):
        pins = {p.args[0]: p for p in cell.find("pin")}
        ins = [p for p, g in pins.items() if g.attrs["direction"] == "input"]
        outs = [p for p, g in pins.items() if g.attrs["direction"] == "output" and g.attrs.get("function")]
        if head != ins + outs:
            return self.miss(f"truth table columns {head}, the file's inputs {ins} and outputs {outs}")
        want = set(itertools.product((0, 1), repeat=len(ins)))
        got = []
        for r in rows:
            if len(r) != len(head) or any(x not in ("0", "1") for x in r):
                self.miss(f"truth table: unparsed row {r}")
                continue
            vals = dict(zip(ins, map(int, r)))
            got.append(tuple(vals[p] for p in ins))
            for o, x in zip(outs, r[len(ins):]):
                self.figures += 1
                f = pins[o].attrs["function"]
                if int(x) != function_value(f, vals):
                    self.miss(f"truth table {vals}: {o} = {x}, the file's {o} = {f} gives {function_value(f, vals)}")
        if sorted(got) != sorted(want):
            self.miss(f"truth table: {len(got)} rows, not each of the {len(want)} input combinations once")

    def pin_table(self, head: list[str], rows: list[list[str]]):
        m = re.fullmatch(r"cap (\w+) \(fF\)", head[3]) if len(head) == 4 else None
        if head[:3] != ["pin", "direction", "supply"] or not m:
            return self.miss(f"pin table header {head}")
        lib, g = self.lib(m.group(1)), self.cell(m.group(1))
        if lib is None or g is None:
            return
        pins = {p.args[0]: p for p in g.find("pin")}
        pg = [p.args[0] for p in g.find("pg_pin")]
        seen = []
        for r in rows:
            if len(r) != 4:
                self.miss(f"pin table: unparsed row {r}")
                continue
            if r[1] == "power":
                if r[0].split(", ") != [p for p in pg if p != "SUB"] or r[2:] != ["", ""]:
                    self.miss(f"pin table power row {r[0]!r}, the file's pg_pins {pg}")
                seen.append("<power>")
                continue
            if r[0] == "SUB" and r[1].startswith("guard ring"):
                if "SUB" not in pg:
                    self.miss("pin table: a SUB row, the file has no pg_pin SUB")
                seen.append("SUB")
                continue
            p = pins.get(r[0])
            if p is None:
                self.miss(f"pin table: pin {r[0]} is not in the file")
                continue
            seen.append(r[0])
            if r[1] != p.attrs["direction"]:
                self.miss(f"pin {r[0]}: direction {r[1]}, the file's {p.attrs['direction']}")
            if r[2] != p.attrs.get("related_power_pin"):
                self.miss(f"pin {r[0]}: supply {r[2]}, the file's {p.attrs.get('related_power_pin')}")
            cap = p.attrs.get("rise_capacitance")
            if cap is None:
                if r[3] != "-":
                    self.miss(f"pin {r[0]}: cap {r[3]}, the file has no rise_capacitance")
            else:
                self.fig(f"pin {r[0]} cap {m.group(1)} fF", r[3], float(cap) * lib.ff, PRECISION["cap"])
        want = list(pins) + ["<power>"] + (["SUB"] if "SUB" in pg else [])
        if sorted(seen) != sorted(want):
            self.miss(f"pin table rows {seen}, the file's pins {want}")

    def arcs(self, label: str) -> dict[str, tuple[Group, Group]]:
        """{'P -> O': (timing group, output pin group)} of the delay arcs at a corner."""
        g = self.cell(label)
        out = {}
        for p in (g.find("pin") if g else []):
            for t in p.find("timing"):
                if t.attrs.get("timing_type", "combinational") in ("setup_rising", "hold_rising"):
                    continue
                out[f"{t.attrs['related_pin']} -> {p.args[0]}"] = (t, p)
        return out

    def delay_table(self, rows: list[list[str]], point: tuple[float, float], shown: list[str]):
        seen = []
        for r in rows:
            if len(r) != 5:
                self.miss(f"delay table: unparsed row {r}")
                continue
            label, arc = r[0], r[1]
            lib = self.lib(label)
            if lib is None:
                continue
            arcs = self.arcs(label)
            if arc not in arcs:
                self.miss(f"{label} {arc}: no such arc in the file")
                continue
            seen.append((label, arc))
            t, pin = arcs[arc]
            s, c = point[0] / lib.ps, point[1] / lib.ff
            self.fig(f"{label} {arc} rise ps", r[2], at(lib, t.one("cell_rise"), s, c) * lib.ps, PRECISION["delay"])
            self.fig(f"{label} {arc} fall ps", r[3], at(lib, t.one("cell_fall"), s, c) * lib.ps, PRECISION["delay"])
            ips = [x for x in pin.find("internal_power") if x.attrs["related_pin"] == t.attrs["related_pin"]]
            e = sum(at(lib, x.one(f"{k}_power"), s, c) for x in ips for k in ("rise", "fall")) * lib.fj
            self.fig(f"{label} {arc} internal energy fJ", r[4], e, PRECISION["energy"])
        want = [(label, a) for label in shown for a in self.arcs(label)]
        if sorted(seen) != sorted(want):
            self.miss(f"delay table rows {seen}, the files' arcs {want}")

    def constraints(self, label: str) -> dict[tuple[str, str], Group]:
        g = self.cell(label)
        out = {}
        for p in (g.find("pin") if g else []):
            for t in p.find("timing"):
                kind = t.attrs.get("timing_type", "")
                if kind in ("setup_rising", "hold_rising"):
                    for e in ("rise", "fall"):
                        out[(kind.split("_")[0], f"{p.args[0]} {e}")] = t.one(f"{e}_constraint")
        return out

    def constraint_table(self, rows: list[list[str]], slew: float, shown: list[str]):
        seen = []
        for r in rows:
            if len(r) != 4:
                self.miss(f"setup/hold table: unparsed row {r}")
                continue
            label, kind, edge = r[:3]
            lib = self.lib(label)
            if lib is None:
                continue
            t = self.constraints(label).get((kind, edge))
            if t is None:
                self.miss(f"{label} {kind} {edge}: no such constraint in the file")
                continue
            seen.append((label, kind, edge))
            self.fig(f"{label} {kind} {edge} ps", r[3], at(lib, t, slew / lib.ps, slew / lib.ps) * lib.ps,
                     PRECISION["constraint"])
        want = [(label, k, e) for label in shown for (k, e) in self.constraints(label)]
        if sorted(seen) != sorted(want):
            self.miss(f"setup/hold rows {seen}, the files' constraints {want}")

    def sweep_table(self, head: list[str], rows: list[list[str]], point: tuple[float, float],
                    temps: dict[str, float]):
        cols = [re.fullmatch(rf"VDDH ({NUM}) V", h) for h in head[2:]]
        if head[:2] != ["process", "VDD V"] or not all(cols):
            return self.miss(f"sweep table header {head}")
        vddhs = [float(m.group(1)) for m in cols]
        seen, entries = set(), []
        for r in rows:
            if len(r) != len(head) or r[0] not in temps or not re.fullmatch(NUM, r[1]):
                self.miss(f"sweep table: unparsed row {r}")
                continue
            vdd = float(r[1])
            for vddh, entry in zip(vddhs, r[2:]):
                lib = next((x for x in self.libs.values() if x.section == f"mos_{r[0]}" and x.temp == temps[r[0]]
                            and abs(x.volts.get("VDD", -1) - vdd) < 1e-9
                            and abs(x.volts.get("VDDH", -1) - vddh) < 1e-9), None)
                where = f"sweep {r[0]} VDD {r[1]} VDDH {vddh:.2f}"
                if where in entries:
                    self.miss(f"{where}: twice in the table")
                entries.append(where)
                g = lib.cell(self.name) if lib else None
                if g is None:
                    if entry != "-":
                        self.miss(f"{where}: {entry}, no file holds the cell there")
                    continue
                seen.add(lib.corner)
                t = next((t for p in g.find("pin") for t in p.find("timing") if t.attrs.get("related_pin") == "A"
                          and t.attrs.get("timing_type", "combinational") == "combinational"), None)
                e = re.fullmatch(rf"({NUM}) / ({NUM})", entry)
                if t is None or not e:
                    self.miss(f"{where}: {entry!r}" + (", the file has no A arc" if t is None else " unparsed"))
                    continue
                s, c = point[0] / lib.ps, point[1] / lib.ff
                self.fig(f"{where} rise ps", e.group(1), at(lib, t.one("cell_rise"), s, c) * lib.ps, PRECISION["delay"])
                self.fig(f"{where} fall ps", e.group(2), at(lib, t.one("cell_fall"), s, c) * lib.ps, PRECISION["delay"])
        want = {x.corner for x in self.libs.values() if x.cell(self.name) is not None
                and any(x.section == f"mos_{p}" and x.temp == t for p, t in temps.items())}
        if seen != want:
            self.miss(f"sweep table: files {sorted(want - seen)} not in it")


def check(md: str, libs: dict[str, Lib], lef: str | None, ring: dict | None = None) -> tuple[int, list[str]]:
    """(figures compared, misses) of one sheet's text."""
    lines = md.splitlines()
    m = re.fullmatch(r"# (\S+)", lines[0]) if lines else None
    if not m:
        return 0, ["a sheet without its '# <cell>' title"]
    name = m.group(1)
    c = Check(name, libs, lef, ring)
    # the corners the sheet shows: those of its leakage line, which every characterized sheet has
    leak = next((ln for ln in lines if ln.startswith("Leakage: ")), None)
    shown = re.findall(r"(?:^Leakage: |; )(\w+)(?:: | \()", leak) if leak else []
    if not shown:
        c.miss("no leakage line (the sheet shows no corner)")
    first = c.cell(shown[0]) if shown else None        # the cell in the first corner shown
    blocks, i, prose = [], 1, []
    while i < len(lines):
        if lines[i].startswith("|"):
            j = i
            while j < len(lines) and lines[j].startswith("|"):
                j += 1
            blocks.append((prose[-1] if prose else "", lines[i:j]))
            i = j
            continue
        if lines[i].strip():
            prose.append(lines[i])
        i += 1
    done = set()
    for ln in prose:
        if ln == f"![{name}]({name}.png)" or ln == f"![ring bench]({name}_ring.png)":
            continue
        if ln.startswith(("Unit use: ", "Guard ring option: ", "Guard ring: ")):
            continue                     # words of the request (tests/test_datasheet.py: the rebuild)
        if " Size " in ln and "site" in ln:
            c.size(ln)
            done.add("size")
        elif ln.startswith("Leakage: "):
            c.leakage(ln, shown)
            done.add("leakage")
        elif ln.startswith("Ring bench ("):
            c.ring_bench(ln)
            done.add("ring")
        elif not ln.startswith(("Delays and internal energy at ", "Setup and hold of ",
                                "A -> X rise / fall (ps) against the supplies, ")):
            c.miss(f"unparsed line {ln[:60]!r}")
    for intro, block in blocks:
        head, rows = _table(block)
        if len(block) < 2 or not re.fullmatch(r"\|(---\|)+", block[1].strip()):
            c.miss(f"table without its rule line: {block[0][:60]!r}")
            continue
        if head[:1] == ["pin"]:
            c.pin_table(head, rows)
            done.add("pins")
        elif intro.startswith("Delays and internal energy at "):
            p = re.match(rf"Delays and internal energy at ({NUM}) ps input slew, ({NUM}) fF load ", intro)
            if not p or head != ["corner", "arc", "rise ps", "fall ps", "internal energy per rise+fall fJ"]:
                c.miss(f"delay table: unparsed sentence or header {head}")
                continue
            c.delay_table(rows, (float(p.group(1)), float(p.group(2))), shown)
            done.add("delays")
        elif intro.startswith("Setup and hold of "):
            p = re.match(rf"Setup and hold of (\w+) to the rising (\w+) at ({NUM}) ps slews ", intro)
            if not p or head != ["corner", "check", f"{p.group(1)} edge", "ps"]:
                c.miss(f"setup/hold table: unparsed sentence or header {head}")
                continue
            clk = first.one("ff").attrs.get("clocked_on") if first is not None and first.find("ff") else None
            if p.group(2) != clk:
                c.miss(f"setup/hold to {p.group(2)}, the file's clock {clk}")
            c.constraint_table(rows, float(p.group(3)), shown)
            done.add("constraints")
        elif intro.startswith("A -> X rise / fall (ps) against the supplies, "):
            p = re.match(rf"A -> X rise / fall \(ps\) against the supplies, ({NUM}) ps / ({NUM}) fF \(.*; "
                         rf"((?:\w+ {NUM} C(?:, )?)+)\):$", intro)
            if not p:
                c.miss("sweep table: unparsed sentence")
                continue
            temps = {k: float(v) for k, v in re.findall(rf"(\w+) ({NUM}) C", p.group(3))}
            if {f"mos_{k}": v for k, v in temps.items()} != SWEEP:
                c.miss(f"sweep at {temps}, not at the sweep's corners {SWEEP}")
            c.sweep_table(head, rows, (float(p.group(1)), float(p.group(2))), temps)
            done.add("sweep")
        elif first is not None and intro == f"![{name}]({name}.png)":
            c.truth(head, rows, first)
            done.add("truth")
        else:
            c.miss(f"a table of no known kind: {block[0][:60]!r}")
    # what the files say the sheet must show
    need = {"size", "pins"} | ({"leakage"} if shown else set())
    if first is not None:
        pins = {p.args[0]: p for p in first.find("pin")}
        ins = [p for p, g in pins.items() if g.attrs["direction"] == "input"]
        if (not first.find("ff") and len(ins) <= 3
                and any(g.attrs["direction"] == "output" and g.attrs.get("function") for g in pins.values())):
            need.add("truth")
        if any(c.arcs(x) for x in shown):
            need.add("delays")
        if any(c.constraints(x) for x in shown):
            need.add("constraints")
        if first.attrs.get("is_level_shifter") == "true" and sum(
                1 for x in libs.values() if x.cell(name) is not None and SWEEP.get(x.section) == x.temp) >= 2:
            need.add("sweep")
    if ring is not None:
        need.add("ring")
    for k in sorted(need - done):
        c.miss(f"no {k} section")
    return c.figures, list(dict.fromkeys(c.misses))


def read_libs(lib_dir: Path) -> dict[str, Lib]:
    """Every Liberty file of lib_dir by the corner its header names."""
    libs = {}
    for p in sorted(Path(lib_dir).glob("*.lib")):
        lib = read_lib(p.read_text())
        libs[lib.corner] = lib
    if not libs:
        raise SheetError(f"no Liberty file in {lib_dir}")
    return libs


def check_folder(folder: Path, name: str, libs: dict[str, Lib], ring: list[dict]) -> tuple[int, list[str]]:
    """A cell's folder (cells/<name>/, or a cell on request's): its sheet checked against libs, its
    LEF and its record among `ring` (reports/ring.json's records)."""
    md, lef = folder / f"{name}.md", folder / f"{name}.lef"
    if not md.exists():
        return 0, [f"{name}: no {md.name}"]
    rec = next((r for r in ring if r["cell"] == name), None)
    return check(md.read_text(), libs, lef.read_text() if lef.exists() else None, rec)


def check_library(cells_dir: Path, libs: dict[str, Lib], ring: list[dict]) -> tuple[int, int, list[str]]:
    """Every cell of the Liberty files has a sheet in cells_dir with its picture, and every sheet
    checks.  ring: the records of reports/ring.json.  Returns (sheets, figures, misses)."""
    misses = []
    names = sorted({c.args[0] for x in libs.values() for c in x.group.find("cell")})
    sheets = sorted(p.name for p in Path(cells_dir).iterdir() if p.is_dir()) if Path(cells_dir).is_dir() else []
    misses += [f"{n}: a cell of the Liberty files without a sheet" for n in names if n not in sheets]
    misses += [f"{n}: a sheet folder of no cell in the Liberty files" for n in sheets if n not in names]
    figures = 0
    for n in (n for n in names if n in sheets):
        folder = Path(cells_dir) / n
        if (folder / f"{n}.md").exists() and not (folder / f"{n}.png").exists():
            misses.append(f"{n}: no {n}.png beside the sheet")
        k, ms = check_folder(folder, n, libs, ring)
        figures += k
        misses += ms
    return len(names), figures, misses


def main(argv=None) -> int:
    from ..cmdline import parser, run, verdict
    ap = parser("ixshift.verify.datasheets", __doc__, lib=None, out=None)
    ap.add_argument("--cells-dir", default=str(ROOT / "cells"))
    ap.add_argument("--lib-dir", default=str(ROOT / "lib"))
    ap.add_argument("--ring", default=str(ROOT / "reports" / "ring.json"))
    a = ap.parse_args(argv)

    def go():
        ring = json.loads(Path(a.ring).read_text())
        n, figures, misses = check_library(Path(a.cells_dir), read_libs(Path(a.lib_dir)), ring)
        return verdict(f"datasheets: {n} sheets, {figures} figures against the Liberty files, LEF and "
                       f"ring bench", misses)
    return run("datasheets", go, SheetError, OSError, ValueError, KeyError)


if __name__ == "__main__":
    sys.exit(main())
