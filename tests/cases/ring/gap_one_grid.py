"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Cuts the ring's left side across with a gap one grid (5 nm) long in Activ,
pSD, contacts and Metal1: the tap ring is open. The check must fail on
ring_open.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402

EXPECT_OK = False
EXPECT_FAILED = {"ring_open"}


def damage(src, dst):
    c = rc.open_clean(src)
    grid = rc.um(rc.rules()["grid"])
    rc.left_gap(c, rc.gap_y(c, 0.6), grid)
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
