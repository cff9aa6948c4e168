"""Verilog models of every cell (verilog/ixshift.v): the function of the request (ixshift/
characterize.py LOGIC, the same expressions the Liberty carries), power pins under
`ifdef USE_POWER_PINS, and a specify block whose path delays are read from the typical Liberty
(lib/ixshift_tt_025C_1v20_3v30.lib) at the middle point of each table (input slew index 2, load index 2);
flip-flops get an edge-sensitive CLK->Q path and $setup/$hold checks from the middle point of
the typical setup_rising/hold_rising tables (the larger of D rising and falling).

Clamp behaviour follows from the expressions: isolate-to-0 is X = A & ~SLEEP, so SLEEP=1 gives
0 even for an unknown or floating A (0 & x = 0 in Verilog); isolate-to-1 gives 1 likewise.
A cell whose function has no Liberty timing (not characterized) gets its function and no
specify block; the file says so beside the module.

ixshift/verify/specify.py checks what this writes against the Liberty, reading both files apart
from this module (`make verilog` runs it after writing).

  python -m ixshift.views.verilog [--lib library.yaml] [--liberty lib/ixshift_tt_025C_1v20_3v30.lib] [--out verilog/ixshift.v]
"""
from __future__ import annotations

import sys
from pathlib import Path

from ..cells import Design
from ..sim.cellinfo import LOGIC
from .liberty import floats, parse

MID = 2


def vexpr(expr: str) -> str:
    e = expr.replace("!", "~")
    return {"1": "1'b1", "0": "1'b0"}.get(e.strip(), e)


def delays_from(liberty_text: str) -> dict[str, list[tuple[str, str, float, float]]]:
    """cell -> [(input, output, rise ns, fall ns)] at the middle table point."""
    lib = parse(liberty_text)
    out = {}
    for c in lib.find("cell"):
        arcs = []
        for pin in c.find("pin"):
            for t in pin.find("timing"):
                if not t.find("cell_rise"):
                    continue        # setup/hold: read by checks_from
                r = t.one("cell_rise").complex["values"]
                f = t.one("cell_fall").complex["values"]
                arcs.append((t.attrs["related_pin"], pin.args[0],
                             floats(r[MID])[MID], floats(f[MID])[MID]))
        out[c.args[0]] = arcs
    return out


def checks_from(liberty_text: str) -> dict[str, list[tuple[str, str, str, float]]]:
    """cell -> [(check, data pin, clock pin, limit ns)]: setup/hold at the middle point of the
    constraint tables, the larger of D rising and falling; a negative limit is written as 0
    ($setup/$hold take non-negative limits), which is the safe side."""
    lib = parse(liberty_text)
    out = {}
    for c in lib.find("cell"):
        checks = []
        for pin in c.find("pin"):
            for t in pin.find("timing"):
                tt = t.attrs.get("timing_type", "")
                if tt not in ("setup_rising", "hold_rising"):
                    continue
                vals = []
                for k in ("rise_constraint", "fall_constraint"):
                    rows = [floats(r) for r in t.one(k).complex["values"]]
                    vals.append(rows[len(rows) // 2][len(rows[0]) // 2])
                checks.append((tt.split("_")[0], pin.args[0], t.attrs["related_pin"], max(0.0, max(vals))))
        if checks:
            out[c.args[0]] = checks
    return out


def module(d: Design, arcs: list | None, checks: list | None = None) -> str:
    c = d.circuit
    sig = [p for p in c.pins if c.pininfo[p] != "B"]
    pg = [p for p in c.pins if c.pininfo[p] == "B"]
    L = ["`celldefine"]
    head = f"module {c.name} ("
    if sig:
        L.append(head + ", ".join(sig))
        L.append("`ifdef USE_POWER_PINS")
        L.append("  , " + ", ".join(pg))
    else:
        L.append(head)
        L.append("`ifdef USE_POWER_PINS")
        L.append("  " + ", ".join(pg))
    L += ["`endif", ");"]
    for p in sig:
        L.append(f"  {'input' if c.pininfo[p] == 'I' else 'output'} {p};")
    L.append("`ifdef USE_POWER_PINS")
    L += [f"  inout {p};" for p in pg]
    L.append("`endif")
    f = d.req.function
    if f == "dff":
        L += ["  reg Q_r;", "  always @(posedge CLK) Q_r <= D;", "  assign Q = Q_r;"]
    elif f in LOGIC:
        for o, e in LOGIC[f].items():
            L.append(f"  assign {o} = {vexpr(e)};")
    elif [p for p in sig if c.pininfo[p] == "O"]:
        raise ValueError(f"{c.name}: no Verilog function for {f}")
    if arcs:
        L.append("  specify")
        for i, o, r, fl in arcs:
            if f == "dff":
                L.append(f"    (posedge {i} => ({o} +: D)) = ({r:.4g}, {fl:.4g});")
            else:
                L.append(f"    ({i} => {o}) = ({r:.4g}, {fl:.4g});")
        if checks:
            # Icarus (13.0) parses timing checks, ignores them and warns "Timing checks are not
            # supported"; other simulators get them
            L.append("`ifndef __ICARUS__")
        for kind, data, clk, lim in checks or []:
            if kind == "setup":
                L.append(f"    $setup({data}, posedge {clk}, {lim:.4g});")
            else:
                L.append(f"    $hold(posedge {clk}, {data}, {lim:.4g});")
        if checks:
            L.append("`endif")
        L.append("  endspecify")
    elif arcs is None and any(c.pininfo[p] == "I" for p in sig):
        L.append("  // no specify block: this cell is not in the typical Liberty (not characterized)")
    L += ["endmodule", "`endcelldefine", ""]
    return "\n".join(L)


def verilog(designs: list[Design], liberty_text: str) -> str:
    dl = delays_from(liberty_text)
    ck = checks_from(liberty_text)
    out = ["// Ixshift cell models for IHP SG13G2, written by ixshift/views/verilog.py.",
           "// Path delays (ns): typical Liberty, middle table point (input slew and load index 2).",
           "`timescale 1ns/1ps", ""]
    for d in designs:
        out.append(module(d, dl.get(d.circuit.name), ck.get(d.circuit.name)))
    return "\n".join(out)


def main(argv=None) -> int:
    from ..cmdline import chosen_designs, parser
    ap = parser("ixshift.views.verilog", __doc__, out="verilog/ixshift.v")
    ap.add_argument("--liberty", default="lib/ixshift_tt_025C_1v20_3v30.lib")
    a = ap.parse_args(argv)
    ds = chosen_designs(a)
    text = verilog(ds, Path(a.liberty).read_text())
    p = Path(a.out)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    print(f"wrote {p} ({len(ds)} modules)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
