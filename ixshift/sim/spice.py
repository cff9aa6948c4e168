"""Running ngspice with the kit's models: corners, the deck header, the run and its measurements.

Every bench (characterization, proof, comparison) goes through run_spice, which places the kit's
.spiceinit (it loads the PSP OSDI model) atomically beside the deck."""
from __future__ import annotations

import functools
import hashlib
import math
import os
import re
import subprocess
import threading
from pathlib import Path

from ..paths import KIT, PDK_ROOT, ROOT

BENCH = ROOT / "bench" / "char"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

# corner name -> (model section, VDD, VDDH, temperature C): the grid of ixshift/corners.py
from ..corners import CORNERS, pt, spec, volts  # noqa: E402,F401
GROUND = "VSS"
GROUNDS = (GROUND, "SUB")   # pins held at 0 V: VSS and a guard ring's SUB (tied to VSS in a block)
LO_PCT, HI_PCT = 20.0, 80.0           # slew thresholds
SLEW_FULL = (HI_PCT - LO_PCT) / 100   # 20-80 % of a linear ramp
T0 = 0.1e-9                           # first input edge
TSTEP_DIV = 10                        # .tran step = fastest input ramp / TSTEP_DIV
TMAX = 5e-12                          # .tran maximum step (see OPTIONS)
TMAX_DELAY = 10e-12                   # the same where only 50 % crossings are read (setup/hold)
# first guess of the time an output needs after the input ramp to reach its rail (98 %),
# ns per pF per unit of drive; doubled and rerun when a copy has not settled
SETTLE = {"VDD": 15.0, "VDDH": 70.0}
SETTLE_PT = {"tt": 1.0, "ss": 2.0, "ff": 0.7}


def settle_factor(corner: str) -> float:
    """SETTLE's scale at a corner, by its process/temperature part."""
    return SETTLE_PT[pt(corner)]
# ngspice options: the default tolerances; the step is capped at TMAX so that the fastest 20-80 %
# transitions are resolved: ixs_lsdn_4 at ff_n40C_1v08_3v60, smallest load, rises in 17.8 ps
# (reltol 1e-4, 0.5 ps steps); a 10 ps cap read 19.75 ps (+11 %, which made the table fall with
# input slew: tests/test_libdata.py), 5 ps reads 18.17 ps (+2.1 %) at 1.4-1.7x the run time,
# 2 ps +0.4 % at 3-4x.  Delays agree within 0.3 % at 10 ps already (tests/test_agreement.py
# rechecks an off-grid point), so the setup/hold searches, which read only clock-to-Q crossings,
# keep TMAX_DELAY: ixs_hv_dff_1's crossings moved by at most 0.2 ps at 1.7-1.9x less run time
OPTIONS = "reltol=1e-3"

# table indices.  Input slews (ns, 20-80 %) by the supply of the input pin; output loads
# (pF) scale with the drive.  Spacing is geometric so that bilinear interpolation between
# points stays within a few per cent (tests/test_agreement.py re-simulates an off-grid point).


class CharError(RuntimeError):
    pass


def sig(x: float, n: int = 4) -> float:
    if x == 0 or not math.isfinite(x):
        return x
    return float(f"{x:.{n}g}")


# ---------------------------------------------------------------- running ngspice
OXIDES = ("lv", "hv")      # the kit's MOS model libraries: cornerMOS<oxide>.lib, devices sg13_<oxide>_*


@functools.cache
def _oxides_in(path: str, size: int, mtime: int) -> frozenset:
    text = Path(path).read_text()
    return frozenset(ox for ox in OXIDES if f"sg13_{ox}_" in text)


def oxides(files) -> list[str]:
    """The oxides whose MOS devices the netlist files hold (all of them if none is found)."""
    found = set()
    for f in files:
        st = Path(f).stat()
        found |= _oxides_in(str(f), st.st_size, st.st_mtime_ns)
    return [ox for ox in OXIDES if ox in found] or list(OXIDES)


def header(title: str, corner: str, pex: Path, also=()) -> str:
    """The deck's head: the corner's model sections and the extracted netlist `pex`.  Only the
    MOS libraries of the oxides that `pex` and the other included netlists `also` use are read:
    ngspice takes 0.12 s to read cornerMOSlv.lib and 0.05 s for cornerMOShv.lib at each start
    (of 2000 decks in CI, 970 hold 3.3 V devices only), and a model nothing instantiates does
    not change the solution."""
    section, vdd, vddh, temp = spec(corner)
    libs = "\n".join(f".lib {MODELS}/cornerMOS{ox}.lib {section}" for ox in oxides([pex, *also]))
    return (BENCH / "header.sp").read_text().format(
        title=title, corner=corner, section=section, vdd=vdd, vddh=vddh, temp=temp, pex=pex,
        libs=libs, options=OPTIONS)


# ngspice sets its OpenMP team from its own variable num_threads (2 when unset), not from
# OMP_NUM_THREADS: every run had two threads that spent more time in futex calls than in the
# simulation (a pre-driver deck: 1.7 s user + 3.0 s system for 5.0 s on an idle 8-core machine;
# with the line below 1.5 s user, 0.0 s system, one thread, the same waveform to the byte)
ONE_THREAD = "\n* Ixshift: one thread per ngspice run (ixshift/sim/spice.py)\nset num_threads=1\n"


@functools.cache
def spiceinit_text() -> str:
    """Read once per process: every deck places it."""
    return SPICEINIT.read_text() + ONE_THREAD


