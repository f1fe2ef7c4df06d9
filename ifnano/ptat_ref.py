"""Blocks 1 and 2 whole: the PTAT current reference with its start-up, the
cell that is laid out and signed off (Hdl21 generator).

    ptat_core      M1..M5, the switches M6..M9 and C1 (ifnano/ptat_core.py)
    cap_array      CA at M2's source, on vr (ifnano/cap_array.py)
    error_amp      compares vp (M1's drain) with nd2 (M2's drain), drives
                   the NMOS gates ng, CG its dominant pole (ifnano/error_amp.py)
    ripple_filter  MR and CF between vp and M5's gate pf (ifnano/ripple_filter.py)
    startup        M10, M11, CS: block 2 (ifnano/startup.py)

Why this loop (the kit-and-tool facts note records the probe decks behind
it): with the error amplifier on the PMOS gates and a Miller capacitor
between a node that follows VDD and one that follows ground, a probe deck
parked at -12 % or collapsed after a cold start or a supply step. Here both
PMOS over M1 and M2 are diodes, the amplifier compares their drains and
drives the NMOS gates, and every capacitor of the loop sits across a voltage
that does not move with VDD: CG (ng to vss), CF (pf to vdd), CA (vr to vss).

The simulation netlist is hierarchical (one .subckt per block); the LVS
netlist and the layout are flat, written from the blocks' device tables.
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import block, cap_array, clock_driver, error_amp, ptat_core, ripple_filter, startup

CELL = "ptat_ref"
PORTS = ("vdd", "vss", "iref", "clk")
# Internal nets the layout labels too, so that the extracted netlist keeps
# their names: vc (the switched node, found by the guard-ring check) and the
# nets a bench's .ic or .nodeset names.
LABELLED_NETS = ("vc", "ng", "vp", "nd2", "pf", "vr", "su", "phi1", "phi1b", "phi2", "phi2b")

# Each block: its module, its parameter class, its field in PtatRefParams,
# and how its ports meet the top's nets.
BLOCKS = (
    ("core", ptat_core, ptat_core.PtatCoreParams,
     {p: p for p in ptat_core.PORTS}),
    ("ca", cap_array, cap_array.CapArrayParams, {"p": "vr", "n": "vss"}),
    ("amp", error_amp, error_amp.ErrorAmpParams,
     {"vdd": "vdd", "vss": "vss", "inp": "vp", "inn": "nd2", "out": "ng"}),
    ("filter", ripple_filter, ripple_filter.RippleFilterParams,
     {"vdd": "vdd", "vss": "vss", "inp": "vp", "out": "pf"}),
    ("startup", startup, startup.StartupParams, {"vdd": "vdd", "vss": "vss", "ng": "ng"}),
    ("clock", clock_driver, clock_driver.ClockDriverParams,
     {"vdd": "vdd", "vss": "vss", "clk": "clk", "bn": "ng",
      "phi1": "phi1", "phi1b": "phi1b", "phi2": "phi2", "phi2b": "phi2b"}),
)


@dataclass(frozen=True)
class PtatRefParams:
    core: ptat_core.PtatCoreParams = field(default_factory=ptat_core.PtatCoreParams)
    ca: cap_array.CapArrayParams = field(default_factory=cap_array.CapArrayParams)
    amp: error_amp.ErrorAmpParams = field(default_factory=error_amp.ErrorAmpParams)
    filter: ripple_filter.RippleFilterParams = field(default_factory=ripple_filter.RippleFilterParams)
    startup: startup.StartupParams = field(default_factory=startup.StartupParams)
    clock: clock_driver.ClockDriverParams = field(default_factory=clock_driver.ClockDriverParams)

    def __post_init__(self):
        for key, _, cls, _ in BLOCKS:
            if not isinstance(getattr(self, key), cls):
                raise ValueError(f"{key} must be a {cls.__name__}")


def params_dict(prm: PtatRefParams) -> dict:
    d = {key: mod.params_dict(getattr(prm, key)) for key, mod, _, _ in BLOCKS}
    d["cell"] = CELL
    d["ports"] = list(PORTS)
    return d


def params_from_dict(d: dict) -> PtatRefParams:
    """Nested form {"core": {...}, "ca": {...}, ...}; an absent block takes
    its defaults, an unknown key is an error."""
    known = {key for key, *_ in BLOCKS}
    extra = sorted(set(d) - known - {"about", "cell", "ports", "refused"})
    if extra:
        raise ValueError(f"PtatRefParams: unknown keys {extra}")
    if "cell" in d and d["cell"] != CELL:
        raise ValueError(f"parameters are for cell {d['cell']!r}, not {CELL!r}")
    return PtatRefParams(**{key: mod.params_from_dict(d.get(key, {})) for key, mod, _, _ in BLOCKS})


def parts(prm: PtatRefParams):
    return [(mod.PORTS, mod.devices(getattr(prm, key)), conn) for key, mod, _, conn in BLOCKS]


def devices(prm: PtatRefParams) -> list:
    """The flat device table of the cell (LVS netlist, layout)."""
    return block.flatten(parts(prm))


def sim_path(net: str, prm: PtatRefParams | None = None) -> str:
    """The path of a net in the hierarchical simulation netlist, below the
    cell's instance: a net that joins blocks is the top's own ("ng"); a net
    inside one block is "x<block>.<net>" ("xcore.vc"). The flat views (LVS
    netlist, layout, extracted netlist) name every net at the top."""
    prm = prm or PtatRefParams()
    top = set(PORTS) | {n for *_, conn in BLOCKS for n in conn.values()}
    if net in top:
        return net
    owners = [key for key, mod, _, conn in BLOCKS
              if any(net in c.values() for _, _, c, _ in mod.devices(getattr(prm, key)))
              and net not in mod.PORTS]
    if len(owners) != 1:
        raise KeyError(f"net {net!r} is not in the cell")
    return f"x{owners[0]}.{net}"


def generator(prm: PtatRefParams):
    """The Hdl21 module of the cell: one instance of each block."""
    import hdl21 as h
    m = h.Module(name=CELL)
    nets = {}
    for port in PORTS:
        nets[port] = m.add(h.Port(name=port))
    for key, mod, _, conn in BLOCKS:
        sub = mod.generator(getattr(prm, key))
        inst = m.add(h.Instance(of=sub, name=key))   # Hdl21 writes it as x<key>
        for bport, top in conn.items():
            if top not in nets:
                nets[top] = m.add(h.Signal(name=top))
            inst.connect(bport, nets[top])
    return m


def write_sim_netlist(prm: PtatRefParams, out) -> None:
    """Simulation netlist (X lines on the kit's subcircuits), from Hdl21."""
    import hdl21 as h
    h.netlist(generator(prm), out, fmt="spice")


def write_lvs_netlist(prm: PtatRefParams, out) -> None:
    block.write_lvs(CELL, PORTS, devices(prm), out, "ifnano.ptat_ref")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", type=Path, help="JSON parameter file (default design if absent)")
    ap.add_argument("--sim", type=Path, help="write the simulation netlist here")
    ap.add_argument("--lvs", type=Path, help="write the LVS netlist here")
    ap.add_argument("--params-json", type=Path, help="write the parameter object here")
    a = ap.parse_args(argv)
    prm = params_from_dict(json.loads(a.params.read_text())) if a.params else PtatRefParams()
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
