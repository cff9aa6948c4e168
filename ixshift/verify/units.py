"""A cell with more units than its drive's default against that default (shared case
c-units-drive): at the default's largest load it must be at least as fast, both edges of every
arc.  Drive grows by adding units (the bipolar/BiCMOS LSI thesis, ch. 2), so a request that asks
for more must get a cell that drives the default's load no slower.

Two measures use the same judgement (`slower`):
  the sign-off of a cell on request (ixshift/deliver.py): the requested cell's Liberty tables
      against the library's committed ones of the default (lib/ixshift_<corner>.lib), at every
      input slew of the default's table and the default's largest load, at each corner asked for;
  tests/test_units_drive.py: one arc of each family re-simulated on both extracted netlists.
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

from ..paths import ROOT
from ..views.liberty import floats, lib_path, lookup, parse

KINDS = ("cell_rise", "cell_fall")


def has_extra_units(req) -> bool:
    """A request that asks for a unit count other than its drive's default on some side."""
    from ..cells import min_units
    need = min_units(req)
    return any(getattr(req, s) is not None and getattr(req, s) != need.get(s) for s in ("lv_units", "hv_units"))


def default_of(req):
    """The library's cell of the same function, supply and drive (no ring: the ring cells of
    the library are drive 1 only, and the ring does not drive the output)."""
    return replace(req, lv_units=None, hv_units=None, guard_ring=False)


def slower(new: dict, old: dict) -> list[str]:
    """The entries where `new` is slower than `old`: both map (arc, kind, slew) -> ns.  An entry
    of `old` that `new` lacks is reported too (nothing is passed unseen)."""
    out = []
    for key, t_old in sorted(old.items()):
        t_new = new.get(key)
        if t_new is None:
            out.append(f"{key[0]} {key[1]} at slew {key[2]:g} ns: missing")
        elif t_new > t_old:
            out.append(f"{key[0]} {key[1]} at slew {key[2]:g} ns: {t_new * 1000:.1f} ps against "
                       f"{t_old * 1000:.1f} ps")
    return out


def _cell(text: str, name: str):
    cells = [c for c in parse(text).find("cell") if c.args[0] == name]
    if len(cells) != 1:
        raise ValueError(f"{name}: {len(cells)} cell groups in the Liberty file")
    return cells[0]


def table_points(cell, load: float, slews=None) -> dict:
    """(arc, kind, slew) -> delay (ns) at `load` from a cell's Liberty group: every timing arc,
    at `slews` (default: its own index_1)."""
    out = {}
    for pin in cell.find("pin"):
        for t in pin.find("timing"):
            arc = f"{t.attrs['related_pin']}->{pin.args[0]}"
            for kind in KINDS:
                xs = floats(t.one(kind).complex["index_1"][0])
                for s in (slews or {}).get(arc, xs):
                    out[(arc, kind, s)] = lookup(t, kind, s, load)
    return out


def largest_load(cell) -> float:
    """The default's largest load: the max_capacitance of its output."""
    caps = [float(p.attrs["max_capacitance"]) for p in cell.find("pin") if "max_capacitance" in p.attrs]
    if len(caps) != 1:
        raise ValueError(f"{cell.args[0]}: {len(caps)} outputs with max_capacitance")
    return caps[0]


def against_default(req, lib_text: str, corner: str, lib_dir: Path = ROOT / "lib") -> tuple[list[str], str]:
    """(entries slower than the default, what was compared) for a requested cell's Liberty text at
    `corner` against the library's committed file of that corner."""
    base = default_of(req).name
    old = _cell(lib_path(lib_dir, corner).read_text(), base)
    load = largest_load(old)
    want = table_points(old, load)
    slews = {}
    for arc, _, s in want:
        slews.setdefault(arc, [])
        if s not in slews[arc]:
            slews[arc].append(s)
    got = table_points(_cell(lib_text, req.name), load, slews)
    return slower(got, want), (f"{len(want)} delays ({', '.join(sorted(slews))}; cell_rise, cell_fall at "
                               f"{len(next(iter(slews.values())))} slews) at {base}'s largest load "
                               f"{load:g} pF")
