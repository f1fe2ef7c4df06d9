"""Stand-alone bench of block 3, the clock driver (ifnano/clock_driver.py):
its two phases and its own supply current, one ngspice run per point and
input-edge case.

The bench (ideal sources live here only):
  * the driver, netlisted by Hdl21 from clock_driver.generator(prm), on its
    own supply source `vdd`, so that i(vdd) is the driver's current alone;
  * its bias made the way the cell makes it: an ideal current IBIAS
    into a diode-connected NMOS of M1's size (bn, as M1's gate ng in the
    cell), the size from ptat_core.PtatCoreParams (wn/ln). IBIAS is the
    reference's Iref at the point, taken as IREF_27 (5 nA) at 27 °C scaled
    PTAT, times (T + 273.15)/300.15. The driver makes its PMOS bias kbp
    itself (its local branch MKBN-MKBP on the driver's own vdd: that
    branch's current is the driver's);
  * the loads of the cell's switches (ptat_core.devices, TG1 and TG2): an
    NMOS of the core's switch size (wsn/lsn) on phi1 and one on phi2, with
    source, drain and bulk at vss; a PMOS of its switch size (wsp/lsp) on
    phi1b and one on phi2b, with source and drain on the node vsw held at
    VSW = 50 mV by an ideal source (the reference's vr is tens of mV) and
    bulk on its own supply source vddl at VDD. The driver charges their
    gates; where a gate's charge returns (vss, vsw or vddl) does not change
    what the driver draws from vdd. No wiring capacitance is added;
  * the input: an ideal PULSE 0 -> VDD at 100 kHz on clk, rising at T/4
    and falling at 3T/4 of every period, with 10 ns edges and, as a second
    case, 1 µs edges. Phase 1 turns off after the rise, phase 2 after the
    fall, so each whole period [kT, (k+1)T] holds both edge pairs.

Settings (ClockBenchSettings): gear, reltol 1e-6, maxstep T/2000, 5 periods
from the operating point with clk low (a defined logic state), the last 2
measured. Chosen from convergence runs at mos_tt/cap_typ, 27 °C, 3.3 V
(period averages of the driver current in periods 1-4). On the driver
with an input inverter and two NORs, with 10 ns edges: reltol 1e-4 with maxstep T/200 7.517 nA,
reltol 1e-5 with T/1000 7.575-7.576 nA, reltol 1e-6 with T/2000 7.5825 nA
and with T/5000 7.5818 nA; with 1 µs edges 10.708, 10.715, 10.718 and
10.716 nA; a run at T/2000 took 4-6 s. (On the driver's earlier version,
reltol 1e-4 with T/200 read 5.930-5.999 nA from period to period against
6.002 nA at T/2000 and T/5000.) Every run must reach its stop time.

Figures per point and edge case (run_point -> ClockResult):
  * the driver current: the average of -i(vdd) over the last n_avg whole
    periods, settled (the same-length window settle_gap periods earlier
    agrees within max_drift), cross-checked with an ngspice .meas integral
    over the same window;
  * the non-overlap of every edge pair from ifnano.clocks over the same
    window; one edge of each of the 8 signal pairs (the first after the
    input edge of the second-to-last period that causes it) is
    cross-checked against ngspice's own .meas TRIG/TARG value;
  * the overlap verdict (clocks.overlap_gate) and the design target, ours
    (clocks.target_met);
  * the swing (greatest minus least voltage over the window) of each of
    the driver's switched nodes, and the time per period each phase line
    spends between 10 % and 90 % of VDD, for the first-order estimate.

first_order() is the independent estimate of the driver current (see its
docstring): fclk * sum over the driver's switched nodes of C_node * swing,
C_node from the kit model's own operating-point capacitances, plus the
leakage at those operating points and the starved inverters'
shoot-through; FIRST_ORDER_BAND is how far the simulated current may lie
from it.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import bench, block, clock_driver, clocks, kit, measure, ptat_core

LOAD_CELL = "clock_bench_load"
LOAD_PORTS = ("vss", "vddl", "vsw", "bn", "phi1", "phi1b", "phi2", "phi2b")
IREF_27 = 5e-9          # A at 27 °C: the reference's design current
T_REF_K = 300.15        # 27 °C in kelvin
VSW = 0.05              # V, the PMOS switch loads' source/drain node
EDGES = (10e-9, 1e-6)   # the input's rise/fall times: the two cases
MAX_JOBS = 2            # ngspice processes at once (this bench's share)
GRID_TEMPS = (-40.0, 27.0, 125.0)
GRID_SUPPLIES = (2.0, 3.3, 3.6)
# The simulated current (10 ns input edges) over the first-order estimate
# must lie within this band (+-30 %): the estimate counts each internal
# node's charge as going to vss, though some of it only passes to an
# output (high), and leaves out the NOR's and NAND's shoot-through (low).
# A band narrower than a factor of 2 (1.3/0.7 = 1.86) catches a figure
# off by 2 either way.
FIRST_ORDER_BAND = (0.7, 1.3)


@dataclass(frozen=True)
class ClockBenchSettings:
    fclk: float = 100e3            # the statement of work's external 100 kHz input
    t_edge: float = 10e-9          # the input's rise and fall time (one case per run)
    n_periods: int = 5             # run length in clock periods
    n_avg: int = 2                 # whole periods at the end that are measured
    settle_gap: int = 2            # the earlier window ends this many periods before
    max_drift: float = 2e-3        # settled: the two windows' currents agree within this
    maxstep_per_period: int = 2000  # maxstep T/2000 (see the module's docstring)
    reltol: float = 1e-6
    method: str = "gear"
    iref_27: float = IREF_27
    vsw: float = VSW
    meas_agree: float = 1e-2       # driver current: Python vs .meas integral
    cross_agree_s: float = 2e-12   # non-overlap: Python vs .meas TRIG/TARG (7 digits printed)
    timeout_s: float = 900.0       # a hung simulator fails; no figure depends on it

    @property
    def period(self) -> float:
        return 1.0 / self.fclk

    @property
    def tstop(self) -> float:
        return self.n_periods * self.period

    def clk_source(self, vdd: float) -> str:
        """PULSE: low until T/4, rising over t_edge, high until 3T/4,
        falling over t_edge."""
        T, tr = self.period, self.t_edge
        if not (0 < tr < T / 4):
            raise measure.MeasureError(f"input edge {tr:g} s does not fit a quarter period")
        return f"PULSE(0 {vdd:g} {T / 4:.9g} {tr:.9g} {tr:.9g} {T / 2 - tr:.9g} {T:.9g})"


def bias_current(temp_c: float, s: ClockBenchSettings = ClockBenchSettings()) -> float:
    """The bench's bias current: IREF_27 scaled PTAT, (T + 273.15)/300.15."""
    return s.iref_27 * (temp_c + 273.15) / T_REF_K


