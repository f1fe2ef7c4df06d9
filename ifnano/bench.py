"""Transient bench of the PTAT reference: one ngspice run per (corner, T, VDD).

Ideal sources (supply, the input clock, the output's voltage) live here
only, never in a block. A bench runs the cell it is handed, as a View: the
netlist file, the cell's name and ports, and where the cell's internal nets
and devices sit below the bench's instance (the hierarchical Hdl21
schematic netlist puts a block's net at x<block>.<net>, a flat or
extracted netlist at the top or below its wrapper's instance).
schematic_view() and extracted_view() build the two; every bench (this
one, bench_startup, bench_steps, bench_ac) and ifnano.crosscheck take a
View.

The cell holds its own clock driver (block 3): its ports are vdd vss iref
clk, and the bench drives clk with one ideal 100 kHz square wave (50 %
duty at half height, 0 to VDD, edge time BenchSettings.t_edge). A view
whose ports have no clk, or still have phase ports, is refused
(check_clock_ports). The phases phi1, phi1b, phi2, phi2b are the cell's
internal nets; the bench writes them to its wave file.

This bench is the steady state: it starts the reference near its operating
point from .ic values on the internal nets (ng, vp, nd2, pf, vr, vc, su;
su at 0 V holds the start-up off; the phases start where the initial
operating point puts them) and measures whole clock periods at the end of
the run. Integration (BenchSettings): gear, reltol 1e-4, abstol 1e-14,
gmin 1e-15, trtol 1, maxstep T/200, and a second run at reltol 1e-5 where
ngspice cannot finish the first (run_with_fallback). The trapezoidal rule
read the clock driver's current 13 % low on this cell.

Figures, each with its cross-check in the same run:
  * Iref: the period average of the current the cell pushes into its iref
    port (held at VIREF by an ideal source), from `wrdata` output in
    Python, against an ngspice `.meas ... integ` over the same window.
  * ripple: peak-to-peak over the last whole period of i(viref) after a
    moving average over T/200 (50 ns), over Iref: gear leaves
    single-sample spikes at the clock edges in the raw source current
    (about 10 % p-p). Against ngspice's own moving average of i(viref) in
    the same run (its integ, read 50 ns apart by its interpolate), within
    RIPPLE_VS_NGSPICE. M5's channel-current p-p (`meas ... pp` of its ids)
    is reported beside it.
  * IDD: the period average of the supply current, Python against .meas;
    and against the sum of the period-averaged channel currents (ids) of
    every MOS with its drain or source on vdd (View.supply), within
    IDD_VS_BRANCHES (see there for what the sum leaves out).
  * the clock driver's own current (extra["idd_clock"]): the summed ids of
    the driver's PMOS whose source is on vdd (View.clock_supply), beside
    IDD less the other branches (extra["idd_clock_by_difference"]).
Every run must reach its stop time: the wave file's last time and
ngspice's own last time point (p_tend) are both checked.
"""
from __future__ import annotations

import os
import re
import signal
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Mapping

import numpy as np

from . import kit, measure
from .extract import node_net

MAX_JOBS = 8      # ngspice processes at once, one thread each (callers pass their share)


# ------------------------------------------------------------------ views
@dataclass(frozen=True)
class View:
    """The cell a bench runs. `nets` maps an internal net's name (as the
    blocks name it: "ng", "vc", "su") to its path below the bench's
    instance ("ng", "xcore.vc", "xstartup.su"); None means the identity (a
    flat netlist). `devices` maps a device name of the cell's device table
    ("M10") to (instance path below the bench's instance, kit model, sign:
    +1, or -1 where the netlist names drain and source the other way), for
    reading a device's current; a device absent from it cannot be read.
    `ties` connects a port to another bench net (an extracted netlist's
    substrate port to vss); every other port meets the bench net of its
    own name. `supply` names every MOS with its drain or source on vdd,
    with the sign that turns its ids into the current it draws from vdd
    (supply_paths); `clock_supply` the clock driver's PMOS whose source is
    on vdd (clock_supply_devices)."""
    netlist: Path
    cell: str
    ports: tuple
    name: str = "schematic"
    nets: Mapping | None = None
    devices: Mapping = field(default_factory=dict)
    ties: Mapping = field(default_factory=dict)
    supply: Mapping = field(default_factory=dict)
    clock_supply: tuple = ()

    def path(self, net: str) -> str:
        if self.nets is None:
            return net
        try:
            return self.nets[net]
        except KeyError:
            raise measure.MeasureError(f"view {self.name}: no net {net!r}") from None

    def node(self, net: str, dut: str = "xdut") -> str:
        """The node's full name in a bench deck: xdut.xcore.vc for an
        internal net, the bench's own net for a port."""
        if net in self.ports:
            return self.ties.get(net, net)
        return f"{dut}.{self.path(net)}"

    def instance(self, dut: str = "xdut") -> str:
        return f"{dut} {' '.join(self.ties.get(p, p) for p in self.ports)} {self.cell}"

    def device_current(self, name: str, dut: str = "xdut") -> tuple[str, int]:
        """(vector, sign): the ngspice vector of a kit MOS's channel current
        (the PSP model's `ids`) inside the kit's subcircuit, which holds one
        OSDI instance named N<model>: M10 of the schematic is
        @n.xdut.xstartup.xm10.nsg13_hv_nmos[ids] (tried in ngspice 45).
        PSP reports ids in the conducting direction whatever the netlist's
        drain/source order (see supply_current); sign only says whether the
        netlist names them the table's way (+1) or the other way (-1)."""
        if name not in self.devices:
            raise measure.MeasureError(f"view {self.name}: device {name} is not mapped "
                                       f"(its current cannot be read)")
        inst, model, sign = self.devices[name]
        if not re.fullmatch(r"[\w.]+", inst):
            raise measure.MeasureError(f"view {self.name}: device {name} at {inst!r}: "
                                       f"a name ngspice's control language cannot quote")
        return f"@n.{dut}.{inst}.n{model}[ids]".lower(), sign

    def supply_current(self, name: str, dut: str = "xdut") -> str:
        """An ngspice expression of the current device `name` draws from
        vdd through its channel (a supply path): its ids as it is. The kit's
        PSP model reports ids in the channel's conducting direction,
        whichever terminal the netlist names drain (tried in ngspice 45,
        tests/test_bench.py::test_psp_ids_ignores_drain_source_order: a
        PMOS and an NMOS read the same ids with drain and source swapped),
        so neither the netlist's drain/source order (an extracted netlist
        names them either way) nor the table's orientation changes it; the
        channel of a supply path conducts from vdd."""
        if name not in self.supply:
            raise measure.MeasureError(f"view {self.name}: {name} is not a supply path")
        vec, _sign = self.device_current(name, dut)
        return vec


