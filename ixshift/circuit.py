"""Circuit (netlist) of a cell, written from the request and never read back from layout."""
from __future__ import annotations

from dataclasses import dataclass, field

# Fixed device models and gate lengths of the unit (brief: thick oxide L 0.45, thin 0.13).
MODELS = {
    ("lv", "n"): ("sg13_lv_nmos", 130),
    ("lv", "p"): ("sg13_lv_pmos", 130),
    ("hv", "n"): ("sg13_hv_nmos", 450),
    ("hv", "p"): ("sg13_hv_pmos", 450),
}


@dataclass
class Device:
    name: str
    ox: str       # "lv" | "hv"
    kind: str     # "n" | "p"
    d: str
    g: str
    s: str
    b: str
    w: int        # nm

    @property
    def model(self) -> str:
        return MODELS[(self.ox, self.kind)][0]

    @property
    def l(self) -> int:
        return MODELS[(self.ox, self.kind)][1]

    def cdl(self) -> str:
        return (f"M{self.name} {self.d} {self.g} {self.s} {self.b} {self.model} "
                f"m=1 w={self.w / 1000:g}u l={self.l / 1000:g}u ng=1")


@dataclass
class Tap:
    """The kit's substrate tie device ptap1 (a resistor-class device, terminals TIE and WELL),
    which its LVS extracts from p+ Activ under the Substrate marker with a sub! label
    (lvs/rule_decks/tap_derivations.lvs, tap_extraction.lvs), compared on area and perimeter
    (A, P).  A guard ring is one (ixshift/cells/ring.py): TIE on the ring's net, WELL on the
    substrate, which the row's tap cells hold at VSS."""
    name: str
    tie: str
    well: str
    area: int     # nm2
    perim: int    # nm

    def cdl(self) -> str:
        return f"R{self.name} {self.tie} {self.well} ptap1 A={self.area * 1e-6:.6g}p P={self.perim / 1000:.6g}u"


@dataclass
class Circuit:
    name: str
    pins: list[str]
    pininfo: dict[str, str]      # pin -> I / O / B
    devices: list[Device] = field(default_factory=list)
    comment: str = ""
    taps: list[Tap] = field(default_factory=list)

    def nets(self) -> set[str]:
        out = set(self.pins)
        for d in self.devices:
            out |= {d.d, d.g, d.s, d.b}
        for t in self.taps:
            out |= {t.tie, t.well}
        return out

    def cdl(self) -> str:
        lines = []
        if self.comment:
            lines += [f"* {c}" for c in self.comment.splitlines()]
        lines.append(f".SUBCKT {self.name} " + " ".join(self.pins))
        lines.append("*.PININFO " + " ".join(f"{p}:{self.pininfo[p]}" for p in self.pins))
        lines += [d.cdl() for d in self.devices]
        lines += [t.cdl() for t in self.taps]
        lines.append(".ENDS")
        return "\n".join(lines) + "\n"
