"""Block 3: the two-phase non-overlapping clock driver (Hdl21 generator).
Statement of work, work item 3: on hv devices, fed by an external 100 kHz
input (the port clk), driving the transmission gates of block 1.

    phi1  = NOR(clk, phi2)      phase 1 (NMOS half of TG1): clk low, phi2 fallen
    phi1b = NOT(phi1)           its PMOS half
    phi2b = NAND(clk, phi1b)    phase 2's PMOS half: clk high, phi1b risen
    phi2  = NOT(phi2b)          its NMOS half

Every edge that turns a switch ON is current-starved, every edge that turns
one OFF is a plain minimum device:
    phi1 rises through the NOR's series PMOS under a starved PMOS (gate on
        the PMOS bias bp); it falls through the NOR's parallel NMOS;
    phi1b falls through an NMOS over a starved NMOS (gate on the NMOS bias
        bn); it rises through a plain PMOS;
    phi2b falls through the NAND's series NMOS over a starved NMOS (bn); it
        rises through the NAND's parallel PMOS;
    phi2 rises through a PMOS under a starved PMOS (bp); it falls through a
        plain NMOS.
So a phase is off within a few ns of its cause, while the other phase's
turn-on edge takes tens to hundreds of ns to reach 10 % of VDD: that
difference is the non-overlap. Phase 1 waits for phi2 (the last signal of
phase 2 to turn off), phase 2 for phi1b (the last of phase 1).

Every path from vdd to vss through this block holds one starved device, so
no path carries more than a few nA while an input edge is slow (the
bench's 1 µs input edge). The block draws no static current: in each state
every path holds an off device. Its average current is the charge of its
switched nodes (about C·VDD·fclk, 0.33 nA per fF at 3.3 V) plus the starved
shoot-through of the two inverters while their input rises or falls slowly.

The biases come from block 1 (ptat_ref joins bn to ng, M1's gate, and bp to
vp, M3's gate). When the reference is off (zero-current state) the starved
edges cannot happen; the start-up (block 2) lifts ng and the clock starts
with the reference.
"""
from __future__ import annotations

import sys
from dataclasses import asdict, dataclass

from . import block, kit

CELL = "clock_driver"
PORTS = ("vdd", "vss", "clk", "bn", "bp", "phi1", "phi1b", "phi2", "phi2b")
BOUNDS = {
    **block.nmos_wl("wn", "ln"), **block.pmos_wl("wp", "lp"),
    **block.pmos_wl("w1s", "l1s"), **block.nmos_wl("w1bs", "l1bs"),
    **block.nmos_wl("w2bs", "l2bs"), **block.pmos_wl("w2s", "l2s"),
}


@dataclass(frozen=True)
class ClockDriverParams:
    """Sizes in µm. Logic devices at the kit's least; the starved devices
    set the turn-on edges' currents (bn is M1's gate, M1 4/4; bp is M3's
    gate, M3 5/10)."""
    wn: float = 0.3      # logic NMOS
    ln: float = 0.45
    wp: float = 0.3      # logic PMOS
    lp: float = 0.4
    w1s: float = 0.5     # starved PMOS of the NOR (phi1 rising)
    l1s: float = 1.0
    w1bs: float = 2.0    # starved NMOS of the inverter to phi1b (phi1b falling)
    l1bs: float = 2.0
    w2bs: float = 4.0    # starved NMOS of the NAND (phi2b falling)
    l2bs: float = 2.0
    w2s: float = 0.5     # starved PMOS of the inverter to phi2 (phi2 rising)
    l2s: float = 2.0

    def __post_init__(self):
        block.check_params(self, BOUNDS)


def devices(prm: ClockDriverParams) -> list:
    n, p, mos = kit.NMOS, kit.PMOS, block.mos
    ln_ = dict(w=prm.wn, l=prm.ln, ng=1, m=1)
    lp_ = dict(w=prm.wp, l=prm.lp, ng=1, m=1)

    def sz(w, l):
        return dict(w=w, l=l, ng=1, m=1)

    return [
        # phi1 = NOR(clk, phi2): vdd - starved PMOS - PMOS(clk) - PMOS(phi2) - phi1
        ("MK1S", p, mos("k1a", "bp", "vdd", "vdd"), sz(prm.w1s, prm.l1s)),
        ("MK1PA", p, mos("k1b", "clk", "k1a", "vdd"), lp_),
        ("MK1PB", p, mos("phi1", "phi2", "k1b", "vdd"), lp_),
        ("MK1NA", n, mos("phi1", "clk", "vss", "vss"), ln_),
        ("MK1NB", n, mos("phi1", "phi2", "vss", "vss"), ln_),
        # phi1b = NOT(phi1): PMOS up; NMOS over a starved NMOS down
        ("MK3P", p, mos("phi1b", "phi1", "vdd", "vdd"), lp_),
        ("MK3N", n, mos("phi1b", "phi1", "k3a", "vss"), ln_),
        ("MK3S", n, mos("k3a", "bn", "vss", "vss"), sz(prm.w1bs, prm.l1bs)),
        # phi2b = NAND(clk, phi1b): PMOS(clk) || PMOS(phi1b) up;
        # NMOS(clk) - NMOS(phi1b) - starved NMOS down
        ("MK2PA", p, mos("phi2b", "clk", "vdd", "vdd"), lp_),
        ("MK2PB", p, mos("phi2b", "phi1b", "vdd", "vdd"), lp_),
        ("MK2NA", n, mos("phi2b", "clk", "k2a", "vss"), ln_),
        ("MK2NB", n, mos("k2a", "phi1b", "k2b", "vss"), ln_),
        ("MK2S", n, mos("k2b", "bn", "vss", "vss"), sz(prm.w2bs, prm.l2bs)),
        # phi2 = NOT(phi2b): starved PMOS - PMOS up; NMOS down
        ("MK4S", p, mos("k4a", "bp", "vdd", "vdd"), sz(prm.w2s, prm.l2s)),
        ("MK4P", p, mos("phi2", "phi2b", "k4a", "vdd"), lp_),
        ("MK4N", n, mos("phi2", "phi2b", "vss", "vss"), ln_),
    ]


def params_dict(prm: ClockDriverParams) -> dict:
    return asdict(prm)


def params_from_dict(d: dict) -> ClockDriverParams:
    return block.from_dict(ClockDriverParams, d)


def generator(prm: ClockDriverParams):
    return block.module(CELL, PORTS, devices(prm))


def write_lvs_netlist(prm: ClockDriverParams, out) -> None:
    block.write_lvs(CELL, PORTS, devices(prm), out, "ifnano.clock_driver")


if __name__ == "__main__":
    import hdl21 as h
    h.netlist(generator(ClockDriverParams()), sys.stdout, fmt="spice")
