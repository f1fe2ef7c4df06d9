"""KLayout side of the ptat_core layout (run by ifnano.layout_ptat_core).

Run as  klayout -zz -rd cfg=<config.json> -r klayout_ptat_core.py
with KLAYOUT_PATH pointing at the kit's libs.tech/klayout (SG13_dev PCells).

This file cannot import the ifnano package (KLayout runs it with its own
Python); everything it needs comes in the config JSON written by the wrapper:
  params      the parameter object (params.json of ptat_core)
  devices     ptat_core.devices(params): name, kind, nets, sizes (um)
  rules       the kit's DRC rule values (sg13g2_tech_mod.json "drc_rules")
  layers      GDS layer/datatype of each drawn layer, label_layers the
              datatype-25 text layers, pcells the PCell names, out_gds ...
Every device size comes from `devices`; every spacing/width/enclosure from
`rules` (margins are multiples of rule values). The PCells are made first
and measured; every placement and every route is then computed from the
measured geometry (strip and finger positions, active and bounding boxes,
top-plate insets), so no size of the default design is assumed anywhere.

Floorplan (y up):
  cap array (one or two rows of slots, slot = the largest cap side, or wider
      when the switch block needs it): C1 in the bottom-left slot, the CA
      units in row 0 left to right, then row 1 right to left (each CA unit
      then touches another CA unit, so their top plates can be strapped);
      the bottom plates (Metal5, vss) are joined by Metal5 straps in the
      gaps between the MIMs and one strap along the bottom edge;
  below C1, inside one closed p+ guard ring (vss) that runs in the MIM gaps
      around C1: the vc landing (TopMetal1 -> Metal1) and the four switches
      M8 M6 | M7 M9 with the NWell tie of M7/M9 right of M9; the vss strips
      of M8 and M9 run down into the ring's bottom side;
  right of the ring, below the CA units: the vr landing, the NMOS row
      M1 M2 (gates joined by one poly bar below, sources and drains routed
      above), a p+ tap strip (vss), the PMOS row M3 M4 M5 in one NWell
      (gates joined by one poly bar above), the vdd bus on an n+ tap strip
      (and a second n+ tap strip above the row when the row is too tall for
      the latch-up distance rule LU.a).
PCells: nmosHV, pmosHV, cmim. The substrate and NWell ties (guard ring,
tap strips) are drawn here as plain Activ/pSD/Cont/Metal1: the kit's
ptap1/ntap1 PCells carry the "sub!"/"well" recognition texts, and the LVS
deck extracts those as ptap1/ntap1 devices that the netlist does not have.
The MOS PCells draw no gate contact and no bulk tie; all wiring is here.
Where a derived placement cannot be drawn within the rules it checks (MIM
area, LU.a tie distance, room for a landing, a riser or a gate contact), the
script raises ValueError "layout cannot be drawn for these sizes: ..." and
the wrapper reports a failed layout. The sign-off gates judge the rest.
"""
import json
import math

import pya

CFG = json.load(open(globals()["cfg"]))
R = CFG["rules"]
LAYERS = CFG["layers"]
LABELS = CFG["label_layers"]
PCELLS = CFG["pcells"]
DEV = {d["name"]: d for d in CFG["devices"]}
GRID = R["grid"]

# The wiring below is drawn for this topology (ptat_core.devices); a change
# of the generator's connections must show up here, not as an LVS puzzle.
TOPOLOGY = {
    "M1": ({"ng", "vss"}, "ng"), "M2": ({"pg", "vr"}, "ng"),
    "M3": ({"ng", "vdd"}, "pg"), "M4": ({"pg", "vdd"}, "pg"),
    "M5": ({"iref", "vdd"}, "pg"),
    "M6": ({"vr", "vc"}, "phi1"), "M7": ({"vr", "vc"}, "phi1b"),
    "M8": ({"vc", "vss"}, "phi2"), "M9": ({"vc", "vss"}, "phi2b"),
}
for _n, (_sd, _g) in TOPOLOGY.items():
    _nets = DEV[_n]["nets"]
    if {_nets["d"], _nets["s"]} != _sd or _nets["g"] != _g:
        raise ValueError(f"{_n}: connections {_nets} differ from the drawn wiring")
if (DEV["C1"]["nets"]["p"], DEV["CA"]["nets"]["p"]) != ("vc", "vr"):
    raise ValueError("cap connections differ from the drawn wiring")
for _n in ("M1", "M3", "M4", "M5", "M6", "M7", "M8", "M9"):
    if int(DEV[_n]["vals"]["ng"]) != 1 or int(DEV[_n]["vals"]["m"]) != 1:
        raise ValueError(f"{_n}: the layout draws one finger (ng=1, m=1)")
if int(DEV["M2"]["vals"]["m"]) != 1 or int(DEV["C1"]["vals"]["m"]) != 1:
    raise ValueError("M2 and C1 are drawn as one device (m=1)")

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = CFG["tech"]
top = ly.create_cell(CFG["cell"])


# ---------------------------------------------------------------- helpers
def sn(v):
    """Snap a length in um to the drawing grid."""
    return round(round(v / GRID) * GRID, 6)


def up(v):
    """Round a length in um up to the drawing grid."""
    return round(math.ceil(v / GRID - 1e-6) * GRID, 6)


def dn(v):
    """Round a length in um down to the drawing grid."""
    return round(math.floor(v / GRID + 1e-6) * GRID, 6)


def lay(name):
    l, d = LAYERS[name]
    return ly.layer(l, d)


def rect(name, x1, y1, x2, y2, cell=None):
    x1, x2 = sorted((sn(x1), sn(x2)))
    y1, y2 = sorted((sn(y1), sn(y2)))
    (cell or top).shapes(lay(name)).insert(pya.DBox(x1, y1, x2, y2))
    return (x1, y1, x2, y2)


LABELLED = set()


