"""KLayout side of the ptat_ref layout (run by ifnano.layout_ptat_ref).

Run as  klayout -zz -rd cfg=<config.json> -r klayout_ptat_ref.py
with KLAYOUT_PATH pointing at the kit's libs.tech/klayout (SG13_dev PCells).

This file cannot import the ifnano package (KLayout runs it with its own
Python); everything it needs comes in the config JSON written by the wrapper:
  params      the parameter object (params.json of ptat_ref, nested)
  devices     ptat_ref.devices(params): the flat device table of the cell:
              name, kind, nets, sizes (um)
  rules       the kit's DRC rule values (sg13g2_tech_mod.json "drc_rules")
  layers      GDS layer/datatype of each drawn layer, label_layers the
              datatype-25 text layers, pcells the PCell names, out_gds ...
Every device size comes from `devices`; every spacing/width/enclosure from
`rules` (margins are multiples of rule values). The PCells are made first
and measured; every placement and every route is then computed from the
measured geometry (strip and finger positions, active and bounding boxes,
top-plate insets), so no size of the default design is assumed anywhere.

One flat cell. Floorplan (y up):
  cap array (one or two rows of slots, slot = the largest of C1 and the CA
      unit, or wider when the switch block needs it): C1 in the bottom-left
      slot, the CA units in row 0 left to right, then row 1 right to left
      (each CA unit then touches another CA unit, so their top plates can be
      strapped); the bottom plates (Metal5, vss) are joined by Metal5 straps
      in the gaps between the MIMs and one strap along the bottom edge;
  further caps (every other cap_cmim of the table, one cmim each) in row 0
      right of the array: those with the bottom plate on vss first, joined
      to the array's bottom strap; then, a wide-metal space apart, those with
      the bottom plate on vdd, each with its own Metal5 tab down to Metal4;
  below C1, inside one closed p+ guard ring (vss) that runs in the MIM gaps
      around C1: the vc landing (TopMetal1 -> Metal1) and the four switches
      M8 M6 | M7 M9 with the NWell tie of M7/M9 right of M9; the vss strips
      of M8 and M9 run down into the ring's bottom side; the phase lines
      leave the ring downwards on Metal2, straight to the clock driver;
  below the ring, the clock driver (block "clock") as a group of its own:
      an NMOS line under the ring (its p+ tie; past the ring's right side a
      p+ strip of its own lets a tall NMOS rise under CA1), a channel of
      Metal3 tracks, a PMOS line over an n+ strip; devices in series side
      by side, the node between them a Metal1 bridge; the phase lines come
      down through a window in both lines, and the switch block is moved
      right within C1's slot to where the window suits the lines best;
  a landing band below the caps: each top plate that leaves the array
      (CA's, vr; every further cap's) goes TopMetal1 -> TopVia1 -> a Metal5
      island -> Via4 -> Metal4;
  below the clock group, a channel: one horizontal Metal3 track per net; each
      connection reaches its net's track on a vertical of its own with a
      via only there: Metal2 from a terminal below, Metal4 from a landing,
      a tab, the ring or the clock group above (vss from the ring's corner,
      vdd from the switch NWell tie, brought left out of the ring on Metal3;
      the clock group's nets that leave it, right of it);
  below the channel, one line of devices (every MOS but the switches and
      the clock driver): the NMOS group (gates joined below each active to
      a Via1 beside it, a p+ tap strip on vss below), then the PMOS group in
      one NWell with n+ tap
      strips below and above (vdd) and, beside a device that the strips
      leave too far away for the latch-up rule LU.a, n+ tie columns. Every
      source/drain strip has a Via1 at its top end and a Metal2 vertical up
      to its net's track; every gate and tap strip has a vertical of its own.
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
import random

import pya

CFG = json.load(open(globals()["cfg"]))
R = CFG["rules"]
LAYERS = CFG["layers"]
LABELS = CFG["label_layers"]
PINS = CFG["pin_layers"]
PCELLS = CFG["pcells"]
DEV = {d["name"]: d for d in CFG["devices"]}
GRID = R["grid"]

# The switch block, C1 and CA are drawn for these connections; a change of
# the generator's connections must show up here, not as an LVS puzzle. Every
# other device is placed and routed from its table entry alone.
SWITCH_TOPOLOGY = {
    "M6": ({"vr", "vc"}, "phi1"), "M7": ({"vr", "vc"}, "phi1b"),
    "M8": ({"vc", "vss"}, "phi2"), "M9": ({"vc", "vss"}, "phi2b"),
}
for _n, (_sd, _g) in SWITCH_TOPOLOGY.items():
    if _n not in DEV:
        raise ValueError(f"{_n}: not in the device table")
    _nets = DEV[_n]["nets"]
    if {_nets["d"], _nets["s"]} != _sd or _nets["g"] != _g:
        raise ValueError(f"{_n}: connections {_nets} differ from the drawn wiring")
    if int(DEV[_n]["vals"]["ng"]) != 1 or int(DEV[_n]["vals"]["m"]) != 1:
        raise ValueError(f"{_n}: the layout draws one finger (ng=1, m=1)")
for _n, _p in (("C1", "vc"), ("CA", "vr")):
    if _n not in DEV or (DEV[_n]["nets"]["p"], DEV[_n]["nets"]["n"]) != (_p, "vss"):
        raise ValueError(f"{_n}: cap connections differ from the drawn wiring")
if int(DEV["C1"]["vals"]["m"]) != 1:
    raise ValueError("C1 is drawn as one cmim (m=1)")
PHASES = [SWITCH_TOPOLOGY[n][1] for n in SWITCH_TOPOLOGY]
SWITCH_NETS = {"vc", *PHASES}
# The clock driver (block "clock") is drawn as a group of its own below the
# switch block, so that the phase lines stay short; every other MOS but the
# switches goes into the device line.
if "clock" not in CFG.get("blocks", {}):
    raise ValueError("the config names no clock block (blocks.clock)")
CLOCK_DEVS = [n for n in CFG["blocks"]["clock"]]
for _n in CLOCK_DEVS:
    if _n not in DEV or DEV[_n]["kind"] not in (CFG["nmos"], CFG["pmos"]):
        raise ValueError(f"{_n}: a clock driver device that is not a MOS of the table")
ROW_DEVS = [d["name"] for d in CFG["devices"]
            if d["kind"] in (CFG["nmos"], CFG["pmos"]) and d["name"] not in SWITCH_TOPOLOGY
            and d["name"] not in CLOCK_DEVS]
EXTRA_CAPS = [d["name"] for d in CFG["devices"]
              if d["kind"] == CFG["cmim"] and d["name"] not in ("C1", "CA")]
for _n in ROW_DEVS + CLOCK_DEVS:
    _d = DEV[_n]
    _bulk = "vss" if _d["kind"] == CFG["nmos"] else "vdd"
    if _d["nets"]["b"] != _bulk:
        raise ValueError(f"{_n}: bulk {_d['nets']['b']} (the layout ties {_d['kind']} bulks to {_bulk})")
    if int(_d["vals"]["m"]) != 1:
        raise ValueError(f"{_n}: the layout draws m=1 (fingers as ng)")
    _touch = {_d["nets"][t] for t in ("d", "g", "s")}
    if _n in ROW_DEVS and SWITCH_NETS & _touch:
        raise ValueError(f"{_n}: touches a net of the switch block ({_d['nets']})")
    if _n in CLOCK_DEVS and "vc" in _touch:
        raise ValueError(f"{_n}: a clock driver device on the switched node vc ({_d['nets']})")
for _p in PHASES:
    if not any(_p in DEV[_n]["nets"].values() for _n in CLOCK_DEVS):
        raise ValueError(f"phase {_p}: no device of the clock driver drives it")
for _n in EXTRA_CAPS:
    _d = DEV[_n]
    if int(_d["vals"]["m"]) != 1 or _d["nets"]["n"] not in ("vss", "vdd") or _d["nets"]["p"] in SWITCH_NETS:
        raise ValueError(f"{_n}: the layout draws a further cap as one cmim with its "
                         f"bottom plate on vss or vdd ({_d['nets']}, m={_d['vals']['m']})")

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


PIN_HALF = 0.05     # half side of a port's pin square (um), inside the
                    # narrowest metal a label sits on (Metal1, 0.16 um)


def label(layer_name, text, x, y):
    """Net name text on the layer's datatype-25 label layer, placed on
    metal of that net (the only text the kit's LVS deck and kpex read).
    A port's label also gets a pin square of the same layer (datatype 2)
    around it: kpex puts the port's node of the R/C network there, so the
    extracted cell is driven at its pins."""
    LABELLED.add(text)
    l, d = LABELS[layer_name]
    top.shapes(ly.layer(l, d)).insert(pya.DText(text, pya.DTrans(pya.DVector(sn(x), sn(y)))))
    if text in CFG["ports"]:
        pl, pd = PINS[layer_name]
        top.shapes(ly.layer(pl, pd)).insert(pya.DBox(sn(x) - PIN_HALF, sn(y) - PIN_HALF,
                                                     sn(x) + PIN_HALF, sn(y) + PIN_HALF))


def cut_spans(x1, x2, size, space):
    """(left, right) of each cut of a row of size-wide cuts centred in [x1, x2]."""
    pitch = size + space
    n = max(1, int((x2 - x1 - size) / pitch + 1 + 1e-9))
    o = sn(x1 + (x2 - x1 - (n * pitch - space)) / 2)
    return [(o + i * pitch, o + i * pitch + size) for i in range(n)]


def squares(name, x1, y1, x2, y2, size, space):
    """Fill the box with an array of size x size cuts, centred, on grid."""
    return [rect(name, a1, b1, a2, b2)
            for a1, a2 in cut_spans(x1, x2, size, space)
            for b1, b2 in cut_spans(y1, y2, size, space)]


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
    for x1, x2 in gate_cut_ranges(fingers, keep_out, clear):
        cuts += contacts(x1, c1, x2, c2)
    need(cuts, f"no room for a gate contact on {[d.name for d in devs]}")
    mx1 = min(c[0] for c in cuts) - R["M1_c1"]
    mx2 = max(c[2] for c in cuts) + R["M1_c1"]
    return rect("Metal1", mx1, m1, mx2, m2), poly


def gate_cut_ranges(fingers, keep_out=(), clear=SP):
    """x range of each finger's gate contacts (fingers without room left
    out), keeping `clear` from the keep-out intervals of Metal1."""
    out = []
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
        out.append((x1, x2))
    return out


def gate_metal_x(fingers, keep_out=(), clear=SP):
    """x span of the Metal1 that gate_row draws over the contacts."""
    spans = [c for x1, x2 in gate_cut_ranges(fingers, keep_out, clear)
             for c in cut_spans(x1, x2, R["Cnt_a"], R["Cnt_b1"])]
    need(spans, "no room for a gate contact")
    return min(c[0] for c in spans) - R["M1_c1"], max(c[1] for c in spans) + R["M1_c1"]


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
MOS = {n: Mos(n) for n in list(SWITCH_TOPOLOGY) + ROW_DEVS + CLOCK_DEVS}
M6, M7, M8, M9 = (MOS[n] for n in ("M6", "M7", "M8", "M9"))
c1v, cav = DEV["C1"]["vals"], DEV["CA"]["vals"]
n_ca = int(cav["m"])
for _nm in ["C1", "CA"] + EXTRA_CAPS:
    _v = DEV[_nm]["vals"]
    need(_v["w"] * _v["l"] <= R["Mim_g"] and min(_v["w"], _v["l"]) >= R["Mim_a"]
         and _v["w"] * _v["l"] >= R["Mim_f"],
         f"{_nm}: one cmim of {_v['w']} x {_v['l']} um is outside MIM.a/MIM.f/MIM.g")
C1S = cmim_cell(c1v["w"], c1v["l"])
CAS = cmim_cell(cav["w"], cav["l"])
XS = {n: cmim_cell(DEV[n]["vals"]["w"], DEV[n]["vals"]["l"]) for n in EXTRA_CAPS}
# MIM gap: bottom plates meet (MIM.c on each side), MIM.b, and TopMetal1
# space (TM1.b) between the top plates, which sit inset in the MIM.
# Rounded up to two grids, so that the ring's centre line is on grid.
GAP_MIM = max(2 * R["Mim_c"], R["Mim_b"],
              R["TM1_b"] - 2 * min([C1S["inset"], CAS["inset"]] + [x["inset"] for x in XS.values()]))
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

# ---------------------------------------------------------------- clock driver group: x plan
# The clock driver is drawn below the ring (see "clock driver group" below).
# Its x plan comes first, as it decides where the switch block sits: the
# phase lines come straight down from the switch gates through a window in
# the group's two lines, and the switch block moves right (within C1's
# slot, which does not grow for it) so that the window falls where the
# lines want it.
M1_SP = max(R["M1_b"], R["M1_e"])
VSS_STRIP = {"M8": 0, "M9": 1}                 # the switches' vss strips
p2_hw = stack_half(1, 2, 1, 1)[0]               # Metal2/Metal3 pads of one Via2
p4_hw = stack_half(2, 3, 1, 1)[0]               # Metal3/Metal4 pads of one Via3
v4_hh = stack_half(0, 3, 1, 1)[1]               # pads of a Via1..Via3 stack
x_rv = sn(ring_x1 + RING_W / 2)                  # vss drop at the ring's corner
x_vdl = dn(x_rv - 2 * p4_hw - SP)               # vdd drop left of it
x_line = sn(min(ring_x1, x_vdl - p4_hw))        # left edge of the lines below
CK_N = [MOS[n] for n in CLOCK_DEVS if DEV[n]["kind"] == CFG["nmos"]]
CK_P = [MOS[n] for n in CLOCK_DEVS if DEV[n]["kind"] == CFG["pmos"]]
need(CK_N and CK_P, "the clock driver group is drawn as one NMOS and one PMOS line")
RAIL = {CFG["nmos"]: "vss", CFG["pmos"]: "vdd"}   # S/D on this net: a strip to the tie
for m in CK_N + CK_P:
    pitch = min([m._m1[i + 1].left - m._m1[i].left for i in range(len(m._m1) - 1)] + [1e9])
    need(pitch >= 2 * via_hw + R["Mn_b"], f"{m.name}: source/drain strips too close for their verticals")
FLIP = {}         # device name -> True: its even strips are the drain (LVS takes either)


def strip_net(name, i, flip=None):
    """Net of S/D strip i of a device: even strips the source, odd the
    drain, or the other way round for a flipped device."""
    f = FLIP.get(name, False) if flip is None else flip.get(name, FLIP.get(name, False))
    return DEV[name]["nets"]["s" if (i % 2 == 0) != f else "d"]


def strip_off(m, i):
    """x of S/D strip i's centre from the active's left edge."""
    return (m._m1[i].left + m._m1[i].right) / 2 - m._act.left


OUTSIDE = set()   # nets with a terminal outside the group (not a switch gate)
TERMS = {}        # net -> its source/drain and gate terminals in the table
for _d in CFG["devices"]:
    for _t, _v in _d["nets"].items():
        if _t != "b":
            TERMS.setdefault(_v, []).append((_d["name"], _t))
        if _t != "b" and _d["name"] not in CLOCK_DEVS and not (_d["name"] in SWITCH_TOPOLOGY and _t == "g"):
            OUTSIDE.add(_v)

# Blocks of a line: devices in series, set side by side so that the node
# between two of them (a net of the group with just two terminals, both
# sources/drains of the same line, not a phase line, port or labelled net)
# lies on their facing end strips: a Metal1 bridge on the side away from
# the channel joins them, and the net needs no track. A block is a list of
# devices; turning it round mirrors each device (for a device with an even
# number of strips, source and drain change places: FLIP).
BRIDGED = set()
BLOCKS = {CFG["nmos"]: [[m] for m in CK_N], CFG["pmos"]: [[m] for m in CK_P]}


def variants(block):
    """The block as it is and turned round: (devices, FLIP changes)."""
    yield list(block), {}
    yield list(reversed(block)), {m.name: not FLIP.get(m.name, False)
                                  for m in block if len(m._m1) % 2 == 0}


def end_net(m, side, flip):
    return strip_net(m.name, 0 if side == 0 else len(m._m1) - 1, flip)


for _net in sorted(TERMS):
    _t = TERMS[_net]
    if _net in OUTSIDE or _net in PHASES or _net in CFG["ports"] or _net in CFG["labelled_nets"] \
            or _net in RAIL.values() or len(_t) != 2 or any(t == "g" for _, t in _t) \
            or any(int(DEV[n]["vals"]["ng"]) != 1 for n, _ in _t):
        continue
    _a, _b = (MOS[n] for n, _ in _t)
    if _a.kind != _b.kind:
        continue
    _bl = BLOCKS[_a.kind]
    _A, _B = (next(b for b in _bl if m in b) for m in (_a, _b))
    if _A is _B:
        continue
    _done = False
    for (_X, _x), (_Y, _y) in (((_A, _a), (_B, _b)), ((_B, _b), (_A, _a))):
        for _xl, _xo in variants(_X):
            if _xl[-1] is not _x or end_net(_x, 1, _xo) != _net:
                continue
            for _yl, _yo in variants(_Y):
                if _yl[0] is not _y or end_net(_y, 0, _yo) != _net:
                    continue
                FLIP.update(_xo)
                FLIP.update(_yo)
                _bl.remove(_X)
                _bl.remove(_Y)
                _bl.append(_xl + _yl)
                BRIDGED.add(_net)
                _done = True
                break
            if _done:
                break
        if _done:
            break
for _k in BLOCKS:                                # table order of their first devices
    BLOCKS[_k].sort(key=lambda b: min(CLOCK_DEVS.index(m.name) for m in b))


def line_xs(devs, x_start):
    """x plan of a line of devices, left to right from the metal edge
    x_start, each with its gate column left of it: {name: (active left,
    gate column x)} and the right metal edge."""
    cur_m, prev_a, out = x_start, None, {}
    for m in devs:
        x_g = up(cur_m + SP + via_hw)
        a = max(x_g + via_hw + SP, x_g + 2 * via_hw + SP - strip_off(m, 0))
        if prev_a is not None:
            a = max(a, prev_a + ACT_GAP)
        a = up(a)
        if m.kind == CFG["nmos"] and n_side(m, a) is None:
            # past the ring's right side rather than across it
            a = up(RING_X2 + TAP_CLR + m.left_margin)
            x_g = max(x_g, dn(min(a - via_hw - SP, a - 2 * via_hw - SP + strip_off(m, 0))))
        cur_m = max(a + strip_off(m, len(m._m1) - 1) + via_hw, a + m._m1[-1].right - m._act.left)
        prev_a = a + m.act_w
        out[m.name] = (a, x_g)
    return out, cur_m


def switch_gate_x(m, a):
    """x of switch m's gate via, its active's left edge at a: the middle of
    its gate contacts, moved clear of a vss strip that runs past them."""
    ox = sn(a - m._act.left)
    fingers = [(g.left + ox, g.right + ox) for g in m._gp]
    strips = [(b.left + ox, b.right + ox) for b in m._m1]
    keep = [strips[VSS_STRIP[m.name]]] if m.name in VSS_STRIP else []
    x1, x2 = gate_metal_x(fingers, keep, M1_SP)
    xc = (x1 + x2) / 2
    if keep:
        v1, v2 = keep[0]
        xc = up(max(xc, v2 + M1_SP + via_hw)) if v2 < xc else dn(min(xc, v1 - M1_SP - via_hw))
    return sn(xc)


def sw_need(x0):
    """C1's slot width that the switch block placed at x0 asks for."""
    _, _, _, a9, (_, t2) = switch_xs(x0)
    return max(a9 + M9.act_w + M9.right_margin, t2 + NW_TIE) + RING_CLR + RING_W / 2 - GAP_MIM / 2


