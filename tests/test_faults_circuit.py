"""Circuit faults from the statement of work's Proof list, as patches
applied to a copy of the sources (tests/faults/*.patch), each run from the
state its row names, at the typical corner and both extremes, and judged on
decided figures. The good design runs with the same settings at the same
points as the control: it must give decided figures that pass the row, so
that only the patch differs. A crashed, timed-out or unsettled run is not a
catch: the fault is then recorded as not caught.

- M2:M1 set to 1 ("Iref must fall below 4 nA"): the steady-state bench from
  its .ic near the operating point, run for 20 ms (2000 clock periods).
  With M2 equal to M1 the loop's only equilibrium is the zero-current
  state, and the reference decays towards it ever more slowly: the error
  amplifier's tail is a copy of M1's current, so the current that pulls
  the NMOS gates down shrinks with the reference itself (about 0.6 nA at
  1 ms, 0.17 nA at 10 ms, 0.12 nA at 20 ms, 0.077 nA at 50 ms at the
  typical corner). The bench's relative rule (0.2 % per 100 periods) does
  not decide such a decay in any run length CI can afford, so the fault's
  figure is decided on the row's own scale: the last 20-period window and
  the one 100 periods before differ by at most 0.2 % of the row's least
  limit (8 pA), the later one not above the earlier one (falling, not
  rising), the .meas integral over the last window within 0.5 % of
  Python's average, and every sample of the last 1 ms below 4 nA. The
  good design passes the row at the same settings with the bench's own
  relative rule.
- Start-up pull-up removed ("run from zero state: the settling row must
  fail"): the start-up bench from all nodes at 0 V with the 10 µs ramp, at
  27 °C and 3.3 V. Caught when the bench decides "not started": every
  period average from the row's 2 ms to the end of the 3 ms run below 1 % of
  the Iref row's least limit (40 pA), ngspice's own average over the same
  span agreeing. (At 125 °C the patched reference creeps up on junction
  leakage and its figure is undecided at 3 ms; the row's state names no
  temperature, so the fault is run at the nominal 27 °C.)
- Ripple capacitor removed ("ripple must exceed 2 %"): the steady-state
  bench at every temperature and supply of the three corners; caught when a
  decided ripple figure exceeds 2 %.
"""
import dataclasses
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from conftest import CHECK, REPO, jobs, patched_copy, record_fault
from ifnano import bench, bench_startup, kit, measure, spec, targets

FAULTS = REPO / "tests" / "faults"
# The bench deck of the flow, run longer: 2000 periods (20 ms).
LONG = dataclasses.replace(bench.BenchSettings(), n_periods=2000)
# The fault's absolute settling tolerance: 0.2 % (the bench's relative
# rule) of the Iref row's least limit.
ABS_DRIFT = 0.002 * spec.row("iref_27c_3v3").lo
BOUND_PERIODS = 100          # every sample of the last 1 ms below the bound
BOUND = 4e-9                 # the statement's "below 4 nA"
TEMPS, SUPPLIES = (-40.0, 27.0, 125.0), (2.0, 3.3, 3.6)


def sim_netlist_from(copy: Path, out: Path) -> Path:
    subprocess.run([sys.executable, "-m", "ifnano.ptat_ref", "--sim", str(out)],
                   cwd=copy, check=True, capture_output=True, text=True)
    return out


def pmap(fn, tasks):
    with ThreadPoolExecutor(max_workers=max(1, min(len(tasks), jobs()))) as ex:
        return list(ex.map(fn, tasks))


# ------------------------------------------------------------ M2:M1 = 1
@dataclasses.dataclass
class Decided:
    corner: str
    iref: float | None = None      # settled average, A
    peak: float | None = None      # greatest sample over the bound window, A
    drift: float | None = None
    error: str | None = None       # why it is undecided (a crash, time-out, ...)


def falling_within(value: float, prev: float) -> bool:
    """The fault's absolute rule: the last window within ABS_DRIFT of the
    one 100 periods before, and not above it."""
    return abs(value - prev) <= ABS_DRIFT and value <= prev


