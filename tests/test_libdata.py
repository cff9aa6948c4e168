"""The committed Liberty files read as data (issue 15 item 3), every corner of ixshift/corners.py:

- delay and transition tables rise with load in every row, and with input slew within SLEW_TOL;
- each cell's pins and their directions are those of its request CDL (cells/<c>/<c>.cdl);
- `area` is the LEF SIZE (lef/ixshift.lef);
- every input's rise and fall capacitance agrees within CAP_TOL with a second, independent
  measurement (ixshift/sim/procedures/pincap.py: resistor-driven slow ramps);
- setup/hold searches never end at their search bound;
- every timing arc has internal_power for each supply its cell uses; every cell states its
  leakage, and a cell with inputs a leakage_power per input state.
OpenSTA's reading of each file is tests/test_liberty.py's.
"""
from __future__ import annotations

import itertools
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ixshift.corners import CORNERS, with_supplies
from ixshift.sim.cellinfo import SEQUENTIAL, info
from ixshift.sim.characterize import default_jobs, pex_of
from ixshift.sim.extract import extract_library
from ixshift.sim.procedures import constraint
from ixshift.sim.procedures.pincap import pin_caps
from ixshift.views.lefread import parse as parse_lef
from ixshift.views.liberty import floats, lib_path, parse

ROOT = Path(__file__).resolve().parents[1]
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# Along the input-slew axis, per step:
# - a transition may fall by at most TRANSITION_SLEW_TOL of the larger value;
# - a 50 % delay may fall, physically: a cell that switches when its input is at 35 % (or 65 %)
#   of the swing sees that level about 0.25 slews before (after) its input's 50 % point on the
#   driven edges (predriver.py: 40 % at -0.15, 30 % at -0.30 slews), so a slower input moves the
#   50 % point, and the delay, by up to DELAY_SLEW_TOL x the slew step.  A table off by more is
#   mis-measured or mis-indexed.
TRANSITION_SLEW_TOL = 0.05
DELAY_SLEW_TOL = 0.25
CAP_TOL = 0.10


@pytest.fixture(scope="module")
def libs():
    return {c: parse(lib_path(ROOT / "lib", c).read_text()) for c in CORNERS}


@pytest.fixture(scope="module")
def designs(lib_designs):
    ds, _ = lib_designs
    return {d.circuit.name: d for d in ds}


def tables(lib):
    """(cell, pin, related pin, kind, rows, input slews) of every delay/transition table."""
    for c in lib.find("cell"):
        for pin in c.find("pin"):
            for t in pin.find("timing"):
                if t.attrs["timing_type"] in ("setup_rising", "hold_rising"):
                    continue
                for k in DELAY_TABLES:
                    g = t.one(k)
                    yield c.args[0], pin.args[0], t.attrs["related_pin"], k, \
                        [floats(r) for r in g.complex["values"]], floats(g.complex["index_1"][0])


def test_tables_rise_with_load(libs):
    bad = [(corner, *x[:4], r) for corner, lib in libs.items() for x in tables(lib) for r in x[4]
           if not all(b > a for a, b in zip(r, r[1:]))]
    assert not bad, "\n".join(map(str, bad[:20]))


def test_tables_rise_with_slew(libs):
    bad = slew_faults(libs)
    assert not bad, f"{len(bad)} columns fall with slew by more than allowed:\n" + "\n".join(map(str, bad[:20]))


def slew_faults(libs):
    bad, n = [], 0
    for corner, lib in libs.items():
        for cell, pin, rel, k, rows, xs in tables(lib):
            for j in range(len(rows[0])):
                col = [r[j] for r in rows]
                for i in range(len(col) - 1):
                    n += 1
                    a, b = col[i], col[i + 1]
                    allowed = DELAY_SLEW_TOL * (xs[i + 1] - xs[i]) if k.startswith("cell_") \
                        else TRANSITION_SLEW_TOL * max(a, b)
                    if b < a - allowed:
                        bad.append((corner, cell, rel, pin, k, j, col))
    assert n > 1000
    return bad


def test_slew_check_can_fail(libs):
    """A delay table whose slew rows are reversed (a mis-indexed table) is caught."""
    corner = next(iter(libs))
    text = lib_path(ROOT / "lib", corner).read_text()
    m = re.search(r"(cell_rise \(\S+\) \{\n.*?values \( \\\n)(.*?)(\);)", text, re.S)
    rows = [r.strip().rstrip("\\").strip().rstrip(",") for r in m.group(2).splitlines()]
    rev = "".join(f"  {r}{',' if i < len(rows) - 1 else ''} \\\n" for i, r in enumerate(reversed(rows)))
    bad = parse(text[:m.start(2)] + rev + text[m.end(2):])
    assert slew_faults({corner: bad}) and not slew_faults({corner: libs[corner]})


def cdl_pins(path: Path) -> dict[str, str]:
    m = re.search(r"^\*\.PININFO (.*)$", path.read_text(), re.M)
    return dict(x.split(":") for x in m.group(1).split())