_a0 = dict(zip(("M8", "M6", "M7", "M9"), switch_xs(0.0)[:4]))
G_OFF = {n: switch_gate_x(MOS[n], _a0[n]) for n in SWITCH_TOPOLOGY}   # gate x - x0
sw_x0_min = sw_x0
sw_x0_max = sw_x0_min + max(0.0, dn(up(max(c1v["w"], cav["w"], sw_need(sw_x0_min))) - sw_need(sw_x0_min)))
WIN = "window"
# The ring's right side and bottom, known before they are drawn (C1's slot
# does not grow for the switch block's move; the ring's bottom depends on
# the switches' heights only); checked against the drawn ring below.
S_X_PLAN = up(max(c1v["w"], cav["w"], sw_need(sw_x0_min)))
RING_X2 = sn(S_X_PLAN + GAP_MIM / 2 + RING_W / 2)
_y0 = {m.name: y_top_sw - m.act_h for m in (M8, M6, M7, M9)}
_y_gvia = sn(min(y - GC_M1 for y in _y0.values()) - via_hh)
_tie_y1 = min(_y0["M9"], y_top_sw - 2 * TIE_W)
_nw_b = min(_y0["M7"] - M7.bottom_margin, _y0["M9"] - M9.bottom_margin, _tie_y1 - NW_TIE)
_tgo_b = min(min(_y0[m.name] - m.bottom_margin for m in (M8, M6, M7, M9)),
             min(y - GC_P1 for y in _y0.values()) - R["TGO_c"])
