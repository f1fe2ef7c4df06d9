"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Two gaps in the ring's left side, each bridged by a strip: one with Activ
at the kit's minimum width (Act_a), the other one grid (5 nm) narrower.
The narrow one is the upper gap: two_slivers_low drawn the other way
round (its code, with the narrow strip at the upper gap). The check must
fail on ring_width, at the narrow strip.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import two_slivers_low as base  # noqa: E402

EXPECT_OK = False
EXPECT_FAILED = {"ring_width"}
NARROW = "high"


def damage(src, dst):
    return base.damage(src, dst, narrow_at=NARROW)


def narrow_y_um(src):
    """The height span (um) of the narrow strip's gap, for the test."""
    return base.narrow_y_um(src, narrow_at=NARROW)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
