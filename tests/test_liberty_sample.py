"""The Liberty files CI does not rebuild whole (every corner but CI_CORNERS, ixshift/corners.py):
the cells of SAMPLE, rebuilt from a fresh extraction at each of them, equal the committed file
group by group (their cell groups, the table templates they use, the file's header).  Apart from
tests/test_liberty.py so that this characterization runs beside the whole-file one (tests/parallel.py)."""
from __future__ import annotations

from pathlib import Path

import pytest

from ixshift.corners import CI_CORNERS, CORNERS
from ixshift.sim.characterize import characterize
from ixshift.sim.extract import extract_library
from ixshift.views.liberty import cell_groups, lib_path, liberty

ROOT = Path(__file__).resolve().parents[1]
# a shifter (both supplies: a run per corner) and an inverter of each supply
SAMPLE = ("ixs_lsup_1", "ixs_lv_inv_1", "ixs_hv_inv_1")
OTHERS = [c for c in CORNERS if c not in CI_CORNERS]


@pytest.fixture(scope="module")
def sample_char(lib_designs, out):
    """SAMPLE characterized at every corner CI does not rebuild whole (JSON in out/char_sample)."""
    ds, _ = lib_designs
    ds = [d for d in ds if d.circuit.name in SAMPLE]
    assert len(ds) == len(SAMPLE)
    extract_library(ds, out)
    return characterize(ds, OTHERS, out, json_dir=out / "char_sample")


@pytest.mark.parametrize("corner", OTHERS)
def test_sample_cells_equal_rebuild(sample_char, corner):
    """The SAMPLE cells' groups, and the table templates they use, in the committed file equal
    a rebuild at this corner; so does the file's header up to the first template."""
    path = lib_path(ROOT / "lib", corner)
    new, old = liberty(sample_char[corner]), path.read_text()
    g_new, g_old = cell_groups(new), cell_groups(old)
    assert {n.split()[1] for n in g_new if n.startswith("cell ")} == set(SAMPLE)
    for name, text in g_new.items():
        assert g_old.get(name) == text, f"{path.name}: {name} differs from a rebuild"
    head = lambda t: t[:t.index("  lu_table_template")]
    assert head(new) == head(old)
