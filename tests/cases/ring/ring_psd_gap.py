"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Removes pSD from the middle of the ring's left side (Activ, contacts and
Metal1 kept): there the Activ is n+, not a p+ tap, so the tap ring is
open. The check must fail on ring_open.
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
    e = c.psd_e
    rc.cut(c, db.Box(c.ring.left - e - rc.um(0.2), rc.gap_y(c, 0.3),
                     c.ring.left + c.w + e, rc.gap_y(c, 0.7)), ("pSD",))
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
