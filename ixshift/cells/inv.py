"""Inverters: k fingers of one gate, k = drive (or the requested unit count)."""
from __future__ import annotations

from .common import dev, fingers, gate_group, hi, output, single_band

FUNCTIONS = ("inv",)
# one stage: more fingers only drive the same load harder, so every count that fits is offered
# without `make units` (cells.unusable; the schematic sweep of every count at typ and every input
# slew found none slower than its default)
ONE_STAGE = True


def min_units(req) -> dict:
    return {f"{req.supply}_units": req.drive}


def strength(req) -> float:
    """Fingers against the drive-1 inverter's one (cells.strength)."""
    return float(req.lv_units or req.hv_units or req.drive)


def inv_netlist(req):
    ox, k = req.supply, req.lv_units or req.hv_units or req.drive
    devs = []
    for i in range(k):
        devs += [dev(f"N{i}", ox, "n", "Y", "A", "VSS"), dev(f"P{i}", ox, "p", "Y", "A", hi(ox))]
    return devs, {"A": "I", "Y": "O"}


def inv_layout(req, cv, bands):
    ox, k = req.supply, req.lv_units or req.hv_units or req.drive
    units = fingers(ox, "A", "Y", k)
    return units, lambda bd, xs: (gate_group(cv, bd.band, xs, list(range(k)), "A", pin=True),
                                  output(cv, bd, "Y"))


def generate(req):
    return single_band(req, inv_netlist, inv_layout)
