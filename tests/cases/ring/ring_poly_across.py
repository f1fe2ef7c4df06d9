"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Lays a 0.5 um GatPoly strip across the ring's left side (Activ, pSD,
contacts under it removed, Metal1 kept): under the poly the Activ is a
channel, not diffusion, so the tap ring is open. The check must fail on
ring_open.
"""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402

EXPECT_OK = False
EXPECT_FAILED = {"ring_open"}


def damage(src, dst):
    c = rc.open_clean(src)
    y = rc.gap_y(c, 0.5)
    strip = db.Box(c.ring.left - rc.um(0.4), y, c.ring.left + c.w + rc.um(0.4), y + rc.um(0.5))
    rc.cut(c, strip.enlarged(rc.um(0.1), rc.um(0.1)), ("Cont",))
    rc.add(c, "GatPoly", strip)
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
