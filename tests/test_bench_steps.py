"""The supply-step bench: its deck and its judge on the self-written cases
of tests/cases/bench/steps (three levels of 20 periods, CASE_S). No real
run here: the start-up test runs the same deck machinery on ngspice."""
import dataclasses
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from ifnano import bench, bench_steps, kit, measure

CASES = Path(__file__).resolve().parent / "cases" / "bench" / "steps"
PT = bench.Point(kit.TYPICAL, 27.0, 3.3)
CASE_S = dataclasses.replace(bench_steps.StepSettings(), plateau=20, n_avg=4, settle_gap=6)
T = CASE_S.period


def run_dir(tmp_path):
    d = tmp_path / "run"
    d.mkdir(exist_ok=True)
    shutil.copyfile(CASES / "wave_good.txt", d / "wave.txt")
    return d


def log(**repl):
    text = (CASES / "log_good.txt").read_text()
    for k, v in repl.items():
        text = re.sub(rf"^{k} = .*$", f"{k} = {v!r}", text, flags=re.M)
    return text


def test_supply_pwl_levels_and_edges():
    s = dataclasses.replace(bench_steps.StepSettings(), plateau=100)
    assert bench_steps.supply_pwl(s) == ("PWL(0 3.3 0.001 3.3 0.00101 2 0.002 2 0.00201 3.6 "
                                         "0.003 3.6)")
    assert s.n_periods == 300
    d = bench_steps.StepSettings()
    assert d.n_periods == 3 * d.plateau


def test_deck(tmp_path):
    s = bench_steps.StepSettings()
    g = lambda x: f"{x:.9g}"
    T, P = s.period, s.plateau
    d = bench_steps.deck_text(bench.schematic_view(tmp_path / "ref.sp"), PT)
    assert "v(xdut.xstartup.su)=0" in d and "v(xdut.xcore.vc)=0" in d
    assert "uic" not in d and "bclk clk 0 v=v(vdd)*v(clku)" in d
    assert "xdut vdd vss iref clk ptat_ref" in d
    opts = re.search(r"^\.options (.*)$", d, re.M).group(1).split()
    assert {"method=gear", "reltol=0.0001", "abstol=1e-14", "gmin=1e-15"} <= set(opts)
    assert re.search(rf"^tran 5e-08 {g(3 * P * T)} 0 5e-08$", d, re.M)
    assert (f"meas tran m_rec1 when dev1=0.01 cross=LAST from={g(P * T)} to={g(2 * P * T)}") in d
    assert f"meas tran m_fin2 avg i(viref) from={g((3 * P - s.n_avg) * T)} to={g(3 * P * T)}" in d
    with pytest.raises(ValueError):
        bench_steps.deck_text(bench.schematic_view(tmp_path / "ref.sp"),
                              bench.Point(kit.TYPICAL, 27.0, 2.0))
    with pytest.raises(measure.MeasureError, match="clk|phases"):
        bench_steps.deck_text(bench.flat_view(tmp_path / "x.sp", "ptat_ref",
                                              ("vdd", "vss", "iref", "phi1", "phi1b", "phi2", "phi2b")), PT)


def test_good_case(tmp_path):
    r = bench_steps.measure_run(run_dir(tmp_path), PT, log(), CASE_S)
    p0, p1, p2 = r.plateaus
    assert [p.vdd for p in r.plateaus] == [3.3, 2.0, 3.6]
    assert p0.periods is None and p1.periods == 4 and p2.periods == 3
    assert p1.iref == pytest.approx(4.95e-9, rel=1e-5) and p2.iref == pytest.approx(5.1e-9, rel=1e-5)
    assert r.worst_recovery_s == pytest.approx(R_PY - 20 * T, abs=1e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_recovery_is_the_longer_in_either_order(order):
    a = bench_steps.Plateau(2.0, 5e-9, 0.0, 4, 4e-5, 3.5e-5)
    b = bench_steps.Plateau(3.6, 5e-9, 0.0, 7, 7e-5, 6.5e-5)
    first = bench_steps.Plateau(3.3, 5e-9, 0.0, None, None, None)
    pl = [first, a, b] if order == 0 else [first, b, a]
    assert bench_steps.StepResult(PT, Path("."), pl).worst_recovery_s == 7e-5


# The case's last exit after step 1 (make_event_cases.py): as in the
# start-up case, a third of the 50 ns averaging window after 24 T.
R_PY = 24 * T + (T / 200) / 3


@pytest.mark.parametrize("rec,ok", [(R_PY - 19.99e-6, True), (R_PY - 20.01e-6, False),
                                    (R_PY + 19.99e-6, True), (R_PY + 20.01e-6, False)])
def test_meas_recovery_within_two_periods_each_side(tmp_path, rec, ok):
    """Step 1 at 200 us; Python's last exit of the averaged Iref from the
    band at 240 us + 50 ns / 3 (4 periods after the step): ngspice's
    crossing within 2 periods (20 us) agrees, just past either end it does
    not."""
    assert bench_steps.CROSS_TOL_PERIODS == 2.0
    if ok:
        bench_steps.measure_run(run_dir(tmp_path), PT, log(p_rec1=rec), CASE_S)
    else:
        with pytest.raises(measure.MeasureError, match="periods apart"):
            bench_steps.measure_run(run_dir(tmp_path), PT, log(p_rec1=rec), CASE_S)


def test_ngspice_inside_the_band_but_python_outside_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="inside the band"):
        bench_steps.measure_run(run_dir(tmp_path), PT, log(p_max2=0.009), CASE_S)


