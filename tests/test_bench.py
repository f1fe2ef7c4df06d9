"""The bench deck and the run judge: clocks that never overlap, the kit's
.lib sections, and runs that cannot give a decided figure failing."""
import dataclasses
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from ifnano import bench, kit, measure

PT = bench.Point(kit.TYPICAL, 27.0, 3.3)
S = bench.BenchSettings()


def pulse(spec: str, t: np.ndarray) -> np.ndarray:
    """Evaluate an ngspice PULSE(v1 v2 td tr tf pw per) independently."""
    v1, v2, td, tr, tf, pw, per = (float(x) for x in spec.split())
    tt = np.where(t < td, -1.0, (t - td) % per)
    y = np.full_like(t, v1)
    rise = (tt >= 0) & (tt < tr)
    y[rise] = v1 + (v2 - v1) * tt[rise] / tr
    top = (tt >= tr) & (tt < tr + pw)
    y[top] = v2
    fall = (tt >= tr + pw) & (tt < tr + pw + tf)
    y[fall] = v2 + (v1 - v2) * (tt[fall] - tr - pw) / tf
    return y


def clocks(deck: str) -> dict:
    return {m.group(1): m.group(2) for m in re.finditer(r"^v(phi\w+) \w+ 0 PULSE\((.*)\)$", deck, re.M)}


def test_deck_uses_kit_sections_and_declared_ports(tmp_path):
    d = bench.deck_text(tmp_path / "dut.sp", PT, S)
    assert re.search(r"^\.lib '.*cornerMOShv\.lib' mos_tt$", d, re.M)
    assert re.search(r"^\.lib '.*cornerCAP\.lib' cap_typ$", d, re.M)
    assert "xdut vdd vss iref phi1 phi1b phi2 phi2b ptat_core" in d
    assert ".temp 27.0" in d and "vdd vdd 0 3.3" in d


@pytest.mark.parametrize("vdd", [2.0, 3.6])
def test_clock_phases_never_overlap_and_are_complementary(tmp_path, vdd):
    d = bench.deck_text(tmp_path / "dut.sp", bench.Point(kit.TYPICAL, 27.0, vdd), S)
    c = clocks(d)
    assert set(c) == {"phi1", "phi1b", "phi2", "phi2b"}
    t = np.linspace(0, 3 * S.period, 300001)
    p1, p2 = pulse(c["phi1"], t), pulse(c["phi2"], t)
    half = vdd / 2
    assert not np.any((p1 > 0.1 * vdd) & (p2 > 0.1 * vdd)), "phases overlap"
    # Each phase is high for a good part of every period.
    assert (p1 > half).mean() > 0.45 and (p2 > half).mean() > 0.45
    assert np.allclose(pulse(c["phi1b"], t), vdd - p1)
    assert np.allclose(pulse(c["phi2b"], t), vdd - p2)


def test_initial_conditions_track_temperature(tmp_path):
    cold = bench.deck_text(tmp_path / "d", bench.Point(kit.TYPICAL, -40.0, 3.3), S)
    hot = bench.deck_text(tmp_path / "d", bench.Point(kit.TYPICAL, 125.0, 3.3), S)
    ng = lambda d: float(re.search(r"v\(xdut\.ng\)=([\d.e-]+)", d).group(1))
    assert ng(cold) > ng(hot)


# ---- the run judge on synthetic output ----------------------------------------
def fake_run(tmp_path, iref=5e-9, stop=None, meas_scale=1.0, drift=0.0, pp_scale=1.0):
    t = np.linspace(0, S.tstop if stop is None else stop, 30001)
    # a 1 % p-p ripple at the clock frequency on top of the average
    i = iref * (1 + drift * t / S.tstop) * (1 + 0.005 * np.sin(2 * np.pi * t / S.period))
    lines = [" time i(viref) i(vdd)"] + [f" {a:.12e} {b:.12e} {-3 * b:.12e}" for a, b in zip(t, i)]
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    win = S.n_avg * S.period
    q = measure.average(t, i, S.tstop - win, S.tstop) * win if stop is None else 0
    last = t >= S.tstop - S.period
    pp = (i[last].max() - i[last].min()) if stop is None else 0
    log = f"q_iref = {q * meas_scale:.9e}\nq_vdd = {-3 * q:.9e}\ni_pp = {pp * pp_scale:.9e}\n"
    return log


def test_measure_run_good(tmp_path):
    r = bench.measure_run(tmp_path, PT, fake_run(tmp_path), S)
    assert r.iref == pytest.approx(5e-9) and r.idd == pytest.approx(15e-9)


def test_run_stopped_early_fails(tmp_path):
    log = fake_run(tmp_path, stop=S.tstop * 0.9)
    with pytest.raises(measure.MeasureError, match="stopped|outside"):
        bench.measure_run(tmp_path, PT, log, S)


@pytest.mark.parametrize("scale,ok", [(1.004, True), (1.006, False), (0.994, False), (0.996, True), (2.0, False)])
def test_meas_cross_check(tmp_path, scale, ok):
    log = fake_run(tmp_path, meas_scale=scale)
    if ok:
        bench.measure_run(tmp_path, PT, log, S)
    else:
        with pytest.raises(measure.MeasureError, match="disagree"):
            bench.measure_run(tmp_path, PT, log, S)


@pytest.mark.parametrize("scale,ok", [(1.004, True), (0.996, True), (1.006, False), (0.994, False)])
def test_ripple_cross_check(tmp_path, scale, ok):
    log = fake_run(tmp_path, pp_scale=scale)
    if ok:
        r = bench.measure_run(tmp_path, PT, log, S)
        assert r.ripple == pytest.approx(0.01, rel=2e-3)
    else:
        with pytest.raises(measure.MeasureError, match="ripple"):
            bench.measure_run(tmp_path, PT, log, S)


def test_unsettled_run_fails(tmp_path):
    with pytest.raises(measure.NotSettled):
        bench.measure_run(tmp_path, PT, fake_run(tmp_path, drift=0.05), S)


def test_missing_meas_fails(tmp_path):
    fake_run(tmp_path)
    with pytest.raises(measure.MeasureError):
        bench.measure_run(tmp_path, PT, "no measures here\n", S)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="ngspice"):
        bench.run_point(tmp_path / "dut.sp", PT, tmp_path / "run", S)


def test_ngspice_error_fails(tmp_path):
    """A netlist ngspice cannot read gives no figure."""
    bad = tmp_path / "dut.sp"
    bad.write_text(".subckt ptat_core vdd vss iref phi1 phi1b phi2 phi2b\nR1 vdd\n.ends\n")
    with pytest.raises(measure.MeasureError):
        bench.run_point(bad, PT, tmp_path / "run", dataclasses.replace(S, n_periods=5, n_avg=1, settle_gap=2))


def test_wrong_kit_fails(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitMissing):
        kit.lib_lines(kit.TYPICAL)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitMissing):
        kit.spiceinit()


def test_unknown_corner_section_fails():
    with pytest.raises(ValueError):
        kit.Corner("tt", "cap_typ")       # ihp-hdl21's name, not the kit's
    with pytest.raises(ValueError):
        kit.Corner("mos_tt", "nokit_typ")
