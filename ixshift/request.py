"""A cell request, its validation and its name.

A request comes from the command line or from a YAML list (library.yaml).  A bad request
raises RequestError with one line naming the field and the allowed values; so does a requests
file that cannot be read as such a list (read), with the file and its line.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace
from pathlib import Path

import yaml

from . import template as T
from .cells import min_units, unusable   # each family knows the unit counts it can use
from .corners import ALIASES, CORNERS as GRID, full

# function -> (supplies it may be built for, first release?)
FUNCTIONS = {
    "up-shift": (("mixed",), True),
    "isolate-to-0": (("hv",), True),
    "isolate-to-1": (("hv",), True),
    "down-shift": (("hv",), True),
    "enable-gated-up-shift": (("mixed",), True),
    "inv": (("lv", "hv"), True),
    "buf": (("lv", "hv"), True),
    "tiehi": (("lv", "hv"), True),
    "tielo": (("lv", "hv"), True),
    "tap": (("lv", "hv"), True),
    "fill": (("lv", "hv"), True),
    "decap": (("lv", "hv"), True),
    "dff": (("lv", "hv"), True),
}
DRIVES = (1, 2, 4)
# corner names of ixshift/corners.py (the grid), or their short names typ / slow / fast
CORNERS = tuple(ALIASES) + tuple(GRID)
# functions whose drive is meaningful; the others take drive 1 and a width in sites
DRIVEN = {"up-shift", "inv", "buf", "isolate-to-0", "isolate-to-1", "down-shift",
          "enable-gated-up-shift", "dff"}
DRIVES_OF = {"dff": (1,)}   # functions built in fewer drives than DRIVES so far
SIZED = {"fill": (1, 2, 4, 8), "decap": (4, 8)}   # allowed widths in sites
# The p+ guard ring (../shared/refs/000_c247dd7cd39137d8.txt, section 5.6 from line 1096;
# ixshift/cells/ring.py) is built around the cells whose 3.3 V switching sits beside other
# circuits' substrate: the three shifters and both clamps.  Any other request for a ring is
# refused rather than silently ignored.
RING_OK = {"up-shift", "down-shift", "enable-gated-up-shift", "isolate-to-0", "isolate-to-1"}
RING_SUFFIX = "_gr"   # a ring cell's name: the plain cell's name + _gr (ixs_lsup_1_gr)


class RequestError(ValueError):
    pass


def shown(x) -> str:
    """A name, key or path as a refusal prints it: as written when printable, else quoted with its
    escapes, so the refusal stays one line whatever the input holds."""
    s = str(x)
    return s if s.isprintable() else repr(s)


@dataclass(frozen=True)
class Request:
    function: str
    supply: str = "lv"            # lv (1.2 V), hv (3.3 V) or mixed (both bands)
    drive: int = 1
    lv_units: int | None = None   # unit count per side; None = the library default
    hv_units: int | None = None
    guard_ring: bool = False
    corners: tuple[str, ...] = field(default=tuple(GRID))
    sites: int | None = None      # width of fill and decap cells

    @property
    def name(self) -> str:
        """Cell name; a unit count other than the library default is part of the name."""
        units = "".join(f"_{side[:2]}{n}" for side, n in (("lv", self.lv_units), ("hv", self.hv_units))
                        if n is not None)
        return self._base_name() + units + (RING_SUFFIX if self.guard_ring else "")

    def _base_name(self) -> str:
        f = self.function
        if f == "up-shift":
            return f"ixs_lsup_{self.drive}"
        if f == "enable-gated-up-shift":
            return f"ixs_lseg_{self.drive}"
        if f == "down-shift":
            return f"ixs_lsdn_{self.drive}"
        if f in ("isolate-to-0", "isolate-to-1"):
            return f"ixs_iso{f[-1]}_{self.drive}"
        pre = f"ixs_{self.supply}_"
        if f in ("fill", "decap"):
            return f"{pre}{f}_{self.sites}"
        if f in ("tiehi", "tielo", "tap"):
            return pre + f
        return f"{pre}{f}_{self.drive}"


def _choice(field_name, value, allowed):
    """value must be one of allowed and of its type: YAML's 1.0 or true is not the drive 1."""
    if not any(value == a and type(value) is type(a) for a in allowed):
        raise RequestError(f"{field_name}: {value!r} is not one of {', '.join(map(str, allowed))}")


def _count(field_name, value, what: str):
    """A unit count or width: a whole number (not 5.5, not true, not "5")."""
    if type(value) is not int:
        raise RequestError(f"{field_name}: {value!r} is not a whole number of {what}")


