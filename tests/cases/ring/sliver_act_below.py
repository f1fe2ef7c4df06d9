"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

As sliver_at_min, but the Activ strip one grid (5 nm) narrower than the
kit's Activ minimum width (Act_a); Metal1 stays at its minimum (M1_a) and
covers it. Only ring_width must fail.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402

EXPECT_OK = False
EXPECT_FAILED = {"ring_width"}


def damage(src, dst):
    c = rc.open_clean(src)
    r = rc.rules()
    act, m1, grid = rc.um(r["Act_a"]), rc.um(r["M1_a"]), rc.um(r["grid"])
    gap = rc.left_gap(c, rc.gap_y(c, 0.6), rc.um(1.0))
    rc.sliver(c, gap, act_w=act - grid, m1_w=m1, m1_left=(m1 - act) // 2 // 5 * 5)
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
