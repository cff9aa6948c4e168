"""Cell families: one module per family, each with its netlist and layout side by side.

The registry maps a request's function to its family.  `generate` builds the Design (CDL
circuit + layout) and runs the checks every cell gets; `min_units` is what request validation
asks a family.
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


def generate(req) -> Design:
    from . import ring
    from .common import label_pins
    d = family(req.function).generate(req)
    if req.guard_ring:
        d = ring.apply(d)
    d.canvas.check_shorts()
    label_pins(d)
    return d


__all__ = ["Design", "FAMILIES", "family", "generate", "min_units"]