def parse_corners(value) -> tuple[str, ...]:
    """A request's corners: a comma-separated string or a list of names, at least one, each
    corner once (typ and tt_025C_1v20_3v30 are one corner)."""
    if isinstance(value, str):
        value = [c.strip() for c in value.split(",") if c.strip()]
    if not isinstance(value, (list, tuple)):
        raise RequestError(f"corners: {value!r} is not a list of corner names; names: {', '.join(CORNERS)}")
    if not value:
        raise RequestError(f"corners: none given; names: {', '.join(CORNERS)}")
    seen = {}
    for c in value:
        if not isinstance(c, str):
            raise RequestError(f"corners: {c!r} is not one of {', '.join(CORNERS)}")
        _choice("corners", c, CORNERS)
        g = full(c)
        if g in seen:
            raise RequestError(f"corners: {seen[g]} and {c} are the same corner ({g}); name it once")
        seen[g] = c
    return tuple(value)


def _fields(d: dict) -> Request:
    """A mapping's fields checked one by one into a Request (its width is make's)."""
    known = set(Request.__dataclass_fields__)
    for k in d:
        if k not in known:
            raise RequestError(f"{shown(k)}: unknown field; fields are {', '.join(sorted(known))}")
    if "function" not in d:
        raise RequestError("function: missing; one of " + ", ".join(FUNCTIONS))
    f = d["function"]
    _choice("function", f, tuple(FUNCTIONS))
    supplies, first = FUNCTIONS[f]
    if not first:
        raise RequestError(f"function: {f!r} is not in the first release "
                           f"(first release: {', '.join(k for k, v in FUNCTIONS.items() if v[1])})")
    supply = d.get("supply", supplies[0])
    _choice("supply", supply, supplies)
    drive = d.get("drive", 1)
    if f in DRIVEN:
        _choice("drive", drive, DRIVES_OF.get(f, DRIVES))
    elif drive != 1 or type(drive) is not int:
        raise RequestError(f"drive: {f} takes no drive (only 1)")
    corners = parse_corners(d.get("corners", tuple(GRID)))
    ring = d.get("guard_ring", False)
    if type(ring) is not bool:
        raise RequestError(f"guard_ring: {ring!r} is not one of true, false")
    if ring and f not in RING_OK:
        raise RequestError(f"guard_ring: {f} cannot take a guard ring; only "
                           f"{', '.join(sorted(RING_OK))} do")
    sites = d.get("sites")
    if f in SIZED:
        sites = sites if sites is not None else SIZED[f][0]
        _choice("sites", sites, SIZED[f])
    elif sites is not None:
        raise RequestError(f"sites: only {', '.join(SIZED)} take a width in sites")
    req = Request(f, supply, drive, d.get("lv_units"), d.get("hv_units"), ring,
                  tuple(corners), sites)
    for side in ("lv_units", "hv_units"):
        v = getattr(req, side)
        need = min_units(req).get(side, 0)
        if v is not None:
            _count(side, v, "units")
        if v is not None and v < need:
            raise RequestError(f"{side}: {v!r} is fewer units than drive {drive} of {f} needs "
                               f"(at least {need})")
        if v is not None and need == 0:
            raise RequestError(f"{side}: {f} ({supply}) has no units on that side")
    return req


def make(d: dict) -> Request:
    """Validate a mapping (from YAML or the command line) into a Request: its fields, the unit
    counts its family can use, its width against the same limit accepted_units counts to
    (width_limit), then the counts `make units` verified (cells.unusable)."""
    req = _fields(d)
    _not_past_tried(req, d)
    _usable(req, d, verified=False)      # the family's own rules, before drawing
    w = cell_width(req)
    limit, why = width_limit(req)
    if w <= limit:
        _usable(req, d)                  # and the counts `make units` verified
        return req
    given = [s for s in ("lv_units", "hv_units") if getattr(req, s) is not None]
    if not given:
        field_name = "guard_ring" if req.guard_ring else "drive"
        raise RequestError(f"{field_name}: {req.name} would be {w / 1000:g} um wide; {why}")
    side = given[-1]
    ok = accepted_units({k: v for k, v in d.items() if k != side}, side)
    raise RequestError(f"{side}: {getattr(req, side)} makes {req.name} {w / 1000:g} um wide; {why}: "
                       f"{_counts(side, ok)}")


