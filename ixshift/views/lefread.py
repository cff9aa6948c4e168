"""A small LEF reader (macros with size, pins (layer -> rects) and OBS) and the on-grid Via1
access-point count of a pin.  Shared by tests/test_lef.py, tests/test_faults.py and the
unit-count sweep (ixshift/reports/sweep.py), so the sweep counts exactly what the tests assert."""
from __future__ import annotations

import re

import klayout.db as db

from .. import template as T

M2_SPACE = 210   # Metal2 space (Mn.b 0.21)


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


def _region(rects):
    r = db.Region()
    for x0, y0, x1, y1 in rects:
        r.insert(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return r.merged()


def access_points(macro, pin, offset=T.M2_OFFSET):
    """Via1 sites (x on a Metal2 track, y on a Metal1 track) whose Metal1 enclosure lies in
    the pin and whose Metal2 landing keeps Metal2 space to every other Metal2 shape."""
    w, h = (round(v * 1000) for v in macro["size"])
    shape = _region(macro["pins"][pin].get("Metal1", []))
    m2_other = _region(macro["obs"].get("Metal2", []))
    for p, layers in macro["pins"].items():
        if p != pin:
            m2_other += _region(layers.get("Metal2", []))
    pts = []
    for k in range(w // T.M2_PITCH + 1):
        x = offset + k * T.M2_PITCH
        if x >= w:
            break
        for j in range(1, h // T.M1_PITCH):
            y = j * T.M1_PITCH
            encl = [db.Box(x - 105, y - 145, x + 105, y + 145), db.Box(x - 145, y - 105, x + 145, y + 105)]
            if not any((db.Region(b) - shape).is_empty() for b in encl):
                continue
            m2 = db.Region(db.Box(x - 100, y - 145, x + 100, y + 145))
            if not (m2.sized(M2_SPACE - 1) & m2_other).is_empty():
                continue
            pts.append((x, y))
    return pts