PHASES = ("phi1", "phi1b", "phi2", "phi2b")
CLOCK_PORT = "clk"
CURRENT_SENSOR = "M5"          # the output device, whose ids is the ripple's cross-check


def check_clock_ports(view: "View") -> None:
    """A bench drives the cell's own clock driver through one port, clk:
    a view without it, or with a phase among its ports (the cell before
    block 3 joined it), cannot be run."""
    ports = [p.lower() for p in view.ports]
    old = [p for p in PHASES if p in ports]
    if old:
        raise measure.MeasureError(f"view {view.name}: ports {list(view.ports)} hold the clock "
                                   f"phases {old}: the benches drive the cell's clock driver "
                                   f"through one port {CLOCK_PORT!r} (ptat_ref with block 3)")
    if CLOCK_PORT not in ports:
        raise measure.MeasureError(f"view {view.name}: no port {CLOCK_PORT!r} among "
                                   f"{list(view.ports)}: the bench has no clock input to drive")


def supply_paths(table) -> dict:
    """{name: orientation} of every MOS of a device table with its drain or
    source on vdd: +1 where the table puts the vdd end of the channel at an
    NMOS's drain or a PMOS's source, -1 the other way round. The current a
    path draws from vdd is its ids as ngspice reports it: PSP's ids reads
    in the channel's conducting direction whatever the netlist's
    drain/source order (View.supply_current), so the orientation is kept
    for the record only. The bulk is not a path (junction leakage only); a
    device with both drain and source on vdd carries no channel current
    from it and is left out."""
    out = {}
    for name, kind, c, _ in table:
        if kind not in (kit.NMOS, kit.PMOS):
            continue
        d, s_ = c["d"] == "vdd", c["s"] == "vdd"
        if d == s_:
            continue
        if kind == kit.NMOS:
            out[name] = 1 if d else -1
        else:
            out[name] = 1 if s_ else -1
    return out


def clock_supply_devices(prm) -> tuple:
    """The clock driver's PMOS whose source is on vdd, from the clock
    block's own device table (ptat_ref joins the block's vdd to the
    cell's)."""
    from . import clock_driver
    return tuple(name for name, kind, c, _ in clock_driver.devices(prm.clock)
                 if kind == kit.PMOS and c["s"] == "vdd")


def schematic_view(netlist: Path, prm=None) -> View:
    """The hierarchical simulation netlist of ptat_ref (python -m
    ifnano.ptat_ref --sim): nets by ptat_ref.sim_path, devices at
    x<block>.x<name>."""
    from . import ptat_ref
    prm = prm or ptat_ref.PtatRefParams()
    nets = {n: ptat_ref.sim_path(n, prm) for n in set(ptat_ref.LABELLED_NETS) | set(ptat_ref.PORTS)}
    for key, mod, _, conn in ptat_ref.BLOCKS:
        for _, _, c, _ in mod.devices(getattr(prm, key)):
            for n in c.values():
                if n not in conn and n not in nets:
                    nets[n] = ptat_ref.sim_path(n, prm)
    devs = {}
    for key, mod, _, _ in ptat_ref.BLOCKS:
        for name, kind, _, _ in mod.devices(getattr(prm, key)):
            devs[name] = (f"x{key}.x{name.lower()}", kind, 1)
    return View(Path(netlist), ptat_ref.CELL, tuple(ptat_ref.PORTS), "schematic", nets, devs,
                supply=supply_paths(ptat_ref.devices(prm)), clock_supply=clock_supply_devices(prm))


def _logical_lines(text: str) -> list[str]:
    out = []
    for raw in text.splitlines():
        ln = raw.strip()
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        elif ln and not ln.startswith("*"):
            out.append(ln)
    return out


def _subckt_bodies(text: str) -> dict:
    """{subckt name (lower case): [X line tokens]}."""
    body, cur = {}, None
    for ln in _logical_lines(text):
        tok = ln.split()
        if tok[0].lower() == ".subckt":
            cur = tok[1].lower()
            body[cur] = []
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur is not None and tok[0][0].lower() == "x":
            body[cur].append(tok)
    return body


def _subckt_ports(text: str) -> dict:
    """{subckt name (lower case): [port names as written]}."""
    out = {}
    for ln in _logical_lines(text):
        tok = ln.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1:
            out[tok[1].lower()] = [t for t in tok[2:] if "=" not in t and t.lower() != "params:"]
    return out


def _inner_instance(body: dict, cell: str, inner: str | None) -> str | None:
    if not inner:
        return None
    hits = [t[0].lower() for t in body.get(cell.lower(), []) if t[-1].lower() == inner.lower()]
    return hits[0] if len(hits) == 1 else None


def _line_size(tok) -> tuple[float | None, float | None]:
    """(w, l) in µm from an X line's w= and l= (metres), None where absent
    or unreadable."""
    vals = {}
    for t in tok:
        if "=" in t:
            k, v = t.split("=", 1)
            try:
                vals[k.lower()] = float(v.strip("'")) * 1e6
            except ValueError:
                pass
    return vals.get("w"), vals.get("l")


