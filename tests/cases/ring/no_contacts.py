"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Removes every contact on the ring. Its Activ is then joined to nothing,
so it floats as well: the check must fail on ring_contacts (and ring_vss).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402
import klayout.db as db  # noqa: E402

EXPECT_OK = False
EXPECT_FAILED = {"ring_contacts", "ring_vss"}


def damage(src, dst):
    c = rc.open_clean(src)
    shapes = c.top.shapes(rc.layer(c.ly, "Cont"))
    keep = db.Region(shapes).not_interacting(db.Region(c.poly))
    shapes.clear()
    shapes.insert(keep)
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
