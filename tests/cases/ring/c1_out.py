"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Moves C1 (its cmim instance) out of the ring, to the left, and keeps it
wired: a TopMetal1 strap joins its top plate to the vc landing inside the
ring, a Metal5 strap joins its bottom plate to the vss plates. The switched
node is still C1's top plate and the four switches; C1 is outside the ring's
hole, and so is the strap of the switched net: the check must fail on
c1_outside and node_outside.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402
import klayout.db as db  # noqa: E402

EXPECT_OK = False
EXPECT_FAILED = {"c1_outside", "node_outside"}


def damage(src, dst):
    c = rc.open_clean(src)
    inst = rc.c1_inst(c)
    cell = inst.cell
    tm_old = cell.bbox_per_layer(rc.layer(c.ly, "TopMetal1")).transformed(inst.trans)
    m5_old = cell.bbox_per_layer(rc.layer(c.ly, "Metal5")).transformed(inst.trans)
    tongue = [b for b in rc.top_boxes(c, "TopMetal1") if b.overlaps(tm_old)]
    assert len(tongue) == 1, "the vc landing tongue should overlap C1's plate"
    tongue = tongue[0]
    dx = -(m5_old.width() + (m5_old.left - c.ring.left) + rc.um(6.0)) // 5 * 5
    inst.transform(db.Trans(db.Vector(dx, 0)))
    tm_new, m5_new = tm_old.moved(dx, 0), m5_old.moved(dx, 0)
    rc.add(c, "TopMetal1", db.Box(tm_new.right - rc.um(1.0), tm_old.bottom, tongue.right, tongue.top))
    yc = m5_old.center().y
    rc.add(c, "Metal5", db.Box(m5_new.right - rc.um(1.0), yc - rc.um(1.0),
                               m5_old.left + rc.um(0.3), yc + rc.um(1.0)))
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
