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


def run_point(dut_netlist: Path, point: Point, run_dir: Path,
              s: BenchSettings = BenchSettings()) -> Result:
    """Run one transient and measure it. Raises on any undecided result."""
    run_dir = kit.prepare_run_dir(Path(run_dir))
    for stale in ("wave.txt", "ngspice.log"):
        (run_dir / stale).unlink(missing_ok=True)
    (run_dir / "deck.sp").write_text(deck_text(dut_netlist, point, s))
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=kit.sim_env(1),
                              capture_output=True, text=True, timeout=s.timeout_s)
    except FileNotFoundError:
        raise measure.MeasureError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise measure.MeasureError(f"{point.tag}: ngspice timed out") from None
    log = proc.stdout + proc.stderr
    (run_dir / "ngspice.log").write_text(log)
    if proc.returncode != 0:
        raise measure.MeasureError(f"{point.tag}: ngspice exit {proc.returncode}")
    # A failed initial operating point leaves the run on an arbitrary state.
    for bad in ("stepping failed", "timestep too small", "singular matrix"):
        if bad in log.lower():
            raise measure.MeasureError(f"{point.tag}: ngspice reported '{bad}'")
    return measure_run(run_dir, point, log, s)


def measure_run(run_dir: Path, point: Point, log: str, s: BenchSettings) -> Result:
    w = measure.read_wrdata(run_dir / "wave.txt", ["i(viref)", "i(vdd)"])
    t = w["time"]
    if t[-1] < s.tstop * (1 - 1e-9):
        raise measure.MeasureError(
            f"{point.tag}: run stopped at {t[-1]:.4e} s before {s.tstop:.4e} s")
    T = s.period
    iref = w["i(viref)"]
    st = measure.settled_average(t, iref, T, s.n_avg, s.max_drift, s.settle_gap)
    t0, t1 = measure.period_window(t, T, s.n_avg, end=s.tstop)
    q = measure.read_meas(log, "q_iref")
    iref_meas = q / (t1 - t0)
    measure.agree(st.value, iref_meas, s.meas_agree, f"{point.tag} Iref (python vs .meas)")
    idd = -measure.average(t, w["i(vdd)"], t0, t1)
    idd_meas = -measure.read_meas(log, "q_vdd") / (t1 - t0)
    measure.agree(idd, idd_meas, s.meas_agree_idd, f"{point.tag} IDD (python vs .meas)")
    ripple = measure.ripple_pp(t, iref, t1 - T, t1)
    # ngspice's own peak-to-peak over the same period, over the Python mean.
    ripple_meas = measure.read_meas(log, "i_pp") / st.value
    measure.agree(ripple, ripple_meas, s.meas_agree, f"{point.tag} ripple (python vs .meas)")
    return Result(point, run_dir, st.value, iref_meas, idd, ripple, st.drift)


def run_points(dut_netlist: Path, points, root: Path, s: BenchSettings = BenchSettings(),
               jobs: int = 1) -> dict:
    """Run several points, each in its own folder named after it. Returns
    {point: Result or the exception it raised}: a failure stays visible."""
    def one(pt):
        try:
            return pt, run_point(dut_netlist, pt, Path(root) / pt.tag, s)
        except measure.MeasureError as e:
            return pt, e
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        return dict(ex.map(one, points))