RING_Y1 = dn(min(_nw_b - NW_SP, _tgo_b - TAP_CLR, _y_gvia - via_hh - SP) - RING_W)
# Right of the ring, under CA1, an NMOS may rise above the ring's bottom:
# its p+ tie is then a strip of its own, kept below the landing band.
Y_TIE_R2 = dn(y_land - low_hh - SP)              # top of that p+ strip
Y_TIE_R1 = sn(Y_TIE_R2 - TAP_W)
W_Y = 20.0        # the plan's cost of one um of height of the NMOS line (area, verticals)


def n_side(m, a):
    """Where NMOS m with its active's left edge at a may be tied: "ring"
    (its strips over the ring's bottom side), "right" (its thick oxide
    past the ring's right side), or None."""
    if a + m._m1[-1].right - m._act.left <= RING_X2 - 1e-9:
        return "ring"
    if a - m.left_margin >= RING_X2 + TAP_CLR - 1e-9:
        return "right"
    return None


def n_bottom(m, side):
    """The highest bottom of NMOS m's active tied on this side."""
    top = RING_Y1 if side == "ring" else Y_TIE_R1
    return top - TAP_CLR - m.top_margin - m.act_h


def weight(net):
    """How much a net's stretch counts: a phase line in full, another net
    of the group by half; a net that leaves the group, a port or a rail
    not at all."""
    if net in PHASES:
        return 1.0
    if net in OUTSIDE or net in CFG["ports"] or net in RAIL.values():
        return 0.0
    return 0.5


