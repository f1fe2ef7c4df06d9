"""What every block file shares: parameter checks, the device table's two
netlist forms, the Hdl21 module built from a table, and flattening.

A block file (ptat_core, cap_array, error_amp, ripple_filter, startup) holds
its cell name, its ports, its parameter class and its device table:
    devices(prm) -> [(name, kind, {terminal: net}, {param: value}), ...]
kind is a kit device name (kit.NMOS, kit.PMOS, kit.CMIM); MOS values are
w, l in µm and ng, m; cap_cmim values are w, l in µm and m. Nets named in a
block's PORTS are its ports; every other net is internal to it.

The top cell (ptat_ref) instantiates the blocks in Hdl21 (a hierarchical
simulation netlist) and flattens their tables into one (the LVS netlist and
the layout, which draws one flat cell).
"""
from __future__ import annotations

import math
from dataclasses import fields

from . import kit

# The kit's PCell minimum sizes of the hv devices (nmosHV_minW = pmosHV_minW
# = 0.30 µm, nmosHV_minL 0.45 µm, pmosHV_minL 0.40 µm; tests/test_ptat_core.py
# compares them with the kit's PCell parameters). 1000 µm is this project's
# upper bound, a guard against a value in the wrong unit, not a kit limit.
HV_MIN_W = 0.30
HV_MIN_L = {"nmos": 0.45, "pmos": 0.40}
MOS_MAX_UM = 1000.0
# cap_cmim side: 5 µm (this project's least) to 75 µm (the kit's MIM.g: one
# cmim at most 5625 µm²; tests compare 75² with the kit's Mim_g).
CMIM_SIDE_UM = (5.0, 75.0)
# The kit's PCell takes at most nmosHV_maxNG = 100 gates.
HV_MAX_NG = 100


def nmos_wl(w: str, l: str) -> dict:
    return {w: (HV_MIN_W, MOS_MAX_UM), l: (HV_MIN_L["nmos"], MOS_MAX_UM)}


def pmos_wl(w: str, l: str) -> dict:
    return {w: (HV_MIN_W, MOS_MAX_UM), l: (HV_MIN_L["pmos"], MOS_MAX_UM)}


def check_params(obj, bounds: dict, counts: dict | None = None, cmim_sides=()) -> None:
    """Refuse a parameter outside its bounds, loudly. A value in metres (the
    units trap: 4e-6 where 4 is meant) is out of bounds here; NaN too."""
    for f, (lo, hi) in (counts or {}).items():
        v = getattr(obj, f)
        if isinstance(v, bool) or not isinstance(v, int):
            raise ValueError(f"{f} must be a whole number, got {v!r}")
        if v < lo or (hi is not None and v > hi):
            raise ValueError(f"{f}={v!r} is out of range ({lo}..{hi if hi is not None else ''})")
    for f, (lo, hi) in bounds.items():
        v = getattr(obj, f)
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise ValueError(f"{f}={v!r} is not a number of µm")
        if not (lo <= v <= hi):     # NaN fails here too
            why = " (the kit's MIM.g: one cmim at most 5625 µm²)" if f in cmim_sides else ""
            raise ValueError(f"{f}={v!r} µm is out of range ({lo:g}..{hi:g} µm){why}")


def from_dict(cls, d: dict):
    """A parameter object from a dict; unknown keys are an error (a typo
    must not fall back to a default silently)."""
    names = {f.name for f in fields(cls)}
    extra = sorted(set(d) - names - {"about"})
    if extra:
        raise ValueError(f"{cls.__name__}: unknown parameters {extra}")
    return cls(**{k: v for k, v in d.items() if k in names})


def mos(d, g, s, b) -> dict:
    return {"d": d, "g": g, "s": s, "b": b}


def um(v: float) -> str:
    return f"{v:.6g}u"


def lvs_lines(devices) -> list[str]:
    """M lines for MOS, C lines for cap_cmim (the kit's LVS deck reads X
    lines as no devices)."""
    out = []
    for name, kind, conns, v in devices:
        if kind in (kit.NMOS, kit.PMOS):
            nodes = " ".join(conns[t] for t in ("d", "g", "s", "b"))
            out.append(f"{name} {nodes} {kind} w={um(v['w'])} l={um(v['l'])} ng={v['ng']} m={v['m']}")
        elif kind == kit.CMIM:
            out.append(f"{name} {conns['p']} {conns['n']} {kind} w={um(v['w'])} l={um(v['l'])} m={v['m']}")
        else:
            raise ValueError(f"{name}: no LVS form for {kind!r}")
    return out


def write_lvs(cell: str, ports, devices, out, writer: str) -> None:
    out.write(f"* {cell}: LVS netlist written by {writer}\n")
    out.write(f".SUBCKT {cell} {' '.join(ports)}\n")
    for line in lvs_lines(devices):
        out.write(line + "\n")
    out.write(".ENDS\n")


def module(cell: str, ports, devices):
    """The Hdl21 module of one block: its ports, its devices from the table
    (X instances of the kit's subcircuits, through ihp-hdl21), named cell."""
    import hdl21 as h
    from hdl21.prefix import µ
    from ihp_hdl21 import primitives as ihp

    hv = {kit.NMOS: ihp.HV_NMOS, kit.PMOS: ihp.HV_PMOS}
    m = h.Module(name=cell)
    nets = {}
    for port in ports:
        nets[port] = m.add(h.Port(name=port))

    def net(name):
        if name not in nets:
            nets[name] = m.add(h.Signal(name=name))
        return nets[name]

    for name, kind, conns, vals in devices:
        if kind in hv:
            params = ihp.IhpMosHvParams(w=vals["w"] * µ, l=vals["l"] * µ, ng=vals["ng"], m=vals["m"])
            inst = h.Instance(of=hv[kind](params), name=name.lower())
        elif kind == kit.CMIM:
            params = ihp.IhpCapParams(w=vals["w"] * µ, l=vals["l"] * µ, m=vals["m"])
            inst = h.Instance(of=ihp.CAP_CMIM(params), name=name.lower())
        else:
            raise ValueError(f"{name}: no Hdl21 form for {kind!r}")
        m.add(inst)
        for term, netname in conns.items():
            inst.connect(term, net(netname))
    return m


def flatten(parts) -> list:
    """One device table from blocks: parts = [(block ports, block devices,
    {block port: top net}), ...]. A block's internal net keeps its name,
    which must not be a net of another block or of the top: two blocks that
    meant different nodes would be joined silently otherwise. Device names
    must be unique too."""
    table, names = [], set()
    internal_owner: dict[str, int] = {}
    top_nets = set()
    for i, (ports, _, conn) in enumerate(parts):
        if set(conn) != set(ports):
            raise ValueError(f"block {i}: ports {sorted(ports)} connected as {sorted(conn)}")
        top_nets |= set(conn.values())
    for i, (ports, devs, conn) in enumerate(parts):
        for name, kind, conns, vals in devs:
            if name in names:
                raise ValueError(f"device name {name} used twice")
            names.add(name)
            mapped = {}
            for t, n in conns.items():
                if n in conn:
                    mapped[t] = conn[n]
                else:
                    if n in top_nets or internal_owner.get(n, i) != i:
                        raise ValueError(f"{name}: internal net {n!r} clashes with another block's net")
                    internal_owner[n] = i
                    mapped[t] = n
            table.append((name, kind, mapped, dict(vals)))
    return table


def cmim_f(side_w: float, side_l: float | None = None) -> float:
    """cap_cmim capacitance (F) at cap_typ."""
    return kit.cmim_capacitance(side_w, side_w if side_l is None else side_l)


def isclose(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=0.0)
