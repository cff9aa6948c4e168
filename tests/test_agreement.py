"""Simulation against the views, on the extracted netlists:

- every cell with inputs and outputs: ngspice driven with a vector sequence that takes every
  single-input change from every input state (an Euler circuit of the input hypercube, so it
  covers the truth table and, for a flip-flop, both captured values) samples the same outputs
  as the Verilog model driven with the same vectors, at typ and slow;
- tie cells: DC output level at every corner;
- decaps: capacitance (AC, 1 MHz) and leakage, stated in build/test/char/decap.json, and checked
  against the gate area;
- taps: Magic's extraction of the tap leaves no NWell or substrate node of its own (both are
  on the tap's supply nets: DC continuity from the wells to the pins); fills: every rail is one
  shape spanning the full cell width (abutment continuity; fills have no devices to simulate);
- one arc per cell (a flip-flop's CLK->Q) re-simulated at an off-grid (slew, load) point agrees
  with the bilinear interpolation of the typical Liberty within 10 %.
"""
from __future__ import annotations

import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from .tools import require
from ixshift import template as T
from ixshift.sim.cellinfo import SEQUENTIAL, info
from ixshift.sim.characterize import default_jobs, library_char, pex_of
from ixshift.sim.extract import own_nodes
from ixshift.sim.procedures.combinational import simulate_arc
from ixshift.sim.spice import CORNERS, GROUNDS, header, run_spice, volts
from ixshift.corners import CI_CORNERS, full
from ixshift.verify.agreement import (OFFGRID_TOL, cell_vectors, euler_vectors, logic_cells, offgrid_arc,
                                      vectors_agree)
from ixshift.views.liberty import bilinear, floats, lib_path, parse

ROOT = Path(__file__).resolve().parents[1]
VFILE = ROOT / "verilog" / "ixshift.v"


@pytest.fixture(scope="session")
def char(lib_designs, out):
    ds, _ = lib_designs
    return library_char(ds, out)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_spice_equals_verilog(char, lib_designs, out, tmp_path, corner):
    require("iverilog")
    ds, _ = lib_designs
    cells = logic_cells(ds)
    assert cells
    with ThreadPoolExecutor(default_jobs()) as ex:
        res = dict(zip([d.circuit.name for d in cells],
                       ex.map(lambda d: vectors_agree(d, corner, out, VFILE, tmp_path / d.circuit.name), cells)))
    bad = {n: {"verilog": ver, "spice": sp} for n, (same, ver, sp) in res.items() if not same}
    assert not bad, json.dumps(bad, indent=1)


def test_flop_vectors_cover_clock_data_orders(lib_designs):
    """The flip-flops' vectors (inputs D, CLK) take every order of clock and data: a rising
    clock edge with D at 0 and at 1 (capturing 0 and 1, Q changing both ways), D changing while
    CLK is low and while it is high (Q must not follow), and a falling clock edge."""
    ds, _ = lib_designs
    flops = [d for d in ds if d.req.function in SEQUENTIAL]
    assert flops
    for d in flops:
        ci = info(d)
        assert ci.inputs == ["D", "CLK"]
        v = cell_vectors(d)
        steps = {(a, b) for a, b in zip(v, v[1:])}
        rising = {a[0] for a, b in steps if a[1] == 0 and b[1] == 1}
        d_moves = {(a[1], a[0]) for a, b in steps if a[0] != b[0]}
        falling = [1 for a, b in steps if a[1] == 1 and b[1] == 0]
        assert rising == {0, 1} and d_moves == {(0, 0), (0, 1), (1, 0), (1, 1)} and falling
        # captured values in sequence: Q changes both ways across the rising edges
        q, seen = None, []
        for a, b in zip(v, v[1:]):
            if a[1] == 0 and b[1] == 1:
                seen.append((q, b[0]))
                q = b[0]
        assert (0, 1) in seen and (1, 0) in seen, seen


