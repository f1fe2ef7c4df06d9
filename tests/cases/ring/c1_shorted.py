"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Shorts C1's plates: a Metal5 bar joins the vc landing's Metal5 island to
C1's bottom plate (vss). No net then has the switched node's terminals
(one MIM top plate, four switch sources/drains and nothing else): the check
must fail on switched_node.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402
import klayout.db as db  # noqa: E402

EXPECT_OK = False
EXPECT_FAILED = {"switched_node"}


def damage(src, dst):
    c = rc.open_clean(src)
    inst = rc.c1_inst(c)
    mim = inst.cell.bbox_per_layer(rc.layer(c.ly, "MIM")).transformed(inst.trans)
    islands = [b for b in rc.top_boxes(c, "Metal5")
               if c.hole.contains(b.center()) and b.top < mim.bottom and b.left < mim.right]
    assert islands, "no Metal5 landing island below C1"
    isl = max(islands, key=lambda b: b.top)
    rc.add(c, "Metal5", db.Box(isl.left, isl.top - rc.um(0.1), isl.right, mim.bottom + rc.um(0.5)))
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
