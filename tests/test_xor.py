"""No cell of ours is a kit cell: the XOR of Activ, GatPoly and Metal1 against every kit standard
and IO cell, in each of the eight orientations and at any offset (ixshift.verify.kit).

Shared case c-xor-moved (tests/fixtures/c-xor-moved, as taken from ../shared/cases): the kit's
sg13g2_inv_1 flattened under names of ours as drawn, moved up 0.63 um, moved right 0.48 um and
mirrored in x within its box; each must be found.  The XOR used to align origins only and found
the first alone."""
from __future__ import annotations

import klayout.db as db
import pytest

from ixshift import template as T
from ixshift.verify import kit as K
from ixshift.verify.arrays import Lib

INV = "sg13g2_inv_1"
NAND3 = "sg13g2_nand3_1"


@pytest.fixture(scope="module")
def kit_ly():
    ly = db.Layout()
    ly.read(str(K.KIT_GDS[0]))
    return ly


@pytest.fixture(scope="module")
def io_ly():
    ly = db.Layout()
    ly.read(str(K.KIT_GDS[1]))
    return ly


def place(ly: db.Layout, name: str, src: db.Cell, t: db.DTrans) -> db.Cell:
    """`src` (a kit cell) flattened into a new cell `name` of `ly`, placed by `t` (um)."""
    c = ly.create_cell(name)
    tmp = ly.create_cell(name + "_src")
    tmp.copy_tree(src)
    c.insert(db.DCellInstArray(tmp.cell_index(), t))
    c.flatten(True)
    return c


def new_layout(dbu: float = 0.001) -> db.Layout:
    ly = db.Layout()
    ly.dbu = dbu
    return ly


def pairs(found):
    return {(a, b) for a, b, _ in found}


def kinds(found):
    """(ours, kit cell, "equal" or "devices") of each pair found, in order."""
    return [(a, b, how.split(" ")[0]) for a, b, how in found]


def test_no_cell_equals_a_kit_cell(lib_designs):
    ds, _ = lib_designs
    lib = Lib(ds)
    found, n = K.xor_against_kit(lib.layout, [d.circuit.name for d in ds])
    assert n == len(ds) * len(K._kit_cells(lib.layout.dbu)) and n >= 100 * len(ds)
    assert found == []


def test_shared_case_moved_copies_are_found(kit_ly, lib_designs):
    """c-xor-moved: the four placements of sg13g2_inv_1 (a 1.44 um wide cell) are each found
    equal to it, and a cell of the library in the same layout is not."""
    ds, _ = lib_designs
    lib = Lib(ds)
    ly = lib.layout
    w = 1.44
    cases = {"ixs_verbatim": db.DTrans(), "ixs_up": db.DTrans(0, 0.63), "ixs_right": db.DTrans(0.48, 0),
             "ixs_mirrored": db.DTrans(w, 0) * db.DTrans(db.DTrans.M90)}
    for name, t in cases.items():
        place(ly, name, kit_ly.cell(INV), t)
    ours = ds[0].circuit.name
    found, _ = K.xor_against_kit(ly, [*cases, ours])
    assert pairs(found) == {(name, INV) for name in cases}
    assert {k for _, _, k in kinds(found)} == {"equal"}


@pytest.mark.parametrize("rot,mirror", [(r, m) for m in (False, True) for r in range(4)])
def test_each_orientation_at_an_offset_off_the_grid(kit_ly, rot, mirror):
    """sg13g2_a21oi_1 (no symmetry) in each orientation, moved by an offset of odd database
    units: equal, at the placement used."""
    ly = new_layout()
    t = db.DTrans(rot, mirror, 12.345, -6.789)
    place(ly, "ixs_turned", kit_ly.cell("sg13g2_a21oi_1"), t)
    found, _ = K.xor_against_kit(ly, ["ixs_turned"])
    assert pairs(found) == {("ixs_turned", "sg13g2_a21oi_1")}
    assert found[0][2] == f"equal at {t}"


def changed(cell: db.Cell, ly: db.Layout, layer: str, pick, how: str) -> None:
    """One polygon of `layer` in `cell` (the first `pick` accepts) 1 database unit wider on its
    right ("grow") or moved 1 database unit right ("shift", the same area): the smallest
    changes a shape can have."""
    li = ly.layer(*T.LAYERS[layer])
    polys = list(db.Region(cell.shapes(li)).merged().each())
    i = next(k for k, p in enumerate(polys) if pick(p))
    b = polys[i].bbox()
    if how == "grow":
        polys.append(db.Polygon(db.Box(b.right - 1, b.bottom, b.right + 1, b.top)))
    else:
        polys[i] = polys[i].moved(1, 0)
    cell.shapes(li).clear()
    for p in polys:
        cell.shapes(li).insert(p)


def device_activ(ly, cell):
    poly = db.Region(cell.shapes(ly.layer(*T.LAYERS["GatPoly"])))
    return lambda p: not (db.Region(p) & poly).is_empty()


def inner_poly(ly, cell):
    """A gate poly that sets neither side of the GatPoly bounding box: moving it leaves the
    alignment as it is, so the GatPoly term alone sees it."""
    box = db.Region(cell.shapes(ly.layer(*T.LAYERS["GatPoly"]))).bbox()
    return lambda p: box.left < p.bbox().left and p.bbox().right < box.right


