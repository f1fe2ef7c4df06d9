"""Circuit faults from the statement of work's Proof list, as patches
applied to a copy of the sources (tests/faults/*.patch), each run from the
state its row names and judged on decided figures: M2:M1 = 1 and the
start-up pull-up at the typical corner (FAULT_CORNERS; the statement names
no corner for them, and the patched M2:M1 run alone takes minutes of a
core, see below), the ripple capacitor at -40 °C/3.6 V at each of the
three corners (RIPPLE_POINTS). The good design runs with the same settings at the same points as
the control: it must give decided figures that pass the row, so that only
the patch differs (for the ripple capacitor these are the main job's own
steady-state runs of the schematic, the same bench and settings). A crashed, early-stopped, timed-out or
undecided run is not a catch: the fault is then recorded as not caught.

The benches are the product's (ifnano.bench, ifnano.bench_startup: the cell
ptat_ref with its own clock driver, one external clock on clk, gear at
reltol 1e-4 with the benches' fallbacks); only the netlist comes from the
patched copy. At most IFNANO_FAULT_JOBS ngspice runs at once (default:
conftest.jobs()).

- M2:M1 set to 1 ("Iref must fall below 4 nA"): the steady-state bench
  from its .ic near the operating point, run for 120 clock periods
  (1.2 ms), at 27 °C and 3.3 V. With M2 equal to M1 the loop has no PTAT
  voltage and its only equilibrium is the zero-current state, towards which
  the reference decays ever more slowly: the bench's relative settling
  rule cannot decide such a decay in any run length CI can afford (a 3 ms
  run took 100-140 s of one core here where ngspice finished at its first
  try; the patched cell at mos_tt and mos_ff ended on "timestep too small"
  at the first two tries of the bench's fallbacks and finished at the
  third, some 520 s in all). In the 3 ms run of the patched cell at the
  typical corner (a CI run of this test before its run was cut to
  1.2 ms) the period average was 5.08 nA in the first period, 2.13 nA at
  0.1 ms, 1.41 nA at 0.2 ms, 0.57 nA at 1 ms and 0.32 nA at 3 ms: below
  4 nA within a few periods, so the last 1 ms of a 1.2 ms run decides
  it. The fault's figure (the last 10-period
  window's average) is decided on the row's own scale by decide_decay: the
  run reached its stop time; each of the last five 10-period window
  averages is not above the one before it (the reference still falls
  towards zero, it does not rise back towards an operating point); the
  .meas integral over the last window agrees with Python's average within
  the bench's meas_agree; and every sample of the last 1 ms (100 periods)
  is below 4 nA. Caught when decided (the figure is then below 4 nA and
  fails the Iref row). The good design at the same settings must pass the
  row with the bench's own relative rule (its last 10-period window within
  0.2 % of the one 10 periods before).
- Start-up pull-up removed ("run from zero state: the settling row must
  fail"): the start-up bench from all nodes at 0 V with the 10 µs ramp
  (205 periods, 2.05 ms), at 27 °C and 3.3 V. Caught when the bench decides
  "not started": every period average from the row's 2 ms to the end of
  the run below 1 % of the Iref row's least limit (40 pA), ngspice's own
  average over the same span agreeing. (A probe deck of this loop without
  M10 started on junction leakage alone at 125 °C on some corners; the
  row's state names no temperature, so the fault is run at the nominal
  27 °C.)
- Ripple capacitor removed ("ripple must exceed 2 %"): the steady-state
  bench at RIPPLE_POINTS (the three corners at -40 °C/3.6 V); caught when a
  decided ripple figure exceeds 2 %. A design whose loop holds the ripple
  under 2 % without CF leaves this fault as a listed miss (recorded as not
  caught), never a weaker design.
"""
import dataclasses
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from conftest import CHECK, REPO, jobs, patched_copy, record_fault
from ifnano import bench, bench_startup, kit, measure, ptat_ref, spec, targets

