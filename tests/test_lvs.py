"""The per-cell LVS (ixshift.verify.library.lvs_cell): the kit's deck on every cell between tap
cells against its written request CDL, and the CDL's port order.  run_lvs.py exits 0 on a
mismatch, so the verdict is read from the .lvsdb (every circuit pair 'Match') and from the deck's
own outcome line; shared case c-lvs-ports damages a written CDL three ways and each must fail."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ixshift.request import make
from ixshift.verify.arrays import SUPPORT as HARNESS_SUPPORT
from ixshift.verify.kit import DECK
from ixshift.verify.library import PORTS, lvs_cell, lvs_library


def test_kit_lvs_every_cell_matches(reqs, lib_designs, out):
    bad = lvs_library(reqs, out)
    assert bad == {}


CASE = Path(__file__).resolve().parent / "fixtures" / "c-lvs-ports"
SUPPORT = tuple(make(x).name for x in HARNESS_SUPPORT)   # the cells a harness stands a cell between


def _scratch(out: Path, tmp: Path, name: str, cdl: str) -> Path:
    """A build folder holding the cell (its written GDS, `cdl` as its CDL) and SUPPORT."""
    b = tmp / "build"
    for n in (name,) + SUPPORT:
        if not (b / "cells" / n).exists():
            shutil.copytree(out / "cells" / n, b / "cells" / n)
    (b / "cells" / name / f"{name}.cdl").write_text(cdl)
    return b


def _lvs(lib_designs, b: Path, name: str) -> dict[str, str]:
    ds, _ = lib_designs
    by = {d.circuit.name: d for d in ds}
    return lvs_cell(by[name], [by[n] for n in SUPPORT], b, b / "verify" / "lvs" / name)


def test_lvs_fails_the_case_copies(lib_designs, out, tmp_path):
    """Shared case c-lvs-ports: the case's damage.py on the written CDL of ixs_iso0_1, each copy
    in place of the written file, one LVS run folder for all.  The written file passes first,
    so a verdict left in the folder by that pass cannot read as the next one's.
    - ports_swapped: the harness instances the cell in its views' order, so the pin check of
      the circuit pair fails (PinNetMismatch) and the deck fails; the .SUBCKT port order fails
      on its own too;
    - w_plus_5nm, l_plus_5nm: one 5 nm grid step past the deck's exact W/L comparison: the
      circuit pair NoMatch and the deck's verdict FAIL."""
    name = "ixs_iso0_1"
    good = (out / "cells" / name / f"{name}.cdl").read_text()
    dmg = tmp_path / "damaged"
    subprocess.run([sys.executable, str(CASE / "damage.py"), str(out / "cells" / name / f"{name}.cdl"),
                    str(dmg)], check=True, capture_output=True)
    b = _scratch(out, tmp_path, name, good)
    res = _lvs(lib_designs, b, name)
    assert set(res.values()) == {"Match"}, res
    pair = f"H_{name}/H_{name.upper()}"
    for copy in ("ports_swapped", "w_plus_5nm", "l_plus_5nm"):
        text = (dmg / f"{copy}.cdl").read_text()
        assert sum(a != c for a, c in zip(text.splitlines(), good.splitlines())) == 1, copy
        _scratch(out, tmp_path, name, text)
        res = _lvs(lib_designs, b, name)
        assert res[DECK].startswith("Comparison mode: FAIL"), (copy, res)
        if copy == "ports_swapped":
            assert res[pair].startswith("PinNetMismatch"), res
            assert res[PORTS].startswith("PortOrder"), res
        else:
            assert res[pair] == "NoMatch" and res[PORTS] == "Match", (copy, res)


def test_lvs_fails_lv_steps_and_a_supply_swap(lib_designs, out, tmp_path):
    """The other side of each step, on 1.2 V devices of ixs_lsup_1: a pMOS W and an nMOS L one
    5 nm step short; and its two supply ports VDD and VDDH swapped in the .SUBCKT line."""
    name = "ixs_lsup_1"
    good = (out / "cells" / name / f"{name}.cdl").read_text()
    copies = {
        "w_minus": re.sub(r"^(M\S+ .* sg13_lv_pmos .*\bw=)1u", r"\g<1>0.995u", good, count=1, flags=re.M),
        "l_minus": re.sub(r"^(M\S+ .* sg13_lv_nmos .*\bl=)0\.13u", r"\g<1>0.125u", good, count=1, flags=re.M),
        "supplies": good.replace(f".SUBCKT {name} A X VDD VDDH VSS", f".SUBCKT {name} A X VDDH VDD VSS"),
    }
    for copy, text in copies.items():
        assert sum(a != c for a, c in zip(text.splitlines(), good.splitlines())) == 1, copy
        b = _scratch(out, tmp_path, name, text)
        res = _lvs(lib_designs, b, name)
        assert res[DECK] != "Match" and res[f"H_{name}/H_{name.upper()}"] != "Match", (copy, res)
        assert (res[PORTS] != "Match") == (copy == "supplies"), (copy, res)


