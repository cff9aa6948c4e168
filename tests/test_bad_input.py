"""Bad input to the `ixshift` command: the README's "A bad request prints one line
naming the field and the allowed values, exits 2 and writes nothing", for every kind of input the
command reads: a request's fields, the requests file (unreadable, not YAML, the wrong shape, a
key or a cell given twice), the --out folder (a file on the way, a folder that cannot be made,
a file where ixshift puts a folder), -j and JOBS, and the command line itself.

Shared case c-bad-input (tests/fixtures/c-bad-input) is run as a user runs it, in a subprocess;
the other kinds call ixshift.cli.main in this process (a refusal takes milliseconds).  Beside each
refusal, the input just inside passes.  A requests file cut at every byte and a fixed draw of
byte edits (seed 41) must each load or be refused in one line, never end in a traceback.  The
case's two faults, planted by patches on a copy, fail the case's tests there.
"""
from __future__ import annotations

import os
import random
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ixshift import cli
from ixshift.deliver import check_places
from ixshift.request import (MAX_UNITS_TRIED, Request, RequestError, load, make, read)
from ixshift.cells import min_units

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "fixtures" / "c-bad-input"
PATCHES = ROOT / "tests" / "cases" / "patches"
PREFIX = "ixshift: bad request: "
SEED = 41                 # the byte edits of test_garbled_files_load_or_refuse
EDITS = 400               # how many (a count)
MEMORY = 1 << 30          # address space of the huge-count subprocess (a count of bytes)


def tree(d: Path) -> dict:
    """Every path under d with its bytes (None for a folder): what "writes nothing" compares."""
    return {str(p.relative_to(d)): (None if p.is_dir() else p.read_bytes())
            for p in sorted(d.rglob("*"))}


def cli_run(args: list[str], cwd: Path, **kw) -> subprocess.CompletedProcess:
    """`ixshift ...` of this tree's package (a copy's, in a copy), as a user runs it."""
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "ixshift.cli", *args], cwd=cwd, env=env,
                          capture_output=True, text=True, **kw)


def one_line(p_or_err, rc=None) -> str:
    """The refusal: exit 2 and exactly one line on stderr, starting with the prefix."""
    err = p_or_err if isinstance(p_or_err, str) else p_or_err.stderr
    rc = rc if rc is not None else p_or_err.returncode
    lines = err.strip().splitlines()
    assert rc == 2 and len(lines) == 1 and lines[0].startswith(PREFIX), (rc, err[-3000:])
    return lines[0][len(PREFIX):]


# --- shared case c-bad-input, as the user runs it -------------------------------------------

def test_case_out_is_a_file(tmp_path):
    """Input 1: --out names an existing regular file."""
    (tmp_path / "F").write_text("the user's file\n")
    before = tree(tmp_path)
    p = cli_run(["cell", "--function", "inv", "--corners", "typ", "--out", "F"], tmp_path)
    said = one_line(p)
    assert said.startswith("out: F ") and "is a file" in said, said
    assert tree(tmp_path) == before


def test_case_requests_file_not_yaml(tmp_path):
    """Input 2: the case's bad.yaml, a flow sequence never closed; the refusal names the file and
    the line YAML stopped at (the end of the file, line 3)."""
    shutil.copy(CASE / "bad.yaml", tmp_path / "bad.yaml")
    before = tree(tmp_path)
    p = cli_run(["lib", "--requests", "bad.yaml", "--out", "D"], tmp_path)
    said = one_line(p)
    assert said.startswith("requests: bad.yaml line 3 column 1: "), said
    assert tree(tmp_path) == before


def test_huge_unit_count_is_refused_before_drawing(tmp_path):
    """A count of 10**9 units is refused before any layout is drawn: in 1 GiB of address space
    (drawing 3 * 10**7 units took 13 GB), with the counts that fit; a count just below
    MAX_UNITS_TRIED past the minimum is drawn and refused on its width."""
    def limit():
        resource.setrlimit(resource.RLIMIT_AS, (MEMORY, MEMORY))
    p = cli_run(["cell", "--function", "up-shift", "--hv-units", str(10 ** 9), "--out", "o"],
                tmp_path, preexec_fn=limit)
    said = one_line(p)
    assert said.startswith("hv_units: 1000000000 is past every count that fits; ") and \
        said.endswith(": hv_units 4, 9..23 here"), said
    assert list(tmp_path.iterdir()) == []


