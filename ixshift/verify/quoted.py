"""Every figure a document quotes from a generated file, against what that file says today.

The README (and flow/README.md, docs/) states figures beside the report or Liberty file they come
from, e.g. "A->X falling at typ, 4 fF (reports/compare.md) ... isolate-to-0 155.5 / 136.2 /
164.7 ps".  `make compare` and `make views` write those files again; nothing rewrote the sentence,
and the README's clamp delays stayed at an older design's figures, 1.5x today's (shared case
c-readme-figures).  quoted.yaml names every such figure:

- `text`: the words of the document it stands in (whitespace as any run of blanks), `{}` where a
  figure is; the text must occur in the document exactly once;
- `source`: the file it is quoted from, and per `{}` where in it (`figures`, in order):
  - a Markdown report (reports/*.md): the one table row whose columns equal `row` (the cells'
    text) and its `column`; or the rows whose columns match `rows` (patterns), reduced to their
    `count` or the `max` / `min` of `column`; or the one number `says` (a text with one `{}`) of
    the report's prose.  A row missing or found twice, or no row to reduce, is a miss;
  - a Liberty file: `cell`, `pin`, `related_pin`, `table` (cell_rise, ...) at `slew` (ns) and
    `load` (pF), bilinear between the table's points as OpenSTA reads it (a point outside the
    table is a miss), in `unit` (ps or ns); read with liberty.parse, apart from the writer;
  - either may carry `expr`, the printed figure as an expression of the value `v` (a ratio
    printed in per cent: "100 * (v - 1)");
- `holds` (optional): claims the words make about those figures, each an expression over `f`
  (the source's values of `figures`, then of `lookups`: values read for a claim, not printed),
  e.g. drive 4 slower than drive 1;
- `source_says` (optional): words the source file must contain (the conditions the text names).

A figure passes when it is the source's value rounded to the digits the document prints: within
half a unit of its last digit (the rule of the datasheet check, datasheets.close).

Coverage: a figure beside a source with no entry would drift unseen.  So every paragraph, list
item and table row of the documents in DOCS that names a generated file by its path (SOURCE_REF:
reports/..., lib/....lib, lef/....lef) is read for numbers with a unit of measure (NUMBER:
"4 fF", "233 / 206 / 269 ps", "7 %", "0.7x"; not the domains' names, DOMAINS); each must be
inside a quote's text or inside one of quoted.yaml's `not_quoted` entries, which say why it is
no figure of that file (a condition, a limit, a figure of a run the text names).  An entry whose
text is no longer in its document is a miss too.  Not covered: a figure in a paragraph that names
its source without a path ("the typical Liberty"), and a number without a unit ("28 of the 236
counts" is quoted, the unit counts offered are not).

  python -m ixshift.verify.quoted [--write]

--write rewrites each quoted figure to its source's value at the digits the document prints
(run it after `make compare` / `make views`; the check then still reads the `holds` claims).
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from ..paths import ROOT
from ..views.liberty import floats, template
from .datasheets import SLEW_VARS, SheetError, _table, at, close, read_lib

REGISTRY = ROOT / "quoted.yaml"
DOCS = ("README.md", "flow/README.md", "docs/request.md", "docs/template.md")
# a generated file named by its path: what a figure beside it is quoted from
SOURCE_REF = re.compile(r"(?<![\w/.])(?:reports/[\w.<>*-]+\.(?:md|json)|lib/[\w.<>*-]+\.lib|lef/[\w.<>*-]+\.lef)")
FIG = r"-?\d+(?:\.\d+)?"
UNITS = r"ps|ns|us|ms|fF|pF|fJ|pJ|nW|uW|mW|um2|um|mm|nm|mV|V|%|kohm|ohm|min|s"
# a number with a unit of measure, or a list "a / b / c unit" (every number of it), or "0.7x"
NUMBER = re.compile(rf"(?<![\w.\-/])(?:{FIG})(?:\s?/\s?{FIG})*(?:\s?(?:{UNITS})|x)(?!\w)")
_PER = {"ps": 1.0, "ns": 1e3}
# the names of the two supply domains ("a 1.2 V input"), not measurements
DOMAINS = ("1.2 V", "3.3 V")


class QuoteError(Exception):
    """quoted.yaml or a source it names cannot be read as it says."""


@dataclass
class Miss:
    doc: str
    where: str
    says: str
    source: str

    def __str__(self):
        return f"{self.doc}: {self.where}: {self.says} ({self.source})"


@dataclass
class Result:
    misses: list[Miss] = field(default_factory=list)
    figures: int = 0               # figures compared
    quotes: int = 0                # texts found
    blocks: int = 0                # paragraphs, list items and table rows naming a source, read for numbers
    values: dict = field(default_factory=dict)   # (doc, text index, figure index) -> (printed, source)


# ---------------------------------------------------------------- documents
def blocks(text: str) -> list[tuple[int, int]]:
    """(start, end) of each paragraph, list item and table row, code blocks left out."""
    code = [m.span() for m in re.finditer(r"^```.*?^```", text, re.S | re.M)]
    starts = [0] + [m.end() for m in re.finditer(r"\n\s*\n|\n(?=\s*(?:[-*] |\d+\. |\|))", text)]
    bounds = sorted(set(starts)) + [len(text)]
    return [(a, b) for a, b in zip(bounds, bounds[1:])
            if text[a:b].strip() and not any(c0 <= a < c1 for c0, c1 in code)]


def pattern(words: str) -> re.Pattern:
    """quoted.yaml's text as a pattern: blanks match any run of blanks, {} a whole figure."""
    pieces, out = words.split("{}"), []
    for i, piece in enumerate(pieces):
        if i:
            out.append(rf"(?<![\d.])({FIG})(?![\d])")
        ws = piece.split()
        if not ws:
            out.append(r"\s+" if piece and 0 < i < len(pieces) - 1 else "")
            continue
        lead = r"\s+" if i and piece[:1].isspace() else ""
        trail = r"\s+" if i < len(pieces) - 1 and piece[-1:].isspace() else ""
        out.append(lead + r"\s+".join(re.escape(w) for w in ws) + trail)
    return re.compile("".join(out))


