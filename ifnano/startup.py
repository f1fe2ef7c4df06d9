"""Block 2: start-up with zero static current (Hdl21 generator).
Statement of work, work item 2; the paper "Low Power Fast Settling Switched
Capacitor PTAT Current Reference Circuit for Low Frequency Applications",
section 2 (M10, M11, CS; equations 14 and 15).

    CS   cap_cmim between su (top plate) and vdd (bottom plate). Uncharged at
         power-up, so su rises with VDD.
    M10  the pull-up device: an NMOS follower from vdd (drain) to the NMOS
         gate node ng (source), gate on su. While su is high it pulls ng up
         and the reference leaves its zero-current state.
    M11  the sensing device: an NMOS with its gate on ng, a copy of M1's
         current, that charges CS (pulls su to vss) once the reference
         conducts. With su at vss, M10's VGS is -VGS(M1): it is off.

In steady state su sits at vss: M11 has no drain-source voltage and M10 is
held off, so the branch carries leakage only (the benches report it). The
sizing script (ifnano.sizing) prints the RC time constant of M11 and CS and
the start-up time it predicts beside the simulated one.
"""
from __future__ import annotations

import sys
from dataclasses import asdict, dataclass

from . import block, kit

CELL = "startup"
PORTS = ("vdd", "vss", "ng")
CMIM_SIDES = ("cs_side",)
BOUNDS = {**block.nmos_wl("w10", "l10"), **block.nmos_wl("w11", "l11"), "cs_side": block.CMIM_SIDE_UM}


@dataclass(frozen=True)
class StartupParams:
    w10: float = 1.0     # M10, the pull-up
    l10: float = 1.0
    w11: float = 4.0     # M11, the sensing device (M1's size)
    l11: float = 4.0
    cs_side: float = 20.0  # CS, one square cap_cmim

    def __post_init__(self):
        block.check_params(self, BOUNDS, None, CMIM_SIDES)

    @property
    def cs(self) -> float:
        return kit.cmim_capacitance(self.cs_side, self.cs_side)


def devices(prm: StartupParams) -> list:
    n, mos = kit.NMOS, block.mos
    return [
        ("M10", n, mos("vdd", "su", "ng", "vss"), dict(w=prm.w10, l=prm.l10, ng=1, m=1)),
        ("M11", n, mos("su", "ng", "vss", "vss"), dict(w=prm.w11, l=prm.l11, ng=1, m=1)),
        ("CS", kit.CMIM, {"p": "su", "n": "vdd"}, dict(w=prm.cs_side, l=prm.cs_side, m=1)),
    ]


def params_dict(prm: StartupParams) -> dict:
    return asdict(prm)


def params_from_dict(d: dict) -> StartupParams:
    return block.from_dict(StartupParams, d)


def generator(prm: StartupParams):
    return block.module(CELL, PORTS, devices(prm))


def write_lvs_netlist(prm: StartupParams, out) -> None:
    block.write_lvs(CELL, PORTS, devices(prm), out, "ifnano.startup")


if __name__ == "__main__":
    import hdl21 as h
    h.netlist(generator(StartupParams()), sys.stdout, fmt="spice")
