# Deliberate test bug: writes a damaged copy of a layout, for a gate test.
# One device more or one less than the design's, one step past the device
# count on each side:
#   change=extra_gate   one more one-finger nmosHV instance (the 0.5/0.5 um
#                       switch cell), placed right of the design
#   change=missing_mim  one cmim unit less (the CA unit at the top right)
# Every gate must refuse it (device_count).
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from _common import CELL, cli, read, write


def damage(src: Path, dst: Path, change: str = "extra_gate") -> Path:
    ly = read(src)
    design = ly.cell(CELL)
    insts = list(design.each_inst())
    if change == "extra_gate":
        # the smallest nmosHV cell: a one-finger switch
        nmos = min((i for i in insts if i.cell.name.startswith("nmosHV")),
                   key=lambda i: i.cell.bbox().area())
        x = design.dbbox().right + 5.0
        design.insert(db.DCellInstArray(nmos.cell.cell_index(), db.DTrans(db.DVector(x, 0.0))))
    elif change == "missing_mim":
        caps = [i for i in insts if i.cell.name.startswith("cmim")]
        last = max(caps, key=lambda i: (i.dbbox().top, i.dbbox().right))
        design.erase(last)
    else:
        raise ValueError(f"unknown change {change!r}")
    return write(ly, dst)


if __name__ == "__main__":
    cli(damage)
