"""Every generated GDS keeps the row template's offsets (ixshift/template.py)."""
import klayout.db as db
import pytest

from ixshift import template as T


def bands(cell_h, supply):
    """(supply, flip, yoff) of each band of a cell, as the template defines them."""
    if cell_h == T.ROW_H:
        return [(supply, False, 0)]
    assert cell_h == 2 * T.ROW_H
    return [("lv", True, 0), ("hv", False, T.ROW_H)]


def box(flip, yoff, x0, y0, x1, y1):
    f = (lambda y: yoff + T.ROW_H - y) if flip else (lambda y: yoff + y)
    a, b = sorted((f(y0), f(y1)))
    return db.Region(db.Box(x0, a, x1, b))


def layer(ly, c, name):
    return db.Region(c.begin_shapes_rec(ly.layer(*T.LAYERS[name]))).merged()


def test_offsets_of_every_cell(lib_designs, out):
    ds, _ = lib_designs
    checked = 0
    for d in ds:
        n = d.circuit.name
        ly = db.Layout()
        ly.read(str(out / "cells" / n / f"{n}.gds"))
        c = ly.cell(n)
        w, h = d.canvas.width, d.canvas.height
        assert w % T.SITE_W == 0, n
        pr = layer(ly, c, "prBoundary")
        assert pr.bbox() == db.Box(0, 0, w, h), n
        m1, m2 = layer(ly, c, "Metal1"), layer(ly, c, "Metal2")
        nw, psd, tgo = layer(ly, c, "NWell"), layer(ly, c, "pSD"), layer(ly, c, "ThickGateOx")
        cellbox = db.Region(db.Box(0, 0, w, h))
        ring = ring_columns(w, h) if d.req.guard_ring else db.Region()
        if d.req.guard_ring:
            check_ring(ly, c, n, w, h, psd, tgo, ring)
            psd = psd - ring
        for supply, flip, yoff in bands(h, d.req.supply):
            band = box(flip, yoff, 0, 0, w, T.ROW_H)
            # rails on Metal1, centred on the row edges
            for y in (0, T.ROW_H):
                rail = box(flip, yoff, 0, y - T.RAIL_HW, w, y + T.RAIL_HW)
                assert (rail - m1).is_empty(), (n, "rail", y)
            # NWell edge and pSD edge at their fixed offsets, across the whole width
            want_nw = box(flip, yoff, 0, T.NWELL_Y0[supply], w, T.ROW_H)
            assert ((nw & band) ^ want_nw).is_empty(), (n, "NWell")
            psd_y0 = T.TAP_PSD_Y0[supply] if d.kind == "WELLTAP" else T.PSD_Y0[supply]
            want_psd = box(flip, yoff, 0, psd_y0, w, T.PSD_Y1[supply])
            assert (want_psd - psd).is_empty(), (n, "pSD band")
            tie = T.PTAP_Y0[supply] - T.PTAP_PSD + T.PTAP_PSD_H
            below = box(flip, yoff, 0, 0, w, T.PSD_Y0[supply]) - (box(flip, yoff, 0, 0, w, tie) if d.kind == "WELLTAP" else db.Region())
            assert (psd & below).is_empty(), (n, "pSD below its edge")
            # the kit's cells reach past a shared edge (KIT_* in the template): our pSD keeps
            # clear of their n+ tie on a 1.2 V VDD edge, and of their pSD on every VSS edge
            above = box(flip, yoff, 0, T.PSD_Y1[supply], w, T.ROW_H)
            assert (psd & above).is_empty(), (n, "pSD above its edge")
            if d.kind == "WELLTAP":
                assert (psd & box(flip, yoff, 0, 0, w, T.KIT_VSS_PSD + 310)).is_empty(), (n, "tap pSD at the VSS edge")
            if supply == "hv" and d.req.guard_ring:
                want = (box(flip, yoff, T.RING_TGO_X, T.TGO_Y0, w - T.RING_TGO_X, T.ROW_H)
                        + box(flip, yoff, 0, T.RING_TGO_Y, w, T.ROW_H))
                assert (want - tgo).is_empty(), (n, "TGO of a ring cell")
            if supply == "hv":
                if not d.req.guard_ring:
                    assert (box(flip, yoff, 0, T.TGO_Y0, w, T.ROW_H) - tgo).is_empty(), (n, "TGO")
                assert (tgo & box(flip, yoff, 0, 0, w, T.TGO_Y0)).is_empty(), (n, "TGO below its edge")
                vddh = box(flip, yoff, 0, T.VDDH_Y0, w, T.VDDH_Y1)
                assert (vddh - m2).is_empty(), (n, "VDDH track")
            else:
                assert (tgo & band & cellbox).is_empty(), (n, "thick oxide in a 1.2 V band")
        checked += 1
    assert checked == len(ds)