def extracted_devices(text: str, cell: str, table, inner: str | None = None) -> dict:
    """Map the cell's MOS devices (a device table such as ptat_ref.devices)
    onto an extracted netlist's X lines by model, size and terminals
    (drain, gate, source by net name; in an R/C extraction a terminal sits
    on a node of its net's resistor network and counts as that net,
    extract.node_net). A net the layout labels keeps its
    name in the extracted netlist and must match by name; a net it does
    not label (a block's internal node, e.g. the amplifier's a1 or the
    clock driver's k1a) gets an anonymous name ($8), and matches whatever
    net the line has there, the same one on every terminal and every
    device that names it (one table net, one extracted net). A line's w
    (per finger: the table's w/ng) and l must agree with the table within
    0.1 % where the line gives them. Devices are mapped one at a time,
    each when exactly one line (and one orientation) fits; mapping one
    binds its anonymous nets, which can single out the next. A device that
    matches no line, or several (a device split into fingers, or two
    devices told apart by nothing the table names), is left out: its
    current is then not readable, and a bench that needs it is undecided.
    Returns {name: (path, model, sign)}; sign -1 where the line names
    drain and source the other way round."""
    body = _subckt_bodies(text)
    where = (inner or cell).lower()
    inst = _inner_instance(body, cell, inner)
    pre = f"{inst}." if inst else ""
    lines = [t for t in body.get(where, []) if len(t) >= 6]
    nets = {p.lower() for p in _subckt_ports(text).get(where, [])}
    for t in body.get(where, []):
        k = 5 if len(t) >= 6 and t[5].lower() in (kit.NMOS, kit.PMOS) else 3
        nets |= {node_net(x).lower() for x in t[1:k]}
    mos = [(name, kind, c, v) for name, kind, c, v in table if kind in (kit.NMOS, kit.PMOS)]
    # a table net the extraction names binds to itself; the others are open
    bound = {n.lower(): n.lower() for _, _, c, _ in mos for n in c.values() if n.lower() in nets}
    used, out = set(), {}

    def fits(c, got):
        """The bindings a line's (d, g, s) would add, or None if it does not fit."""
        new = {}
        for n, x in zip((c["d"], c["g"], c["s"]), got):
            n = n.lower()
            if n in bound or n in new:
                if {**bound, **new}[n] != x:
                    return None
            elif x in bound.values() or x in new.values():
                return None          # an open net takes a net no other table net has
            else:
                new[n] = x
        return new

    progress = True
    while progress:
        progress = False
        for name, kind, c, v in mos:
            if name in out:
                continue
            hits = []
            for i, t in enumerate(lines):
                if i in used or t[5].lower() != kind:
                    continue
                w, l = _line_size(t[6:])
                if w is not None and abs(w - v["w"] / v["ng"]) > 1e-3 * v["w"] / v["ng"]:
                    continue
                if l is not None and abs(l - v["l"]) > 1e-3 * v["l"]:
                    continue
                got = [node_net(x).lower() for x in t[1:4]]
                for sign, order in ((1, got), (-1, got[::-1])):
                    new = fits(c, order)
                    if new is not None:
                        hits.append((i, sign, new))
            if len(hits) == 1:
                i, sign, new = hits[0]
                used.add(i)
                bound.update(new)
                out[name] = (pre + lines[i][0].lower(), kind, sign)
                progress = True
    return out


def _dollar_free(text: str) -> tuple[str, dict]:
    """The netlist with every instance name that holds '$' (klayout-pex
    writes X$1, X$2, ...) renamed ('$' -> '_S_'): ngspice's control
    language reads '$' as a variable, so @n.xdut.xext.x$3... cannot be
    named. Nets keep their names. Returns (text, {old: new})."""
    out, renamed, seen = [], {}, set()
    for raw in text.splitlines():
        tok = raw.split(maxsplit=1)
        if tok:
            seen.add(tok[0].lower())
    for raw in text.splitlines():
        tok = raw.split(maxsplit=1)
        if tok and tok[0][0] in "xXmMcCrR" and "$" in tok[0]:
            new = tok[0].replace("$", "_S_")
            if new.lower() in seen:
                raise measure.MeasureError(f"renaming {tok[0]} to {new} would clash")
            renamed[tok[0]] = new
            raw = raw.replace(tok[0], new, 1)
        out.append(raw)
    return "\n".join(out) + "\n", renamed


def extracted_view(netlist: Path, cell: str, ports, prm=None, inner_suffix: str | None = "_kpex",
                   ties: Mapping | None = None) -> View:
    """An extracted netlist: flat, every net named at the top of its body.
    With the wrapper ifnano.extract writes (.subckt <cell> <ports> holding
    one instance of <cell><inner_suffix>), the body's nets sit below that
    instance (xext.ng); inner_suffix=None for a plain flat .subckt <cell>.
    Devices are found by terminals (extracted_devices). Instance names
    holding '$' (klayout-pex's X$n) cannot be named in ngspice's control
    language: the view then points at a copy written beside the netlist
    (<stem>_bench.sp) with those instances renamed ('$' -> '_S_'), the
    circuit unchanged."""
    from . import ptat_ref
    prm = prm or ptat_ref.PtatRefParams()
    netlist = Path(netlist)
    if not netlist.is_file():
        raise measure.MeasureError(f"no extracted netlist {netlist}")
    text, renamed = _dollar_free(netlist.read_text())
    if renamed:
        copy = netlist.with_name(netlist.stem + "_bench.sp")
        copy.write_text(text)
        netlist = copy
    inner = f"{cell}{inner_suffix}" if inner_suffix else None
    inst = _inner_instance(_subckt_bodies(text), cell, inner)
    if inner and not inst:
        raise measure.MeasureError(f"{netlist}: no single instance of {inner} in .subckt {cell}")
    # A net inside the inner subcircuit sits below its instance (xext.ng);
    # a net the inner subcircuit has as a port (klayout-pex makes every
    # labelled net a port) is the wrapper's own node at that position.
    at_wrapper = {}
    if inst:
        iports = [x.lower() for x in _subckt_ports(text).get(inner.lower(), [])]
        line = next(t for t in _subckt_bodies(text)[cell.lower()] if t[0].lower() == inst)
        nodes = line[1:-1]
        if len(nodes) != len(iports):
            raise measure.MeasureError(f"{netlist}: {inst} has {len(nodes)} nodes for "
                                       f"{len(iports)} ports of {inner}")
        at_wrapper = dict(zip(iports, nodes))
    nets = {}
    for n in set(ptat_ref.LABELLED_NETS) | set(ports):
        if n in ports or not inst:
            nets[n] = n
        elif n.lower() in at_wrapper:
            nets[n] = at_wrapper[n.lower()]
        else:
            nets[n] = f"{inst}.{n}"
    table = ptat_ref.devices(prm)
    devs = extracted_devices(text, cell, table, inner)
    return View(netlist, cell, tuple(ports), "extracted", nets, devs, dict(ties or {}),
                supply_paths(table), clock_supply_devices(prm))


def flat_view(netlist: Path, cell: str, ports, devices: Mapping | None = None,
              name: str = "flat", ties: Mapping | None = None,
              supply: Mapping | None = None, clock_supply=()) -> View:
    """A flat netlist whose nets are named at the top of .subckt <cell>
    (identity map); devices by name -> (instance, model, sign); supply and
    clock_supply as View has them."""
    return View(Path(netlist), cell, tuple(ports), name, None, dict(devices or {}), dict(ties or {}),
                dict(supply or {}), tuple(clock_supply))


@dataclass(frozen=True)
class Point:
    corner: kit.Corner
    temp_c: float
    vdd: float

    @property
    def tag(self) -> str:
        t = f"{self.temp_c:g}".replace("-", "m")
        v = f"{self.vdd:.1f}".replace(".", "v")
        return f"tran_{self.corner.tag}_{t}C_{v}"


