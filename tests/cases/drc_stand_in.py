"""A stand-in for the kit's run_drc.py (tests/test_drc.py): it runs no rule.  It writes what the
runner writes as its parts go, as IXS_STAND_IN says: "complete" (both parts' logs with their
"completed in" line, and an empty merged report), "one-part" (the extra-rules part starts and
never completes), "no-report" (both parts complete, no merged report) or "traceback" (both
complete and the report is written, and the console shows a Python traceback)."""
import argparse
import os
import sys
from pathlib import Path

ap = argparse.ArgumentParser()
ap.add_argument("--path")
ap.add_argument("--topcell")
ap.add_argument("--run_dir")
ap.add_argument("--run_mode")
ap.add_argument("--no_density", action="store_true")
a = ap.parse_args()
how = os.environ["IXS_STAND_IN"]
run = Path(a.run_dir)
run.mkdir(parents=True, exist_ok=True)
stem = f"{Path(a.path).stem}_{a.topcell}"
for part in ("main", "sg13g2_maximal"):
    done = not (how == "one-part" and part == "sg13g2_maximal")
    (run / f"{stem}_{part}.log").write_text(
        f"Starting {part}\n" + (f"KLayout DRC run for {part} completed in 0.1 seconds\n" if done else ""))
if how != "no-report":
    (run / f"{stem}_full.lyrdb").write_text(
        "<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n <categories>\n </categories>\n"
        f" <cells>\n  <cell>\n   <name>{a.topcell}</name>\n  </cell>\n </cells>\n <items>\n </items>\n"
        "</report-database>\n")
if how == "traceback":
    print("Traceback (most recent call last):\n  File \"run_drc.py\", line 1\nRuntimeError: stand-in", file=sys.stderr)
