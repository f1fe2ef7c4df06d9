# Deliberate test bug: writes a damaged copy of a layout, for a gate test.
# The copy's only top cell is a wrapper that holds the design (an instance of
# ptat_ref) and a 0.1 um wide Metal1 sliver, outside the design's bounding
# box, or inside it with inside=1. Every gate must refuse it (top_cell).
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from _common import CELL, METAL1, cli, read, write

WRAPPER = "ptat_ref_wrapper"


def damage(src: Path, dst: Path, inside: str = "0") -> Path:
    ly = read(src)
    design = ly.cell(CELL)
    wrap = ly.create_cell(WRAPPER)
    wrap.insert(db.CellInstArray(design.cell_index(), db.Trans()))
    box = design.dbbox()
    if inside == "1":
        x, y = box.center().x, box.center().y
    else:
        x, y = box.right + 5.0, box.center().y
    wrap.shapes(ly.layer(*METAL1)).insert(db.DBox(x, y, x + 0.1, y + 2.0))
    return write(ly, dst)


if __name__ == "__main__":
    cli(damage)
