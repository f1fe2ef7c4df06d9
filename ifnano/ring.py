"""Guard-ring check of a layout (klayout.db), by connectivity: the cell it
is handed (default: ptat_ref, the cell that is laid out).

    check(gds, cell) -> gate.Result  (name "ring")

The statement of work asks for "a guard ring around the switched node"
(work item 6). Neither the kit's DRC nor its LVS sees a broken ring, so this
check decides it from the drawn shapes. No text label is read: a label can
be moved or dropped without changing a single wire.

1. Connectivity. Nets are built with KLayout's LayoutToNetlist over the
   layer stack: diffusion (Activ not under GatPoly) and GatPoly through Cont
   to Metal1, Via1..Via4 up to Metal5, TopVia1 to TopMetal1, and Vmim from
   TopMetal1 down to the MIM top plate. Metal5 under a MIM is that
   capacitor's bottom plate; MIM and Metal5 are not joined.
2. Devices in the layout. A transistor finger is GatPoly over Activ (a PMOS
   when it lies in NWell), its source and drain the diffusion pieces that
   touch it. A capacitor is a MIM polygon: its top net is the MIM's net,
   its bottom net the Metal5 under it.
3. The switched node. The device table (of the parameters or the table
   given, else of the cell's default design: designs.devices) says which
   terminals sit on vc: C1's top plate and one source/drain of each of
   the four switches M6..M9, no gate and no bottom plate. That gives vc's
   terminal count: MIM top plates, MIM bottom plates, NMOS and PMOS
   source/drain terminals, NMOS and PMOS gates (each finger counted). The
   check requires exactly one net of the layout with that count (no other
   net of the table has it). C1 is the MIM whose top plate is on that net,
   the switches are the fingers with a source/drain on it, and vss is the
   net of C1's bottom plate (C1's minus terminal in the table).
4. The ring. A closed ring is a polygon with a hole of the p+ substrate tap
   (Activ AND pSD, outside NWell, not under GatPoly), one ring per hole. The
   ring judged is the innermost one (smallest hole) whose hole holds C1 and
   every switch; further rings around it are allowed and not judged. When
   no hole holds all of them, the innermost hole that holds part of them is
   judged (and fails for what is outside).

Terms of the verdict (Result.failed):
  switched_node   no net, or more than one, has vc's terminal count
  ring_open       no closed tap ring has any part of C1 or of a switch in
                  its hole (the ring is open, missing or elsewhere)
  c1_outside      C1's MIM or its TopMetal1 plate is not inside the hole
  switch_outside  a switch's gate or source/drain is not inside the hole
  node_outside    another shape of the switched net is not inside the hole
  ring_vss        the ring is not on vss (floating, or on another net)
  ring_width      the tap ring is narrower than the kit's Activ minimum
                  width (rule Act_a) somewhere along it
  ring_metal1     Metal1 does not cover the whole tap ring, or is narrower
                  than the kit's Metal1 minimum width (rule M1_a) on it
  ring_contacts   no contact on the ring
A file that cannot be read, a missing cell or a missing rules file gives an
undecided result (complete False, term "input"): never a pass.

Nets are found on a flattened copy of the cell (one circuit, so that a net
is known by its cluster id alone).

details: switched_nets (nets with vc's terminal count), rings (closed tap
rings in the cell), gates_inside (switch gates
inside the judged ring's hole), switches (fingers found on the switched
net), ring_contacts, ring_bbox_um, widths_um (the two minima used).
"""
from __future__ import annotations

import json
from collections import Counter
from pathlib import Path

from . import designs, gate, kit

NAME = "ring"
SWITCHED_NET = "vc"          # the table's name of the switched node
C1 = "C1"                    # the table's name of the switched capacitor
WIDTH_RULES = ("Act_a", "M1_a")   # tap Activ and Metal1 minimum widths