def decide_iref(netlist: Path, corner: kit.Corner, run_dir: Path, absolute: bool) -> Decided:
    """Iref of one run, or why it is undecided: by the bench's relative
    rule (absolute=False), or by the fault's absolute one (see the module's
    docstring)."""
    pt = bench.Point(corner, 27.0, 3.3)
    try:
        view = bench.schematic_view(netlist)
        log = bench.simulate(bench.deck_text(view, pt, LONG), run_dir, pt.tag, LONG.timeout_s)
        if not absolute:
            st, _, w = bench.measure_iref(run_dir, pt, log, LONG)
            value, drift = st.value, st.drift
        else:
            w = bench.read_wave(run_dir, pt, LONG)
            t, i = w["time"], w["i(viref)"]
            T, n = LONG.period, LONG.n_periods
            value = measure.average(t, i, (n - LONG.n_avg) * T, n * T)
            g = n - LONG.settle_gap
            prev = measure.average(t, i, (g - LONG.n_avg) * T, g * T)
            if not falling_within(value, prev):
                raise measure.NotSettled(f"last window {value:.4e} A, {LONG.settle_gap} periods "
                                         f"before {prev:.4e} A: not within {ABS_DRIFT:.1e} A "
                                         f"and falling", value)
            meas = measure.read_meas(log, "q_iref") / (LONG.n_avg * T)
            measure.agree(value, meas, LONG.meas_agree, f"{pt.tag} Iref (python vs .meas)")
            drift = abs(value - prev)
    except measure.MeasureError as e:      # NotSettled included: undecided
        return Decided(corner.name, error=f"{type(e).__name__}: {e}")
    t, i = w["time"], w["i(viref)"]
    last = t >= LONG.tstop - BOUND_PERIODS * LONG.period
    return Decided(corner.name, value, float(np.max(i[last])), drift)


def caught_at(d: Decided) -> bool:
    """The Iref row fails on a decided figure below 4 nA, whose every
    sample over the last 1 ms is below 4 nA too."""
    row = spec.row("iref_27c_3v3")
    return (d.error is None and d.iref < BOUND and d.peak < BOUND
            and not spec.judge(row, d.iref))


def test_m2m1_set_to_one_is_caught(tmp_path):
    copy = patched_copy(FAULTS / "m2m1_one.patch", tmp_path / "copy")
    net = sim_netlist_from(copy, tmp_path / "dut.sp")
    assert "w='4u' l='4u' ng='1'" in net.read_text().split("xm2")[1].split("xm3")[0]
    good = sim_netlist_from(REPO, tmp_path / "good.sp")
    tasks = [(label, n, c) for label, n in (("patched", net), ("good", good)) for c in kit.CORNERS]
    out = pmap(lambda a: decide_iref(a[1], a[2], CHECK / f"fault_m2m1_one_{a[0]}" / a[2].tag,
                                     a[0] == "patched"), tasks)
    res = {(label, c.name): d for (label, _, c), d in zip(tasks, out)}
    row = spec.row("iref_27c_3v3")
    parts, caught, controls = [], True, True
    for c in kit.CORNERS:
        f, g = res[("patched", c.name)], res[("good", c.name)]
        control_ok = g.error is None and spec.judge(row, g.iref)
        caught &= caught_at(f) and control_ok
        controls &= control_ok
        if f.error:
            parts.append(f"{c.name}: undecided ({f.error})")
        else:
            parts.append(f"{c.name}: {f.iref * 1e9:.4g} nA (change over 100 periods "
                         f"{f.drift * 1e12:.3g} pA, peak {f.peak * 1e9:.4g} nA)")
        if not control_ok:
            parts.append(f"{c.name}: the good design's run at the same settings "
                         f"{'failed: ' + g.error if g.error else f'gave {g.iref * 1e9:.3f} nA'}")
    record_fault("fault_ratio_1", caught, "spec",
                 "iref_27c_3v3 row with M2:M1 = 1 on 20 ms steady-state bench runs from the "
                 "bench's .ic: Iref decided on the row's scale (the last 20 periods within "
                 "8 pA of, and not above, the 20 periods 100 before; .meas within 0.5 %) and "
                 "every sample of the last 1 ms below 4 nA; "
                 + ("the good design passes the row at the same settings: " if controls else "")
                 + "; ".join(parts))
    assert caught, parts


def test_absolute_rule_each_side():
    """8 pA per 100 periods, falling: just inside decides, just past or
    rising does not."""
    assert ABS_DRIFT == pytest.approx(8e-12)
    assert falling_within(0.12e-9, 0.12e-9 + 7.99e-12)
    assert not falling_within(0.12e-9, 0.12e-9 + 8.01e-12)
    assert not falling_within(0.12e-9 + 1e-13, 0.12e-9)       # rising
    assert falling_within(0.12e-9, 0.12e-9)


def test_decided_requires_every_term():
    """caught_at on synthetic outcomes: a decided Iref below 4 nA whose
    window stays below 4 nA is a catch; an undecided run, or a peak or an
    average at or above 4 nA, is not."""
    assert caught_at(Decided("x", 0.172e-9, 0.173e-9, 1e-4))
    assert not caught_at(Decided("x", error="NotSettled: not settled"))
    assert not caught_at(Decided("x", error="MeasureError: ngspice timed out"))
    assert not caught_at(Decided("x", 0.172e-9, 4.0e-9, 1e-4))     # one sample at 4 nA
    assert caught_at(Decided("x", 3.99e-9, 3.999e-9, 1e-4))        # just inside
    assert not caught_at(Decided("x", 4.0e-9, 4.0e-9, 1e-4))       # the row's 4.0 passes