FAULTS = REPO / "tests" / "faults"
PRM = ptat_ref.PtatRefParams()
NOM_T, NOM_V = 27.0, 3.3
TEMPS, SUPPLIES = (-40.0, 27.0, 125.0), (2.0, 3.3, 3.6)
# Where the M2:M1 and pull-up faults run (patched and good design).
FAULT_CORNERS = (kit.TYPICAL,)
# Where the ripple-capacitor fault runs: the typical corner and both
# extremes at -40 C/3.6 V. The greatest ripple without CF over all 27
# points of the three corners (the CI run of commit c3c0a76) lay at
# mos_ff/cap_bcs, -40 C, 3.6 V, and so did the greatest of the 9 points
# (each corner at 27 C/3.3 V, -40 C/3.6 V and 125 C/2.0 V) where the CI
# run of 675ed44 ran it: 1.900 % p-p, not past 2 %. The cold
# end at the highest supply is also where the good design's ripple is
# greatest (0.374 %, the same point).
RIPPLE_POINTS = tuple(bench.Point(c, -40.0, 3.6) for c in kit.CORNERS)
# Tests that read the main job's figures by request.getfixturevalue (the
# session starts the job for them too; tests/conftest.py).
FLOW_AT_END = ("test_ripple_cap_removed",)


def fault_jobs() -> int:
    """ngspice runs at once: IFNANO_FAULT_JOBS (a whole number >= 1), else
    conftest.jobs(). A value that is not one fails the test loudly."""
    v = os.environ.get("IFNANO_FAULT_JOBS")
    if v is None or v == "":
        return jobs()
    n = int(v)
    if n < 1:
        raise ValueError(f"IFNANO_FAULT_JOBS={v!r}: at least 1")
    return n


def sim_netlist_from(copy: Path, out: Path) -> Path:
    subprocess.run([sys.executable, "-m", "ifnano.ptat_ref", "--sim", str(out)],
                   cwd=copy, check=True, capture_output=True, text=True)
    return out


def pmap(fn, tasks):
    with ThreadPoolExecutor(max_workers=max(1, min(len(tasks), fault_jobs()))) as ex:
        return list(ex.map(fn, tasks))


def instance_params(text: str, name: str) -> str:
    """The parameter line of one X instance of the Hdl21 netlist (its
    name alone on a line, then '+' lines: nodes, model, parameters)."""
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.strip().lower() == name.lower())
    return lines[i + 3].lstrip("+").strip()


# ------------------------------------------------------------ M2:M1 = 1
WINDOW = 10                  # periods per window
N_FALLING = 5                # the last five windows, each against the one before
BOUND = 4e-9                 # the statement's "below 4 nA"
BOUND_PERIODS = 100          # every sample of the last 1 ms below the bound
# The steady-state bench's deck, run for 120 periods from its .ic; its
# .meas integral (q_iref) and the control's settling rule use 10-period
# windows, the control's earlier window 10 periods before the last.
M2M1 = dataclasses.replace(bench.BenchSettings(), n_periods=120, n_avg=WINDOW, settle_gap=WINDOW)


@dataclasses.dataclass
class Decay:
    iref: float          # A, the last window's average (Python)
    iref_meas: float     # A, the same from ngspice's .meas integral
    peak: float          # A, the greatest sample of the last BOUND_PERIODS periods
    windows: tuple       # A, the last N_FALLING + 1 window averages, oldest first


def window_rises(windows) -> list:
    """[(k, earlier, later)] for each window average above (or not
    comparable with: NaN) the one before it; equal is not above."""
    return [(k, a, b) for k, (a, b) in enumerate(zip(windows, windows[1:])) if not b <= a]


