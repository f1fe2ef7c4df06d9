"""Measurements on transient output: period averages, ripple, settling check.

ngspice has no periodic steady-state analysis, so (statement of work, the
paragraph after the work items) average current and ripple come from .tran
over whole clock periods after settling, computed here in Python, and are
cross-checked against .meas integrals written by the same run.

Every function raises MeasureError when it cannot decide; a caller never
turns that into a pass.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """The waveform or report cannot give a decided figure."""


class NotSettled(MeasureError):
    """The average still moves: undecided. Carries the last window's value,
    which a fault test may read (it is never judged as a passing figure)."""

    def __init__(self, msg: str, value: float):
        super().__init__(msg)
        self.value = value


def read_wrdata(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """Read an ngspice `wrdata` file written with wr_singlescale and
    wr_vecnames: a header line, then one time column and one per vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"waveform file {path} is empty or truncated")
    header = lines[0].split()
    want = ["time"] + [n.lower() for n in names]
    if [h.lower() for h in header] != want:
        raise MeasureError(f"{path}: header {header} is not {want}")
    rows = []
    for k, line in enumerate(lines[1:], start=2):
        parts = line.split()
        if len(parts) != len(want):
            raise MeasureError(f"{path}:{k}: unparsed line {line!r}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            raise MeasureError(f"{path}:{k}: unparsed line {line!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    out = {"time": t}
    for i, n in enumerate(names, start=1):
        out[n] = data[:, i]
    return out


def read_wrdata_columns(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """Like read_wrdata, for a file whose columns are named in its header
    (time first): every column is read, and each of `names` must be among
    them (a name twice is an error too)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    with open(path) as f:
        header = f.readline().split()
    low = [h.lower() for h in header]
    if not low or low[0] != "time" or len(set(low)) != len(low):
        raise MeasureError(f"{path}: header {header} does not start with time or repeats a name")
    missing = [n for n in names if n.lower() not in low]
    if missing:
        raise MeasureError(f"{path}: header {header} has no {missing}")
    w = read_wrdata(path, header[1:])
    return {("time" if k == "time" else k): v for k, v in w.items()}


_MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_meas(log_text: str, name: str) -> float:
    """The value of one `print NAME` line from an ngspice log."""
    found = []
    for line in log_text.splitlines():
        m = _MEAS.match(line)
        if m and m.group(1).lower() == name.lower():
            try:
                found.append(float(m.group(2)))
            except ValueError:
                # e.g. "1.0.0e-12": the pattern's characters, not a number
                raise MeasureError(f"measure {name!r}: unparsed line {line!r}") from None
    if len(found) != 1:
        raise MeasureError(f"measure {name!r}: found {len(found)} values in log")
    if not math.isfinite(found[0]):
        raise MeasureError(f"measure {name!r} is not finite")
    return found[0]


def period_window(t: np.ndarray, period: float, n_periods: int, end: float | None = None):
    """(t0, t1): the last n whole clock periods ending at `end` (default the
    last whole period boundary in the waveform)."""
    if n_periods < 1:
        raise MeasureError("need at least one period")
    last = t[-1] if end is None else end
    k_end = math.floor(last / period + 1e-9)
    t1 = k_end * period
    t0 = t1 - n_periods * period
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasureError(f"window {t0:.3e}..{t1:.3e} s is outside the waveform")
    return t0, t1


def average(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Time average of y over [t0, t1] by the trapezoid rule, with the end
    points interpolated (so the window is exact, not snapped to samples)."""
    if not (t1 > t0):
        raise MeasureError("empty averaging window")
    inside = (t > t0) & (t < t1)
    if inside.sum() < 8:
        raise MeasureError(f"only {int(inside.sum())} samples in the window")
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt) / (t1 - t0))


def ripple_pp(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Peak-to-peak of y over [t0, t1] divided by its mean (a fraction)."""
    inside = (t >= t0) & (t <= t1)
    if inside.sum() < 8:
        raise MeasureError("too few samples for ripple")
    mean = average(t, y, t0, t1)
    if mean == 0:
        raise MeasureError("zero mean: ripple undefined")
    seg = y[inside]
    return float((seg.max() - seg.min()) / abs(mean))


def moving_average(t: np.ndarray, y: np.ndarray, window: float, at: np.ndarray) -> np.ndarray:
    """The average of y over [a - window, a] for each time a in `at`
    (trapezoid rule on the samples, the window's ends interpolated: the
    exact average of the piecewise-linear waveform)."""
    t, y, at = np.asarray(t, float), np.asarray(y, float), np.asarray(at, float)
    if not window > 0:
        raise MeasureError("the moving average needs a positive window")
    if at.min() - window < t[0] - 1e-15 or at.max() > t[-1] + 1e-15:
        raise MeasureError("the moving average's window runs outside the waveform")
    c = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))

    def integral(x):
        k = np.clip(np.searchsorted(t, x, side="right") - 1, 0, len(t) - 2)
        h = x - t[k]
        slope = (y[k + 1] - y[k]) / (t[k + 1] - t[k])
        return c[k] + h * (y[k] + 0.5 * slope * h)

    return (integral(at) - integral(at - window)) / window


def ripple_smoothed(t: np.ndarray, y: np.ndarray, t0: float, t1: float, window: float,
                    per_window: int = 50) -> float:
    """Peak-to-peak over [t0, t1] of y after a moving average over
    `window` (moving_average, evaluated every window/per_window, at every
    sample inside the span and at every sample time + window inside it),
    divided by y's mean over [t0, t1]. The average of the piecewise-linear
    waveform is a quadratic between those times (smoothed()): its
    extremes lie on them, where the window's leading or trailing end
    passes a sample. Without the sample times + window, a current pulse
    shorter than window/per_window (a few ns at the clock edges) was read
    low: at mos_tt/cap_typ, 27 C, 3.3 V on the R/C-extracted cell 0.95 %
    p-p instead of 1.16 %."""
    inside = (t >= t0) & (t <= t1)
    if inside.sum() < 8:
        raise MeasureError("too few samples for ripple")
    if not (window > 0 and window < (t1 - t0)):
        raise MeasureError(f"averaging window {window:g} s does not fit the span")
    n = int(math.ceil((t1 - t0) / window * per_window))
    shifted = t + window
    at = np.union1d(np.union1d(np.linspace(t0, t1, n + 1), t[inside]),
                    shifted[(shifted >= t0) & (shifted <= t1)])
    ma = moving_average(t, y, window, at)
    mean = average(t, y, t0, t1)
    if mean == 0:
        raise MeasureError("zero mean: ripple undefined")
    return float((ma.max() - ma.min()) / abs(mean))


def smoothed(t: np.ndarray, y: np.ndarray, window: float) -> tuple[np.ndarray, np.ndarray]:
    """(times, values): y's moving average over `window`, from t[0] +
    window on, at every sample time and every sample time + window (where
    the average of the piecewise-linear waveform changes its form: between
    two of them it is a quadratic, read as a straight line). The events
    benches read their band exits on it: gear's one-sample spikes at the
    clock edges are not the output."""
    t = np.asarray(t, float)
    at = np.union1d(t, t + window)
    at = at[(at >= t[0] + window) & (at <= t[-1])]
    if len(at) < 2:
        raise MeasureError("the waveform is shorter than the averaging window")
    return at, moving_average(t, y, window, at)


@dataclass(frozen=True)
class Settled:
    value: float        # average over the last window
    previous: float     # average over the window before it
    drift: float        # |value - previous| / |value|


def settled_average(t, y, period: float, n_periods: int, max_drift: float,
                    gap_periods: int | None = None) -> Settled:
    """Average over the last n whole periods, and check that it has settled:
    the same-length window ending gap_periods earlier (default: the window
    just before) must agree within max_drift (relative). An unsettled run
    raises: its figure is undecided, not a pass."""
    t0, t1 = period_window(t, period, n_periods)
    value = average(t, y, t0, t1)
    gap = n_periods if gap_periods is None else gap_periods
    if gap < n_periods:
        raise MeasureError("the earlier window must not overlap the last one")
    p1 = t1 - gap * period
    prev = average(t, y, p1 - n_periods * period, p1)
    return _settled(value, prev, max_drift, f"the last window ({value:.4e}) and the one "
                                            f"{gap} periods before")


def _settled(value: float, prev: float, max_drift: float, what: str) -> "Settled":
    """Two window averages that must agree within max_drift (relative)."""
    if value == 0:
        raise MeasureError("average is zero")
    drift = abs(value - prev) / abs(value)
    if not drift <= max_drift:
        raise NotSettled(f"not settled: {what} differ by {drift:.2%} "
                         f"(limit {max_drift:.2%})", value)
    return Settled(value, prev, drift)


def agree(a: float, b: float, rel: float, what: str) -> None:
    """Raise unless two independent computations of a figure agree."""
    if not (math.isfinite(a) and math.isfinite(b)):
        raise MeasureError(f"{what}: non-finite values {a}, {b}")
    scale = max(abs(a), abs(b))
    if scale == 0 or abs(a - b) / scale > rel:
        raise MeasureError(f"{what}: {a:.6e} and {b:.6e} disagree by more than {rel:.2%}")


def ratio(hot: float, cold: float) -> float:
    """I(125 °C)/I(-40 °C): the hot value over the cold one."""
    if cold <= 0 or hot <= 0:
        raise MeasureError(f"ratio of non-positive currents {hot}, {cold}")
    return hot / cold


def line_sensitivity(i_lo: float, i_hi: float, v_lo: float, v_hi: float, i_nom: float) -> float:
    """|I(v_hi) - I(v_lo)| / I_nom / (v_hi - v_lo), as a fraction per volt."""
    if not v_hi > v_lo or i_nom <= 0:
        raise MeasureError("bad line-sensitivity inputs")
    return abs(i_hi - i_lo) / i_nom / (v_hi - v_lo)


def vt(temp_c: float) -> float:
    """Thermal voltage kT/q in volts."""
    k, q = 1.380649e-23, 1.602176634e-19
    return k * (temp_c + 273.15) / q


def ideal_ptat_ratio(t_hot_c: float = 125.0, t_cold_c: float = -40.0) -> float:
    """The ideal-VT ratio, (273.15+125)/(273.15-40) = 398.15/233.15."""
    return (t_hot_c + 273.15) / (t_cold_c + 273.15)


# ---------------------------------------------------------------- events
# Start-up and supply steps: figures in whole clock periods (counts), never
# in wall-clock time of the simulator.
def period_averages(t, y, period: float, k0: int, k1: int) -> np.ndarray:
    """Averages of y over the clock periods k0 .. k1-1 (period k is
    [k T, (k+1) T])."""
    if not (0 <= k0 < k1):
        raise MeasureError(f"bad period range {k0}..{k1}")
    # ngspice's first point after a `uic` start is its first step (1 ns),
    # not 0: a start up to 1/1000 period late is accepted (the average then
    # holds the first value over it).
    if k1 * period > t[-1] * (1 + 1e-9) or k0 * period < t[0] - 1e-3 * period:
        raise MeasureError(f"periods {k0}..{k1} are outside the waveform (ends {t[-1]:.4e} s)")
    return np.array([average(t, y, k * period, (k + 1) * period) for k in range(k0, k1)])


def window_settled(t, y, period: float, k_end: int, n_avg: int, gap: int,
                   max_drift: float) -> Settled:
    """The average over the n_avg periods ending at period boundary k_end,
    and the same-length window ending `gap` periods earlier: they must agree
    within max_drift (relative), else NotSettled (undecided)."""
    if gap < n_avg:
        raise MeasureError("the earlier window must not overlap the last one")
    if k_end - gap - n_avg < 0:
        raise MeasureError("the earlier window starts before the waveform")
    value = average(t, y, (k_end - n_avg) * period, k_end * period)
    prev = average(t, y, (k_end - gap - n_avg) * period, (k_end - gap) * period)
    return _settled(value, prev, max_drift, f"the window ending at period {k_end} "
                                            f"({value:.4e}) and the one {gap} periods before")


def periods_to_settle(avgs: np.ndarray, final: float, band: float) -> int:
    """How many periods from the first of `avgs` until every later period
    average lies within band (relative) of final: the index of the last
    period outside, plus one; 0 when none is outside."""
    if final == 0 or not math.isfinite(final):
        raise MeasureError(f"settled value {final!r} cannot define a band")
    outside = np.nonzero(np.abs(np.asarray(avgs) / final - 1.0) > band)[0]
    return int(outside[-1]) + 1 if len(outside) else 0


def last_band_exit(t, y, final: float, band: float, t_from: float = 0.0,
                   t_to: float | None = None) -> float:
    """The last time in [t_from, t_to) at which the instantaneous y is
    outside the band (relative) around final, interpolated linearly to the
    band edge between the samples on either side: the time from which y
    stays within the band. t_from when y never leaves the band in the span.
    Raises when y is outside the band at the span's end (it never settles)."""
    if final == 0 or not math.isfinite(final):
        raise MeasureError(f"settled value {final!r} cannot define a band")
    t, y = np.asarray(t, float), np.asarray(y, float)
    m = (t >= t_from) & (t < (np.inf if t_to is None else t_to))
    t, y = t[m], y[m]
    if len(t) < 2:
        raise MeasureError("fewer than two samples after the step")
    dev = np.abs(y / final - 1.0)
    out = np.nonzero(dev > band)[0]
    if not len(out):
        return float(t_from)
    k = int(out[-1])
    if k == len(t) - 1:
        raise MeasureError("the waveform ends outside the band")
    d0, d1 = dev[k], dev[k + 1]
    return float(t[k] + (t[k + 1] - t[k]) * (d0 - band) / (d0 - d1))


@dataclass(frozen=True)
class StartupFigure:
    started: bool
    periods: int | None    # periods from the start of the ramp; None when not started
    final: float           # A, the final window's average (Iref)
    drift: float           # the settling check's relative difference (nan if not started)

    def time(self, period: float) -> float:
        """Settling time in seconds: infinity when the reference never started."""
        return math.inf if not self.started else self.periods * period


def startup_settling(t, y, period: float, n_periods: int, n_avg: int, gap: int,
                     max_drift: float, band: float, limit_periods: int,
                     floor: float) -> StartupFigure:
    """Settling of a start-up run from the start of the supply ramp (t = 0):

    * not started (a decided, failing figure): every period average from
      period `limit_periods` (the row's limit, in periods) to the end lies
      below `floor`;
    * else the final n_avg periods must be settled (window_settled, else
      NotSettled: undecided), and the figure is the number of periods until
      every period average stays within `band` of that final value."""
    if not (0 < limit_periods < n_periods):
        raise MeasureError("the limit must lie inside the run")
    late = period_averages(t, y, period, limit_periods, n_periods)
    if np.all(late < floor):
        return StartupFigure(False, None, float(late[-n_avg:].mean()), math.nan)
    st = window_settled(t, y, period, n_periods, n_avg, gap, max_drift)
    avgs = period_averages(t, y, period, 0, n_periods)
    return StartupFigure(True, periods_to_settle(avgs, st.value, band), st.value, st.drift)


def agree_abs(a: float, b: float, rel: float, ab: float, what: str) -> None:
    """Like agree(), with an absolute floor for figures near zero (leakage)."""
    if not (math.isfinite(a) and math.isfinite(b)):
        raise MeasureError(f"{what}: non-finite values {a}, {b}")
    if abs(a - b) > rel * max(abs(a), abs(b)) + ab:
        raise MeasureError(f"{what}: {a:.6e} and {b:.6e} disagree by more than "
                           f"{rel:.2%} + {ab:g}")
