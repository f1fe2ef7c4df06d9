"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Adds a second closed p+ tap ring (Activ, pSD, contacts, Metal1, the old
ring's width) around the whole cell, 2 um outside it, joined to nothing.
The ring around the switched node is the innermost one and is unchanged:
the check must pass (an outer ring is allowed).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402
import klayout.db as db  # noqa: E402

EXPECT_OK = True
EXPECT_FAILED = set()


def outer_ring(c):
    b = c.top.bbox().enlarged(rc.um(2.0), rc.um(2.0))
    w = c.w
    for side in (db.Box(b.left, b.bottom, b.right, b.bottom + w), db.Box(b.left, b.top - w, b.right, b.top),
                 db.Box(b.left, b.bottom, b.left + w, b.top), db.Box(b.right - w, b.bottom, b.right, b.top)):
        rc.tap_band(c, side)


def damage(src, dst):
    c = rc.open_clean(src)
    outer_ring(c)
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
