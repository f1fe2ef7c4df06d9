"""CA, the capacitor at M2's source: an array of equal square cap_cmim units
in parallel (Hdl21 generator).

Statement of work, work item 1 ("CA sits at the source of M2") and work
item 6 (unit cap_cmim arrays). CA holds vr between the charge transfers of
the switched capacitor C1: with CA = 5 units of C1's size, one transfer moves
vr by C1/(C1 + CA) of its value. The layout draws each unit as one cmim.
"""
from __future__ import annotations

import sys
from dataclasses import asdict, dataclass

from . import block, kit

CELL = "cap_array"
PORTS = ("p", "n")           # p: top plates (vr), n: bottom plates (vss)
CMIM_SIDES = ("side",)
BOUNDS = {"side": block.CMIM_SIDE_UM}
COUNT_BOUNDS = {"units": (1, None)}


@dataclass(frozen=True)
class CapArrayParams:
    side: float = 24.84      # unit cap_cmim side, µm (C1's size by default)
    units: int = 5           # units in parallel

    def __post_init__(self):
        block.check_params(self, BOUNDS, COUNT_BOUNDS, CMIM_SIDES)

    @property
    def c(self) -> float:
        """The array's capacitance in farads at cap_typ."""
        return self.units * kit.cmim_capacitance(self.side, self.side)


def devices(prm: CapArrayParams, name: str = "CA") -> list:
    return [(name, kit.CMIM, {"p": "p", "n": "n"}, dict(w=prm.side, l=prm.side, m=prm.units))]


def params_dict(prm: CapArrayParams) -> dict:
    return asdict(prm)


def params_from_dict(d: dict) -> CapArrayParams:
    return block.from_dict(CapArrayParams, d)


def generator(prm: CapArrayParams):
    return block.module(CELL, PORTS, devices(prm))


def write_lvs_netlist(prm: CapArrayParams, out) -> None:
    block.write_lvs(CELL, PORTS, devices(prm), out, "ifnano.cap_array")


if __name__ == "__main__":
    import hdl21 as h
    h.netlist(generator(CapArrayParams()), sys.stdout, fmt="spice")
