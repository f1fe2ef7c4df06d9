"""Block 1, small form: the switched-capacitor PTAT core (Hdl21 generator).

Circuit (statement of work, work item 1; the paper "Low Power Fast Settling
Switched Capacitor PTAT Current Reference Circuit for Low Frequency
Applications", section 2):

    M1  diode-connected NMOS, source on vss                (unit W/L)
    M2  NMOS, p units of M1, gate on M1's gate, source on vr
    M3  PMOS over M1, M4 diode-connected PMOS over M2      (mirror)
    M5  PMOS output mirror: its drain is the port iref
    C1  cap_cmim in place of the resistor, switched by two transmission
        gates: TG1 (phi1/phi1b) joins vr to vc, TG2 (phi2/phi2b) empties vc
    CA  cap_cmim array at M2's source (vr)

    Iref = VT * fclk * C1 * ln p   (the paper's equation 13)

Not in this small form, and listed as not built by the unmet list: error
amplifier, ripple filter, start-up, clock driver.

The same parameter object feeds the simulation netlist (X lines), the LVS
netlist (M/C lines), and the layout script (via params_dict()).
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from . import kit

CELL = "ptat_core"
# Declared pin order of the cell: the .subckt line of every netlist view and
# the layout's pin labels follow it.
PORTS = ("vdd", "vss", "iref", "phi1", "phi1b", "phi2", "phi2b")
# Internal nets the layout labels too: vc (the switched node, found by the
# guard-ring check) and the bias nets that a bench's .ic names, so that the
# extracted netlist keeps their names.
LABELLED_NETS = ("vc", "ng", "pg", "vr")


# Bounds of the parameters, inclusive, in µm. MOS: the kit's PCell minimum
# width (nmosHV_minW = pmosHV_minW = 0.30 µm) and minimum length (nmosHV_minL
# 0.45 µm, pmosHV_minL 0.40 µm; tests/test_ptat_core.py compares them with the
# kit's PCell parameters); 1000 µm is this project's upper bound, a guard
# against a value in the wrong unit, not a kit limit. cmim side: 5 µm (this
# project's least) to 75 µm: C1 and each CA unit are one square cmim, and the
# kit's rule MIM.g allows at most 5625 µm² per MIM device (tests compare
# 75² with the kit's Mim_g).
HV_MIN_W = 0.30
HV_MIN_L = {"nmos": 0.45, "pmos": 0.40}
MOS_MAX_UM = 1000.0
CMIM_SIDE_UM = (5.0, 75.0)
CMIM_SIDES = ("c1_side", "ca_side")
BOUNDS = {
    "wn": (HV_MIN_W, MOS_MAX_UM), "ln": (HV_MIN_L["nmos"], MOS_MAX_UM),
    "wp": (HV_MIN_W, MOS_MAX_UM), "lp": (HV_MIN_L["pmos"], MOS_MAX_UM),
    "wsn": (HV_MIN_W, MOS_MAX_UM), "lsn": (HV_MIN_L["nmos"], MOS_MAX_UM),
    "wsp": (HV_MIN_W, MOS_MAX_UM), "lsp": (HV_MIN_L["pmos"], MOS_MAX_UM),
    "c1_side": CMIM_SIDE_UM, "ca_side": CMIM_SIDE_UM,
}
# Whole-number parameters: (least, greatest or None). p >= 2 (M2:M1 = 1 gives
# no PTAT voltage); M2 is drawn with ng = p, and the kit's PCell takes at most
# nmosHV_maxNG = 100 gates. CA has at least one unit; no upper bound is set.
HV_MAX_NG = 100
COUNT_BOUNDS = {"p": (2, HV_MAX_NG), "ca_units": (1, None)}


@dataclass(frozen=True)
class PtatCoreParams:
    """Sizes of the small core. Lengths in micrometres (µm)."""
    p: int = 8                 # M2:M1, in whole units of M1
    wn: float = 4.0            # M1 (and each M2 unit) width
    ln: float = 4.0            # M1/M2 length
    wp: float = 5.0            # M3/M4/M5 width
    lp: float = 10.0           # M3/M4/M5 length
    wsn: float = 0.5           # switch NMOS width
    lsn: float = 0.5           # switch NMOS length
    wsp: float = 1.0           # switch PMOS width
    lsp: float = 0.5           # switch PMOS length
    c1_side: float = 24.84     # C1: one square cap_cmim, side in µm
    ca_side: float = 24.84     # CA: unit cap_cmim side
    ca_units: int = 5          # CA: number of units in parallel

    def __post_init__(self):
        # Validate loudly: a size outside the ranges below is an error, and a
        # value in metres (the units trap: 4e-6 where 4 is meant) is caught
        # here. See BOUNDS for where each bound comes from.
        for f in ("p", "ca_units"):
            v = getattr(self, f)
            lo, hi = COUNT_BOUNDS[f]
            if isinstance(v, bool) or not isinstance(v, int):
                raise ValueError(f"{f} must be a whole number, got {v!r}")
            if v < lo or (hi is not None and v > hi):
                raise ValueError(f"{f}={v!r} is out of range ({lo}.."
                                 f"{hi if hi is not None else ''})")
        for f, (lo, hi) in BOUNDS.items():
            v = getattr(self, f)
            if isinstance(v, bool) or not isinstance(v, (int, float)):
                raise ValueError(f"{f}={v!r} is not a number of µm")
            if not (lo <= v <= hi):     # NaN fails here too
                why = " (the kit's MIM.g: one cmim at most 5625 µm²)" if f in CMIM_SIDES else ""
                raise ValueError(f"{f}={v!r} µm is out of range ({lo:g}..{hi:g} µm){why}")

    @property
    def c1(self) -> float:
        """C1 in farads at cap_typ (area and fringe terms of the model)."""
        return kit.cmim_capacitance(self.c1_side, self.c1_side)

    @property
    def ca(self) -> float:
        return self.ca_units * kit.cmim_capacitance(self.ca_side, self.ca_side)


def params_dict(params: PtatCoreParams) -> dict:
    d = asdict(params)
    d["cell"] = CELL
    d["ports"] = list(PORTS)
    return d


def params_from_dict(d: dict) -> PtatCoreParams:
    names = {f.name for f in fields(PtatCoreParams)}
    return PtatCoreParams(**{k: v for k, v in d.items() if k in names})


# --------------------------------------------------------------------------
# Device list: one table that both netlist forms are written from.
# Each entry: (name, kind, {terminal: net}, {param: value in µm or count}).
# --------------------------------------------------------------------------
def devices(prm: PtatCoreParams) -> list[tuple[str, str, dict, dict]]:
    n, pm, c = kit.NMOS, kit.PMOS, kit.CMIM
    mos = lambda d, g, s, b: {"d": d, "g": g, "s": s, "b": b}
    return [
        ("M1", n, mos("ng", "ng", "vss", "vss"), dict(w=prm.wn, l=prm.ln, ng=1, m=1)),
        ("M2", n, mos("pg", "ng", "vr", "vss"), dict(w=prm.wn * prm.p, l=prm.ln, ng=prm.p, m=1)),
        ("M3", pm, mos("ng", "pg", "vdd", "vdd"), dict(w=prm.wp, l=prm.lp, ng=1, m=1)),
        ("M4", pm, mos("pg", "pg", "vdd", "vdd"), dict(w=prm.wp, l=prm.lp, ng=1, m=1)),
        ("M5", pm, mos("iref", "pg", "vdd", "vdd"), dict(w=prm.wp, l=prm.lp, ng=1, m=1)),
        # TG1: vr <-> vc while phi1 is high
        ("M6", n, mos("vr", "phi1", "vc", "vss"), dict(w=prm.wsn, l=prm.lsn, ng=1, m=1)),
        ("M7", pm, mos("vr", "phi1b", "vc", "vdd"), dict(w=prm.wsp, l=prm.lsp, ng=1, m=1)),
        # TG2: vc <-> vss while phi2 is high (empties C1)
        ("M8", n, mos("vc", "phi2", "vss", "vss"), dict(w=prm.wsn, l=prm.lsn, ng=1, m=1)),
        ("M9", pm, mos("vc", "phi2b", "vss", "vdd"), dict(w=prm.wsp, l=prm.lsp, ng=1, m=1)),
        # cap_cmim: PLUS is the top plate, MINUS the bottom plate (Metal5).
        ("C1", c, {"p": "vc", "n": "vss"}, dict(w=prm.c1_side, l=prm.c1_side, m=1)),
        ("CA", c, {"p": "vr", "n": "vss"}, dict(w=prm.ca_side, l=prm.ca_side, m=prm.ca_units)),
    ]


def _um(v: float) -> str:
    return f"{v:.6g}u"


def generator(prm: PtatCoreParams):
    """The Hdl21 module of the core, with its cell name fixed to CELL."""
    import hdl21 as h
    from hdl21.prefix import µ
    from ihp_hdl21 import primitives as ihp

    hv = {kit.NMOS: ihp.HV_NMOS, kit.PMOS: ihp.HV_PMOS}
    m = h.Module(name=CELL)
    for port in PORTS:
        m.add(h.Port(name=port))
    nets = {port: getattr(m, port) for port in PORTS}

    def net(name):
        if name not in nets:
            nets[name] = m.add(h.Signal(name=name))
        return nets[name]

    for name, kind, conns, vals in devices(prm):
        if kind in hv:
            params = ihp.IhpMosHvParams(w=vals["w"] * µ, l=vals["l"] * µ,
                                        ng=vals["ng"], m=vals["m"])
            inst = h.Instance(of=hv[kind](params), name=name.lower())
        else:
            params = ihp.IhpCapParams(w=vals["w"] * µ, l=vals["l"] * µ, m=vals["m"])
            inst = h.Instance(of=ihp.CAP_CMIM(params), name=name.lower())
        m.add(inst)
        for term, netname in conns.items():
            inst.connect(term, net(netname))
    return m


def write_sim_netlist(prm: PtatCoreParams, out) -> None:
    """Simulation netlist (X lines on the kit's subcircuits), from Hdl21."""
    import hdl21 as h
    h.netlist(generator(prm), out, fmt="spice")


def write_lvs_netlist(prm: PtatCoreParams, out) -> None:
    """LVS netlist: M lines for MOS, C lines for cap_cmim (the kit's deck
    reads X lines as no devices). Written from the same device table."""
    out.write(f"* {CELL}: LVS netlist written by ifnano.ptat_core\n")
    out.write(f".SUBCKT {CELL} {' '.join(PORTS)}\n")
    for name, kind, conns, v in devices(prm):
        if kind in (kit.NMOS, kit.PMOS):
            nodes = " ".join(conns[t] for t in ("d", "g", "s", "b"))
            out.write(f"{name} {nodes} {kind} w={_um(v['w'])} l={_um(v['l'])} "
                      f"ng={v['ng']} m={v['m']}\n")
        else:
            out.write(f"{name} {conns['p']} {conns['n']} {kind} "
                      f"w={_um(v['w'])} l={_um(v['l'])} m={v['m']}\n")
    out.write(".ENDS\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", type=Path, help="JSON parameter file (default design if absent)")
    ap.add_argument("--sim", type=Path, help="write the simulation netlist here")
    ap.add_argument("--lvs", type=Path, help="write the LVS netlist here")
    ap.add_argument("--params-json", type=Path, help="write the parameter object here")
    a = ap.parse_args(argv)
    prm = params_from_dict(json.loads(a.params.read_text())) if a.params else PtatCoreParams()
    for path, writer in ((a.sim, write_sim_netlist), (a.lvs, write_lvs_netlist)):
        if path:
            path.parent.mkdir(parents=True, exist_ok=True)
            with open(path, "w") as f:
                writer(prm, f)
    if a.params_json:
        a.params_json.parent.mkdir(parents=True, exist_ok=True)
        a.params_json.write_text(json.dumps(params_dict(prm), indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