def label(layer_name, text, x, y):
    """Net name text on the layer's datatype-25 label layer, placed on
    metal of that net (the only text the kit's LVS deck and kpex read)."""
    LABELLED.add(text)
    l, d = LABELS[layer_name]
    top.shapes(ly.layer(l, d)).insert(pya.DText(text, pya.DTrans(pya.DVector(sn(x), sn(y)))))


def squares(name, x1, y1, x2, y2, size, space):
    """Fill the box with an array of size x size cuts, centred, on grid."""
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1 + 1e-9))
    ny = max(1, int((y2 - y1 - size) / pitch + 1 + 1e-9))
    ox = sn(x1 + (x2 - x1 - (nx * pitch - space)) / 2)
    oy = sn(y1 + (y2 - y1 - (ny * pitch - space)) / 2)
    boxes = []
    for i in range(nx):
        for j in range(ny):
            boxes.append(rect(name, ox + i * pitch, oy + j * pitch,
                              ox + i * pitch + size, oy + j * pitch + size))
    return boxes


# Cut layers between metal levels: (cut, size, space, lower enclosure, upper
# enclosure). Enclosures are the endcap values, used on all sides.
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = [
    ("Via1", R["V1_a"], R["V1_b1"], R["V1_c1"], R["Vn_c1"]),
    ("Via2", R["Vn_a"], R["Vn_b1"], R["Vn_c1"], R["Vn_c1"]),
    ("Via3", R["Vn_a"], R["Vn_b1"], R["Vn_c1"], R["Vn_c1"]),
    ("Via4", R["Vn_a"], R["Vn_b1"], R["Vn_c1"], R["Vn_c1"]),
    ("TopVia1", R["TV1_a"], R["TV1_b"], R["TV1_c"], R["TV1_d"]),
]
MIN_AREA = {"Metal1": R["M1_d"], "Metal2": R["Mn_d"], "Metal3": R["Mn_d"],
            "Metal4": R["Mn_d"], "Metal5": R["Mn_d"], "TopMetal1": 0.0}


def cut_span(level, n):
    _, a, b, _, _ = CUTS[level]
    return n * a + (n - 1) * b


def pad_half(metal, hw, hh):
    """Half sizes of a pad of half sizes hw, hh grown to the metal's min area."""
    if 4 * hw * hh < MIN_AREA[metal]:
        s = up(math.sqrt(MIN_AREA[metal]) / 2 + GRID)
        hw, hh = max(hw, s), max(hh, s)
    return hw, hh


def pad(metal, cx, cy, hw, hh):
    """A metal pad around (cx, cy) of half sizes hw, hh, grown to min area."""
    hw, hh = pad_half(metal, hw, hh)
    return rect(metal, cx - hw, cy - hh, cx + hw, cy + hh)


def _level_halves(level, nx, ny):
    _, _, _, enc_lo, enc_hi = CUTS[level]
    w, h = cut_span(level, nx), cut_span(level, ny)
    lo = pad_half(METALS[level], up(w / 2 + enc_lo), up(h / 2 + enc_lo))
    hi = pad_half(METALS[level + 1], up(w / 2 + enc_hi), up(h / 2 + enc_hi))
    return lo, hi


def stack(lo, hi, cx, cy, nx=2, ny=2):
    """Vias from metal index lo to hi (0 = Metal1 ... 5 = TopMetal1) at (cx, cy),
    each level an nx x ny array with the metal pads that enclose it."""
    for level in range(lo, hi):
        cut, a, b, _, _ = CUTS[level]
        w, h = cut_span(level, nx), cut_span(level, ny)
        ox, oy = sn(cx - w / 2), sn(cy - h / 2)
        for i in range(nx):
            for j in range(ny):
                rect(cut, ox + i * (a + b), oy + j * (a + b), ox + i * (a + b) + a, oy + j * (a + b) + a)
        (lhw, lhh), (hhw, hhh) = _level_halves(level, nx, ny)
        pad(METALS[level], cx, cy, lhw, lhh)
        pad(METALS[level + 1], cx, cy, hhw, hhh)


def stack_half(lo, hi, nx=2, ny=2):
    """Half width and height of the widest metal pad of a stack."""
    hw = hh = 0.0
    for level in range(lo, hi):
        for w, h in _level_halves(level, nx, ny):
            hw, hh = max(hw, w), max(hh, h)
    return hw, hh


def contacts(x1, y1, x2, y2):
    """Contacts filling the box (box = the area the cuts may occupy)."""
    return squares("Cont", x1, y1, x2, y2, R["Cnt_a"], R["Cnt_b1"])


def um(v):
    """PCell parameter string with its unit (a bare number is metres)."""
    return f"{v:.6g}u"


def need(cond, what):
    """A derived placement that cannot be drawn is an error, not a layout."""
    if not cond:
        raise ValueError(f"layout cannot be drawn for these sizes: {what}")


# ---------------------------------------------------------------- rule-derived sizes
BUS = sn(2 * R["Mn_a"])                  # route width on Metal1..Metal4
SP = sn(2 * R["Mn_b"])                   # spacing between routes
TAP_W = sn(2 * (R["Cnt_a"] + 2 * R["Cnt_c"]))   # guard ring / tap strip Activ width
RING_W = TAP_W
NW_IN = R["NW_c1"]                       # NWell enclosure of HV P+ active
NW_TIE = R["NW_e1"]                      # NWell enclosure of an n+ tie
NW_SP = max(R["NW_d1"], R["NW_f"], R["NW_f1"])  # NWell to N+ active / p+ tap
TAP_CLR = 2 * R["TGO_b"]                 # tap Activ outside a thick-oxide region
RING_CLR = max(R["TGO_b"], NW_SP, SP)    # ring inner edge to a device's box
ROW_GAP = sn(2 * NW_IN)                  # between the actives of a row
ACT_GAP = sn(2 * R["Act_b"] + 2 * R["Cnt_b"])   # active to a neighbour (or tie) active
M5_GAP = R["Mn_f"] + R["Mn_b"]           # island to a wide Metal5 plate
TIE_W = sn(R["Cnt_a"] + 2 * R["Cnt_c"] + 2 * GRID)   # n+ tie of the switch NWell
# gate contact row beyond an active edge: offsets from that edge
GC_C0 = R["Cnt_e"] + R["Cnt_b"]          # contact, near edge
GC_C1 = GC_C0 + R["Cnt_a"]               # contact, far edge
GC_P0, GC_P1 = GC_C0 - R["Cnt_d"], GC_C1 + R["Cnt_d"]    # poly bar
GC_M0, GC_M1 = GC_C0 - R["M1_c1"], GC_C1 + R["M1_c1"]    # Metal1 over the contacts
need(GC_P0 >= R["Gat_d"], "gate poly bar too close to the active")