IC_TEMPS = (-40.0, 27.0, 125.0)


def _extrapolate(temp_c: float, vals) -> float:
    """The straight line through the two nearest of IC_TEMPS, beyond them."""
    i = (0, 1) if temp_c < IC_TEMPS[0] else (1, 2)
    (t0, t1), (v0, v1) = (IC_TEMPS[i[0]], IC_TEMPS[i[1]]), (vals[i[0]], vals[i[1]])
    return v0 + (v1 - v0) * (temp_c - t0) / (t1 - t0)


@dataclass(frozen=True)
class BenchSettings:
    fclk: float = 100e3          # the statement of work's 100 kHz input clock
    t_edge: float = 10e-9        # the input clock's rise and fall time (the
                                 # issue's second case: 1e-6)
    # Run length: from the .ic below, at the 27 CI points (3 corners x -40,
    # 27, 125 C x 2.0, 3.3, 3.6 V; 1 ms runs), every period average lay
    # within 0.2 % of the 0.9-1.0 ms average after 18-28 periods; over
    # periods 35-40 against 30-35 the averages differed by at most 0.070 %
    # (a third of max_drift), and the 35-40 average lay within 0.044 % of
    # the 0.9-1.0 ms one. (With windows of 10 periods, 10 apart, 40
    # periods did not decide: 0.35 %.)
    n_periods: int = 40          # run length in clock periods (0.4 ms)
    n_avg: int = 5               # periods averaged at the end
    max_drift: float = 2e-3      # settled: the last window agrees within this
    settle_gap: int = 5          # with the window this many periods earlier
    meas_agree: float = 5e-3     # Python vs .meas agreement (Iref)
    meas_agree_idd: float = 1e-2  # the same for IDD, whose clock-edge spikes
                                  # the two integrators sample differently
    viref: float = 0.6           # output held near an nA NMOS diode's VGS
    # Integration: gear at reltol 1e-4, maxstep T/200 (on the cell of
    # 58d58d0 at mos_tt/cap_typ/27 C/3.3 V from the .ic, 40 periods: Iref
    # -0.011 %, IDD +0.015 %, the clock driver's current +0.065 % from
    # maxstep T/1000; over the 27 CI points Iref within 0.020 %, IDD within
    # 0.033 % of T/1000 (ifnano.crosscheck's runs). The trapezoidal rule
    # read the driver's current 13 % low on the cell of 8b58f00.
    method: str = "gear"
    reltol: float = 1e-4
    # abstol 1e-14 A and gmin 1e-15 S (ngspice's defaults 1e-12 A, 0.02 %
    # of the 5 nA output, and 1e-12 S, up to 3.6 pA across every junction,
    # are coarse for a nA cell) and trtol 1 (default 7: the time step follows
    # the truncation error more closely at the clock edges). Runs of 1 ms
    # from the .ic at the 27 CI points: with ngspice's defaults 4 ended on
    # "timestep too small" at a clock edge (node vp), with abstol alone 3,
    # with abstol and gmin 4 (other ones); with all three none (chgtol
    # 1e-16 instead of trtol 1: none either, 40 % slower).
    abstol: float = 1e-14
    gmin: float = 1e-15
    trtol: float = 1.0
    maxord: int | None = None    # gear's order (ngspice's default 2); 1 is backward Euler
    # The sparse-matrix solver: "sparse" (ngspice's default, every bench)
    # or "klu" (`.options klu`), which only flow.unreduced_run uses: on
    # kpex's unreduced R/C netlist (2,500 nodes) the steady bench took 192 s
    # and 274 s of one core with KLU in two probe runs, against over 15
    # minutes with the default solver (README, "Extraction", has the
    # figures against the reduced view's). On the start-up bench KLU did
    # not finish 20 us in 10 minutes.
    solver: str = "sparse"
    # Where ngspice cannot finish a run (FALLBACK_ON), it is made again with
    # each of these changes in turn (run_with_fallback): maxstep T/1000,
    # then T/1000 at reltol 1e-5, then backward Euler (maxord 1). () for none.
    fallbacks: tuple = ((("maxstep_per_period", 1000),),
                        (("maxstep_per_period", 1000), ("reltol", 1e-5)),
                        (("maxord", 1),))
    maxstep_per_period: int = 200
    ripple_avg_per_period: int = 200   # ripple: moving average over T/200
    # A hung simulator fails; no figure depends on it. On the R/C-extracted
    # cell one run took 80 s alone (mos_tt/cap_typ, 27 C, 3.3 V), its
    # maxstep T/1000 fallback five times the steps: 1800 s leaves room for
    # eight runs at once.
    timeout_s: float = 1800.0
    # Start near the operating point: per internal net, whether its value
    # is VDD-relative, and its value at -40, 27 and 125 C (IC_TEMPS; in
    # between and beyond, the straight lines through them), for each MOS
    # corner where it depends on one. Values from the op of the averaged
    # circuit (ifnano.bench_ac's variant, C1 as 1/(fclk C1), clk held low)
    # at 3.3 V and cap_typ (its Iref there 3.94-3.95, 5.08 and 6.76-6.79 nA
    # at the three temperatures on every MOS corner). The supply moves them
    # by at most 2.5 mV over 2.0-3.6 V, the cap corners by 4 mV. su at 0 V
    # holds the start-up off (M10's gate at vss). vc (C1's top plate)
    # starts empty: with both switches open at t = 0 it would float, and
    # the initial operating point does not converge. The clock driver's
    # nets (the phases) are left to the initial operating point, with clk
    # low. (A single line from mos_tt started mos_ss at 1.1-3.6 nA and
    # mos_ff at 16-25 nA: 53-71 periods to settle within 0.1 %; with the
    # clock driver of 8b58f00 the reference never recovered from there at
    # mos_ss/cap_wcs, 3.3 and 3.6 V, -40 and 27 C; with that of 58d58d0 it
    # recovers from 1.56 nA at mos_ss/cap_wcs/27 C/3.3 V in 40 periods.)
    ic: tuple = (
        ("ng", False, {"mos_tt": (0.5225, 0.4419, 0.3017), "mos_ss": (0.5669, 0.4855, 0.3444),
                       "mos_ff": (0.4759, 0.3959, 0.2565), "mos_sf": (0.5446, 0.4636, 0.3229),
                       "mos_fs": (0.4992, 0.4189, 0.2791)}),
        *((n, True, {"mos_tt": (-0.6716, -0.5840, -0.4321), "mos_ss": (-0.7220, -0.6333, -0.4796),
                     "mos_ff": (-0.6213, -0.5348, -0.3847), "mos_sf": (-0.6464, -0.5593, -0.4083),
                     "mos_fs": (-0.6967, -0.6086, -0.4558)}) for n in ("vp", "nd2", "pf")),
        ("vr", False, (0.04222, 0.05429, 0.07197)),
        ("su", False, (0.0, 0.0, 0.0)),
        ("vc", False, (0.0, 0.0, 0.0)),
    )
    dut_prefix: str = "xdut"

    @property
    def period(self) -> float:
        return 1.0 / self.fclk

    @property
    def tstop(self) -> float:
        return self.n_periods * self.period

    @property
    def maxstep(self) -> float:
        return self.period / self.maxstep_per_period

    @property
    def ic_nets(self) -> tuple:
        return tuple(n for n, *_ in self.ic)

    def ic_value(self, net: str, point: "Point") -> float:
        """The starting value of one internal net at the point's MOS
        corner, temperature and supply."""
        for n, rel, vals in self.ic:
            if n == net:
                if isinstance(vals, Mapping):
                    mos = point.corner.mos.removesuffix("_mismatch")
                    if mos not in vals:
                        raise KeyError(f"{net}: no starting value for {mos}")
                    vals = vals[mos]
                x = float(np.interp(point.temp_c, IC_TEMPS, vals)) if IC_TEMPS[0] <= point.temp_c <= IC_TEMPS[-1] \
                    else _extrapolate(point.temp_c, vals)
                return (point.vdd if rel else 0.0) + x
        raise KeyError(net)


