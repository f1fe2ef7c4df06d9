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
`rules` (margins are multiples of rule values), so no size is repeated here.

Floorplan (y up):
  cap array (2 rows): C1 bottom-left, the CA units in the other places,
      bottom plates (Metal5, vss) joined by Metal5 straps in the gaps
      between the MIMs, CA top plates (TopMetal1, vr) strapped together;
  below C1, inside one closed p+ guard ring (vss): the four switches
      M8 M6 | M7 M9 and the vc landing (TopMetal1 -> Metal1);
  right of the ring, below the CA units: the vr landing, the NMOS row
      M1 M2, a p+ tap strip, the PMOS row M3 M4 M5 in one NWell, the vdd
      bus on an n+ tap strip.
PCells: nmosHV, pmosHV, cmim. The substrate and NWell ties (guard ring,
tap strips) are drawn here as plain Activ/pSD/Cont/Metal1: the kit's
ptap1/ntap1 PCells carry the "sub!"/"well" recognition texts, and the LVS
deck extracts those as ptap1/ntap1 devices that the netlist does not have.
The MOS PCells draw no gate contact and no bulk tie; all wiring is here.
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
    for i in range(nx):
        for j in range(ny):
            rect(name, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)
    return nx, ny


# Cut layers between metal levels: (cut, lower metal, upper metal, size,
# space, lower enclosure, upper enclosure). Enclosures are the endcap
# values, used on all sides.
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
    cut, a, b, _, _ = CUTS[level]
    return n * a + (n - 1) * b


def pad(metal, cx, cy, hw, hh):
    """A metal pad around (cx, cy) of half sizes hw, hh, grown to min area."""
    area = MIN_AREA[metal]
    if 4 * hw * hh < area:
        s = up(math.sqrt(area) / 2 + GRID)
        hw, hh = max(hw, s), max(hh, s)
    return rect(metal, cx - hw, cy - hh, cx + hw, cy + hh)


def stack(lo, hi, cx, cy, nx=2, ny=2):
    """Vias from metal index lo to hi (0 = Metal1 ... 5 = TopMetal1) at (cx, cy),
    each level an nx x ny array with the metal pads that enclose it."""
    for level in range(lo, hi):
        cut, a, b, enc_lo, enc_hi = CUTS[level]
        w, h = cut_span(level, nx), cut_span(level, ny)
        ox, oy = sn(cx - w / 2), sn(cy - h / 2)
        for i in range(nx):
            for j in range(ny):
                rect(cut, ox + i * (a + b), oy + j * (a + b), ox + i * (a + b) + a, oy + j * (a + b) + a)
        pad(METALS[level], cx, cy, up(w / 2 + enc_lo), up(h / 2 + enc_lo))
        pad(METALS[level + 1], cx, cy, up(w / 2 + enc_hi), up(h / 2 + enc_hi))


def stack_half(lo, hi, nx=2, ny=2):
    """Half width and height of the widest pad of a stack."""
    hw = hh = 0.0
    for level in range(lo, hi):
        _, _, _, enc_lo, enc_hi = CUTS[level]
        e = max(enc_lo, enc_hi)
        hw = max(hw, cut_span(level, nx) / 2 + e)
        hh = max(hh, cut_span(level, ny) / 2 + e)
    return up(hw), up(hh)


def contacts(x1, y1, x2, y2):
    """Contacts filling the box (box = the area the cuts may occupy)."""
    return squares("Cont", x1, y1, x2, y2, R["Cnt_a"], R["Cnt_b1"])


def um(v):
    """PCell parameter string with its unit (a bare number is metres)."""
    return f"{v:.6g}u"