def expand(seq):
    """A line's sequence (blocks, each (devices, FLIP changes, turned), and
    the window) as the devices left and right of the window and the FLIP
    changes."""
    left, right, flip = [], [], {}
    side = left
    for item in seq:
        if item == WIN:
            side = right
            continue
        side += item[0]
        flip.update(item[1])
    return left, right, flip


def turned(item):
    """The block turned round: each device mirrored (a device with an even
    number of strips then has source and drain the other way round)."""
    devs, _, was = item
    fl = {} if was else {m.name: not FLIP.get(m.name, False) for m in devs if len(m._m1) % 2 == 0}
    return list(reversed(devs)), fl, not was


def plan(seqs):
    """x plan of both lines (their sequences): (cost, switch block x0,
    {name: (active left, x_g)}, right metal edge, FLIP changes), or None
    when the switch block cannot move that far."""
    parts = [expand(seqs[k]) for k in (CFG["nmos"], CFG["pmos"])]
    flip = {**parts[0][2], **parts[1][2]}
    xs, e_l = {}, None
    for left, _, _ in parts:
        if left:
            x, e = line_xs(left, x_rv + p4_hw)
            xs.update(x)
            e_l = e if e_l is None else max(e_l, e)
    x0 = sw_x0_min if e_l is None else max(sw_x0_min, up(e_l + SP + p2_hw - min(G_OFF.values())))
    if x0 > sw_x0_max + 1e-9:
        return None
    e_r = x0 + max(G_OFF.values()) + p2_hw
    for _, right, _ in parts:
        x, e = line_xs(right, x0 + max(G_OFF.values()) + p2_hw)
        xs.update(x)
        e_r = max(e_r, e)
    pts = {}
    for n, off in G_OFF.items():
        pts.setdefault(SWITCH_TOPOLOGY[n][1], []).append(x0 + off)
    for name, (a, x_g) in xs.items():
        m = MOS[name]
        pts.setdefault(DEV[name]["nets"]["g"], []).append(x_g)
        for i in range(len(m._m1)):
            net = strip_net(name, i, flip)
            if net != RAIL[m.kind] and net not in BRIDGED:
                pts.setdefault(net, []).append(a + strip_off(m, i))
    cost = sum(weight(n) * (max(v) - min(v)) for n, v in pts.items())
    # the direct drops (nets that leave the group) of the two lines must not
    # meet: an NMOS one passes the PMOS line on its way down
    drops = sorted((x, n) for n, v in pts.items() if n in OUTSIDE for x in v)
    for (x1, n1), (x2, n2) in zip(drops, drops[1:]):
        if n1 != n2 and x2 - x1 < 2 * p4_hw + SP - 1e-9:
            cost += 1e6
    # the NMOS line's bottom: the lowest that one of its devices asks for
    sides = {}
    for m in CK_N:
        sides[m.name] = n_side(m, xs[m.name][0])
    devs = parts[0][0] + parts[0][1]
    for ma, mb in zip(devs, devs[1:]):
        if sides[ma.name] != sides[mb.name] and strip_net(ma.name, len(ma._m1) - 1, flip) in BRIDGED \
                and strip_net(mb.name, 0, flip) == strip_net(ma.name, len(ma._m1) - 1, flip):
            cost += 1e6                      # a bridge across the ring's right side: not drawn
    ny0 = dn(min(n_bottom(m, sides[m.name]) for m in CK_N))
    cost -= W_Y * ny0
    return (round(cost, 6), round(e_r, 6), x0), x0, xs, e_r, flip, ny0, sides


# The order of each line's blocks, which way round, and the window's place
# in them: the lowest plan cost found by a search with a fixed seed (so
# the same table always gives the same layout). A move takes one item (a
# block or the window) of one line to another place, or turns a block
# round. Starts: the table's order with the window at each place of the
# NMOS line (first in the PMOS line), each improved by every move while one
# lowers the cost; and a simulated annealing from the first start (moves
# drawn at random, a worse one accepted with a chance that falls as the
# search goes on), improved the same way. The best plan found is kept.
ANNEAL_STEPS = 6000


def moves(seq):
    """Every sequence one move away."""
    for i in range(len(seq)):
        rest = seq[:i] + seq[i + 1:]
        for j in range(len(seq)):
            if j != i:
                yield rest[:j] + [seq[i]] + rest[j:]
        if seq[i] != WIN:
            yield seq[:i] + [turned(seq[i])] + seq[i + 1:]


def descend(cur, seq):
    """Every move that lowers the cost, until none does."""
    better = True
    while better:
        better = False
        for k in (CFG["nmos"], CFG["pmos"]):
            for mv in moves(seq[k]):
                r = plan({**seq, k: mv})
                if r is not None and r[0] < cur[0]:
                    cur, seq, better = r, {**seq, k: mv}, True
    return cur, seq


_base = {k: [(b, {}, False) for b in BLOCKS[k]] for k in BLOCKS}
_starts = [{CFG["nmos"]: _base[CFG["nmos"]][:w] + [WIN] + _base[CFG["nmos"]][w:],
            CFG["pmos"]: [WIN] + _base[CFG["pmos"]]} for w in range(len(_base[CFG["nmos"]]) + 1)]
_best = None
for _seq in _starts:
    _cur = plan(_seq)
    if _cur is not None:
        _cur, _seq = descend(_cur, _seq)
        if _best is None or _cur[0] < _best[0][0]:
            _best = (_cur, _seq)
_rng = random.Random(20261217)
_seq = _starts[0]
_cur = plan(_seq)
_ann = (_cur, _seq)
for _step in range(ANNEAL_STEPS if _cur is not None else 0):
    _t = 20.0 * (0.005 ** (_step / ANNEAL_STEPS))       # from 20 down to 0.1
    _k = (CFG["nmos"], CFG["pmos"])[_rng.randrange(2)]
    _new = list(_seq[_k])
    _i = _rng.randrange(len(_new))
    if _new[_i] != WIN and _rng.random() < 0.25:
        _new[_i] = turned(_new[_i])
    else:
        _it = _new.pop(_i)
        _new.insert(_rng.randrange(len(_new) + 1), _it)
    _r = plan({**_seq, _k: _new})
    if _r is None:
        continue
    _d = _r[0][0] - _cur[0][0]
    if _d <= 0 or _rng.random() < math.exp(-_d / _t):
        _cur, _seq = _r, {**_seq, _k: _new}
        if _cur[0] < _ann[0][0]:
            _ann = (_cur, _seq)
if _ann[0] is not None:
    _ann = descend(*_ann)
    if _best is None or _ann[0][0] < _best[0][0]:
        _best = _ann
need(_best is not None and _best[0][0][0] < 1e6, "no place for the clock group's lines")
(_, sw_x0, CKX, ck_cols_right, _flip, NY0, N_SIDE), SEQ = _best
FLIP.update(_flip)
CK_LINE = {k: expand(SEQ[k])[0] + expand(SEQ[k])[1] for k in SEQ}   # each line left to right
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