# ------------------------------------------------------------ netlist
def load_devices(core: ptat_core.PtatCoreParams) -> list:
    """The bench's bias diodes and switch loads (a device table as the
    blocks'), sizes from the core's parameters: M1's and M3's sizes, and
    the switch sizes of TG1/TG2."""
    n, p, mos = kit.NMOS, kit.PMOS, block.mos
    sz = lambda w, l: dict(w=w, l=l, ng=1, m=1)
    return [
        ("MBN", n, mos("bn", "bn", "vss", "vss"), sz(core.wn, core.ln)),          # as M1
        ("MS1N", n, mos("vss", "phi1", "vss", "vss"), sz(core.wsn, core.lsn)),    # as M6
        ("MS1P", p, mos("vsw", "phi1b", "vsw", "vddl"), sz(core.wsp, core.lsp)),  # as M7
        ("MS2N", n, mos("vss", "phi2", "vss", "vss"), sz(core.wsn, core.lsn)),    # as M8
        ("MS2P", p, mos("vsw", "phi2b", "vsw", "vddl"), sz(core.wsp, core.lsp)),  # as M9
    ]


def write_netlist(path: Path, prm: clock_driver.ClockDriverParams,
                  core: ptat_core.PtatCoreParams) -> Path:
    """The driver's and the loads' subcircuits, netlisted by Hdl21."""
    import hdl21 as h
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    drv = clock_driver.generator(prm)
    load = block.module(LOAD_CELL, LOAD_PORTS, load_devices(core))
    with open(path, "w") as f:
        h.netlist([drv, load], f, fmt="spice")
    return path


def internal_nodes(prm: clock_driver.ClockDriverParams) -> list:
    """The driver's nets that are not its ports (the stacks' middle nodes)."""
    nodes = set()
    for _, _, c, _ in clock_driver.devices(prm):
        nodes |= set(c.values())
    return sorted(nodes - set(clock_driver.PORTS))


def switched_nodes(prm) -> list:
    """The nodes of the first-order estimate: the four phase lines and the
    driver's internal nodes."""
    return list(clocks.SIGNALS) + internal_nodes(prm)


def node_vector(node: str) -> str:
    return f"v({node})" if node in clock_driver.PORTS else f"v(xdut.{node})"


def wave_vectors(prm) -> list:
    return ["v(clk)"] + [node_vector(n) for n in switched_nodes(prm)] + ["i(vdd)"]


# ------------------------------------------------------------ deck
def _head(netlist: Path, point: bench.Point, s: ClockBenchSettings, title: str) -> list[str]:
    v = point.vdd
    ib = bias_current(point.temp_c, s)
    return [
        f"* {title}",
        kit.lib_lines(point.corner).rstrip(),
        f".include '{Path(netlist).resolve()}'",
        f".temp {point.temp_c}",
        f".options reltol={s.reltol} method={s.method}",
        f"vdd vdd 0 {v}",
        f"vddl vddl 0 {v}",
        f"vsw vsw 0 {s.vsw}",
        "vss vss 0 0",
        f"ibn 0 bn {ib:.6g}",
        f"xdut {' '.join(clock_driver.PORTS)} {clock_driver.CELL}",
        f"xload {' '.join(LOAD_PORTS)} {LOAD_CELL}",
    ]


def meas_name(pair: str, a: str, b: str) -> str:
    return f"nov{pair.replace('>', '')}_{a}_{b}"


