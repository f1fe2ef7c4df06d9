# Deliberate test bug: writes a damaged copy of a layout, for a gate test.
# A layout file with no cell at all (the clean layout is read only for its
# database unit). Every gate must refuse it (top_cell).
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from _common import cli, read, write


def damage(src: Path, dst: Path) -> Path:
    ly = db.Layout()
    ly.dbu = read(src).dbu
    return write(ly, dst)


if __name__ == "__main__":
    cli(damage)
