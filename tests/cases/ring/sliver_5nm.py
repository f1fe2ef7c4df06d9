"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Bridges a 1 um gap in the ring's left side with a 5 nm wide strip of
Activ, pSD and Metal1: the tap polygon is closed again, but by a sliver far
below the kit's Activ minimum width (and Metal1 far below its own). The
check must fail on ring_width and ring_metal1.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402

EXPECT_OK = False
EXPECT_FAILED = {"ring_metal1", "ring_width"}


def damage(src, dst):
    c = rc.open_clean(src)
    gap = rc.left_gap(c, rc.gap_y(c, 0.6), rc.um(1.0))
    rc.sliver(c, gap, act_w=5, m1_w=5, psd_w=5)
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
