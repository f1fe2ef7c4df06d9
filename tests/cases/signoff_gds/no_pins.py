# Deliberate test bug: writes a damaged copy of a layout, for a gate test.
# Every pin shape (datatype 2 of each metal, kit.PIN_LAYERS) is deleted; the
# labels and every drawn shape stay. DRC, LVS and the ring check do not read
# pins and pass it; klayout-pex then joins each port to its net's own node,
# and the extraction's port check (extract.port_pin_problems) must refuse it.
from __future__ import annotations

from pathlib import Path

from _common import CELL, cli, read, write

PIN_LAYERS = ((8, 2), (10, 2), (30, 2), (50, 2), (67, 2), (126, 2))


def damage(src: Path, dst: Path) -> Path:
    ly = read(src)
    design = ly.cell(CELL)
    removed = 0
    for ln, dt in PIN_LAYERS:
        li = ly.find_layer(ln, dt)
        if li is not None:
            removed += design.shapes(li).size()
            design.shapes(li).clear()
    if removed == 0:
        raise SystemExit("no pin shape to delete: the clean layout has none")
    return write(ly, dst)


if __name__ == "__main__":
    cli(damage)
