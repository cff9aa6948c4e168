"""`make test`: every test file, in four groups run side by side as separate pytest sessions.

Why: most checks are one long single-threaded tool run (the kit's DRC on a big array, ORFS, an
LVS), so one pytest session leaves most cores idle.  Each group builds into its own folder
(IXSHIFT_TEST_OUT=build/test/<group>), so no two sessions write the same file.  Every test file
lands in a group: the ones named below, the rest in "checks".  The exit code is non-zero when
any group fails; each group's whole output is printed when it ends.
"""
from __future__ import annotations

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ixshift.progress import jobs  # noqa: E402

# the long steps of each group, chosen so the four take about as long: by the wall time of
# each test file in a `make test` on 8 cores at 0496d18 (the "time per stage" of each log),
# sim 468 s, flow 472, arrays 498 and checks 502 as grouped here
GROUPS = {
    "sim": ["test_agreement", "test_liberty", "test_compare", "test_proof", "test_figures"],
    "flow": ["test_mixed", "test_demo", "test_readme", "test_faults", "test_on_request", "test_second"],
    "arrays": ["test_flush", "test_unit_counts", "test_libdata", "test_driven", "test_liberty_sample",
               "test_liberty_grid"],
}
REST = "checks"


def groups(files: list[str]) -> dict[str, list[str]]:
    named = {f for fs in GROUPS.values() for f in fs}
    missing = named - set(files)
    if missing:
        raise SystemExit(f"tests/parallel.py names test files that do not exist: {sorted(missing)}")
    out = {g: [f for f in fs] for g, fs in GROUPS.items()}
    out[REST] = [f for f in files if f not in named]
    return out


def main(argv: list[str]) -> int:
    files = sorted(p.stem for p in (ROOT / "tests").glob("test_*.py"))
    gs = groups(files)
    base = Path(os.environ.get("IXSHIFT_BUILD", ROOT / "build")) / "test"
    # the cores are shared: each group's own pools get a share of JOBS, at least two: on 2 cores
    # a share of one left a core idle once the other groups had ended (the simulation group ran
    # its last 14 min alone on one core of two, stop 17)
    share = max(2, jobs() // 2)
    procs = {}
    t0 = time.time()
    for g, fs in gs.items():
        env = dict(os.environ, IXSHIFT_TEST_OUT=str(base / g), JOBS=str(share))
        log = base / f"{g}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        cmd = [sys.executable, "-m", "pytest", "-ra", *argv, *[f"tests/{f}.py" for f in fs]]
        procs[g] = (subprocess.Popen(cmd, cwd=ROOT, env=env, stdout=log.open("w"), stderr=subprocess.STDOUT), log)
        print(f"[{g}] {len(fs)} files: pytest ... > {log.relative_to(ROOT) if log.is_relative_to(ROOT) else log}", flush=True)
    rcs = {}
    pending = dict(procs)
    while pending:
        for g, (p, log) in list(pending.items()):
            if p.poll() is not None:
                rcs[g] = p.returncode
                del pending[g]
                print(f"\n==================== [{g}] exit {p.returncode} after {time.time() - t0:.0f} s ====================")
                print(log.read_text(), flush=True)
        time.sleep(2)
    bad = {g: rc for g, rc in rcs.items() if rc != 0}
    # CPU time of the four sessions and everything they waited for: what a 2-core machine must
    # fit in its wall time (CI ran past 60 min on 2 cores while 8-core runs hid it, case c-ci-time)
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = r.ru_utime + r.ru_stime
    print(f"make test: {len(rcs)} groups, {len(bad)} failed {sorted(bad) if bad else ''}; {time.time() - t0:.0f} s, "
          f"{cpu:.0f} CPU-s (on 2 cores at least {cpu / 2 / 60:.1f} min)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
