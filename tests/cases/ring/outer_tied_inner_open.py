"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

As outer_ring_tied_inner_floating (an outer closed ring tied to vss through
the cap array's Metal5, the inner ring's links cut), and the inner ring
also cut open by a gap one grid long. The outer ring is then the innermost
closed ring around the switched node; it is tied to vss, wide enough,
covered by Metal1 and contacted, so the check must pass. This shows that
the outer ring of outer_ring_tied_inner_floating is a good ring on its
own: that case fails only because the inner ring is judged.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402
import outer_ring_tied_inner_floating as tied  # noqa: E402

EXPECT_OK = True
EXPECT_FAILED = set()


def damage(src, dst):
    tied.damage(src, dst)
    c = rc.open_clean(src)                 # the inner ring's place, from the clean layout
    y = rc.gap_y(c, 0.6)
    grid = rc.um(rc.rules()["grid"])
    d = rc.open_any(dst)
    rc.cut(d, rc.left_gap_box(c, y, grid))
    return rc.write(d, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
