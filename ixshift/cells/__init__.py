"""Cell families: one module per family, each with its netlist and layout side by side.

The registry maps a request's function to its family.  `generate` builds the Design (CDL
circuit + layout) and runs the checks every cell gets; `min_units` and `unusable` are what
request validation asks a family.
"""
from __future__ import annotations

import functools
from pathlib import Path

import yaml

from . import buf, clamp, decap, dff, downshift, inv, tapfill, tie, upshift
from .common import Design

FAMILIES = {f: m for m in (inv, buf, tie, tapfill, decap, dff, clamp, upshift, downshift) for f in m.FUNCTIONS}


def family(function: str):
    try:
        return FAMILIES[function]
    except KeyError:
        raise ValueError(f"{function}: no cell family builds it") from None


def min_units(req) -> dict:
    """The unit count per side that the request's drive needs (the library default)."""
    return family(req.function).min_units(req)


def unusable(req, verified: bool = True) -> tuple[str, str] | None:
    """(side, why) when the request's unit count on that side is not offered; None when it is.
    First the family's own rules (a count whose cell its layouts cannot make faster); then,
    unless verified=False (`make units` itself) or the family is one stage (ONE_STAGE: more fingers
    only drive the same load harder), the counts `make units` verified at least as fast as the
    drive's default at its largest load (units.yaml beside this file).  request.make
    refuses the others before drawing (shared case c-units-drive)."""
    fam = family(req.function)
    fn = getattr(fam, "unusable", None)
    why = fn(req) if fn else None
    if why or not verified or getattr(fam, "ONE_STAGE", False):
        return why
    need = min_units(req)
    for side in ("lv_units", "hv_units"):
        n = getattr(req, side)
        if n is None or n == need.get(side):
            continue
        entry = verified_units().get(f"{req.function} {req.supply} {req.drive} {side}")
        if entry is None or n not in entry["verified"]:
            return side, ("is not a count verified at least as fast as the drive's default at its "
                          "largest load (ixshift/cells/units.yaml, `make units`)")
    return None


@functools.cache
def verified_units() -> dict:
    """ixshift/cells/units.yaml as written by `make units`; no file, no count past a default."""
    p = Path(__file__).with_name("units.yaml")
    return yaml.safe_load(p.read_text()) if p.exists() else {}


def strength(req) -> float:
    """The output stage of a request's cell in units of its family's drive-1 default: the drive
    for the library's cells, more for a cell with more output units (its Liberty load axis and
    max_capacitance scale with it)."""
    fn = getattr(family(req.function), "strength", None)
    return fn(req) if fn else float(req.drive)


def generate(req) -> Design:
    from . import ring
    from .common import label_pins
    d = family(req.function).generate(req)
    if req.guard_ring:
        d = ring.apply(d)
    d.canvas.check_shorts()
    label_pins(d)
    return d


__all__ = ["Design", "FAMILIES", "family", "generate", "min_units", "strength", "unusable"]
