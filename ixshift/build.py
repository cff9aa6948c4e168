"""Build a library from requests: CDL, GDS and LEF per cell, written atomically."""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

import klayout.db as db

from . import template as T
from .cells import Design, generate
from .request import Request


def atomic_write(path: Path, data: str | bytes):
    path.parent.mkdir(parents=True, exist_ok=True)
    mode = "wb" if isinstance(data, bytes) else "w"
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=".tmp-")
    with os.fdopen(fd, mode) as fh:
        fh.write(data)
    os.replace(tmp, path)


def gds_bytes(designs: list[Design], top: str | None = None) -> db.Layout:
    ly = db.Layout()
    ly.dbu = T.DBU
    for d in designs:
        d.canvas.write(ly)
    return ly


def write_gds(ly: db.Layout, path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=".tmp-", suffix=".gds")
    os.close(fd)
    ly.write(tmp)
    os.replace(tmp, path)


def build_cell(req: Request, out: Path) -> Design:
    from .views.lef import macro_lef
    d = generate(req)
    cdir = out / "cells" / d.circuit.name
    atomic_write(cdir / f"{d.circuit.name}.cdl", d.circuit.cdl())
    ly = gds_bytes([d])
    write_gds(ly, cdir / f"{d.circuit.name}.gds")
    atomic_write(cdir / f"{d.circuit.name}.lef", macro_lef(d))
    return d