def _usable(req: Request, d: dict, verified: bool = True):
    """Refuse a unit count the family cannot use or `make units` did not verify (cells.unusable),
    naming the counts offered on that side."""
    bad = unusable(req, verified)
    if bad:
        side, why = bad
        ok = accepted_units({k: v for k, v in d.items() if k != side}, side)
        raise RequestError(f"{side}: {getattr(req, side)} {why}: {_counts(side, ok)}")


def _counts(side: str, ok: tuple[int, ...]) -> str:
    """The accepted counts of a side as a refusal names them: runs as first..last."""
    if not ok:
        return f"no {side} count fits with the rest of this request"
    runs, start = [], ok[0]
    for a, b in zip(ok, ok[1:] + (None,)):
        if b != a + 1:
            runs.append(str(a) if a == start else f"{start}, {a}" if a == start + 1 else f"{start}..{a}")
            start = b
    return f"{side} {', '.join(runs)} here"


def cell_width(req: Request) -> int:
    """The width (nm) of the cell a request asks for, ring included (drawn, not written)."""
    from .cells import family
    w = family(req.function).generate(req).canvas.width
    return w + (2 * T.RING_DX if req.guard_ring else 0)


def width_limit(req: Request) -> tuple[int, str]:
    """The widest cell (nm) a request may ask for, and the rule that sets it.  Every cell must fit
    between the flow's tap columns (MAX_CELL_W, LU.a); a ring cell's bar, which has no contact
    of its own, must also keep LU.d1 (ixshift/cells/ring.py max_width), the tighter of the two."""
    limits = [(T.MAX_CELL_W, f"a cell must fit between the flow's tap columns (at most "
                             f"{T.MAX_CELL_W / 1000:g} um, template.MAX_CELL_W)")]
    if req.guard_ring:
        from .cells.ring import max_width
        limits.append((max_width(), f"its ring's bar keeps LU.d1 (6 um to a contact) up to "
                                    f"{max_width() / 1000:g} um"))
    return tightest(limits)


def tightest(limits: list[tuple[int, str]]) -> tuple[int, str]:
    """The smallest of several (width, rule) limits: a cell must keep all of them."""
    return min(limits, key=lambda t: t[0])


MAX_UNITS_TRIED = 200   # accepted_units gives up here (a count, never a time)


def _not_past_tried(req: Request, d: dict):
    """A count MAX_UNITS_TRIED or more past its side's minimum is refused before any layout is
    drawn (3 * 10**7 units grew past 13 GB while drawing): accepted_units never counts that far,
    as it finds the width limit first or raises.  The counts that fit are the range it returns
    without the too-large counts."""
    big = [s for s in ("lv_units", "hv_units") if getattr(req, s) is not None
           and getattr(req, s) >= min_units(req)[s] + MAX_UNITS_TRIED]
    if not big:
        return
    side = big[0]
    ok = accepted_units({k: v for k, v in d.items() if k not in big}, side)
    raise RequestError(f"{side}: {getattr(req, side)} is past every count that fits; "
                       f"{width_limit(req)[1]}: {_counts(side, ok)}")


def accepted_units(d: dict, side: str) -> tuple[int, ...]:
    """The unit counts on one side that make() accepts for a request like d (`side` itself, if d
    holds it, is left out), in order: from the family's minimum up to the last count whose cell
    is within width_limit, ring included, without the counts the family cannot use
    (cells.unusable: not faster than the default).  Empty when even the minimum is too wide (the
    rest of d, e.g. a ring at drive 4, leaves no room)."""
    base = _fields({k: v for k, v in d.items() if k != side})
    need = min_units(base).get(side, 0)
    if need == 0:
        raise RequestError(f"{side}: {base.function} ({base.supply}) has no units on that side")
    n, ok = need, []
    while n < need + MAX_UNITS_TRIED:
        r = replace(base, **{side: n})
        if cell_width(r) > width_limit(r)[0]:
            return tuple(ok)
        if not unusable(r):
            ok.append(n)
        n += 1
    raise RuntimeError(f"accepted_units: {base.name} still fits at {side} {n - 1} "
                       f"(MAX_UNITS_TRIED {MAX_UNITS_TRIED}); its width does not grow with {side}")


class _Loader(yaml.SafeLoader):
    """YAML's safe loader that refuses a key given twice in one mapping (plain YAML keeps the
    last one: `{drive: 1, drive: 4}` would ask for drive 4 without a word).  `where` names the
    file in that refusal."""

    def __init__(self, text: str, where: str):
        super().__init__(text)
        self.where = where