def decide_decay(t, i, q_last: float, t_end: float, s=M2M1) -> Decay:
    """The M2:M1 = 1 fault's figure, decided on the row's scale (see the
    module's docstring), or MeasureError (NotSettled for a window that
    rises) when it cannot be decided. t, i: the run's time axis and
    i(viref); q_last: ngspice's integral of i(viref) over the last window;
    t_end: ngspice's own last time point."""
    t, i = np.asarray(t, dtype=float), np.asarray(i, dtype=float)
    T, tstop = s.period, s.tstop
    if t.ndim != 1 or len(t) < 2 or t.shape != i.shape:
        raise measure.MeasureError("the wave has no usable time axis or current")
    if not (t[-1] >= tstop * (1 - 1e-9) and t_end >= tstop * (1 - 1e-9)):
        raise measure.MeasureError(f"run stopped at {min(t[-1], t_end):.4e} s before "
                                   f"{tstop:.4e} s")
    ends = [tstop - k * WINDOW * T for k in range(N_FALLING, -1, -1)]
    windows = [measure.average(t, i, e - WINDOW * T, e) for e in ends]
    rises = window_rises(windows)
    if rises:
        k, a, b = rises[0]
        raise measure.NotSettled(f"the window ending at {ends[k + 1]:.4e} s ({b:.6e} A) is "
                                 f"above the one before ({a:.6e} A): not falling", windows[-1])
    meas = q_last / (WINDOW * T)
    measure.agree(windows[-1], meas, s.meas_agree, "last window's Iref (python vs .meas)")
    last = t >= tstop - BOUND_PERIODS * T
    if not np.any(last):
        raise measure.MeasureError(f"no sample in the last {BOUND_PERIODS} periods")
    peak = float(np.max(i[last]))
    if not peak < BOUND:
        raise measure.MeasureError(f"a sample of the last {BOUND_PERIODS} periods at "
                                   f"{peak:.6e} A, not below {BOUND:g} A")
    return Decay(windows[-1], meas, peak, tuple(windows))


def m2m1_caught(d) -> bool:
    """A decided figure below 4 nA (every sample of the last 1 ms too) that
    fails the Iref row; an undecided run is never a catch."""
    return (isinstance(d, Decay) and d.iref < BOUND and d.peak < BOUND
            and not spec.judge(spec.row("iref_27c_3v3"), d.iref))


def m2m1_control_ok(g) -> bool:
    """The good design: settled by the bench's relative rule, passing the row."""
    return isinstance(g, measure.Settled) and spec.judge(spec.row("iref_27c_3v3"), g.value)


def m2m1_run(netlist: Path, corner: kit.Corner, run_dir: Path, patched: bool):
    """Decay (patched) or measure.Settled (the good design, the bench's own
    rule), or the MeasureError that made the run undecided."""
    pt = bench.Point(corner, NOM_T, NOM_V)
    try:
        view = bench.schematic_view(netlist)
        if not patched:
            return bench.run_iref(view, pt, run_dir, M2M1)
        log, used = bench.run_with_fallback(lambda x: bench.deck_text(view, pt, x), M2M1,
                                            Path(run_dir), pt.tag)
        w = bench.read_wave(run_dir, pt, used)
        return decide_decay(w["time"], w["i(viref)"], measure.read_meas(log, "q_iref"),
                            measure.read_meas(log, "p_tend"), used)
    except measure.MeasureError as e:      # NotSettled included: undecided
        return e


def test_m2m1_set_to_one_is_caught(tmp_path):
    copy = patched_copy(FAULTS / "m2m1_one.patch", tmp_path / "copy")
    net = sim_netlist_from(copy, tmp_path / "dut.sp")
    good = sim_netlist_from(REPO, tmp_path / "good.sp")
    # the patch made M2 one unit of M1, and only in the patched netlist
    assert instance_params(net.read_text(), "xm2") == instance_params(net.read_text(), "xm1")
    assert f"ng='{PRM.core.p}'" in instance_params(good.read_text(), "xm2")
    tasks = [(label, n, c) for label, n in (("patched", net), ("good", good)) for c in FAULT_CORNERS]
    out = pmap(lambda a: m2m1_run(a[1], a[2], CHECK / f"fault_m2m1_one_{a[0]}" / a[2].tag,
                                  a[0] == "patched"), tasks)
    res = {(label, c.name): d for (label, _, c), d in zip(tasks, out)}
    parts, caught, controls = [], True, True
    for c in FAULT_CORNERS:
        f, g = res[("patched", c.name)], res[("good", c.name)]
        control_ok = m2m1_control_ok(g)
        caught &= m2m1_caught(f) and control_ok
        controls &= control_ok
        if isinstance(f, Decay):
            steps = np.diff(f.windows)
            parts.append(f"{c.name}: {f.iref * 1e9:.4g} nA (.meas {f.iref_meas * 1e9:.4g} nA; "
                         f"last five 10-period windows each falling, by "
                         f"{-steps.max() * 1e12:.3g}-{-steps.min() * 1e12:.3g} pA; "
                         f"peak of the last 1 ms {f.peak * 1e9:.4g} nA)")
        else:
            parts.append(f"{c.name}: undecided ({type(f).__name__}: {f})")
        parts.append(f"good design {c.name}: " + (
            f"{g.value * 1e9:.4f} nA (drift {g.drift:.3%})" if isinstance(g, measure.Settled)
            else f"{type(g).__name__}: {g}"))
    record_fault("fault_ratio_1", caught, "spec",
                 f"iref_27c_3v3 row with M2:M1 = 1, steady-state bench from its .ic for "
                 f"{M2M1.n_periods} periods ({M2M1.tstop * 1e3:g} ms) at the typical corner, 27 C, "
                 "3.3 V: decided when each of the last five 10-period "
                 "window averages is not above the one before, the .meas integral of the last "
                 "window agrees within 0.5 %, and every sample of the last 1 ms is below 4 nA; "
                 + ("the good design passes the row at the same settings (bench's 0.2 % rule); "
                    if controls else "")
                 + "; ".join(parts))
    assert caught, parts


