"""LEF: the template's SITE and one MACRO per cell, pins taken from the cell's net shapes."""
from __future__ import annotations

import klayout.db as db

from .. import template as T

U = T.DBU
# VDDH is a pin on its Metal2 track only; every other pin on Metal1 only.  A pin net's shapes
# on the other layer (VDDH straps, the Metal2 of an input crossing the VSS rail) are OBS.
PIN_LAYERS = {"VDDH": ("Metal2",)}
DEFAULT_PIN_LAYERS = ("Metal1",)


def rects(region: db.Region) -> list[db.Box]:
    out = []
    for poly in region.merged().each():
        for tr in poly.decompose_trapezoids(0):
            out.append(tr.bbox())
    return out


def _r(b: db.Box) -> str:
    return f"RECT {b.left * U:.3f} {b.bottom * U:.3f} {b.right * U:.3f} {b.top * U:.3f} ;"


def site_lef() -> str:
    return (f"SITE {T.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY X Y ;\n"
            f"  SIZE {T.SITE_W * U:.3f} BY {T.ROW_H * U:.3f} ;\nEND {T.SITE_NAME}\n")


def macro_lef(d) -> str:
    cv = d.canvas
    cls = {"CORE": "CORE", "TIE": "CORE TIEHIGH" if d.req.function == "tiehi" else "CORE TIELOW",
           "WELLTAP": "CORE WELLTAP", "SPACER": "CORE SPACER"}[d.kind]
    if d.req.function == "decap":
        cls = "CORE SPACER"
    L = [f"MACRO {cv.name}", f"  CLASS {cls} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cv.name} 0 0 ;",
         f"  SIZE {cv.width * U:.3f} BY {cv.height * U:.3f} ;", "  SYMMETRY X Y ;",
         f"  SITE {T.SITE_NAME} ;"]
    pin_nets = set(d.circuit.pins)
    for p in d.circuit.pins:
        use = d.use.get(p, "SIGNAL")
        L.append(f"  PIN {p}")
        if use == "SIGNAL":
            L.append(f"    DIRECTION {d.pins.get(p, 'INOUT')} ;")
        else:
            L.append("    DIRECTION INOUT ;")
        L.append(f"    USE {use} ;")
        if p in ("VDD", "VSS", "VDDH"):      # rails and the VDDH track; not a ring's SUB legs
            L.append("    SHAPE ABUTMENT ;")
        L.append("    PORT")
        for layer in PIN_LAYERS.get(p, DEFAULT_PIN_LAYERS):
            bs = rects(cv.region(layer, p))
            if bs:
                L.append(f"      LAYER {layer} ;")
                L += [f"        {_r(b)}" for b in bs]
        L.append("    END")
        L.append(f"  END {p}")
    L.append("  OBS")
    for layer in ("Metal1", "Metal2"):
        r = db.Region()
        for (lay, net), boxes in cv.shapes.items():
            if lay == layer and (net not in pin_nets or layer not in PIN_LAYERS.get(net, DEFAULT_PIN_LAYERS)):
                for b in boxes:
                    r.insert(b)
        bs = rects(r)
        if bs:
            L.append(f"    LAYER {layer} ;")
            L += [f"      {_r(b)}" for b in bs]
    L.append("  END")
    L.append(f"END {cv.name}")
    return "\n".join(L) + "\n"


def library_lef(designs) -> str:
    head = "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n"
    body = site_lef() + "\n" + "\n".join(macro_lef(d) for d in designs)
    return head + body + "\nEND LIBRARY\n"
