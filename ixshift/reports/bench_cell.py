"""`make bench-cell` (issue 19): the wall time of `ixshift cell` for one up-shifter variant at typ,
slow and fast, from an empty output folder, as a user runs it.  A benchmark, not a timed test:
it writes reports/bench_cell.json (committed), which the figure bench_cell of figures.yaml reads
(ixshift/reports/figures.py), and records the run in build/ci_times.json.

  python -m ixshift.reports.bench_cell [--out build/bench-cell]
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .. import figures as F
from ..paths import ROOT
from ..progress import cores, jobs

REPORT = ROOT / "reports" / "bench_cell.json"
# the variant: the up-shifter at drive 1 with five thick-oxide units more than the library's (the
# first count the request check offers past the default: ixshift/cells/units.yaml)
COMMAND = ["ixshift", "cell", "--function", "up-shift", "--drive", "1", "--hv-units", "9",
           "--corners", "typ,slow,fast"]
CORNERS = ("typ", "slow", "fast")


def run(out: Path) -> dict:
    out = Path(out).resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    exe = shutil.which("ixshift")
    if exe is None:
        raise SystemExit("bench-cell: the `ixshift` command is not on PATH: run `make setup`")
    cmd = [exe, *COMMAND[1:], "--out", str(out)]
    t = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=out)
    secs = time.time() - t
    (out / "bench.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise SystemExit(f"bench-cell: `{' '.join(COMMAND)}` failed (exit {p.returncode}):\n{p.stderr[-3000:]}")
    stages = {m.group(2): float(m.group(3)) for m in
              re.finditer(r"^\[(\d)/\d\] ([\w+-]+): .*?\s([0-9.]+) s", p.stderr, re.M)}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    rec = {"command": " ".join(COMMAND + ["--out", "<empty folder>"]), "seconds": round(secs, 1),
           "cores": cores(), "jobs": jobs(), "commit": commit,
           "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
           "stage_started_at_s": stages, "summary": p.stdout.strip().replace(str(out), "<empty folder>")}
    return rec


def main(argv=None) -> int:
    from ..cmdline import parser
    a = parser("ixshift.reports.bench_cell", __doc__, lib=None, out="build/bench-cell").parse_args(argv)
    rec = run(Path(a.out))
    REPORT.write_text(json.dumps(rec, indent=1) + "\n")
    F.record("bench_cell", rec["seconds"], 0, clean=True)
    print(f"bench-cell: {rec['seconds']:.1f} s on {rec['cores']} cores (JOBS {rec['jobs']}) -> {REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
