"""A small LEF reader for the tests: macros with size, pins (layer -> rects) and OBS."""
from __future__ import annotations

import re


def parse(text: str) -> dict:
    macros = {}
    cur = pin = None
    layer = None
    section = None
    for raw in text.splitlines():
        t = raw.strip().rstrip(";").split()
        if not t:
            continue
        if t[0] == "MACRO":
            cur = {"pins": {}, "obs": {}, "size": None, "class": None, "site": None, "use": {}}
            macros[t[1]] = cur
            section = None
        elif cur is None:
            continue
        elif t[0] == "SIZE":
            cur["size"] = (float(t[1]), float(t[3]))
        elif t[0] == "CLASS" and pin is None and section is None:
            cur["class"] = " ".join(t[1:])
        elif t[0] == "SITE":
            cur["site"] = t[1]
        elif t[0] == "PIN":
            pin = t[1]
            cur["pins"][pin] = {}
            section = "pin"
        elif t[0] == "USE" and pin:
            cur["use"][pin] = t[1]
        elif t[0] == "OBS":
            section = "obs"
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT":
            r = tuple(float(v) for v in t[1:5])
            tgt = cur["pins"][pin] if section == "pin" else cur["obs"]
            tgt.setdefault(layer, []).append(r)
        elif t[0] == "END":
            if len(t) > 1 and t[1] == pin:
                pin = None
                section = None
            elif len(t) > 1 and t[1] in macros:
                cur = None
                section = None
    return macros
