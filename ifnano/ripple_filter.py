"""The RC ripple filter between the diode node vp and the output PMOS gate
(Hdl21 generator). Statement of work, work item 1 ("an RC filter removes
ripple").

    MR  long-channel PMOS, gate on vss: a resistor of a few MΩ between vp
        and pf (no ideal resistor; the kit's rppd would need mm of strip for
        this value). It carries no DC current: pf equals vp in steady state.
    CF  cap_cmim from pf to vdd: across M5's VSG, which does not move with
        VDD, so a supply step does not recharge it.

MR's resistance depends on its gate drive (VDD - vp) and on the corner; the
filter's corner frequency is far below the 100 kHz clock at every point.
"""
from __future__ import annotations

import sys
from dataclasses import asdict, dataclass

from . import block, kit

CELL = "ripple_filter"
PORTS = ("vdd", "vss", "inp", "out")    # inp: vp, out: pf
CMIM_SIDES = ("cf_side",)
BOUNDS = {**block.pmos_wl("wr", "lr"), "cf_side": block.CMIM_SIDE_UM}


@dataclass(frozen=True)
class RippleFilterParams:
    wr: float = 0.3      # MR width, µm (the kit's least)
    lr: float = 50.0     # MR length, µm
    cf_side: float = 28.0  # CF, one square cap_cmim

    def __post_init__(self):
        block.check_params(self, BOUNDS, None, CMIM_SIDES)

    @property
    def cf(self) -> float:
        return kit.cmim_capacitance(self.cf_side, self.cf_side)


def devices(prm: RippleFilterParams) -> list:
    return [
        ("MR", kit.PMOS, block.mos("out", "vss", "inp", "vdd"), dict(w=prm.wr, l=prm.lr, ng=1, m=1)),
        ("CF", kit.CMIM, {"p": "out", "n": "vdd"}, dict(w=prm.cf_side, l=prm.cf_side, m=1)),
    ]


def params_dict(prm: RippleFilterParams) -> dict:
    return asdict(prm)


def params_from_dict(d: dict) -> RippleFilterParams:
    return block.from_dict(RippleFilterParams, d)


def generator(prm: RippleFilterParams):
    return block.module(CELL, PORTS, devices(prm))


def write_lvs_netlist(prm: RippleFilterParams, out) -> None:
    block.write_lvs(CELL, PORTS, devices(prm), out, "ifnano.ripple_filter")


if __name__ == "__main__":
    import hdl21 as h
    h.netlist(generator(RippleFilterParams()), sys.stdout, fmt="spice")