# Synthetic series for decide_decay: the bench's time axis (samples every
# T/50), a current decaying as 1 nA * exp(-t/2 ms) with a clock ripple.
SYN_PER_PERIOD = 50


def syn_series(i0=1e-9, tau=2e-3, ripple=0.05, s=M2M1):
    T = s.period
    t = np.linspace(0.0, s.tstop, s.n_periods * SYN_PER_PERIOD + 1)
    i = i0 * np.exp(-t / tau) * (1 + ripple * np.sin(2 * np.pi * t / T))
    return t, i


def q_of(t, i, s=M2M1):
    """ngspice's integral over the last window, as Python computes it."""
    T = s.period
    return measure.average(t, i, s.tstop - WINDOW * T, s.tstop) * WINDOW * T


def window_avgs(t, i, s=M2M1):
    T = s.period
    ends = [s.tstop - k * WINDOW * T for k in range(N_FALLING, -1, -1)]
    return [measure.average(t, i, e - WINDOW * T, e) for e in ends]


def lift_window(t, i, k, target, s=M2M1):
    """i with a triangular bump (zero at both ends) inside window k of the
    last N_FALLING + 1 (0 = oldest) so that its average is `target`."""
    T = s.period
    e = s.tstop - (N_FALLING - k) * WINDOW * T
    a, b = e - WINDOW * T, e
    tri = np.clip(1 - np.abs(2 * (t - a) / (b - a) - 1), 0.0, None)
    tri[(t <= a) | (t >= b)] = 0.0
    base = measure.average(t, i, a, b)
    unit = measure.average(t, tri, a, b)
    return i + tri * (target - base) / unit


def test_decay_rule_decides_a_falling_reference():
    t, i = syn_series()
    d = decide_decay(t, i, q_of(t, i), M2M1.tstop)
    assert d.iref == pytest.approx(window_avgs(t, i)[-1], rel=1e-12)
    assert d.peak < BOUND and d.iref < BOUND and m2m1_caught(d)
    assert len(d.windows) == N_FALLING + 1
    assert all(b < a for a, b in zip(d.windows, d.windows[1:]))


def test_window_rises_equal_is_not_above():
    assert window_rises([3e-10, 3e-10, 2e-10, 2e-10]) == []
    assert window_rises([3e-10, 3e-10 + 1e-15, 2e-10]) == [(0, 3e-10, 3e-10 + 1e-15)]
    assert window_rises([3e-10, 2e-10, 2e-10 + 1e-15]) == [(1, 2e-10, 2e-10 + 1e-15)]
    assert len(window_rises([3e-10, float("nan"), 2e-10])) == 2