# ---------------------------------------------------------------- devices
class Mos:
    """A placed MOS PCell and the geometry read back from it."""

    def __init__(self, name, x, y):
        d = DEV[name]
        self.name, self.kind = name, d["kind"]
        v = d["vals"]
        pcell = PCELLS["nmos"] if d["kind"] == CFG["nmos"] else PCELLS["pmos"]
        self.w, self.l, self.ng = v["w"], v["l"], int(v["ng"])
        cell = ly.create_cell(pcell, CFG["pcell_lib"],
                              {"w": um(self.w), "l": um(self.l), "ng": str(self.ng)})
        if cell is None:
            raise RuntimeError(f"PCell {pcell} not found in {CFG['pcell_lib']}")
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(sn(x), sn(y)))))
        self.x, self.y = sn(x), sn(y)
        m1 = sorted((s.dbbox() for s in cell.shapes(lay("Metal1")).each()),
                    key=lambda b: b.left)
        gp = sorted((s.dbbox() for s in cell.shapes(lay("GatPoly")).each()),
                    key=lambda b: b.left)
        act = cell.dbbox_per_layer(lay("Activ"))
        self.bbox = cell.dbbox().moved(self.x, self.y)
        self.act = act.moved(self.x, self.y)
        # S/D strips (x1, x2) and gate fingers (x1, x2), top-cell coordinates
        self.strips = [(b.left + self.x, b.right + self.x) for b in m1]
        self.fingers = [(b.left + self.x, b.right + self.x) for b in gp]
        self.poly_y = (gp[0].bottom + self.y, gp[0].top + self.y)
        self.y0, self.y1 = self.act.bottom, self.act.top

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

    def strip_via(self, i, yc, n=2):
        """Via1 array on strip i centred at yc (Metal1 widened for the via)."""
        stack(0, 1, self.sx(i), yc, 1, n)

    def gate_contacts(self, side, inset):
        """Extend every finger's poly beyond the active edge on `side`
        (-1 below, +1 above) and put a contact row there; returns the
        y span of the Metal1 bar that covers the contacts."""
        a, e_poly, e_m1 = R["Cnt_a"], R["Cnt_d"], R["M1_c1"]
        gap = R["Cnt_e"] + R["Cnt_b"]          # contact on poly to active
        if side < 0:
            cy2 = self.y0 - gap
            cy1 = cy2 - a
            py1, py2 = cy1 - e_poly, self.poly_y[0]
        else:
            cy1 = self.y1 + gap
            cy2 = cy1 + a
            py1, py2 = self.poly_y[1], cy2 + e_poly
        for f1, f2 in self.fingers:
            rect("GatPoly", f1, py1, f2, py2)
            contacts(f1 + inset, cy1, f2 - inset, cy2)
        return sn(cy1 - e_m1), sn(cy2 + e_m1)


def tap_strip(x1, y1, x2, y2, p_type):
    """A substrate (p+) or NWell (n+) tie strip: Activ, contacts, Metal1."""
    rect("Activ", x1, y1, x2, y2)
    if p_type:
        e = R["pSD_c"]
        rect("pSD", x1 - e, y1 - e, x2 + e, y2 + e)
    c = R["Cnt_c"]
    contacts(x1 + c, y1 + c, x2 - c, y2 - c)
    rect("Metal1", x1, y1, x2, y2)


def cmim(w, l, x, y):
    """One cap_cmim PCell with its MIM lower-left corner at (x, y)."""
    cell = ly.create_cell(PCELLS["cmim"], CFG["pcell_lib"], {"w": um(w), "l": um(l)})
    if cell is None:
        raise RuntimeError("cmim PCell not found")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(sn(x), sn(y)))))
    tm = cell.dbbox_per_layer(lay("TopMetal1")).moved(sn(x), sn(y))
    return {"x": sn(x), "y": sn(y), "w": w, "l": l, "tm": tm}