def ring_columns(w, h):
    """Where a ring cell's own pSD may be (besides its bands): the leg columns from the VSS edge
    to the band's pSD edge, and the bar's strip around the VSS edge the ring lies under."""
    r = db.Region()
    x0, x1 = T.RING_X0 - T.RING_PSD, T.RING_X0 + T.RING_W + T.RING_PSD
    for a, b in ((x0, x1), (w - x1, w - x0)):
        for supply, flip, yoff in bands(h, "hv"):
            r += box(flip, yoff, a, 0, b, T.PSD_Y0[supply])
    if h == T.ROW_H:
        r += db.Region(db.Box(0, -T.RING_BAR_PSD_OUT, w, T.RING_BAR_PSD_OUT))
    else:
        r += db.Region(db.Box(0, T.ROW_H - T.RING_BAR_PSD_OUT, w, T.ROW_H + T.RING_BAR_PSD_OUT))
    return r.merged()


def check_ring(ly, c, n, w, h, psd, tgo, cols):
    """The ring: p+ Activ in its columns only, under the Substrate marker (exactly), in pSD, out
    of ThickGateOx and NWell, with its own Metal1 pin net."""
    act, sub = layer(ly, c, "Activ"), layer(ly, c, "Substrate")
    ring = act & cols
    assert not ring.is_empty(), (n, "no ring Activ")
    assert (ring ^ sub).is_empty(), (n, "Substrate marker is not the ring")
    assert (ring - psd).is_empty(), (n, "ring Activ outside pSD")
    assert (ring & tgo).is_empty(), (n, "ring Activ under ThickGateOx")
    assert (ring & layer(ly, c, "NWell")).is_empty(), (n, "ring Activ in an NWell")
    assert len(list(ring.each())) == 1, (n, "ring Activ in one piece")
    texts = [s.text.string for li in ly.layer_indexes() for s in c.shapes(li).each() if s.is_text()]
    assert "sub!" in texts and "SUB" in texts, (n, texts)


def test_vddh_never_on_a_metal1_rail(lib_designs, out):
    """VDDH is only on Metal2: no VDDH label on Metal1, and the Metal2 track is its own net."""
    ds, _ = lib_designs
    for d in ds:
        m1_texts = [t for (lay, t, _, _) in d.canvas.labels if lay == "Metal1.text"]
        assert "VDDH" not in m1_texts
        rails = d.canvas.region("Metal1", "VDDH") & db.Region(db.Box(0, T.ROW_H - T.RAIL_HW, d.canvas.width, T.ROW_H + T.RAIL_HW))
        assert rails.is_empty(), d.circuit.name


def test_nw_b1_check_catches_close_wells():
    """Our own NW.b1 check (the kit's deck missed it): a 3.3 V NWell 1.0 um from a 1.2 V one."""
    from ixshift.verify.kit import check_nw_b1
    ly = db.Layout()
    ly.dbu = T.DBU
    top = ly.create_cell("T")
    nw = ly.layer(*T.LAYERS["NWell"])
    top.shapes(nw).insert(db.Box(0, 0, 2000, 2000))
    top.shapes(nw).insert(db.Box(3000, 0, 5000, 2000))
    top.shapes(ly.layer(*T.LAYERS["ThickGateOx"])).insert(db.Box(2900, -100, 5100, 2100))
    assert check_nw_b1(ly, top) == 1
    top.shapes(nw).clear()
    top.shapes(nw).insert(db.Box(0, 0, 2000, 2000))
    top.shapes(nw).insert(db.Box(3800, 0, 5000, 2000))
    assert check_nw_b1(ly, top) == 0


def test_fused_well_check_catches_a_1v2_row_under_a_3v3_row():
    """A 1.2 V row R0 under a 3.3 V row MX share a VDD rail: the wells merge into one polygon.
    check_nw_b1 has no pair to measure (0); check_fused_wells finds the merged well (issue 14)."""
    from ixshift.build import Lib
    from ixshift.cells import generate
    from ixshift.request import make
    from ixshift.verify.kit import check_fused_wells, check_nw_b1
    lib = Lib([generate(make({"function": "inv", "supply": s})) for s in ("lv", "hv")])
    top = lib.layout.create_cell("FUSED")
    lib.place(top, "ixs_lv_inv_1", 0, 0, "R0")
    lib.place(top, "ixs_hv_inv_1", 0, T.ROW_H, "MX")
    assert check_nw_b1(lib.layout, top) == 0
    assert check_fused_wells(lib.layout, top) == 1
    ok = lib.layout.create_cell("APART")        # the legal stack: the 3.3 V row unflipped, VSS shared
    lib.place(ok, "ixs_lv_inv_1", 0, 0, "MX")
    lib.place(ok, "ixs_hv_inv_1", 0, T.ROW_H, "R0")
    assert check_fused_wells(lib.layout, ok) == 0