def test_unsettled_plateau_is_undecided(tmp_path):
    d = run_dir(tmp_path)
    w = measure.read_wrdata(d / "wave.txt", ["i(viref)", "i(vdd)"])
    y = w["i(viref)"].copy()
    t = w["time"]
    late = (t > 33 * T) & (t < 36 * T)       # level 1's earlier window (30-34 T) moved
    y[late] *= 1.01
    lines = [" time i(viref) i(vdd)"] + [f" {a:.12e} {b:.12e} {c:.12e}"
                                         for a, b, c in zip(t, y, w["i(vdd)"])]
    (d / "wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.NotSettled):
        bench_steps.measure_run(d, PT, log(), CASE_S)


@pytest.mark.parametrize("garble", ["missing", "truncated", "unparsed", "stopped", "tend",
                                    "no_rec", "no_fin", "fin_off"])
def test_missing_or_garbled_input_fails(tmp_path, garble):
    d = run_dir(tmp_path)
    w = d / "wave.txt"
    lg = log()
    lines = w.read_text().splitlines()
    if garble == "missing":
        w.unlink()
    elif garble == "truncated":
        w.write_text("\n".join(lines[:2]) + "\n")
    elif garble == "unparsed":
        lines[50] = lines[50].replace("e-09", "e-0x", 1)
        w.write_text("\n".join(lines) + "\n")
    elif garble == "stopped":
        w.write_text("\n".join(lines[:-20]) + "\n")
    elif garble == "tend":
        lg = log(p_tend=5.9e-4)
    elif garble == "no_rec":
        lg = re.sub(r"^p_rec2 = .*\n", "", lg, flags=re.M)
    elif garble == "no_fin":
        lg = re.sub(r"^p_fin1 = .*\n", "", lg, flags=re.M)
    elif garble == "fin_off":
        lg = log(p_fin1=4.98e-9, p_prev1=4.98e-9)
    with pytest.raises(measure.MeasureError):
        bench_steps.measure_run(d, PT, lg, CASE_S)


@pytest.mark.parametrize("fin,ok", [(4.974e-9, True), (4.976e-9, False), (4.926e-9, True), (4.924e-9, False)])
def test_plateau_python_vs_meas_each_side(tmp_path, fin, ok):
    """Level 1 settles at 4.95 nA; ngspice's average agrees within 0.5 %."""
    lg = log(p_fin1=fin, p_prev1=fin)
    if ok:
        bench_steps.measure_run(run_dir(tmp_path), PT, lg, CASE_S)
    else:
        with pytest.raises(measure.MeasureError, match="plateau 1"):
            bench_steps.measure_run(run_dir(tmp_path), PT, lg, CASE_S)


@pytest.mark.parametrize("prev,ok", [(4.95e-9 * 1.0019, True), (4.95e-9 * 1.0021, False),
                                     (4.95e-9 * 0.9981, True), (4.95e-9 * 0.9979, False)])
def test_plateau_ngspice_windows_each_side(tmp_path, prev, ok):
    lg = log(p_prev1=prev)
    if ok:
        bench_steps.measure_run(run_dir(tmp_path), PT, lg, CASE_S)
    else:
        with pytest.raises(measure.NotSettled):
            bench_steps.measure_run(run_dir(tmp_path), PT, lg, CASE_S)