# Tolerances of the steady bench's cross-checks, each on measure.agree's
# scale (the difference over the larger of the two).
#   RIPPLE_VS_NGSPICE: the ripple (Python: the exact T/200 moving average of
#   the piecewise-linear i(viref), measure.ripple_smoothed) against
#   ngspice's own (ngspice_moving_average_lines: its integ of i(viref),
#   read at each time point less and plus T/200 by its interpolate), p-p
#   over the windows ending in the last period, over the same period's
#   mean. In a probe run of the flow's steps: 0.2227 and 0.2226 % on the
#   schematic at mos_tt/cap_typ, 27 C, 3.3 V, 1.1416 and 1.1416 % on the
#   R/C-extracted cell there, 1.6648 and 1.6642 % at mos_ff/cap_bcs,
#   -40 C, 3.6 V. The tolerance stays the one the earlier reference had,
#   25 % (a factor of 2 is 50 %). (Until this cell's R/C extraction the reference
#   was M5's channel-current p-p: on the R/C view i(viref) carries
#   displacement currents at the clock edges that M5's ids does not, and
#   the two lay 30 to 40 % apart at 10 of the 27 CI points. M5's p-p is
#   kept as extra["ripple_sense"].)
RIPPLE_VS_NGSPICE = 0.25
#   IDD_VS_BRANCHES: IDD against the sum of the period-averaged channel
#   currents (ids) of every MOS with its drain or source on vdd: -0.4 to
#   +1.5 %. The sum leaves out the junction (n-well, bulk) currents of the
#   devices on vdd, the cap_cmim currents from vdd (CF, CS) and gate
#   currents, and it holds the clock driver's ids, which read above the
#   driver's source-lead currents at the clock edges. Split with a probe
#   copy of the netlist holding a 0 V source in every vdd lead (0.4 ms
#   runs): at mos_tt/27 C/3.3 V, IDD 24.514 nA, the sum 0.171 nA above it:
#   the driver's ids 0.174 nA above its leads, the bulk leads 0.002 nA, CF
#   0.0003 nA, every other device's ids equal to its lead within 0.1 pA; at
#   mos_ff/125 C/3.6 V, IDD 31.151 nA, the sum 0.107 nA below it: bulk
#   leads 0.168 nA (M5's n-well 0.060 nA), the driver's ids 0.062 nA above
#   its leads. 4 %, 2.6 times the most; a missing block (the clock driver
#   is a third of IDD, M5 a fifth) is far outside, one amplifier branch
#   (2 %) is not.
IDD_VS_BRANCHES = 0.04
#   CLOCK_VS_DIFFERENCE: the driver's current from its ids against IDD
#   less the other supply paths (its share by the supply's own current,
#   with the leakage the sum leaves out): -1.2 to +7.7 %. At mos_tt/27 C/
#   3.3 V the by-difference figure (7.504 nA) equals the driver's summed
#   source leads of the probe (7.502 nA); its ids read 7.675 nA. 15 %,
#   twice the most.
CLOCK_VS_DIFFERENCE = 0.15


def clock_source(s: BenchSettings, vdd: float) -> str:
    """The ideal input clock: 0 to VDD, 50 % duty at half height (flat top
    T/2 - t_edge, edges t_edge), rising at t = 0."""
    T = s.period
    return (f"vclk {CLOCK_PORT} 0 PULSE(0 {vdd} 0 {s.t_edge:.6g} {s.t_edge:.6g} "
            f"{T / 2 - s.t_edge:.9g} {T:.9g})")


def supply_names(view: View) -> list[str]:
    """The wave-file names of the supply paths' currents, in the view's order."""
    return [f"is_{d.lower()}" for d in view.supply]


