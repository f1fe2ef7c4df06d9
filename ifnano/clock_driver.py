"""Block 3: the two-phase non-overlapping clock driver (Hdl21 generator).
Statement of work, work item 3: on hv devices, fed by an external 100 kHz
input (the port clk), driving the transmission gates of block 1.

    ckb   = NOT(clk)
    phi1  = NOR(clk, phi2)      phase 1 (NMOS half of TG1): clk low, phi2 fallen
    phi2  = NOR(ckb, phi1)      phase 2 (NMOS half of TG2): clk high, phi1 fallen
    phi1b = NOT(phi1), phi2b = NOT(phi2)   the PMOS halves

Every edge that turns a switch ON is current-starved; every edge that turns
one OFF is a plain minimum device:
    phi1, phi2 rise through the NOR's series PMOS under a starved PMOS (gate
        on the local PMOS bias kbp); they fall through the NOR's parallel NMOS;
    phi1b, phi2b fall through an NMOS over a starved NMOS (gate on the NMOS
        bias bn); they rise through a plain PMOS.
So a phase is off within a few ns of its cause, while the other phase's
turn-on edge takes tens of ns or more to reach 10 % of VDD: that difference
is the non-overlap. Each NOR waits for the other phase's NMOS line, the last
of that phase to turn off (phiXb rises within a few ns of phiX falling,
well before the starved phiY reaches 10 % of VDD).

The input inverter's pull-up is starved too (kbp): ckb rises slowly after clk
falls, which only delays phase 2's turn-off, and phase 1 waits for it
through the NOR. Each NOR holds an NMOS (MK1D, MK2D) that empties the node
between its series PMOS while the other phase is on, so that node shares no
charge with the phase line when the NOR turns on (a step on the line that
would eat the non-overlap).

Every path from vdd to vss through this block holds one starved device, so
no path carries more than a few nA while an input edge is slow (the bench's
1 µs input edge). Apart from its bias branch the block draws no static
current: in each state every logic path holds an off device. Its average
current is the bias branch's, plus the charge of its switched nodes (about
C·VDD·fclk, 0.33 nA per fF at 3.3 V), plus the starved shoot-through of the
gates whose input moves slowly.

The NMOS bias comes from block 1 (ptat_ref joins bn to ng, M1's gate). The
PMOS bias kbp is made here: MKBN (gate bn, a mirror of M1) pulls the
branch current out of the diode-connected PMOS MKBP, and the starved PMOS
mirror MKBP. The starved PMOS's gate-drain capacitance kicks their gate at
every edge; on kbp that charge returns through MKBP. With the starved PMOS
on the reference's own vp (M3's gate, the error amplifier's input) the same
kicks showed as output ripple (probe runs on both views at 6 CI points:
0.075-0.83 % with 0.3/1 µm starved PMOS, 1.3-2.7 % when they were made
larger to speed the phase lines' rise on the extracted view; with kbp
0.04-0.30 %). When the reference is off (zero-current state) the starved
edges cannot happen; the start-up (block 2) lifts ng and the clock starts
with the reference.
"""
from __future__ import annotations

import sys
from dataclasses import asdict, dataclass

from . import block, kit

CELL = "clock_driver"
LOCAL_PBIAS = "kbp"      # the starved PMOS's gate, made in the block (MKBN, MKBP)
PORTS = ("vdd", "vss", "clk", "bn", "phi1", "phi1b", "phi2", "phi2b")
BOUNDS = {
    **block.nmos_wl("wn", "ln"), **block.pmos_wl("wp", "lp"),
    **block.pmos_wl("wsp", "lsp"), **block.nmos_wl("wsn", "lsn"),
    **block.pmos_wl("wsi", "lsi"),
    **block.nmos_wl("wbn", "lbn"), **block.pmos_wl("wbp", "lbp"),
}


