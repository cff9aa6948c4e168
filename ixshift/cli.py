"""ixshift command line: a cell on request with every view and its sign-off, several at once,
the library build and its checks.

  ixshift cell --function isolate-to-0 --drive 2 --hv-units 9 --corners typ,slow --out mycells
        one cell: request CDL, GDS, LEF, Magic extraction, Liberty per corner, Verilog,
        datasheet and signoff.md in mycells/cells/<name>/ (ixshift/deliver.py)
  ixshift lib --requests mine.yaml [--corners typ,slow,fast] [--name mine] --out mylib
        several cells in parallel (JOBS), plus mylib/<name>.lef, .gds, .v, lib/<name>_<corner>.lib
  ixshift build [--lib library.yaml] [--out build]      every cell of the library (CDL, GDS, LEF)
  ixshift drc | lvs [--lib ...] [--out build]           the kit's decks on our arrays
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from pathlib import Path

from .request import RequestError, load, make


def _req_args(a) -> dict:
    d = {"function": a.function}
    for k in ("supply", "drive", "lv_units", "hv_units", "sites"):
        v = getattr(a, k)
        if v is not None:
            d[k] = v
    if a.guard_ring:
        d["guard_ring"] = True
    if a.corners:
        d["corners"] = a.corners
    return d


def _corners(text: str) -> list[str]:
    """--corners, each checked as a request's field is (one line naming the field)."""
    from .request import CORNERS
    cs = [c.strip() for c in text.split(",") if c.strip()]
    if not cs:
        raise RequestError(f"corners: none given; names: {', '.join(CORNERS)}")
    for c in cs:
        if c not in CORNERS:
            raise RequestError(f"corners: {c!r} is not one of {', '.join(CORNERS)}")
    return cs


def _same_corners(path: str, corners: list[str]):
    """A request in the file that names its own corners must name the run's: one Liberty file per
    corner holds every cell, so the corners are the run's (--corners), never ignored."""
    import yaml
    from .corners import full
    run = sorted(full(c) for c in corners)
    for d in yaml.safe_load(Path(path).read_text())["cells"]:
        if "corners" in d:
            cs = d["corners"].split(",") if isinstance(d["corners"], str) else list(d["corners"])
            if sorted(full(c.strip()) for c in cs if c.strip()) != run:
                raise RequestError(f"corners: {make(d).name} asks for {', '.join(cs)}, the run for "
                                   f"{', '.join(corners)}; give the corners with --corners")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="ixshift", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="build every cell of a library file")
    b.add_argument("--lib", default="library.yaml")
    b.add_argument("--out", default="build")
    b.add_argument("--repo", default=".", help="where the committed views (cells/, lef/) go")
    c = sub.add_parser("cell", help="build one cell from a request on the command line")
    c.add_argument("--function", required=True)
    c.add_argument("--supply")
    c.add_argument("--drive", type=int)
    c.add_argument("--lv-units", dest="lv_units", type=int)
    c.add_argument("--hv-units", dest="hv_units", type=int)
    c.add_argument("--sites", type=int)
    c.add_argument("--guard-ring", action="store_true")
    c.add_argument("--corners", default="typ,slow,fast",
                   help="grid names (ixshift/corners.py) or typ, slow, fast; default typ,slow,fast")
    c.add_argument("--out", default="build")
    c.add_argument("-j", "--jobs", type=int, help="parallel jobs (default: JOBS, else the cores)")
    lb = sub.add_parser("lib", help="several requested cells at once, and the merged files a flow reads")
    lb.add_argument("--requests", required=True, help="a YAML file with a list of requests under `cells`")
    lb.add_argument("--corners", default="typ,slow,fast")
    lb.add_argument("--name", help="the library's name (default: the requests file's name)")
    lb.add_argument("--out", required=True)
    lb.add_argument("-j", "--jobs", type=int)
    for name in ("drc", "lvs"):
        v = sub.add_parser(name, help=f"run the kit's {name.upper()} on the library's test arrays")
        v.add_argument("--lib", default="library.yaml")
        v.add_argument("--out", default="build")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "build":
            from .build import build_library
            t = time.time()
            reqs = load(a.lib)
            build_library(reqs, Path(a.out), Path(a.repo))
            print(f"built {len(reqs)} cells into {a.out} in {time.time() - t:.1f} s")
        elif a.cmd in ("cell", "lib"):
            from .deliver import SignoffError, deliver, summary
            corners = _corners(a.corners)
            if a.cmd == "cell":
                reqs, name = [make(dict(_req_args(a), corners=tuple(corners)))], None
            else:
                if not Path(a.requests).is_file():
                    raise RequestError(f"requests: no file {a.requests}")
                reqs, name = load(a.requests), a.name or Path(a.requests).stem
                _same_corners(a.requests, corners)
                if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
                    raise RequestError(f"name: {name!r} is not a library name (letters, digits, _)")
            try:
                js = deliver(reqs, corners, Path(a.out), a.jobs, lib_name=name)
            except SignoffError as e:
                print(f"ixshift: {e}", file=sys.stderr)
                return 1
            print(summary(js, Path(a.out)))
            if name:
                print(f"merged: {a.out}/{name}.lef, {a.out}/{name}.gds, {a.out}/{name}.v, "
                      f"{a.out}/lib/{name}_<corner>.lib ({len(corners)} corners)")
        elif a.cmd == "drc":
            from .build import Lib, designs
            from .verify.flush import drc_flush
            from .verify.library import drc_library
            reqs = load(a.lib)
            bad = drc_library(reqs, Path(a.out))
            flush = drc_flush(Lib(designs(reqs), Path(a.out)), Path(a.out))
            for mode, rules in flush.items():
                print(f"DRC flush against the kit's rows ({mode}): "
                      + (", ".join(f"{r} x{n}" for r, n in rules.items()) or "clean"))
            return 1 if bad or any(flush.values()) else 0
        elif a.cmd == "lvs":
            from .verify.library import lvs_library
            bad = lvs_library(load(a.lib), Path(a.out))
            return 1 if bad else 0
    except RequestError as e:
        print(f"ixshift: bad request: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