def test_vectors_cover_truth_table():
    for n in range(4):
        v = euler_vectors(n)
        assert set(v) == set(__import__("itertools").product((0, 1), repeat=n))
        steps = {(a, b) for a, b in zip(v, v[1:])}
        assert len(steps) == n * 2 ** n == len(v) - 1     # every single-bit change, once


@pytest.mark.parametrize("corner", list(CORNERS))
def test_tie_levels(char, lib_designs, out, corner):
    ds, _ = lib_designs
    ties = [d for d in ds if d.req.function in ("tiehi", "tielo")]
    assert ties
    v = volts(corner)
    for d in ties:
        ci = info(d)
        (o,) = ci.outputs
        lines = [f"V{p} {p} 0 {v[p]}" for p in ci.pg if p not in GROUNDS]
        conn = {p: ("0" if p in GROUNDS else p) for p in ci.pg}
        conn[o] = "o"
        lines.append("XT " + " ".join(conn[p] for p in ci.ports) + f" {ci.name}")
        deck = header(f"{ci.name} DC {corner}", corner, pex_of(ci.name, out)) + "\n".join(lines) + \
            "\n.control\nop\nprint v(o)\n.endc\n.end\n"
        log = run_spice(deck, out.resolve() / "agree" / corner / ci.name, "dc")
        vo = float(re.search(r"^v\(o\)\s*=\s*([-+0-9.eE]+)", log, re.M).group(1))
        want = v[ci.pin_supply[o]] if d.req.function == "tiehi" else 0.0
        assert abs(vo - want) < 1e-3 * v[ci.pin_supply[o]], (ci.name, corner, vo)


def test_decap_capacitance_and_leakage(char, lib_designs, out):
    ds, _ = lib_designs
    decaps = [d for d in ds if d.req.function == "decap"]
    assert decaps
    report = {}
    for d in decaps:
        ci = info(d)
        h = "VDD" if d.req.supply == "lv" else "VDDH"
        for corner in CI_CORNERS:
            v = volts(corner)
            lines = [f"V{p} {p} 0 {v[p]}" + (" AC 1" if p == h else "") for p in ci.pg if p not in GROUNDS]
            lines.append("XD " + " ".join("0" if p in GROUNDS else p for p in ci.ports) + f" {ci.name}")
            deck = header(f"{ci.name} AC {corner}", corner, pex_of(ci.name, out)) + "\n".join(lines) + \
                f"\n.control\nac lin 1 1e6 1e6\nprint imag(i(V{h}))\n.endc\n.end\n"
            log = run_spice(deck, out.resolve() / "agree" / corner / ci.name, "ac")
            im = float(re.search(r"imag\(i\(v\w+\)\)\s*=\s*([-+0-9.eE]+)", log, re.I).group(1))
            cap = abs(im) / (2 * 3.141592653589793 * 1e6) * 1e15            # fF
            leak = next(c for c in char[corner]["cells"] if c["name"] == ci.name)["leakage"][0]["power"]
            report.setdefault(ci.name, {})[corner] = {"capacitance_fF": round(cap, 3), "leakage_nW": leak}
            # at least the gate area times 2 fF/um2 (thick oxide is about 2.3 fF/um2, thin more)
            area = sum(dv.w * dv.l for dv in d.circuit.devices) * 1e-6          # um2
            assert cap > 2.0 * area, (ci.name, corner, cap, area)
    p = out / "char" / "decap.json"
    p.write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    print(json.dumps(report, indent=1, sort_keys=True))


def test_tap_wells_tied(char, lib_designs, out):
    ds, _ = lib_designs
    taps = [d for d in ds if d.kind == "WELLTAP"]
    assert taps
    for d in taps:
        assert own_nodes(d, out) == [], (d.circuit.name, own_nodes(d, out))
    # and the check can fail: a cell that is not a tap does have a well node of its own
    inv = next(d for d in ds if d.req.function == "inv")
    assert any(n.startswith("w_") for n in own_nodes(inv, out))


