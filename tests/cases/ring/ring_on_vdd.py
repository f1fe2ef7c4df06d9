"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Ties the ring to another net: as ring_floating, then a Metal1 bar joins
the ring's right side to the n+ NWell tie of the switch PMOS (vdd) inside
the ring. Only ring_vss must fail.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402
import klayout.db as db  # noqa: E402

EXPECT_OK = False
EXPECT_FAILED = {"ring_vss"}


def damage(src, dst):
    c = rc.open_clean(src)
    rc.isolate_ring(c)

    def reg(name):
        return db.Region(c.top.begin_shapes_rec(rc.layer(c.ly, name))).merged()

    # n+ Activ (no pSD) in NWell inside the ring, away from any gate: the tie
    ntie = ((reg("Activ") - reg("pSD")) & reg("NWell") & db.Region(c.hole)).merged()
    ties = [p.bbox() for p in ntie.not_interacting(reg("GatPoly")).each()]
    assert ties, "no NWell tie found inside the ring"
    t = max(ties, key=lambda b: b.left)          # the tie right of the switches
    yc = t.center().y
    rc.add(c, "Metal1", db.Box(t.left, yc - rc.um(0.15), c.ring.right - c.w // 2, yc + rc.um(0.15)))
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
