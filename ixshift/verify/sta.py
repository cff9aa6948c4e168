"""OpenSTA's own reading of Liberty files: what `read_liberty` prints, less its banner.  An empty
answer is a file OpenSTA reads without a warning (tests/test_liberty.py on the library's files,
the sign-off of a cell on request in ixshift/deliver.py)."""
from __future__ import annotations

import subprocess
from pathlib import Path

BANNER = ("OpenSTA", "License", "This is free", "under certain", "This program comes")


def sta_output(libs: list[Path], tmp: Path) -> str:
    tmp.mkdir(parents=True, exist_ok=True)
    tcl = tmp / "read.tcl"
    tcl.write_text("".join(f"read_liberty {p}\n" for p in libs))
    r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True,
                       timeout=120)
    body = [ln for ln in (r.stdout + r.stderr).splitlines() if ln.strip() and not ln.startswith(BANNER)]
    return "\n".join(body) + (f"\nexit {r.returncode}" if r.returncode else "")
