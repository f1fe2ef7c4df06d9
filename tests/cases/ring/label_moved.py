"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Moves the vc text onto a CA unit, outside the ring. The ring check reads
no label and the geometry is unchanged: it must still pass.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402
import klayout.db as db  # noqa: E402

EXPECT_OK = True
EXPECT_FAILED = set()


def damage(src, dst):
    c = rc.open_clean(src)
    cas = [i for i in rc.insts(c, "cmim") if not rc.in_hole(c, i)]
    ca = max(cas, key=lambda i: (i.bbox().center().x + i.bbox().center().y))
    found = rc.texts(c, "vc")
    assert found, "the clean layout has a vc text"
    for li, sh in found:
        sh.text = db.Text("vc", db.Trans(ca.bbox().center() - db.Point(0, 0)))
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