def place_spiceinit(run: Path) -> None:
    """Put the kit's .spiceinit (it loads the PSP OSDI model) into run, with ONE_THREAD,
    atomically.

    Threads share run folders: a plain copy let one ngspice read the file while another
    thread was still writing it, and the run failed with 'Unknown model type psp103va'
    (a CI run).  Write a private name, then rename, so a reader sees all or nothing."""
    run.mkdir(parents=True, exist_ok=True)
    dst, text = run / ".spiceinit", spiceinit_text()
    if dst.exists() and dst.read_text() == text:
        return
    tmp = run / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    tmp.write_text(text)
    os.replace(tmp, dst)


_DIGESTS: dict = {}


def _digest(path: Path) -> str:
    """sha1 of a file's content, once per (path, size, mtime) in a process."""
    st = path.stat()
    key = (str(path), st.st_size, st.st_mtime_ns)
    if key not in _DIGESTS:
        _DIGESTS[key] = hashlib.sha1(path.read_bytes()).hexdigest()
    return _DIGESTS[key]


def run_key(deck: str, run: Path) -> str:
    """What a run's result depends on: the deck's text and the content of every file it
    includes (.include / .lib lines; the kit's model files those name do not change)."""
    h = hashlib.sha1(deck.encode())
    for f in re.findall(r"^\.(?:include|lib)\s+(\S+)", deck, re.M | re.I):
        p = Path(f) if Path(f).is_absolute() else run / f
        h.update(f"{f} {_digest(p) if p.exists() else 'missing'}".encode())
    return h.hexdigest()


def run_spice(deck: str, run: Path, stem: str, timeout: float = 600) -> str:
    """Run one deck in run/ as <stem>.sp.  A deck that already ran there to the end with the same
    text and the same included files is not run again: its log is read (an interrupted `make
    views` resumes; a clean build runs everything)."""
    place_spiceinit(run)
    key = run_key(deck, run)
    ok, logf = run / f"{stem}.ok", run / f"{stem}.log"
    if ok.exists() and logf.exists() and ok.read_text() == key:
        return logf.read_text()
    ok.unlink(missing_ok=True)
    (run / f"{stem}.sp").write_text(deck)
    # ngspice links libgomp; its spinning threads, with more processes than cores, made
    # decks 40x slower (0.6 s -> 24 s measured with 3 decks on 2 cores): wait passively.  The
    # team size itself is ONE_THREAD's (ngspice does not read OMP_NUM_THREADS)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1",
               OMP_WAIT_POLICY="passive")
    r = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=run, capture_output=True, text=True,
                       env=env, timeout=timeout)
    log = r.stdout + r.stderr
    (run / f"{stem}.log").write_text(log)
    # a measurement that finds no crossing prints "Error: measure ..."; callers check for the
    # values they need.  Any other error fails the run.
    if r.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b(?!: measure)", log, re.M):
        raise CharError(f"ngspice failed on {run / stem}.sp:\n{log[-1500:]}")
    ok.write_text(key)
    return log


def spice_of_cdl(cdl: str) -> str:
    """The request CDL as an ngspice netlist: the kit's MOS models are subcircuits."""
    out = []
    for ln in cdl.splitlines():
        if ln.startswith("M"):
            ln = "X" + ln
        out.append(ln)
    return "\n".join(out) + "\n"


# ngspice-45 stops with "Timestep too small" at some stop times (7.35 ns, 7.45 ns; 7.4513 ns ran)
# and, with the pre-driver edges' many breakpoints, at some moments of a flip-flop deck (a setup
# search at ss, VDD 1.20 V, ran with the maximum step halved).  A deck is retried with other
# stop-time offsets, then with the maximum step halved and quartered; the same sequence every
# time, so a rebuild gives the same numbers.
NUDGES = (1.37e-12, 7.3e-12, 23.1e-12)
TRIES = [(n, 1.0) for n in NUDGES] + [(NUDGES[0], 0.5), (NUDGES[0], 0.25)]


def run_tran(make_deck, run: Path, stem: str) -> tuple[str, float]:
    """make_deck(nudge) -> deck text with one `.tran tstep tstop 0 tmax` line.  Returns ngspice's
    log and the nudge used."""
    for nudge, f in TRIES:
        deck = make_deck(nudge)
        if f != 1.0:
            deck = re.sub(r"^(\.tran \S+ \S+ 0 )(\S+)", lambda m: m.group(1) + f"{float(m.group(2)) * f:.4g}",
                          deck, count=1, flags=re.M)
        try:
            return run_spice(deck, run, stem), nudge
        except CharError as e:
            if "Timestep too small" not in str(e):
                raise
    raise CharError(f"time step too small after {len(TRIES)} tries ({run}/{stem}.log)")


def parse_meas(log: str) -> dict[str, float]:
    out = {}
    for m in re.finditer(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return out


# the four NLDM tables of an arc, each with the per-copy result it is read from (50 % delays,
# 20-80 % transitions)
DELAY_TABLES = {"cell_rise": "drise", "cell_fall": "dfall", "rise_transition": "trise",
                "fall_transition": "tfall"}


def point_tables(pts: dict, n_slews: int, n_loads: int) -> dict:
    """An arc's delay, transition and internal-power tables from its values at each (slew index,
    load index) point (combinational.point_values, sequential.clkq_point), 4 digits each."""
    def table(f):
        return [[sig(f(pts[i, j])) for j in range(n_loads)] for i in range(n_slews)]
    return {**{k: table(lambda x, k=k: x[k]) for k in DELAY_TABLES},
            "power": {p: {e: table(lambda x, p=p, e=e: x["power"][p][e]) for e in ("rise", "fall")}
                      for p in pts[0, 0]["power"]}}