@pytest.mark.parametrize("k", range(1, N_FALLING + 1))
@pytest.mark.parametrize("delta,ok", [(1e-15, False), (-1e-15, True)])
def test_decay_rule_one_window_1fA_above_the_one_before(k, delta, ok):
    """Each of the last five windows planted 1 fA above the window before
    it (undecided), or 1 fA below it (decided); the others fall."""
    t, i = syn_series()
    w = window_avgs(t, i)
    j = lift_window(t, i, k, w[k - 1] + delta)
    got = window_avgs(t, j)
    assert got[k] - got[k - 1] == pytest.approx(delta, rel=1e-3)
    if ok:
        assert m2m1_caught(decide_decay(t, j, q_of(t, j), M2M1.tstop))
    else:
        with pytest.raises(measure.NotSettled, match="not falling"):
            decide_decay(t, j, q_of(t, j), M2M1.tstop)


def test_decay_rule_a_rise_before_the_five_windows_is_not_judged():
    """A window that rises before the last five comparisons (the oldest of
    the six compared is the first judged against nothing)."""
    t, i = syn_series()
    w = window_avgs(t, i)
    j = lift_window(t, i, 0, w[0] * 1.5)        # the oldest: above its predecessor, not judged
    assert m2m1_caught(decide_decay(t, j, q_of(t, j), M2M1.tstop))
    j = lift_window(t, i, 1, w[0] * 1.5)        # the second: above the oldest
    with pytest.raises(measure.NotSettled):
        decide_decay(t, j, q_of(t, j), M2M1.tstop)


def steep(s=M2M1):
    """A current falling 1 nA per ms, 3.9 nA at the start of the last 1 ms
    (above 4 nA before 1.9 ms): its windows fall by 100 pA each, far more
    than one planted sample (1/500 of a window) can lift them."""
    t = np.linspace(0.0, s.tstop, s.n_periods * SYN_PER_PERIOD + 1)
    return t, 3.9e-9 - 1e-6 * (t - (s.tstop - BOUND_PERIODS * s.period))


def test_decay_rule_bound_looks_at_the_last_1ms_only():
    """Samples over 4 nA before the last 1 ms do not count."""
    t, i = steep()
    assert i[0] > BOUND and np.max(i[t >= M2M1.tstop - 1e-3]) < BOUND
    assert m2m1_caught(decide_decay(t, i, q_of(t, i), M2M1.tstop))


@pytest.mark.parametrize("into_last_ms", [0.3, 50.5, 99.7])
@pytest.mark.parametrize("value,ok", [(BOUND, False), (np.nextafter(BOUND, 0.0), True),
                                      (5e-9, False)])
def test_decay_rule_one_sample_at_the_bound(into_last_ms, value, ok):
    """One sample of the last 1 ms (at its start, middle or end: periods
    into it) exactly 4 nA (or above) is not below 4 nA: undecided; the
    next float below decides."""
    t, i = steep()
    j = i.copy()
    at_periods = M2M1.n_periods - BOUND_PERIODS + into_last_ms
    j[int(round(at_periods * SYN_PER_PERIOD))] = value
    if ok:
        d = decide_decay(t, j, q_of(t, j), M2M1.tstop)
        assert m2m1_caught(d) and d.peak == value
    else:
        with pytest.raises(measure.MeasureError, match="not below"):
            decide_decay(t, j, q_of(t, j), M2M1.tstop)


@pytest.mark.parametrize("factor,ok", [(1.0049, True), (0.9951, True), (1.0051, False),
                                       (0.9949, False)])
def test_decay_rule_meas_must_agree(factor, ok):
    """ngspice's integral of the last window within 0.5 % of Python's
    average, each side."""
    assert M2M1.meas_agree == 5e-3
    t, i = syn_series()
    q = q_of(t, i) * factor
    if ok:
        assert m2m1_caught(decide_decay(t, i, q, M2M1.tstop))
    else:
        with pytest.raises(measure.MeasureError, match="disagree"):
            decide_decay(t, i, q, M2M1.tstop)


