"""Circuit faults from the statement of work's Proof list, as patches
applied to a copy of the sources (tests/faults/*.patch).

M2:M1 set to 1 ("Iref must fall below 4 nA"). With M2 equal to M1 the core
has no PTAT voltage (VR = VT ln 1 = 0); from the bench's starting state its
output decays to leakage. At the flow's 3 ms it is still creeping up
(0.171 nA at 3 ms, 0.172 nA at 10 ms at the typical corner), so the flow's
run length gives no decided figure. The fault is therefore run for 10 ms
(1000 clock periods) on the same bench deck, from the same .ic, and its
Iref is decided by the bench's own rule: the average over the last 20
periods agrees within 0.2 % with the 20-period average 100 periods earlier,
and with the .meas integral over the same window within 0.5 %. On top of
that, every sample of i(viref) over the last 100 periods (1 ms) must lie
below 4 nA. The good design is run with the same settings at the same
corners and must pass the Iref row there, so that only the patch differs.
It runs at the typical corner and both extremes. A crashed, timed-out or
unsettled run is not a catch: the fault is then recorded as not caught.
"""
import dataclasses
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from conftest import CHECK, REPO, jobs, patched_copy, record_fault
from ifnano import bench, kit, measure, spec

FAULTS = REPO / "tests" / "faults"
# The bench deck of the flow, run longer: 1000 periods (10 ms).
LONG = dataclasses.replace(bench.BenchSettings(), n_periods=1000)
BOUND_PERIODS = 100          # every sample of the last 1 ms below the bound
BOUND = 4e-9                 # the statement's "below 4 nA"


def sim_netlist_from(copy: Path, out: Path) -> Path:
    subprocess.run([sys.executable, "-m", "ifnano.ptat_core", "--sim", str(out)],
                   cwd=copy, check=True, capture_output=True, text=True)
    return out


@dataclasses.dataclass
class Decided:
    corner: str
    iref: float | None = None      # settled average, A
    peak: float | None = None      # greatest sample over the bound window, A
    drift: float | None = None
    error: str | None = None       # why it is undecided (a crash, time-out, ...)


def decide_iref(netlist: Path, corner: kit.Corner, run_dir: Path) -> Decided:
    """Iref of one run, decided by the bench's rule, or why it is not."""
    pt = bench.Point(corner, 27.0, 3.3)
    try:
        log = bench.simulate(bench.deck_text(netlist, pt, LONG), run_dir, pt.tag, LONG.timeout_s)
        st, _, w = bench.measure_iref(run_dir, pt, log, LONG)
    except measure.MeasureError as e:      # NotSettled included: undecided
        return Decided(corner.name, error=f"{type(e).__name__}: {e}")
    t, i = w["time"], w["i(viref)"]
    last = t >= LONG.tstop - BOUND_PERIODS * LONG.period
    return Decided(corner.name, st.value, float(np.max(i[last])), st.drift)


def run_all(netlists: dict) -> dict:
    """{(label, corner name): Decided} for every netlist at every corner."""
    tasks = [(label, net, c) for label, net in netlists.items() for c in kit.CORNERS]
    with ThreadPoolExecutor(max_workers=max(1, min(len(tasks), jobs()))) as ex:
        out = ex.map(lambda a: decide_iref(a[1], a[2], CHECK / f"fault_m2m1_one_{a[0]}" / a[2].tag),
                     tasks)
        return {(label, c.name): d for (label, _, c), d in zip(tasks, out)}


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
    res = run_all({"patched": net, "good": good})
    row = spec.row("iref_27c_3v3")
    parts, caught, controls = [], True, True
    for c in kit.CORNERS:
        f, g = res[("patched", c.name)], res[("good", c.name)]
        # The same settings on the good design must give a decided, passing
        # Iref, else the difference is not the patch's alone.
        control_ok = g.error is None and spec.judge(row, g.iref)
        caught &= caught_at(f) and control_ok
        controls &= control_ok
        if f.error:
            parts.append(f"{c.name}: undecided ({f.error})")
        else:
            parts.append(f"{c.name}: {f.iref * 1e9:.3f} nA (drift {f.drift:.3%}, peak "
                         f"{f.peak * 1e9:.3f} nA)")
        if not control_ok:
            parts.append(f"{c.name}: the good design's run at the same settings "
                         f"{'failed: ' + g.error if g.error else f'gave {g.iref * 1e9:.3f} nA'}")
    record_fault("fault_ratio_1", caught, "spec",
                 "iref_27c_3v3 row with M2:M1 = 1 on 10 ms bench runs from the bench's .ic: "
                 "Iref settled (last 20 periods within 0.2 % of the 20 periods 100 before; "
                  ".meas within 0.5 %) and every sample of the last 1 ms below 4 nA; "
                 + ("the good design passes the row at the same settings: " if controls else "")
                 + "; ".join(parts))
    assert caught, parts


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


def test_unsettled_fault_run_is_undecided(tmp_path):
    """The flow's 3 ms on a waveform still creeping up by 1.4 % per 100
    periods (as the patched core does at 3 ms) is not settled: decided only
    by the longer run."""
    t = np.linspace(0, LONG.period * 300, 300 * 40 + 1)
    y = 0.17e-9 * (1 + 0.014 * t / (LONG.period * 100))
    s = bench.BenchSettings()
    with pytest.raises(measure.NotSettled):
        measure.settled_average(t, y, s.period, s.n_avg, s.max_drift, s.settle_gap)