# Connectivity: (lower, upper) pairs of joined layers. "sd" is the
# diffusion: Activ not under GatPoly.
CONNECT = (
    ("sd", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"),
    ("Metal1", "Via1"), ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3"),
    ("Metal3", "Via3"), ("Via3", "Metal4"), ("Metal4", "Via4"), ("Via4", "Metal5"),
    ("Metal5", "TopVia1"), ("TopVia1", "TopMetal1"), ("TopMetal1", "Vmim"), ("Vmim", "MIM"),
)
NET_LAYERS = ("sd", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
              "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "Vmim", "MIM")

# A net's terminal count: what the table puts on it, and what the layout
# shows on it, in the same keys.
SIG_KEYS = ("mim_top", "mim_bottom", "nmos_sd", "pmos_sd", "nmos_gate", "pmos_gate")


def table_signatures(table) -> dict[str, Counter]:
    """Terminal count of every net of a device table, (name, kind, nets,
    vals) per device (bulk terminals are the substrate and wells, not drawn
    terminals, and are left out)."""
    sigs: dict[str, Counter] = {}
    for name, kind, nets, vals in table:
        if kind == kit.CMIM:
            m = int(vals["m"])
            sigs.setdefault(nets["p"], Counter())["mim_top"] += m
            sigs.setdefault(nets["n"], Counter())["mim_bottom"] += m
        elif kind in (kit.NMOS, kit.PMOS):
            t = "nmos" if kind == kit.NMOS else "pmos"
            f = int(vals["ng"]) * int(vals["m"])
            for term in ("d", "s"):
                sigs.setdefault(nets[term], Counter())[f"{t}_sd"] += f
            sigs.setdefault(nets["g"], Counter())[f"{t}_gate"] += f
        else:
            raise ValueError(f"{name}: device kind {kind} unknown to the ring check")
    return sigs


def _sig_str(sig: Counter) -> str:
    return ", ".join(f"{k} {sig.get(k, 0)}" for k in SIG_KEYS)


def _undecided(reason: str) -> gate.Result:
    return gate.Result(NAME, False, [reason], {"rings": None, "gates_inside": None},
                       failed=["input"], complete=False)


def box_um(box, dbu) -> tuple:
    b = box.to_dtype(dbu)
    return (round(b.left, 4), round(b.bottom, 4), round(b.right, 4), round(b.top, 4))


def _um(box, dbu) -> str:
    x1, y1, x2, y2 = box_um(box, dbu)
    return f"({x1:.3f},{y1:.3f};{x2:.3f},{y2:.3f}) um"


def check(gds: Path, cell: str = designs.DEFAULT_CELL, params=None,
          devices=None) -> gate.Result:
    """The guard-ring check of `cell` in `gds` (see the module text), with
    the device table `devices`, else that of `params`, else the default
    design's of `cell` (designs.devices)."""
    import klayout.db as db

    path = Path(gds)
    if not path.is_file() or path.stat().st_size == 0:
        return _undecided(f"layout missing or empty: {path}")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        return _undecided(f"layout unreadable: {path}: {e}")
    if not ly.has_cell(cell):
        return _undecided(f"no cell {cell} in {path}")
    top = ly.cell(cell)
    # One circuit: nets are keyed by cluster id below, and cluster ids are
    # numbered per circuit (a sub-cell's own net and a net of the cell may
    # share one). The copy read here is flattened, the file is not touched.
    top.flatten(True)
    try:
        rules = json.loads(kit.tech_rules_json().read_text())["drc_rules"]
        mins = {r: float(rules[r]) for r in WIDTH_RULES}
    except (kit.KitMissing, KeyError, ValueError, TypeError) as e:
        return _undecided(f"the kit's rule values are not readable: {e!r}")
    dbu = ly.dbu
    act_min, m1_min = (int(round(mins[r] / dbu)) for r in WIDTH_RULES)

    sigs = table_signatures(devices if devices is not None else designs.devices(cell, params))
    want = sigs.get(SWITCHED_NET)
    if want is None or sum(1 for s in sigs.values() if +s == +want) != 1:
        return _undecided(f"the device table gives no terminal count unique to {SWITCHED_NET}")

    # --- connectivity (LayoutToNetlist) and flat copies for the geometry
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    deep, flat = {}, {}
    for name, (lnum, dt) in kit.DRAW_LAYERS.items():
        li = ly.find_layer(lnum, dt)
        deep[name] = l2n.make_layer(li, name) if li is not None else l2n.make_layer(name)
        flat[name] = (db.Region(top.begin_shapes_rec(li)) if li is not None else db.Region()).merged()
    deep["sd"] = deep["Activ"] - deep["GatPoly"]
    l2n.register(deep["sd"], "sd")
    flat["sd"] = flat["Activ"] - flat["GatPoly"]
    for name in NET_LAYERS:
        l2n.connect(deep[name])
    for a, b in CONNECT:
        l2n.connect(deep[a], deep[b])
    l2n.extract_netlist()
    nets_by_id = {}

    def net_of(layer: str, poly):
        """The net at a point inside `poly` on `layer` (None when none)."""
        pt = poly.bbox().center()
        if not poly.inside(pt):
            for tz in poly.decompose_trapezoids():
                pt = tz.bbox().center()
                if poly.inside(pt):
                    break
        net = l2n.probe_net(deep[layer], pt)
        if net is None:
            return None
        nets_by_id[net.cluster_id] = net
        return net.cluster_id

    # --- devices in the layout
    nwell = flat["NWell"]
    fingers = []       # (kind, gate polygon, gate net, [(sd polygon, net)])
    for g in (flat["Activ"] & flat["GatPoly"]).each():
        greg = db.Region(g)
        kind = "pmos" if not nwell.interacting(greg).is_empty() else "nmos"
        sds = [(s, net_of("sd", s)) for s in flat["sd"].interacting(greg).each()]
        fingers.append((kind, g, net_of("GatPoly", g), sds))
    caps = []          # (MIM polygon, top net, bottom net)
    for m in flat["MIM"].each():
        caps.append((m, net_of("MIM", m), net_of("Metal5", m)))

    layout_sigs: dict[int, Counter] = {}

    def add(net, key):
        if net is not None:
            layout_sigs.setdefault(net, Counter())[key] += 1

    for kind, g, gnet, sds in fingers:
        add(gnet, f"{kind}_gate")
        for _, snet in sds:
            add(snet, f"{kind}_sd")
    for _, top_net, bot_net in caps:
        add(top_net, "mim_top")
        add(bot_net, "mim_bottom")

    # --- the closed tap rings
    tap = ((flat["Activ"] & flat["pSD"]) - flat["NWell"] - flat["GatPoly"]).merged()
    rings = []         # (ring polygon, hole region, hole area)
    for poly in tap.each():
        for i in range(poly.holes()):
            hole = db.Polygon(list(poly.each_point_hole(i)))
            rings.append((poly, db.Region(hole), hole.area()))
    det = {"rings": len(rings), "switched_nets": None, "gates_inside": 0, "switches": 0,
           "widths_um": dict(mins),
           "c1_mim_um": None, "ring_bbox_um": None, "ring_contacts": None,
           "width_errors_um": [], "metal1_errors_um": []}

    def fail(terms, reasons):
        return gate.Result(NAME, False, reasons, det, failed=terms)

    # --- the switched node by its terminal count
    matches = [n for n, s in layout_sigs.items() if +s == +want]
    det["switched_nets"] = len(matches)
    if len(matches) != 1:
        return fail(["switched_node"], [
            f"{len(matches)} net(s) of the layout have the switched node's terminal count "
            f"({_sig_str(want)}); exactly one is required"])
    vc = matches[0]
    c1 = [m for m, t, _ in caps if t == vc]
    switches = [(g, sds) for _, g, _, sds in fingers if any(n == vc for _, n in sds)]
    det["switches"] = len(switches)
    c1_mim = db.Region(c1)
    det["c1_mim_um"] = box_um(c1_mim.bbox(), dbu)
    vc_shapes = {name: l2n.shapes_of_net(nets_by_id[vc], deep[name], True) for name in NET_LAYERS}
    c1_plate = vc_shapes["TopMetal1"].interacting(c1_mim)
    c1_items = c1_mim + c1_plate
    sw_items = [db.Region([g] + [s for s, _ in sds]) for g, sds in switches]
    key = c1_items.dup()
    for r in sw_items:
        key += r
    vss = [b for m, t, b in caps if t == vc][0]

    # --- the ring to judge
    holding = [r for r in rings if (key - r[1]).is_empty()]
    if not holding:
        holding = [r for r in rings if not (key & r[1]).is_empty()]
    if not holding:
        where = ("" if not rings else
                 f"; {len(rings)} closed ring(s) elsewhere: "
                 + ", ".join(_um(p.bbox(), dbu) for p, _, _ in rings))
        return fail(["ring_open"], [
            "no closed p+ tap ring has the switched node (C1, the switches) in its hole: "
            "the ring around it is open or missing" + where])
    ring_poly, hole, _ = min(holding, key=lambda r: r[2])
    ring = db.Region(ring_poly)
    det["ring_bbox_um"] = box_um(ring_poly.bbox(), dbu)
    terms, reasons = [], []

    if not (c1_items - hole).is_empty():
        terms.append("c1_outside")
        reasons.append(f"C1 (MIM {_um(c1_mim.bbox(), dbu)}) or its TopMetal1 plate is "
                       f"not inside the ring's hole")
    outside = [g for (g, _), r in zip(switches, sw_items) if not (r - hole).is_empty()]
    det["gates_inside"] = sum(1 for g, _ in switches if (db.Region(g) - hole).is_empty())
    if outside:
        terms.append("switch_outside")
        reasons.append(f"{len(outside)} switch(es) of {len(switches)} not inside the ring's hole "
                       f"(gate at {', '.join(_um(g.bbox(), dbu) for g in outside)})")
    rest = [name for name, r in vc_shapes.items() if not (r - hole).is_empty()]
    if rest:
        terms.append("node_outside")
        reasons.append(f"the switched net leaves the ring's hole on {', '.join(rest)}")

    ring_net = net_of("sd", ring_poly)
    if vss is None:
        terms.append("ring_vss")
        reasons.append("C1 has no bottom plate (no Metal5 under its MIM): no vss net to tie the ring to")
    elif ring_net != vss:
        terms.append("ring_vss")
        got = layout_sigs.get(ring_net, Counter())
        what = ("the switched node" if ring_net == vc else
                "a floating net (no device terminal)" if not +got else
                f"another net ({_sig_str(got)})")
        reasons.append(f"the ring is not on vss (the net of C1's bottom plate): it is on {what}")

    narrow = ring.width_check(act_min)
    if not narrow.is_empty():
        terms.append("ring_width")
        det["width_errors_um"] = [box_um(ep.bbox(), dbu) for ep in narrow.each()]
        spots = [_um(ep.bbox(), dbu) for ep in list(narrow.each())[:3]]
        reasons.append(f"the tap ring is narrower than Act_a = {mins['Act_a']} um at "
                       f"{narrow.count()} place(s): {', '.join(spots)}")

    m1 = flat["Metal1"]
    bare = ring - m1
    m1_ring = m1.interacting(ring)
    m1_narrow = m1_ring.width_check(m1_min).polygons().interacting(ring)
    if not bare.is_empty() or not m1_narrow.is_empty():
        terms.append("ring_metal1")
        if not bare.is_empty():
            reasons.append(f"Metal1 does not cover the tap ring at {bare.count()} place(s): "
                           f"{_um(bare.bbox(), dbu)}")
        if not m1_narrow.is_empty():
            det["metal1_errors_um"] = [box_um(p.bbox(), dbu) for p in m1_narrow.each()]
            reasons.append(f"the ring's Metal1 is narrower than M1_a = {mins['M1_a']} um at "
                           f"{m1_narrow.count()} place(s): {_um(m1_narrow.bbox(), dbu)}")

    n_cont = flat["Cont"].interacting(ring).count()
    det["ring_contacts"] = n_cont
    if n_cont == 0:
        terms.append("ring_contacts")
        reasons.append("the ring has no contacts")

    if terms:
        return fail(terms, reasons)
    return gate.Result(NAME, True, [], det)


def main(argv=None) -> int:
    import argparse
    import sys
    ap = argparse.ArgumentParser(prog="python -m ifnano.ring", description=__doc__.splitlines()[0])
    ap.add_argument("--gds", type=Path, required=True)
    ap.add_argument("--cell", default=designs.DEFAULT_CELL)
    a = ap.parse_args(argv)
    res = check(a.gds, a.cell)
    print(res)
    sys.stdout.flush()
    return 0 if res.ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
