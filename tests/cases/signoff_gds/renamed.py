# Deliberate test bug: writes a damaged copy of a layout, for a gate test.
# The design cell is renamed (default: upper case, PTAT_CORE). The gates
# compare the top cell's name exactly as the cell given, so every gate must
# refuse it (top_cell).
from __future__ import annotations

from pathlib import Path

from _common import CELL, cli, read, write


def damage(src: Path, dst: Path, name: str = CELL.upper()) -> Path:
    ly = read(src)
    ly.cell(CELL).name = name
    return write(ly, dst)


if __name__ == "__main__":
    cli(damage)