def deck_text(view: View, point: Point, s: BenchSettings) -> str:
    if not isinstance(view, View):
        raise TypeError("a bench takes a bench.View (schematic_view(), extracted_view()), "
                        f"not {type(view).__name__}")
    check_clock_ports(view)
    T = s.period
    if not (0 < s.t_edge < T / 4):
        raise ValueError(f"clock edge {s.t_edge:g} s does not fit a {T:g} s period")
    v = point.vdd
    t1 = s.tstop
    t0 = t1 - s.n_avg * T
    pre = s.dut_prefix
    ics = " ".join(f"v({view.node(net, pre)})={s.ic_value(net, point):.4g}"
                   for net in s.ic_nets)
    sensor, _ = view.device_current(CURRENT_SENSOR, pre)
    phases = [f"v({view.node(ph, pre)})" for ph in PHASES]
    sup = [(n, view.supply_current(d, pre)) for n, d in zip(supply_names(view), view.supply)]
    missing = [d for d in view.clock_supply if d not in view.supply]
    if not view.clock_supply or missing:
        raise measure.MeasureError(f"view {view.name}: the clock driver's supply devices "
                                   f"{list(view.clock_supply)} are not all supply paths "
                                   f"(missing {missing})")
    saves = ["i(viref)", "i(vdd)", *phases, sensor, *sorted({e.lstrip("-") for _, e in sup})]
    lines = [
        *deck_head(view, point, s.reltol, f"{v}", f"{s.viref}",
                   f"{view.cell} ({view.name}) bench {point.tag}: corner {point.corner.name}, "
                   f"{point.temp_c} C, VDD {point.vdd} V", s.method, s.abstol, s.gmin, s.trtol, s.maxord,
                   s.solver),
        clock_source(s, v),
        view.instance(pre),
        f".ic {ics}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save " + " ".join(dict.fromkeys(saves)),
        f"tran {s.maxstep:.6g} {s.tstop:.9g} 0 {s.maxstep:.6g}",
        "let p_tend = time[length(time) - 1]",
        f"let i_sense = {sensor}",
        *[f"let v_{ph} = {e}" for ph, e in zip(PHASES, phases)],
        *[f"let {n} = {e}" for n, e in sup],
        f"meas tran q_iref integ i(viref) from={t0:.9g} to={t1:.9g}",
        f"meas tran q_vdd integ i(vdd) from={t0:.9g} to={t1:.9g}",
        f"meas tran m_sense_pp pp i_sense from={t1 - T:.9g} to={t1:.9g}",
        "let p_sense_pp = m_sense_pp",
        "print q_iref q_vdd p_sense_pp p_tend",
        "wrdata wave.txt i(viref) i(vdd) " + " ".join(f"v_{ph}" for ph in PHASES)
        + " " + " ".join(n for n, _ in sup),
        *ngspice_moving_average_lines(T / s.ripple_avg_per_period, t1 - T, t1),
        # its p-p over the windows ending in the last period (1 A: a
        # sentinel beyond any current of the cell, for the ends outside)
        "let xh1 = vecmax(xma1 * xin1 - (1 - xin1))",
        "let xh2 = vecmax(xma2 * xin2 - (1 - xin2))",
        "let xl1 = vecmin(xma1 * xin1 + (1 - xin1))",
        "let xl2 = vecmin(xma2 * xin2 + (1 - xin2))",
        "let p_ma_pp = ((xh1 gt xh2) * xh1 + (xh1 le xh2) * xh2)"
        " - ((xl1 lt xl2) * xl1 + (xl1 ge xl2) * xl2)",
        "print p_ma_pp p_ma_n",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ngspice_moving_average_lines(window: float, t_start: float, t_end: float) -> list[str]:
    """ngspice's own moving average of i(viref) over `window`, in its
    control language, on the run's own time points: the running integral
    Q = integ(i(viref)) (the trapezoid rule, as Python's), then Q at each
    time point less `window` and plus `window` by `interpolate` onto a
    shifted time scale in a plot of its own, giving the average over the
    window that ends at each time point (xma1, at t) and at each time point
    + window (xma2, at t + window): the times where the average of the
    piecewise-linear current can turn (measure.ripple_smoothed). xin1 and
    xin2 (0/1) mark the window ends inside [t_start, t_end] whose window
    lies inside the run; p_ma_n counts them. Run after every figure is
    printed and written: it leaves a new plot current. (ngspice's
    `linearize` would put the current on the tran line's print step, and a
    finer print step than the maxstep made the start-up run stop on
    "timestep too small" at its second clock edge.)"""
    lo = f"{t_start:.9g}"
    return [
        "let xq = integ(i(viref))",
        "let xt = time",
        'set xtp = "$curplot"',
        "setplot new",
        f"let xsb = {{$xtp}}.xt - {window:.9g}",
        "setscale xsb",
        "let xqb = interpolate({$xtp}.xq)",
        f"let xsa = {{$xtp}}.xt + {window:.9g}",
        "setscale xsa",
        "let xqa = interpolate({$xtp}.xq)",
        f"let xma1 = ({{$xtp}}.xq - xqb) / {window:.9g}",
        f"let xma2 = (xqa - {{$xtp}}.xq) / {window:.9g}",
        f"let xt1 = {{$xtp}}.xt",
        f"let xin1 = (xt1 ge {lo}) and (xt1 ge {window:.9g}) and (xt1 le {t_end:.9g})",
        f"let xin2 = (xsa ge {lo}) and (xsa le {t_end:.9g})",
        "let p_ma_n = mean(xin1) * length(xin1) + mean(xin2) * length(xin2)",
    ]


@dataclass
class Result:
    point: Point
    run_dir: Path
    iref: float          # A, period average (Python)
    iref_meas: float     # A, from the .meas integral
    idd: float           # A, average supply current of the cell (clock driver included)
    ripple: float        # fraction p-p over the last period, i(viref) after the T/200 average
    drift: float         # relative change between the last two windows
    extra: dict = field(default_factory=dict)
    # extra: ripple_sense (M5's ids p-p by ngspice over Iref, reported),
    # ripple_ngspice (ngspice's own T/200 average, the cross-check), ripple_raw
    # (i(viref) p-p without the average), idd_branches (the supply paths'
    # ids summed), branches ({device: A}), idd_clock (the clock driver's
    # supply PMOS summed), idd_clock_by_difference, wave (the wave file:
    # phase_waves() reads the phases from it), t_end.


# What ngspice 45 prints for a run that gave no usable result (matched
# case-insensitively). It exits 0 after most of these, so the log is read:
#   "Warning: singular matrix:  check node x", "Warning: source stepping
#   failed" (a failed initial operating point leaves the run on an
#   arbitrary state), "doAnalyses: TRAN:  Timestep too small; time = ...",
#   "tran simulation(s) aborted" (or "run simulation(s) aborted"),
#   "Error: unknown subckt: ...", "Simulation interrupted due to error!",
#   "no simulations run!".
FAILURE_PATTERNS = (
    ("stepping failed", r"stepping failed"),
    ("timestep too small", r"timestep too small"),
    ("singular matrix", r"singular matrix"),
    ("simulation(s) aborted", r"simulation\(s\) aborted"),
    ("simulation interrupted", r"simulation interrupted"),
    ("no simulations run", r"no simulations run"),
    ("error", r"\berror\b"),
)


def failure_in(log: str) -> str | None:
    """The first failure string of FAILURE_PATTERNS found in an ngspice log."""
    low = log.lower()
    for name, pat in FAILURE_PATTERNS:
        if re.search(pat, low):
            return name
    return None


def simulate(deck: str, run_dir: Path, what: str, timeout_s: float) -> str:
    """Run one ngspice deck in run_dir (beside the kit's .spiceinit) and
    return its log. Raises MeasureError on a missing simulator, a time-out,
    a non-zero exit or any failure string in the log."""
    run_dir = kit.prepare_run_dir(Path(run_dir))
    for stale in ("wave.txt", "ngspice.log"):
        (run_dir / stale).unlink(missing_ok=True)
    (run_dir / "deck.sp").write_text(deck)
    try:
        # Its own process group, so that a time-out ends the simulator and
        # anything it started, and no child holds the output pipes open.
        proc = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=kit.sim_env(1),
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                start_new_session=True)
    except FileNotFoundError:
        raise measure.MeasureError("ngspice is not on PATH") from None
    try:
        out, err = proc.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        proc.communicate()
        (run_dir / "ngspice.log").write_text(f"timed out after {timeout_s:g} s\n")
        raise measure.MeasureError(f"{what}: ngspice timed out after {timeout_s:g} s") from None
    log = out + err
    (run_dir / "ngspice.log").write_text(log)
    if proc.returncode != 0:
        raise measure.MeasureError(f"{what}: ngspice exit {proc.returncode}")
    bad = failure_in(log)
    if bad:
        raise measure.MeasureError(f"{what}: ngspice reported '{bad}'")
    return log


