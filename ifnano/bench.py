"""Transient bench of the PTAT core: one ngspice run per (corner, T, VDD).

Ideal sources (supply, clocks, the output's voltage) live here only, never
in a block. The same bench runs on every netlist view (the Hdl21 schematic
netlist or the extracted one): both define `.subckt ptat_core` with the
declared ports, and the view is picked by the netlist file handed in.

Iref is the period average of the current the core pushes into its iref
port, held at VIREF by an ideal source: computed in Python from `wrdata`
output and cross-checked with an ngspice `.meas ... integ` over the same
whole-period window; a disagreement fails the run.
"""
from __future__ import annotations

import os
import re
import signal
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, measure
from .ptat_core import CELL, PORTS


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


@dataclass(frozen=True)
class BenchSettings:
    fclk: float = 100e3          # the statement of work's 100 kHz input clock
    t_edge: float = 10e-9        # clock rise/fall time
    t_gap: float = 100e-9        # non-overlap between phi1 and phi2
    n_periods: int = 300         # run length in clock periods (3 ms)
    n_avg: int = 20              # periods averaged at the end
    max_drift: float = 2e-3      # settled: the last window agrees within this
    settle_gap: int = 100        # with the window this many periods earlier
    meas_agree: float = 5e-3     # Python vs .meas integral agreement (Iref)
    meas_agree_idd: float = 1e-2  # the same for IDD, whose clock-edge spikes
                                  # the two integrators sample differently
    viref: float = 0.6           # output held near an nA NMOS diode's VGS
    maxstep_per_period: int = 20  # maxstep T/20 (kit-and-tool facts, ngspice)
    reltol: float = 1e-3
    timeout_s: float = 900.0     # a hung simulator fails; no figure depends on it
    # Start near the operating point (the start-up block is not built yet):
    # internal net, its .ic at 27 C, the temperature slope (V/K) and whether
    # it is VDD-relative. The gate-source voltages of the weak-inversion
    # devices fall about 1.8 mV/K; VR = VT ln p is PTAT.
    # vc (C1's top plate) starts empty: with both switches open at t = 0 it
    # would float, and the initial operating point does not converge.
    ic: tuple = (("ng", 0.45, -1.8e-3, False), ("pg", -0.59, 1.8e-3, True),
                 ("vr", 0.056, 0.056 / 300.15, False), ("vc", 0.0, 0.0, False))
    dut_prefix: str = "xdut"

    @property
    def period(self) -> float:
        return 1.0 / self.fclk

    @property
    def tstop(self) -> float:
        return self.n_periods * self.period


