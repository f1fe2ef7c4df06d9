"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Removes the ring's Metal1 (and the contacts under it) over 1 um of its left
side; the Activ and pSD stay, so the tap ring is closed and still tied
through the rest. Only ring_metal1 must fail.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402
import klayout.db as db  # noqa: E402

EXPECT_OK = False
EXPECT_FAILED = {"ring_metal1"}


def damage(src, dst):
    c = rc.open_clean(src)
    y = rc.gap_y(c, 0.6)
    rc.cut(c, db.Box(c.ring.left - rc.um(0.2), y, c.ring.left + c.w + rc.um(0.2), y + rc.um(1.0)),
           layers=("Metal1", "Cont"))
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
