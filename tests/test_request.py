"""Requests: good ones build, bad ones fail with one line naming the field, leaving nothing."""
import subprocess
import sys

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
    ({"function": "down-shift"}, "function"),
])
def test_bad_request_names_field(req, field):
    with pytest.raises(RequestError) as e:
        make(req)
    assert str(e.value).startswith(field + ":")
    assert "\n" not in str(e.value)


def test_not_first_release_is_plain():
    with pytest.raises(RequestError, match="not in the first release"):
        make({"function": "enable-gated-up-shift"})


def test_cli_bad_request_leaves_nothing(tmp_path):
    p = subprocess.run([sys.executable, "-m", "ixshift.cli", "cell", "--function", "inv",
                        "--supply", "lv", "--drive", "3", "--out", str(tmp_path)],
                       capture_output=True, text=True)
    assert p.returncode != 0
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and "drive" in lines[0] and "Traceback" not in p.stderr
    assert list(tmp_path.iterdir()) == []


def test_cli_good_request_builds(tmp_path):
    p = subprocess.run([sys.executable, "-m", "ixshift.cli", "cell", "--function", "inv",
                        "--supply", "hv", "--drive", "2", "--hv-units", "3", "--out", str(tmp_path)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    n = "ixs_hv_inv_2_hv3"          # a unit count other than the default is in the name
    files = sorted(f.name for f in (tmp_path / "cells" / n).iterdir())
    assert files == [f"{n}.cdl", f"{n}.gds", f"{n}.lef"]
    assert not [f for f in tmp_path.rglob(".tmp-*")]


def test_library_file_loads(reqs):
    assert len({r.name for r in reqs}) == len(reqs)


def test_guard_ring_is_refused_not_ignored():
    with pytest.raises(RequestError, match="^guard_ring:"):
        make({"function": "up-shift", "drive": 1, "guard_ring": True})
