"""Verilog: the committed verilog/ixshift.v equals a rebuild from the committed typical Liberty,
Icarus compiles the whole library (with and without power pins), and the clamps hold their
output whatever their data input does while SLEEP is high.  The delays and limits against the
Liberty, read apart from the writer: tests/test_specify.py."""
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from .tools import require
from ixshift.corners import full
from ixshift.views.liberty import lib_path
from ixshift.views.verilog import verilog

ROOT = Path(__file__).resolve().parents[1]
VFILE = ROOT / "verilog" / "ixshift.v"
LIBTYP = lib_path(ROOT / "lib", full("typ"))


def test_committed_equals_rebuild(lib_designs):
    ds, _ = lib_designs
    assert verilog(ds, LIBTYP.read_text()) == VFILE.read_text(), \
        "verilog/ixshift.v differs from a rebuild: run `make verilog` and commit"


def test_every_cell_has_a_module(lib_designs):
    ds, _ = lib_designs
    text = VFILE.read_text()
    for d in ds:
        assert f"module {d.circuit.name} (" in text


def iverilog(tmp: Path, *args) -> subprocess.CompletedProcess:
    require("iverilog")
    return subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp / "a.out"), *args],
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_icarus_compiles_library(tmp_path, defines):
    require("iverilog")
    r = iverilog(tmp_path, *defines, str(VFILE))
    assert r.returncode == 0 and "warning" not in (r.stdout + r.stderr).lower(), r.stdout + r.stderr


def test_icarus_check_can_fail(tmp_path):
    require("iverilog")
    bad = tmp_path / "bad.v"
    bad.write_text(VFILE.read_text().replace("endmodule", "endmodul", 1))
    assert iverilog(tmp_path, str(bad)).returncode != 0


def test_clamps_hold_with_unknown_data(tmp_path, lib_designs):
    require("iverilog")
    ds, _ = lib_designs
    clamps = [d for d in ds if d.req.function.startswith("isolate-to")
              or d.req.function == "enable-gated-up-shift"]          # issue 11: clamps to 0
    assert clamps
    tb = ["`timescale 1ns/1ps", "module tb;", "  reg A, SLEEP;"]
    tb += [f"  wire X{i}; {d.circuit.name} u{i} (.A(A), .SLEEP(SLEEP), .X(X{i}));"
           for i, d in enumerate(clamps)]
    tb += ["  initial begin", "    SLEEP = 1;"]
    for a in ("1'bx", "1'bz", "0", "1"):
        tb.append(f"    A = {a}; #10 $display(\"%b\", {{{', '.join(f'X{i}' for i in range(len(clamps)))}}});")
    tb += ["    SLEEP = 0; A = 1'bx; #10 $display(\"%b\", "
           f"{{{', '.join(f'X{i}' for i in range(len(clamps)))}}});", "  end", "endmodule"]
    (tmp_path / "tb.v").write_text("\n".join(tb) + "\n")
    r = iverilog(tmp_path, str(VFILE), str(tmp_path / "tb.v"))
    assert r.returncode == 0, r.stderr
    lines = subprocess.run(["vvp", "-n", str(tmp_path / "a.out")], capture_output=True, text=True,
                           timeout=60).stdout.split()
    held = "".join("1" if d.req.function == "isolate-to-1" else "0" for d in clamps)
    assert lines[:4] == [held] * 4, lines
    assert set(lines[4]) == {"x"}, lines      # awake: an unknown input passes as unknown
