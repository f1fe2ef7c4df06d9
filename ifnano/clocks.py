"""Phase figures of the two-phase clock from waveforms: the non-overlap of
every pair of edges, and the overlap gate.

The phases drive the transmission gates of block 1 (ifnano/ptat_core.py):
phi1/phi2 the NMOS halves (a switch conducts while its gate is HIGH),
phi1b/phi2b the PMOS halves (conducting while LOW). Each signal is judged on
its own switch's conducting side, at THRESHOLD of VDD:

    an NMOS-side signal (phi1, phi2)   is ACTIVE while v >  THRESHOLD * VDD
    a PMOS-side signal (phi1b, phi2b)  is ACTIVE while v < (1 - THRESHOLD) * VDD

and a phase is active while any of its two signals is.

Edge pairs. "1>2" is phase 1 off -> phase 2 on (in the clock driver, after
clk rises); "2>1" is phase 2 off -> phase 1 on (after clk falls). For an
edge pair X>Y, every crossing INTO active of an incoming signal b (phiY or
phiYb) at t_in is one edge, and for each outgoing signal a (phiX, phiXb):

    a inactive at t_in: t_out = a's last crossing out of active before t_in
    a still active:     t_out = a's first crossing out of active after t_in
    non-overlap = t_in - t_out

(positive: a had let go before b took over; zero or negative: both phases
active at once). Every entry of an incoming signal is judged, not only the
first of a period, so a glitch of a signal into active while the other
phase is on is a negative non-overlap of the edge pair in which that
signal comes on. Crossing times are linear interpolations between samples.

The window is a stated span of whole clock periods (usually the last N
periods of a run). In every period of it, each of the four signals must
enter and leave active at least once; otherwise, and on NaN, a time axis
that does not increase, arrays of unequal length, a window that is not
whole periods or lies outside the waveform, or a crossing the rule needs
that the waveform does not hold, the figures are UNDECIDED: ClockUndecided
is raised (a measure.MeasureError), never a pass.

The overlap gate (overlap_gate): any non-overlap <= 0 fails, naming the
edge pair, the period and the two signals. The design target (ours, not the
specification's; TARGET_NONOVERLAP_S) is judged separately by target_met.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from . import measure

# Each switch's conducting-side threshold, as a fraction of VDD.
THRESHOLD = 0.10
# This project's design target for the least non-overlap (ours; the
# specification states no figure). It gates nothing: printed as met/missed.
TARGET_NONOVERLAP_S = 50e-9

NMOS_SIDE = ("phi1", "phi2")          # active high
PMOS_SIDE = ("phi1b", "phi2b")        # active low
SIGNALS = ("phi1", "phi1b", "phi2", "phi2b")
PHASES = {1: ("phi1", "phi1b"), 2: ("phi2", "phi2b")}
# Edge pairs: key -> (outgoing phase, incoming phase).
EDGE_PAIRS = {"1>2": (1, 2), "2>1": (2, 1)}
EDGE_TEXT = {"1>2": "phase 1 off -> phase 2 on", "2>1": "phase 2 off -> phase 1 on"}
# A window is whole periods when (t1 - t0)/period is within this of an integer.
WHOLE_PERIOD_TOL = 1e-6


class ClockUndecided(measure.MeasureError):
    """The waveforms cannot give a decided non-overlap figure."""


@dataclass(frozen=True)
class Edge:
    """One measured edge: in period `period` (0 = the window's first) of
    edge pair `pair`, `incoming` entered active at t_in, `outgoing` left
    active at t_out; value = t_in - t_out (s)."""
    pair: str
    period: int
    outgoing: str
    incoming: str
    t_out: float
    t_in: float

    @property
    def value(self) -> float:
        return self.t_in - self.t_out

    def describe(self) -> str:
        return (f"{EDGE_TEXT[self.pair]}: {self.outgoing} off -> {self.incoming} on, "
                f"period {self.period} of the window (t_in {self.t_in:.9e} s): "
                f"{self.value * 1e9:.4f} ns")


@dataclass(frozen=True)
class PhaseFigures:
    vdd: float
    period: float
    t0: float
    t1: float
    edges: tuple            # every Edge measured in the window

    @property
    def n_periods(self) -> int:
        return int(round((self.t1 - self.t0) / self.period))

    def least_of(self, pair: str) -> Edge:
        """The least non-overlap of one edge pair (over periods and signal pairs)."""
        got = [e for e in self.edges if e.pair == pair]
        if not got:
            raise ClockUndecided(f"no edge of pair {pair} measured")
        return min(got, key=lambda e: e.value)

    @property
    def least(self) -> Edge:
        """The least non-overlap over both edge pairs."""
        return min((self.least_of(p) for p in EDGE_PAIRS), key=lambda e: e.value)

    def least_by_signals(self) -> dict:
        """{(pair, outgoing, incoming): least non-overlap in s} over the periods."""
        out: dict = {}
        for e in self.edges:
            k = (e.pair, e.outgoing, e.incoming)
            out[k] = min(out.get(k, math.inf), e.value)
        return out


@dataclass(frozen=True)
class Verdict:
    passed: bool
    reason: str
    worst: Edge


def thresholds(vdd: float) -> dict:
    """{signal: (threshold voltage, +1 active above / -1 active below)}."""
    return {**{s: (THRESHOLD * vdd, +1) for s in NMOS_SIDE},
            **{s: ((1.0 - THRESHOLD) * vdd, -1) for s in PMOS_SIDE}}


def _check_inputs(t, waves: dict, vdd: float):
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise ClockUndecided(f"VDD {vdd!r} is not a positive number")
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise ClockUndecided("the time axis has fewer than two samples")
    if not np.all(np.isfinite(t)):
        raise ClockUndecided("the time axis holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ClockUndecided("the time axis does not increase")
    out = {}
    for s in SIGNALS:
        if s not in waves:
            raise ClockUndecided(f"no waveform for {s}")
        v = np.asarray(waves[s], dtype=float)
        if v.shape != t.shape:
            raise ClockUndecided(f"{s}: {v.shape} samples for a time axis of {t.shape}")
        if not np.all(np.isfinite(v)):
            raise ClockUndecided(f"{s} holds NaN or infinity")
        out[s] = v
    return t, out


def crossings(t, v, signal: str, vdd: float):
    """(entries, exits, active at t[0]): the times v crosses into and out of
    its active region (linear interpolation between samples), and whether it
    starts active."""
    level, sense = thresholds(vdd)[signal]
    act = (sense * (np.asarray(v) - level)) > 0
    d = np.diff(act.astype(np.int8))
    idx_in = np.nonzero(d == 1)[0]
    idx_out = np.nonzero(d == -1)[0]

    def at(idx):
        v0, v1 = v[idx], v[idx + 1]
        # a sample exactly at the level counts as inactive, so v1 != v0 here
        return t[idx] + (t[idx + 1] - t[idx]) * (level - v0) / (v1 - v0)

    return at(idx_in), at(idx_out), bool(act[0])


def _active_at(entries, exits, start_active: bool, when: float) -> bool:
    """Whether a signal is active at `when`: its last crossing at or before
    it decides (an entry exactly at `when` counts as active, an exit exactly
    at `when` as done: two signals crossing at the same instant give a
    non-overlap of zero, which fails)."""
    last_in = entries[entries <= when]
    last_out = exits[exits <= when]
    if not len(last_in) and not len(last_out):
        return start_active
    if not len(last_out):
        return True
    if not len(last_in):
        return False
    return last_in[-1] > last_out[-1]


def window_of(t, period: float, n_periods: int, end: float | None = None):
    """(t0, t1): the last n whole periods ending at `end` (default: the
    last whole period boundary of the waveform)."""
    try:
        return measure.period_window(np.asarray(t, float), period, n_periods, end)
    except measure.MeasureError as e:
        raise ClockUndecided(str(e)) from None


def analyse(t, waves: dict, vdd: float, period: float, t0: float, t1: float) -> PhaseFigures:
    """Every edge of both edge pairs in the window [t0, t1] (whole periods
    of length `period`). waves: {"phi1": array, "phi1b": ..., "phi2": ...,
    "phi2b": ...} on the time axis t. Raises ClockUndecided when it cannot
    decide (see the module's docstring)."""
    t, v = _check_inputs(t, waves, vdd)
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise ClockUndecided(f"period {period!r} is not a positive number")
    if not (math.isfinite(t0) and math.isfinite(t1) and t1 > t0):
        raise ClockUndecided(f"empty window {t0!r}..{t1!r}")
    n_f = (t1 - t0) / period
    n = int(round(n_f))
    if n < 1 or abs(n_f - n) > WHOLE_PERIOD_TOL:
        raise ClockUndecided(f"window {t0:.6e}..{t1:.6e} s is {n_f:.6f} periods, not whole periods")
    span = period * 1e-9
    if t0 < t[0] - span or t1 > t[-1] + span:
        raise ClockUndecided(f"window {t0:.6e}..{t1:.6e} s lies outside the waveform "
                             f"({t[0]:.6e}..{t[-1]:.6e} s)")
    cr = {s: crossings(t, v[s], s, vdd) for s in SIGNALS}
    bounds = [t0 + k * period for k in range(n)] + [t1]
    for k in range(n):
        a, b = bounds[k], bounds[k + 1]
        for s in SIGNALS:
            ins, outs, _ = cr[s]
            if not np.any((ins >= a) & (ins < b)):
                raise ClockUndecided(f"{s} does not enter its active region in period {k} "
                                     f"of the window ({a:.6e}..{b:.6e} s)")
            if not np.any((outs >= a) & (outs < b)):
                raise ClockUndecided(f"{s} does not leave its active region in period {k} "
                                     f"of the window ({a:.6e}..{b:.6e} s)")
    edges = []
    for pair, (x, y) in EDGE_PAIRS.items():
        for b_sig in PHASES[y]:
            b_in = cr[b_sig][0]
            for k in range(n):
                lo, hi = bounds[k], bounds[k + 1]
                for tb in b_in[(b_in >= lo) & (b_in < hi)]:
                    for a_sig in PHASES[x]:
                        a_in, a_out, a0 = cr[a_sig]
                        if _active_at(a_in, a_out, a0, tb):
                            later = a_out[a_out > tb]
                            if not len(later):
                                raise ClockUndecided(
                                    f"{a_sig} is active when {b_sig} comes on at {tb:.9e} s and "
                                    f"never leaves its active region afterwards")
                            ta = float(later[0])
                        else:
                            before = a_out[a_out <= tb]
                            if not len(before):
                                raise ClockUndecided(
                                    f"{a_sig}: no crossing out of active before {b_sig} comes on "
                                    f"at {tb:.9e} s (the waveform starts too late)")
                            ta = float(before[-1])
                        edges.append(Edge(pair, k, a_sig, b_sig, ta, float(tb)))
    return PhaseFigures(float(vdd), float(period), float(t0), float(t1), tuple(edges))


def analyse_last(t, waves: dict, vdd: float, period: float, n_periods: int,
                 end: float | None = None) -> PhaseFigures:
    """analyse() over the last n_periods whole periods ending at `end`."""
    t0, t1 = window_of(t, period, n_periods, end)
    return analyse(t, waves, vdd, period, t0, t1)


def overlap_gate(fig: PhaseFigures) -> Verdict:
    """Fails when any measured non-overlap is zero or negative (both phases
    active at once), naming the edge; passes when every one is positive."""
    worst = fig.least
    bad = [e for e in fig.edges if not e.value > 0]
    if bad:
        worst_bad = min(bad, key=lambda e: e.value)
        pairs = sorted({e.pair for e in bad})
        return Verdict(False, f"overlap: {len(bad)} edge(s) with non-overlap <= 0 "
                              f"(edge pairs {', '.join(pairs)}); worst "
                              f"{worst_bad.describe()}", worst_bad)
    return Verdict(True, f"no overlap; least {worst.describe()}", worst)


def target_met(fig: PhaseFigures, target: float = TARGET_NONOVERLAP_S) -> bool:
    """This project's design target: the least non-overlap at least `target`."""
    return fig.least.value >= target


def summary(fig: PhaseFigures) -> dict:
    """The figures as plain values (for JSON): least per edge pair and
    overall, with which signals and period made them."""
    def one(e: Edge) -> dict:
        return {"pair": e.pair, "text": EDGE_TEXT[e.pair], "nonoverlap_s": e.value,
                "outgoing": e.outgoing, "incoming": e.incoming, "period": e.period,
                "t_out": e.t_out, "t_in": e.t_in}
    return {"threshold": THRESHOLD, "vdd": fig.vdd, "window": [fig.t0, fig.t1],
            "n_periods": fig.n_periods,
            "least": one(fig.least),
            "by_pair": {p: one(fig.least_of(p)) for p in EDGE_PAIRS},
            "by_signals": {f"{p} {a}->{b}": v
                           for (p, a, b), v in sorted(fig.least_by_signals().items())}}