def meas_starts(s: ClockBenchSettings) -> dict:
    """{edge pair: the time from which ngspice's .meas looks for it}: the
    start of the input edge that causes it (rise at T/4: 1>2, fall at
    3T/4: 2>1) in the second-to-last period, so that an edge landing up
    to a period and a quarter later is still inside the run and inside
    the measured window (n_avg >= 2)."""
    T, t1 = s.period, s.tstop
    return {"1>2": t1 - 2 * T + T / 4, "2>1": t1 - 2 * T + 3 * T / 4}


def meas_nonoverlap(vdd: float, starts: dict) -> list[str]:
    """ngspice's own non-overlap of every signal pair of each edge pair:
    from the outgoing signal's first exit from its active region after the
    edge pair's start (TRIG) to the incoming signal's first entry after it
    (TARG)."""
    th = clocks.thresholds(vdd)
    out = []
    for pair, (x, y) in clocks.EDGE_PAIRS.items():
        td = starts[pair]
        for a in clocks.PHASES[x]:
            for b in clocks.PHASES[y]:
                la, sa = th[a]
                lb, sb = th[b]
                leave = "fall" if sa > 0 else "rise"
                enter = "rise" if sb > 0 else "fall"
                out.append(f"meas tran {meas_name(pair, a, b)} trig v({a}) val={la:.9g} {leave}=1 "
                           f"td={td:.9g} targ v({b}) val={lb:.9g} {enter}=1 td={td:.9g}")
    return out