def deck_text(dut_netlist: Path, point: Point, s: BenchSettings) -> str:
    T = s.period
    pw = T / 2 - s.t_gap - s.t_edge   # each phase's flat top
    v = point.vdd
    clocks = {
        "phi1": f"PULSE(0 {v} {s.t_gap} {s.t_edge} {s.t_edge} {pw} {T})",
        "phi1b": f"PULSE({v} 0 {s.t_gap} {s.t_edge} {s.t_edge} {pw} {T})",
        "phi2": f"PULSE(0 {v} {T / 2 + s.t_gap} {s.t_edge} {s.t_edge} {pw} {T})",
        "phi2b": f"PULSE({v} 0 {T / 2 + s.t_gap} {s.t_edge} {s.t_edge} {pw} {T})",
    }
    t1 = s.tstop
    t0 = t1 - s.n_avg * T
    dt = point.temp_c - 27.0
    ics = " ".join(
        f"v({s.dut_prefix}.{net})={(v if rel else 0.0) + val + slope * dt:.4g}"
        for net, val, slope, rel in s.ic)
    lines = [
        f"* {CELL} bench {point.tag}: corner {point.corner.name}, "
        f"{point.temp_c} C, VDD {point.vdd} V",
        kit.lib_lines(point.corner).rstrip(),
        f".include '{Path(dut_netlist).resolve()}'",
        f".temp {point.temp_c}",
        f".options reltol={s.reltol}",
        f"vdd vdd 0 {v}",
        "vss vss 0 0",
        f"viref iref 0 {s.viref}",
        *[f"v{n} {n} 0 {src}" for n, src in clocks.items()],
        f"{s.dut_prefix} {' '.join(PORTS)} {CELL}",
        f".ic {ics}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {T / s.maxstep_per_period:.6g} {s.tstop:.9g} 0 {T / s.maxstep_per_period:.6g}",
        f"meas tran q_iref integ i(viref) from={t0:.9g} to={t1:.9g}",
        f"meas tran q_vdd integ i(vdd) from={t0:.9g} to={t1:.9g}",
        f"meas tran i_pp pp i(viref) from={t1 - T:.9g} to={t1:.9g}",
        "print q_iref q_vdd i_pp",
        "wrdata wave.txt i(viref) i(vdd)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass
class Result:
    point: Point
    run_dir: Path
    iref: float          # A, period average (Python)
    iref_meas: float     # A, from the .meas integral
    idd: float           # A, average supply current of the core
    ripple: float        # fraction p-p over the last period
    drift: float         # relative change between the last two windows
    extra: dict = field(default_factory=dict)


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


def run_point(dut_netlist: Path, point: Point, run_dir: Path,
              s: BenchSettings = BenchSettings()) -> Result:
    """Run one transient and measure it. Raises on any undecided result."""
    log = simulate(deck_text(dut_netlist, point, s), run_dir, point.tag, s.timeout_s)
    return measure_run(Path(run_dir), point, log, s)


def run_iref(dut_netlist: Path, point: Point, run_dir: Path,
             s: BenchSettings = BenchSettings()) -> measure.Settled:
    """Run one transient and decide its Iref alone (settled, and agreeing
    with the .meas integral); the other figures are not measured."""
    log = simulate(deck_text(dut_netlist, point, s), run_dir, point.tag, s.timeout_s)
    return measure_iref(Path(run_dir), point, log, s)[0]


def read_wave(run_dir: Path, point: Point, s: BenchSettings):
    w = measure.read_wrdata(run_dir / "wave.txt", ["i(viref)", "i(vdd)"])
    if w["time"][-1] < s.tstop * (1 - 1e-9):
        raise measure.MeasureError(
            f"{point.tag}: run stopped at {w['time'][-1]:.4e} s before {s.tstop:.4e} s")
    return w


def measure_iref(run_dir: Path, point: Point, log: str, s: BenchSettings):
    """Iref: the settled average over the last n_avg periods, cross-checked
    with the .meas integral over the same window. Returns (Settled, the
    .meas value, the waveform)."""
    w = read_wave(run_dir, point, s)
    t, iref = w["time"], w["i(viref)"]
    st = measure.settled_average(t, iref, s.period, s.n_avg, s.max_drift, s.settle_gap)
    t0, t1 = measure.period_window(t, s.period, s.n_avg, end=s.tstop)
    iref_meas = measure.read_meas(log, "q_iref") / (t1 - t0)
    measure.agree(st.value, iref_meas, s.meas_agree, f"{point.tag} Iref (python vs .meas)")
    return st, iref_meas, w


def measure_run(run_dir: Path, point: Point, log: str, s: BenchSettings) -> Result:
    st, iref_meas, w = measure_iref(run_dir, point, log, s)
    t, iref = w["time"], w["i(viref)"]
    T = s.period
    t0, t1 = measure.period_window(t, T, s.n_avg, end=s.tstop)
    idd = -measure.average(t, w["i(vdd)"], t0, t1)
    idd_meas = -measure.read_meas(log, "q_vdd") / (t1 - t0)
    measure.agree(idd, idd_meas, s.meas_agree_idd, f"{point.tag} IDD (python vs .meas)")
    ripple = measure.ripple_pp(t, iref, t1 - T, t1)
    # ngspice's own peak-to-peak over the same period, over the Python mean.
    ripple_meas = measure.read_meas(log, "i_pp") / st.value
    measure.agree(ripple, ripple_meas, s.meas_agree, f"{point.tag} ripple (python vs .meas)")
    return Result(point, run_dir, st.value, iref_meas, idd, ripple, st.drift)


def run_points(dut_netlist: Path, points, root: Path, s: BenchSettings = BenchSettings(),
               jobs: int = 1, run=None) -> dict:
    """Run several points, each in its own folder named after it. Returns
    {point: Result or the exception it raised}: a failure stays visible.
    `run` (default run_point) is the function that runs one point."""
    run = run or run_point

    def one(pt):
        try:
            return pt, run(dut_netlist, pt, Path(root) / pt.tag, s)
        except measure.MeasureError as e:
            return pt, e
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        return dict(ex.map(one, points))

