# Deliberate test bug: writes a damaged copy of a layout, for a gate test.
# The design cell is renamed ptat_ref_design and placed in a new top cell
# that takes the name ptat_ref, beside a 0.1 um wide Metal1 sliver inside
# the design's bounding box. The file's one top cell is named as the design
# and holds its devices, so the design check passes it and the gates judge
# the whole top cell: DRC must find the sliver (Metal1 minimum width).
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from _common import CELL, METAL1, cli, read, write


def damage(src: Path, dst: Path) -> Path:
    ly = read(src)
    design = ly.cell(CELL)
    design.name = CELL + "_design"
    wrap = ly.create_cell(CELL)
    wrap.insert(db.CellInstArray(design.cell_index(), db.Trans()))
    box = design.dbbox()
    # a free spot: between the two upper rows of cmim units' top plates is
    # TopMetal1 only; Metal1 there touches nothing of the design
    x, y = box.center().x, box.top - 13.0
    wrap.shapes(ly.layer(*METAL1)).insert(db.DBox(x, y, x + 0.1, y + 2.0))
    return write(ly, dst)


if __name__ == "__main__":
    cli(damage)