# further caps, row 0, right of the array: vss bottom plates first (joined
# to the array by a strap in the gap and the bottom strap), then, a wide-
# metal space (Mn.f) away from every vss plate, the vdd bottom plates (a
# strap in the gap between two of them; each gets its own tab below)
XS_VSS = [n for n in EXTRA_CAPS if DEV[n]["nets"]["n"] == "vss"]
XS_VDD = [n for n in EXTRA_CAPS if DEV[n]["nets"]["n"] == "vdd"]
SEP = sn(math.ceil(max(GAP_MIM, 2 * e + R["Mn_f"] + R["Mn_b"]) / (2 * GRID) - 1e-6) * 2 * GRID)
xcaps = {}
prev_r, prev_t, bot_r = arr_x2, arr_y2, arr_x2
for i, nm in enumerate(XS_VSS + XS_VDD):
    first_vdd = bool(XS_VDD) and nm == XS_VDD[0]
    x = prev_r + (SEP if first_vdd else GAP_MIM)
    xcaps[nm] = cmim(XS[nm], x, 0)
    cap_t = xcaps[nm]["y"] + xcaps[nm]["l"]
    if not first_vdd:
        rect("Metal5", prev_r, -e, xcaps[nm]["x"], max(prev_t, cap_t) + e)
    if nm in XS_VSS:
        bot_r = xcaps[nm]["x"] + xcaps[nm]["w"]
    prev_r, prev_t = xcaps[nm]["x"] + xcaps[nm]["w"], cap_t
if bot_r > arr_x2:
    rect("Metal5", arr_x2, -e, bot_r + e, 0)              # the bottom strap, on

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

# ---------------------------------------------------------------- clock driver group
# Below the ring and above the channel, so that the phase lines stay short:
#   the NMOS line: actives' bottoms in a row, the tallest one a thick-oxide
#       margin and TAP_CLR under the ring, whose bottom side is their p+ tie
#       (vss strips run up into it; past the ring's right side, into a p+
#       strip that continues it); gates joined below each active;
#   the group's channel: Metal3 tracks, one per stretch of a net (nets whose
#       stretches do not overlap share a track), narrow between the vias;
#   the PMOS line: actives' tops in a row, gates joined above each active;
#       an n+ strip (vdd) below it, into which the vdd strips run down.
# Each line (x plan above) holds blocks of devices in series, side by side
# with the node between two of them on their facing end strips, joined by
# a Metal1 bridge on the side away from the channel. Verticals: from the
# NMOS line Metal4 down, from the PMOS line Metal2 up, so that they never
# meet. The phase lines come straight down on Metal2 from the switch gates
# through the window in both lines. A net that leaves the group (a
# terminal elsewhere in the table) goes down right of the group on a Metal4
# drop to the channel below; vdd from the n+ strip too.
RW = up(max(R["Mn_a"], R["V1_a"] + 2 * R["V1_c1"]))   # vertical width (Metal2)
RW4 = up(max(R["Mn_a"], R["Vn_a"] + 2 * R["Vn_c1"]))  # vertical width (Metal4)
T_HW = max(p2_hw, p4_hw, BUS / 2)               # track half width at a via
T_PITCH = 2 * T_HW + SP
TRK_HW = up(R["Mn_a"] / 2)                       # the group's tracks between vias
GC_BAR = (GC_M0 + GC_M1) / 2                   # gate bar centre beyond the active
LU_A = R["LU_a"] - 2 * NW_IN                   # latch-up distances, with a margin
LU_B = R["LU_b"] - 2 * NW_IN
y_lab = sn(ring_y1 - SP - BUS / 2)             # the phase labels, below the ring
y_rv = sn(ring_y1 + RING_W / 2)

# connection points: (net, kind, x, device, strip index or "g")
#   n: Metal4 from an NMOS terminal down;  p: Metal2 from a PMOS terminal up;
#   s: a switch line, Metal2 from its gate via down;
#   dn, dp: a terminal on a net that leaves the group (a terminal elsewhere
#       in the table): a Metal4 drop of its own straight down to the channel
#       below the group, past the channel between the lines (no track there)
PTS = []
for k, kind in ((CFG["nmos"], "n"), (CFG["pmos"], "p")):
    for m in CK_LINE[k]:
        a, x_g = CKX[m.name]
        g = DEV[m.name]["nets"]["g"]
        PTS.append((g, "d" + kind if g in OUTSIDE else kind, x_g, m, "g"))
        for i in range(len(m._m1)):
            net = strip_net(m.name, i)
            if net != RAIL[m.kind] and net not in BRIDGED:
                PTS.append((net, "d" + kind if net in OUTSIDE else kind, a + strip_off(m, i), m, i))
for m in SWITCHES:
    PTS.append((DEV[m.name]["nets"]["g"], "s", gate_x[m.name], m, "g"))
at = {}
for net, kind, x, *_ in PTS:
    if kind in ("n", "p", "s"):
        at.setdefault(net, []).append(x)
x_vdd_drop = up(max([ck_cols_right] + [x for _, _, x, *_ in PTS]) + SP + p4_hw)   # vdd from the n+ strip

# tracks: nets with two or more points; left-edge packing of their stretches
spans = sorted(((min(xs) - T_HW, max(xs) + T_HW, net) for net, xs in at.items()
                if max(xs) - min(xs) > 1e-9), key=lambda t: (t[0], t[2]))
ends, TRK_OF = [], {}
for x1, x2, net in spans:
    for k, e_ in enumerate(ends):
        if e_ + SP <= x1 + 1e-9:
            ends[k] = x2
            TRK_OF[net] = k
            break
    else:
        ends.append(x2)
        TRK_OF[net] = len(ends) - 1
for net, kind, *_ in PTS:
    need(net in TRK_OF or kind in ("dn", "dp"), f"{net}: a point of the clock group with nowhere to go")

# NMOS line
need(abs(ring_y1 - RING_Y1) < 1e-6 and abs(ring_x2 - RING_X2) < 1e-6,
     "the ring is not where the clock group's plan put it")
Y_N, Y_P = {}, {}                 # (device name, strip index or "g") -> y of its via
for m in CK_N:
    a, x_g = CKX[m.name]
    m.place(a, NY0 + m.act_h)
    y_tied = ring_y1 if N_SIDE[m.name] == "ring" else Y_TIE_R1
    need(y_tied - m.y0 <= LU_B, f"{m.name}: NMOS too far from its p+ tie (LU.b)")
    gbox, _ = gate_row([m], -1)
    yb = sn((gbox[1] + gbox[3]) / 2)
    rect("Metal1", x_g - via_hw, gbox[1], gbox[2], gbox[3])
    stack(0, 3, x_g, yb, 1, 1)
    Y_N[(m.name, "g")] = yb
    y_sd = sn(m.y0 + v4_hh) if m.act_h >= 2 * v4_hh else sn((m.y0 + m.y1) / 2)
    for i in range(len(m.strips)):
        if strip_net(m.name, i) == "vss":
            m.strip_to(i, ring_y1 + RING_W / 2 if N_SIDE[m.name] == "ring" else (Y_TIE_R1 + Y_TIE_R2) / 2)
        elif strip_net(m.name, i) not in BRIDGED:
            stack(0, 3, m.sx(i), y_sd, 1, 1)
            Y_N[(m.name, i)] = y_sd
    m.low = min(m.y0 - GC_M1, yb - v4_hh, y_sd - v4_hh)     # its lowest metal
n_low = min(m.low for m in CK_N)
# right of the ring the vss strips run up into a p+ strip of their own,
# joined on Metal1 to the ring's right side (Activ apart)
RIGHT_N = [m for m in CK_N if N_SIDE[m.name] == "right"]
if RIGHT_N:
    xt1 = sn(ring_x2 + R["Act_b"])
    tap_strip(xt1, Y_TIE_R1, up(max(max(m.strips[-1][1] for m in RIGHT_N), xt1 + TAP_W)), Y_TIE_R2, True)
    rect("Metal1", ring_x2 - RING_W, Y_TIE_R1, xt1 + RING_W, Y_TIE_R2)

yct = dn(n_low - SP)
LTRACK = {net: sn(yct - T_HW - k * T_PITCH) for net, k in TRK_OF.items()}
ycb = min(list(LTRACK.values()) + [yct + T_HW]) - T_HW

