"""Supply-step bench of the PTAT reference: 3.3 V -> 2.0 V -> 3.6 V with
10 µs edges, one ngspice run per corner and temperature. Reported, no row
of the specification (the statement's settling row is the start-up's).

The run starts from the steady-state bench's .ic values at the first
level (bench.BenchSettings.ic: su at 0 V, the start-up off) and holds each
level for `plateau` clock periods; the input clock on clk follows the
supply (bench.scaled_clock_lines), the cell's clock driver makes the
phases. Integration as the steady-state bench's (gear, reltol 1e-4,
maxstep T/200); the run must reach its stop time. For each plateau the settled value is the
average over its final n_avg periods, which must be settled (the window
settle_gap periods earlier agrees within max_drift, else undecided); after
each step the figure is the time from the start of the step's edge after
which the instantaneous Iref on that plateau stays within 1 % of the
plateau's settled value (measure.last_band_exit); the number of whole
periods until every later period average lies in the band is kept beside
it (measure.periods_to_settle).

The instantaneous Iref is i(viref) after a moving average over T/200, as
in ifnano.bench_startup (gear's one-sample spikes at the clock edges are
not the output).

Cross-check in the same run (ngspice .meas in .control): each plateau's
final-window average, and, where the deviation of M5's drain current (its
ids, smooth), dev = |ids/final - 1| against its own final-window average,
leaves the band after the step, the last band crossing on the plateau
(`meas tran ... when dev=band cross=LAST from= to=`), within
CROSS_TOL_PERIODS = 2 periods of the Python figure (the reasoning of
ifnano.bench_startup; at 9 CI points here 0.000-1.003 periods apart). Where ngspice's max of dev on the plateau stays
inside the band the Python figure must be 0. M5 must be mapped in the
view, else the run is undecided.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from . import bench, kit, measure

CROSS_TOL_PERIODS = 2.0


@dataclass(frozen=True)
class StepSettings:
    fclk: float = 100e3
    t_edge: float = 10e-9             # the input clock's edges
    levels: tuple = (3.3, 2.0, 3.6)   # V: the first is the starting level
    t_step: float = 10e-6             # each supply edge
    # 50 periods per level (0.5 ms): at 9 CI points (3 corners x -40, 27,
    # 125 C) Iref recovered into the band 0.228-0.320 ms after each step,
    # and the last 5 periods of every plateau agreed with the 5 before
    # within 0.103 % (max_drift 0.2 %).
    plateau: int = 50
    n_avg: int = 5
    settle_gap: int = 5
    max_drift: float = 2e-3
    band: float = 0.01
    viref: float = 0.6
    method: str = "gear"
    reltol: float = 1e-4
    abstol: float = 1e-14             # as bench.BenchSettings.abstol
    gmin: float = 1e-15               # as bench.BenchSettings.gmin
    trtol: float = 1.0                # as bench.BenchSettings.trtol
    maxord: int | None = None         # as bench.BenchSettings.maxord
    fallbacks: tuple = bench.BenchSettings().fallbacks
    maxstep_per_period: int = 200
    smooth_per_period: int = 200      # the instantaneous Iref: averaged over T/200
    meas_agree: float = 5e-3
    timeout_s: float = 900.0
    dut_prefix: str = "xdut"

    @property
    def period(self) -> float:
        return 1.0 / self.fclk

    @property
    def n_periods(self) -> int:
        return self.plateau * len(self.levels)

    @property
    def tstop(self) -> float:
        return self.n_periods * self.period


def supply_pwl(s: StepSettings) -> str:
    T = s.period
    pts = [(0.0, s.levels[0])]
    for k, v in enumerate(s.levels[1:], start=1):
        t0 = k * s.plateau * T
        pts += [(t0, s.levels[k - 1]), (t0 + s.t_step, v)]
    pts.append((s.tstop, s.levels[-1]))
    return "PWL(" + " ".join(f"{t:.9g} {v:g}" for t, v in pts) + ")"


def deck_text(view: bench.View, pt: bench.Point, s: StepSettings = StepSettings(),
              b: bench.BenchSettings = bench.BenchSettings()) -> str:
    if not isinstance(view, bench.View):
        raise TypeError(f"a bench takes a bench.View, not {type(view).__name__}")
    bench.check_clock_ports(view)
    if abs(pt.vdd - s.levels[0]) > 1e-12:
        raise ValueError(f"the point's VDD {pt.vdd} is not the first level {s.levels[0]}")
    T = s.period
    step = T / s.maxstep_per_period
    ics = " ".join(f"v({view.node(n, s.dut_prefix)})={b.ic_value(n, pt):.4g}" for n in b.ic_nets)
    sensor, _ = view.device_current(bench.CURRENT_SENSOR, s.dut_prefix)   # ids: sign-free (bench.View.supply_current)
    ctl = [f"let i_sense = {sensor}"]
    for k in range(len(s.levels)):
        k_end = (k + 1) * s.plateau
        t1, t0 = k_end * T, (k_end - s.n_avg) * T
        p1 = (k_end - s.settle_gap) * T
        ctl += [f"meas tran m_fin{k} avg i(viref) from={t0:.9g} to={t1:.9g}",
                f"meas tran m_fins{k} avg i_sense from={t0:.9g} to={t1:.9g}",
                f"meas tran m_prev{k} avg i(viref) from={p1 - s.n_avg * T:.9g} to={p1:.9g}",
                f"let p_fin{k} = m_fin{k}", f"let p_prev{k} = m_prev{k}",
                f"print p_fin{k} p_prev{k}"]
        if k > 0:
            ts = k * s.plateau * T
            ctl += [f"let dev{k} = abs(i_sense / m_fins{k} - 1)",
                    f"meas tran m_max{k} max dev{k} from={ts:.9g} to={t1:.9g}",
                    f"let p_max{k} = m_max{k}",
                    f"print p_max{k}",
                    f"if m_max{k} > {s.band:g}",
                    f"  meas tran m_rec{k} when dev{k}={s.band:g} cross=LAST from={ts:.9g} to={t1:.9g}",
                    f"  let p_rec{k} = m_rec{k}",
                    f"  print p_rec{k}",
                    "end"]
    lines = [
        *bench.deck_head(view, pt, s.reltol, supply_pwl(s), f"{s.viref}",
                         f"supply steps of {view.cell} ({view.name}) {pt.tag}: corner "
                         f"{pt.corner.name}, {pt.temp_c} C, VDD "
                         f"{' -> '.join(f'{v:g}' for v in s.levels)} V", s.method, s.abstol, s.gmin, s.trtol, s.maxord),
        *bench.scaled_clock_lines(s.fclk, s.t_edge),
        view.instance(s.dut_prefix),
        f".ic {ics}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save i(viref) i(vdd) {sensor}",
        f"tran {step:.6g} {s.tstop:.9g} 0 {step:.6g}",
        "let p_tend = time[length(time) - 1]",
        "print p_tend",
        *ctl,
        "wrdata wave.txt i(viref) i(vdd)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass
class Plateau:
    vdd: float
    iref: float                 # A, settled value (final window)
    drift: float
    periods: int | None         # recovery after the step onto this level; None for the first
    recovery_s: float | None
    recovery_meas_s: float | None   # ngspice's last band crossing (None: never left the band)


@dataclass
class StepResult:
    point: bench.Point
    run_dir: Path
    plateaus: list
    extra: dict = field(default_factory=dict)

    @property
    def worst_recovery_s(self) -> float:
        return max(p.recovery_s for p in self.plateaus[1:])


def measure_run(run_dir: Path, pt: bench.Point, log: str, s: StepSettings = StepSettings()) -> StepResult:
    w = measure.read_wrdata(Path(run_dir) / "wave.txt", ["i(viref)", "i(vdd)"])
    bench.check_stop(w["time"][-1], log, s.tstop, pt.tag)
    T = s.period
    t, y = w["time"], w["i(viref)"]
    ts, ys = measure.smoothed(t, y, T / s.smooth_per_period)
    out = []
    for k, v in enumerate(s.levels):
        k0, k_end = k * s.plateau, (k + 1) * s.plateau
        st = measure.window_settled(t, y, T, k_end, s.n_avg, s.settle_gap, s.max_drift)
        m_fin = measure.read_meas(log, f"p_fin{k}")
        measure.agree(st.value, m_fin, s.meas_agree, f"{pt.tag} plateau {k} (python vs .meas)")
        m_prev = measure.read_meas(log, f"p_prev{k}")
        if not abs(m_fin - m_prev) <= s.max_drift * abs(m_fin):
            raise measure.NotSettled(f"{pt.tag} plateau {k}: ngspice's windows differ by "
                                     f"{abs(m_fin - m_prev) / abs(m_fin):.2%}", m_fin)
        if k == 0:
            out.append(Plateau(v, st.value, st.drift, None, None, None))
            continue
        avgs = measure.period_averages(t, y, T, k0, k_end)
        n = measure.periods_to_settle(avgs, st.value, s.band)
        t_py = measure.last_band_exit(ts, ys, st.value, s.band, k0 * T, k_end * T) - k0 * T
        m_max = measure.read_meas(log, f"p_max{k}")
        if m_max > s.band:
            t_meas = measure.read_meas(log, f"p_rec{k}") - k0 * T
            if not abs(t_meas - t_py) <= CROSS_TOL_PERIODS * T * (1 + 1e-9):
                raise measure.MeasureError(f"{pt.tag} step {k}: recovery {t_py:.4e} s (Python) vs "
                                           f"{t_meas:.4e} s (ngspice): more than "
                                           f"{CROSS_TOL_PERIODS} periods apart")
        else:
            t_meas = None
            if t_py != 0 or n != 0:
                raise measure.MeasureError(f"{pt.tag} step {k}: ngspice finds Iref inside the band "
                                           f"all along, Python {t_py:.4e} s ({n} periods) outside")
        out.append(Plateau(v, st.value, st.drift, n, t_py, t_meas))
    return StepResult(pt, Path(run_dir), out)


def run_point(view: bench.View, pt: bench.Point, run_dir: Path,
              s: StepSettings = StepSettings()) -> StepResult:
    log, used = bench.run_with_fallback(lambda x: deck_text(view, pt, x), s, Path(run_dir),
                                        f"{pt.tag} steps")
    r = measure_run(Path(run_dir), pt, log, used)
    r.extra["integration"] = bench.integration(used)
    return r


def run_points(view: bench.View, points, root: Path, s: StepSettings = StepSettings(),
               jobs: int = 1) -> dict:
    """{point: StepResult or the MeasureError it raised}."""
    return bench.run_each(run_point, view, points, root, s, jobs, "step_")