@pytest.mark.parametrize("cut_wave,cut_ngspice", [(True, False), (False, True)])
def test_decay_rule_early_stop_is_undecided(cut_wave, cut_ngspice):
    t, i = syn_series()
    n = len(t) - (SYN_PER_PERIOD // 5 if cut_wave else 0)
    t_end = M2M1.tstop * (0.999 if cut_ngspice else 1.0)
    with pytest.raises(measure.MeasureError, match="stopped"):
        decide_decay(t[:n], i[:n], q_of(t, i), t_end)


def test_decay_rule_garbled_inputs_are_undecided():
    t, i = syn_series()
    j = i.copy()
    j[-3] = np.nan
    with pytest.raises(measure.MeasureError):
        decide_decay(t, j, q_of(t, i), M2M1.tstop)
    with pytest.raises(measure.MeasureError):
        decide_decay(t, i[:-1], q_of(t, i), M2M1.tstop)
    with pytest.raises(measure.MeasureError):
        decide_decay(t, i, float("nan"), M2M1.tstop)


def test_m2m1_verdict_terms():
    """m2m1_caught and m2m1_control_ok on synthetic outcomes: an undecided
    run is never a catch; the control must be settled and pass the row."""
    d = Decay(0.3e-9, 0.3e-9, 0.31e-9, (0.4e-9, 0.3e-9))
    assert m2m1_caught(d)
    assert not m2m1_caught(measure.NotSettled("rising", 0.3e-9))
    assert not m2m1_caught(measure.MeasureError("ngspice timed out"))
    assert not m2m1_caught(Decay(0.3e-9, 0.3e-9, BOUND, (0.4e-9, 0.3e-9)))
    assert not m2m1_caught(Decay(BOUND, BOUND, 3.9e-9, (4.1e-9, BOUND)))
    assert m2m1_control_ok(measure.Settled(5.0e-9, 5.0e-9, 0.0))
    assert not m2m1_control_ok(measure.Settled(3.99e-9, 3.99e-9, 0.0))
    assert not m2m1_control_ok(measure.NotSettled("not settled", 5e-9))


def test_m2m1_settings_are_the_bench_run_longer():
    """Only the run length and the windows differ from the flow's bench."""
    b = bench.BenchSettings()
    assert (M2M1.n_periods, M2M1.n_avg, M2M1.settle_gap) == (120, 10, 10)
    assert M2M1.tstop == pytest.approx(1.2e-3)
    # the last 1 ms and the five falling windows before the last lie inside the run
    assert BOUND_PERIODS + WINDOW <= M2M1.n_periods
    assert dataclasses.replace(M2M1, n_periods=b.n_periods, n_avg=b.n_avg,
                               settle_gap=b.settle_gap) == b
    assert BOUND_PERIODS * M2M1.period == pytest.approx(1e-3)
    assert N_FALLING * WINDOW + WINDOW <= BOUND_PERIODS


@pytest.mark.parametrize("v,n", [(None, None), ("", None), ("2", 2), ("1", 1)])
def test_fault_jobs(monkeypatch, v, n):
    if v is None:
        monkeypatch.delenv("IFNANO_FAULT_JOBS", raising=False)
    else:
        monkeypatch.setenv("IFNANO_FAULT_JOBS", v)
    assert fault_jobs() == (jobs() if n is None else n)


@pytest.mark.parametrize("v", ["0", "two", "-1"])
def test_fault_jobs_garbled_fails(monkeypatch, v):
    monkeypatch.setenv("IFNANO_FAULT_JOBS", v)
    with pytest.raises(ValueError):
        fault_jobs()


# ------------------------------------------------------ pull-up removed
def startup_outcome(netlist: Path, corner: kit.Corner, run_dir: Path, branch: bool):
    pt = bench.Point(corner, NOM_T, NOM_V)
    s = dataclasses.replace(bench_startup.default_settings(), branch_currents=branch)
    try:
        return bench_startup.run_point(bench.schematic_view(netlist), pt, run_dir, s)
    except measure.MeasureError as e:
        return e


def settling_row_fails(r) -> bool:
    """A decided start-up figure that fails the settling row: the bench
    decided "not started" (settling infinite), or a settling time past the
    row's limit. An error is undecided, never a catch."""
    if isinstance(r, Exception):
        return False
    return (not r.started) or not spec.judge(spec.row("settling"), r.settling_s)


def test_startup_pullup_removed_is_caught(tmp_path):
    copy = patched_copy(FAULTS / "no_pullup.patch", tmp_path / "copy")
    net = sim_netlist_from(copy, tmp_path / "dut.sp")
    assert "xm10" not in net.read_text().lower()
    good = sim_netlist_from(REPO, tmp_path / "good.sp")
    assert "xm10" in good.read_text().lower()
    tasks = [(label, n, c) for label, n in (("patched", net), ("good", good)) for c in FAULT_CORNERS]
    # the patched cell has no M10: its branch currents are not read
    out = pmap(lambda a: startup_outcome(a[1], a[2], CHECK / f"fault_no_pullup_{a[0]}" / a[2].tag,
                                         a[0] == "good"), tasks)
    res = {(label, c.name): r for (label, _, c), r in zip(tasks, out)}
    parts, caught = [], True
    for c in FAULT_CORNERS:
        f, g = res[("patched", c.name)], res[("good", c.name)]
        control_ok = not isinstance(g, Exception) and g.started and not settling_row_fails(g)
        caught &= settling_row_fails(f) and control_ok
        if isinstance(f, Exception):
            parts.append(f"{c.name}: undecided ({type(f).__name__}: {f})")
        elif not f.started:
            parts.append(f"{c.name}: not started (Iref {f.iref * 1e12:.3g} pA at the end; "
                         f"ngspice's average after 2 ms {f.extra['late_avg_meas'] * 1e12:.3g} pA)")
        else:
            parts.append(f"{c.name}: settled in {f.settling_s * 1e3:.3f} ms")
        parts.append(f"good design {c.name}: " + (f"{type(g).__name__}: {g}" if isinstance(g, Exception)
                     else f"settled in {g.settling_s * 1e3:.3f} ms at {g.iref * 1e9:.4g} nA"
                     if g.started else "not started"))
    s = bench_startup.default_settings()
    record_fault("fault_no_pullup", caught, "spec",
                 f"settling row, start-up bench from zero state ({s.t_ramp * 1e6:g} us ramp, "
                 f"{s.tstop * 1e3:g} ms, the typical corner, 27 C, 3.3 V) with M10 removed: " + "; ".join(parts))
    assert caught, parts


def test_settling_verdict_terms():
    """settling_row_fails on synthetic outcomes, each side of the row's
    2 ms and each way of being undecided."""
    mk = lambda started, ts: bench_startup.StartupResult(
        None, Path("."), started, None, ts, float("nan"), 0.0, 0.0, None, None, {})
    assert settling_row_fails(mk(False, float("inf")))
    assert settling_row_fails(mk(True, 2.01e-3))
    assert not settling_row_fails(mk(True, 2.0e-3))          # the row's 2 ms passes
    assert not settling_row_fails(mk(True, 0.3e-3))
    assert not settling_row_fails(measure.NotSettled("creeping", 70e-12))
    assert not settling_row_fails(measure.MeasureError("ngspice timed out"))


# ----------------------------------------------------- ripple cap removed
def ripple_outcome(netlist: Path, pt: bench.Point, run_dir: Path):
    try:
        return bench.run_point(bench.schematic_view(netlist), pt, run_dir, bench.BenchSettings())
    except measure.MeasureError as e:
        return e


def ripple_row_fails(results) -> bool:
    """The ripple row fails on a decided figure: some point's ripple over
    2 %. Points that gave no figure are undecided and count for nothing."""
    row = spec.row("ripple")
    return any(not isinstance(r, Exception) and not spec.judge(row, r.ripple) for r in results)


@dataclasses.dataclass
class GoodRipple:
    """The good design's ripple at one point, from the main job's figures."""
    ripple: float


def good_ripple_outcomes(flow_result, pts) -> list:
    """The good design's steady-state outcome at each point, read from the
    main job's schematic ripple figures (the same bench and settings as
    ripple_outcome); a point without a figure is undecided (the job's own
    error line for it, when there is one)."""
    have = {(f["corner"], f["temp_c"], f["vdd"]): f["value"] for f in flow_result.figures
            if f["row"] == "ripple" and f["view"] == "schematic"}
    out = []
    for p in pts:
        v = have.get((p.corner.name, p.temp_c, p.vdd))
        if v is None:
            why = [e for e in flow_result.errors if e.startswith(f"schematic {p.tag}")]
            out.append(measure.MeasureError(why[0] if why else f"{p.tag}: no ripple figure "
                                            "in the main job's figures"))
        else:
            out.append(GoodRipple(v))
    return out


def test_ripple_cap_removed(tmp_path, request):
    """Recorded as caught only when a decided ripple exceeds 2 %. The test
    itself requires only that every run gave a decided figure and that the
    good design passes the row at the same points (the main job's own runs
    of the same netlist, the same bench and settings): a fault this design
    does not show (its loop already holds the ripple low) is a listed miss
    in the unmet list, not a CI failure."""
    copy = patched_copy(FAULTS / "no_ripple_cap.patch", tmp_path / "copy")
    net = sim_netlist_from(copy, tmp_path / "dut.sp")
    assert "xcf" not in net.read_text().lower()
    good = sim_netlist_from(REPO, tmp_path / "good.sp")
    assert "xcf" in good.read_text().lower()
    pts = RIPPLE_POINTS
    patched = pmap(lambda p: ripple_outcome(net, p, CHECK / "fault_no_ripple_cap_patched" / p.tag),
                   pts)
    # the good design: the main job's runs (waited for only now, after the
    # patched runs), which simulated this very netlist
    flow_result = request.getfixturevalue("flow_result")
    assert (flow_result.out / f"{ptat_ref.CELL}.sp").read_text() == good.read_text()
    goods = good_ripple_outcomes(flow_result, pts)
    undecided = [f"{lab} {p.tag}: {r}" for lab, rs in (("patched", patched), ("good", goods))
                 for p, r in zip(pts, rs) if isinstance(r, Exception)]
    caught = ripple_row_fails(patched) and not ripple_row_fails(goods) and not undecided
    dec = [(p, r) for p, r in zip(pts, patched) if not isinstance(r, Exception)]
    gdec = [(p, r) for p, r in zip(pts, goods) if not isinstance(r, Exception)]
    w = max(dec, key=lambda pr: pr[1].ripple) if dec else None
    g = max(gdec, key=lambda pr: pr[1].ripple) if gdec else None
    tg = targets.TARGETS_BY_KEY["ripple"]
    over = [p.tag for p, r in dec if not spec.judge(spec.row("ripple"), r.ripple)]
    record_fault("fault_no_ripple_cap", caught, "spec",
                 f"ripple row, steady-state bench at {len(RIPPLE_POINTS)} points (the three "
                 "corners at -40 C/3.6 V) with CF removed: "
                 + (f"greatest ripple {w[1].ripple:.3%} p-p at {w[0].tag}" if w else "no decided figure")
                 + (f" (good design: greatest {g[1].ripple:.3%} at {g[0].tag})" if g else "")
                 + ("; " + ("over 2 % at " + ", ".join(over) + ": caught" if caught else
                            f"undecided runs: {'; '.join(undecided)[:600]}" if undecided else
                            "every point under the specification's 2 %: not caught; the error "
                            "amplifier's loop holds the ripple below 2 % without the filter "
                            "capacitor"))
                 + (f"; the filter capacitor is what keeps the ripple within this project's "
                    f"{tg.text} target" if w and g and g[1].ripple <= tg.hi < w[1].ripple else ""))
    assert not undecided, undecided
    assert not ripple_row_fails(goods)


def test_ripple_verdict_terms():
    """ripple_row_fails: one point just over 2 % among passing ones fails
    the row (in either order); exactly 2 % passes; errors count nothing."""
    mk = lambda r: bench.Result(None, Path("."), 5e-9, 5e-9, 17e-9, r, 0.0)
    assert ripple_row_fails([mk(0.001), mk(0.0201)])
    assert ripple_row_fails([mk(0.0201), mk(0.001)])
    assert not ripple_row_fails([mk(0.02), mk(0.001)])
    assert not ripple_row_fails([measure.MeasureError("x"), mk(0.001)])