def decimals(printed: str) -> int:
    return len(printed.split(".")[1]) if "." in printed else 0


# ---------------------------------------------------------------- sources
def md_tables(text: str) -> list[tuple[list[str], list[list[str]]]]:
    """Every table of a Markdown report: (header, rows), as the datasheet check splits them."""
    out, lines = [], text.splitlines()
    i = 0
    while i < len(lines):
        if lines[i].lstrip().startswith("|") and i + 1 < len(lines) and re.fullmatch(r"\s*\|[-:| ]+\|\s*", lines[i + 1]):
            j = i + 2
            while j < len(lines) and lines[j].lstrip().startswith("|"):
                j += 1
            out.append(_table(lines[i:j]))
            i = j
        else:
            i += 1
    return out


def _cells(text: str, keep: dict, col: str | None, same) -> list[str | None]:
    """Column col (None: no column) of every table row whose columns in keep pass same(cell, want),
    in the tables that have all those columns."""
    need = set(keep) | ({col} if col else set())
    return [r[head.index(col)] if col else None
            for head, rows in md_tables(text) if need <= set(head)
            for r in rows if len(r) == len(head) and all(same(r[head.index(k)], w) for k, w in keep.items())]


def _number(cell: str, what: str) -> float:
    try:
        return float(cell)
    except ValueError:
        raise QuoteError(f"{what}: {cell!r} is no number") from None


def md_value(text: str, spec: dict) -> float:
    """A report's figure: a table cell (`row`, `column`), several rows reduced (`rows`, `reduce`),
    or a number of its prose (`says`)."""
    if "says" in spec:
        hits = list(pattern(str(spec["says"])).finditer(text))
        if len(hits) != 1 or str(spec["says"]).count("{}") != 1:
            raise QuoteError(f"{spec['says']!r} (one {{}}) found {len(hits)} times, not once")
        return float(hits[0].group(1))
    col = spec.get("column")
    if "rows" in spec:
        sel, how = spec["rows"], spec.get("reduce")
        if not isinstance(sel, dict) or how not in ("count", "max", "min") or (how != "count" and not isinstance(col, str)):
            raise QuoteError(f"`rows` (column: pattern) needs `reduce` count, max or min (and a `column`): {spec}")
        found = _cells(text, sel, None if how == "count" else col, lambda c, rx: re.fullmatch(str(rx), c))
        if how == "count":
            return float(len(found))
        if not found:
            raise QuoteError(f"no rows with {sel} and a column {col!r}")
        vals = [_number(c, f"rows {sel}, column {col!r}") for c in found]
        return max(vals) if how == "max" else min(vals)
    row = spec.get("row")
    if not isinstance(row, dict) or not row or not isinstance(col, str):
        raise QuoteError(f"a report figure needs `row` (column: text) and `column`, `rows` and `reduce`, or `says`: {spec}")
    found = _cells(text, row, col, lambda c, want: c == str(want))
    if len(found) != 1:
        raise QuoteError(f"{len(found)} rows with {row} and a column {col!r}")
    return _number(found[0], f"row {row}, column {col!r}")


