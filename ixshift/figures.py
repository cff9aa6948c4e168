"""The project's figures and the ONE list of those not yet met: figures.yaml at the repository
root (`targets:` every figure with its target; `unmet:` the rows not yet met, with the value
last measured, its date and where it was measured; `not_built:` the checks the spec asks for
that are not built, or built in part, each with what is missing and why).

  python -m ixshift.figures unmet            print the list (`make unmet`, and CI after `make test`)
  python -m ixshift.figures release-check    exit 1 while the list holds a row (`make release`)
  python -m ixshift.figures record KEY SECONDS [--rc N]
                                             append a run time to build/ci_times.json (.ci/run)
  python -m ixshift.figures timed KEY -- CMD...
                                             run CMD, record its time under KEY, exit with its code

The figures are measured by ixshift/reports/figures.py (tests/test_figures.py, `make figures`).
Run times cannot be measured inside the test run they belong to: they are read from the
records .ci/run leaves in build/ci_times.json, and a figure with no such record counts as not
measured, which keeps its row in the list.
"""
from __future__ import annotations

import datetime as dt
import json
import operator
import os
import subprocess
import sys
import time
from pathlib import Path

import yaml

from .paths import ROOT
from .progress import cores as count_cores

FIGURES = ROOT / "figures.yaml"
OPS = {"<=": operator.le, ">=": operator.ge}


def build_dir() -> Path:
    return Path(os.environ.get("IXSHIFT_BUILD", ROOT / "build"))


def times_file() -> Path:
    return build_dir() / "ci_times.json"


def load(path: Path = FIGURES) -> dict:
    data = yaml.safe_load(Path(path).read_text())
    targets, unmet = data.get("targets") or {}, data.get("unmet") or []
    not_built = data.get("not_built") or []
    for r in not_built:
        missing = {"id", "what", "reason"} - set(r)
        if missing:
            raise ValueError(f"{path}: not_built row {r.get('id')} lacks {sorted(missing)}")
    for fid, t in targets.items():
        missing = {"op", "value", "unit", "description", "measured_by"} - set(t)
        if missing:
            raise ValueError(f"{path}: target {fid} lacks {sorted(missing)}")
        if t["op"] not in OPS:
            raise ValueError(f"{path}: target {fid}: op {t['op']!r} not one of {sorted(OPS)}")
    ids = [r.get("id") for r in unmet + not_built]
    for r in unmet:
        missing = {"id", "measured", "date", "source"} - set(r)
        if missing:
            raise ValueError(f"{path}: unmet row {r.get('id')} lacks {sorted(missing)}")
        if r["id"] not in targets:
            raise ValueError(f"{path}: unmet row {r['id']} has no target")
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if dup:
        raise ValueError(f"{path}: unmet rows listed twice: {dup}")
    return {"targets": targets, "unmet": unmet, "not_built": not_built}


def meets(target: dict, value: float | None) -> bool | None:
    """True / False, or None when the figure was not measured."""
    if value is None:
        return None
    return OPS[target["op"]](value, target["value"])


def stricter_or_equal(op: str, ours: float, floor: float) -> bool:
    """A target `op ours` is at least as strict as `op floor`."""
    return ours <= floor if op == "<=" else ours >= floor


STALE = 0.05            # a row's measured value may be this far (relative) from the value measured now


def check(fid: str, target: dict, value: float | None, row: dict | None) -> str | None:
    """What is wrong with figure fid measured at value (None: not measured) and its row in the
    list (None: no row); None when nothing is."""
    ok = meets(target, value)
    goal = f"{target['op']} {target['value']:g} {target['unit']}"
    if ok is None and row is None:
        return f"{fid}: not measured in this run and not in the list: add its row with the last measured value"
    if ok is False and row is None:
        return f"{fid}: measured {value:.4g} {target['unit']}, target {goal}, and not in the list"
    if ok is True and row is not None:
        return f"{fid}: measured {value:.4g} {target['unit']} meets {goal}: remove its row from the list"
    if ok is False:
        m = row["measured"]
        if not isinstance(m, (int, float)) or abs(m - value) > STALE * abs(value):
            return (f"{fid}: the list says measured {m!r}, measured now {value:.4g} {target['unit']}: "
                    "update the row")
    return None


# ---------------------------------------------------------------- run-time records
def records(path: Path | None = None) -> list[dict]:
    path = path or times_file()
    if not path.exists():
        return []
    return json.loads(path.read_text())


def latest_record(key: str, max_cores: int, clean: bool = False, path: Path | None = None) -> dict | None:
    """The newest successful record of KEY run on at most max_cores cores (and from a clean
    build folder when asked)."""
    ok = [r for r in records(path) if r["key"] == key and r["rc"] == 0 and r["cores"] <= max_cores
          and (r.get("clean") or not clean)]
    return ok[-1] if ok else None


def record(key: str, seconds: float, rc: int, clean: bool, path: Path | None = None) -> dict:
    path = path or times_file()
    cores = count_cores()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    rec = {"key": key, "seconds": round(seconds, 1), "rc": rc, "cores": cores, "clean": clean,
           "commit": commit, "date": dt.datetime.now(dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    rs = records(path) + [rec]
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(rs, indent=1) + "\n")
    os.replace(tmp, path)
    return rec


# ---------------------------------------------------------------- printing, release
def refusal(figs: dict) -> str | None:
    """Why no release may be cut (the list holds a row), or None."""
    n, m = len(figs["unmet"]), len(figs.get("not_built", []))
    return (f"release refused: {n} figure(s) not yet met (figures.yaml `unmet:`), {m} check(s) not "
            f"built (`not_built:`)") if n or m else None


def table(figs: dict) -> str:
    t = figs["targets"]
    rows = figs["unmet"]
    L = [f"Figures not yet met: {len(rows)} (figures.yaml; measured by tests/test_figures.py)"]
    if rows:
        w = max(len(r["id"]) for r in rows)
        for r in rows:
            tg = t[r["id"]]
            goal = f"{tg['op']} {tg['value']:g} {tg['unit']}"
            L.append(f"  {r['id']:<{w}}  target {goal:<11}  measured {r['measured']} "
                     f"({r['date']}; {r['source']})")
    nb = figs.get("not_built", [])
    L.append(f"Checks not built, or built in part: {len(nb)} (figures.yaml `not_built:`)")
    for r in nb:
        L.append(f"  {r['id']}  {' '.join(str(r['what']).split())}  Why: {' '.join(str(r['reason']).split())}")
    return "\n".join(L)


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    cmd = argv[0] if argv else "unmet"
    if cmd == "unmet":
        print(table(load()))
        return 0
    if cmd == "release-check":
        figs = load()
        msg = refusal(figs)
        if msg:
            print(table(figs) + "\n" + msg, file=sys.stderr)
            return 1
        return 0
    if cmd == "record" and len(argv) >= 3:
        rc = int(argv[argv.index("--rc") + 1]) if "--rc" in argv else 0
        print("recorded", record(argv[1], float(argv[2]), rc, clean=False))
        return 0
    if cmd == "timed" and "--" in argv and len(argv) > argv.index("--") + 1:
        clean = not build_dir().exists()
        t = time.time()
        rc = subprocess.run(argv[argv.index("--") + 1:]).returncode
        print("recorded", record(argv[1], time.time() - t, rc, clean))
        return rc
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
