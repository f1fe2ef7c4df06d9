"""Block 1's core: the switched-capacitor beta multiplier (Hdl21 generator).

Circuit (statement of work, work item 1; the paper "Low Power Fast Settling
Switched Capacitor PTAT Current Reference Circuit for Low Frequency
Applications", section 2), in the arrangement that settles (the error
amplifier drives the NMOS gates; see ifnano/ptat_ref.py for why):

    M1  NMOS, source on vss, drain vp                      (unit W/L)
    M2  NMOS, p units of M1, gate on M1's gate (ng), source on vr, drain nd2
    M3  diode-connected PMOS over M1 (vp)
    M4  diode-connected PMOS over M2 (nd2), M3's size: with equal drain
        voltages (the error amplifier makes vp = nd2) M1 and M2 carry equal
        currents
    M5  PMOS output copy of M3, its gate on the filtered node pf; its drain
        is the port iref
    C1  cap_cmim in place of the resistor, switched by two transmission
        gates: TG1 (phi1/phi1b) joins vr to vc, TG2 (phi2/phi2b) empties vc

    Iref = VT * fclk * C1 * ln p   (the paper's equation 13)

CA (ifnano/cap_array.py), the error amplifier (ifnano/error_amp.py), the
ripple filter (ifnano/ripple_filter.py) and the start-up (ifnano/startup.py)
are blocks of their own; ifnano/ptat_ref.py joins them into the cell that is
laid out.
"""
from __future__ import annotations

import sys
from dataclasses import asdict, dataclass

from . import block, kit

CELL = "ptat_core"
# Ports: the supply, the output, the clock phases, and the nodes the other
# blocks connect to (ng: NMOS gates, driven by the error amplifier; vp, nd2:
# the two drains it compares; pf: M5's gate, from the ripple filter; vr: M2's
# source, where CA sits). vc (C1's top plate) is the only internal net.
PORTS = ("vdd", "vss", "iref", "phi1", "phi1b", "phi2", "phi2b", "ng", "vp", "nd2", "pf", "vr")

HV_MIN_W = block.HV_MIN_W
HV_MIN_L = block.HV_MIN_L
MOS_MAX_UM = block.MOS_MAX_UM
CMIM_SIDE_UM = block.CMIM_SIDE_UM
CMIM_SIDES = ("c1_side",)
BOUNDS = {
    **block.nmos_wl("wn", "ln"), **block.pmos_wl("wp", "lp"),
    **block.nmos_wl("wsn", "lsn"), **block.pmos_wl("wsp", "lsp"),
    "c1_side": CMIM_SIDE_UM,
}
# p >= 2 (M2:M1 = 1 gives no PTAT voltage); M2 is drawn with ng = p, and the
# kit's PCell takes at most nmosHV_maxNG = 100 gates.
HV_MAX_NG = block.HV_MAX_NG
COUNT_BOUNDS = {"p": (2, HV_MAX_NG)}


@dataclass(frozen=True)
class PtatCoreParams:
    """Sizes of the core. Lengths in micrometres (µm)."""
    p: int = 8                 # M2:M1, in whole units of M1
    wn: float = 4.0            # M1 (and each M2 unit) width
    ln: float = 4.0            # M1/M2 length
    wp: float = 5.0            # M3/M4/M5 width
    lp: float = 10.0           # M3/M4/M5 length
    # Switches at the kit's least sizes: each fF of gate on a phase line
    # costs the clock driver about 0.33 nA (C·VDD·fclk at 3.3 V, 100 kHz).
    # An NMOS switch of 0.3/0.45 µm is below 10 kΩ at 2.0 V (τ with C1 of a
    # few ns in a 5 µs phase); the PMOS halves do not conduct at VR of tens
    # of mV but the statement of work asks for transmission gates.
    wsn: float = 0.3           # switch NMOS width
    lsn: float = 0.45          # switch NMOS length
    wsp: float = 0.3           # switch PMOS width
    lsp: float = 0.4           # switch PMOS length
    c1_side: float = 24.84     # C1: one square cap_cmim, side in µm

    def __post_init__(self):
        block.check_params(self, BOUNDS, COUNT_BOUNDS, CMIM_SIDES)

    @property
    def c1(self) -> float:
        """C1 in farads at cap_typ (area and fringe terms of the model)."""
        return kit.cmim_capacitance(self.c1_side, self.c1_side)


def params_dict(params: PtatCoreParams) -> dict:
    return asdict(params)


def params_from_dict(d: dict) -> PtatCoreParams:
    return block.from_dict(PtatCoreParams, d)


# --------------------------------------------------------------------------
# Device list: one table that both netlist forms are written from.
# Each entry: (name, kind, {terminal: net}, {param: value in µm or count}).
# --------------------------------------------------------------------------
def devices(prm: PtatCoreParams) -> list[tuple[str, str, dict, dict]]:
    n, pm, c = kit.NMOS, kit.PMOS, kit.CMIM
    mos = block.mos
    return [
        ("M1", n, mos("vp", "ng", "vss", "vss"), dict(w=prm.wn, l=prm.ln, ng=1, m=1)),
        ("M2", n, mos("nd2", "ng", "vr", "vss"), dict(w=prm.wn * prm.p, l=prm.ln, ng=prm.p, m=1)),
        ("M3", pm, mos("vp", "vp", "vdd", "vdd"), dict(w=prm.wp, l=prm.lp, ng=1, m=1)),
        ("M4", pm, mos("nd2", "nd2", "vdd", "vdd"), dict(w=prm.wp, l=prm.lp, ng=1, m=1)),
        ("M5", pm, mos("iref", "pf", "vdd", "vdd"), dict(w=prm.wp, l=prm.lp, ng=1, m=1)),
        # TG1: vr <-> vc while phi1 is high
        ("M6", n, mos("vr", "phi1", "vc", "vss"), dict(w=prm.wsn, l=prm.lsn, ng=1, m=1)),
        ("M7", pm, mos("vr", "phi1b", "vc", "vdd"), dict(w=prm.wsp, l=prm.lsp, ng=1, m=1)),
        # TG2: vc <-> vss while phi2 is high (empties C1)
        ("M8", n, mos("vc", "phi2", "vss", "vss"), dict(w=prm.wsn, l=prm.lsn, ng=1, m=1)),
        ("M9", pm, mos("vc", "phi2b", "vss", "vdd"), dict(w=prm.wsp, l=prm.lsp, ng=1, m=1)),
        # cap_cmim: PLUS is the top plate, MINUS the bottom plate (Metal5).
        ("C1", c, {"p": "vc", "n": "vss"}, dict(w=prm.c1_side, l=prm.c1_side, m=1)),
    ]


def generator(prm: PtatCoreParams):
    """The Hdl21 module of the core, named CELL."""
    return block.module(CELL, PORTS, devices(prm))


def write_lvs_netlist(prm: PtatCoreParams, out) -> None:
    block.write_lvs(CELL, PORTS, devices(prm), out, "ifnano.ptat_core")


def main(argv=None) -> int:
    import hdl21 as h
    h.netlist(generator(PtatCoreParams()), sys.stdout, fmt="spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
