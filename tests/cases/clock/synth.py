"""Synthetic two-phase clock waveforms for the tests of ifnano.clocks and
ifnano.bench_clock (self-written test input, built at test time).

Each signal is piecewise linear: rails 0 and VDD, edges of EDGE seconds,
placed so that the signal crosses its switch's threshold (10 % of VDD: an
NMOS-side signal rising or falling through 0.1 VDD, a PMOS-side one through
0.9 VDD) exactly at the time asked for. The samples hold every corner of
the waveform, so linear interpolation between samples finds the crossing
times exactly (to rounding).

The nominal timing of one period (period k starts at k*T) follows the
bench's input: clk rises at T/4 (phase 1 off, phase 2 on) and falls at
3T/4 (phase 2 off, phase 1 on):

    T/4  + 5 ns   phi1 leaves active      3T/4 + 4 ns   phi2 leaves active
    T/4  + 8 ns   phi1b leaves active     3T/4 + 7 ns   phi2b leaves active
    T/4  + 70 ns  phi2b enters active     3T/4 + 60 ns  phi1 enters active
    T/4  + 100 ns phi2 enters active      3T/4 + 80 ns  phi1b enters active

so the least non-overlap is 62 ns for "1>2" (phi1b -> phi2b) and 53 ns for
"2>1" (phi2b -> phi1). Phase 1 is active at t = 0.
"""
from __future__ import annotations

import numpy as np

T = 10e-6
VDD = 3.3
EDGE = 10e-9
THRESHOLD = 0.10            # the specification of the gate's threshold, retyped here
NMOS = ("phi1", "phi2")
SIGNALS = ("phi1", "phi1b", "phi2", "phi2b")
NOMINAL = {                 # signal -> (exit offset, entry offset) in s from period start
    "phi1": (T / 4 + 5e-9, 3 * T / 4 + 60e-9),
    "phi1b": (T / 4 + 8e-9, 3 * T / 4 + 80e-9),
    "phi2": (3 * T / 4 + 4e-9, T / 4 + 100e-9),
    "phi2b": (3 * T / 4 + 7e-9, T / 4 + 70e-9),
}
START_ACTIVE = {"phi1": True, "phi1b": True, "phi2": False, "phi2b": False}


def events(n_periods: int, changes: dict | None = None) -> dict:
    """{signal: {"exit": [t per period], "entry": [t per period]}};
    changes: {(signal, "exit"|"entry", period): new time}."""
    out = {}
    for s in SIGNALS:
        ex, en = NOMINAL[s]
        out[s] = {"exit": [k * T + ex for k in range(n_periods)],
                  "entry": [k * T + en for k in range(n_periods)]}
    for (s, kind, k), t in (changes or {}).items():
        out[s][kind][k] = t
    return out


def _corners(sig: str, ev: dict, vdd: float, edge: float, t_end: float, active0: bool):
    """Breakpoints (t, v) of one signal."""
    nm = sig in NMOS
    hi_act, lo_act = (vdd, 0.0) if nm else (0.0, vdd)   # active level, inactive level
    pts = [(0.0, hi_act if active0 else lo_act)]
    seq = sorted([(t, "exit") for t in ev["exit"]] + [(t, "entry") for t in ev["entry"]])
    a = THRESHOLD
    for t, kind in seq:
        # fraction of the edge before the crossing: the threshold sits a
        # tenth of the swing from the inactive level
        before = a * edge if kind == "entry" else (1 - a) * edge
        start, stop = t - before, t - before + edge
        v0, v1 = (lo_act, hi_act) if kind == "entry" else (hi_act, lo_act)
        if start <= pts[-1][0]:
            raise ValueError(f"{sig}: edges at {t} overlap the previous one")
        pts += [(start, v0), (stop, v1)]
    if pts[-1][0] < t_end:
        pts.append((t_end, pts[-1][1]))
    return pts


def waves(n_periods: int, changes: dict | None = None, vdd: float = VDD, edge: float = EDGE,
          per_period: int = 200, ev: dict | None = None, start: dict | None = None):
    """(t, {signal: v}) over n_periods periods; start: {signal: active at
    t = 0}, default START_ACTIVE."""
    ev = ev or events(n_periods, changes)
    start = {**START_ACTIVE, **(start or {})}
    t_end = n_periods * T
    corners = {s: _corners(s, ev[s], vdd, edge, t_end, start[s]) for s in SIGNALS}
    grid = np.linspace(0.0, t_end, n_periods * per_period + 1)
    t = np.unique(np.concatenate([grid] + [np.array([c[0] for c in corners[s]]) for s in SIGNALS]))
    t = t[(t >= 0) & (t <= t_end)]
    out = {}
    for s in SIGNALS:
        ct = np.array([c[0] for c in corners[s]])
        cv = np.array([c[1] for c in corners[s]])
        out[s] = np.interp(t, ct, cv)
    return t, out


def write_wrdata(path, t, w: dict, columns: list, fill: dict | None = None) -> None:
    """A wrdata file (wr_singlescale, wr_vecnames): time and the columns;
    `fill` gives constant columns (name -> value) for vectors w does not
    hold (v(phi1) is read from w["phi1"])."""
    fill = fill or {}
    cols = []
    for c in columns:
        key = c[2:-1] if c.startswith("v(") and c[2:-1] in w else None
        cols.append(w[key] if key else np.full_like(t, fill[c]))
    with open(path, "w") as f:
        f.write(" ".join(["time"] + list(columns)) + "\n")
        for i in range(len(t)):
            f.write(" ".join(f"{x:.15e}" for x in [t[i]] + [c[i] for c in cols]) + "\n")