def _mapping(loader, node, deep=False):
    seen = {}
    for k, _ in node.value:
        if k.tag == "tag:yaml.org,2002:merge":
            continue            # `<<: *base` then a key of one's own overrides base on purpose
        key = loader.construct_object(k, deep=True)
        try:
            hash(key)
        except TypeError:
            continue            # construct_mapping refuses it with its line
        line, column = k.start_mark.line + 1, k.start_mark.column + 1
        if key in seen:
            raise RequestError(f"{shown(key)}: given twice in one mapping ({loader.where} line {line} "
                               f"column {column}; first at {seen[key]})")
        seen[key] = f"line {line} column {column}"
    return loader.construct_mapping(node, deep=deep)


_Loader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping)

TOP = "cells"   # the one key of a requests file (library.yaml)


def read(path, option: str = "requests") -> list[tuple[dict, int]]:
    """A requests file's entries, each with its line: the file must be UTF-8 YAML holding a
    mapping whose only key `cells` lists at least one mapping.  Anything else is a RequestError
    naming the option (`requests`, `lib`), the file and, where YAML gives one, the line."""
    where, f = shown(path), Path(path)
    try:
        if f.exists() and not f.is_file():
            raise RequestError(f"{option}: {where} is not a regular file")    # /dev/zero never ends
        text = f.read_bytes().decode("utf-8")
    except OSError as e:
        raise RequestError(f"{option}: cannot read {where}: {e.strerror}") from None
    except UnicodeDecodeError as e:
        raise RequestError(f"{option}: {where} is not UTF-8 text (byte {e.start} is {e.object[e.start]:#04x})") from None
    loader = None
    try:
        loader = _Loader(text, where)       # its reader refuses control characters at once
        node = loader.get_single_node()
        doc = loader.construct_document(node) if node is not None else None
    except RecursionError:
        raise RequestError(f"{option}: {where} nests deeper than YAML can be read here (Python's "
                           f"recursion limit)") from None
    except yaml.MarkedYAMLError as e:
        mark = e.problem_mark or e.context_mark
        said = e.problem or e.context or "not YAML"
        if e.context and e.problem and e.context_mark and e.context_mark.line != mark.line:
            said = f"{e.context} from line {e.context_mark.line + 1}: {e.problem}"
        raise RequestError(f"{option}: {where} line {mark.line + 1} column {mark.column + 1}: "
                           f"{said}") from None
    except yaml.reader.ReaderError as e:
        line = text[:e.position].count("\n") + 1
        raise RequestError(f"{option}: {where} line {line}: character {e.character:#06x} is not "
                           f"allowed in YAML") from None
    except yaml.YAMLError as e:
        raise RequestError(f"{option}: {where}: " + " ".join(str(e).split())) from None
    finally:
        if loader is not None:
            loader.dispose()
    if not isinstance(doc, dict) or not isinstance(doc.get(TOP), list):
        raise RequestError(f"{TOP}: {where} must hold a mapping with a list under '{TOP}'")
    other = [shown(k) for k in doc if k != TOP]
    if other:
        raise RequestError(f"{other[0]}: unknown key in {where}; a requests file holds only '{TOP}'")
    if not doc[TOP]:
        raise RequestError(f"{TOP}: {where} asks for no cell (the list is empty)")
    seq = next(v for k, v in node.value if k.value == TOP)
    out = []
    for i, (d, item) in enumerate(zip(doc[TOP], seq.value), 1):
        line = item.start_mark.line + 1
        if not isinstance(d, dict):
            raise RequestError(f"{TOP}: entry {i} ({where} line {line}) is {d!r}, not a mapping of "
                               f"a request's fields")
        out.append((d, line))
    return out


def load(path, option: str = "requests") -> list[Request]:
    """Every request of a requests file (read, then requests)."""
    return requests(read(path, option), path)


def requests(entries: list[tuple[dict, int]], path) -> list[Request]:
    """read()'s entries, each validated by make(); a refusal names the file, the entry and its
    line, and a cell asked for twice is refused."""
    reqs, first = [], {}
    for i, (d, line) in enumerate(entries, 1):
        at = f"{shown(path)} line {line}, entry {i}"
        try:
            r = make(d)
        except RequestError as e:
            raise RequestError(f"{e} ({at})") from None
        if r.name in first:
            raise RequestError(f"{TOP}: {r.name} is asked for twice ({at}; first {first[r.name]})")
        first[r.name] = f"line {line}, entry {i}"
        reqs.append(r)
    return reqs
