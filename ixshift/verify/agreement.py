"""Simulation against the views, shared by the tests (tests/test_agreement.py) and the sign-off of
a cell on request (ixshift/deliver.py):

- the extracted netlist in ngspice and the Verilog model, driven with the same vectors (an Euler
  circuit of the input hypercube: every single-input change from every input state, so it covers
  the truth table and, for a flip-flop, both captured values), must sample the same outputs;
- one arc re-simulated at an off-grid (slew, load) point must agree with the bilinear
  interpolation of the Liberty within OFFGRID_TOL (the library's tolerance).
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from ..paths import ROOT
from ..sim.cellinfo import SEQUENTIAL, info
from ..sim.characterize import pex_of
from ..sim.procedures import sequential as flop
from ..sim.procedures.combinational import simulate_arc
from ..sim.spice import GROUNDS, SLEW_FULL, header, run_spice, volts
from ..views.liberty import bilinear, floats

BENCH = ROOT / "bench" / "char"
VFILE = ROOT / "verilog" / "ixshift.v"
PERIOD = 5e-9            # one vector per 5 ns (slowest arc at the slow corner: about 2 ns)
SLEW = 0.1e-9            # 20-80 % input slew of the vectors
SAMPLE = 0.1e-9          # outputs sampled this long before the next vector
OFFGRID_TOL = 0.10       # off-grid re-simulation against the Liberty's interpolation


def euler_vectors(n: int) -> list[tuple[int, ...]]:
    """Every directed single-bit change of the n-cube once (Hierholzer), from all-zero."""
    if n == 0:
        return [()]
    edges = {s: [s ^ (1 << b) for b in range(n)] for s in range(2 ** n)}
    stack, path = [0], []
    while stack:
        v = stack[-1]
        if edges[v]:
            stack.append(edges[v].pop())
        else:
            path.append(stack.pop())
    path.reverse()
    return [tuple((s >> (n - 1 - b)) & 1 for b in range(n)) for s in path]


def cell_vectors(d) -> list[tuple[int, ...]]:
    """The Euler circuit of the inputs; a flip-flop's twice over, so that its two rising clock
    edges per circuit (D 0 and D 1) capture a change of Q both ways."""
    v = euler_vectors(len(info(d).inputs))
    return v + v[1:] if d.req.function in SEQUENTIAL else v


def logic_cells(ds):
    return [d for d in ds if any(v == "I" for v in d.circuit.pininfo.values())
            and any(v == "O" for v in d.circuit.pininfo.values())]


def spice_vectors(d, corner, out) -> list[str]:
    ci = info(d)
    v = volts(corner)
    vecs = cell_vectors(d)
    full = SLEW / SLEW_FULL
    src = []
    for p in ci.pg:
        src.append(f"V{p} {p} 0 {v[p]}" if p not in GROUNDS else "")
    for b, p in enumerate(ci.inputs):
        hi = v[ci.pin_supply[p]]
        pts = [f"0 {vecs[0][b] * hi}"]
        for k in range(1, len(vecs)):
            t = k * PERIOD
            pts.append(f"{t:.6g} {vecs[k - 1][b] * hi} {t + full:.6g} {vecs[k][b] * hi}")
        src.append(f"VIN_{p} {p}_n 0 PWL({' '.join(pts)})")
    conn = {p: ("0" if p in GROUNDS else p) for p in ci.pg}
    conn.update({p: f"{p}_n" for p in ci.inputs + ci.outputs})
    dut = "XDUT " + " ".join(conn[p] for p in ci.ports) + f" {ci.name}\n" + \
        "\n".join(f"CL_{o} {o}_n 0 {5 * ci.drive}f" for o in ci.outputs)
    meas = [f".meas tran s_{o.lower()}_{k} FIND v({o}_n) AT={(k + 1) * PERIOD - SAMPLE:.6g}"
            for k in range(len(vecs)) for o in ci.outputs]
    tstop = len(vecs) * PERIOD + 1.37e-12
    deck = header(f"{ci.name} vectors {corner}", corner, pex_of(ci.name, out)) + \
        (BENCH / "vectors.sp").read_text().format(
            cell=ci.name, period=PERIOD, load=f"{5 * ci.drive}f", sources="\n".join(s for s in src if s),
            dut=dut, tstep=f"{full / 5:.4g}", tstop=f"{tstop:.6g}", meas="\n".join(meas))
    log = run_spice(deck, out.resolve() / "agree" / corner / ci.name, "vectors")
    m = {k: float(x) for k, x in re.findall(r"^(s_\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)}
    res = []
    for k in range(len(vecs)):
        bits = ""
        for o in ci.outputs:
            x, vo = m[f"s_{o.lower()}_{k}"], v[ci.pin_supply[o]]
            bits += "1" if x > 0.9 * vo else "0" if x < 0.1 * vo else "?"
        res.append(bits)
    return res


def verilog_vectors(d, tmp: Path, vfile: Path = VFILE) -> list[str]:
    ci = info(d)
    vecs = cell_vectors(d)
    ns = PERIOD * 1e9
    tb = ["`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {p};" for p in ci.inputs] + [f"  wire {o};" for o in ci.outputs]
    tb.append(f"  {ci.name} dut (" + ", ".join(f".{p}({p})" for p in ci.inputs + ci.outputs) + ");")
    tb.append("  initial begin")
    for k, vec in enumerate(vecs):
        tb.append("    " + " ".join(f"{p} = {b};" for p, b in zip(ci.inputs, vec))
                  + f" #{ns - SAMPLE * 1e9:g} $display(\"%b\", {{{', '.join(ci.outputs)}}}); #{SAMPLE * 1e9:g};")
    tb += ["  end", "endmodule"]
    (tmp / "tb.v").write_text("\n".join(tb) + "\n")
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp / "a.out"), str(vfile),
                        str(tmp / "tb.v")], capture_output=True, text=True, timeout=120)
    if r.returncode != 0:
        raise RuntimeError(f"iverilog: {r.stderr[-2000:]}")
    return subprocess.run(["vvp", "-n", str(tmp / "a.out")], capture_output=True, text=True,
                          timeout=60).stdout.split()


def vectors_agree(d, corner: str, out: Path, vfile: Path, tmp: Path) -> tuple[bool, list[str], list[str]]:
    """(same, Verilog samples, ngspice samples) for one cell at one corner.  A flip-flop's model
    is x until its first clock edge; everything else must be 0/1 and equal, and no ngspice sample
    may sit between the rails ('?')."""
    tmp.mkdir(parents=True, exist_ok=True)
    sp = spice_vectors(d, corner, out)
    ver = verilog_vectors(d, tmp, vfile)
    seq = d.req.function in SEQUENTIAL
    same = len(ver) == len(sp) and all(a == b or (seq and set(a) == {"x"}) for a, b in zip(ver, sp)) \
        and not any("?" in b for b in sp)
    return same, ver, sp


def offgrid_arc(d, cell_group, corner: str, out: Path, run: Path) -> dict:
    """One arc of the cell (a flip-flop's CLK->Q, else its first arc) re-simulated between the 2nd
    and 3rd slew and the 3rd and 4th load of its Liberty tables (off every grid line), against the
    bilinear interpolation of those tables.  cell_group: the cell's group of a parsed Liberty
    (ixshift.views.liberty.parse).  Returns {arc, slew, load, errors: {table: (sim, lib, rel)}}."""
    ci = info(d)
    arc = ci.arcs[0] if d.req.function not in SEQUENTIAL else \
        type("FlopArc", (), {"pin": "CLK", "out": "Q"})()
    t = next(t for t in cell_group.one("pin", arc.out).find("timing") if t.attrs["related_pin"] == arc.pin)
    tab = {k: t.one(k) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    xs, ys = floats(tab["cell_rise"].complex["index_1"][0]), floats(tab["cell_rise"].complex["index_2"][0])
    s, c = (xs[1] * xs[2]) ** 0.5, (ys[2] * ys[3]) ** 0.5
    if ci.function in SEQUENTIAL:
        r = flop.simulate_clkq(ci, corner, pex_of(ci.name, out), run, [(0, s, c)])[0]
    else:
        r = simulate_arc(ci, arc, corner, pex_of(ci.name, out), run, [(0, s, c)])[0]
    got = {"cell_rise": r["drise"], "cell_fall": r["dfall"],
           "rise_transition": r["trise"], "fall_transition": r["tfall"]}
    errs = {}
    for k, g in tab.items():
        want = bilinear(xs, ys, [floats(row) for row in g.complex["values"]], s, c)
        errs[k] = (got[k], want, abs(got[k] / want - 1))
    return {"arc": f"{arc.pin}->{arc.out}", "slew": s, "load": c, "errors": errs}
