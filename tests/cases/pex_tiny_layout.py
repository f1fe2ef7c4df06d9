"""Tiny test layout for the extraction tests (a KLayout script, test input).

Run as
    KLAYOUT_PATH=<kit>/libs.tech/klayout klayout -zz \
        -rd out=<file.gds> [-rd tap=1] [-rd pmos=1] [-rd ng=2] [-rd skip=d] \
        [-rd m5plate=1] \
        -r pex_tiny_layout.py

Cell `pex_tiny`, drawn only from IHP's SG13_dev PCells plus plain wiring:
  - nmosHV w=4u l=4u (ng=1 by default); source strip labelled `vss`, drain
    strip `d`; a poly bar with one contact and a Metal1 pad labelled `g`
    (the PCell draws no gate contact);
  - cmim w=10u l=10u; TopMetal1 (top plate) labelled `top`, Metal5
    (bottom plate) labelled `bot`;
  - with tap=1 also a ptap1 tied to `vss` by Metal1 (then the substrate is
    the vss net; without it the bulk is the extractor's substrate node);
  - with pmos=1 also a pmosHV w=4u l=4u (source `vdd`, drain `dp`, gate
    pad `gp`) and an ntap1 in the same NWell tied to `vdd`.
Ports (labels on the datatype-25 label layers): vss d g top bot, with
pmos=1 also vdd dp gp.
Options: ng (gate fingers of the NMOS, 1 or 2: a poly bar joins the
fingers, a Metal1 bar below joins the two sources), skip (comma-separated
labels left out), m5plate (a Metal5 plate over the cmim's bottom plate).
"""
import pya

# KLayout passes -rd values as globals.
OUT = globals().get("out", "pex_tiny.gds")
TAP = str(globals().get("tap", "0")) not in ("0", "", "false", "False")
TECH = globals().get("tech", "sg13g2")
LIB = globals().get("lib", "SG13_dev")
NG = int(globals().get("ng", "1"))
PMOS = str(globals().get("pmos", "0")) not in ("0", "", "false", "False")
M5PLATE = str(globals().get("m5plate", "0")) not in ("0", "", "false", "False")
SKIP = set(str(globals().get("skip", "")).split(","))  # labels to leave out

ly = pya.Layout()
ly.technology_name = TECH
ly.dbu = 0.001
top = ly.create_cell("pex_tiny")


def layer(num, dt):
    return ly.layer(num, dt)


def pcell(name, params):
    cell = ly.create_cell(name, LIB, params)
    if cell is None:
        raise SystemExit(f"PCell {name} not found in library {LIB}")
    return cell


def box(num, dt, x1, y1, x2, y2):
    top.shapes(layer(num, dt)).insert(pya.Box(x1, y1, x2, y2))


def label(num, text, x, y):
    if text in SKIP:
        return
    top.shapes(layer(num, 25)).insert(pya.Text(text, pya.Trans(x, y)))


M1, GATPOLY, CONT, M5, TM1 = 8, 5, 6, 67, 126

# NMOS at the origin (ng=1: Activ 0..4680 x 0..4000 dbu, poly 340..4340 in
# x, source Metal1 strip x 70..230, drain strip x 4450..4610). The finger
# geometry is read back from the PCell so that ng=2 is wired the same way.
if NG not in (1, 2):
    raise SystemExit("ng must be 1 or 2 (one drain strip)")
nmos = pcell("nmosHV", {"w": "4u", "l": "4u", "ng": NG})
top.insert(pya.CellInstArray(nmos.cell_index(), pya.Trans(0, 0)))
polys = sorted((s.shape().box for s in nmos.begin_shapes_rec(layer(GATPOLY, 0))),
               key=lambda b: b.left)
strips = sorted((s.shape().box for s in nmos.begin_shapes_rec(layer(M1, 0))),
                key=lambda b: b.left)
ptop = max(b.top for b in polys)
# Gate: a poly bar over the finger ends joins the fingers; one contact and a
# Metal1 pad on it, above the first finger.
gx = (polys[0].left + polys[0].right) // 2
box(GATPOLY, 0, polys[0].left, ptop, polys[-1].right, ptop + 700)
box(CONT, 0, gx - 80, ptop + 270, gx + 80, ptop + 430)
box(M1, 0, gx - 300, ptop + 200, gx + 300, ptop + 700)
label(M1, "g", gx, ptop + 450)
# Sources are the even strips; with ng=2 a Metal1 bar below joins them.
sources, drains = strips[0::2], strips[1::2]
if len(sources) > 1:
    for b in sources:
        box(M1, 0, b.left, -900, b.right, b.bottom)
    box(M1, 0, sources[0].left, -900, sources[-1].right, -600)
label(M1, "vss", sources[0].center().x, sources[0].center().y)
label(M1, "d", drains[0].center().x, drains[0].center().y)

# MIM capacitor to the right (bottom plate Metal5 reaches 600 nm out).
cx = nmos.bbox().right + 2050
cmim = pcell("cmim", {"w": "10u", "l": "10u"})
top.insert(pya.CellInstArray(cmim.cell_index(), pya.Trans(cx, 0)))
label(TM1, "top", cx + 5000, 5000)
label(M5, "bot", cx - 400, 5000)

if M5PLATE:
    # A Metal5 plate in the top cell over the cmim's own Metal5 (a bottom
    # plate drawn twice). The kit's LVS deck says this layout matches
    # tests/cases/kpex/pex_tiny.cdl (tests/test_extract.py,
    # test_m5plate_layout_matches_in_kit_lvs); kpex 0.6.12 extracts it with
    # no cap_cmim, a plain capacitor between the plates instead
    # (test_dropped_mim_is_caught).
    box(M5, 0, cx - 1000, -1000, cx + 11000, 11000)

if PMOS:
    # pmosHV above the NMOS (NWell -620..5300 x 7380..12620), gate pad on
    # top, and an ntap1 to its left whose NWell joins the PMOS's; the ntap
    # is tied to the source strip, labelled vdd.
    y0 = 8000
    pmos = pcell("pmosHV", {"w": "4u", "l": "4u", "ng": 1})
    top.insert(pya.CellInstArray(pmos.cell_index(), pya.Trans(0, y0)))
    box(GATPOLY, 0, 1990, y0 + 4180, 2690, y0 + 4880)
    box(CONT, 0, 2260, y0 + 4450, 2420, y0 + 4610)
    box(M1, 0, 2040, y0 + 4380, 2640, y0 + 4880)
    label(M1, "gp", 2340, y0 + 4630)
    label(M1, "vdd", 150, y0 + 2000)
    label(M1, "dp", 4530, y0 + 2000)
    ntap = pcell("ntap1", {})
    top.insert(pya.CellInstArray(ntap.cell_index(), pya.Trans(-1500, y0)))
    box(M1, 0, -1360, y0 + 140, 230, y0 + 640)

if TAP:
    ptap = pcell("ptap1", {})
    top.insert(pya.CellInstArray(ptap.cell_index(), pya.Trans(-1500, 0)))
    # ptap Metal1 is x -1360..-860, y 140..640; bridge it to the source strip.
    box(M1, 0, -1360, 140, 230, 640)

ly.write(OUT)
print(f"wrote {OUT} (cell pex_tiny, tap={int(TAP)}, pmos={int(PMOS)}, ng={NG})")