# ---------------------------------------------------------------- devices
class Mos:
    """A MOS PCell: made and measured first, placed later."""

    def __init__(self, name):
        d = DEV[name]
        self.name, self.kind = name, d["kind"]
        v = d["vals"]
        pcell = PCELLS["nmos"] if d["kind"] == CFG["nmos"] else PCELLS["pmos"]
        self.w, self.l, self.ng = v["w"], v["l"], int(v["ng"])
        cell = ly.create_cell(pcell, CFG["pcell_lib"],
                              {"w": um(self.w), "l": um(self.l), "ng": str(self.ng)})
        if cell is None:
            raise RuntimeError(f"PCell {pcell} not found in {CFG['pcell_lib']}")
        self.cell = cell
        self._m1 = sorted((s.dbbox() for s in cell.shapes(lay("Metal1")).each()),
                          key=lambda b: b.left)
        self._gp = sorted((s.dbbox() for s in cell.shapes(lay("GatPoly")).each()),
                          key=lambda b: b.left)
        self._act = cell.dbbox_per_layer(lay("Activ"))
        self._box = cell.dbbox()
        need(len(self._m1) == self.ng + 1 and len(self._gp) == self.ng,
             f"{name}: PCell has {len(self._m1)} S/D strips and {len(self._gp)} fingers")
        self.placed = False

    # sizes of the unplaced cell
    @property
    def act_w(self):
        return self._act.width()

    @property
    def act_h(self):
        return self._act.height()

    @property
    def left_margin(self):
        """Bounding box beyond the active on the left (TGO, NWell)."""
        return self._act.left - self._box.left

    @property
    def right_margin(self):
        return self._box.right - self._act.right

    @property
    def top_margin(self):
        return self._box.top - self._act.top

    @property
    def bottom_margin(self):
        return self._act.bottom - self._box.bottom

    def place(self, act_left, act_top):
        """Insert the PCell with its active's left edge at act_left and top at act_top."""
        need(not self.placed, f"{self.name} placed twice")
        ox, oy = sn(act_left - self._act.left), sn(act_top - self._act.top)
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(pya.DVector(ox, oy))))
        self.placed = True
        self.bbox = self._box.moved(ox, oy)
        self.act = self._act.moved(ox, oy)
        # S/D strips (x1, x2) and gate fingers (x1, x2), top-cell coordinates
        self.strips = [(b.left + ox, b.right + ox) for b in self._m1]
        self.fingers = [(b.left + ox, b.right + ox) for b in self._gp]
        self.poly_y = (self._gp[0].bottom + oy, self._gp[0].top + oy)
        self.y0, self.y1 = self.act.bottom, self.act.top
        return self

    def sx(self, i):
        a, b = self.strips[i]
        return (a + b) / 2

    def strip_to(self, i, y):
        """Extend S/D strip i (Metal1) from the active edge to y."""
        a, b = self.strips[i]
        if y < self.y0:
            rect("Metal1", a, y, b, self.y0 + R["M1_a"])
        else:
            rect("Metal1", a, self.y1 - R["M1_a"], b, y)

    def strip_via(self, i, yc, nmax=2):
        """Via1 column on strip i centred at yc, as many cuts as fit on the
        strip's height (at least one); returns the pad half sizes."""
        _, a, b, enc, _ = CUTS[0]
        n = max(1, min(nmax, int((self.act_h - 2 * enc + b) / (a + b) + 1e-9)))
        stack(0, 1, self.sx(i), yc, 1, n)
        return stack_half(0, 1, 1, n)


def gate_row(devs, side, keep_out=(), clear=SP):
    """One gate net: a poly bar beyond the actives' edge on `side` (-1 below,
    +1 above) joining every finger of devs, contacts on the fingers' part of
    it, Metal1 over the contacts. keep_out: x intervals of Metal1 that passes
    the row (contacts and the Metal1 stay `clear` away). Returns the Metal1
    box (x1, y1, x2, y2) and the poly bar box."""
    fingers = sorted(f for d in devs for f in d.fingers)
    if side < 0:
        edge = min(d.y0 for d in devs)
        p1, p2 = edge - GC_P1, edge - GC_P0
        c1, c2 = edge - GC_C1, edge - GC_C0
        m1, m2 = edge - GC_M1, edge - GC_M0
    else:
        edge = max(d.y1 for d in devs)
        p1, p2 = edge + GC_P0, edge + GC_P1
        c1, c2 = edge + GC_C0, edge + GC_C1
        m1, m2 = edge + GC_M0, edge + GC_M1
    for d in devs:                      # each finger's poly out to the bar
        for f1, f2 in d.fingers:
            if side < 0:
                rect("GatPoly", f1, p1, f2, d.poly_y[0] + R["Gat_c"] / 2)
            else:
                rect("GatPoly", f1, d.poly_y[1] - R["Gat_c"] / 2, f2, p2)
    poly = rect("GatPoly", fingers[0][0], p1, fingers[-1][1], p2)
    cuts = []
    clear = clear + R["M1_c1"]
    for f1, f2 in fingers:
        x1, x2 = f1 + R["Cnt_d"], f2 - R["Cnt_d"]
        for k1, k2 in keep_out:
            if x1 < k2 + clear and x2 > k1 - clear:      # overlaps the keep-out
                if x2 - (k2 + clear) >= R["Cnt_a"]:
                    x1 = max(x1, k2 + clear)
                elif (k1 - clear) - x1 >= R["Cnt_a"]:
                    x2 = min(x2, k1 - clear)
                else:
                    x1 = x2 = None
                    break
        if x1 is None or x2 - x1 < R["Cnt_a"] - 1e-9:
            continue
        cuts += contacts(x1, c1, x2, c2)
    need(cuts, f"no room for a gate contact on {[d.name for d in devs]}")
    mx1 = min(c[0] for c in cuts) - R["M1_c1"]
    mx2 = max(c[2] for c in cuts) + R["M1_c1"]
    return rect("Metal1", mx1, m1, mx2, m2), poly


