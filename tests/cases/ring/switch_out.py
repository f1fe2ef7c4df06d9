"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

Moves the leftmost switch (M8) out of the ring, to the left, and keeps it
wired: the top cell is flattened, every shape in a window around M8 (above
the ring's bottom side, below the vc bus) is moved, a Via1 and a Metal2 bar
join its vc drain to the vc route inside the ring, and a Metal1 bar joins
its source to the ring. Its gate line (phi2) is left cut at the window's
lower edge. The check must fail on switch_outside, and on node_outside for
the switched net's shapes that left with it.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402
import klayout.db as db  # noqa: E402

EXPECT_OK = False
EXPECT_FAILED = {"node_outside", "switch_outside"}


def damage(src, dst):
    c = rc.open_clean(src)
    sw = rc.switch_insts(c)
    m8 = sw[0].bbox()
    act = sw[0].cell.bbox_per_layer(rc.layer(c.ly, "Activ")).transformed(sw[0].trans)
    # lowest Metal1/Metal2 of the top cell above M8's active, over its columns
    above = [b for n in ("Metal1", "Metal2") for b in rc.top_boxes(c, n)
             if b.bottom > act.top and b.left < m8.right and b.right > m8.left]
    yt = min(b.bottom for b in above) - 50
    yb = c.ring.bottom + c.w + 50
    win = db.Box(m8.left, yb, m8.right, yt)
    dx = -((m8.right - c.ring.left) + rc.um(2.5)) // 5 * 5
    c.top.flatten(-1, True)
    wreg = db.Region(win)
    moved = {}
    for li in c.ly.layer_indices():
        shapes = c.top.shapes(li)
        r = db.Region(shapes)
        if (r & wreg).is_empty():
            continue
        inside = (r & wreg).moved(dx, 0)
        texts = [sh.text for sh in shapes.each() if sh.is_text()]
        shapes.clear()
        shapes.insert((r - wreg) + inside)
        for t in texts:
            shapes.insert(t)
        moved[li] = inside
    m1 = moved[rc.layer(c.ly, "Metal1")]
    top_edge = db.Region(db.Box(win.left + dx, yt - 1, win.right + dx, yt + 1))
    bot_edge = db.Region(db.Box(win.left + dx, yb - 1, win.right + dx, yb + 1))
    drain = m1.interacting(top_edge).bbox()     # vc strip, cut at the window's top
    source = m1.interacting(bot_edge).bbox()    # vss strip, cut at the window's bottom
    assert not drain.empty() and not source.empty() and drain.left > source.left
    # vc: Metal1 up, Via1, Metal2 bar right to the vc Metal2 route
    xc, yv = drain.center().x, yt + rc.um(0.2)
    rc.add(c, "Metal1", db.Box(drain.left, yt - rc.um(0.1), drain.right, yv + rc.um(0.155)))
    rc.add(c, "Metal1", db.Box(xc - rc.um(0.155), yv - rc.um(0.155), xc + rc.um(0.155), yv + rc.um(0.155)))
    rc.add(c, "Via1", db.Box(xc - rc.um(0.095), yv - rc.um(0.095), xc + rc.um(0.095), yv + rc.um(0.095)))
    bar = db.Box(xc - rc.um(0.155), yv - rc.um(0.155), act.left + rc.um(0.3), yv + rc.um(0.155))
    m2 = db.Region(c.top.shapes(rc.layer(c.ly, "Metal2")))
    assert not m2.interacting(db.Region(db.Box(bar.right - 10, bar.bottom, bar.right, bar.top))).is_empty(), \
        "the vc Metal2 route is not where the bar ends"
    rc.add(c, "Metal2", bar)
    # vss: Metal1 down to the ring's bottom side level, then right into the ring
    rc.add(c, "Metal1", db.Box(source.left, c.ring.bottom, source.right, yb + rc.um(0.1)))
    rc.add(c, "Metal1", db.Box(source.left, c.ring.bottom, c.ring.left + c.w // 2, c.ring.bottom + c.w))
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
