"""Running ngspice with the kit's models: corners, the deck header, the run and its measurements.

Every bench (characterization, proof, comparison) goes through run_spice, which places the kit's
.spiceinit (it loads the PSP OSDI model) atomically beside the deck."""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from ..paths import KIT, PDK_ROOT, ROOT

BENCH = ROOT / "bench" / "char"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

# corner: (model section, VDD, VDDH, temperature C)
CORNERS = {
    "typ": ("mos_tt", 1.20, 3.30, 25.0),
    "slow": ("mos_ss", 1.08, 3.00, 125.0),
    "fast": ("mos_ff", 1.32, 3.60, -40.0),
}
GROUND = "VSS"
GROUNDS = (GROUND, "SUB")   # pins held at 0 V: VSS and a guard ring's SUB (tied to VSS in a block)
LO_PCT, HI_PCT = 20.0, 80.0           # slew thresholds
SLEW_FULL = (HI_PCT - LO_PCT) / 100   # 20-80 % of a linear ramp
T0 = 0.1e-9                           # first input edge
TSTEP_DIV = 10                        # .tran step = fastest input ramp / TSTEP_DIV
TMAX = 10e-12                         # .tran maximum step
# first guess of the time an output needs after the input ramp to reach its rail (98 %),
# ns per pF per unit of drive; doubled and rerun when a copy has not settled
SETTLE = {"VDD": 15.0, "VDDH": 70.0}
SETTLE_CORNER = {"typ": 1.0, "slow": 2.0, "fast": 0.7}
# ngspice options: the default tolerances; the step is capped at TMAX so that 20-80 %
# transitions of 30 ps are resolved (measured on ixs_iso0_1 against reltol=1e-4 with a 1 ps
# step: transitions within 4 %, delays within 1 %; tests/test_agreement.py rechecks a point)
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


def volts(corner: str) -> dict[str, float]:
    _, vdd, vddh, _ = CORNERS[corner]
    return {"VDD": vdd, "VDDH": vddh, "VSS": 0.0}


# ---------------------------------------------------------------- running ngspice
def header(title: str, corner: str, pex: Path) -> str:
    section, vdd, vddh, temp = CORNERS[corner]
    return (BENCH / "header.sp").read_text().format(
        title=title, corner=corner, section=section, vdd=vdd, vddh=vddh, temp=temp, pex=pex,
        models=MODELS, options=OPTIONS)


def place_spiceinit(run: Path) -> None:
    """Put the kit's .spiceinit (it loads the PSP OSDI model) into run, atomically.

    Threads share run folders: a plain copy let one ngspice read the file while another
    thread was still writing it, and the run failed with 'Unknown model type psp103va'
    (CI, stop 7).  Copy to a private name, then rename, so a reader sees all or nothing."""
    run.mkdir(parents=True, exist_ok=True)
    dst = run / ".spiceinit"
    if dst.exists():
        return
    tmp = run / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    shutil.copy(SPICEINIT, tmp)
    os.replace(tmp, dst)


def run_spice(deck: str, run: Path, stem: str, timeout: float = 600) -> str:
    place_spiceinit(run)
    (run / f"{stem}.sp").write_text(deck)
    # ngspice links libgomp; its spinning threads, with more processes than cores, made
    # decks 40x slower (0.6 s -> 24 s measured with 3 decks on 2 cores): wait passively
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
    return log


def parse_meas(log: str) -> dict[str, float]:
    out = {}
    for m in re.finditer(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return out


def delay_tables(table) -> dict:
    """The four NLDM tables of an arc from its simulated points (50 % delays, 20-80 %
    transitions); `table(f)` maps f(result, load) over the slew x load grid."""
    return {"cell_rise": table(lambda r, c: r["drise"]), "cell_fall": table(lambda r, c: r["dfall"]),
            "rise_transition": table(lambda r, c: r["trise"]),
            "fall_transition": table(lambda r, c: r["tfall"])}
