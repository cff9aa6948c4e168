"""What the module command lines share: one parser shape, the library/out/jobs/cells options, the
chosen designs, and one place that turns a tool error into exit 1 with a one-line message."""
from __future__ import annotations

import argparse
import sys


def parser(prog: str, doc: str | None, *, lib: str | None = "library.yaml", out: str | None = "build",
           corners: str | None = None, jobs: bool = False, cells: bool = False) -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog=f"python -m {prog}", description=doc,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    if lib is not None:
        ap.add_argument("--lib", default=lib)
    if out is not None:
        ap.add_argument("--out", default=out)
    if corners is not None:
        ap.add_argument("--corners", default=corners)
    if jobs:
        ap.add_argument("-j", "--jobs", type=int, help="parallel jobs (default: the machine's cores)")
    if cells:
        ap.add_argument("cells", nargs="*", help="only these cells (default: all)")
    return ap


def corner_list(a) -> list[str]:
    """--corners: grid names or short names (typ, slow, fast), `ci` for the corners CI rebuilds,
    `all` for the whole grid (ixshift/corners.py)."""
    from .corners import CI_CORNERS, CORNERS, full
    out = []
    for c in (c for c in a.corners.split(",") if c):
        out += list(CORNERS) if c == "all" else list(CI_CORNERS) if c == "ci" else [full(c)]
    return list(dict.fromkeys(out))


def chosen_designs(a, keep=lambda d: True) -> list:
    """The library's designs (a.lib), those named in a.cells if any."""
    from .cells import generate
    from .request import load
    ds = [d for d in (generate(r) for r in load(a.lib, "lib")) if keep(d)]
    if getattr(a, "cells", None):
        ds = [d for d in ds if d.circuit.name in a.cells]
    return ds


def run(step: str, fn, *errors) -> int:
    """fn() -> exit code; a listed error prints `step: message` and exits 1."""
    try:
        return fn() or 0
    except errors as e:
        print(f"{step}: {e}", file=sys.stderr)
        return 1


def worst_text(worst: dict) -> str:
    """{kind: (relative difference, entry)} as 'kind x.xx % (entry); ...', kinds in name order."""
    return "; ".join(f"{k} {100 * v[0]:.2f} % ({v[1]})" for k, v in sorted(worst.items()))


def verdict(head: str, misses: list[str], tail: str = "") -> int:
    """A comparison's report: its head line, every miss, their count; exit 1 on any."""
    print(head)
    for m in misses:
        print("MISS", m)
    print(f"{len(misses)} misses{tail}")
    return 1 if misses else 0
