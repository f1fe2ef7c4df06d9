"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Bridges a 1 um gap in the ring's left side with a strip of Activ exactly
the kit's Activ minimum width (Act_a), pSD around it, and Metal1 exactly the
Metal1 minimum width (M1_a) over it. Both at their limits: the check must pass.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402

EXPECT_OK = True
EXPECT_FAILED = set()


def damage(src, dst):
    c = rc.open_clean(src)
    r = rc.rules()
    act, m1 = rc.um(r["Act_a"]), rc.um(r["M1_a"])
    gap = rc.left_gap(c, rc.gap_y(c, 0.6), rc.um(1.0))
    rc.sliver(c, gap, act_w=act, m1_w=m1, m1_left=(m1 - act) // 2 // 5 * 5)
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
