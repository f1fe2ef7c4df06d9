"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

As outer_ring (a second closed ring around the cell, joined to nothing),
and the inner ring cut open by a gap one grid long (as gap_one_grid). The
outer ring is then the innermost closed ring around the switched node, and
it floats: the check must fail on ring_vss.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402
import outer_ring  # noqa: E402

EXPECT_OK = False
EXPECT_FAILED = {"ring_vss"}


def damage(src, dst):
    c = rc.open_clean(src)
    outer_ring.outer_ring(c)
    rc.left_gap(c, rc.gap_y(c, 0.6), rc.um(rc.rules()["grid"]))
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
