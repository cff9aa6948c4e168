"""Non-default unit counts per side build, differ from the defaults, and pass DRC and LVS."""
from pathlib import Path

from ixshift.build import build_cell
from ixshift.cells import generate
from ixshift.verify.library import drc_library, lvs_library
from ixshift.request import load

CASES = Path(__file__).parent / "cases" / "unit_counts.yaml"


def test_unit_counts_build_and_verify(out):
    reqs = load(CASES)
    custom = [r for r in reqs if r.lv_units or r.hv_units]
    assert len(custom) == 5
    for r in custom:
        d = generate(r)
        n_dev = len(d.circuit.devices)
        base = generate(type(r)(r.function, r.supply, r.drive))
        assert d.circuit.name != base.circuit.name
        assert n_dev > len(base.circuit.devices), r
    o = out / "unit_counts"
    for r in reqs:              # the checks read the written files, as `make drc lvs` do
        build_cell(r, o)
    assert drc_library(reqs, o) == {}
    assert lvs_library(reqs, o) == {}
