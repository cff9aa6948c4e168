"""Liberty: the committed lib/ixshift_<corner>.lib equals a rebuild from a fresh extraction and
characterization, whole, at the corners CI rebuilds (CI_CORNERS; at slow and fast every cell at
one table point, tests/test_liberty_grid.py; at every other corner a sample of cells whole,
tests/test_liberty_sample.py); OpenSTA reads every file
without a warning, each states the voltages, temperature and name of its corner, and the
attributes the flow needs are there (pg pins, related pins, isolation and level-shifter
attributes, no timing on physical cells).  Checks of the tables as data: tests/test_libdata.py."""
from __future__ import annotations

import json
import os
import re
from pathlib import Path

import pytest

from .tools import require
from ixshift.sim.cellinfo import SEQUENTIAL
from ixshift.corners import CI_CORNERS, CORNERS, full
from ixshift.sim.characterize import library_char
from ixshift.verify.sta import sta_output
from ixshift.views.liberty import floats, lib_path, liberty, parse

ROOT = Path(__file__).resolve().parents[1]
LIBS = {c: lib_path(ROOT / "lib", c) for c in CORNERS}


@pytest.fixture(scope="session")
def char(lib_designs, out):
    ds, _repo = lib_designs
    return library_char(ds, out)


def test_every_corner_committed():
    """One file per corner of the grid, and no other ixshift_*.lib."""
    assert sorted(p.name for p in (ROOT / "lib").glob("ixshift_*.lib")) == sorted(p.name for p in LIBS.values())


@pytest.mark.parametrize("corner", CI_CORNERS)
def test_committed_equals_rebuild(char, out, corner):
    data = json.loads((out / "char" / f"{corner}.json").read_text())
    assert liberty(data) == LIBS[corner].read_text(), \
        f"lib/ixshift_{corner}.lib differs from a rebuild: run `make liberty` and commit"


