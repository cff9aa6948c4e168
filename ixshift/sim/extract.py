"""Parasitic extraction of every cell with Magic (C-only, with net-to-net coupling).

For each cell: build/cells/<name>/<name>.gds -> build/cells/<name>/<name>.pex.spice.

Magic reads the GDS, takes the port order from the cell's request CDL (``readspice``), extracts
devices and capacitance including coupling (``extract do coupling``) and writes the netlist with
``ext2spice lvs; ext2spice cthresh 0``.  The C-only netlist keeps the net-to-net coupling the
RC one drops, so it is the pessimistic one (../shared/notes/toolchain.md, "Magic + Netgen").

Magic's raw output is kept as <name>.magic.spice.  The .pex.spice beside it differs in one
respect only: a cell has no taps of its own (the tap cells give its wells their potential by
abutment, docs/template.md "Rows and where cells may stand"), so Magic leaves the substrate
(``sub``) and each NWell (``w_...``) as nets of their own.  The .pex.spice merges them into the
supply the request CDL gives the bodies of the devices in them (nMOS bodies on VSS, pMOS bodies
on VDD or VDDH), which is what the tap cells do in a placed row.  A well without devices (fills)
is merged into the supply of its row (single-height cells only).  Capacitors between two merged nets and of value 0 are
dropped, parallel ones summed, and the netlist sorted (Magic's order changes between runs).
A metal net without devices or label (the unused VDD rail on top of a double-height cell, which abutment joins to VDD) is merged into the net the generator drew it as.
Everything else (devices, their ad/as/pd/ps, every coupling capacitor) is copied.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import klayout.db as db

from ..cells import Design
from ..progress import jobs as jobs_knob
from ..progress import pmap

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"

SCRIPT = """\
gds read {gds}
load {name}
readspice {cdl}
select top cell
extract do capacitance
extract do coupling
extract no resistance
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {spice}
quit -noprompt
"""


class ExtractError(RuntimeError):
    pass


def paths(name: str, out: Path) -> dict[str, Path]:
    c = Path(out) / "cells" / name
    return {"dir": c, "gds": c / f"{name}.gds", "cdl": c / f"{name}.cdl",
            "raw": c / f"{name}.magic.spice", "pex": c / f"{name}.pex.spice"}


def ensure_views(d: Design, out: Path):
    """The GDS and CDL the build writes; written here (build/ only) when missing."""
    p = paths(d.circuit.name, out)
    if not p["gds"].exists() or not p["cdl"].exists():
        from ..build import build_cell
        build_cell(d.req, Path(out))


def run_magic(name: str, gds: Path, cdl: Path, spice: Path) -> str:
    with tempfile.TemporaryDirectory(prefix=f"pex-{name}-") as tmp:
        t = Path(tmp)
        shutil.copy(gds, t / gds.name)
        # readspice wants a SPICE-looking name; the CDL is plain SPICE
        shutil.copy(cdl, t / f"{name}.spice")
        (t / "x.tcl").write_text(SCRIPT.format(gds=gds.name, name=name, cdl=f"{name}.spice",
                                               spice="out.spice"))
        r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "x.tcl"],
                           cwd=t, capture_output=True, text=True, timeout=300)
        if not (t / "out.spice").exists():
            raise ExtractError(f"{name}: Magic wrote no netlist\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
        shutil.copy(t / "out.spice", spice)
        shutil.copy(t / f"{name}.ext", spice.with_name(f"{name}.ext"))
        return r.stdout + r.stderr


def _body_supply(d: Design) -> dict[str, str]:
    """model -> the one body net the request CDL gives devices of that model."""
    out: dict[str, set] = {}
    for dev in d.circuit.devices:
        out.setdefault(dev.model, set()).add(dev.b)
    return {m: next(iter(b)) for m, b in out.items() if len(b) == 1}


def row_supply(d: Design) -> str:
    return "VDD" if d.req.supply == "lv" else "VDDH"


def ext_scale(ext: str) -> float:
    """nm per Magic unit, from the .ext file's `scale` line (e.g. "scale 1000 1 0.5" = 5 nm)."""
    m = re.search(r"^scale\s+(\S+)\s+(\S+)\s+(\S+)", ext, re.M)
    return float(m.group(3)) * 10 if m else 5.0


def metal_owner(d: Design, node: str, scale: float) -> str:
    """A metal net Magic found without devices or a label (a rail that only abutment joins
    to its supply, e.g. the unused VDD rail at the top of a double-height cell): the net the
    generator drew that shape as, found at the node's lower-left point in the canvas."""
    m = re.match(r"m(\d+)_(n?\d+)_(n?\d+)#", node)
    layer = f"Metal{m.group(1)}"
    x, y = (int(v.replace("n", "-")) * scale for v in m.group(2, 3))
    probe = d.canvas.region(layer, "*") & db.Region(db.Box(int(x), int(y), int(x) + 2, int(y) + 2))
    owners = [n for n in sorted(d.canvas.nets(layer))
              if not (d.canvas.region(layer, n) & probe).is_empty()]
    if len(owners) != 1 or owners[0] not in d.circuit.pins:
        raise ExtractError(f"{d.circuit.name}: floating {layer} net {node} at ({x:.0f}, {y:.0f}) nm "
                           f"belongs to {owners or 'no net'} in the generator's drawing")
    return owners[0]