def test_pins_and_directions_equal_cdl(libs, designs):
    for corner, lib in libs.items():
        names = [c.args[0] for c in lib.find("cell")]
        assert sorted(names) == sorted(designs), corner
        for c in lib.find("cell"):
            pins = cdl_pins(ROOT / "cells" / c.args[0] / f"{c.args[0]}.cdl")
            got = {p.args[0]: {"input": "I", "output": "O"}[p.attrs["direction"]] for p in c.find("pin")}
            got.update({p.args[0]: "B" for p in c.find("pg_pin")})
            assert got == pins, (corner, c.args[0], got, pins)


def test_area_is_lef_size(libs):
    macros = parse_lef((ROOT / "lef" / "ixshift.lef").read_text())
    for corner, lib in libs.items():
        for c in lib.find("cell"):
            w, h = macros[c.args[0]]["size"]
            assert float(c.attrs["area"]) == float(f"{w * h:.4g}"), (corner, c.args[0], c.attrs["area"], w, h)


def test_internal_power_and_leakage(libs, designs):
    for corner, lib in libs.items():
        for c in lib.find("cell"):
            ci = info(designs[c.args[0]])
            # present and a number (a cell that leaks nothing, a decap or a 3.3 V tie, reads
            # +-1e-8 nW: ngspice's resolution, reported as simulated)
            assert abs(float(c.attrs["cell_leakage_power"])) < 1e6, (corner, c.args[0])
            if ci.inputs:
                whens = {g.attrs["when"] for g in c.find("leakage_power")}
                pins = ci.inputs + (["Q"] if ci.function in SEQUENTIAL else [])
                n = 2 ** len(ci.inputs)
                assert len(whens) == n and all(set(re.findall(r"\w+", w)) <= set(pins) for w in whens), \
                    (corner, c.args[0], whens)
            supplies = {p for p in ci.used_supplies if p not in ("VSS", "SUB")}
            for pin in c.find("pin"):
                rel = {t.attrs["related_pin"] for t in pin.find("timing")
                       if t.attrs["timing_type"] not in ("setup_rising", "hold_rising")}
                pw = {(g.attrs["related_pin"].strip('"'), g.attrs["related_pg_pin"]) for g in pin.find("internal_power")}
                assert pw == set(itertools.product(sorted(rel), sorted(supplies))), (corner, c.args[0], pin.args[0], pw)
                for g in pin.find("internal_power"):
                    for k in ("rise_power", "fall_power"):
                        assert len(g.one(k).complex["values"]) == 5, (corner, c.args[0], k)


def test_constraints_inside_search_range(libs, designs):
    """The search brackets [-R, R] (ixshift/sim/procedures/constraint.py); a value at either end
    means the search ran out of range, not that it found the constraint."""
    n = 0
    for corner, lib in libs.items():
        for c in lib.find("cell"):
            d = designs[c.args[0]]
            if d.req.function not in SEQUENTIAL:
                continue
            ci = info(d)
            r = constraint.flop_range(ci, corner)
            res = 2 * r / constraint.RESOLUTION
            for t in c.one("pin", "D").find("timing"):
                for e in ("rise", "fall"):
                    for v in (x for row in t.one(f"{e}_constraint").complex["values"] for x in floats(row)):
                        n += 1
                        assert -r + res < v < r - res, (corner, c.args[0], t.attrs["timing_type"], e, v, r)
    assert n == len(CORNERS) * 2 * 2 * 2 * 9


@pytest.fixture(scope="module")
def second_caps(lib_designs, out, designs):
    """{(cell, corner it ran at): {pin: pF}} by pincap.py, once per corner of the supplies each
    cell uses (as the characterization runs them)."""
    ds, _ = lib_designs
    extract_library(ds, out)
    runs = sorted({(n, with_supplies(c, info(d).used_supplies)) for c in CORNERS for n, d in designs.items()
                   if info(d).inputs})

    def one(r):
        n, at = r
        ci = info(designs[n])
        return r, pin_caps(ci, at, pex_of(n, out), out.resolve() / "pincap" / at / n)
    with ThreadPoolExecutor(default_jobs()) as ex:
        return dict(ex.map(one, runs))


def test_input_capacitance_second_measurement(libs, designs, second_caps):
    """rise_capacitance and fall_capacitance each against the second measurement's."""
    bad, n, worst = [], 0, 0.0
    for corner, lib in libs.items():
        for c in lib.find("cell"):
            ci = info(designs[c.args[0]])
            got = second_caps.get((c.args[0], with_supplies(corner, ci.used_supplies)), {})
            for pin in c.find("pin"):
                if pin.attrs["direction"] != "input":
                    continue
                for e, second in zip(("rise", "fall"), got[pin.args[0]]):
                    n += 1
                    lib_c = float(pin.attrs[f"{e}_capacitance"])
                    err = abs(lib_c / second - 1)
                    worst = max(worst, err)
                    if err > CAP_TOL:
                        bad.append(f"{corner} {c.args[0]} {pin.args[0]} {e}: Liberty {lib_c * 1e3:.3f} fF, "
                                   f"second {second * 1e3:.3f} fF ({err:.1%})")
    print(f"input capacitance: {n} pin edges over {len(libs)} files, worst difference {worst:.1%}")
    assert n > 27 * 80
    assert not bad, "\n".join(bad)
