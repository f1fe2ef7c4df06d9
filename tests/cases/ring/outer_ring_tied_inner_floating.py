"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Two closed rings around the switched node, with the tie the other way round
from outer_ring: the outer ring (as outer_ring) is tied to vss by a via
stack on its top side and a Metal5 bar down to the cap array's Metal5
(the bottom plates), and the inner ring is left floating (as
ring_floating). The ring judged is the innermost one that holds C1 and the
switches, so the check must fail on ring_vss; a check that judged the
outer ring would pass this copy (and outer_ring tells the two apart in
the other order).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402
import klayout.db as db  # noqa: E402
import outer_ring  # noqa: E402

EXPECT_OK = False
EXPECT_FAILED = {"ring_vss"}


def damage(src, dst):
    c = rc.open_clean(src)
    cell = c.top.bbox()
    outer_ring.outer_ring(c)
    rc.isolate_ring(c)
    # the left Metal5 strap of the cap array (vss), the highest one at the left
    m5 = [b for b in rc.top_boxes(c, "Metal5") if b.top >= cell.top - rc.um(1.0)]
    strap = min(m5, key=lambda b: b.left)
    x = strap.center().x
    b = cell.enlarged(rc.um(2.0), rc.um(2.0))
    y = b.top - c.w // 2                          # centre of the outer top side
    half, cut = rc.um(0.3), rc.um(0.1)
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        rc.add(c, metal, db.Box(x - half, y - half, x + half, y + half))
    for via in ("Via1", "Via2", "Via3", "Via4"):
        rc.add(c, via, db.Box(x - cut, y - cut, x + cut, y + cut))
    rc.add(c, "Metal5", db.Box(strap.left, strap.top - rc.um(1.0), strap.right, y))
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