def test_counts_either_side_of_max_units_tried():
    need = min_units(make({"function": "up-shift"}))["hv_units"]
    with pytest.raises(RequestError, match=r"^hv_units: \d+ makes ixs_lsup_1_hv\d+ \S+ um wide; .*4, 9\.\.23 here$"):
        make({"function": "up-shift", "hv_units": need + MAX_UNITS_TRIED - 1})
    with pytest.raises(RequestError, match=r"^hv_units: \d+ is past every count that fits; .*4, 9\.\.23 here$"):
        make({"function": "up-shift", "hv_units": need + MAX_UNITS_TRIED})
    # both sides huge: the first is named, the range is the one with neither
    with pytest.raises(RequestError, match=r"^lv_units: \d+ is past every count .*lv_units 2 here$"):
        make({"function": "up-shift", "lv_units": 10 ** 9, "hv_units": 10 ** 9})


# --- every other kind, in this process ------------------------------------------------------

GOOD = "cells:\n  - {function: inv, supply: lv}\n  - {function: up-shift, drive: 2}\n"
FILES = {
    "missing": None,
    "folder.yaml": "DIR",
    "latin1.yaml": b"cells:\n  - {function: inv, supply: lv}  # \xe9t\xe9\n",
    "nul.yaml": "cells:\n  - {function: inv\x00}\n",
    "unclosed.yaml": "cells:\n  - {function: inv\n  - {function: buf}\n",
    "tab.yaml": "cells:\n\t- {function: inv}\n",
    "two_docs.yaml": GOOD + "---\n" + GOOD,
    "list_top.yaml": "- {function: inv}\n",
    "empty_file.yaml": "",
    "other_top.yaml": GOOD + "corners: typ\n",
    "cells_map.yaml": "cells: {function: inv}\n",
    "no_cells.yaml": "cells: []\n",
    "entry_str.yaml": "cells:\n  - {function: inv, supply: lv}\n  - up-shift\n",
    "key_twice.yaml": "cells:\n  - {function: inv, supply: lv}\n  - {function: up-shift, drive: 1, drive: 4}\n",
    "cell_twice.yaml": "cells:\n  - {function: up-shift}\n  - {function: inv, supply: lv}\n"
                       "  - {function: up-shift, drive: 1}\n",
    "second_bad.yaml": "cells:\n  - {function: inv, supply: lv}\n  - {function: up-shift, drive: 3}\n"
                       "  - {function: buf, supply: lv}\n",
    "drive_float.yaml": "cells:\n  - {function: up-shift, drive: 1.0}\n",
    "drive_bool.yaml": "cells:\n  - {function: up-shift, drive: true}\n",
    "units_half.yaml": "cells:\n  - {function: up-shift, hv_units: 5.5}\n",
    "units_text.yaml": "cells:\n  - {function: up-shift, hv_units: '5'}\n",
    "sites_float.yaml": "cells:\n  - {function: fill, sites: 2.0}\n",
    "ring_text.yaml": "cells:\n  - {function: up-shift, guard_ring: 'no'}\n",
    "corners_int.yaml": "cells:\n  - {function: up-shift, corners: 5}\n",
    "corners_none.yaml": "cells:\n  - {function: up-shift, corners: []}\n",
    "corners_twice.yaml": "cells:\n  - {function: up-shift, corners: [typ, tt_025C_1v20_3v30]}\n",
    "key_newline.yaml": 'cells:\n  - {function: inv, "sup\\nply": lv}\n',
    "slow_only.yaml": "cells:\n  - {function: up-shift, drive: 1, hv_units: 9, corners: [slow]}\n",
    "deep.yaml": "cells: " + "[" * 5000 + "]" * 5000 + "\n",
    "good.yaml": GOOD,
}

