"""Start-up bench of the PTAT reference: from all-zero state, a 10 µs
supply ramp, then the input clock for n_periods (one ngspice run per
corner, temperature and supply).

Every node starts at 0 V (`uic`, no .ic: with the supply at 0 V at t = 0
that is a consistent zero state), the supply rises 0 -> VDD in t_ramp and
the input clock on clk rises with it (bench.scaled_clock_lines: a unit
square wave times v(vdd)); the cell's own clock driver makes the phases.
Integration as the steady-state bench's (gear, reltol 1e-4 or its
fallback 1e-5, maxstep T/200). The run must reach its stop time (the wave
file's last time and ngspice's own last time point). The run lasts 205
periods: past the row's 2 ms limit (200 periods) by the final window (5
periods), the least that decides both the not-started rule (every period
from the limit to the end) and the settled final value (its window and
the one 5 periods before). Figures:

  * settling: the time from the start of the ramp after which the
    instantaneous Iref stays within 1 % of the settled value
    (measure.last_band_exit), that value being the average over the run's
    final n_avg periods, which must itself be settled
    (measure.startup_settling; an unsettled final window is undecided).
    The number of whole periods until every later period average lies in
    the band is kept beside it (`periods`); the instantaneous figure is the
    stricter one: an overshoot that peaks just past the band inside a
    period can leave the period average inside. A reference that never starts
    gives a DECIDED failing figure: every period average from the row's
    limit (2 ms, as periods) to the end below 1 % of the least Iref limit
    (4.0 nA -> 40 pA): "not started", settling time infinite.
  * the settled Iref and supply current over the final window;
  * the start-up branch in steady state: M10's drain current (from vdd)
    and M11's, averaged over the final window, read as the kit PSP
    instances' `ids` (bench.View.device_current). On an extracted view the
    devices are found by terminals (bench.extracted_devices); where they
    are not found the bench is undecided unless branch_currents=False.

The instantaneous Iref is i(viref) after a moving average over T/200
(50 ns, measure.smoothed), as the steady-state bench's ripple: gear leaves
one-sample spikes at every clock edge in the raw source current (about
10 % p-p) that would put the last band exit at the run's last clock edge.

Cross-checks in the same run, by ngspice's own .meas and control language:
the final-window average (meas avg), and the settling figure again from
i(viref) itself: its running integral by `integ`, read T/200 apart by
`interpolate` (the average over the window ending at each time point and
at each time point + T/200), the end of the last window whose average lies
outside the ±1 % band around the final-window
average (p_tset_ma), which must agree with the Python figure within
CROSS_TOL_PERIODS = 2 clock periods (20 µs): ngspice reads its running
integral between time points by linear interpolation, and where a current
pulse at a clock edge brings the average near the band's edge the last
exit can fall on another edge. A swapped band edge or a settling taken from the wrong end differs by
tens of periods. At mos_tt/cap_typ, 27 C, 3.3 V both read 0.3020 ms on the
schematic and 0.4200 ms on the R/C-extracted cell, at mos_ff/cap_bcs,
-40 C, 3.6 V 0.3607 and 0.4001 ms (a probe run of the flow's steps). (Until the R/C extraction the cross-check was the
last time M5's channel current (its ids) left the band: on the
R/C-extracted cell i(viref) carries displacement currents at the clock
edges that M5's ids does not: at mos_tt/cap_typ, 27 C, 3.3 V M5's crossing
read 0.3200 ms, 10 periods before the averaged output's last exit, and at
mos_ff/cap_bcs, -40 C, 3.6 V 2.04 ms, the end of the run. That crossing is still read and
reported, extra["settling_m5_s"].) M5 must be mapped in the view (on an
extracted view, by bench.extracted_devices), else the run is undecided.
For "not started", ngspice's average over [limit, end] must lie below the
same floor.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from . import bench, kit, measure

CROSS_TOL_PERIODS = 2.0
BRANCH = ("M10", "M11")


def _spec_limits():
    """(settling limit in s, least Iref limit in A) from the specification."""
    from . import spec
    return spec.row("settling").hi, spec.row("iref_27c_3v3").lo


@dataclass(frozen=True)
class StartupSettings:
    fclk: float = 100e3
    t_edge: float = 10e-9          # the input clock's edges
    t_ramp: float = 10e-6          # the row's 10 µs supply ramp
    n_periods: int = 205           # 2.05 ms: the row's limit and the final window
    n_avg: int = 5                 # final window
    settle_gap: int = 5            # the earlier window for the settled check
    max_drift: float = 2e-3
    band: float = 0.01             # the row's 1 %
    limit_periods: int = 200       # the row's 2 ms at 100 kHz, in periods
    floor: float = 40e-12          # 1 % of the least Iref limit (4.0 nA)
    viref: float = 0.6
    method: str = "gear"
    reltol: float = 1e-4
    abstol: float = 1e-14             # as bench.BenchSettings.abstol
    gmin: float = 1e-15               # as bench.BenchSettings.gmin
    trtol: float = 1.0                # as bench.BenchSettings.trtol
    maxord: int | None = None         # as bench.BenchSettings.maxord
    fallbacks: tuple = bench.BenchSettings().fallbacks
    maxstep_per_period: int = 200
    smooth_per_period: int = 200   # the instantaneous Iref: averaged over T/200
    meas_agree: float = 5e-3
    branch_currents: bool = True
    # A hung simulator fails; no figure depends on it. On the R/C-extracted
    # cell one start-up run took 382 s alone (mos_tt/cap_typ, 27 C, 3.3 V;
    # its C-only extraction 112 s), its maxstep T/1000 fallback five times
    # the steps: 5400 s leaves room for eight runs at once.
    timeout_s: float = 5400.0
    dut_prefix: str = "xdut"

    @property
    def period(self) -> float:
        return 1.0 / self.fclk

    @property
    def tstop(self) -> float:
        return self.n_periods * self.period


def default_settings() -> StartupSettings:
    """The settings with the limit and floor taken from the specification
    (and checked against the defaults written above)."""
    lim, least = _spec_limits()
    s = StartupSettings()
    k = round(lim * s.fclk)
    if abs(k - lim * s.fclk) > 1e-9 or k != s.limit_periods or not math.isclose(0.01 * least, s.floor):
        raise ValueError(f"settling limit {lim} s / Iref {least} A do not give "
                         f"{s.limit_periods} periods / {s.floor} A")
    return s


def deck_text(view: bench.View, pt: bench.Point, s: StartupSettings = StartupSettings()) -> str:
    if not isinstance(view, bench.View):
        raise TypeError(f"a bench takes a bench.View, not {type(view).__name__}")
    bench.check_clock_ports(view)
    T = s.period
    t1 = s.tstop
    t0 = t1 - s.n_avg * T
    p1 = t1 - s.settle_gap * T
    step = T / s.maxstep_per_period
    sensor, _ = view.device_current(bench.CURRENT_SENSOR, s.dut_prefix)   # ids: sign-free (bench.View.supply_current)
    saves = ["i(viref)", "i(vdd)", sensor]
    lets, names = [f"let i_sense = {sensor}"], []
    if s.branch_currents:
        for d in BRANCH:
            vec, _ = view.device_current(d, s.dut_prefix)
            saves.append(vec)
            lets.append(f"let i_{d.lower()} = {vec}")
            names.append(f"i_{d.lower()}")
    # the output's voltage rises with the supply (held at viref/VDD of it
    # during the ramp): a fixed 0.6 V at VDD = 0 would forward-bias M5's
    # drain junction
    lines = [
        *bench.deck_head(view, pt, s.reltol, f"PWL(0 0 {s.t_ramp:.6g} {pt.vdd})",
                         f"PWL(0 0 {s.t_ramp:.6g} {s.viref})",
                         f"start-up of {view.cell} ({view.name}) {pt.tag}: corner {pt.corner.name}, "
                         f"{pt.temp_c} C, VDD 0 -> {pt.vdd} V in {s.t_ramp:g} s", s.method, s.abstol, s.gmin, s.trtol, s.maxord),
        *bench.scaled_clock_lines(s.fclk, s.t_edge),
        view.instance(s.dut_prefix),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save " + " ".join(saves),
        f"tran {step:.6g} {t1:.9g} 0 {step:.6g} uic",
        *lets,
        f"meas tran m_fin avg i(viref) from={t0:.9g} to={t1:.9g}",
        f"meas tran m_fin_s avg i_sense from={t0:.9g} to={t1:.9g}",
        f"meas tran m_prev avg i(viref) from={p1 - s.n_avg * T:.9g} to={p1:.9g}",
        f"meas tran m_late avg i(viref) from={s.limit_periods * T:.9g} to={t1:.9g}",
        f"meas tran m_vdd avg i(vdd) from={t0:.9g} to={t1:.9g}",
        *[f"meas tran m_{n} avg {n} from={t0:.9g} to={t1:.9g}" for n in names],
        "let p_fin = m_fin",
        "let p_prev = m_prev",
        "let p_late = m_late",
        "let p_vdd = m_vdd",
        *[f"let p_{n} = m_{n}" for n in names],
        "let p_tend = time[length(time) - 1]",
        "print p_fin p_prev p_late p_vdd p_tend " + " ".join(f"p_{n}" for n in names),
        f"if abs(m_fin_s) > {s.floor:g}",
        "  let dev = abs(i_sense / m_fin_s - 1)",
        f"  meas tran m_tset when dev={s.band:g} cross=LAST",
        "  let p_tset = m_tset",
        "  print p_tset",
        "end",
        "wrdata wave.txt i(viref) i(vdd) " + " ".join(names),
        *ngspice_settling_lines(s),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ngspice_settling_lines(s: StartupSettings) -> list[str]:
    """ngspice's own settling figure, the cross-check of the Python one:
    its own moving average of i(viref) over T/200 on the run's time points
    (bench.ngspice_moving_average_lines: the window ending at each time
    point and at each time point + T/200), and the end of the last window
    whose average lies outside the band around the final-window average
    (p_tset_ma, s), with the number of window ends (p_ma_n). Runs after
    every other figure is printed or written (it leaves a new plot
    current); the final average is carried into that plot as a variable.
    Not run when the reference did not start (the final average below the
    floor)."""
    T = s.period
    w = T / s.smooth_per_period
    return [
        f"if abs(m_fin) > {s.floor:g}",
        "  set xfin = $&m_fin",
        *("  " + ln for ln in bench.ngspice_moving_average_lines(w, w, s.tstop)),
        f"  let xo1 = (abs(xma1 / $xfin - 1) gt {s.band:g}) * xin1 * xt1",
        f"  let xo2 = (abs(xma2 / $xfin - 1) gt {s.band:g}) * xin2 * xsa",
        "  let xe1 = vecmax(xo1)",
        "  let xe2 = vecmax(xo2)",
        "  let p_tset_ma = (xe1 gt xe2) * xe1 + (xe1 le xe2) * xe2",
        "  print p_tset_ma p_ma_n",
        "end",
    ]


@dataclass
class StartupResult:
    point: bench.Point
    run_dir: Path
    started: bool
    periods: int | None        # settling, in clock periods from the start of the ramp
    settling_s: float          # periods x T; infinity when not started
    settling_meas_s: float     # ngspice's own: the last T/200 window of i(viref) outside
                               # the band (nan when not started)
    iref: float                # A, final window
    idd: float                 # A, final window
    i_m10: float | None        # A, M10's drain current from vdd, final window
    i_m11: float | None        # A, M11's drain current, final window
    extra: dict = field(default_factory=dict)


def measure_run(run_dir: Path, pt: bench.Point, log: str,
                s: StartupSettings = StartupSettings()) -> StartupResult:
    names = [f"i_{d.lower()}" for d in BRANCH] if s.branch_currents else []
    w = measure.read_wrdata(Path(run_dir) / "wave.txt", ["i(viref)", "i(vdd)", *names])
    bench.check_stop(w["time"][-1], log, s.tstop, pt.tag)
    T = s.period
    t, iref = w["time"], w["i(viref)"]
    fig = measure.startup_settling(t, iref, T, s.n_periods, s.n_avg, s.settle_gap, s.max_drift,
                                   s.band, s.limit_periods, s.floor)
    t0, t1 = (s.n_periods - s.n_avg) * T, s.n_periods * T
    idd = -measure.average(t, w["i(vdd)"], t0, t1)
    m_late = measure.read_meas(log, "p_late")
    if not fig.started:
        # ngspice's own average over [limit, end] must say the same
        if not m_late < s.floor:
            raise measure.MeasureError(f"{pt.tag}: Python finds no start, but ngspice's average "
                                       f"after the limit is {m_late:.3e} A (floor {s.floor:.0e})")
        return StartupResult(pt, Path(run_dir), False, None, math.inf, math.nan, fig.final, idd,
                             None, None, {"late_avg_meas": m_late})
    m_fin = measure.read_meas(log, "p_fin")
    measure.agree(fig.final, m_fin, s.meas_agree, f"{pt.tag} final Iref (python vs .meas)")
    m_prev = measure.read_meas(log, "p_prev")
    if not abs(m_fin - m_prev) <= s.max_drift * abs(m_fin):
        raise measure.NotSettled(f"{pt.tag}: ngspice's final and earlier windows differ by "
                                 f"{abs(m_fin - m_prev) / abs(m_fin):.2%}", m_fin)
    measure.agree(idd, -measure.read_meas(log, "p_vdd"), 1e-2, f"{pt.tag} IDD (python vs .meas)")
    t_m5 = measure.read_meas(log, "p_tset")
    n_ends = measure.read_meas(log, "p_ma_n")
    if not n_ends >= 2 * s.n_periods * s.maxstep_per_period * (1 - 1e-3):
        raise measure.MeasureError(f"{pt.tag}: ngspice's moving average has {n_ends:g} window "
                                   f"ends, fewer than 2 x {s.n_periods} x {s.maxstep_per_period} "
                                   "(one per time point and per time point + window)")
    t_meas = measure.read_meas(log, "p_tset_ma")
    ts, ys = measure.smoothed(t, iref, T / s.smooth_per_period)
    t_py = measure.last_band_exit(ts, ys, fig.final, s.band)
    if not abs(t_meas - t_py) <= CROSS_TOL_PERIODS * T * (1 + 1e-9):
        raise measure.MeasureError(f"{pt.tag}: settling {t_py:.4e} s (Python, T/{s.smooth_per_period} "
                                   f"average of i(viref)) vs {t_meas:.4e} s (ngspice's own average, "
                                   f"last window outside the band): more than "
                                   f"{CROSS_TOL_PERIODS} periods apart")
    branch = {}
    for n in names:
        v = measure.average(t, w[n], t0, t1)
        measure.agree_abs(v, measure.read_meas(log, f"p_{n}"), 1e-2, 1e-15,
                          f"{pt.tag} {n} (python vs .meas)")
        branch[n] = v
    return StartupResult(pt, Path(run_dir), True, fig.periods, t_py, t_meas, fig.final, idd,
                         branch.get("i_m10"), branch.get("i_m11"),
                         {"drift": fig.drift, "late_avg_meas": m_late, "settling_m5_s": t_m5})


def run_point(view: bench.View, pt: bench.Point, run_dir: Path,
              s: StartupSettings = StartupSettings()) -> StartupResult:
    log, used = bench.run_with_fallback(lambda x: deck_text(view, pt, x), s, Path(run_dir),
                                        f"{pt.tag} start-up")
    r = measure_run(Path(run_dir), pt, log, used)
    r.extra["integration"] = bench.integration(used)
    r.extra["n_periods"] = used.n_periods
    return r


# The short form CI runs (the paragraph on CI: "ngspice runs the short form
# of every test bench"): the same deck, stopped after SHORT_PERIODS periods
# (0.8 ms) instead of 205. Its figure stands only when it decides the row
# as the full run would: the reference started (the final window above
# the floor), the final window settled (the same 5-period windows and 0.2 %
# rule), ngspice's own figures agree (measure_run), and the last band exit
# lies at least SHORT_MARGIN periods (0.2 ms) before the end of the run,
# so that the band held over the last 20 periods as well as the settled
# windows. Any other outcome (not started within 0.8 ms, unsettled, a
# late exit, a figure ngspice disagrees with) runs the full 205-period
# bench at that point, whose figure then stands: "not started" is decided
# only there (its rule looks at every period from the row's 2 ms limit).
# Seen on the cell of this issue (runs of the full bench): settling at most
# 0.42 ms (42 periods) over the CI points of both views.
SHORT_PERIODS = 80
SHORT_MARGIN = 20


def short_settings(s: StartupSettings | None = None) -> StartupSettings:
    """The short form of settings s (default: default_settings()). The
    not-started rule's window moves inside the shorter run; a short run
    never decides "not started" (run_point_short)."""
    import dataclasses
    s = s or default_settings()
    return dataclasses.replace(s, n_periods=SHORT_PERIODS,
                               limit_periods=SHORT_PERIODS - s.n_avg)


def short_decides(r: StartupResult, s: StartupSettings) -> bool:
    """A short run's figure stands: started, and its last band exit at
    least SHORT_MARGIN periods before the end of the run."""
    return (isinstance(r, StartupResult) and r.started and math.isfinite(r.settling_s)
            and r.settling_s <= (s.n_periods - SHORT_MARGIN) * s.period * (1 + 1e-9))


def run_point_short(view: bench.View, pt: bench.Point, run_dir: Path,
                    s: StartupSettings = StartupSettings()) -> StartupResult:
    """The short form at one point (s: the full settings; the short run in
    run_dir/short); where it does not decide, the full run in run_dir/full.
    The result's extra["form"] says which run gave the figure, and, after
    a full run, extra["short_outcome"] what the short run gave."""
    run_dir = Path(run_dir)
    ss = short_settings(s)
    try:
        r = run_point(view, pt, run_dir / "short", ss)
    except measure.MeasureError as e:
        r = e
    if short_decides(r, ss):
        r.extra["form"] = f"short ({ss.n_periods} periods)"
        return r
    why = (f"{type(r).__name__}: {r}" if isinstance(r, Exception) else
           "not started within the short run" if not r.started else
           f"last band exit at {r.settling_s * 1e3:.3f} ms, within {SHORT_MARGIN} periods "
           f"of the end")
    full = run_point(view, pt, run_dir / "full", s)
    full.extra["form"] = f"full ({s.n_periods} periods)"
    full.extra["short_outcome"] = why[:300]
    return full


def run_points(view: bench.View, points, root: Path, s: StartupSettings = StartupSettings(),
               jobs: int = 1, short: bool = False) -> dict:
    """{point: StartupResult or the MeasureError it raised}. short=True: the
    short form at each point (run_point_short; s the full settings)."""
    return bench.run_each(run_point_short if short else run_point, view, points, root, s,
                          jobs, "su_")


def worst(results: dict) -> tuple:
    """The longest settling (infinity for a reference that never started)
    over the points that gave a figure, and its point."""
    ok = [(p, r) for p, r in results.items() if isinstance(r, StartupResult)]
    if not ok:
        raise measure.MeasureError("no start-up point gave a figure")
    p, r = max(ok, key=lambda pr: pr[1].settling_s)
    return r.settling_s, p
