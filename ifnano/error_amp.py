"""The error amplifier that equalises the two drains of the core (Hdl21
generator). Statement of work, work item 1.

A symmetric OTA whose output current charges the NMOS gate node ng:

    MT        NMOS tail, gate on ng: its current is a copy of M1's (Wt/W1),
              so the amplifier's bias follows the reference it serves
    MI1, MI2  NMOS input pair: MI1's gate on vp (M1's drain), MI2's on nd2
              (M2's drain). vp and nd2 sit one PMOS VSG below VDD, so an
              NMOS pair has room for its tail at 2.0 V.
    ML1, ML2  diode-connected PMOS loads (a1, a2)
    ML3       copy of ML1: pushes MI1's current into ng
    ML4, MN1, MN2  copy of ML2, folded down by an NMOS mirror: pulls MI2's
              current out of ng
    CG        cap_cmim from ng to vss: the loop's dominant pole, across a
              voltage that does not move with VDD (a supply step does not
              have to recharge it)

Sense: vp above nd2 means M1's branch carries less than M2's (both PMOS are
diodes of one size), so ng rises; the loop settles where M1 and M2 carry
equal currents at equal drain voltages. ng is a high-impedance node and vp,
nd2, a1, a2 and b are diode nodes, so CG sets the one dominant pole; the
AC bench (ifnano/bench_ac.py) measures the loop's unity-gain frequency and
phase margin.
"""
from __future__ import annotations

import sys
from dataclasses import asdict, dataclass

from . import block, kit

CELL = "error_amp"
PORTS = ("vdd", "vss", "inp", "inn", "out")   # inp: vp, inn: nd2, out: ng
CMIM_SIDES = ("cg_side",)
BOUNDS = {
    **block.nmos_wl("wt", "lt"), **block.nmos_wl("wi", "li"),
    **block.pmos_wl("wl", "ll"), **block.nmos_wl("wm", "lm"),
    "cg_side": block.CMIM_SIDE_UM,
}


@dataclass(frozen=True)
class ErrorAmpParams:
    """Sizes in µm."""
    wt: float = 1.0      # MT tail (M1 is 4/4: the tail carries I1/4)
    lt: float = 4.0
    wi: float = 2.0      # MI1, MI2 input pair
    li: float = 4.0
    wl: float = 1.0      # ML1..ML4 PMOS loads and mirrors
    ll: float = 8.0
    wm: float = 1.0      # MN1, MN2 NMOS output mirror
    lm: float = 8.0
    cg_side: float = 25.0  # CG, one square cap_cmim

    def __post_init__(self):
        block.check_params(self, BOUNDS, None, CMIM_SIDES)

    @property
    def cg(self) -> float:
        return kit.cmim_capacitance(self.cg_side, self.cg_side)


def devices(prm: ErrorAmpParams) -> list:
    n, pm, mos = kit.NMOS, kit.PMOS, block.mos
    one = dict(ng=1, m=1)
    return [
        ("MT", n, mos("tail", "out", "vss", "vss"), dict(w=prm.wt, l=prm.lt, **one)),
        ("MI1", n, mos("a1", "inp", "tail", "vss"), dict(w=prm.wi, l=prm.li, **one)),
        ("MI2", n, mos("a2", "inn", "tail", "vss"), dict(w=prm.wi, l=prm.li, **one)),
        ("ML1", pm, mos("a1", "a1", "vdd", "vdd"), dict(w=prm.wl, l=prm.ll, **one)),
        ("ML2", pm, mos("a2", "a2", "vdd", "vdd"), dict(w=prm.wl, l=prm.ll, **one)),
        ("ML3", pm, mos("out", "a1", "vdd", "vdd"), dict(w=prm.wl, l=prm.ll, **one)),
        ("ML4", pm, mos("b", "a2", "vdd", "vdd"), dict(w=prm.wl, l=prm.ll, **one)),
        ("MN1", n, mos("b", "b", "vss", "vss"), dict(w=prm.wm, l=prm.lm, **one)),
        ("MN2", n, mos("out", "b", "vss", "vss"), dict(w=prm.wm, l=prm.lm, **one)),
        ("CG", kit.CMIM, {"p": "out", "n": "vss"}, dict(w=prm.cg_side, l=prm.cg_side, m=1)),
    ]


def params_dict(prm: ErrorAmpParams) -> dict:
    return asdict(prm)


def params_from_dict(d: dict) -> ErrorAmpParams:
    return block.from_dict(ErrorAmpParams, d)


def generator(prm: ErrorAmpParams):
    return block.module(CELL, PORTS, devices(prm))


def write_lvs_netlist(prm: ErrorAmpParams, out) -> None:
    block.write_lvs(CELL, PORTS, devices(prm), out, "ifnano.error_amp")


if __name__ == "__main__":
    import hdl21 as h
    h.netlist(generator(ErrorAmpParams()), sys.stdout, fmt="spice")