def tap_strip(x1, y1, x2, y2, p_type):
    """A substrate (p+) or NWell (n+) tie strip: Activ, contacts, Metal1."""
    rect("Activ", x1, y1, x2, y2)
    if p_type:
        e = R["pSD_c"]
        rect("pSD", x1 - e, y1 - e, x2 + e, y2 + e)
    c = R["Cnt_c"]
    contacts(x1 + c, y1 + c, x2 - c, y2 - c)
    return rect("Metal1", x1, y1, x2, y2)


def cmim_cell(w, l):
    cell = ly.create_cell(PCELLS["cmim"], CFG["pcell_lib"], {"w": um(w), "l": um(l)})
    if cell is None:
        raise RuntimeError("cmim PCell not found")
    mim = cell.dbbox_per_layer(lay("MIM"))
    tm = cell.dbbox_per_layer(lay("TopMetal1"))
    inset = min(tm.left - mim.left, tm.bottom - mim.bottom, mim.right - tm.right, mim.top - tm.top)
    return {"cell": cell, "w": w, "l": l, "mim": mim, "tm": tm, "inset": inset}


def cmim(spec, x, y):
    """Place one cap_cmim with its MIM lower-left corner at (x, y)."""
    x, y = sn(x), sn(y)
    top.insert(pya.DCellInstArray(spec["cell"].cell_index(),
                                  pya.DTrans(pya.DVector(x - spec["mim"].left, y - spec["mim"].bottom))))
    dx, dy = x - spec["mim"].left, y - spec["mim"].bottom
    return {"x": x, "y": y, "w": spec["mim"].width(), "l": spec["mim"].height(),
            "tm": spec["tm"].moved(dx, dy)}


