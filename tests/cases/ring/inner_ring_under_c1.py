"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Adds a small closed p+ tap ring (5 um, the ring's width, Activ, pSD,
contacts, Metal1, joined to nothing) inside the guard ring's hole, under
the middle of C1. Its hole touches C1 but does not hold C1 and the
switches; the ring judged is still the innermost one that holds them all
(the unchanged guard ring), so the check must pass.
"""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402

EXPECT_OK = True
EXPECT_FAILED = set()


def damage(src, dst):
    c = rc.open_clean(src)
    m = rc.c1_inst(c).bbox().center()
    s, w = rc.um(5.0), c.w
    x0, y0 = m.x - s // 2 // 5 * 5, m.y - s // 2 // 5 * 5
    for side in (db.Box(x0, y0, x0 + s, y0 + w), db.Box(x0, y0 + s - w, x0 + s, y0 + s),
                 db.Box(x0, y0, x0 + w, y0 + s), db.Box(x0 + s - w, y0, x0 + s, y0 + s)):
        rc.tap_band(c, side)
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