def test_lvs_without_or_with_a_garbled_cdl_fails(lib_designs, out, tmp_path):
    """The cell's CDL removed: the per-cell LVS raises.  A device line cut to three nodes: the
    deck cannot read the netlist and writes no database, which raises too (never a pass)."""
    name = "ixs_iso0_1"
    good = (out / "cells" / name / f"{name}.cdl").read_text()
    b = _scratch(out, tmp_path, name, good)
    (b / "cells" / name / f"{name}.cdl").unlink()
    with pytest.raises(FileNotFoundError):
        _lvs(lib_designs, b, name)
    garbled = re.sub(r"^(MNX0 X Z VSS) VSS ", r"\1 ", good, flags=re.M)
    assert garbled != good
    _scratch(out, tmp_path, name, garbled)
    with pytest.raises(RuntimeError, match="no database"):
        _lvs(lib_designs, b, name)


def test_port_order_of_every_written_cdl(lib_designs, out):
    """The port-order term alone: every written CDL in its views' order passes (the order of
    the request's pins, which is the Verilog module's port list); each pair of its ports
    swapped, a port dropped, or no .SUBCKT line fails."""
    import itertools
    from ixshift.verify.arrays import port_order
    from ixshift.views.verilog import module
    ds, _ = lib_designs
    for d in ds:
        n = d.circuit.name
        head = re.search(rf"module {n} \((.*?)\);", module(d, None), re.S).group(1)
        assert re.sub(r"`\w+( \w+)?", "", head).replace(",", " ").split() == d.circuit.pins, n
        text = (out / "cells" / n / f"{n}.cdl").read_text()
        assert port_order(text, d) == "Match", n
        head = re.search(rf"^\.SUBCKT {n} (.*)$", text, re.M)
        ports = head.group(1).split()
        for i, j in itertools.combinations(range(len(ports)), 2):
            sw = list(ports)
            sw[i], sw[j] = sw[j], sw[i]
            bad = text.replace(head.group(0), f".SUBCKT {n} " + " ".join(sw))
            assert port_order(bad, d).startswith("PortOrder"), (n, sw)
        assert port_order(text.replace(head.group(0), f".SUBCKT {n} " + " ".join(ports[:-1])), d) != "Match"
        assert port_order(text.replace(head.group(0), ""), d) != "Match"


def test_deck_verdict_line():
    from ixshift.verify.kit import deck_verdict
    assert deck_verdict("x\nComparison mode: PASS (netlists match).\n") == "Match"
    assert deck_verdict("Comparison mode: FAIL (netlists do not match).") != "Match"
    assert deck_verdict("no outcome printed") == "NoVerdict"


def test_deck_fail_with_matching_pair_is_a_failure(reqs, lib_designs, out, tmp_path):
    """The fill harness with its probe inverters still carrying their own A/Y labels: the kit
    deck makes those labels top pins and prints FAIL while the circuit pair can read Match.
    The library's LVS must report it (issue 14, item 3)."""
    import klayout.db as db
    from ixshift import template as T
    from ixshift.build import Lib, designs, write_gds
    from ixshift.verify.arrays import harness, harness_cdl
    from ixshift.verify.kit import run_lvs
    ds = designs(reqs)
    by = {d.circuit.name: d for d in ds}
    lib = Lib(ds, out)
    top = harness(lib, "ixs_lv_fill_1")
    # put the probes' own labels back (what the harness did before this check)
    for inst in top.each_inst():
        if inst.cell.name == "ixs_lv_inv_1.bare":
            for lay, text, x, y in lib.labels("ixs_lv_inv_1"):
                if text in ("A", "Y"):
                    top.shapes(lib.layout.layer(*T.LAYERS[lay])).insert(
                        db.Text(text, inst.trans * db.Trans(x, y)))
    gds, cdl = tmp_path / "h.gds", tmp_path / "h.cdl"
    write_gds(lib.layout, gds)
    taps = {s: by[f"ixs_{s}_tap"] for s in ("lv", "hv")}
    cdl.write_text(harness_cdl(by["ixs_lv_fill_1"], taps, by, lib=lib))
    res = run_lvs(gds, cdl, top.name, tmp_path / "lvs")
    assert res[DECK] != "Match", res
