"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Carries C1's TopMetal1 plate (the switched node) out across the ring's left
side: a 2 um TopMetal1 strip from the plate to 2 um outside the ring. C1's
MIM stays inside the hole, its plate does not: the check must fail on
c1_outside and node_outside.
"""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402

EXPECT_OK = False
EXPECT_FAILED = {"c1_outside", "node_outside"}


def damage(src, dst):
    c = rc.open_clean(src)
    b = rc.c1_inst(c).bbox()
    y = b.center().y // 5 * 5
    rc.add(c, "TopMetal1", db.Box(c.ring.left - rc.um(2.0), y - rc.um(1.0), b.left + rc.um(3.0), y + rc.um(1.0)))
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
