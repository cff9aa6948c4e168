"""Cell families: one module per family, each with its netlist and layout side by side.

The registry maps a request's function to its family.  `generate` builds the Design (CDL
circuit + layout) and runs the checks every cell gets; `min_units` and `unusable` are what
request validation asks a family.
"""
from __future__ import annotations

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


def unusable(req) -> tuple[str, str] | None:
    """(side, why) when the request's family cannot use its unit count on that side: a cell it
    would draw is slower than the drive's default at the default's largest load (shared case
    c-units-drive).  None when it can; request.make refuses the others before drawing."""
    fn = getattr(family(req.function), "unusable", None)
    return fn(req) if fn else None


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
