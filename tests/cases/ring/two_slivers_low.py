"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Two gaps in the ring's left side, each bridged by a strip: one with Activ
at the kit's minimum width (Act_a), the other one grid (5 nm) narrower.
The narrow one is the lower gap (two_slivers_low/high swap them). The
check must fail on ring_width, at the narrow strip.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402

EXPECT_OK = False
EXPECT_FAILED = {"ring_width"}
NARROW = "low"


def damage(src, dst, narrow_at=None):
    narrow_at = narrow_at or NARROW
    c = rc.open_clean(src)
    r = rc.rules()
    act, m1, grid = rc.um(r["Act_a"]), rc.um(r["M1_a"]), rc.um(r["grid"])
    low = rc.left_gap(c, rc.gap_y(c, 0.3), rc.um(1.0))
    high = rc.left_gap(c, rc.gap_y(c, 0.7), rc.um(1.0))
    for gap, narrow in ((low, narrow_at == "low"), (high, narrow_at == "high")):
        rc.sliver(c, gap, act_w=act - grid if narrow else act, m1_w=m1,
                  m1_left=(m1 - act) // 2 // 5 * 5)
    return rc.write(c, dst)


def narrow_y_um(src, narrow_at=None):
    """The height span (um) of the narrow strip's gap, for the test."""
    narrow_at = narrow_at or NARROW
    c = rc.open_clean(src)
    y = rc.gap_y(c, 0.3 if narrow_at == "low" else 0.7)
    return (y / 1000, (y + rc.um(1.0)) / 1000)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
