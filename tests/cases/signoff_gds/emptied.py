# Deliberate test bug: writes a damaged copy of a layout, for a gate test.
# The design cell is emptied (every shape and instance removed) and the cells
# it used are deleted, so the file holds one empty cell named ptat_ref.
# Every gate must refuse it (no_devices).
from __future__ import annotations

from pathlib import Path

from _common import CELL, cli, read, write


def damage(src: Path, dst: Path) -> Path:
    ly = read(src)
    design = ly.cell(CELL)
    design.clear()
    for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() != design.cell_index()]:
        ly.delete_cell(ci)
    return write(ly, dst)


if __name__ == "__main__":
    cli(damage)