@dataclass(frozen=True)
class ClockDriverParams:
    """Sizes in µm. Logic devices at the kit's least. The starved devices
    set the turn-on edges' currents: bn is M1's gate (M1 a 4/4 NMOS at
    Iref); kbp is the diode MKBP's gate, at MKBN's current. Short-channel hv
    PMOS conduct more than their W/L says, hv NMOS less (tt, 27 C, at the
    reference's bias: PMOS 0.3/1 about 11 nA, NMOS 1/1 about 2 nA)."""
    wn: float = 0.3      # logic NMOS
    ln: float = 0.45
    wp: float = 0.3      # logic PMOS
    lp: float = 0.4
    wsp: float = 0.3     # starved PMOS of each NOR (phi1, phi2 rising)
    lsp: float = 1.0
    wsn: float = 2.0     # starved NMOS of each inverter to phiXb (falling)
    lsn: float = 1.0
    wsi: float = 0.3     # starved PMOS of the input inverter (ckb rising)
    lsi: float = 1.0
    wbn: float = 1.0     # the local bias branch: NMOS from bn into ...
    lbn: float = 1.0
    wbp: float = 0.3     # ... the PMOS diode kbp, the starved PMOS's gate
    lbp: float = 4.0

    def __post_init__(self):
        block.check_params(self, BOUNDS)


def devices(prm: ClockDriverParams) -> list:
    n, p, mos = kit.NMOS, kit.PMOS, block.mos
    ln_ = dict(w=prm.wn, l=prm.ln, ng=1, m=1)
    lp_ = dict(w=prm.wp, l=prm.lp, ng=1, m=1)
    sp = dict(w=prm.wsp, l=prm.lsp, ng=1, m=1)
    sn = dict(w=prm.wsn, l=prm.lsn, ng=1, m=1)
    si = dict(w=prm.wsi, l=prm.lsi, ng=1, m=1)

    def nor(k, a, b, out):
        # vdd - starved PMOS - PMOS(a) - kKb - PMOS(b) - out;
        # NMOS(a) || NMOS(b) to vss; MKkD empties kKb while b is high.
        return [
            (f"MK{k}S", p, mos(f"k{k}a", LOCAL_PBIAS, "vdd", "vdd"), sp),
            (f"MK{k}PA", p, mos(f"k{k}b", a, f"k{k}a", "vdd"), lp_),
            (f"MK{k}PB", p, mos(out, b, f"k{k}b", "vdd"), lp_),
            (f"MK{k}D", n, mos(f"k{k}b", b, "vss", "vss"), ln_),
            (f"MK{k}NA", n, mos(out, a, "vss", "vss"), ln_),
            (f"MK{k}NB", n, mos(out, b, "vss", "vss"), ln_),
        ]

    def inv_n(k, a, out):
        # PMOS up; NMOS over a starved NMOS down
        return [
            (f"MK{k}P", p, mos(out, a, "vdd", "vdd"), lp_),
            (f"MK{k}N", n, mos(out, a, f"k{k}a", "vss"), ln_),
            (f"MK{k}S", n, mos(f"k{k}a", "bn", "vss", "vss"), sn),
        ]

    return [
        # the local PMOS bias kbp: an NMOS mirror of M1 (gate bn) into a PMOS diode
        ("MKBN", n, mos(LOCAL_PBIAS, "bn", "vss", "vss"), dict(w=prm.wbn, l=prm.lbn, ng=1, m=1)),
        ("MKBP", p, mos(LOCAL_PBIAS, LOCAL_PBIAS, "vdd", "vdd"), dict(w=prm.wbp, l=prm.lbp, ng=1, m=1)),
        # ckb = NOT(clk): vdd - starved PMOS - PMOS(clk) - ckb; NMOS(clk) down
        ("MK0S", p, mos("k0a", LOCAL_PBIAS, "vdd", "vdd"), si),
        ("MK0P", p, mos("ckb", "clk", "k0a", "vdd"), lp_),
        ("MK0N", n, mos("ckb", "clk", "vss", "vss"), ln_),
        *nor(1, "clk", "phi2", "phi1"),
        *nor(2, "ckb", "phi1", "phi2"),
        *inv_n(3, "phi1", "phi1b"),
        *inv_n(4, "phi2", "phi2b"),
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
