"""Deliberate damage case for a test (tests/test_ring.py), not a product switch.

The decoy described in item 10 of the issue "Gate repairs". A new closed
p+ tap ring (Activ, pSD, contacts, Metal1) is drawn around the CA array and
the further caps (CG, CF, CS): its left side is the old ring's right side
carried up past the array, its bottom side the old ring's bottom side
carried right past the cell (between the landings and the channel, where no
Metal1 runs). The old ring's top side is removed, leaving it open as a U
beside the switches, and the vc label is moved onto a CA unit. A check that
trusts the label finds a closed ring around 'vc' and a MIM under it. By
connectivity the switched node is still C1 and the switches, and no closed
ring holds them: the check must fail on ring_open.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcase as rc  # noqa: E402
import klayout.db as db  # noqa: E402

EXPECT_OK = False
EXPECT_FAILED = {"ring_open"}


def damage(src, dst):
    c = rc.open_clean(src)
    w, e = c.w, c.psd_e

    cell = c.top.bbox()
    xr = cell.right + rc.um(1.0)                        # new right side
    yt = cell.top + rc.um(1.0)                          # new top side
    x0 = c.ring.right - w                               # old right side, carried up
    yb = c.ring.bottom                                  # old bottom side, carried right
    rc.tap_band(c, db.Box(c.ring.right, yb, xr + w, yb + w))                 # bottom side
    rc.tap_band(c, db.Box(xr, yb, xr + w, yt + w))                           # right side
    rc.tap_band(c, db.Box(x0, yt, xr + w, yt + w))                           # top side
    rc.tap_band(c, db.Box(x0, c.ring.top - w, c.ring.right, yt))             # left side
    # open the old ring: its top side goes, up to the old right side
    rc.cut(c, db.Box(c.ring.left - e - rc.um(0.2), c.ring.top - w - e, x0, c.ring.top + e))
    # the vc label onto the CA unit farthest from C1
    cas = [i for i in rc.insts(c, "cmim") if not rc.in_hole(c, i)]
    ca = max(cas, key=lambda i: (i.bbox().center().x + i.bbox().center().y))
    for li, sh in rc.texts(c, "vc"):
        sh.text = db.Text("vc", db.Trans(ca.bbox().center() - db.Point(0, 0)))
    return rc.write(c, dst)


if __name__ == "__main__":
    damage(Path(sys.argv[1]), Path(sys.argv[2]))
