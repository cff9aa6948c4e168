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
class Circuit:
    name: str
    pins: list[str]
    pininfo: dict[str, str]      # pin -> I / O / B
    devices: list[Device] = field(default_factory=list)
    comment: str = ""

    def nets(self) -> set[str]:
        out = set(self.pins)
        for d in self.devices:
            out |= {d.d, d.g, d.s, d.b}
        return out

    def cdl(self) -> str:
        lines = []
        if self.comment:
            lines += [f"* {c}" for c in self.comment.splitlines()]
        lines.append(f".SUBCKT {self.name} " + " ".join(self.pins))
        lines.append("*.PININFO " + " ".join(f"{p}:{self.pininfo[p]}" for p in self.pins))
        lines += [d.cdl() for d in self.devices]
        lines.append(".ENDS")
        return "\n".join(lines) + "\n"
