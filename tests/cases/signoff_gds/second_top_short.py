# Deliberate test bug: writes a damaged copy of a layout, for a gate test.
# Beside the design, the file gets a second top cell, ptat_ref_short: a copy
# of the design's whole hierarchy with a Metal1 box over its full width that
# shorts every Metal1 net it crosses. Every gate must refuse the file
# (second_top_cell).
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from _common import CELL, METAL1, cli, read, write


def damage(src: Path, dst: Path) -> Path:
    ly = read(src)
    design = ly.cell(CELL)
    copy = ly.create_cell(CELL + "_short")
    copy.copy_tree(design)
    box = design.dbbox()
    y = box.bottom + 0.25 * box.height()
    copy.shapes(ly.layer(*METAL1)).insert(db.DBox(box.left, y, box.right, y + 1.0))
    return write(ly, dst)


if __name__ == "__main__":
    cli(damage)