def check_stop(t_wave: float, log: str, tstop: float, what: str, name: str = "p_tend") -> float:
    """Every run must reach its stop time: the wave file's last time and
    ngspice's own last time point (printed as `name`) both at tstop (to
    1e-9 relative). Returns ngspice's."""
    t_end = measure.read_meas(log, name)
    if not (t_wave >= tstop * (1 - 1e-9) and t_end >= tstop * (1 - 1e-9)):
        raise measure.MeasureError(f"{what}: run stopped at {min(t_wave, t_end):.4e} s "
                                   f"before {tstop:.4e} s")
    return t_end


# ngspice's numerical failures after which a run is made again with the
# settings' fallbacks. On the cell with the clock driver of 58d58d0, gear
# at reltol 1e-4 (abstol 1e-14, gmin 1e-15, trtol 1, maxstep T/200) ended
# on "timestep too small" at a clock edge (node vp) at 5 of the 27 CI
# points in 1 ms steady-state runs and at 11 of 27 in the start-up runs
# (2.05 ms), whichever of abstol, gmin, trtol, chgtol or rshunt was tried.
# With maxstep T/1000 all 27 independent runs (0.4 ms, ifnano.crosscheck)
# and the three hardest start-up runs finished; reltol 1e-5 at T/200 saved
# the steady-state ones but not two start-up runs, which backward Euler
# (gear of order 1) at reltol 1e-4 finished (2.5 times the steps). See the
# branch's report.
FALLBACK_ON = ("timestep too small", "stepping failed")


def with_changes(s, changes):
    """The settings s with the (name, value) pairs of changes."""
    return replace(s, **dict(changes))


def run_with_fallback(deck_of, s, run_dir: Path, what: str) -> tuple[str, object]:
    """Write the deck of settings s (deck_of(s) -> text) and run it; while
    ngspice ends on one of FALLBACK_ON, run it again with the next of
    s.fallbacks (each earlier log kept as ngspice_try<k>.log). Returns
    (log, the settings of the run that gave it). Any other failure, or the
    failure of the last fallback, raises."""
    run_dir = Path(run_dir)
    tries = [s] + [with_changes(s, c) for c in getattr(s, "fallbacks", ())]
    errors = []
    for k, sk in enumerate(tries):
        try:
            return simulate(deck_of(sk), run_dir, what, sk.timeout_s), sk
        except measure.MeasureError as e:
            if not any(f"'{f}'" in str(e) for f in FALLBACK_ON):
                raise
            errors.append(str(e))
            log = run_dir / "ngspice.log"
            if log.is_file():
                log.replace(run_dir / f"ngspice_try{k}.log")
    raise measure.MeasureError(f"{errors[-1]} (every fallback failed: {len(tries)} runs)")


def integration(s) -> dict:
    """The integration settings of a run, for its result (maxstep in s)."""
    out = {k: getattr(s, k) for k in ("method", "reltol", "maxord", "trtol")}
    out["solver"] = getattr(s, "solver", "sparse")
    per = getattr(s, "maxstep_per_period", None) or getattr(s, "steps_per_period", None)
    out["maxstep"] = 1.0 / s.fclk / per if hasattr(s, "fclk") else None
    return out


def run_point(view: View, point: Point, run_dir: Path,
              s: BenchSettings = BenchSettings()) -> Result:
    """Run one transient and measure it. Raises on any undecided result."""
    log, used = run_with_fallback(lambda x: deck_text(view, point, x), s, run_dir, point.tag)
    r = measure_run(Path(run_dir), point, log, used, view)
    r.extra["integration"] = integration(used)
    return r


def run_iref(view: View, point: Point, run_dir: Path,
             s: BenchSettings = BenchSettings()) -> measure.Settled:
    """Run one transient and decide its Iref alone (settled, and agreeing
    with the .meas integral); the other figures are not measured."""
    log, used = run_with_fallback(lambda x: deck_text(view, point, x), s, run_dir, point.tag)
    return measure_iref(Path(run_dir), point, log, used)[0]


def read_wave(run_dir: Path, point: Point, s: BenchSettings, names=()):
    """The wave file: time, i(viref), i(vdd) and `names` at least (any
    other column the deck wrote is read too). Raises when the run stopped
    before its stop time."""
    w = measure.read_wrdata_columns(Path(run_dir) / "wave.txt", ["i(viref)", "i(vdd)", *names])
    if w["time"][-1] < s.tstop * (1 - 1e-9):
        raise measure.MeasureError(
            f"{point.tag}: run stopped at {w['time'][-1]:.4e} s before {s.tstop:.4e} s")
    return w


def measure_iref(run_dir: Path, point: Point, log: str, s: BenchSettings):
    """Iref: the settled average over the last n_avg periods, cross-checked
    with the .meas integral over the same window. Returns (Settled, the
    .meas value, the waveform)."""
    w = read_wave(run_dir, point, s)
    check_stop(w["time"][-1], log, s.tstop, point.tag)
    t, iref = w["time"], w["i(viref)"]
    st = measure.settled_average(t, iref, s.period, s.n_avg, s.max_drift, s.settle_gap)
    t0, t1 = measure.period_window(t, s.period, s.n_avg, end=s.tstop)
    iref_meas = measure.read_meas(log, "q_iref") / (t1 - t0)
    measure.agree(st.value, iref_meas, s.meas_agree, f"{point.tag} Iref (python vs .meas)")
    return st, iref_meas, w


