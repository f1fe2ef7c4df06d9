"""Helpers for the deliberate damage cases of the guard-ring check test.

The case scripts beside this file are test inputs, not product switches:
each reads the clean ptat_ref layout, damages a copy on purpose and writes
it, so that tests/test_ring.py can require the ring check's verdict on it.
This module finds the drawn features in the clean layout by geometry
(the tap ring, C1's cmim instance, the switch instances, a text) and edits
the shapes of the top cell. All lengths are in database units (1 nm).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ifnano import kit, ptat_ref

CUT_LAYERS = ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "Vmim")
RING_LAYERS = ("Activ", "pSD", "Cont", "Metal1")


@dataclass
class Clean:
    """The clean layout opened for editing, and its features."""
    ly: db.Layout
    top: db.Cell
    ring: db.Box          # outer box of the tap ring (Activ)
    hole: db.Box          # its hole
    w: int                # ring width
    psd_e: int            # pSD enclosure of the ring Activ
    poly: db.Polygon      # the tap ring polygon


def layer(ly: db.Layout, name: str) -> int:
    return ly.layer(*kit.DRAW_LAYERS[name])


def um(v: float) -> int:
    return int(round(v * 1000))


def open_clean(src: Path, cell: str = ptat_ref.CELL) -> Clean:
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(cell)

    def reg(name):
        return db.Region(top.begin_shapes_rec(layer(ly, name))).merged()

    tap = ((reg("Activ") & reg("pSD")) - reg("NWell") - reg("GatPoly")).merged()
    rings = [p for p in tap.each() if p.holes() == 1]
    assert len(rings) == 1, f"the clean layout should hold one closed tap ring, found {len(rings)}"
    poly = rings[0]
    hole = db.Polygon(list(poly.each_point_hole(0))).bbox()
    outer = poly.bbox()
    psd = reg("pSD").interacting(db.Region(poly)).bbox()
    return Clean(ly, top, outer, hole, hole.left - outer.left, outer.left - psd.left, poly)


def open_any(src: Path, cell: str = ptat_ref.CELL) -> Clean:
    """A layout opened for editing without looking for its ring (for a
    second edit of an already damaged copy); only ly and top are set."""
    ly = db.Layout()
    ly.read(str(src))
    return Clean(ly, ly.cell(cell), db.Box(), db.Box(), 0, 0, db.Polygon())


def cut(c: Clean, box: db.Box, layers=RING_LAYERS) -> None:
    """Remove the top cell's shapes in `box`: cut layers lose every cut that
    touches the box, the other layers are clipped."""
    area = db.Region(box)
    for name in layers:
        li = layer(c.ly, name)
        shapes = c.top.shapes(li)
        r = db.Region(shapes)
        r = r.not_interacting(area) if name in CUT_LAYERS else r - area
        shapes.clear()
        shapes.insert(r)


def add(c: Clean, name: str, box: db.Box) -> None:
    c.top.shapes(layer(c.ly, name)).insert(box)


def tap_band(c: Clean, box: db.Box, metal1: bool = True, contacts: bool = True) -> None:
    """A p+ tap band like the ring's: Activ, pSD around it, contacts, Metal1."""
    e = c.psd_e
    add(c, "Activ", box)
    add(c, "pSD", box.enlarged(e, e))
    if metal1:
        add(c, "Metal1", box)
    if contacts:
        size, space, inset = um(0.16), um(0.20), um(0.07)
        x = box.left + inset
        while x + size <= box.right - inset:
            y = box.bottom + inset
            while y + size <= box.top - inset:
                add(c, "Cont", db.Box(x, y, x + size, y + size))
                y += size + space
            x += size + space


def insts(c: Clean, pcell: str):
    return [i for i in c.top.each_inst() if i.cell.name.split("$")[0] == pcell]


def in_hole(c: Clean, inst) -> bool:
    return c.hole.contains(inst.bbox().center())


def c1_inst(c: Clean):
    found = [i for i in insts(c, kit.PCELL_CMIM) if in_hole(c, i)]
    assert len(found) == 1, "the clean layout should hold one cmim inside the ring"
    return found[0]


def switch_insts(c: Clean):
    """The MOS instances inside the ring, left to right."""
    found = [i for i in insts(c, kit.PCELL_NMOS) + insts(c, kit.PCELL_PMOS) if in_hole(c, i)]
    return sorted(found, key=lambda i: i.bbox().left)


def texts(c: Clean, string: str):
    """(layer index, shape) of every text `string` in the top cell."""
    out = []
    for li in c.ly.layer_indices():
        for sh in c.top.shapes(li).each():
            if sh.is_text() and sh.text_string == string:
                out.append((li, sh))
    return out


def write(c: Clean, dst: Path) -> Path:
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    c.ly.write(str(dst))
    return dst


def rules() -> dict:
    """The kit's rule values (µm), as the ring check reads them."""
    import json
    return json.loads(kit.tech_rules_json().read_text())["drc_rules"]


def left_gap_box(c: Clean, y: int, length: int) -> db.Box:
    """The box across the ring's left side (with its pSD), from y to y + length."""
    e = c.psd_e
    return db.Box(c.ring.left - e - um(0.2), y, c.ring.left + c.w + e, y + length)


def left_gap(c: Clean, y: int, length: int) -> db.Box:
    """Cut the ring's left side (Activ, pSD, contacts, Metal1) across, from
    y to y + length; returns the cut box."""
    box = left_gap_box(c, y, length)
    cut(c, box)
    return box


def sliver(c: Clean, gap: db.Box, act_w: int, m1_w: int, psd_w: int | None = None,
           m1_left: int = 0) -> None:
    """Bridge a gap of the left side with a vertical strip: Activ act_w
    wide, pSD psd_w wide (default: the ring's enclosure on each side) and
    Metal1 m1_w wide starting m1_left left of the Activ, each reaching
    0.3 µm into the ring on both ends."""
    x = c.ring.left + (c.w - act_w) // 2 // 5 * 5
    y1, y2 = gap.bottom - um(0.3), gap.top + um(0.3)
    add(c, "Activ", db.Box(x, y1, x + act_w, y2))
    if psd_w is None:
        add(c, "pSD", db.Box(x - c.psd_e, y1, x + act_w + c.psd_e, y2))
    else:
        add(c, "pSD", db.Box(x, y1, x + psd_w, y2))
    add(c, "Metal1", db.Box(x - m1_left, y1, x - m1_left + m1_w, y2))


def gap_y(c: Clean, frac: float) -> int:
    """A height on the left side, frac of the way up the hole, on grid."""
    return int(c.hole.bottom + frac * c.hole.height()) // 5 * 5


def top_boxes(c: Clean, name: str):
    """Bounding boxes of the top cell's own shapes on a layer."""
    return [sh.bbox() for sh in c.top.shapes(layer(c.ly, name)).each() if not sh.is_text()]


def isolate_ring(c: Clean, space: int = 300) -> None:
    """Cut every Metal1 link to the ring and the vias on it: Metal1 within
    `space` of the ring is removed except the ring's own band, and Via1
    on or near the ring goes. The ring keeps its contacts and Metal1."""
    ring = db.Region(c.poly)
    near = ring.sized(space)
    m1 = c.top.shapes(layer(c.ly, "Metal1"))
    r = (db.Region(m1) - near) + ring
    m1.clear()
    m1.insert(r)
    v1 = c.top.shapes(layer(c.ly, "Via1"))
    r = db.Region(v1).not_interacting(near)
    v1.clear()
    v1.insert(r)
