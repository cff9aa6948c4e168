"""Requests: good ones build, bad ones fail with one line naming the field, leaving nothing."""
import pytest

from ixshift.request import RequestError, make


@pytest.mark.parametrize("req, field", [
    ({"function": "frobnicate"}, "function"),
    ({"function": "inv", "supply": "lv", "drive": 3}, "drive"),
    ({"function": "inv", "supply": "lv", "drive": 4, "lv_units": 2}, "lv_units"),
    ({"function": "buf", "supply": "hv", "corners": "typ,nominal"}, "corners"),
    ({"function": "inv", "supply": "lv", "guard_ring": True}, "guard_ring"),
    ({"function": "up-shift", "supply": "lv"}, "supply"),
    ({"function": "inv", "supply": "lv", "colour": "red"}, "colour"),
    ({"function": "fill", "supply": "lv", "sites": 3}, "sites"),
    ({"function": "down-shift", "drive": 3}, "drive"),
    ({"function": "down-shift", "supply": "mixed"}, "supply"),
    ({"function": "down-shift", "drive": 2, "hv_units": 8}, "hv_units"),
    ({"function": "down-shift", "lv_units": 2}, "lv_units"),
    ({"function": "enable-gated-up-shift", "drive": 8}, "drive"),
    ({"function": "enable-gated-up-shift", "drive": 1, "hv_units": 3}, "hv_units"),
    ({"function": "enable-gated-up-shift", "drive": 1, "lv_units": 1}, "lv_units"),
    ({"function": "enable-gated-up-shift", "supply": "hv"}, "supply"),
    # counts the family cannot use (cells.unusable): a cell slower than the default
    ({"function": "enable-gated-up-shift", "drive": 1, "lv_units": 3}, "lv_units"),
    ({"function": "enable-gated-up-shift", "drive": 2, "hv_units": 10}, "hv_units"),
    ({"function": "up-shift", "drive": 1, "hv_units": 5}, "hv_units"),
    ({"function": "isolate-to-1", "drive": 1, "hv_units": 9}, "hv_units"),
])
def test_bad_request_names_field(req, field):
    with pytest.raises(RequestError) as e:
        make(req)
    assert str(e.value).startswith(field + ":")
    assert "\n" not in str(e.value)


@pytest.mark.parametrize("function, drive, side, extra, name", [
    ("down-shift", 1, "hv_units", 2, "ixs_lsdn_1_hv{n}"),
    ("down-shift", 4, "hv_units", 2, "ixs_lsdn_4_hv{n}"),
    ("enable-gated-up-shift", 2, "hv_units", 7, "ixs_lseg_2_hv{n}"),
    ("enable-gated-up-shift", 1, "hv_units", 7, "ixs_lseg_1_hv{n}"),
])
def test_new_shifters_take_drives_and_unit_counts(function, drive, side, extra, name):
    """Issue 11: drives 1/2/4 and unit counts per side; more units than the default build a
    larger cell with more devices."""
    from ixshift.cells import generate, min_units
    base = make({"function": function, "drive": drive})
    n = min_units(base)[side] + extra
    big = make({"function": function, "drive": drive, side: n})
    assert big.name == name.format(n=n)
    d0, d1 = generate(base), generate(big)
    assert len(d1.circuit.devices) > len(d0.circuit.devices)
    assert d1.canvas.width >= d0.canvas.width


def test_unit_count_names_the_cell():
    """A unit count other than the default is in the name (the cell on request's folder and
    files: tests/test_on_request.py builds such cells end to end)."""
    assert make({"function": "inv", "supply": "hv", "drive": 2, "hv_units": 3}).name == "ixs_hv_inv_2_hv3"
    assert make({"function": "inv", "supply": "hv", "drive": 2}).name == "ixs_hv_inv_2"


def test_library_file_loads(reqs):
    assert len({r.name for r in reqs}) == len(reqs)


def test_guard_ring_is_refused_not_ignored():
    """A ring only where it is built (shifters, clamps) and only as wide as LU.d1 lets its bar
    be (ixshift/cells/ring.py max_width); elsewhere refused, never dropped."""
    with pytest.raises(RequestError, match="^guard_ring:"):
        make({"function": "tap", "supply": "hv", "guard_ring": True})
    with pytest.raises(RequestError, match="^guard_ring: ixs_lseg_4_gr would be 21.12 um wide"):
        make({"function": "enable-gated-up-shift", "drive": 4, "guard_ring": True})


@pytest.mark.parametrize("f, name", [("up-shift", "ixs_lsup_1_gr"), ("down-shift", "ixs_lsdn_1_gr"),
                                     ("enable-gated-up-shift", "ixs_lseg_1_gr"),
                                     ("isolate-to-0", "ixs_iso0_1_gr"), ("isolate-to-1", "ixs_iso1_1_gr")])
def test_guard_ring_request_names_the_ring_cell(f, name):
    r = make({"function": f, "drive": 1, "guard_ring": True})
    assert r.name == name and r.guard_ring
    assert make({"function": f, "drive": 1}).name + "_gr" == name
