"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Removes the vc text. The ring check reads no label: it must still pass.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402

EXPECT_OK = True
EXPECT_FAILED = set()


def damage(src, dst):
    c = rc.open_clean(src)
    found = rc.texts(c, "vc")
    assert found, "the clean layout has a vc text"
    for li, sh in found:
        c.top.shapes(li).erase(sh)
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
