"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Places a copy of the whole cell (a new cell holding the same instances and
shapes) inside it, 200 um to the right: two nets of the layout then have
the switched node's terminal count, and the check cannot tell which one is
the design's. It must fail on switched_node.
"""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402

EXPECT_OK = False
EXPECT_FAILED = {"switched_node"}


def damage(src, dst):
    c = rc.open_clean(src)
    copy = c.ly.create_cell("ptat_ref_copy")
    copy.copy_tree(c.top)
    c.top.insert(db.CellInstArray(copy.cell_index(), db.Trans(db.Vector(rc.um(200.0), 0))))
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