# PMOS line: its highest metal SP under the last track
p_top = max(max(GC_M1, GC_BAR + via_hh) for m in CK_P)
PY1 = dn(ycb - SP - p_top)
ns_y2 = dn(PY1 - max(m.act_h + m.bottom_margin for m in CK_P) - TAP_CLR)
ns_y1 = sn(ns_y2 - TAP_W)
ns_yc = sn((ns_y1 + ns_y2) / 2)
for m in CK_P:
    a, x_g = CKX[m.name]
    m.place(a, PY1)
    need(m.y1 - ns_y2 <= LU_A, f"{m.name}: PMOS too far from the n+ strip below it (LU.a)")
    gbox, _ = gate_row([m], +1)
    yb = sn((gbox[1] + gbox[3]) / 2)
    rect("Metal1", x_g - via_hw, gbox[1], gbox[2], gbox[3])
    stack(0, 1, x_g, yb, 1, 1)
    Y_P[(m.name, "g")] = yb
    y_sd = sn(m.y1 - via_hh) if m.act_h >= 2 * via_hh else sn((m.y0 + m.y1) / 2)
    for i in range(len(m.strips)):
        if strip_net(m.name, i) == "vdd":
            m.strip_to(i, ns_yc)
        elif strip_net(m.name, i) not in BRIDGED:
            stack(0, 1, m.sx(i), y_sd, 1, 1)
            Y_P[(m.name, i)] = y_sd
need(min(m.y0 for m in CK_N) - max(m.bbox.top for m in CK_P) >= NW_SP - 1e-9,
     "the clock group's NWell too close to its NMOS")
# thick oxide over both lines and the channel between them; NWell over the
# PMOS line and its n+ strip; the n+ strip out to the vdd drop
# (one rectangle up to the NMOS line's bottom, and one over each side's
# NMOS: under the ring up to their tallest, past it up to theirs)
ck_all = CK_N + CK_P
rect("ThickGateOx", min(m.bbox.left for m in ck_all), min(m.bbox.bottom for m in CK_P),
     max(m.bbox.right for m in ck_all), NY0)
_seg = {}
for side in ("ring", "right"):
    devs = [m for m in CK_N if N_SIDE[m.name] == side]
    if devs:
        _seg[side] = rect("ThickGateOx", min(m.bbox.left for m in devs), NY0 - R["TGO_c"],
                          max(m.bbox.right for m in devs), max(m.bbox.top for m in devs))
if len(_seg) == 2 and _seg["right"][0] - _seg["ring"][2] < R["TGO_e"]:
    # closer than the thick oxide's space: one shape (up to the lower top)
    rect("ThickGateOx", _seg["ring"][2], NY0 - R["TGO_c"], _seg["right"][0],
         min(_seg["ring"][3], _seg["right"][3]))
ns_x1 = sn(min(m.bbox.left for m in CK_P) + NW_IN - NW_TIE)
tap_strip(ns_x1, ns_y1, x_vdd_drop + via_hw, ns_y2, False)
rect("NWell", ns_x1 - NW_TIE, ns_y1 - NW_TIE, x_vdd_drop + via_hw + NW_TIE,
     max(m.bbox.top for m in CK_P))
stack(0, 3, x_vdd_drop, ns_yc, 1, 1)

# verticals, tracks, drops; Metal2 and Metal4 verticals of different nets
# are judged where their heights overlap (the landing band's drops join the
# Metal4 check below)
M2V, M4V = [], []                 # (net, x, y low, y high)
CK_DIRECT = []                    # (net, x, y): the direct drops, from y down
for net, kind, x, m, i in PTS:
    ty = LTRACK.get(net)
    if kind == "dn":
        CK_DIRECT.append((net, x, Y_N[(m.name, i)]))
    elif kind == "dp":
        stack(1, 3, x, Y_P[(m.name, i)], 1, 1)
        CK_DIRECT.append((net, x, Y_P[(m.name, i)]))
    elif kind == "n":
        y = Y_N[(m.name, i)]
        rect("Metal4", x - RW4 / 2, ty, x + RW4 / 2, y)
        stack(2, 3, x, ty, 1, 1)
        M4V.append((net, x, ty - p4_hw, y + v4_hh))
    elif kind == "p":
        y = Y_P[(m.name, i)]
        rect("Metal2", x - RW / 2, y, x + RW / 2, ty)
        stack(1, 2, x, ty, 1, 1)
        M2V.append((net, x, y - via_hh, ty + p2_hw))
    else:                                        # a switch line
        rect("Metal2", x - RW / 2, ty, x + RW / 2, y_gvia)
        stack(1, 2, x, ty, 1, 1)
        M2V.append((net, x, ty - p2_hw, y_gvia + via_hh))
# the bridges: Metal1 between facing end strips on the side away from the
# channel (NMOS: above, under the ring; PMOS: below, over the n+ strip)
BR = up(max(R["M1_a"], R["Cnt_a"] + 2 * R["M1_c1"]))
for k in (CFG["nmos"], CFG["pmos"]):
    line = CK_LINE[k]
    for ma, mb in zip(line, line[1:]):
        net = strip_net(ma.name, len(ma._m1) - 1)
        if net not in BRIDGED or strip_net(mb.name, 0) != net:
            continue
        if k == CFG["nmos"]:
            yb = up(max(ma.y1, mb.y1) + M1_SP + BR / 2)
            y_tied = ring_y1 if N_SIDE[ma.name] == "ring" else Y_TIE_R1
            need(N_SIDE[ma.name] == N_SIDE[mb.name] and yb + BR / 2 + M1_SP <= y_tied + 1e-9,
                 f"{ma.name}, {mb.name}: no room for their bridge")
        else:
            yb = dn(min(ma.y0, mb.y0) - M1_SP - BR / 2)
            need(yb - BR / 2 - M1_SP >= ns_y2 - 1e-9, f"{ma.name}, {mb.name}: no room for their bridge")
        ma.strip_to(len(ma._m1) - 1, yb)
        mb.strip_to(0, yb)
        rect("Metal1", ma.strips[-1][0], yb - BR / 2, mb.strips[0][1], yb + BR / 2)
for net, k in TRK_OF.items():
    ty, xs = LTRACK[net], at[net]
    x1, x2 = min(xs) - TRK_HW, max(xs) + TRK_HW
    rect("Metal3", x1, ty - TRK_HW, x2, ty + TRK_HW)
    _xs = sorted(xs)
    for xa, xb in zip(_xs, _xs[1:]):             # no notch between two close vias
        if xb - xa < 2 * T_HW + SP:
            rect("Metal3", xa, ty - max(p2_hw, p4_hw), xb, ty + max(p2_hw, p4_hw))
    if (net in CFG["ports"] or net in CFG["labelled_nets"]) and net not in LABELLED:
        label("Metal3", net, sn((x1 + x2) / 2), ty)
for m in SWITCHES:
    label("Metal2", DEV[m.name]["nets"]["g"], gate_x[m.name], y_lab)
for _i, (n1, x1, lo1, hi1) in enumerate(M2V):
    for n2, x2, lo2, hi2 in M2V[_i + 1:]:
        if n1 != n2 and lo1 < hi2 + SP and lo2 < hi1 + SP:
            need(abs(x1 - x2) >= 2 * max(via_hw, p2_hw) + R["Mn_b"] - 1e-9,
                 f"Metal2 verticals of {n1} and {n2} too close at x = {x1:.3f}, {x2:.3f}")
ck_right = x_vdd_drop + max(via_hw, p4_hw)       # right edge of the group's metal
ck_bottom = ns_y1                                # its lowest metal


# ---------------------------------------------------------------- landing band
DROPS = []        # (net, x, y, h): Metal4 verticals from above down to the net's track
                  # (h: half width of the Metal4 pad at the top)
