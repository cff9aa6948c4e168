"""The characterization corners: one name per (process, temperature, VDD, VDDH), used by every
Liberty file, bench, report and datasheet, so a corner name means one temperature everywhere.

Names follow the field (the SkyWater libraries): process, temperature, then both supplies,
e.g. ``ss_125C_1v08_3v00``.  The grid is every VDD x VDDH pair at each process/temperature
corner, because the two domains' supplies vary independently in a die: the slow corner must also
hold with VDD low and VDDH high, the fast one with VDD high and VDDH low.

``typ``, ``slow`` and ``fast`` are short names of the three corners where both supplies sit at
their own process corner's value; benches and reports use them.
"""
from __future__ import annotations

# process/temperature corner: (model section of cornerMOSlv.lib / cornerMOShv.lib, temperature C).
# The kit's sg13g2_stdcell Liberty uses the same three: slow 125 C, typ 25 C, fast -40 C.
PT = {"ss": ("mos_ss", 125.0), "tt": ("mos_tt", 25.0), "ff": ("mos_ff", -40.0)}
# supply levels: nominal +- 10 % (VDD 1.2 V core, VDDH 3.3 V), the range the shifters claim
VDDS = (1.08, 1.20, 1.32)
VDDHS = (3.00, 3.30, 3.60)
NOMINAL = {"VDD": 1.20, "VDDH": 3.30}


def corner_name(pt: str, vdd: float, vddh: float) -> str:
    temp = PT[pt][1]
    t = f"n{-temp:02.0f}C" if temp < 0 else f"{temp:03.0f}C"
    return f"{pt}_{t}_{vdd:.2f}".replace(".", "v") + f"_{vddh:.2f}".replace(".", "v")


# name -> (model section, VDD, VDDH, temperature C)
CORNERS: dict[str, tuple[str, float, float, float]] = {
    corner_name(pt, vdd, vddh): (sec, vdd, vddh, temp)
    for pt, (sec, temp) in PT.items() for vdd in VDDS for vddh in VDDHS}

ALIASES = {"typ": corner_name("tt", 1.20, 3.30), "slow": corner_name("ss", 1.08, 3.00),
           "fast": corner_name("ff", 1.32, 3.60)}

# The corner whose Liberty CI rebuilds for every cell on every landing (the whole grid is `make
# views`: 54 min on 8 cores, 383 CPU-min).  At slow and fast CI re-simulates every cell at one
# point of its tables (tests/test_liberty_grid.py), and at every corner it rebuilds a sample of
# cells whole (tests/test_liberty_sample.py).  One corner: the three of typ, slow and fast took
# about 100 CPU-min of characterization alone, which a 2-core CI cannot hold beside the kit checks.
CI_CORNERS = (ALIASES["typ"],)


def full(corner: str) -> str:
    """The grid name of a corner given by its name or its short name."""
    c = ALIASES.get(corner, corner)
    if c not in CORNERS:
        raise KeyError(f"unknown corner {corner!r}: one of {', '.join(ALIASES)} or {', '.join(CORNERS)}")
    return c


def spec(corner: str) -> tuple[str, float, float, float]:
    """(model section, VDD, VDDH, temperature C) of a corner, by name or short name."""
    return CORNERS[full(corner)]


def pt(corner: str) -> str:
    """The process/temperature part of a corner: ss, tt or ff."""
    return full(corner).split("_")[0]


def volts(corner: str) -> dict[str, float]:
    _, vdd, vddh, _ = spec(corner)
    return {"VDD": vdd, "VDDH": vddh, "VSS": 0.0}


def text(corner: str) -> str:
    """How reports and datasheets name a corner: its grid name with model section, supplies and
    temperature."""
    sec, vdd, vddh, temp = spec(corner)
    return f"{full(corner)} ({sec}, VDD {vdd:.2f} V, VDDH {vddh:.2f} V, {temp:g} C)"


def with_supplies(corner: str, used: set[str] | list[str]) -> str:
    """The corner at which a cell that connects only the supplies `used` behaves as at `corner`:
    the others moved to their nominal value.  Characterization runs each cell once per such
    corner and gives the result to every corner that maps to it."""
    sec, vdd, vddh, temp = spec(corner)
    p = pt(corner)
    return corner_name(p, vdd if "VDD" in used else NOMINAL["VDD"], vddh if "VDDH" in used else NOMINAL["VDDH"])