def tap_activ(ly, cell):
    dev = device_activ(ly, cell)
    return lambda p: not dev(p)


@pytest.mark.parametrize("how", ["grow", "shift"])
@pytest.mark.parametrize("layer,which,expect", [
    ("Activ", device_activ, None),          # a transistor's diffusion: neither equal nor its devices
    ("GatPoly", inner_poly, None),
    ("Activ", tap_activ, "devices"),        # a tap's diffusion under the rail: the devices are as drawn
    ("Metal1", lambda ly, c: (lambda p: True), "devices"),
    (None, None, "equal"),                  # unchanged
])
def test_one_layer_one_database_unit_off(kit_ly, layer, which, expect, how):
    """Each term of the verdict apart: the moved copy with one shape of one layer 1 database unit
    wider or moved by 1 database unit, the others as drawn.  Equal needs all three layers; the
    devices need GatPoly and the Activ it crosses.  sg13g2_nand3_1: three gate polys, the middle
    one inside the box of all."""
    ly = new_layout()
    c = place(ly, "ixs_touched", kit_ly.cell(NAND3), db.DTrans(0.48, 0.63))
    if layer:
        changed(c, ly, layer, which(ly, c), how)
    found, _ = K.xor_against_kit(ly, ["ixs_touched"])
    if expect is None:
        assert found == []
    else:
        assert kinds(found) == [("ixs_touched", NAND3, expect)]


def test_devices_of_a_kit_cell_beside_ours_with_rails_redrawn(kit_ly, lib_designs):
    """sg13g2_nand2_1 turned 180 degrees beside a cell of ours in one cell, its Metal1 replaced by
    one rail of our row height: found by its devices."""
    ds, _ = lib_designs
    lib = Lib(ds)
    ly = lib.layout
    ours = ly.cell(ds[0].circuit.name)
    c = place(ly, "ixs_beside", kit_ly.cell("sg13g2_nand2_1"), db.DTrans(2, False, 20.0, 5.04))
    m1 = ly.layer(*T.LAYERS["Metal1"])
    c.shapes(m1).clear()
    c.shapes(m1).insert(db.DBox(0, -0.155, 30, 0.155))
    c.insert(db.DCellInstArray(ours.cell_index(), db.DTrans()))
    found, _ = K.xor_against_kit(ly, ["ixs_beside", ours.name])
    assert kinds(found) == [("ixs_beside", "sg13g2_nand2_1", "devices")]


@pytest.mark.parametrize("first", [True, False])
def test_one_copy_among_many_cells_each_order(kit_ly, io_ly, lib_designs, first):
    """One copy among the library's cells, first or last in the list, and copies of the first
    and of the last kit cell compared (a standard cell, an IO cell): each copy is found equal to
    its kit cell, and no cell of ours is found.  (The IO cell also holds the devices of the kit
    cells it instances, e.g. its clamps: found as well.)"""
    ds, _ = lib_designs
    lib = Lib(ds)
    ly = lib.layout
    kits = K._kit_cells(ly.dbu)
    head = kits[0].name
    tail = [k.name for k in kits if k.name.startswith("sg13g2_")][-1]
    assert kit_ly.has_cell(head) and io_ly.has_cell(tail)
    place(ly, "ixs_head", kit_ly.cell(head), db.DTrans(0, 0.63))
    place(ly, "ixs_tail", io_ly.cell(tail), db.DTrans(db.DTrans.M0))
    names = [d.circuit.name for d in ds]
    names = ["ixs_head", *names, "ixs_tail"] if first else [*names, "ixs_tail", "ixs_head"]
    found, _ = K.xor_against_kit(ly, names)
    equal = {(a, b) for a, b, k in kinds(found) if k == "equal"}
    assert equal == {("ixs_head", head), ("ixs_tail", tail)}
    assert {a for a, _, _ in found} == {"ixs_head", "ixs_tail"}


def test_a_kit_library_missing_or_garbled_raises(kit_ly, tmp_path):
    ly = new_layout()
    place(ly, "ixs_copied", kit_ly.cell(INV), db.DTrans())
    with pytest.raises(FileNotFoundError):
        K.xor_against_kit(ly, ["ixs_copied"], [K.KIT_GDS[0], tmp_path / "nokit.gds"])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    with pytest.raises(Exception):
        K.xor_against_kit(ly, ["ixs_copied"], [K.KIT_GDS[0], garbled])
    empty = tmp_path / "empty.gds"
    new_layout().write(str(empty))
    with pytest.raises(RuntimeError, match="holds no cell"):
        K.xor_against_kit(ly, ["ixs_copied"], [K.KIT_GDS[0], empty])


def test_a_name_not_in_the_layout_raises(kit_ly):
    ly = new_layout()
    place(ly, "ixs_copied", kit_ly.cell(INV), db.DTrans())
    with pytest.raises(KeyError):
        K.xor_against_kit(ly, ["ixs_copied", "ixs_absent"])


def test_a_layout_in_other_database_units(kit_ly):
    """Our layout at 0.5 nm units holding the kit cell moved: found (the kit's shapes are scaled
    into our units before the comparison)."""
    ly = new_layout(0.0005)
    place(ly, "ixs_fine", kit_ly.cell(INV), db.DTrans(0.48, 0.63))
    found, _ = K.xor_against_kit(ly, ["ixs_fine"])
    assert pairs(found) == {("ixs_fine", INV)}
