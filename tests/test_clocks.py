"""ifnano.clocks on synthetic waveforms (tests/cases/clock/synth.py): the
clean case passes; for each edge pair and each signal one planted case
just past the limit fails naming that edge, while the same case just
inside passes; the design target each side of 50 ns; least values in both
orders; and every way of being undecided raises."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from ifnano import clocks
from ifnano.clocks import ClockUndecided

_spec = importlib.util.spec_from_file_location(
    "clock_synth", Path(__file__).parent / "cases" / "clock" / "synth.py")
synth = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(synth)

T, VDD = synth.T, synth.VDD
PS = 1e-12
N = 4                  # periods in the waveform
WIN = 3                # the last 3 are judged: every crossing has one before it
PLANT = 2              # the period (of the waveform) that holds the planted edge


def figures(changes=None, n=N, win=WIN, **kw):
    t, w = synth.waves(n, changes, **kw)
    return clocks.analyse_last(t, w, kw.get("vdd", VDD), T, win)


def nominal(sig, kind, k):
    return synth.events(N)[sig][kind][k]


def test_threshold_is_ten_percent():
    assert clocks.THRESHOLD == synth.THRESHOLD == 0.10
    th = clocks.thresholds(3.3)
    assert th["phi1"] == (pytest.approx(0.33), 1) and th["phi2"] == (pytest.approx(0.33), 1)
    assert th["phi1b"] == (pytest.approx(2.97), -1) and th["phi2b"] == (pytest.approx(2.97), -1)


def test_clean_case_passes_with_the_nominal_figures():
    fig = figures()
    v = clocks.overlap_gate(fig)
    assert v.passed, v.reason
    assert fig.n_periods == WIN
    a = fig.least_of("1>2")
    assert (a.outgoing, a.incoming) == ("phi1b", "phi2b")
    assert a.value == pytest.approx(62e-9, abs=1e-15)
    b = fig.least_of("2>1")
    assert (b.outgoing, b.incoming) == ("phi2b", "phi1")
    assert b.value == pytest.approx(53e-9, abs=1e-15)
    assert fig.least == b
    # every signal pair of both edge pairs in every period: 2 x 4 x 3
    assert len(fig.edges) == 2 * 4 * WIN
    by = fig.least_by_signals()
    assert by[("1>2", "phi1", "phi2")] == pytest.approx(95e-9, abs=1e-15)
    assert by[("2>1", "phi2", "phi1b")] == pytest.approx(76e-9, abs=1e-15)


# The planted cases: (edge pair, moved signal, which crossing, the crossing
# of the other phase it is put against). Outgoing signals leave late (their
# exit moved past the earliest entry of the incoming phase); incoming ones
# come on early (their entry moved before the latest exit of the outgoing
# phase).
PLANTS = [
    ("1>2", "phi1", "exit", ("phi2b", "entry"), ("phi1", "phi2b")),
    ("1>2", "phi1b", "exit", ("phi2b", "entry"), ("phi1b", "phi2b")),
    ("1>2", "phi2", "entry", ("phi1b", "exit"), ("phi1b", "phi2")),
    ("1>2", "phi2b", "entry", ("phi1b", "exit"), ("phi1b", "phi2b")),
    ("2>1", "phi2", "exit", ("phi1", "entry"), ("phi2", "phi1")),
    ("2>1", "phi2b", "exit", ("phi1", "entry"), ("phi2b", "phi1")),
    ("2>1", "phi1", "entry", ("phi2b", "exit"), ("phi2b", "phi1")),
    ("2>1", "phi1b", "entry", ("phi2b", "exit"), ("phi2b", "phi1b")),
]


def planted(sig, kind, other, gap):
    """Move one crossing of one signal in period PLANT so that the pair's
    non-overlap is `gap` (negative: overlap)."""
    ref = nominal(other[0], other[1], PLANT)
    t = ref - gap if kind == "exit" else ref + gap
    return {(sig, kind, PLANT): t}


@pytest.mark.parametrize("pair,sig,kind,other,names", PLANTS,
                         ids=[f"{p[0]}-{p[1]}-{p[2]}" for p in PLANTS])
@pytest.mark.parametrize("gap", [-PS, 0.0])
def test_single_edge_just_past_fails_naming_it(pair, sig, kind, other, names, gap):
    fig = figures(planted(sig, kind, other, gap))
    v = clocks.overlap_gate(fig)
    assert not v.passed
    assert v.reason.startswith("overlap")
    w = v.worst
    assert (w.pair, w.outgoing, w.incoming) == (pair, *names)
    assert w.period == PLANT - (N - WIN)
    assert w.value == pytest.approx(gap, abs=1e-16)
    # only that edge: every failing edge is of that pair, period and signal
    bad = [e for e in fig.edges if e.value <= 0]
    assert bad and all(e.pair == pair and e.period == w.period and sig in (e.outgoing, e.incoming)
                       for e in bad)
    # the other edge pair is untouched
    other_pair = "2>1" if pair == "1>2" else "1>2"
    assert fig.least_of(other_pair).value > 50e-9


@pytest.mark.parametrize("pair,sig,kind,other,names", PLANTS,
                         ids=[f"{p[0]}-{p[1]}-{p[2]}" for p in PLANTS])
def test_single_edge_just_inside_passes(pair, sig, kind, other, names):
    fig = figures(planted(sig, kind, other, +PS))
    v = clocks.overlap_gate(fig)
    assert v.passed, v.reason
    assert (v.worst.pair, v.worst.outgoing, v.worst.incoming) == (pair, *names)
    assert v.worst.value == pytest.approx(PS, abs=1e-16)


def test_overlap_far_past_the_edge_is_measured_negative():
    """phi1 leaving 500 ns after phi2b came on: -430 ns (from phi2b's entry
    to phi1's exit), not the positive gap to phi1's previous exit."""
    fig = figures({("phi1", "exit", PLANT): nominal("phi2b", "entry", PLANT) + 430e-9})
    e = fig.least_of("1>2")
    assert (e.outgoing, e.incoming) == ("phi1", "phi2b")
    assert e.value == pytest.approx(-430e-9, abs=1e-15)
    assert not clocks.overlap_gate(fig).passed


def test_glitch_into_active_during_the_other_phase_fails():
    """phi2b dips below 90 % VDD for 20 ns in the middle of phase 1 (a
    glitch, both phases active): the entry is judged as a 1>2 edge and
    fails, though every nominal edge keeps its gap."""
    ev = synth.events(N)
    mid = PLANT * T + 0.1 * T
    ev["phi2b"]["entry"].append(mid)
    ev["phi2b"]["exit"].append(mid + 20e-9)
    t, w = synth.waves(N, ev=ev)
    fig = clocks.analyse_last(t, w, VDD, T, WIN)
    v = clocks.overlap_gate(fig)
    assert not v.passed
    assert v.worst.pair == "1>2" and v.worst.incoming == "phi2b"
    assert v.worst.t_in == pytest.approx(mid, abs=1e-15)


# ------------------------------------------------------------ the target
@pytest.mark.parametrize("gap,met", [(49.9e-9, False), (50.1e-9, True)])
@pytest.mark.parametrize("pair,sig,kind,other,names", [PLANTS[3], PLANTS[6]],
                         ids=["1>2", "2>1"])
def test_design_target_each_side(gap, met, pair, sig, kind, other, names):
    fig = figures(planted(sig, kind, other, gap))
    assert clocks.overlap_gate(fig).passed            # the gate is not the target
    assert clocks.target_met(fig) is met
    assert clocks.TARGET_NONOVERLAP_S == 50e-9


# ------------------------------------------------------------ min/max order
@pytest.mark.parametrize("first,second", [(55e-9, 52e-9), (52e-9, 55e-9)])
def test_least_over_periods_either_order(first, second):
    """Unequal non-overlaps in two periods, in both orders: the least is
    the smaller, in the period that holds it."""
    ch = {("phi1", "entry", 2): nominal("phi2b", "exit", 2) + first,
          ("phi1", "entry", 3): nominal("phi2b", "exit", 3) + second}
    fig = figures(ch)
    e = fig.least_of("2>1")
    assert e.value == pytest.approx(min(first, second), abs=1e-15)
    assert e.period == (2 if first < second else 3) - (N - WIN)
    assert fig.least_by_signals()[("2>1", "phi2b", "phi1")] == pytest.approx(52e-9, abs=1e-15)


@pytest.mark.parametrize("g12,g21", [(30e-9, 45e-9), (45e-9, 30e-9)])
def test_least_over_edge_pairs_either_order(g12, g21):
    ch = {("phi2b", "entry", 2): nominal("phi1b", "exit", 2) + g12,
          ("phi1", "entry", 2): nominal("phi2b", "exit", 2) + g21}
    fig = figures(ch)
    assert fig.least.value == pytest.approx(min(g12, g21), abs=1e-15)
    assert fig.least.pair == ("1>2" if g12 < g21 else "2>1")
    assert fig.least_of("1>2").value == pytest.approx(g12, abs=1e-15)
    assert fig.least_of("2>1").value == pytest.approx(g21, abs=1e-15)


@pytest.mark.parametrize("order", [0, 1])
def test_overlap_gate_names_the_worst_failing_edge_in_either_order(order):
    """Two failing edges of unequal overlap (3 ns at a 1>2 edge in the
    window's first period, 40 ns at a 2>1 edge in its second) and a
    passing one, in both orders: the verdict names the 40 ns one, and its
    reason says so."""
    shallow = clocks.Edge("1>2", 0, "phi1b", "phi2b", 0.5 * T, 0.5 * T - 3e-9)
    deep = clocks.Edge("2>1", 1, "phi2b", "phi1", 2 * T, 2 * T - 40e-9)
    good = clocks.Edge("1>2", 1, "phi1b", "phi2b", 1.5 * T, 1.5 * T + 60e-9)
    edges = (shallow, deep, good) if order == 0 else (good, deep, shallow)
    v = clocks.overlap_gate(clocks.PhaseFigures(VDD, T, 0.0, 2 * T, edges))
    assert not v.passed
    assert v.worst == deep and v.worst.value == pytest.approx(-40e-9, abs=1e-15)
    assert v.reason.startswith("overlap: 2 edge(s)") and v.reason.endswith(deep.describe())


def test_summary_names_the_least():
    s = clocks.summary(figures())
    assert s["least"]["pair"] == "2>1" and s["least"]["incoming"] == "phi1"
    assert s["by_pair"]["1>2"]["nonoverlap_s"] == pytest.approx(62e-9, abs=1e-15)
    assert s["threshold"] == 0.10 and s["n_periods"] == WIN


# ------------------------------------------------------------ undecided
def _wave():
    return synth.waves(N)


def test_signal_that_never_switches_is_undecided():
    t, w = _wave()
    w["phi2"] = np.zeros_like(t)
    with pytest.raises(ClockUndecided, match="phi2 does not enter"):
        clocks.analyse_last(t, w, VDD, T, WIN)


def test_signal_that_never_leaves_active_is_undecided():
    t, w = _wave()
    w["phi2b"] = np.zeros_like(t)        # PMOS side held low: always active
    with pytest.raises(ClockUndecided, match="phi2b does not"):
        clocks.analyse_last(t, w, VDD, T, WIN)


def test_missing_crossing_in_one_period_is_undecided():
    """phi1 stays on through one period (its exit and next entry removed):
    that period has no exit of phi1."""
    ev = synth.events(N)
    del ev["phi1"]["exit"][PLANT]
    del ev["phi1"]["entry"][PLANT]
    t, w = synth.waves(N, ev=ev)
    with pytest.raises(ClockUndecided, match="phi1 does not"):
        clocks.analyse_last(t, w, VDD, T, WIN)


def test_nan_is_undecided():
    t, w = _wave()
    w["phi1b"][len(t) // 2] = math.nan
    with pytest.raises(ClockUndecided, match="NaN"):
        clocks.analyse_last(t, w, VDD, T, WIN)
    t, w = _wave()
    t = t.copy()
    t[5] = math.nan
    with pytest.raises(ClockUndecided):
        clocks.analyse_last(t, w, VDD, T, WIN)


def test_time_that_does_not_increase_is_undecided():
    t, w = _wave()
    t = t.copy()
    t[10] = t[9]
    with pytest.raises(ClockUndecided, match="does not increase"):
        clocks.analyse(t, w, VDD, T, T, 4 * T)


@pytest.mark.parametrize("t0,t1", [(T, 3.5 * T), (0.5 * T, 2 * T), (T, T), (2 * T, T),
                                   (T, 5 * T), (-T, 2 * T)])
def test_window_not_whole_periods_or_outside_is_undecided(t0, t1):
    t, w = _wave()
    with pytest.raises(ClockUndecided):
        clocks.analyse(t, w, VDD, T, t0, t1)


def test_window_of_whole_periods_not_at_zero_is_decided():
    t, w = _wave()
    fig = clocks.analyse(t, w, VDD, T, T, 3 * T)
    assert fig.n_periods == 2 and clocks.overlap_gate(fig).passed


def test_waveform_starting_too_late_is_undecided():
    """phi1 starts inactive and comes on (0.5 T) and off (0.6 T) only after
    phase 2's first entry: the exit of phi1 before that entry, which the
    rule needs, is not in the waveform."""
    ev = synth.events(N)
    ev["phi1"]["entry"] = [0.5 * T] + ev["phi1"]["entry"]
    ev["phi1"]["exit"] = [0.6 * T] + ev["phi1"]["exit"][1:]
    t, w = synth.waves(N, ev=ev, start={"phi1": False})
    with pytest.raises(ClockUndecided, match="starts too late"):
        clocks.analyse(t, w, VDD, T, 0.0, T)


def test_outgoing_that_never_leaves_after_overlap_is_undecided():
    """phi2b comes on again at 3.9 T while phi1 is on, and the waveform
    ends before phi1 leaves: the exit the rule needs is beyond its end."""
    ev = synth.events(N)
    ev["phi2b"]["entry"].append((N - 0.1) * T)
    ev["phi2b"]["exit"].append(N * T + 1e-6)
    t, w = synth.waves(N, ev=ev)
    with pytest.raises(ClockUndecided, match="never leaves"):
        clocks.analyse_last(t, w, VDD, T, 1)


@pytest.mark.parametrize("bad", [
    lambda t, w: (t, {k: v for k, v in w.items() if k != "phi2b"}),     # removed
    lambda t, w: (t, {**w, "phi1": w["phi1"][:-1]}),                    # length
    lambda t, w: (t[:1], {k: v[:1] for k, v in w.items()}),              # one sample
])
def test_removed_or_garbled_input_is_undecided(bad):
    t, w = bad(*_wave())
    with pytest.raises(ClockUndecided):
        clocks.analyse(t, w, VDD, T, T, 3 * T)


@pytest.mark.parametrize("vdd", [0.0, -3.3, math.nan, math.inf])
def test_bad_vdd_is_undecided(vdd):
    t, w = _wave()
    with pytest.raises(ClockUndecided):
        clocks.analyse_last(t, w, vdd, T, WIN)


@pytest.mark.parametrize("period", [0.0, -T, math.nan])
def test_bad_period_is_undecided(period):
    t, w = _wave()
    with pytest.raises(ClockUndecided):
        clocks.analyse(t, w, VDD, period, T, 3 * T)


def test_threshold_follows_vdd():
    """At 2.0 V the same timing is read at 0.2/1.8 V: the figures do not
    change with the supply."""
    a = figures(vdd=2.0)
    b = figures()
    assert a.least.value == pytest.approx(b.least.value, abs=1e-15)
    # judged against a wrong VDD (3.3 V levels on a 2.0 V wave) the PMOS
    # side never leaves active: undecided, not a pass
    t, w = synth.waves(N, vdd=2.0)
    with pytest.raises(ClockUndecided):
        clocks.analyse_last(t, w, 3.3, T, WIN)
