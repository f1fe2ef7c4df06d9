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
    if value == 0:
        raise MeasureError("average is zero")
    drift = abs(value - prev) / abs(value)
    if not drift <= max_drift:
        raise NotSettled(f"not settled: the last window ({value:.4e}) and the one "
                         f"{gap} periods before differ by {drift:.2%} "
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