def deck_text(netlist: Path, point: bench.Point, s: ClockBenchSettings,
              prm: clock_driver.ClockDriverParams) -> str:
    T = s.period
    t1 = s.tstop
    t0 = t1 - s.n_avg * T
    step = T / s.maxstep_per_period
    meas = meas_nonoverlap(point.vdd, meas_starts(s))
    names = [m.split()[2] for m in meas]
    lines = [
        *_head(netlist, point, s, f"clock_driver bench {point.tag}: corner {point.corner.name}, "
                                  f"{point.temp_c} C, VDD {point.vdd} V, input edges {s.t_edge:g} s"),
        f"vclk clk 0 {s.clk_source(point.vdd)}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {step:.6g} {t1:.9g} 0 {step:.6g}",
        f"meas tran q_vdd integ i(vdd) from={t0:.9g} to={t1:.9g}",
        *meas,
        "print q_vdd " + " ".join(names),
        "wrdata wave.txt " + " ".join(wave_vectors(prm)),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------ results
@dataclass
class ClockResult:
    point: bench.Point
    t_edge: float
    run_dir: Path
    idd: float              # A, the driver's average current (Python)
    idd_meas: float         # A, from the .meas integral
    drift: float            # the settled check's relative difference
    phases: clocks.PhaseFigures
    verdict: clocks.Verdict
    target: bool            # the design target (ours) met
    swings: dict            # node -> greatest minus least voltage over the window (V)
    dwell: dict             # phase line -> time per period between 10 % and 90 % of VDD (s)
    meas_nonoverlap: dict   # "<pair> <a>-><b>" -> ngspice's last-period value (s)
    first_order: "FirstOrder | None" = None
    first_order_error: str | None = None   # why the estimate could not be made

    def as_dict(self) -> dict:
        d = {"tag": self.point.tag, "corner": self.point.corner.name,
             "temp_c": self.point.temp_c, "vdd": self.point.vdd, "t_edge": self.t_edge,
             "idd": self.idd, "idd_meas": self.idd_meas, "drift": self.drift,
             "phases": clocks.summary(self.phases),
             "overlap_gate": {"passed": self.verdict.passed, "reason": self.verdict.reason},
             "target_met": self.target, "target_s": clocks.TARGET_NONOVERLAP_S,
             "swings": self.swings, "dwell": self.dwell,
             "meas_last_period_nonoverlap": self.meas_nonoverlap}
        if self.first_order is not None:
            d["first_order"] = self.first_order.as_dict()
        if self.first_order_error is not None:
            d["first_order_error"] = self.first_order_error
        return d


def read_wave(run_dir: Path, s: ClockBenchSettings, prm, tag: str = "") -> dict:
    """The run's waveforms; a run that stopped before its stop time raises."""
    w = measure.read_wrdata(Path(run_dir) / "wave.txt", wave_vectors(prm))
    if w["time"][-1] < s.tstop * (1 - 1e-9):
        raise measure.MeasureError(f"{tag}: run stopped at {w['time'][-1]:.4e} s "
                                   f"before {s.tstop:.4e} s")
    return w


def phases_of(w: dict, vdd: float, s: ClockBenchSettings) -> clocks.PhaseFigures:
    waves = {sig: w[f"v({sig})"] for sig in clocks.SIGNALS}
    return clocks.analyse_last(w["time"], waves, vdd, s.period, s.n_avg, end=s.tstop)


def check_nonoverlap(fig: clocks.PhaseFigures, log: str, s: ClockBenchSettings,
                     tag: str = "") -> dict:
    """Python's non-overlap of every signal pair of each edge pair against
    ngspice's .meas TRIG/TARG value of the same pair (meas_nonoverlap): the
    Python edge is the incoming signal's first entry after the edge pair's
    start (meas_starts). A disagreement, or a value ngspice did not give,
    raises (undecided). Returns {"<pair> <a>-><b>": .meas value in s}."""
    if s.n_avg < 2:
        raise measure.MeasureError("the .meas cross-check needs n_avg >= 2")
    starts = meas_starts(s)
    out = {}
    for pair, (x, y) in clocks.EDGE_PAIRS.items():
        for a in clocks.PHASES[x]:
            for b in clocks.PHASES[y]:
                ng = measure.read_meas(log, meas_name(pair, a, b))
                py = sorted((e for e in fig.edges if e.pair == pair and e.t_in > starts[pair]
                             and e.outgoing == a and e.incoming == b), key=lambda e: e.t_in)
                if not py:
                    raise clocks.ClockUndecided(f"{tag}: no {pair} edge {a}->{b} after "
                                                f"{starts[pair]:.6e} s")
                if abs(py[0].value - ng) > s.cross_agree_s:
                    raise measure.MeasureError(
                        f"{tag}: {pair} {a}->{b}: python {py[0].value:.6e} s, .meas {ng:.6e} s: "
                        f"they differ by more than {s.cross_agree_s:g} s")
                out[f"{pair} {a}->{b}"] = ng
    return out


def swings_of(w: dict, s: ClockBenchSettings, prm) -> dict:
    t0, t1 = measure.period_window(w["time"], s.period, s.n_avg, end=s.tstop)
    m = (w["time"] >= t0) & (w["time"] <= t1)
    out = {}
    for n in switched_nodes(prm):
        v = w[node_vector(n)][m]
        out[n] = float(v.max() - v.min())
    return out


def dwell_in_band(t, v, lo: float, hi: float, t0: float, t1: float) -> float:
    """The time within [t0, t1] during which v (linear between samples)
    lies strictly between lo and hi."""
    import numpy as np
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    tt = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    vv = np.interp(tt, t, v)
    total = 0.0
    for i in range(len(tt) - 1):
        a, b, dt = vv[i], vv[i + 1], tt[i + 1] - tt[i]
        if a == b:
            total += dt if lo < a < hi else 0.0
            continue
        # the fraction of the segment (parameter u in [0, 1]) inside (lo, hi)
        ua, ub = sorted(((lo - a) / (b - a), (hi - a) / (b - a)))
        total += dt * max(0.0, min(1.0, ub) - max(0.0, ua))
    return total


def dwell_of(w: dict, vdd: float, s: ClockBenchSettings) -> dict:
    """{phase line: time per period it spends between 10 % and 90 % of
    VDD} over the measured window."""
    t0, t1 = measure.period_window(w["time"], s.period, s.n_avg, end=s.tstop)
    lo, hi = clocks.THRESHOLD * vdd, (1 - clocks.THRESHOLD) * vdd
    return {sig: dwell_in_band(w["time"], w[f"v({sig})"], lo, hi, t0, t1) / s.n_avg
            for sig in clocks.SIGNALS}


def measure_run(run_dir: Path, point: bench.Point, log: str, s: ClockBenchSettings,
                prm: clock_driver.ClockDriverParams) -> ClockResult:
    tag = f"{point.tag} edge {s.t_edge:g}"
    w = read_wave(run_dir, s, prm, tag)
    t = w["time"]
    T = s.period
    st = measure.settled_average(t, -w["i(vdd)"], T, s.n_avg, s.max_drift, s.settle_gap)
    t0, t1 = measure.period_window(t, T, s.n_avg, end=s.tstop)
    idd_meas = -measure.read_meas(log, "q_vdd") / (t1 - t0)
    measure.agree(st.value, idd_meas, s.meas_agree, f"{tag} driver current (python vs .meas)")
    fig = phases_of(w, point.vdd, s)
    meas_nov = check_nonoverlap(fig, log, s, tag)
    return ClockResult(point, s.t_edge, Path(run_dir), st.value, idd_meas, st.drift, fig,
                       clocks.overlap_gate(fig), clocks.target_met(fig), swings_of(w, s, prm),
                       dwell_of(w, point.vdd, s), meas_nov)


def run_point(netlist: Path, point: bench.Point, run_dir: Path,
              s: ClockBenchSettings = ClockBenchSettings(),
              prm: clock_driver.ClockDriverParams | None = None) -> ClockResult:
    """One transient at one point and edge case. Raises measure.MeasureError
    (clocks.ClockUndecided among them) when it cannot decide."""
    prm = prm or clock_driver.ClockDriverParams()
    tag = f"{point.tag} edge {s.t_edge:g}"
    log = bench.simulate(deck_text(netlist, point, s, prm), run_dir, tag, s.timeout_s)
    return measure_run(Path(run_dir), point, log, s, prm)


def run_tag(point: bench.Point, t_edge: float | None = None) -> str:
    base = point.tag.replace("tran_", "clock_", 1)
    return base + ("_op" if t_edge is None else f"_e{t_edge * 1e9:g}ns")


def run_points(points, root: Path, s: ClockBenchSettings = ClockBenchSettings(),
               prm: clock_driver.ClockDriverParams | None = None,
               core: ptat_core.PtatCoreParams | None = None,
               edges=EDGES, jobs: int = MAX_JOBS, first_order_edge: float | None = EDGES[0]) -> dict:
    """Run every point at every input edge, each in its own folder under
    root (at most MAX_JOBS at once). For the runs whose edge is
    first_order_edge (None: none), the first-order estimate too. Returns
    {(point, t_edge): ClockResult or the MeasureError it raised}: a failure
    stays visible."""
    root = Path(root)
    prm = prm or clock_driver.ClockDriverParams()
    core = core or ptat_core.PtatCoreParams()
    netlist = write_netlist(root / "dut.sp", prm, core)
    tasks = [(p, e) for p in points for e in edges]

    def one(task):
        p, e = task
        try:
            r = run_point(netlist, p, root / run_tag(p, e), replace(s, t_edge=e), prm)
        except measure.MeasureError as err:
            return task, err
        if first_order_edge is not None and e == first_order_edge:
            try:
                r.first_order = first_order(netlist, p, root / run_tag(p), r.swings, r.dwell,
                                            s, prm, core)
            except measure.MeasureError as err:      # the cross-check is undecided
                r.first_order_error = f"{type(err).__name__}: {err}"
        return task, r
    with ThreadPoolExecutor(max_workers=max(1, min(MAX_JOBS, jobs))) as ex:
        return dict(ex.map(one, tasks))


def grid(corners=kit.CORNERS, temps=GRID_TEMPS, supplies=GRID_SUPPLIES) -> list:
    return [bench.Point(c, t, v) for c in corners for t in temps for v in supplies]


# ------------------------------------------------- first-order cross-check
# PSP op capacitances read at each operating point (lp_cgbov: the model's
# gate-bulk overlap capacitance of the instance, which has no op output).
OP_QUANTITIES = ("cgg", "cgsol", "cgdol", "lp_cgbov", "cdd", "cjd", "css", "cjs")


def _all_devices(prm, core) -> list:
    """(instance path below the top, model, terminals) of the driver's and
    the loads' devices; the loads' ports meet bench nets of the same names."""
    out = [(f"xdut.x{name.lower()}", kind, conns)
           for name, kind, conns, _ in clock_driver.devices(prm)]
    out += [(f"xload.x{name.lower()}", kind, conns) for name, kind, conns, _ in load_devices(core)]
    return out


def _dev_vec(path: str, kind: str, q: str) -> str:
    return f"@n.{path}.n{kind}[{q}]".lower()


# The logic state of the phase lines with clk low and clk high (phase 1
# on with clk low, phase 2 with clk high): .nodeset values of the op decks.
OP_STATES = {"lo": {"phi1": 1, "phi1b": 0, "phi2": 0, "phi2b": 1},
             "hi": {"phi1": 0, "phi1b": 1, "phi2": 1, "phi2b": 0}}


# 1e13 ohm: 0.33 pA per node at 3.3 V, the models' internal nodes
# included. On a variant of the driver's earlier version (its stacks with
# the starved device next to the output; mos_ss/cap_wcs, -40 C, 3.3 V,
# clk low) the op's supply current read 14.2 pA with 1e13 ohm and 142 pA
# with 1e12 ohm; with 1e15 and 1e14 ohm ngspice reported a failed gmin
# stepping.
OP_RSHUNT = 1e13


def op_deck_text(netlist: Path, point: bench.Point, s: ClockBenchSettings, prm, core,
                 state: str) -> str:
    """One operating point, clk low (state "lo") or high ("hi"), the phase
    lines nodeset to that state's logic levels, printing every device's
    capacitances and the supply current."""
    vecs = [_dev_vec(path, kind, q) for path, kind, _ in _all_devices(prm, core)
            for q in OP_QUANTITIES]
    levels = OP_STATES[state]
    lines = [*_head(netlist, point, s, f"clock_driver operating point {point.tag}, clk {state}"),
             f"vclk clk 0 {point.vdd if state == 'hi' else 0.0:g}",
             ".nodeset " + " ".join(f"v({n})={levels[n] * point.vdd:g}" for n in clocks.SIGNALS),
             # a stack node between two off devices floats on leakage alone;
             # OP_RSHUNT from every node to ground lets the operating point
             # converge without gmin or source stepping
             f".options rshunt={OP_RSHUNT:g}",
             ".control", "set num_threads=1", "option numdgt=12", "op", f"echo STATE {state}"]
    lines += [f"print {x}" for x in vecs + ["i(vdd)"]]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_states(log: str) -> dict:
    """{state: {vector name (lower case): value}} from the op deck's log:
    the `name = value` lines after each `STATE <name>` line."""
    out, cur = {}, None
    for line in log.splitlines():
        s = line.strip()
        if s.startswith("STATE "):
            cur = s.split()[1]
            out[cur] = {}
            continue
        if cur is None or not s.startswith(("@", "i(")):
            continue
        k, eq, v = s.partition("=")
        try:
            if not eq:
                raise ValueError
            out[cur][k.strip().lower()] = float(v.split()[0])
        except (ValueError, IndexError):
            raise measure.MeasureError(f"op deck: unparsed line {line!r}") from None
    return out


def node_capacitances(vals: dict, prm, core) -> dict:
    """{node: C (F)} at one operating point, from PSP's op capacitances of
    every device: on its gate's node cgg + cgsol + cgdol + cgbov (intrinsic
    and the three overlaps); on its drain's cdd + cgdol + cjd; on its
    source's css + cgsol + cjs."""
    C: dict = {}

    def q(path, kind, name):
        key = _dev_vec(path, kind, name)
        if key not in vals:
            raise measure.MeasureError(f"op deck: no value for {key}")
        v = vals[key]
        if not math.isfinite(v):
            raise measure.MeasureError(f"op deck: {key} is not finite")
        return v

    for path, kind, c in _all_devices(prm, core):
        gate = sum(q(path, kind, x) for x in ("cgg", "cgsol", "cgdol", "lp_cgbov"))
        drain = sum(q(path, kind, x) for x in ("cdd", "cgdol", "cjd"))
        source = sum(q(path, kind, x) for x in ("css", "cgsol", "cjs"))
        for term, val in (("g", gate), ("d", drain), ("s", source)):
            C[c[term]] = C.get(c[term], 0.0) + val
    return C


def _chains(devs, out: str, rail: str) -> list:
    """Series chains of one or two devices from net `out` to `rail` (two
    through one internal net that nothing else touches): [(name, ...)]."""
    rails = {"vdd", "vss"}
    ends = {name: {c["d"], c["s"]} for name, _, c, _ in devs}
    uses: dict = {}
    for name, _, c, _ in devs:
        for n in c.values():
            uses.setdefault(n, set()).add(name)
    found = []
    for a, ea in ends.items():
        if ea == {out, rail}:
            found.append((a,))
        elif out in ea:
            mid = (ea - {out}).pop() if len(ea) == 2 else None
            if mid is None or mid in rails or mid in clock_driver.PORTS:
                continue
            for b, eb in ends.items():
                if b != a and eb == {mid, rail} and uses[mid] == {a, b}:
                    found.append((a, b))
    return found


def starved_inverters(prm: clock_driver.ClockDriverParams, core: ptat_core.PtatCoreParams,
                      ibias: float) -> list:
    """The driver's starved inverters, found in its device table: an output
    net pulled to vdd by a chain of PMOS and to vss by a chain of NMOS,
    each chain one logic device (the two gated by the same phase line, the
    input) and at most one starved device (gate on bn or on the driver's
    local PMOS bias kbp), one starved device in all. While the input moves
    between the logic devices' thresholds both chains conduct, and the
    starved device limits the current from vdd to vss. Returns [(input,
    starved device, its current)], the current being the bias current
    times its W/L over the bias diode's (a mirror in saturation): for bn
    M1's size; for kbp the local branch's current (the bias current times
    MKBN's W/L over M1's) times its W/L over the diode MKBP's."""
    devs = clock_driver.devices(prm)
    info = {name: (kind, c, v) for name, kind, c, v in devs}
    starved = lambda n: info[n][1]["g"] in ("bn", clock_driver.LOCAL_PBIAS)
    outs = {c["d"] for _, _, c, _ in devs} | {c["s"] for _, _, c, _ in devs}
    found = []
    for o in sorted(outs - {"vdd", "vss"}):
        for up in _chains(devs, o, "vdd"):
            for dn in _chains(devs, o, "vss"):
                if not (all(info[n][0] == kit.PMOS for n in up)
                        and all(info[n][0] == kit.NMOS for n in dn)):
                    continue
                lu = [n for n in up if not starved(n)]
                ld = [n for n in dn if not starved(n)]
                st = [n for n in up + dn if starved(n)]
                if len(lu) != 1 or len(ld) != 1 or len(st) != 1:
                    continue
                g = info[lu[0]][1]["g"]
                if g != info[ld[0]][1]["g"] or g not in clocks.SIGNALS:
                    continue
                kind, c, v = info[st[0]]
                if c["g"] == "bn":
                    cur = ibias * (v["w"] / v["l"]) / (core.wn / core.ln)
                else:
                    branch = ibias * (prm.wbn / prm.lbn) / (core.wn / core.ln)
                    cur = branch * (v["w"] / v["l"]) / (prm.wbp / prm.lbp)
                found.append((g, st[0], cur))
    return found


@dataclass
class FirstOrder:
    point: bench.Point
    current: float          # A: dynamic + static + shoot
    nodes: dict             # node -> (C in F, swing in V)
    fclk: float
    dynamic: float          # A: fclk * sum of C_node * swing
    static: float           # A: the leakage (the two operating points' mean)
    shoot: float = 0.0      # A: the starved inverters' shoot-through
    stages: tuple = ()      # (input, starved device, its current A, dwell s)

    def as_dict(self) -> dict:
        return {"current": self.current, "dynamic": self.dynamic, "static": self.static,
                "shoot": self.shoot, "stages": [list(x) for x in self.stages],
                "nodes": {n: list(v) for n, v in self.nodes.items()}}


def first_order_from(c_lo: dict, c_hi: dict, swings: dict, fclk: float, point, prm,
                     static: float, stages=()) -> FirstOrder:
    """The estimate from its parts; stages: (input, starved device, its
    current, the input's dwell between 10 % and 90 % per period)."""
    nodes = {}
    for n in switched_nodes(prm):
        if n not in c_lo or n not in c_hi or n not in swings:
            raise measure.MeasureError(f"first-order estimate: node {n} has no capacitance or swing")
        sw = swings[n]
        if not (math.isfinite(sw) and sw >= 0):
            raise measure.MeasureError(f"first-order estimate: swing of {n} is {sw!r}")
        nodes[n] = (0.5 * (c_lo[n] + c_hi[n]), sw)
    for st in stages:
        if not all(math.isfinite(x) and x >= 0 for x in st[2:]):
            raise measure.MeasureError(f"first-order estimate: stage {st} has a bad current or dwell")
    dyn = fclk * sum(c * dv for c, dv in nodes.values())
    shoot = fclk * sum(i * dw for _, _, i, dw in stages)
    return FirstOrder(point, dyn + static + shoot, nodes, fclk, dyn, static, shoot, tuple(stages))


def first_order(netlist: Path, point: bench.Point, run_dir: Path, swings: dict, dwell: dict,
                s: ClockBenchSettings = ClockBenchSettings(), prm=None, core=None) -> FirstOrder:
    """The independent first-order estimate of the driver current, from
    three parts (two operating-point runs, clk low and clk high, in
    run_dir/lo and run_dir/hi; see op_deck_text):

      dynamic  fclk * sum over the switched nodes of C_node * swing_node,
               over the four phase lines and the driver's internal stack
               nodes. C_node is the mean of its capacitance at the two
               logic states, from two operating points (clk low, clk high)
               of the same netlist: the kit model's own op capacitances
               (node_capacitances), not the transient. swing_node is the
               node's greatest minus least voltage over the measured window
               of the transient (the internal nodes swing by charge
               sharing, which no operating point shows);
      static   the supply current at those two operating points (leakage),
               their mean;
      shoot    the shoot-through of the starved inverters
               (starved_inverters): the starved device's mirror current
               times the time per period its inverter's input spends
               between 10 % and 90 % of VDD (from the transient), times
               fclk.

    Left out: the shoot-through of the NOR and NAND while the input clk
    moves (short with 10 ns edges: the estimate is compared with the
    10 ns case only), and the charge an internal node passes on to an
    output rather than to vss (counted twice). FIRST_ORDER_BAND states
    how far the simulated current may lie from the estimate."""
    prm = prm or clock_driver.ClockDriverParams()
    core = core or ptat_core.PtatCoreParams()
    st = {}
    for state in OP_STATES:
        log = bench.simulate(op_deck_text(netlist, point, s, prm, core, state),
                             Path(run_dir) / state, f"{point.tag} op clk {state}", s.timeout_s)
        st.update(parse_states(log))
    if set(st) != {"lo", "hi"}:
        raise measure.MeasureError(f"op deck: states {sorted(st)} in the log, not lo and hi")
    c_lo, c_hi = (node_capacitances(st[k], prm, core) for k in ("lo", "hi"))
    static = []
    for k in ("lo", "hi"):
        if "i(vdd)" not in st[k] or not math.isfinite(st[k]["i(vdd)"]):
            raise measure.MeasureError(f"op deck: no supply current in state {k}")
        static.append(-st[k]["i(vdd)"])
    stages = []
    for inp, name, cur in starved_inverters(prm, core, bias_current(point.temp_c, s)):
        if inp not in dwell:
            raise measure.MeasureError(f"first-order estimate: no dwell time of {inp}")
        stages.append((inp, name, cur, dwell[inp]))
    return first_order_from(c_lo, c_hi, swings, s.fclk, point, prm, sum(static) / 2, stages)


def first_order_agrees(idd: float, estimate: float, band=FIRST_ORDER_BAND) -> bool:
    """The simulated driver current over the first-order estimate lies in
    the band (both positive and finite)."""
    if not (math.isfinite(idd) and math.isfinite(estimate) and idd > 0 and estimate > 0):
        return False
    return band[0] <= idd / estimate <= band[1]


# ------------------------------------------------------------ summaries
def current_range(results) -> tuple:
    """(least, greatest) driver current over decided results, each as
    (value, tag, t_edge). Raises when none is decided."""
    ok = [r for r in results if isinstance(r, ClockResult)]
    if not ok:
        raise measure.MeasureError("no decided driver current")
    lo = min(ok, key=lambda r: r.idd)
    hi = max(ok, key=lambda r: r.idd)
    return (lo.idd, lo.point.tag, lo.t_edge), (hi.idd, hi.point.tag, hi.t_edge)


def least_nonoverlap(results, pair: str | None = None) -> tuple:
    """(Edge, tag, t_edge) of the least non-overlap over decided results,
    for one edge pair or (None) both."""
    best = None
    for r in results:
        if not isinstance(r, ClockResult):
            continue
        e = r.phases.least if pair is None else r.phases.least_of(pair)
        if best is None or e.value < best[0].value:
            best = (e, r.point.tag, r.t_edge)
    if best is None:
        raise measure.MeasureError("no decided non-overlap")
    return best


def summary_lines(res: dict) -> list[str]:
    """The figures over all points, per input edge: how many runs were
    decided and passed the gate, the least non-overlap of each edge pair
    and where, the driver current's range, the first-order ratio's range,
    and the slow edge's increase of the current at each point."""
    out = []
    edges = sorted({e for _, e in res})
    for e in edges:
        rs = [r for (p, ee), r in res.items() if ee == e]
        ok = [r for r in rs if isinstance(r, ClockResult)]
        out.append(f"input edges {e:g} s: {len(ok)}/{len(rs)} runs decided, "
                   f"{sum(r.verdict.passed for r in ok)} pass the overlap gate, "
                   f"{sum(r.target for r in ok)} meet the target "
                   f"(>= {clocks.TARGET_NONOVERLAP_S * 1e9:g} ns)")
        if not ok:
            continue
        for pair in clocks.EDGE_PAIRS:
            edge, tag, _ = least_nonoverlap(ok, pair)
            out.append(f"  least {clocks.EDGE_TEXT[pair]}: {edge.value * 1e9:.3f} ns at {tag} "
                       f"({edge.outgoing} off -> {edge.incoming} on)")
        (lo, lo_tag, _), (hi, hi_tag, _) = current_range(ok)
        out.append(f"  driver current {lo * 1e9:.3f} nA ({lo_tag}) .. {hi * 1e9:.3f} nA ({hi_tag})")
        fo = [r for r in ok if r.first_order is not None]
        no_fo = [r.point.tag for r in ok if r.first_order is None and r.first_order_error]
        if no_fo:
            out.append(f"  first-order estimate UNDECIDED at {', '.join(no_fo)}")
        if fo:
            ratios = sorted((r.idd / r.first_order.current, r.point.tag) for r in fo)
            bad = [t for x, t in ratios if not first_order_agrees(x, 1.0)]
            out.append(f"  simulated/first-order {ratios[0][0]:.3f} ({ratios[0][1]}) .. "
                       f"{ratios[-1][0]:.3f} ({ratios[-1][1]}), band {FIRST_ORDER_BAND}: "
                       + (f"outside at {', '.join(bad)}" if bad else "all inside"))
    if len(edges) == 2:
        inc = []
        for (p, e), r in res.items():
            if e != edges[0] or not isinstance(r, ClockResult):
                continue
            r2 = res.get((p, edges[1]))
            if isinstance(r2, ClockResult):
                inc.append((r2.idd - r.idd, p.tag))
        if inc:
            inc.sort()
            out.append(f"input edges {edges[1]:g} s instead of {edges[0]:g} s: driver current "
                       f"+{inc[0][0] * 1e9:.3f} nA ({inc[0][1]}) .. +{inc[-1][0] * 1e9:.3f} nA "
                       f"({inc[-1][1]})")
    return out


# ------------------------------------------------------------ CLI
def _parse_corner(text: str) -> kit.Corner:
    mos, _, cap = text.partition("/")
    return kit.Corner(mos, cap)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="stand-alone bench of the clock driver")
    ap.add_argument("--root", required=True, help="run folder (one sub-folder per run)")
    ap.add_argument("--corners", nargs="+", default=[c.name for c in kit.CORNERS])
    ap.add_argument("--temps", nargs="+", type=float, default=list(GRID_TEMPS))
    ap.add_argument("--vdds", nargs="+", type=float, default=list(GRID_SUPPLIES))
    ap.add_argument("--edges", nargs="+", type=float, default=list(EDGES))
    ap.add_argument("--jobs", type=int, default=MAX_JOBS)
    ap.add_argument("--no-first-order", action="store_true",
                    help="skip the first-order estimate (two operating points per point)")
    ap.add_argument("--driver-params", default="{}",
                    help="ClockDriverParams fields as JSON (default: the class's defaults)")
    ap.add_argument("--json", help="write the results here")
    a = ap.parse_args(argv)
    pts = grid([_parse_corner(c) for c in a.corners], a.temps, a.vdds)
    prm = clock_driver.params_from_dict(json.loads(a.driver_params))
    res = run_points(pts, Path(a.root), prm=prm, edges=tuple(a.edges), jobs=a.jobs,
                     first_order_edge=None if a.no_first_order else a.edges[0])
    rows = []
    for (p, e), r in res.items():
        if isinstance(r, Exception):
            rows.append({"tag": p.tag, "corner": p.corner.name, "temp_c": p.temp_c, "vdd": p.vdd,
                         "t_edge": e, "error": f"{type(r).__name__}: {r}"})
            print(f"{p.tag} edge {e:g}: UNDECIDED {type(r).__name__}: {r}")
            continue
        rows.append(r.as_dict())
        lp = {k: r.phases.least_of(k) for k in clocks.EDGE_PAIRS}
        fo = ""
        if r.first_order_error:
            fo = f"; first-order UNDECIDED ({r.first_order_error})"
        if r.first_order is not None:
            fo = (f"; first-order {r.first_order.current * 1e9:.3f} nA (ratio "
                  f"{r.idd / r.first_order.current:.3f}, "
                  f"{'agrees' if first_order_agrees(r.idd, r.first_order.current) else 'OUTSIDE'})")
        print(f"{p.tag} edge {e:g}: idd {r.idd * 1e9:.3f} nA (.meas {r.idd_meas * 1e9:.3f}){fo}; "
              + "; ".join(f"{k} {v.value * 1e9:.2f} ns ({v.outgoing}->{v.incoming})"
                          for k, v in lp.items())
              + f"; gate {'pass' if r.verdict.passed else 'FAIL'}; "
                f"target {'met' if r.target else 'missed'}")
    for line in summary_lines(res):
        print(line)
    if a.json:
        Path(a.json).write_text(json.dumps(rows, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