DROPS += [(net, x, y, p4_hw) for net, x, y in CK_DIRECT]
DROPS.append(("vdd", x_vdd_drop, ns_yc, p4_hw))
m4_land = stack_half(3, 4, 2, 2)[0]             # Metal4 pad of a landing or tab
m5_hw = max(isl_half, _level_halves(3, 2, 2)[1][0], _level_halves(4, 2, 2)[0][0])


def landing_m4(tm_box, x):
    """A top plate down to Metal4 at (x, y_land): TopMetal1 tongue, TopVia1,
    Metal5 island, Via4."""
    rect("TopMetal1", x - land_hw, y_land - land_hh, x + land_hw, tm_box.bottom + land_hw)
    stack(4, 5, x, y_land, 2, 2)
    stack(3, 4, x, y_land, 2, 2)


# vr: the CA unit right of C1 lands on Metal1..Metal4; the switches' vr
# riser joins it on Metal3 at y_land; a drop takes it to its track
ca1 = caps[slot_of[(1, 0)]]
x_vrl = sn(ca1["tm"].left + land_hw)
need(x_vrl - low_hw >= ring_x2 + SP and x_vrl <= ca1["tm"].right - land_hw,
     "no room for the vr landing under CA1")
landing(ca1["tm"], x_vrl)
label("TopMetal1", DEV["CA"]["nets"]["p"], ca1["tm"].center().x, ca1["tm"].center().y)
rect("Metal3", x_vrc - BUS / 2, y_land - BUS / 2, x_vrl, y_land + BUS / 2)   # vr route
DROPS.append((DEV["CA"]["nets"]["p"], x_vrl, y_land, max(low_hw, m4_land)))
# the further caps: each top plate lands at its left, each vdd bottom plate
# has a Metal5 tab at its right, both down to Metal4 at y_land
for nm, c in xcaps.items():
    tm = c["tm"]
    x = sn(tm.left + land_hw)
    need(x <= tm.right - land_hw, f"{nm}: top plate narrower than its landing")
    landing_m4(tm, x)
    label("TopMetal1", DEV[nm]["nets"]["p"], tm.center().x, tm.center().y)
    DROPS.append((DEV[nm]["nets"]["p"], x, y_land, m4_land))
    if nm in XS_VDD:
        xt = dn(c["x"] + c["w"] + e - m5_hw)
        need(xt - m5_hw >= x + m5_hw + M5_GAP and xt - m4_land >= x + m4_land + SP,
             f"{nm}: no room for its bottom-plate tab beside its landing")
        stack(3, 4, xt, y_land, 2, 2)
        rect("Metal5", xt - m5_hw, y_land, xt + m5_hw, -e)
        DROPS.append((DEV[nm]["nets"]["n"], xt, y_land, m4_land))

# The drops from the landing band that would come down through the clock
# group (a cap over it) turn right on Metal4 above it and come down right
# of it, in x order: the rightmost one turns highest, so that no turn
# crosses another's drop; a drop right of the group that a turn would
# cross turns too.
ck_m4_left = min(x for _, x, _, _ in M4V) - p4_hw       # the group's Metal4, left edge
ck_m4_top = max(hi for _, _, _, hi in M4V)              # and its top
LAND = sorted([d for d in DROPS if d[2] == y_land and d[1] + d[3] + SP > ck_m4_left],
              key=lambda d: d[1])
x_next = up(ck_right + SP + max(p4_hw, RW4 / 2))
TURN = []
for k_, d in enumerate(LAND):
    if d[1] - d[3] - SP < x_next + p4_hw:
        # (not under the start of a later landing's drop either)
        while any(abs(x_next - e[1]) < e[3] + p4_hw + SP for e in LAND[k_ + 1:]):
            x_next = sn(x_next + 2 * p4_hw + SP)
        TURN.append((d, x_next))
        x_next = sn(x_next + 2 * p4_hw + SP)
    else:
        break
if TURN:
    y_turn_hi = dn(y_land - max(d[3] for d, _ in TURN) - SP - RW4 / 2)
    y_turn_lo = sn(y_turn_hi - (len(TURN) - 1) * (RW4 + SP))
    need(y_turn_lo - RW4 / 2 - SP >= ck_m4_top - 1e-9,
         "no room above the clock group for the drops that turn past it")
    for i, ((net, x, y, h), xf) in enumerate(TURN):
        yt = sn(y_turn_lo + i * (RW4 + SP))
        rect("Metal4", x - RW4 / 2, yt - RW4 / 2, x + RW4 / 2, y)
        rect("Metal4", min(x, xf) - RW4 / 2, yt - RW4 / 2, max(x, xf) + RW4 / 2, yt + RW4 / 2)
        DROPS[DROPS.index((net, x, y, h))] = (net, xf, sn(yt + RW4 / 2), p4_hw)
        M4V.append((net, x, yt - RW4 / 2, y + h))

# vss from the ring's lower left corner; vdd from the switch NWell tie, on
# Metal3 left out of the ring, then down left of the vss drop
stack(0, 3, x_rv, y_rv, 1, 1)
DROPS.append(("vss", x_rv, y_rv, p4_hw))
rect("Metal3", x_vdl - p4_hw, y_tie - BUS / 2, x_tie, y_tie + BUS / 2)
stack(2, 3, x_vdl, y_tie, 1, 1)
DROPS.append(("vdd", x_vdl, y_tie, p4_hw))
_dx = sorted(DROPS, key=lambda t: t[1])
for (n1, x1, _, h1), (n2, x2, _, h2) in zip(_dx, _dx[1:]):
    need(n1 == n2 or x2 - x1 >= h1 + h2 + SP - 1e-9, f"Metal4 drops of {n1} and {n2} too close")
# every Metal4 vertical from above (the drops reach down into the channel)
M4V += [(net, x, -1e9, y + h) for net, x, y, h in DROPS]
for _i, (n1, x1, lo1, hi1) in enumerate(M4V):
    for n2, x2, lo2, hi2 in M4V[_i + 1:]:
        if n1 != n2 and lo1 < hi2 + SP and lo2 < hi1 + SP:
            need(abs(x1 - x2) >= 2 * p4_hw + SP - 1e-9,
                 f"Metal4 verticals of {n1} and {n2} too close at x = {x1:.3f}, {x2:.3f}")

# ---------------------------------------------------------------- channel
NMOS_ROW = [MOS[n] for n in ROW_DEVS if DEV[n]["kind"] == CFG["nmos"]]
PMOS_ROW = [MOS[n] for n in ROW_DEVS if DEV[n]["kind"] == CFG["pmos"]]
NETS = ["vss", "vdd"]
for _n in ROW_DEVS:
    for _t in ("s", "g", "d"):
        NETS.append(DEV[_n]["nets"][_t])
NETS += [d[0] for d in DROPS]
NETS = list(dict.fromkeys(NETS))
y_ch_top = dn(min(ck_bottom, y_rv - p4_hw) - SP)
TRACK = {n: sn(y_ch_top - T_HW - k * T_PITCH) for k, n in enumerate(NETS)}
y_ch_bot = min(TRACK.values()) - T_HW
RISERS = []       # (net, x, y): Metal2 verticals from below up to the net's track

# ---------------------------------------------------------------- device line
# Every active's top at Y_TOP; below each active its gate bar; below the
# group its far tap strip; the PMOS group also has an n+ strip above.
cs_y2 = dn(y_ch_bot - SP)
cs_y1 = sn(cs_y2 - TAP_W)
Y_TOP = dn(cs_y1 - TAP_CLR - max([m.top_margin for m in PMOS_ROW] + [0.0]))