# (id, argv, environment, what the one line starts with, what else it holds)
CELL = ["cell", "--function", "inv", "--corners", "typ"]
ROWS = [
    ("out-file-on-the-way", CELL + ["--out", "F/a/b"], {}, "out: F is a file", "F/a/b"),
    ("out-empty", CELL + ["--out", ""], {}, "out: no folder given", ""),
    ("out-device", CELL + ["--out", "/dev/null"], {}, "out: /dev/null is a file", ""),
    ("out-cannot-make", CELL + ["--out", "/proc/ixshift-nokit/o"], {}, "out: cannot write in /proc/ixshift-nokit/o", ""),
    ("out-work-is-a-file", CELL + ["--out", "W"], {}, "out: W/ixshift-work is a file", "writes a folder there"),
    ("out-cell-is-a-file", CELL + ["--out", "C"], {}, "out: C/cells/ixs_lv_inv_1 is a file", ""),
    ("out-lib-file-is-a-folder", ["lib", "--requests", "good.yaml", "--corners", "typ", "--out", "L"], {},
     "out: L/good.lef is a folder", "writes a file there"),
    ("requests-missing", ["lib", "--requests", "missing", "--out", "o"], {}, "requests: cannot read missing", "No such file"),
    ("requests-folder", ["lib", "--requests", "folder.yaml", "--out", "o"], {}, "requests: folder.yaml is not a regular file", ""),
    ("requests-endless", ["lib", "--requests", "/dev/zero", "--out", "o"], {}, "requests: /dev/zero is not a regular file", ""),
    ("requests-too-deep", ["lib", "--requests", "deep.yaml", "--out", "o"], {}, "requests: deep.yaml nests deeper than", ""),
    ("requests-not-utf8", ["lib", "--requests", "latin1.yaml", "--out", "o"], {}, "requests: latin1.yaml is not UTF-8", "0xe9"),
    ("requests-nul", ["lib", "--requests", "nul.yaml", "--out", "o"], {}, "requests: nul.yaml line 2: character 0x0000", ""),
    ("requests-unclosed", ["lib", "--requests", "unclosed.yaml", "--out", "o"], {}, "requests: unclosed.yaml line 3 ", "from line 2"),
    ("requests-tab", ["lib", "--requests", "tab.yaml", "--out", "o"], {}, "requests: tab.yaml line 2 ", ""),
    ("requests-two-documents", ["lib", "--requests", "two_docs.yaml", "--out", "o"], {}, "requests: two_docs.yaml line 4 ",
     "single document"),
    ("requests-list", ["lib", "--requests", "list_top.yaml", "--out", "o"], {}, "cells: list_top.yaml must hold a mapping", ""),
    ("requests-empty-file", ["lib", "--requests", "empty_file.yaml", "--out", "o"], {}, "cells: empty_file.yaml must hold", ""),
    ("requests-other-key", ["lib", "--requests", "other_top.yaml", "--out", "o"], {}, "corners: unknown key in other_top.yaml", ""),
    ("requests-cells-mapping", ["lib", "--requests", "cells_map.yaml", "--out", "o"], {}, "cells: cells_map.yaml must hold", ""),
    ("requests-no-cells", ["lib", "--requests", "no_cells.yaml", "--out", "o"], {}, "cells: no_cells.yaml asks for no cell", ""),
    ("requests-entry-not-mapping", ["lib", "--requests", "entry_str.yaml", "--out", "o"], {},
     "cells: entry 2 (entry_str.yaml line 3) is 'up-shift'", ""),
    ("requests-key-twice", ["lib", "--requests", "key_twice.yaml", "--out", "o"], {},
     "drive: given twice in one mapping (key_twice.yaml line 3 column 36; first at line 3 column 26)", ""),
    ("requests-cell-twice", ["lib", "--requests", "cell_twice.yaml", "--out", "o"], {},
     "cells: ixs_lsup_1 is asked for twice (cell_twice.yaml line 4, entry 3; first line 2, entry 1)", ""),
    ("requests-second-of-three-bad", ["lib", "--requests", "second_bad.yaml", "--out", "o"], {},
     "drive: 3 is not one of 1, 2, 4 (second_bad.yaml line 3, entry 2)", ""),
    ("field-drive-3", ["cell", "--function", "inv", "--supply", "lv", "--drive", "3", "--out", "o"], {},
     "drive: 3 is not one of 1, 2, 4", ""),
    ("arg-corner-unknown", ["cell", "--function", "up-shift", "--corners", "typ,nokit"], {},
     "corners: 'nokit' is not one of", ""),
    ("requests-other-corners", ["lib", "--requests", "slow_only.yaml", "--corners", "typ", "--out", "o"], {},
     "corners: ixs_lsup_1_hv9 asks for slow, the run for typ", "slow_only.yaml line 2"),
    ("field-drive-float", ["lib", "--requests", "drive_float.yaml", "--out", "o"], {}, "drive: 1.0 is not one of 1, 2, 4", "line 2"),
    ("field-drive-bool", ["lib", "--requests", "drive_bool.yaml", "--out", "o"], {}, "drive: True is not one of 1, 2, 4", ""),
    ("field-units-half", ["lib", "--requests", "units_half.yaml", "--out", "o"], {}, "hv_units: 5.5 is not a whole number", ""),
    ("field-units-text", ["lib", "--requests", "units_text.yaml", "--out", "o"], {}, "hv_units: '5' is not a whole number", ""),
    ("field-sites-float", ["lib", "--requests", "sites_float.yaml", "--out", "o"], {}, "sites: 2.0 is not one of 1, 2, 4, 8", ""),
    ("field-ring-text", ["lib", "--requests", "ring_text.yaml", "--out", "o"], {}, "guard_ring: 'no' is not one of true, false", ""),
    ("field-corners-int", ["lib", "--requests", "corners_int.yaml", "--out", "o"], {}, "corners: 5 is not a list", ""),
    ("field-corners-none", ["lib", "--requests", "corners_none.yaml", "--out", "o"], {}, "corners: none given", ""),
    ("field-corners-twice", ["lib", "--requests", "corners_twice.yaml", "--out", "o"], {},
     "corners: typ and tt_025C_1v20_3v30 are the same corner", ""),
    ("field-key-newline", ["lib", "--requests", "key_newline.yaml", "--out", "o"], {}, "'sup\\nply': unknown field", ""),
    ("arg-drive-text", ["cell", "--function", "inv", "--drive", "abc"], {}, "argument --drive: invalid int value: 'abc'",
     "ixshift cell --help"),
    ("arg-units-float", ["cell", "--function", "up-shift", "--hv-units", "5.5"], {}, "argument --hv-units: invalid int", ""),
    ("arg-no-command", [], {}, "the following arguments are required: cmd", ""),
    ("arg-unknown-option", CELL + ["--colour", "red"], {}, "unrecognized arguments: --colour red", ""),
    ("arg-function-newline", ["cell", "--function", "a\nb"], {}, "function: 'a\\nb' is not one of", ""),
    ("arg-corners-twice", ["cell", "--function", "inv", "--corners", "typ,typ"], {}, "corners: typ and typ are the same corner", ""),
    ("arg-corners-empty", ["cell", "--function", "inv", "--corners", " , "], {}, "corners: none given", ""),
    ("arg-name", ["lib", "--requests", "good.yaml", "--name", "my-lib", "--out", "o"], {}, "name: 'my-lib' is not", ""),
    ("jobs-zero", CELL + ["-j", "0"], {}, "jobs: 0 is not 1 or more", ""),
    ("jobs-negative", CELL + ["-j", "-3"], {}, "jobs: -3 is not 1 or more", ""),
    ("JOBS-text", CELL, {"JOBS": "abc"}, "JOBS: 'abc' is not a whole number", ""),
    ("JOBS-zero", CELL, {"JOBS": "0"}, "JOBS: '0' is not a whole number", ""),
    ("build-lib-not-yaml", ["build", "--lib", "unclosed.yaml", "--out", "o"], {}, "lib: unclosed.yaml line 3 ", ""),
    ("build-repo-missing", ["build", "--lib", "good.yaml", "--repo", "nowhere", "--out", "o"], {}, "repo: nowhere is not a folder", ""),
    ("drc-out-file", ["drc", "--lib", "good.yaml", "--out", "F"], {}, "out: F is a file", ""),
    ("lvs-lib-missing", ["lvs", "--lib", "missing", "--out", "o"], {}, "lib: cannot read missing", ""),
]


