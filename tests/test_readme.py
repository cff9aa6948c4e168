"""Every example command the README shows runs as written: the `ixshift` lines of its code
blocks run in a scratch folder and must exit 0; every `make <target>` it names is a target the
Makefile has (make -n, a dry run, must succeed)."""
from __future__ import annotations

import re
import shlex
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
README = (ROOT / "README.md").read_text()


def code_lines() -> list[str]:
    lines = []
    for block in re.findall(r"^```[a-z]*\n(.*?)^```", README, re.M | re.S):
        for line in block.splitlines():
            line = line.split("#", 1)[0].strip()
            if line:
                lines.append(line)
    return lines


IXSHIFT = [c for c in code_lines() if c.startswith("ixshift ")]
MAKE = sorted({m for m in re.findall(r"`make ([a-z][a-z0-9-]*)", README)}
              | {c.split()[1] for c in code_lines() if c.startswith("make ") and len(c.split()) > 1})


def test_readme_has_examples():
    assert len(IXSHIFT) >= 2 and len(MAKE) >= 5


@pytest.mark.parametrize("cmd", IXSHIFT)
def test_ixshift_example_runs(cmd, tmp_path):
    exe = shutil.which("ixshift")
    assert exe, "the `ixshift` command is not on PATH: run `make setup` (pip install -e .)"
    argv = shlex.split(cmd)
    p = subprocess.run([exe] + argv[1:], cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 0, f"{cmd}: exit {p.returncode}\n{p.stdout}{p.stderr[-4000:]}"
    out = tmp_path / argv[argv.index("--out") + 1] if "--out" in argv else tmp_path / "build"
    signed = list(out.glob("cells/*/signoff.md"))
    assert signed, f"{cmd}: wrote no cell"
    for f in signed:
        lines = [ln for ln in f.read_text().splitlines() if ln.startswith("- ")]
        assert lines and all(ln.startswith("- PASS ") for ln in lines), f.read_text()
        assert list(f.parent.glob("*.gds")) and list(f.parent.glob("*__*.lib")) and list(f.parent.glob("*.v"))


def test_first_example_is_a_cell_on_request():
    assert IXSHIFT[0].startswith("ixshift cell ") and README.index(IXSHIFT[0]) < README.index("## Two commands")


@pytest.mark.parametrize("target", MAKE)
def test_make_target_exists(target):
    p = subprocess.run(["make", "-n", target], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, f"make {target}: {p.stderr}"