def lib_value(lib, spec: dict) -> float:
    need = ("cell", "pin", "related_pin", "table", "slew", "load", "unit")
    if any(k not in spec for k in need):
        raise QuoteError(f"a Liberty figure needs {', '.join(need)}: {spec}")
    if spec["unit"] not in _PER:
        raise QuoteError(f"unit {spec['unit']!r}: one of {sorted(_PER)}")
    cell = lib.cell(spec["cell"])
    if cell is None:
        raise QuoteError(f"no cell {spec['cell']}")
    ts = [t for p in cell.find("pin", spec["pin"]) for t in p.find("timing")
          if t.attrs.get("related_pin", "").strip('"') == spec["related_pin"]]
    tabs = [g for t in ts for g in t.find(spec["table"])]
    if len(tabs) != 1:
        raise QuoteError(f"{spec['cell']} {spec['related_pin']} -> {spec['pin']}: {len(tabs)} {spec['table']} tables")
    t = tabs[0]
    slew, load = spec["slew"] * 1e3 / lib.ps, spec["load"] * 1e3 / lib.ff
    tmpl = template(lib.group, t)
    if tmpl is None:
        raise QuoteError(f"{spec['table']}: no template {t.args[:1]}")
    xs, ys = (floats(t.complex[f"index_{k}"][0]) for k in (1, 2))
    slews, loads = (xs, ys) if tmpl.attrs.get("variable_1") in SLEW_VARS else (ys, xs)
    if not (min(slews) <= slew <= max(slews) and min(loads) <= load <= max(loads)):
        raise QuoteError(f"{spec['cell']} {spec['table']}: ({spec['slew']} ns, {spec['load']} pF) is outside "
                         f"the table ({min(slews)}..{max(slews)}, {min(loads)}..{max(loads)} in the file's units)")
    try:
        return at(lib, t, slew, load) * lib.ps / _PER[spec["unit"]]
    except SheetError as e:
        raise QuoteError(str(e)) from None


class Sources:
    """The files quoted.yaml names, each read once."""

    def __init__(self, root: Path):
        self.root, self._text, self._lib = root, {}, {}

    def text(self, rel: str) -> str:
        if rel not in self._text:
            p = self.root / rel
            if not p.is_file():
                raise QuoteError(f"{rel}: no such file")
            self._text[rel] = p.read_text()
        return self._text[rel]

    def value(self, rel: str, spec: dict) -> float:
        if not isinstance(spec, dict):
            raise QuoteError(f"a figure is a mapping: {spec!r}")
        v = self._value(rel, spec)
        return _eval(spec["expr"], v=v) if "expr" in spec else v

    def _value(self, rel: str, spec: dict) -> float:
        if rel.endswith(".lib"):
            if rel not in self._lib:
                try:
                    self._lib[rel] = read_lib(self.text(rel))
                except QuoteError:
                    raise
                except Exception as e:          # a garbled file: say which
                    raise QuoteError(f"{rel}: not a Liberty file ({type(e).__name__}: {e})") from None
            return lib_value(self._lib[rel], spec)
        if rel.endswith(".md"):
            return md_value(self.text(rel), spec)
        raise QuoteError(f"{rel}: no reader for this kind of file (.md reports, .lib)")


# ---------------------------------------------------------------- the check
def load(path: Path) -> dict:
    if not path.is_file():
        raise QuoteError(f"{path}: no such file")
    try:
        reg = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise QuoteError(f"{path}: not YAML ({e})") from None
    if not isinstance(reg, dict) or not isinstance(reg.get("quotes"), list) or not reg["quotes"] \
            or not isinstance(reg.get("not_quoted", []), list):
        raise QuoteError(f"{path}: needs a non-empty list `quotes` (and a list `not_quoted`)")
    for q in reg["quotes"]:
        if not isinstance(q, dict) or not {"doc", "text", "source", "figures"} <= set(q) \
                or not isinstance(q["figures"], list) or q["text"].count("{}") != len(q["figures"]) \
                or not isinstance(q.get("lookups", []), list) or not isinstance(q.get("holds", {}), dict) \
                or not (q["figures"] or q.get("holds")):
            raise QuoteError(f"{path}: a quote needs doc, text, source, one figure per {{}} (or a claim that "
                             f"`holds`), lookups a list and holds a mapping: {q}")
    for n in reg.get("not_quoted", []):
        if not isinstance(n, dict) or not {"doc", "text", "why"} <= set(n) or not str(n["why"]).strip():
            raise QuoteError(f"{path}: a not_quoted entry needs doc, text and why: {n}")
    return reg


def _eval(expr: str, **names):
    try:
        return eval(str(expr), {"__builtins__": {}, "min": min, "max": max, "abs": abs, "all": all, **names})
    except Exception as e:
        raise QuoteError(f"{expr!r}: {type(e).__name__}: {e}") from None


