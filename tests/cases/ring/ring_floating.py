"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Leaves the ring floating: every Metal1 link to it (the bottom-plate via
stacks, the switch sources, the link to the NMOS tap strip) is cut 0.3 um
from the ring and the Via1 on it removed. The ring keeps its contacts and
its Metal1 band. Only ring_vss must fail.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402

EXPECT_OK = False
EXPECT_FAILED = {"ring_vss"}


def damage(src, dst):
    c = rc.open_clean(src)
    rc.isolate_ring(c)
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