def tie_wells(d: Design, raw: str, scale: float = 5.0) -> str:
    """The .pex.spice text from Magic's raw netlist (see the module docstring)."""
    name, pins = d.circuit.name, d.circuit.pins
    lines = [ln for ln in raw.splitlines()]
    sub = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt"))
    head = lines[sub].split()
    if head[1] != name or head[2:] != pins:
        raise ExtractError(f"{name}: Magic ports {head[2:]} differ from the CDL {pins}")
    body_of = _body_supply(d)
    devs, caps, other = [], [], []
    for ln in lines[sub + 1:]:
        ln = ln.split(" $ ")[0].rstrip()          # Magic's "$ **FLOATING" remarks
        if not ln or ln.startswith("*"):
            continue
        if ln.lower().startswith(".ends"):
            break
        tok = ln.split()
        if tok[0][0] in "Xx":
            devs.append(tok)
        elif tok[0][0] in "Cc":
            caps.append(tok)
        else:
            raise ExtractError(f"{name}: unexpected line in Magic's netlist: {ln}")
    merge: dict[str, str] = {}
    for tok in devs:
        b, model = tok[4], tok[5]
        if b in pins:
            continue
        if model not in body_of:
            raise ExtractError(f"{name}: body net {b} of a {model} has no body supply in the CDL")
        if merge.setdefault(b, body_of[model]) != body_of[model]:
            raise ExtractError(f"{name}: well {b} holds devices of two body supplies")
    nets = {t for c in caps for t in c[1:3]}
    for n in sorted(nets - set(pins) - set(merge)):
        if n == "sub":
            merge[n] = "VSS"
        elif n.startswith("w_") and d.req.supply != "mixed":
            merge[n] = row_supply(d)       # an NWell without devices: the row's well
        elif re.match(r"m\d+_", n):
            merge[n] = metal_owner(d, n, scale)
    m = lambda n: merge.get(n, n)
    out = [f"* {name}: Magic C extraction with coupling (ixshift/extract.py)",
           "* wells, substrate and unlabelled rails merged into their supplies: "
           + (", ".join(f"{k}->{v}" for k, v in sorted(merge.items())) or "none"),
           f".subckt {name} {' '.join(pins)}"]
    # Magic writes devices and capacitors in a different order on every run (and either
    # terminal first); a different order changes ngspice's sums in the last digits.  So the
    # netlist is made canonical: devices sorted, capacitors summed per net pair, pairs sorted.
    lines = sorted(" ".join([m(t) for t in tok[1:5]] + tok[5:]) for tok in devs)
    out += [f"X{k} {ln}" for k, ln in enumerate(lines)]
    unit = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}
    pair: dict[tuple[str, str], float] = {}
    for c in caps:
        a, b = sorted((m(c[1]), m(c[2])))
        num, suf = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", c[3]).groups()
        if a != b:
            pair[(a, b)] = pair.get((a, b), 0.0) + float(num) * unit[suf.lower()[:1]]
    k = 0
    for (a, b), f in sorted(pair.items()):
        if f == 0:
            continue
        out.append(f"C{k} {a} {b} {f * 1e15:.6g}f")
        k += 1
    out.append(".ends")
    return "\n".join(out) + "\n"


def own_nodes(d: Design, out: Path) -> list[str]:
    """The nodes of Magic's extraction of a cell that are not its pins: an NWell (w_...) or the
    substrate (sub) left as a net of its own.  A tap cell must have none: its ties put both on
    its supply pins (tests/test_agreement.py, the sign-off of a tap on request)."""
    p = paths(d.circuit.name, out)
    ext = p["raw"].with_name(f"{d.circuit.name}.ext").read_text()
    nodes = [n for n in re.findall(r'^node "([^"]+)"', ext, re.M) if n not in d.circuit.pins]
    return nodes + sorted(set(re.findall(r"\b(sub|w_\S+)\b", p["raw"].read_text())) - set(nodes))


def extract_cell(d: Design, out: Path) -> tuple[str, float]:
    t = time.time()
    name = d.circuit.name
    ensure_views(d, out)
    p = paths(name, out)
    run_magic(name, p["gds"], p["cdl"], p["raw"])
    ext = p["raw"].with_name(f"{name}.ext")
    text = tie_wells(d, p["raw"].read_text(), ext_scale(ext.read_text()))
    tmp = p["pex"].with_suffix(".tmp")
    tmp.write_text(text)
    os.replace(tmp, p["pex"])
    return name, time.time() - t


def extract_library(designs: list[Design], out: Path, jobs: int | None = None) -> dict[str, float]:
    """Extract every cell, in parallel (one Magic process per cell)."""
    t = time.time()
    jobs = jobs_knob(jobs)
    res = dict(pmap(lambda d: extract_cell(d, out), designs, "extract", jobs, what=lambda d: d.circuit.name))
    print(f"extracted {len(res)} cells into {out}/cells/*/ in {time.time() - t:.1f} s "
          f"({jobs} jobs)", flush=True)
    return res


def main(argv=None) -> int:
    from ..cmdline import chosen_designs, parser, run
    a = parser("ixshift.sim.extract", __doc__, jobs=True, cells=True).parse_args(argv)
    return run("extract", lambda: extract_library(chosen_designs(a), Path(a.out), a.jobs) and 0, ExtractError)


if __name__ == "__main__":
    sys.exit(main())