def test_case_writer_swap_writes_the_swapped_file(char, out, tmp_path):
    """Shared case c-power-edges (tests/fixtures/c-power-edges): the writer with its
    writer_swap.patch (a deliberate test bug, applied to a copy of the package) writes the
    typical file exactly as the case's swap_committed.py rewrites the committed one, and that
    copy fails the second simulation (tests/test_second.py)."""
    import shutil
    import subprocess
    import sys
    case = ROOT / "tests" / "fixtures" / "c-power-edges"
    corner = CI_CORNERS[0]
    shutil.copytree(ROOT / "ixshift", tmp_path / "ixshift", ignore=shutil.ignore_patterns("__pycache__"))
    r = subprocess.run(["git", "apply", "-p1", str(case / "writer_swap.patch")], cwd=tmp_path,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run([sys.executable, "-c", "import json, sys, ixshift.views.liberty as L; "
                        "assert L.__file__.startswith(sys.argv[2]); "
                        "sys.stdout.write(L.liberty(json.load(open(sys.argv[1]))))",
                        str(out / "char" / f"{corner}.json"), str(tmp_path)],
                       cwd=tmp_path, env={**os.environ, "PYTHONPATH": str(tmp_path)}, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    (tmp_path / "lib").mkdir()
    shutil.copy(LIBS[corner], tmp_path / "lib" / LIBS[corner].name)
    s = subprocess.run([sys.executable, str(case / "swap_committed.py")], cwd=tmp_path, capture_output=True, text=True)
    assert s.returncode == 0, s.stderr
    swapped = (tmp_path / "lib" / LIBS[corner].name).read_text()
    assert swapped != LIBS[corner].read_text() and r.stdout == swapped


@pytest.mark.parametrize("corner", list(CORNERS))
def test_sta_reads_without_warnings(tmp_path, corner):
    require("sta")
    text = sta_output([LIBS[corner]], tmp_path)
    assert text.strip() == "", f"OpenSTA said on {LIBS[corner].name}:\n{text}"


def test_sta_check_can_fail(tmp_path):
    require("sta")
    """The check above fires on a broken file (a misspelt direction)."""
    bad = tmp_path / "bad.lib"
    bad.write_text(LIBS[full("typ")].read_text().replace("direction : input;", "direction : inptu;", 1))
    assert "Warning" in sta_output([bad], tmp_path)


@pytest.fixture(scope="module")
def parsed():
    return {c: parse(p.read_text()) for c, p in LIBS.items()}


def test_every_cell_present(parsed, lib_designs):
    ds, _ = lib_designs
    for corner, lib in parsed.items():
        names = {c.args[0] for c in lib.find("cell")}
        assert {d.circuit.name for d in ds} - names == set()
        assert "not characterized" not in LIBS[corner].read_text()


def test_flip_flops(parsed, lib_designs):
    """ff group, clock pin, CLK->Q rising_edge arc (5x5), setup/hold tables on D against CLK,
    pin capacitances, leakage per state; the setup + hold window of each D edge is not negative."""
    ds, _ = lib_designs
    flops = [d.circuit.name for d in ds if d.req.function in SEQUENTIAL]
    assert flops
    for corner, lib in parsed.items():
        for n in flops:
            c = lib.one("cell", n)
            ff = c.one("ff")
            assert ff.args == ["IQ", "IQN"] and ff.attrs == {"next_state": "D", "clocked_on": "CLK"}
            assert c.one("pin", "Q").attrs["function"] == "IQ"
            assert c.one("pin", "CLK").attrs["clock"] == "true"
            for p in ("D", "CLK"):
                assert float(c.one("pin", p).attrs["capacitance"]) > 0
            (t,) = c.one("pin", "Q").find("timing")
            assert t.attrs["related_pin"] == "CLK" and t.attrs["timing_type"] == "rising_edge"
            assert {g.attrs["related_pin"] for g in c.one("pin", "Q").find("internal_power")} == {"CLK"}
            whens = {g.attrs["when"] for g in c.find("leakage_power")}
            assert whens == {"!CLK & !D & !Q", "!CLK & D & Q", "CLK & !D & !Q", "CLK & D & Q"}
            tabs = {}
            for t in c.one("pin", "D").find("timing"):
                assert t.attrs["related_pin"] == "CLK"
                for e in ("rise", "fall"):
                    rows = [floats(r) for r in t.one(f"{e}_constraint").complex["values"]]
                    assert len(rows) >= 3 and all(len(r) == len(rows) for r in rows)
                    tabs[(t.attrs["timing_type"], e)] = rows
            assert set(tabs) == {(k, e) for k in ("setup_rising", "hold_rising") for e in ("rise", "fall")}
            for e in ("rise", "fall"):
                s, h = tabs[("setup_rising", e)], tabs[("hold_rising", e)]
                for i in range(len(s)):
                    for j in range(len(s)):
                        assert s[i][j] + h[i][j] >= 0, (corner, n, e, i, j, s[i][j], h[i][j])


def test_corner_stated(parsed):
    """Each file's name, library name, voltage maps, nominal voltage and operating conditions are
    those of its corner (ixshift/corners.py): one temperature per corner name."""
    for corner, lib in parsed.items():
        _, vdd, vddh, temp = CORNERS[corner]
        text = LIBS[corner].read_text()
        assert lib.args == [f"ixshift_{corner}"]
        # complex attributes repeat, so the voltage maps are read from the text
        assert re.findall(r"voltage_map \((\w+), ([-\d.]+)\);", text) == \
            [("VDD", f"{vdd:g}"), ("VDDH", f"{vddh:g}"), ("VSS", "0")]
        assert float(lib.attrs["nom_voltage"]) == vdd and float(lib.attrs["nom_temperature"]) == temp
        oc = lib.one("operating_conditions")
        assert oc.args == [corner] and lib.attrs["default_operating_conditions"] == corner
        assert float(oc.attrs["voltage"]) == vdd and float(oc.attrs["temperature"]) == temp
        tag = corner.split("_")
        assert tag[1] == (f"n{-temp:02.0f}C" if temp < 0 else f"{temp:03.0f}C")
        assert (tag[2], tag[3]) == (f"{vdd:.2f}".replace(".", "v"), f"{vddh:.2f}".replace(".", "v"))


def test_pins_and_attributes(parsed, lib_designs):
    ds, _ = lib_designs
    by = {d.circuit.name: d for d in ds}
    for corner, lib in parsed.items():
        for c in lib.find("cell"):
            d = by[c.args[0]]
            circ = d.circuit
            assert [g.args[0] for g in c.find("pg_pin")] == [p for p in circ.pins if circ.pininfo[p] == "B"]
            for g in c.find("pg_pin"):
                if g.args[0] == "SUB":      # a guard ring: the substrate bias, at VSS's voltage
                    assert g.attrs["voltage_name"] == "VSS" and g.attrs["pg_type"] == "pwell"
                    assert d.req.guard_ring
                else:
                    assert g.attrs["voltage_name"] == g.args[0]
            sig = [p for p in circ.pins if circ.pininfo[p] != "B"]
            assert [g.args[0] for g in c.find("pin")] == \
                [p for p in sig if circ.pininfo[p] == "I"] + [p for p in sig if circ.pininfo[p] == "O"]
            for pin in c.find("pin"):
                assert pin.attrs["related_power_pin"] in ("VDD", "VDDH")
                assert pin.attrs["related_ground_pin"] == "VSS"
            f = d.req.function
            if f.startswith("isolate-to"):
                assert c.attrs["is_isolation_cell"] == "true"
                assert c.one("pin", "SLEEP").attrs["isolation_cell_enable_pin"] == "true"
                assert c.one("pin", "A").attrs["isolation_cell_data_pin"] == "true"
                assert c.one("pin", "SLEEP").attrs["related_power_pin"] == "VDDH"
            if f == "up-shift":
                assert c.attrs["is_level_shifter"] == "true"
                assert c.attrs["level_shifter_type"] == "LH"
                assert c.complex["input_voltage_range"] == ["1.08", "1.32"]
                assert c.complex["output_voltage_range"] == ["3", "3.6"]
                a = c.one("pin", "A")
                assert a.attrs["level_shifter_data_pin"] == "true"
                assert a.attrs["input_signal_level"] == "VDD" == a.attrs["related_power_pin"]
                assert c.one("pin", "X").attrs["related_power_pin"] == "VDDH"
                assert c.one("pin", "X").attrs["power_down_function"] == "!VDDH + VSS"
            if f == "down-shift":      # issue 11
                assert c.attrs["is_level_shifter"] == "true" and c.attrs["level_shifter_type"] == "HL"
                assert c.complex["input_voltage_range"] == ["3", "3.6"]
                assert c.complex["output_voltage_range"] == ["1.08", "1.32"]
                a, x = c.one("pin", "A"), c.one("pin", "X")
                assert a.attrs["level_shifter_data_pin"] == "true"
                assert a.attrs["related_power_pin"] == a.attrs["input_signal_level"] == "VDDH"
                assert x.attrs["related_power_pin"] == "VDD" and x.attrs["function"] == "A"
                assert x.attrs["power_down_function"] == "!VDD + VSS"
            if f == "enable-gated-up-shift":
                assert c.attrs["is_level_shifter"] == "true" and c.attrs["level_shifter_type"] == "LH"
                assert c.attrs["is_isolation_cell"] == "true"
                assert c.complex["input_voltage_range"] == ["1.08", "1.32"]
                assert c.complex["output_voltage_range"] == ["3", "3.6"]
                a, s, x = c.one("pin", "A"), c.one("pin", "SLEEP"), c.one("pin", "X")
                assert a.attrs["related_power_pin"] == "VDD" and s.attrs["related_power_pin"] == "VDDH"
                # what OpenROAD's matcher reads, and the Liberty level-shifter enable beside it
                assert s.attrs["isolation_cell_enable_pin"] == s.attrs["level_shifter_enable_pin"] == "true"
                assert a.attrs["isolation_cell_data_pin"] == a.attrs["level_shifter_data_pin"] == "true"
                assert x.attrs["function"] == "A & !SLEEP" and x.attrs["related_power_pin"] == "VDDH"
                assert x.attrs["power_down_function"] == "!VDDH + VSS"
            if d.kind in ("WELLTAP", "SPACER") or f == "decap":
                assert c.attrs["dont_touch"] == c.attrs["dont_use"] == "true"
                assert not c.find("pin") and float(c.attrs["area"]) > 0
            for pin in c.find("pin"):
                for t in pin.find("timing"):
                    if t.attrs["timing_type"] in ("setup_rising", "hold_rising"):
                        continue      # constraint tables: test_flip_flops
                    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        tab = t.one(k)
                        rows = [floats(r) for r in tab.complex["values"]]
                        assert len(rows) == 5 and all(len(r) == 5 for r in rows)
                        # more load, more delay and transition (each row, every corner)
                        for r in rows:
                            assert all(b > a for a, b in zip(r, r[1:])), (c.args[0], k, r)


def test_voltage_ranges_covered(parsed):
    """A shifter's input_voltage_range / output_voltage_range claim only supplies some corner
    file covers: each end is the lowest / highest value of that supply over the files."""
    seen = {"VDD": sorted({CORNERS[c][1] for c in parsed}), "VDDH": sorted({CORNERS[c][2] for c in parsed})}
    for corner, lib in parsed.items():
        for c in lib.find("cell"):
            if "is_level_shifter" not in c.attrs:
                continue
            for rng, pins in (("input_voltage_range", [p for p in c.find("pin") if p.attrs["direction"] == "input"
                                                       and p.args[0] != "SLEEP"]),
                              ("output_voltage_range", [p for p in c.find("pin") if p.attrs["direction"] == "output"])):
                (sup,) = {p.attrs["related_power_pin"] for p in pins}
                lo, hi = map(float, c.complex[rng])
                assert (lo, hi) == (seen[sup][0], seen[sup][-1]), (corner, c.args[0], rng, lo, hi, seen[sup])