def far_strip_top(devs):
    """Top of the tap strip below a group: TAP_CLR below its thick oxide
    (the devices' and the gate bars'), SP below its gate Metal1."""
    lows = []
    for m in devs:
        y0 = Y_TOP - m.act_h
        tgo_bot = min(y0 - m.bottom_margin, y0 - GC_P1 - R["TGO_c"])
        lows += [tgo_bot - TAP_CLR, y0 - GC_BAR - via_hh - SP, y0 - GC_M1 - SP]
    return dn(min(lows))




def lu_worst(y0, y1, lo, hi):
    """Farthest distance of a point of [y0, y1] from the nearer of two
    strips whose facing edges are at lo (below) and hi (above)."""
    mid = (lo + hi) / 2
    if y0 <= mid <= y1:
        return (hi - lo) / 2
    return max(min(hi - y, y - lo) for y in (y0, y1))


def place_group(devs, x0, pmos):
    """Place a group left to right from x0 (its tap strips' left edge):
    a riser column for the strips, then per device [tie column] gate riser,
    the device, [tie column]. Returns (right edge, strip columns, columns)."""
    fs_y2 = far_strip_top(devs)
    fs_y1 = sn(fs_y2 - TAP_W)
    cols_of = {}
    for m in devs:
        y0 = Y_TOP - m.act_h
        if pmos:
            if lu_worst(y0, Y_TOP, fs_y2, cs_y1) > LU_A:
                need(m.act_w / 2 + ACT_GAP <= LU_A,
                     f"{m.name} too large for n+ tie strips and columns (LU.a)")
                cols_of[m.name] = True
        else:
            need(Y_TOP - fs_y2 <= LU_B, f"{m.name}: NMOS too tall for its p+ tap strip (LU.b)")
    x_t = sn(x0 + via_hw)
    cur_m = x_t + via_hw
    prev_a = None
    cols = []
    for m in devs:
        nets = DEV[m.name]["nets"]
        if cols_of.get(m.name):
            c1 = up(max(cur_m + SP, prev_a + ACT_GAP if prev_a is not None else cur_m))
            cols.append((c1, c1 + TIE_W, m))
            cur_m = prev_a = c1 + TIE_W
            gap_a = ACT_GAP
        else:
            gap_a = ROW_GAP
        x_g = up(cur_m + SP + via_hw)
        s0 = (m._m1[0].left + m._m1[0].right) / 2 - m._act.left
        a = max(x_g + 2 * via_hw + SP - s0, x_g + via_hw + SP)
        if prev_a is not None:
            a = max(a, prev_a + gap_a)
        m.place(up(a), Y_TOP)
        pitch = min(m.sx(i + 1) - m.sx(i) for i in range(len(m.strips) - 1))
        need(pitch >= 2 * via_hw + R["Mn_b"], f"{m.name}: source/drain strips too close for their risers")
        gbox, _ = gate_row([m], -1)
        yb = sn((gbox[1] + gbox[3]) / 2)
        rect("Metal1", x_g - via_hw, gbox[1], gbox[2], gbox[3])
        stack(0, 1, x_g, yb, 1, 1)
        RISERS.append((nets["g"], x_g, yb))
        y_sd = sn(Y_TOP - via_hh) if m.act_h >= 2 * via_hh else sn((m.y0 + m.y1) / 2)
        for i in range(len(m.strips)):
            stack(0, 1, m.sx(i), y_sd, 1, 1)
            RISERS.append((nets["s"] if i % 2 == 0 else nets["d"], m.sx(i), y_sd))
        cur_m = max(m.sx(len(m.strips) - 1) + via_hw, gbox[2], m.strips[-1][1])
        prev_a = m.act.right
        if cols_of.get(m.name):
            c1 = up(max(cur_m + SP, prev_a + ACT_GAP))
            cols.append((c1, c1 + TIE_W, m))
            cur_m = prev_a = c1 + TIE_W
    x_r = up(max(cur_m, prev_a if prev_a is not None else cur_m))
    # thick oxide over the group (devices, gate bars, tie columns)
    tgo_x1 = min([m.bbox.left for m in devs] + [c[0] - R["TGO_a"] for c in cols])
    tgo_x2 = max([m.bbox.right for m in devs] + [c[1] + R["TGO_a"] for c in cols])
    tgo_y1 = min(min(m.bbox.bottom, m.y0 - GC_P1 - R["TGO_c"]) for m in devs)
    tgo_y2 = max(m.bbox.top for m in devs)
    rect("ThickGateOx", tgo_x1, tgo_y1, tgo_x2, tgo_y2)
    need(tgo_y1 >= fs_y2 + TAP_CLR - 1e-9, "thick oxide meets the tap strip below the row")
    bulk = "vdd" if pmos else "vss"
    tap_strip(x0, fs_y1, x_r, fs_y2, not pmos)
    stack(0, 1, x_t, sn((fs_y1 + fs_y2) / 2), 1, 1)
    RISERS.append((bulk, x_t, sn((fs_y1 + fs_y2) / 2)))
    if pmos:
        need(tgo_y2 <= cs_y1 - TAP_CLR + 1e-9, "thick oxide meets the n+ strip above the row")
        tap_strip(x0, cs_y1, x_r, cs_y2, False)
        stack(0, 1, x_t, sn((cs_y1 + cs_y2) / 2), 1, 1)
        for c1, c2, m in cols:
            tap_strip(c1, m.y0, c2, m.y1, False)
            rect("Metal1", c1, fs_y1, c2, cs_y2)
        rect("NWell", x0 - NW_TIE, fs_y1 - NW_TIE, x_r + NW_TIE, cs_y2 + NW_TIE)
    return x_r


x_n2 = place_group(NMOS_ROW, x_line, False) if NMOS_ROW else x_line
x_p0 = up(x_n2 + R["pSD_c"] + NW_SP + NW_TIE) if NMOS_ROW else x_line
x_p2 = place_group(PMOS_ROW, x_p0, True) if PMOS_ROW else x_p0

# ---------------------------------------------------------------- wiring
reach = {n: [] for n in NETS}
for net, x, y in RISERS:
    ty = TRACK[net]
    rect("Metal2", x - RW / 2, y, x + RW / 2, ty)
    stack(1, 2, x, ty, 1, 1)
    reach[net].append(x)
for net, x, y, _ in DROPS:
    ty = TRACK[net]
    rect("Metal4", x - p4_hw, ty, x + p4_hw, y)
    stack(2, 3, x, ty, 1, 1)
    reach[net].append(x)
_rx = sorted(RISERS, key=lambda t: t[1])
for (n1, x1, y1), (n2, x2, y2) in zip(_rx, _rx[1:]):
    need(n1 == n2 and abs(x1 - x2) < 1e-9 or x2 - x1 >= 2 * via_hw + R["Mn_b"] - 1e-9,
         f"Metal2 risers of {n1} and {n2} too close at x = {x1:.3f}, {x2:.3f}")
for net in NETS:
    xs = reach[net]
    need(len(xs) >= 1, f"net {net} has a track but no connection")
    ty = TRACK[net]
    x1, x2 = min(xs) - T_HW, max(xs) + T_HW
    rect("Metal3", x1, ty - T_HW, x2, ty + T_HW)
    if (net in CFG["ports"] or net in CFG["labelled_nets"]) and net not in LABELLED:
        # one label per net, only the ports and the nets to keep (kpex
        # makes every label a port)
        label("Metal3", net, sn((x1 + x2) / 2), ty)

missing = [n for n in list(CFG["ports"]) + list(CFG["labelled_nets"]) if n not in LABELLED]
if missing:
    raise ValueError(f"nets without a label: {missing}")
ly.write(CFG["out_gds"])
print("wrote", CFG["out_gds"], "bbox", top.dbbox())
