"""ixshift command line: a cell on request with every view and its sign-off, several at once,
the library build and its checks.

  ixshift cell --function isolate-to-0 --drive 2 --hv-units 8 --corners typ,slow --out mycells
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

from .request import RequestError, load, make, parse_corners, read, requests, shown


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


def _same_corners(path: str, entries, reqs, corners: list[str]):
    """A request in the file that names its own corners must name the run's: one Liberty file per
    corner holds every cell, so the corners are the run's (--corners), never ignored."""
    from .corners import full
    run = sorted(full(c) for c in corners)
    for (d, line), r in zip(entries, reqs):
        if "corners" in d:
            cs = r.corners
            if sorted(full(c) for c in cs) != run:
                raise RequestError(f"corners: {r.name} asks for {', '.join(cs)}, the run for "
                                   f"{', '.join(corners)}; give the corners with --corners "
                                   f"({shown(path)} line {line})")


def _jobs(n: int | None) -> int | None:
    """-j and $JOBS: a whole number of jobs, 1 or more (JOBS=abc or -j 0 is refused, not
    guessed)."""
    import os
    if n is not None and n < 1:
        raise RequestError(f"jobs: {n} is not 1 or more")
    env = os.environ.get("JOBS", "").strip()
    if n is None and env and not (env.isdigit() and int(env) >= 1):
        raise RequestError(f"JOBS: {env!r} is not a whole number of jobs, 1 or more")
    return n


def _out(path: str, option: str = "out") -> Path:
    """The folder a command writes into, made now (with its parents) so that a path the machine
    cannot hold is refused in one line before anything is built: an empty name, a file on the
    way, a folder that cannot be made or written.  Whatever this made is removed again on a
    refusal, so a refused command leaves nothing behind."""
    import tempfile
    if not path.strip():
        raise RequestError(f"{option}: no folder given")
    out, made = Path(path), []
    for up in reversed((out, *out.parents)):
        if not up.exists():
            made.append(up)
        elif not up.is_dir():
            raise RequestError(f"{option}: {shown(up)} is a file, not a folder"
                               + (f" ({shown(path)} is to be made in it)" if up != out else ""))
    try:
        out.mkdir(parents=True, exist_ok=True)
        probe = tempfile.mkdtemp(prefix=".ixshift-probe-", dir=out)
        Path(probe).rmdir()
    except OSError as e:
        for up in reversed(made):
            try:
                up.rmdir()
            except OSError:
                pass
        raise RequestError(f"{option}: cannot write in {shown(path)}: {e.strerror}") from None
    return out


def _refuse(message: str) -> int:
    """The refusal: one line on stderr whatever the message quotes (a line break in a value is
    shown escaped); exit code 2."""
    print("ixshift: bad request: " + message.replace("\n", "\\n"), file=sys.stderr)
    return 2


class _Parser(argparse.ArgumentParser):
    """A command-line mistake is a bad request too: one line and exit 2 (argparse prints its
    whole usage first)."""

    def error(self, message):
        sys.exit(_refuse(f"{message} (see {self.prog} --help)"))


def main(argv=None) -> int:
    ap = _Parser(prog="ixshift", description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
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
        # every input is checked before anything is written: the request(s), then the folders
        if a.cmd == "build":
            from .build import build_library
            t = time.time()
            reqs = load(a.lib, "lib")
            repo = Path(a.repo)
            if not repo.is_dir():
                raise RequestError(f"repo: {shown(a.repo)} is not a folder")
            build_library(reqs, _out(a.out), repo)
            print(f"built {len(reqs)} cells into {a.out} in {time.time() - t:.1f} s")
        elif a.cmd in ("cell", "lib"):
            from .deliver import SignoffError, deliver, summary
            corners = list(parse_corners(a.corners))
            jobs = _jobs(a.jobs)
            if a.cmd == "cell":
                reqs, name = [make(dict(_req_args(a), corners=tuple(corners)))], None
            else:
                entries = read(a.requests)
                reqs, name = requests(entries, a.requests), a.name or Path(a.requests).stem
                _same_corners(a.requests, entries, reqs, corners)
                if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
                    raise RequestError(f"name: {name!r} is not a library name (letters, digits, _)")
            out = _out(a.out)
            try:
                js = deliver(reqs, corners, out, jobs, lib_name=name)
            except SignoffError as e:
                print(f"ixshift: {e}", file=sys.stderr)
                return 1
            print(summary(js, out))
            if name:
                print(f"merged: {a.out}/{name}.lef, {a.out}/{name}.gds, {a.out}/{name}.v, "
                      f"{a.out}/lib/{name}_<corner>.lib ({len(corners)} corners)")
        elif a.cmd == "drc":
            from .build import Lib, designs
            from .verify.flush import drc_flush
            from .verify.library import drc_library
            reqs = load(a.lib, "lib")
            out = _out(a.out)
            bad = drc_library(reqs, out)
            flush = drc_flush(Lib(designs(reqs), out), out)
            for mode, rules in flush.items():
                print(f"DRC flush against the kit's rows ({mode}): "
                      + (", ".join(f"{r} x{n}" for r, n in rules.items()) or "clean"))
            return 1 if bad or any(flush.values()) else 0
        elif a.cmd == "lvs":
            from .verify.library import lvs_library
            reqs = load(a.lib, "lib")
            bad = lvs_library(reqs, _out(a.out))
            return 1 if bad else 0
    except RequestError as e:
        return _refuse(str(e))
    return 0


if __name__ == "__main__":
    sys.exit(main())
