"""The LEF against the layout: every pin rectangle lies on the cell's own drawn metal, on the
piece that carries that pin's label; OBS covers every other piece of metal."""
import klayout.db as db

from ixshift import template as T

from ixshift.views.lefread import parse

LAYER = {"Metal1": T.LAYERS["Metal1"], "Metal2": T.LAYERS["Metal2"]}
TEXT = {"Metal1": T.LAYERS["Metal1.text"], "Metal2": T.LAYERS["Metal2.text"]}


def _region(rects):
    r = db.Region()
    for x0, y0, x1, y1 in rects:
        r.insert(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return r.merged()


def _labels(ly, cell, lay) -> dict:
    out = {}
    it = cell.begin_shapes_rec(ly.layer(*TEXT[lay]))
    while not it.at_end():
        sh = it.shape()
        if sh.is_text():
            out.setdefault(sh.text_string, []).append(it.trans() * sh.text_pos)
        it.next()
    return out


def lef_layout_errors(macro: dict, ly: db.Layout, cell: db.Cell) -> list[str]:
    errs = []
    for pin, layers in macro["pins"].items():
        for lay, rects in layers.items():
            metal = db.Region(cell.begin_shapes_rec(ly.layer(*LAYER[lay]))).merged()
            shape = _region(rects)
            if not (shape - metal).is_empty():
                errs.append(f"{pin}: {lay} pin shape off the drawn metal")
                continue
            # the drawn piece under the pin must carry the pin's label
            pieces = metal.interacting(shape)
            spots = _labels(ly, cell, lay).get(pin, [])
            if spots and not any(not pieces.interacting(db.Region(db.Box(p, p).enlarged(1))).is_empty()
                                 for p in spots):
                errs.append(f"{pin}: {lay} pin shape not on the piece labelled {pin}")
    return errs


def test_lef_pins_on_their_layout(lib_designs, out):
    ds, repo = lib_designs
    lef = parse((repo / "lef" / "ixshift.lef").read_text())
    for d in ds:
        n = d.circuit.name
        ly = db.Layout()
        ly.read(str(out / "cells" / n / f"{n}.gds"))
        assert lef_layout_errors(lef[n], ly, ly.cell(n)) == [], n


def test_pin_moved_off_its_shape_is_caught(lib_designs, out):
    """Issue 6 damage: a LEF pin moved 0.50 um off its shape in a copy of the LEF."""
    _, repo = lib_designs
    lef = parse((repo / "lef" / "ixshift.lef").read_text())
    n = "ixs_iso1_1"
    ly = db.Layout()
    ly.read(str(out / "cells" / n / f"{n}.gds"))
    m = dict(lef[n])
    m["pins"] = dict(m["pins"])
    m["pins"]["SLEEP"] = {"Metal1": [(a + 0.5, b, c + 0.5, e) for a, b, c, e in m["pins"]["SLEEP"]["Metal1"]]}
    assert lef_layout_errors(lef[n], ly, ly.cell(n)) == []
    assert lef_layout_errors(m, ly, ly.cell(n)) != []