# ---------------------------------------------------------------- make and measure
MOS = {n: Mos(n) for n in ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9")}
M1, M2, M3, M4, M5 = (MOS[n] for n in ("M1", "M2", "M3", "M4", "M5"))
M6, M7, M8, M9 = (MOS[n] for n in ("M6", "M7", "M8", "M9"))
c1v, cav = DEV["C1"]["vals"], DEV["CA"]["vals"]
n_ca = int(cav["m"])
for _nm, _v in (("C1", c1v), ("CA", cav)):
    need(_v["w"] * _v["l"] <= R["Mim_g"] and min(_v["w"], _v["l"]) >= R["Mim_a"]
         and _v["w"] * _v["l"] >= R["Mim_f"],
         f"{_nm}: one cmim of {_v['w']} x {_v['l']} um is outside MIM.a/MIM.f/MIM.g")
C1S = cmim_cell(c1v["w"], c1v["l"])
CAS = cmim_cell(cav["w"], cav["l"])
# MIM gap: bottom plates meet (MIM.c on each side), MIM.b, and TopMetal1
# space (TM1.b) between the top plates, which sit inset in the MIM.
# Rounded up to two grids, so that the ring's centre line is on grid.
GAP_MIM = max(2 * R["Mim_c"], R["Mim_b"], R["TM1_b"] - 2 * min(C1S["inset"], CAS["inset"]))
GAP_MIM = sn(math.ceil(GAP_MIM / (2 * GRID) - 1e-6) * 2 * GRID)
need(RING_W + 2 * GRID <= GAP_MIM, "guard ring wider than the MIM gap")

# ---------------------------------------------------------------- fixed levels
plate_bot = -R["Mim_c"]                  # bottom edge of the Metal5 plates
land_hw, land_hh = stack_half(4, 5, 2, 2)
isl_half = sn(cut_span(4, 2) / 2 + R["TV1_c"])
y_land = sn(plate_bot - M5_GAP - isl_half)     # landing islands, vr bus
low_hw, low_hh = stack_half(0, 4, 2, 2)
via_hw, via_hh = stack_half(0, 1, 1, 1)        # one Via1 with its pads
via2_hw, via2_hh = stack_half(0, 1, 2, 1)      # two Via1 side by side
vr_hw, vr_hh = stack_half(0, 2, 1, 2)          # vr riser of the switches
vdd_hw, vdd_hh = stack_half(0, 2, 1, 1)        # vdd risers
y_a = sn(y_land - low_hh - SP - BUS / 2)       # level of the switch links
y_top_sw = sn(y_a - BUS / 2 - SP)              # tops of the switch actives

# ---------------------------------------------------------------- switch block
# M8 M6 | M7 M9 tie, placed from the ring's inner left edge, then moved right
# until the vc landing fits left of the vr riser under C1's top plate. The
# vss strips (M8's left, M9's right) run down into the ring's bottom side.
ring_x1 = sn(-GAP_MIM / 2 - RING_W / 2)
ring_in_l = ring_x1 + RING_W


def switch_xs(x0):
    """Active left edges of M8 M6 M7 M9 and the tie's x span, M8's box at x0."""
    a8 = x0 + M8.left_margin
    a6 = a8 + M8.act_w + ACT_GAP
    a7 = a6 + M6.act_w + NW_SP + NW_IN
    a9 = a7 + M7.act_w + ACT_GAP
    t1 = a9 + M9.act_w + M9.right_margin + TAP_CLR     # outside the thick oxide
    return a8, a6, a7, a9, (t1, t1 + TIE_W)


def vr_riser_x(x0):
    """x of the vr riser (middle of M6's right strip .. M7's left strip)."""
    a8, a6, a7, a9, _ = switch_xs(x0)
    s6 = M6._m1[1].left - M6._act.left + a6
    s7 = M7._m1[0].right - M7._act.left + a7
    return (s6 + s7) / 2


VC_TO_VR = low_hw + max(vr_hw, BUS / 2) + SP   # vc landing to the vr riser
c1tm0 = C1S["tm"].moved(-C1S["mim"].left, -C1S["mim"].bottom)   # C1 at the origin
x_vc_min, x_vc_max = c1tm0.left + land_hw, c1tm0.right - land_hw
need(x_vc_min <= x_vc_max, "C1's top plate narrower than the vc landing")
sw_x0 = ring_in_l + RING_CLR
sw_x0 = up(max(sw_x0, sw_x0 + (x_vc_min + VC_TO_VR) - vr_riser_x(sw_x0)))
a8, a6, a7, a9, (tie_x1, tie_x2) = switch_xs(sw_x0)
M8.place(a8, y_top_sw)
M6.place(a6, y_top_sw)
M7.place(a7, y_top_sw)
M9.place(a9, y_top_sw)
SWITCHES = (M8, M6, M7, M9)
x_vrc = sn((M6.strips[1][0] + M7.strips[0][1]) / 2)
x_vc = sn(min(x_vrc - VC_TO_VR, x_vc_max))
need(x_vc >= x_vc_min - 1e-9, "no room for the vc landing")
sw_right = max(M9.bbox.right, tie_x2 + NW_TIE)

# ---------------------------------------------------------------- cap array
S_X = up(max(c1v["w"], cav["w"], sw_right + RING_CLR + RING_W / 2 - GAP_MIM / 2))
S_Y = up(max(c1v["l"], cav["l"]))
PITCH_X, PITCH_Y = S_X + GAP_MIM, S_Y + GAP_MIM
n_caps = 1 + n_ca
ncol = max(2, -(-n_caps // 2))
nrow = 1 if n_caps <= ncol else 2
names = ["C1"] + [f"CA{i + 1}" for i in range(n_ca)]
slots = [(c, 0) for c in range(ncol)] + [(c, 1) for c in reversed(range(ncol))]
slot_of = dict(zip(slots, names))
cap_pos = {}
for (c, r), nm in slot_of.items():
    cap_pos[nm] = (c * PITCH_X, r * PITCH_Y)
caps = {}
for nm in names:
    caps[nm] = cmim(C1S if nm == "C1" else CAS, *cap_pos[nm])
# Metal5 straps (vss) join the bottom plates: one along the bottom edge,
# one along the left edge, one in each gap between columns and rows. They
# stay off every MIM area: kpex's deck (deep mode) takes Metal5 AND MIM as a
# cap_cmim's bottom terminal and drops the device when it finds two such
# shapes (the PCell's plate and a parent-cell Metal5 over the MIM).
e = R["Mim_c"]
arr_x2 = max(c["x"] + c["w"] for c in caps.values())
arr_y2 = max(c["y"] + c["l"] for c in caps.values())
rect("Metal5", -e, -e, 0, arr_y2 + e)                 # left edge
rect("Metal5", -e, -e, arr_x2 + e, 0)                 # bottom edge
for c in range(1, ncol):                                # between columns
    rect("Metal5", c * PITCH_X - GAP_MIM, -e, c * PITCH_X, arr_y2 + e)
for r in range(1, nrow):                                # between rows
    rect("Metal5", -e, r * PITCH_Y - GAP_MIM, arr_x2 + e, r * PITCH_Y)

# straps between the CA top plates (right and upper neighbours)
for (c, r), nm in slot_of.items():
    if nm == "C1":
        continue
    tm = caps[nm]["tm"]
    for dc, dr in ((1, 0), (0, 1)):
        other = slot_of.get((c + dc, r + dr))
        if other is None or other == "C1":
            continue
        to = caps[other]["tm"]
        if dc:
            lo, hi = max(tm.bottom, to.bottom), min(tm.top, to.top)
            hw = max(R["TM1_a"], (hi - lo) / 2) / 2
            cy = (lo + hi) / 2
            rect("TopMetal1", tm.right - R["TM1_a"], cy - hw, to.left + R["TM1_a"], cy + hw)
        else:
            lo, hi = max(tm.left, to.left), min(tm.right, to.right)
            hw = max(R["TM1_a"], (hi - lo) / 2) / 2
            cx = (lo + hi) / 2
            rect("TopMetal1", cx - hw, tm.top - R["TM1_a"], cx + hw, to.bottom + R["TM1_a"])

c1tm = caps["C1"]["tm"]
label("TopMetal1", DEV["C1"]["nets"]["p"], c1tm.center().x, c1tm.center().y)


# landing of a top plate: TopMetal1 tongue -> TopVia1 -> Metal5 island,
# then Via4..Via1 down to Metal1, all centred on (x, y_land)
def landing(tm_box, x):
    rect("TopMetal1", x - land_hw, y_land - land_hh, x + land_hw, tm_box.bottom + land_hw)
    stack(4, 5, x, y_land, 2, 2)
    stack(0, 4, x, y_land, 2, 2)


# ---------------------------------------------------------------- ring + switches
# Ring sides: left / top / right run in the MIM gaps around C1's slot; the
# bottom side closes the loop below the switches.
ring_x2 = sn(S_X + GAP_MIM / 2 + RING_W / 2)
ring_y2 = sn(S_Y + GAP_MIM / 2 + RING_W / 2)
ring_in_r = ring_x2 - RING_W

landing(c1tm, x_vc)                      # vc landing, under C1

# S/D nets by strip: M8 [vss, vc]  M6 [vc, vr]  M7 [vr, vc]  M9 [vc, vss]
for m, i in ((M8, 1), (M6, 0), (M6, 1), (M7, 0), (M7, 1), (M9, 0)):
    m.strip_to(i, y_a + BUS / 2)
vc_l = rect("Metal1", M8.strips[1][0], y_a - BUS / 2, M6.strips[0][1], y_a + BUS / 2)
vr_l = rect("Metal1", M6.strips[1][0], y_a - BUS / 2, M7.strips[0][1], y_a + BUS / 2)
vc_r = rect("Metal1", M7.strips[1][0], y_a - BUS / 2, M9.strips[0][1], y_a + BUS / 2)
# vc: Via1 on both vc links, Metal2 over the switches and up to the vc landing
x_vcl, x_vcr = sn((vc_l[0] + vc_l[2]) / 2), sn((vc_r[0] + vc_r[2]) / 2)
for x in (x_vcl, x_vcr):
    stack(0, 1, x, y_a, 1, 1)
rect("Metal2", min(x_vc - low_hw, x_vcl - via_hw, M8.act.left), y_a - BUS / 2, x_vcr + via_hw, y_a + BUS / 2)
rect("Metal2", x_vc - low_hw, y_a - BUS / 2, x_vc + low_hw, y_land)
# vr: Metal1 riser from the vr link up to y_land, Via1/Via2 to Metal3
rect("Metal1", x_vrc - BUS / 2, y_a, x_vrc + BUS / 2, y_land)
stack(0, 2, x_vrc, y_land, 1, 2)

# NWell tie of M7/M9 right of M9, its vdd up to Metal3
tie_y2 = M9.y1
tie_y1 = min(M9.y0, tie_y2 - 2 * TIE_W)
need(tie_x1 - M7.act.left <= R["LU_a"] - 2 * NW_IN, "switch PMOS too long for one NWell tie (LU.a)")
tap_strip(tie_x1, tie_y1, tie_x2, tie_y2, False)
x_tie, y_tie = sn((tie_x1 + tie_x2) / 2), sn((tie_y1 + tie_y2) / 2)
stack(0, 2, x_tie, y_tie, 1, 1)

# gates: contacts below each switch, a Metal1 column down to a Via1; on M8
# and M9 both keep clear of the vss strip that runs down beside them
M1_SP = max(R["M1_b"], R["M1_e"])
VSS_STRIP = {"M8": 0, "M9": 1}
grows = {m.name: gate_row([m], -1, keep_out=[m.strips[VSS_STRIP[m.name]]] if m.name in VSS_STRIP else (),
                          clear=M1_SP) for m in SWITCHES}
gbars = {n: g[0] for n, g in grows.items()}
y_gvia = sn(min(b[1] for b in gbars.values()) - via_hh)
gate_x = {}
for m in SWITCHES:
    b = gbars[m.name]
    xc = (b[0] + b[2]) / 2
    if m.name in VSS_STRIP:
        v1, v2 = m.strips[VSS_STRIP[m.name]]
        xc = up(max(xc, v2 + M1_SP + via_hw)) if v2 < xc else dn(min(xc, v1 - M1_SP - via_hw))
    xc = sn(xc)
    gate_x[m.name] = xc
    rect("Metal1", min(b[0], xc - via_hw), y_gvia, max(b[2], xc + via_hw), b[3])
    stack(0, 1, xc, y_gvia, 1, 1)

nw_sw = rect("NWell", M7.bbox.left, min(M7.bbox.bottom, M9.bbox.bottom, tie_y1 - NW_TIE),
             max(M9.bbox.right, tie_x2 + NW_TIE), max(M7.bbox.top, M9.bbox.top, tie_y2 + NW_TIE))
gpoly_low = min(g[1][1] for g in grows.values())
tgo_sw = rect("ThickGateOx", min(m.bbox.left for m in SWITCHES),
              min(min(m.bbox.bottom for m in SWITCHES), gpoly_low - R["TGO_c"]),
              max(m.bbox.right for m in SWITCHES), max(m.bbox.top for m in SWITCHES))
need(sw_right + RING_CLR <= ring_in_r + 1e-9, "switch block wider than the ring")
ring_y1 = dn(min(nw_sw[1] - NW_SP, tgo_sw[1] - TAP_CLR, y_gvia - via_hh - SP) - RING_W)


def ring(x1, y1, x2, y2, w):
    """Closed p+ tap ring: Activ, pSD, contacts and Metal1 on each side."""
    sides = [
        (x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2),
        (x1, y1 + w, x1 + w, y2 - w), (x2 - w, y1 + w, x2, y2 - w),
    ]
    c, e = R["Cnt_c"], R["pSD_c"]
    for (a1, b1, a2, b2) in sides:
        rect("Activ", a1, b1, a2, b2)
        rect("Metal1", a1, b1, a2, b2)
        rect("pSD", a1 - e, b1 - e, a2 + e, b2 + e)
        contacts(a1 + c, b1 + c, a2 - c, b2 - c)


ring(ring_x1, ring_y1, ring_x2, ring_y2, RING_W)
label("Metal1", "vss", ring_x1 + RING_W / 2, (ring_y1 + ring_y2) / 2)
for m, i in VSS_STRIP.items():
    MOS[m].strip_to(i, ring_y1 + RING_W / 2)

# bottom plates (Metal5, vss) down to the ring's right side, in the gap
# between C1's column and the next (the column strap is there)
stack(0, 4, ring_x2 - RING_W / 2, S_Y / 2, 1, 2)

# phi lines: Metal2 from the gate vias down out of the ring, labelled there
y_lab = sn(ring_y1 - SP - BUS / 2)
for m in SWITCHES:
    xc = gate_x[m.name]
    net = DEV[m.name]["nets"]["g"]
    rect("Metal2", xc - BUS / 2, y_lab - BUS / 2, xc + BUS / 2, y_gvia)
    label("Metal2", net, xc, y_lab)

# ---------------------------------------------------------------- right region
ca1 = caps[slot_of[(1, 0)]]
x_vrl = sn(ca1["tm"].left + land_hw)
need(x_vrl - low_hw >= ring_x2 + SP and x_vrl <= ca1["tm"].right - land_hw,
     "no room for the vr landing under CA1")
landing(ca1["tm"], x_vrl)
label("TopMetal1", DEV["CA"]["nets"]["p"], ca1["tm"].center().x, ca1["tm"].center().y)
rect("Metal3", x_vrc - BUS / 2, y_land - BUS / 2, x_vrl, y_land + BUS / 2)   # vr route

x_vdd = sn(ring_x2 + SP + vdd_hw)                # vdd Metal3 column
x_core = up(max(ring_x2 + RING_CLR, x_vdd + vdd_hw + SP))   # left box edge of the rows

# NMOS row: M1 (diode) and M2 (p fingers); sources/drains routed above,
# gates joined by a poly bar below
h_d = sn(y_land - max(low_hh, BUS / 2) - SP - BUS / 2)   # pg Metal2 bus (M2 drains)
y_n1 = sn(h_d - max(via_hh, BUS / 2) - SP)               # top of the NMOS actives
M1.place(x_core + M1.left_margin, y_n1)
M2.place(M1.act.right + ROW_GAP, y_n1)
# vr bus (Metal1) at y_land over the row, M2's sources up to it
vr_x1 = min(x_vrl - low_hw, M1.act.left)
vr_x2 = max(M2.strips[-1][1], x_vrl + low_hw)
rect("Metal1", vr_x1, y_land - BUS / 2, vr_x2, y_land + BUS / 2)
for i in range(0, len(M2.strips), 2):
    M2.strip_to(i, y_land)
# drains of M2 (pg): up to a Via1 each on the Metal2 bus at h_d
for i in range(1, len(M2.strips), 2):
    M2.strip_to(i, h_d)
    stack(0, 1, M2.sx(i), h_d, 1, 1)
# gates (ng): the bar keeps clear of M1's source strip, which runs down to
# the p+ tap; M1's drain strip joins the bar (diode)
nb, npoly = gate_row([M1, M2], -1, keep_out=[M1.strips[0]])
nb_x1 = min(nb[0], M1.strips[1][0])
need(nb_x1 >= M1.strips[0][1] + SP - 1e-9, "M1's gate bar meets its source strip")
nb_y = sn((nb[1] + nb[3]) / 2)
M1.strip_to(1, nb[1])
tgo_n = rect("ThickGateOx", min(M1.bbox.left, M2.bbox.left), min(M1.bbox.bottom, M2.bbox.bottom, npoly[1] - R["TGO_c"]),
             max(M1.bbox.right, M2.bbox.right), max(M1.bbox.top, M2.bbox.top))

# p+ tap strip (vss) below the NMOS row, linked to the ring by Metal1
pt_y2 = dn(min(tgo_n[1] - TAP_CLR, nb[1] - SP))
pt_y1 = sn(pt_y2 - TAP_W)
nw_top = dn(pt_y1 - NW_SP)
# PMOS row M3 M4 M5: the gate row above the actives, the n+ tap strip (vdd)
# below. The latch-up rule LU.a bounds the distance from the P+ active to an
# NWell tie: a row too tall for the strip below gets a second strip above
# the gate row; one too tall for both gets n+ tie columns beside each device.
PM = (M3, M4, M5)
h_p = max(m.act_h for m in PM)
tgo_top_ext = max(max(m.top_margin for m in PM), GC_P1 + R["TGO_c"])
tgo_bot_ext = max(m.bottom_margin for m in PM)
LU = R["LU_a"] - 2 * NW_IN               # LU.a with a margin
top_tap = h_p + tgo_bot_ext + TAP_CLR > LU
span_v = h_p + max(TAP_CLR + tgo_top_ext, SP + GC_M1) + tgo_bot_ext + TAP_CLR   # between two strips
cols = top_tap and span_v / 2 > LU
if cols:
    need(max(m.act_w for m in PM) / 2 + ACT_GAP <= LU, "PMOS too large for n+ tie columns (LU.a)")
gap_p = sn(2 * ACT_GAP + TAP_W) if cols else ROW_GAP
col_room = ACT_GAP + TAP_W + max(R["TGO_a"], NW_TIE) if cols else 0.0
# M3 placed so that its drain (ng) can land on the NMOS gate bar clear of
# M1's source strip
x_ng0 = M3._m1[1].left - M3._act.left + (M3._m1[1].width()) / 2   # M3 drain x from its active left
p_left = x_core + max(M3.left_margin, col_room)
p_left = up(max(p_left, M1.strips[0][1] + SP + via2_hw - x_ng0))
if top_tap:
    tt_y2 = dn(nw_top - NW_TIE)
    tt_y1 = sn(tt_y2 - TAP_W)
    limit_tap = tt_y1
else:
    limit_tap = pt_y1
y_p1 = dn(min(limit_tap - TAP_CLR - tgo_top_ext, limit_tap - SP - GC_M1,
              nw_top - max(NW_IN, GC_P1 + GRID)))
M3.place(p_left, y_p1)
M4.place(M3.act.right + gap_p, y_p1)
M5.place(M4.act.right + gap_p, y_p1)
pb, ppoly = gate_row(list(PM), +1)
pb_y = sn((pb[1] + pb[3]) / 2)
M4.strip_to(1, pb[3])                     # M4 diode: drain to the pg bar
# n+ tie columns (if any): left of M3, between the devices, right of M5
col_x = []
if cols:
    col_x = [(M3.act.left - ACT_GAP - TAP_W, M3.act.left - ACT_GAP)]
    col_x += [(m.act.right + ACT_GAP, m.act.right + ACT_GAP + TAP_W) for m in PM]
tgo_p = rect("ThickGateOx", min([m.bbox.left for m in PM] + [c[0] - R["TGO_a"] for c in col_x]),
             min(m.bbox.bottom for m in PM),
             max([m.bbox.right for m in PM] + [c[1] + R["TGO_a"] for c in col_x]),
             max(max(m.bbox.top for m in PM), ppoly[3] + R["TGO_c"]))
need(tgo_p[3] <= limit_tap - TAP_CLR + 1e-9, "PMOS row meets the tap above it")
nt_y2 = dn(tgo_p[1] - TAP_CLR)
nt_y1 = sn(nt_y2 - TAP_W)
row_x2 = max(M5.bbox.right, M2.bbox.right)
# vdd link between the two n+ strips (if two): the right column, or a Metal1
# bar right of M5
x_link = col_x[-1][0] if cols else sn(M5.bbox.right + SP)
nt_x1 = col_x[0][0] if cols else M3.act.left
nt_x2 = x_link + TAP_W if top_tap else M5.act.right
tap_strip(nt_x1, nt_y1, nt_x2, nt_y2, False)
rect("Metal1", x_vdd - vdd_hw, nt_y1, nt_x2, nt_y2)
for m in PM:
    m.strip_to(0, nt_y1 + TAP_W / 2)
for c1x, c2x in col_x:
    tap_strip(c1x, M3.y0, c2x, M3.y1, False)
    rect("Metal1", c1x, nt_y1, c2x, M3.y1)
if top_tap:
    tap_strip(nt_x1, tt_y1, nt_x2, tt_y2, False)
    rect("Metal1", x_link, nt_y1, x_link + TAP_W, tt_y2)
    need(cols or (tt_y1 - nt_y2) / 2 <= LU, "PMOS row too tall for two n+ tap strips (LU.a)")
nw_x1 = min(M3.bbox.left, nt_x1 - NW_TIE)
rect("NWell", nw_x1, nt_y1 - NW_TIE, max(M5.bbox.right, nt_x2 + NW_TIE), nw_top)
need(nw_x1 >= ring_x2 + NW_SP - 1e-9, "NWell of the PMOS row meets the ring")
label("Metal1", "vdd", (nt_x1 + nt_x2) / 2, (nt_y1 + nt_y2) / 2)

# p+ tap strip: spans both rows; Metal1 link to the ring's right side
pt_x2 = max(M2.act.right, M5.act.right)
tap_strip(M1.act.left, pt_y1, pt_x2, pt_y2, True)
M1.strip_to(0, pt_y1 + TAP_W / 2)
if pt_y1 < ring_y1 + RING_W:
    rect("Metal1", ring_in_r, pt_y1, ring_x2, ring_y1 + RING_W)
rect("Metal1", ring_in_r, pt_y1, M1.act.left, pt_y2)

# vdd of the switch NWell: tie -> Metal3 -> column down to the vdd bus
y_vdd = sn((nt_y1 + nt_y2) / 2)
rect("Metal3", x_tie - BUS / 2, y_tie - BUS / 2, x_vdd + BUS / 2, y_tie + BUS / 2)
rect("Metal3", x_vdd - BUS / 2, min(y_vdd, y_tie), x_vdd + BUS / 2, max(y_vdd, y_tie) + BUS / 2)
stack(0, 2, x_vdd, y_vdd, 1, 1)

# ng: M3's drain (mid height) up to the NMOS gate bar, Metal2
y_pmid = sn((M3.y0 + M3.y1) / 2)
x_ng = sn(M3.sx(1))
M3.strip_via(1, y_pmid)
rect("Metal2", x_ng - BUS / 2, y_pmid, x_ng + BUS / 2, nb_y)
stack(0, 1, x_ng, nb_y, 2, 1)
rect("Metal1", nb_x1, nb[1], max(nb[2], x_ng + via2_hw), nb[3])   # the ng bar, grown to the landing
label("Metal1", DEV["M1"]["nets"]["g"], sn((nb_x1 + max(nb[2], x_ng + via2_hw)) / 2), nb_y)
# pg: the M2 drain bus (Metal2) down to the PMOS gate bar, clear of the ng riser
x_pg = sn(max(x_ng + via2_hw + BUS / 2 + SP, pb[0] + via2_hw))
need(x_pg <= pb[2] - via2_hw + 1e-9, "no room for the pg riser on the PMOS gate bar")
drains = list(range(1, len(M2.strips), 2))
rect("Metal2", min(M2.sx(drains[0]), x_pg) - via_hw, h_d - BUS / 2,
     max(M2.sx(drains[-1]), x_pg) + via_hw, h_d + BUS / 2)
rect("Metal2", x_pg - BUS / 2, pb_y, x_pg + BUS / 2, h_d)
stack(0, 1, x_pg, pb_y, 2, 1)
label("Metal1", DEV["M4"]["nets"]["g"], sn((pb[0] + pb[2]) / 2), pb_y)
# iref: M5's drain to the right edge of the cell
M5.strip_via(1, y_pmid)
x_end = sn(max(arr_x2 + e, row_x2, x_link + TAP_W if top_tap else row_x2) + SP + BUS)
rect("Metal2", M5.sx(1) - via_hw, y_pmid - BUS / 2, x_end, y_pmid + BUS / 2)
label("Metal2", DEV["M5"]["nets"]["d"], x_end - BUS / 2, y_pmid)

missing = [n for n in list(CFG["ports"]) + list(CFG["labelled_nets"]) if n not in LABELLED]
if missing:
    raise ValueError(f"nets without a label: {missing}")
ly.write(CFG["out_gds"])
print("wrote", CFG["out_gds"], "bbox", top.dbbox())