def check(registry: Path = REGISTRY, root: Path = ROOT, docs: dict[str, str] | None = None,
          write: bool = False) -> Result:
    """Every quote of the registry in its document, and the coverage of DOCS.  docs: {name: text}
    in place of the files under root (a test's copy); with write, the documents are rewritten
    (under root) with each figure at its source's value."""
    reg = load(registry)
    src = Sources(root)
    names = sorted(set(DOCS) | {q["doc"] for q in reg["quotes"]} | {n["doc"] for n in reg.get("not_quoted", [])})
    texts = dict(docs or {})
    for d in names:
        if d not in texts:
            p = root / d
            if not p.is_file():
                raise QuoteError(f"{d}: no such document")
            texts[d] = p.read_text()
    res = Result()
    covered: dict[str, list[tuple[int, int]]] = {d: [] for d in texts}
    edits: dict[str, list[tuple[int, int, str]]] = {d: [] for d in texts}
    for qi, q in enumerate(reg["quotes"]):
        d, text = q["doc"], texts[q["doc"]]
        hits = list(pattern(q["text"]).finditer(text))
        short = " ".join(q["text"].split())
        if len(hits) != 1:
            res.misses.append(Miss(d, f'"{short}"', f"found {len(hits)} times, not once", q["source"]))
            continue
        res.quotes += 1
        m = hits[0]
        covered[d].append(m.span())
        try:
            vals = [src.value(q["source"], spec) for spec in q["figures"]]
            looked = [src.value(q["source"], spec) for spec in q.get("lookups", [])]
            for s in q.get("source_says", []):
                if str(s) not in src.text(q["source"]):
                    raise QuoteError(f"does not say {s!r}")
        except QuoteError as e:
            res.misses.append(Miss(d, f'"{short}"', f"source: {e}", q["source"]))
            continue
        for k, (spec, v) in enumerate(zip(q["figures"], vals)):
            printed = m.group(k + 1)
            res.figures += 1
            res.values[(d, qi, k)] = (float(printed), v)
            unit = 10.0 ** -decimals(printed)
            if not close(float(printed), v, unit):
                label = " ".join(f"{x}" for x in spec.values() if not isinstance(x, dict)) if "cell" in spec \
                    else " ".join(str(x) for x in spec.get("row", {}).values()) + f" {spec.get('column')}"
                res.misses.append(Miss(d, f'"{short}" figure {k + 1} ({label})',
                                       f"says {printed}, the source {v:.{decimals(printed) + 2}f}", q["source"]))
            if write:
                edits[d].append((m.start(k + 1), m.end(k + 1), f"{v:.{decimals(printed)}f}"))
        for words, expr in (q.get("holds") or {}).items():
            try:
                ok = bool(_eval(expr, f=vals + looked))
            except QuoteError as e:
                res.misses.append(Miss(d, f'"{short}"', str(e), q["source"]))
                continue
            if not ok:
                res.misses.append(Miss(d, f'"{short}"', f'"{words}" does not hold: {expr} with f = {vals + looked}', q["source"]))
    for n in reg.get("not_quoted", []):
        d = n["doc"]
        hits = list(pattern(n["text"]).finditer(texts[d])) if "{}" not in n["text"] else []
        if len(hits) != 1:
            res.misses.append(Miss(d, f'not_quoted "{n["text"]}"', f"found {len(hits)} times, not once", "quoted.yaml"))
            continue
        covered[d].append(hits[0].span())
    for d in DOCS:
        text = texts[d]
        for a, b in blocks(text):
            if not SOURCE_REF.search(text, a, b):
                continue
            res.blocks += 1
            for m in NUMBER.finditer(text, a, b):
                if " ".join(m.group(0).split()) in DOMAINS:
                    continue
                if not any(c0 <= m.start() and m.end() <= c1 for c0, c1 in covered[d]):
                    line = text.count("\n", 0, m.start()) + 1
                    refs = ", ".join(sorted(set(SOURCE_REF.findall(text, a, b))))
                    res.misses.append(Miss(d, f"line {line}", f'"{m.group(0)}" stands beside {refs} and '
                                           "quoted.yaml neither quotes it nor says why it is no figure of that file",
                                           refs))
    if write:
        for d, es in edits.items():
            if not es:
                continue
            text = texts[d]
            for s, e, new in sorted(es, reverse=True):
                text = text[:s] + new + text[e:]
            (root / d).write_text(text)
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--registry", type=Path, default=REGISTRY)
    ap.add_argument("--write", action="store_true", help="rewrite each quoted figure to its source's value")
    a = ap.parse_args(argv)
    try:
        res = check(a.registry, write=a.write)
        if a.write:
            res = check(a.registry)
    except QuoteError as e:
        print(f"FAIL: {e}")
        return 1
    for m in res.misses:
        print(f"MISS {m}")
    print(f"{'PASS' if not res.misses else 'FAIL'}: {res.figures} figures in {res.quotes} quotes against "
          f"their sources, {res.blocks} paragraphs naming a source read, {len(res.misses)} misses")
    return 1 if res.misses else 0


if __name__ == "__main__":
    sys.exit(main())