def _stage(d: Path):
    """The inputs the rows name, in the run folder."""
    (d / "F").write_text("the user's file\n")
    for name, text in FILES.items():
        if text == "DIR":
            (d / name).mkdir()
        elif isinstance(text, bytes):
            (d / name).write_bytes(text)
        elif text is not None:
            (d / name).write_text(text)
    (d / "W").mkdir()
    (d / "W" / "ixshift-work").write_text("")
    (d / "C" / "cells").mkdir(parents=True)
    (d / "C" / "cells" / "ixs_lv_inv_1").write_text("")
    (d / "L" / "good.lef").mkdir(parents=True)


def _main(argv, capsys) -> tuple[int, str]:
    try:
        rc = cli.main(argv)
    except SystemExit as e:
        rc = e.code
    return rc, capsys.readouterr().err


@pytest.mark.parametrize("argv, env, starts, holds", [r[1:] for r in ROWS], ids=[r[0] for r in ROWS])
def test_bad_input_is_one_line(tmp_path, monkeypatch, capsys, argv, env, starts, holds):
    """Exit 2, one line that starts with what is wrong, the run folder as it was."""
    _stage(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("JOBS", raising=False)
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    before = tree(tmp_path)
    said = one_line(*reversed(_main(argv, capsys)))
    assert said.startswith(starts) and holds in said, said
    assert tree(tmp_path) == before


def test_rows_cover_every_staged_file():
    """Each staged file is some row's input (good.yaml is the one that passes)."""
    named = {a for r in ROWS for a in r[1]}
    assert set(FILES) - {"good.yaml"} <= named | {"missing"}


# --- just inside: what passes beside each refusal --------------------------------------------

def test_good_file_loads_with_its_lines(tmp_path):
    """Anchors and merge keys, a key given once in each of two mappings, entries each on its own
    line: the file loads, and each entry's line is the one it starts on."""
    f = tmp_path / "ok.yaml"
    f.write_text("cells:\n  - &up {function: up-shift, drive: 1}\n  - {<<: *up, drive: 2}\n"
                 "  - function: inv\n    supply: lv\n")
    assert [line for _, line in read(f)] == [2, 3, 4]
    assert [r.name for r in load(f)] == ["ixs_lsup_1", "ixs_lsup_2", "ixs_lv_inv_1"]
    assert len(load(ROOT / "library.yaml")) > 40


@pytest.mark.parametrize("fields, name", [
    ({"function": "up-shift", "drive": 1}, "ixs_lsup_1"),
    ({"function": "up-shift", "guard_ring": True}, "ixs_lsup_1_gr"),
    ({"function": "up-shift", "guard_ring": False}, "ixs_lsup_1"),
    ({"function": "up-shift", "hv_units": 9}, "ixs_lsup_1_hv9"),
    ({"function": "fill", "sites": 2}, "ixs_lv_fill_2"),
    ({"function": "up-shift", "corners": "typ,slow"}, "ixs_lsup_1"),
    ({"function": "up-shift", "corners": ["typ", "ss_125C_1v08_3v00", "fast"]}, "ixs_lsup_1"),
])
def test_good_fields_pass(fields, name):
    assert make(fields).name == name


def test_out_folder_just_inside(tmp_path, monkeypatch):
    """An existing folder is used as it is; a new one is made with its parents and nothing in it
    (the write probe is gone); -j 1 and JOBS=1 pass."""
    (tmp_path / "old").mkdir()
    (tmp_path / "old" / "keep").write_text("x")
    before = tree(tmp_path)
    assert cli._out(str(tmp_path / "old")) == tmp_path / "old"
    assert tree(tmp_path) == before
    assert cli._out(str(tmp_path / "new" / "deeper")).is_dir()
    assert tree(tmp_path) == dict(before, new=None, **{"new/deeper": None})
    monkeypatch.setenv("JOBS", "1")
    assert cli._jobs(1) == 1 and cli._jobs(None) is None


def test_places_just_inside(tmp_path):
    """A re-run over a former run's folders (cells/<name> a folder, <lib>.lef a file) passes;
    one wrong place among several is refused, each way."""
    names, corners = ["ixs_lv_inv_1", "ixs_lsup_1"], ["tt_025C_1v20_3v30", "ss_125C_1v08_3v00"]
    (tmp_path / "cells" / "ixs_lv_inv_1").mkdir(parents=True)
    (tmp_path / "lib").mkdir()
    (tmp_path / "mine.lef").write_text("")
    (tmp_path / "lib" / "mine_tt_025C_1v20_3v30.lib").write_text("")
    check_places(tmp_path, names, corners, "mine")
    (tmp_path / "lib" / "mine_ss_125C_1v08_3v00.lib").mkdir()
    with pytest.raises(RequestError, match=r"^out: .*lib/mine_ss_125C_1v08_3v00\.lib is a folder"):
        check_places(tmp_path, names, corners, "mine")
    (tmp_path / "lib" / "mine_ss_125C_1v08_3v00.lib").rmdir()
    (tmp_path / "cells" / "ixs_lsup_1").write_text("")
    with pytest.raises(RequestError, match=r"^out: .*cells/ixs_lsup_1 is a file"):
        check_places(tmp_path, names, corners, "mine")


# --- a requests file garbled every way a count of edits reaches -----------------------------

FUZZ_BASE = ("cells:\n  - {function: up-shift, drive: 2, hv_units: 13}\n"
             "  - {function: isolate-to-0, corners: [typ, slow]}\n"
             "  - function: fill\n    supply: hv\n    sites: 4\n").encode()
ALPHABET = b"{}[],:-&*!|>'\"#%@` \n\t\x00\xff0123456789.eEtrufalsnoyNY~?"


def garbled() -> list[bytes]:
    """FUZZ_BASE cut at every byte, then EDITS single-byte edits (replace, drop, insert) drawn
    with SEED."""
    rng = random.Random(SEED)
    out = [FUZZ_BASE[:i] for i in range(len(FUZZ_BASE))]
    for _ in range(EDITS):
        b = bytearray(FUZZ_BASE)
        i, op = rng.randrange(len(b)), rng.randrange(3)
        if op == 0:
            b[i] = rng.choice(ALPHABET)
        elif op == 1:
            del b[i]
        else:
            b.insert(i, rng.choice(ALPHABET))
        out.append(bytes(b))
    return out


def test_garbled_files_load_or_refuse(tmp_path):
    """Each garbled file loads into requests or is refused with one line; any other exception
    fails.  Both outcomes occur (the draw reaches the refusals and the files that still hold)."""
    f = tmp_path / "r.yaml"
    seen = {"loaded": 0, "refused": 0}
    for b in garbled():
        f.write_bytes(b)
        try:
            reqs = load(f)
        except RequestError as e:
            assert "\n" not in str(e), (b, str(e))
            seen["refused"] += 1
        else:
            assert reqs and all(isinstance(r, Request) for r in reqs), b
            seen["loaded"] += 1
    assert seen["loaded"] >= 10 and seen["refused"] >= 300, seen


# --- the case's faults, planted on a copy -----------------------------------------------------

def _copy(dest: Path) -> Path:
    """The package, this file and the case, copied so a patch can damage them."""
    shutil.copytree(ROOT / "ixshift", dest / "ixshift", ignore=shutil.ignore_patterns("__pycache__"))
    (dest / "tests").mkdir()
    shutil.copy(ROOT / "tests" / "test_bad_input.py", dest / "tests" / "test_bad_input.py")
    shutil.copytree(CASE, dest / "tests" / "fixtures" / CASE.name)
    return dest


CASE_TESTS = ["test_case_out_is_a_file", "test_case_requests_file_not_yaml"]


@pytest.mark.parametrize("patch, fails", [
    ("bad_input_out_unchecked.patch", ["test_case_out_is_a_file"]),
    ("bad_input_yaml_unmapped.patch", ["test_case_requests_file_not_yaml"]),
])
def test_planted_case_faults(tmp_path, patch, fails):
    """Each landed fault as a patch on a copy (tests/cases/patches/, first lines say it is a
    deliberate test bug) fails its case test there, and the other case test passes in the same
    copy (so the copy itself runs: a copy that cannot run fails both)."""
    copy = _copy(tmp_path)
    p = subprocess.run(["git", "apply", "-p1", str(PATCHES / patch)], cwd=copy, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        *(f"tests/test_bad_input.py::{t}" for t in CASE_TESTS)],
                       cwd=copy, capture_output=True, text=True)
    out = r.stdout + r.stderr
    for t in CASE_TESTS:
        failed = f"FAILED tests/test_bad_input.py::{t}" in out
        assert failed == (t in fails), out[-3000:]
    assert r.returncode == 1 and "1 failed, 1 passed" in out, out[-3000:]


def test_readme_says_so():
    """The README names the kinds this file tries, and this file."""
    text = " ".join((ROOT / "README.md").read_text().split())
    for said in ("A bad request prints one line naming the field and the allowed values, exits 2 and writes nothing.",
                 "So does every other input the command reads: the requests file",
                 "the `--out` folder", "`-j` and `JOBS` (a whole number, 1 or more)",
                 f"A unit count {MAX_UNITS_TRIED} or more past its side's minimum",
                 "`tests/test_bad_input.py` tries each of these kinds"):
        assert said in text, said