def measure_run(run_dir: Path, point: Point, log: str, s: BenchSettings, view: View) -> Result:
    """Every figure of one steady-state run (see the module's docstring)."""
    st, iref_meas, w = measure_iref(run_dir, point, log, s)
    names = supply_names(view)
    need = [f"v_{ph}" for ph in PHASES] + names
    lost = [n for n in need if n not in w]
    if lost:
        raise measure.MeasureError(f"{point.tag}: the wave file has no {lost}")
    t, iref = w["time"], w["i(viref)"]
    T = s.period
    t0, t1 = measure.period_window(t, T, s.n_avg, end=s.tstop)
    idd = -measure.average(t, w["i(vdd)"], t0, t1)
    idd_meas = -measure.read_meas(log, "q_vdd") / (t1 - t0)
    measure.agree(idd, idd_meas, s.meas_agree_idd, f"{point.tag} IDD (python vs .meas)")
    # ripple: the moving average over T/200, against ngspice's own
    ripple = measure.ripple_smoothed(t, iref, t1 - T, t1, T / s.ripple_avg_per_period)
    n_ends = measure.read_meas(log, "p_ma_n")
    if not n_ends >= 2 * s.maxstep_per_period:
        raise measure.MeasureError(f"{point.tag}: ngspice's moving average has {n_ends:g} window "
                                   f"ends in the last period, fewer than 2 x {s.maxstep_per_period} "
                                   "(one per time point and per time point + window)")
    ripple_ngspice = measure.read_meas(log, "p_ma_pp") / measure.average(t, iref, t1 - T, t1)
    measure.agree(ripple, ripple_ngspice, RIPPLE_VS_NGSPICE,
                  f"{point.tag} ripple (i(viref) averaged over T/{s.ripple_avg_per_period}: "
                  "Python vs ngspice's own average)")
    ripple_sense = measure.read_meas(log, "p_sense_pp") / st.value
    # IDD against the supply paths' channel currents
    branches = {d: measure.average(t, w[n], t0, t1) for d, n in zip(view.supply, names)}
    total = sum(branches.values())
    measure.agree(idd, total, IDD_VS_BRANCHES, f"{point.tag} IDD vs the supply paths' ids")
    clock = sum(branches[d] for d in view.clock_supply)
    by_difference = idd - sum(v for d, v in branches.items() if d not in view.clock_supply)
    measure.agree(clock, by_difference, CLOCK_VS_DIFFERENCE,
                  f"{point.tag} clock driver's current (its ids vs IDD less the other paths)")
    extra = {"ripple_sense": ripple_sense, "ripple_ngspice": ripple_ngspice,
             "ripple_raw": measure.ripple_pp(t, iref, t1 - T, t1),
             "idd_branches": total, "branches": branches, "idd_clock": clock,
             "idd_clock_by_difference": by_difference,
             "wave": Path(run_dir) / "wave.txt", "t_end": float(t[-1])}
    return Result(point, run_dir, st.value, iref_meas, idd, ripple, st.drift, extra)


def phase_waves(result: Result) -> dict:
    """{"time", "phi1", "phi1b", "phi2", "phi2b": arrays} of a steady-state
    run, read from its wave file (the cell's own phases, as the clock
    driver made them)."""
    w = measure.read_wrdata_columns(result.extra["wave"], [f"v_{ph}" for ph in PHASES])
    return {"time": w["time"], **{ph: w[f"v_{ph}"] for ph in PHASES}}


def run_each(run, view, points, root: Path, s, jobs: int = 1, prefix: str = "tran_") -> dict:
    """Run `run(view, point, folder, s)` at several points, each in its own
    folder (the point's tag, its "tran_" replaced by prefix), at most
    MAX_JOBS at once. Returns {point: result or the MeasureError it
    raised}: a failure stays visible."""
    def one(pt):
        try:
            return pt, run(view, pt, Path(root) / pt.tag.replace("tran_", prefix, 1), s)
        except measure.MeasureError as e:
            return pt, e
    with ThreadPoolExecutor(max_workers=max(1, min(MAX_JOBS, jobs))) as ex:
        return dict(ex.map(one, points))


def run_points(view: View, points, root: Path, s: BenchSettings = BenchSettings(),
               jobs: int = 1, run=None) -> dict:
    """Run several points, each in its own folder named after it. Returns
    {point: Result or the exception it raised}: a failure stays visible.
    `run` (default run_point) is the function that runs one point."""
    return run_each(run or run_point, view, points, root, s, jobs)


def deck_head(view: View, point: Point, reltol: float, vdd_src: str, viref_src: str,
              title: str, method: str | None = None, abstol: float | None = None,
              gmin: float | None = None, trtol: float | None = None,
              maxord: int | None = None, solver: str = "sparse") -> list[str]:
    """The lines every bench deck starts with: title, the corner's .lib
    lines, the cell's netlist, temperature, integration method and
    tolerances (and `.options klu` for solver "klu"), the supply, vss and
    the source that holds the output."""
    if solver not in ("sparse", "klu"):
        raise ValueError(f"solver {solver!r}: 'sparse' (ngspice's default) or 'klu'")
    opts = ((f"method={method} " if method else "") + f"reltol={reltol}"
            + (f" abstol={abstol:g}" if abstol is not None else "")
            + (f" gmin={gmin:g}" if gmin is not None else "")
            + (f" trtol={trtol:g}" if trtol is not None else "")
            + (f" maxord={maxord}" if maxord is not None else ""))
    return [
        f"* {title}",
        kit.lib_lines(point.corner).rstrip(),
        f".include '{Path(view.netlist).resolve()}'",
        f".temp {point.temp_c}",
        f".options {opts}",
        *([".options klu"] if solver == "klu" else []),
        f"vdd vdd 0 {vdd_src}",
        "vss vss 0 0",
        f"viref iref 0 {viref_src}",
    ]


def scaled_clock_lines(fclk: float, t_edge: float) -> list[str]:
    """The input clock following the supply (the start-up and supply-step
    benches): a unit pulse (50 % duty at half height, edges t_edge, rising
    at t = 0) scaled by v(vdd) in a B source; ideal sources of the bench
    only."""
    T = 1.0 / fclk
    if not (0 < t_edge < T / 4):
        raise ValueError(f"clock edge {t_edge:g} s does not fit a {T:g} s period")
    return [
        f"vclku clku 0 PULSE(0 1 0 {t_edge:.6g} {t_edge:.6g} {T / 2 - t_edge:.9g} {T:.9g})",
        f"bclk {CLOCK_PORT} 0 v=v(vdd)*v(clku)",
    ]