def test_fill_rails_continuous(lib_designs, out):
    ds, _ = lib_designs
    fills = [d for d in ds if d.kind == "SPACER"]
    assert fills
    for d in fills:
        ly = db.Layout()
        ly.read(str(out / "cells" / d.circuit.name / f"{d.circuit.name}.gds"))
        top = ly.top_cell()
        w = d.canvas.width
        rails = {"VSS": ("Metal1", 0), "VDD": ("Metal1", T.ROW_H)}
        if d.req.supply == "hv":
            rails["VDDH"] = ("Metal2", (T.VDDH_Y0 + T.VDDH_Y1) // 2)
        for net, (layer, y) in rails.items():
            r = db.Region(top.begin_shapes_rec(ly.layer(*T.LAYERS[layer]))).merged()
            line = db.Region(db.Box(0, y - 1, w, y + 1))
            pieces = [p for p in r.each() if not (db.Region(p) & line).is_empty()]
            assert len(pieces) == 1, (d.circuit.name, net, len(pieces))
            b = pieces[0].bbox()
            assert b.left <= 0 and b.right >= w, (d.circuit.name, net, b)


def test_off_grid_point_matches_liberty(char, lib_designs, out):
    ds, _ = lib_designs
    lib = parse(lib_path(ROOT / "lib", full("typ")).read_text())
    cells = {c.args[0]: c for c in lib.find("cell")}
    logic = logic_cells(ds)

    def sim(d):
        return d.circuit.name, offgrid_arc(d, cells[d.circuit.name], "typ", out,
                                           out.resolve() / "agree" / "offgrid" / d.circuit.name)
    with ThreadPoolExecutor(default_jobs()) as ex:
        res = list(ex.map(sim, logic))
    bad = [(n, r, k, e) for n, r in res for k, e in r["errors"].items() if e[2] > OFFGRID_TOL]
    assert not bad, "\n".join(f"{n} {r['arc']} slew {r['slew']:.3g} load {r['load']:.3g}: {k} sim {e[0]:.4g} "
                              f"lib {e[1]:.4g} ({100 * e[2]:.1f} %)" for n, r, k, e in bad)
    worst = max(e[2] for _, r in res for e in r["errors"].values())
    print(f"off-grid: {len(res)} arcs, worst difference {100 * worst:.1f} %")


def test_halved_liberty_delay_is_caught(char, lib_designs, out):
    """Issue 6 damage: one Liberty delay table halved in a copy; the re-simulation at the
    off-grid point must then disagree by more than the 10 % the check allows."""
    ds, _ = lib_designs
    d = next(x for x in ds if x.circuit.name == "ixs_lv_inv_1")
    lib = parse(lib_path(ROOT / "lib", full("typ")).read_text())
    cell = next(c for c in lib.find("cell") if c.args[0] == d.circuit.name)
    ci = info(d)
    arc = ci.arcs[0]
    t = next(t for t in cell.one("pin", arc.out).find("timing") if t.attrs["related_pin"] == arc.pin)
    g = t.one("cell_rise")
    xs, ys = floats(g.complex["index_1"][0]), floats(g.complex["index_2"][0])
    table = [floats(row) for row in g.complex["values"]]
    halved = [[v / 2 for v in row] for row in table]
    s, c = (xs[1] * xs[2]) ** 0.5, (ys[2] * ys[3]) ** 0.5
    r = simulate_arc(ci, arc, "typ", pex_of(ci.name, out), out.resolve() / "agree" / "halved", [(0, s, c)])[0]
    err = lambda tab: abs(r["drise"] / bilinear(xs, ys, tab, s, c) - 1)
    assert err(table) <= OFFGRID_TOL   # the committed table passes
    assert err(halved) > OFFGRID_TOL   # the damaged copy is caught