# ------------------------------------------------------ pull-up removed
def startup_outcome(netlist: Path, corner: kit.Corner, run_dir: Path, branch: bool):
    pt = bench.Point(corner, 27.0, 3.3)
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
    tasks = [(label, n, c) for label, n in (("patched", net), ("good", good)) for c in kit.CORNERS]
    out = pmap(lambda a: startup_outcome(a[1], a[2], CHECK / f"fault_no_pullup_{a[0]}" / a[2].tag,
                                         a[0] == "good"), tasks)
    res = {(label, c.name): r for (label, _, c), r in zip(tasks, out)}
    parts, caught = [], True
    for c in kit.CORNERS:
        f, g = res[("patched", c.name)], res[("good", c.name)]
        control_ok = not isinstance(g, Exception) and g.started and not settling_row_fails(g)
        caught &= settling_row_fails(f) and control_ok
        if isinstance(f, Exception):
            parts.append(f"{c.name}: undecided ({type(f).__name__}: {f})")
        elif not f.started:
            parts.append(f"{c.name}: not started (Iref {f.iref * 1e12:.3g} pA at 3 ms; ngspice's "
                         f"average after 2 ms {f.extra['late_avg_meas'] * 1e12:.3g} pA)")
        else:
            parts.append(f"{c.name}: settled in {f.settling_s * 1e3:.3f} ms")
        parts.append(f"good design {c.name}: " + (f"{type(g).__name__}: {g}" if isinstance(g, Exception)
                     else f"settled in {g.settling_s * 1e3:.3f} ms at {g.iref * 1e9:.4g} nA"))
    record_fault("fault_no_pullup", caught, "spec",
                 "settling row, start-up bench from zero state (10 us ramp, 3 ms, 27 C, 3.3 V) "
                 "with M10 removed: " + "; ".join(parts))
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


def test_ripple_cap_removed(tmp_path):
    """Recorded as caught only when a decided ripple exceeds 2 %. The test
    itself requires only that every run gave a decided figure and that the
    good design passes the row at the same points: a fault this design does
    not show (its loop already holds the ripple low) is a listed miss in
    the unmet list, not a CI failure."""
    copy = patched_copy(FAULTS / "no_ripple_cap.patch", tmp_path / "copy")
    net = sim_netlist_from(copy, tmp_path / "dut.sp")
    assert "xcf" not in net.read_text().lower()
    good = sim_netlist_from(REPO, tmp_path / "good.sp")
    pts = [bench.Point(c, t, v) for c in kit.CORNERS for t in TEMPS for v in SUPPLIES]
    tasks = [(label, n, p) for label, n in (("patched", net), ("good", good)) for p in pts]
    out = pmap(lambda a: ripple_outcome(a[1], a[2], CHECK / f"fault_no_ripple_cap_{a[0]}" / a[2].tag),
               tasks)
    res = {(label, p): r for (label, _, p), r in zip(tasks, out)}
    patched = [res[("patched", p)] for p in pts]
    goods = [res[("good", p)] for p in pts]
    undecided = [f"{p.tag}: {r}" for p, r in zip(pts, patched + goods) if isinstance(r, Exception)]
    assert not undecided, undecided
    assert not ripple_row_fails(goods)
    caught = ripple_row_fails(patched)
    w = max(zip(pts, patched), key=lambda pr: pr[1].ripple)
    g = max(zip(pts, goods), key=lambda pr: pr[1].ripple)
    tg = targets.TARGETS_BY_KEY["ripple"]
    record_fault("fault_no_ripple_cap", caught, "spec",
                 f"ripple row, steady-state bench at the 27 points of the three corners with CF "
                 f"removed: greatest ripple {w[1].ripple:.3%} p-p at {w[0].tag} "
                 f"(good design: greatest {g[1].ripple:.3%} at {g[0].tag}); "
                 + ("over 2 %: caught" if caught else
                    "every point under the specification's 2 %: not caught; the error amplifier's "
                    "loop holds the ripple below 2 % without the filter capacitor")
                 + (f"; the filter capacitor is what keeps the ripple within this project's "
                    f"{tg.text} target" if g[1].ripple <= tg.hi < w[1].ripple else ""))


def test_ripple_verdict_terms():
    """ripple_row_fails: one point just over 2 % among passing ones fails
    the row (in either order); exactly 2 % passes; errors count nothing."""
    mk = lambda r: bench.Result(None, Path("."), 5e-9, 5e-9, 17e-9, r, 0.0)
    assert ripple_row_fails([mk(0.001), mk(0.0201)])
    assert ripple_row_fails([mk(0.0201), mk(0.001)])
    assert not ripple_row_fails([mk(0.02), mk(0.001)])
    assert not ripple_row_fails([measure.MeasureError("x"), mk(0.001)])
