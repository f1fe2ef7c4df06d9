"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Extends the switched node out of the ring: a Metal2 stub from the vc
Metal2 route runs left across the ring's left side to 2 um outside it.
C1, the switches and the ring are unchanged: only node_outside must fail.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402
import klayout.db as db  # noqa: E402

EXPECT_OK = False
EXPECT_FAILED = {"node_outside"}


def damage(src, dst):
    c = rc.open_clean(src)
    m2 = [b for b in rc.top_boxes(c, "Metal2") if c.hole.contains(b.center())]
    route = max(m2, key=lambda b: b.width())          # the vc route over the switches
    rc.add(c, "Metal2", db.Box(c.ring.left - rc.um(2.0), route.bottom, route.left + rc.um(0.3), route.top))
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