# ---------------------------------------------------------------- sizes
c1 = DEV["C1"]["vals"]
ca = DEV["CA"]["vals"]
n_ca = int(ca["m"])
S = max(c1["w"], c1["l"], ca["w"], ca["l"])   # cap grid cell (um)
GAP_MIM = 2 * R["Mim_c"]                        # bottom plates abut
PITCH = S + GAP_MIM
n_caps = 1 + n_ca
ncol = max(2, -(-n_caps // 2))
if n_caps > 2 * ncol:
    raise ValueError("cap array does not fit two rows")

BUS = sn(2 * R["Mn_a"])                  # bus width on Metal1..Metal4
SP = sn(2 * R["Mn_b"])                   # generous spacing between routes
NW_IN = R["NW_c1"]                       # NWell enclosure of HV P+ active
NW_OUT = R["NW_d1"]                      # NWell space to HV N+ active
TGO_E = R["TGO_c"]                       # TGO beyond gate poly
RING_W = sn(2 * (R["Cnt_a"] + 2 * R["Cnt_c"]))   # guard ring Activ width
M5_GAP = R["Mn_f"] + R["Mn_b"]           # island to wide Metal5 plate
TM_HALF = stack_half(4, 5, 2, 2)[0]      # TopMetal1 landing pad half width
ROW_GAP = sn(2 * NW_IN)                  # between the actives of a row

# ---------------------------------------------------------------- caps
caps = {}
slots = [(c, r) for r in range(2) for c in range(ncol)]
names = ["C1"] + [f"CA{i + 1}" for i in range(n_ca)]
cap_pos = {}
for nm, (c, r) in zip(names, slots):
    cap_pos[nm] = (c * PITCH, r * PITCH)
for nm in names:
    v = c1 if nm == "C1" else ca
    caps[nm] = cmim(v["w"], v["l"], *cap_pos[nm])
# Metal5 straps (vss) in the gaps between the MIMs join the bottom plates.
# They stay off every MIM area: kpex's deck (deep mode) takes Metal5 AND MIM
# as a cap_cmim's bottom terminal and drops the device when it finds two
# such shapes (the PCell's plate and a parent-cell Metal5 over the MIM).
e = R["Mim_c"]
nrow = -(-n_caps // ncol)
arr_x2 = max(c["x"] + c["w"] for c in caps.values())
arr_y2 = max(c["y"] + c["l"] for c in caps.values())
rect("Metal5", -e, -e, 0, arr_y2 + e)    # left edge, joins column 0
for c in range(1, ncol):                  # between columns, full height
    rect("Metal5", c * PITCH - GAP_MIM, -e, c * PITCH, arr_y2 + e)
for r in range(1, nrow):                  # between rows, full width
    rect("Metal5", -e, r * PITCH - GAP_MIM, arr_x2 + e, r * PITCH)

# straps between the CA top plates (right and upper neighbours)
slot_of = {slot: nm for nm, slot in zip(names, slots)}
for (c, r), nm in slot_of.items():
    if nm == "C1":
        continue
    tm = caps[nm]["tm"]
    for dc, dr in ((1, 0), (0, 1)):
        other = slot_of.get((c + dc, r + dr))
        if other is None or other == "C1":
            continue
        to = caps[other]["tm"]
        hw = max(R["TM1_a"], S / 4) / 2
        if dc:
            cy = (max(tm.bottom, to.bottom) + min(tm.top, to.top)) / 2
            rect("TopMetal1", tm.right - TM_HALF, cy - hw, to.left + TM_HALF, cy + hw)
        else:
            cx = (max(tm.left, to.left) + min(tm.right, to.right)) / 2
            rect("TopMetal1", cx - hw, tm.top - TM_HALF, cx + hw, to.bottom + TM_HALF)

plate_bot = -R["Mim_c"]                  # bottom edge of the Metal5 plates
c1tm = caps["C1"]["tm"]
label("TopMetal1", DEV["C1"]["nets"]["p"], c1tm.center().x, c1tm.center().y)

# landing of a top plate: TopMetal1 tongue -> TopVia1 -> Metal5 island,
# then Via4..Via1 down to Metal1, all centred on (x, y_land)
land_hw, land_hh = stack_half(4, 5, 2, 2)
isl_half = sn(cut_span(4, 2) / 2 + R["TV1_c"])
y_land = sn(plate_bot - M5_GAP - isl_half)
low_hw, low_hh = stack_half(0, 4, 2, 2)


def landing(tm_box, x):
    rect("TopMetal1", x - land_hw, y_land - land_hh, x + land_hw, tm_box.bottom + land_hw)
    stack(4, 5, x, y_land, 2, 2)
    stack(0, 4, x, y_land, 2, 2)


# ---------------------------------------------------------------- ring + switches
# Ring sides: left / top / right run in the MIM gaps around C1; the bottom
# side closes the loop below the switches.
ring_x1 = sn(-GAP_MIM / 2 - RING_W / 2)
ring_x2 = sn(S + GAP_MIM / 2 + RING_W / 2)
ring_y2 = sn(S + GAP_MIM / 2 + RING_W / 2)

x_vc = sn(c1tm.left + land_hw)            # vc landing, left part of C1
landing(c1tm, x_vc)

y_a = sn(y_land - low_hh - SP - BUS / 2)  # level of the vc / vr links
y_top_sw = sn(y_a - BUS / 2 - SP)         # tops of the switch actives
ACT_GAP = sn(2 * R["Act_b"] + 2 * R["Cnt_b"])
INSET = sn(2 * R["M1_b"] + R["M1_c1"])    # gate contacts kept off the strips


def place(name, x, ytop):
    v = DEV[name]["vals"]
    return Mos(name, x, ytop - v["w"] / int(v["ng"]))


M8 = place("M8", sn(x_vc - low_hw), y_top_sw)
M6 = place("M6", M8.act.right + ACT_GAP, y_top_sw)
nw_sw_x1 = sn(M6.act.right + NW_OUT)
M7 = place("M7", nw_sw_x1 + NW_IN, y_top_sw)
M9 = place("M9", M7.act.right + ACT_GAP, y_top_sw)
SWITCH_GATES = {"M8": M8, "M6": M6, "M7": M7, "M9": M9}

# NWell tie of the switch PMOS, right of M9, outside the TGO
tie_w = sn(R["Cnt_a"] + 2 * R["Cnt_c"] + 2 * GRID)
tie_x1 = sn(M9.bbox.right + 2 * R["TGO_b"])
tie_y1, tie_y2 = M9.y0, M9.y1
if tie_y2 - tie_y1 < 2 * tie_w:
    mid = (tie_y1 + tie_y2) / 2
    tie_y1, tie_y2 = sn(mid - tie_w), sn(mid + tie_w)
tap_strip(tie_x1, tie_y1, tie_x1 + tie_w, tie_y2, False)

# gates: a contact below each switch, a narrow Metal1 column down to a Via1
via_hw, via_hh = stack_half(0, 1, 1, 1)
via_hw = via_hh = max(via_hw, up(math.sqrt(R["M1_d"]) / 2 + GRID))
g_hw = up(R["Cnt_a"] / 2 + R["M1_c1"])
gate_x = {}
g_low = None
for m in SWITCH_GATES.values():
    b1, b2 = m.gate_contacts(-1, 0.0)
    f1, f2 = m.fingers[0]
    gate_x[m.name] = (sn((f1 + f2) / 2), b2)
    g_low = b1 if g_low is None else min(g_low, b1)
y_gvia = sn(g_low - via_hh)
for m in SWITCH_GATES.values():
    xc, b2 = gate_x[m.name]
    rect("Metal1", xc - g_hw, y_gvia, xc + g_hw, b2)
    stack(0, 1, xc, y_gvia, 1, 1)

nw_sw = rect("NWell", nw_sw_x1, min(M7.bbox.bottom, M9.bbox.bottom, y_gvia - via_hh - NW_IN),
             tie_x1 + tie_w + NW_IN, max(M7.bbox.top, M9.bbox.top))
tgo_sw = rect("ThickGateOx", M8.bbox.left, y_gvia - via_hh - TGO_E,
              M9.bbox.right, max(M8.bbox.top, M9.bbox.top))
ring_y1 = sn(min(nw_sw[1], tgo_sw[1]) - NW_IN - RING_W)

# switch S/D nets by strip: M8 [vss, vc]  M6 [vc, vr]  M7 [vr, vc]  M9 [vc, vss]
for m, i in ((M8, 1), (M6, 0), (M7, 1), (M9, 0), (M6, 1), (M7, 0)):
    m.strip_to(i, y_a + BUS / 2)
vc_l = rect("Metal1", M8.strips[1][0], y_a - BUS / 2, M6.strips[0][1], y_a + BUS / 2)
vc_r = rect("Metal1", M7.strips[1][0], y_a - BUS / 2, M9.strips[0][1], y_a + BUS / 2)
for (x1, _, x2, _) in (vc_l, vc_r):
    stack(0, 1, sn((x1 + x2) / 2), y_a, 1, 1)
rect("Metal2", x_vc - low_hw, y_a - BUS / 2, sn((vc_r[0] + vc_r[2]) / 2) + via_hw, y_a + BUS / 2)
rect("Metal2", x_vc - low_hw, y_a - BUS / 2, x_vc + low_hw, y_land)
vr_l = rect("Metal1", M6.strips[1][0], y_a - BUS / 2, M7.strips[0][1], y_a + BUS / 2)
x_vrc = sn((vr_l[0] + vr_l[2]) / 2)
rect("Metal1", x_vrc - BUS / 2, y_a, x_vrc + BUS / 2, y_land)
stack(0, 2, x_vrc, y_land, 1, 2)
for m, i in ((M8, 0), (M9, 1)):
    m.strip_to(i, ring_y1 + RING_W / 2)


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

# bottom plates (Metal5, vss) down to the ring, in the MIM gaps
stack(0, 4, S / 2, ring_y2 - RING_W / 2, 2, 1)
stack(0, 4, ring_x2 - RING_W / 2, S / 2, 1, 2)

# phi lines: Metal2 from the gate vias down out of the ring, labelled there
y_lab = sn(ring_y1 - SP - via_hh)
for name, m in SWITCH_GATES.items():
    xc = gate_x[name][0]
    net = DEV[name]["nets"]["g"]
    rect("Metal2", xc - BUS / 2, y_lab - BUS, xc + BUS / 2, y_gvia)
    label("Metal2", net, xc, y_lab - BUS / 2)

# ---------------------------------------------------------------- right region
ca1 = caps[slot_of[(1, 0)]]
x_vrl = sn(ca1["tm"].left + land_hw)
landing(ca1["tm"], x_vrl)
label("TopMetal1", DEV["CA"]["nets"]["p"], ca1["tm"].center().x, ca1["tm"].center().y)
rect("Metal3", x_vrc - BUS / 2, y_land - BUS / 2, x_vrl, y_land + BUS / 2)   # vr route
x_vdd = sn((ring_x2 + x_vrl - low_hw) / 2)     # vdd Metal3 column
x_r0 = sn(x_vrl - low_hw)                      # left edge of the rows

# NMOS row: M1 (diode) and M2 (p fingers), tops just below the vr bus
y_n1 = sn(y_land - low_hh - SP)
M1 = place("M1", x_r0, y_n1)
M2 = place("M2", M1.act.right + ROW_GAP, y_n1)
# vr bus (Metal1) over the row, M2's sources up to it
rect("Metal1", x_r0, y_land - BUS / 2, M2.strips[-1][1], y_land + BUS / 2)
for i in range(0, len(M2.strips), 2):
    M2.strip_to(i, y_land)
# drains of M2 (pg): Via1 at mid height to a Metal2 bus
y_nmid = sn((M2.y0 + M2.y1) / 2)
for i in range(1, len(M2.strips), 2):
    M2.strip_via(i, y_nmid)
rect("Metal2", M2.sx(1) - via_hw, y_nmid - BUS / 2, M2.sx(len(M2.strips) - 2) + via_hw, y_nmid + BUS / 2)
# gates (ng): contact rows below, one Metal1 bar; M1's drain joins it
nb1, nb2 = M1.gate_contacts(-1, INSET)
M2.gate_contacts(-1, INSET)
rect("Metal1", M1.fingers[0][0] + INSET - R["M1_c1"], nb1, M2.fingers[-1][1] - INSET + R["M1_c1"], nb2)
label("Metal1", DEV["M1"]["nets"]["g"], sn((M2.fingers[0][0] + M2.fingers[-1][1]) / 2), sn((nb1 + nb2) / 2))
M1.strip_to(1, nb1)
poly_bot_n = nb1 + R["M1_c1"] - R["Cnt_d"]
tgo_n = rect("ThickGateOx", M1.bbox.left, poly_bot_n - TGO_E, M2.bbox.right, max(M1.bbox.top, M2.bbox.top))
# substrate tie strip (vss) below the row, linked to the ring by Metal1
pt_y2 = sn(tgo_n[1] - 2 * R["TGO_b"])
pt_y1 = sn(pt_y2 - RING_W)
tap_strip(x_r0, pt_y1, M2.act.right, pt_y2, True)
M1.strip_to(0, pt_y1 + RING_W / 2)
rect("Metal1", ring_x2 - RING_W, pt_y1, ring_x2, ring_y1 + RING_W)
rect("Metal1", ring_x2 - RING_W, pt_y1, x_r0, pt_y2)

# PMOS row: M3 M4 M5 in one NWell, gates (pg) contacted above
ext_p = R["Cnt_e"] + R["Cnt_b"] + R["Cnt_a"] + R["Cnt_d"]
nw_top = sn(pt_y1 - NW_IN)
y_p1 = sn(nw_top - ext_p - TGO_E)
M3 = place("M3", x_r0, y_p1)
M4 = place("M4", M3.act.right + ROW_GAP, y_p1)
M5 = place("M5", M4.act.right + ROW_GAP, y_p1)
for m in (M3, M4, M5):
    pb1, pb2 = m.gate_contacts(+1, INSET)
rect("Metal1", M3.fingers[0][0] + INSET - R["M1_c1"], pb1, M5.fingers[-1][1] - INSET + R["M1_c1"], pb2)
label("Metal1", DEV["M4"]["nets"]["g"], sn(M4.sx(0)), sn((pb1 + pb2) / 2))
M4.strip_to(1, pb2)                       # M4 diode: drain to the pg bar
tgo_p = rect("ThickGateOx", M3.bbox.left, min(M3.bbox.bottom, M5.bbox.bottom), M5.bbox.right,
             pb2 - R["M1_c1"] + R["Cnt_d"] + TGO_E)
# NWell tie strip and vdd bus below the row
nt_y2 = sn(tgo_p[1] - 2 * R["TGO_b"])
nt_y1 = sn(nt_y2 - RING_W)
tap_strip(x_r0, nt_y1, M5.act.right, nt_y2, False)
rect("Metal1", x_vdd - low_hw, nt_y1, M5.act.right, nt_y2)
for m in (M3, M4, M5):
    m.strip_to(0, nt_y1 + RING_W / 2)
rect("NWell", x_r0 - NW_IN, nt_y1 - NW_IN, M5.act.right + NW_IN, nw_top)
label("Metal1", "vdd", (x_r0 + M5.act.right) / 2, (nt_y1 + nt_y2) / 2)
# vdd of the switch NWell: tie -> Metal3 -> column down to the vdd bus
x_tie, y_tie = sn(tie_x1 + tie_w / 2), sn((tie_y1 + tie_y2) / 2)
stack(0, 2, x_tie, y_tie, 1, 1)
y_vdd = sn((nt_y1 + nt_y2) / 2)
rect("Metal3", x_tie - BUS / 2, y_tie - BUS / 2, x_vdd + BUS / 2, y_tie + BUS / 2)
rect("Metal3", x_vdd - BUS / 2, y_vdd, x_vdd + BUS / 2, y_tie + BUS / 2)
stack(0, 2, x_vdd, y_vdd, 1, 1)

# pg: from M2's drain bus down to the PMOS gate bar (Metal2), at the M2
# drain nearest the middle of the PMOS row that is clear of M3's drain
y_pmid = sn((M3.y0 + M3.y1) / 2)
x_ng = M3.sx(1)
x_mid = (M3.act.left + M5.act.right) / 2
cands = [M2.sx(i) for i in range(1, len(M2.strips), 2)
         if abs(M2.sx(i) - x_ng) > 4 * SP and M3.fingers[0][0] + INSET < M2.sx(i) < M5.fingers[-1][1] - INSET]
x_pg = min(cands, key=lambda x: abs(x - x_mid))
rect("Metal2", x_pg - BUS / 2, sn((pb1 + pb2) / 2), x_pg + BUS / 2, y_nmid)
stack(0, 1, x_pg, sn((pb1 + pb2) / 2), 2, 1)
# ng: M3's drain up to the NMOS gate bar
M3.strip_via(1, y_pmid)
rect("Metal2", x_ng - BUS / 2, y_pmid, x_ng + BUS / 2, sn((nb1 + nb2) / 2))
stack(0, 1, x_ng, sn((nb1 + nb2) / 2), 2, 1)
# iref: M5's drain to the right edge
M5.strip_via(1, y_pmid)
x_end = max(c["x"] + c["w"] for c in caps.values()) + R["Mim_c"]
rect("Metal2", M5.sx(1) - via_hw, y_pmid - BUS / 2, x_end, y_pmid + BUS / 2)
label("Metal2", DEV["M5"]["nets"]["d"], x_end - BUS, y_pmid)

missing = [n for n in list(CFG["ports"]) + list(CFG["labelled_nets"]) if n not in LABELLED]
if missing:
    raise ValueError(f"nets without a label: {missing}")
ly.write(CFG["out_gds"])
print("wrote", CFG["out_gds"], "bbox", top.dbbox())
