"""The start-up bench: its deck, its judge on the self-written cases of
tests/cases/bench/startup (short settings, CASE_S), and one real ngspice
run of the schematic at mos_tt/cap_typ/27 C/3.3 V."""
import dataclasses
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from ifnano import bench, bench_startup, kit, measure, ptat_ref

CASES = Path(__file__).resolve().parent / "cases" / "bench" / "startup"
PT = bench.Point(kit.TYPICAL, 27.0, 3.3)
CASE_S = dataclasses.replace(bench_startup.StartupSettings(), n_periods=30, n_avg=4,
                             settle_gap=6, limit_periods=20)
T = CASE_S.period


def run_dir(tmp_path, wave="good"):
    d = tmp_path / "run"
    d.mkdir(exist_ok=True)
    shutil.copyfile(CASES / f"wave_{wave}.txt", d / "wave.txt")
    return d


def log(name="good", **repl):
    text = (CASES / f"log_{name}.txt").read_text()
    for k, v in repl.items():
        text = re.sub(rf"^{k} = .*$", f"{k} = {v!r}", text, flags=re.M)
    return text


def test_defaults_come_from_the_specification():
    s = bench_startup.default_settings()
    assert s.limit_periods == 200 and s.floor == pytest.approx(40e-12)
    # past the row's limit by the final window and the earlier one: the
    # not-started rule reads every period from the limit to the end
    assert s.n_periods == S_PERIODS and s.n_periods >= s.limit_periods + s.n_avg
    assert s.tstop == pytest.approx(S_PERIODS * 1e-5)


S_PERIODS = bench_startup.StartupSettings().n_periods


def test_deck_starts_from_zero_with_a_ramp(tmp_path):
    s = bench_startup.StartupSettings()
    d = bench_startup.deck_text(bench.schematic_view(tmp_path / "ref.sp"), PT)
    assert ".ic" not in d and re.search(r"^tran 5e-08 [\d.e-]+ 0 5e-08 uic$", d, re.M)
    assert "vdd vdd 0 PWL(0 0 1e-05 3.3)" in d and "viref iref 0 PWL(0 0 1e-05 0.6)" in d
    # the input clock follows the supply ramp: a unit square wave times v(vdd)
    assert "bclk clk 0 v=v(vdd)*v(clku)" in d
    assert re.search(r"^vclku clku 0 PULSE\(0 1 0 1e-08 1e-08 4\.99e-06 1e-05\)$", d, re.M)
    assert "xdut vdd vss iref clk ptat_ref" in d
    opts = re.search(r"^\.options (.*)$", d, re.M).group(1).split()
    assert {"method=gear", "reltol=0.0001", "abstol=1e-14", "gmin=1e-15"} <= set(opts)
    assert "@n.xdut.xstartup.xm10.nsg13_hv_nmos[ids]" in d
    assert "meas tran m_tset when dev=0.01 cross=LAST" in d
    # ngspice's own T/200 average of i(viref) on the run's time points, the
    # cross-check of the settling figure, after the wave file is written
    tail = d[d.index("wrdata wave.txt"):]
    for line in ("  set xfin = $&m_fin", "  let xq = integ(i(viref))",
                 "  let xma1 = ({$xtp}.xq - xqb) / 5e-08",
                 "  let xma2 = (xqa - {$xtp}.xq) / 5e-08",
                 "  let xin2 = (xsa ge 5e-08) and (xsa le 0.00205)",
                 "  let xo1 = (abs(xma1 / $xfin - 1) gt 0.01) * xin1 * xt1",
                 "  let xo2 = (abs(xma2 / $xfin - 1) gt 0.01) * xin2 * xsa",
                 "  print p_tset_ma p_ma_n"):
        assert line in tail, line
    T, n = s.period, s.n_periods
    g = lambda x: f"{x:.9g}"
    assert f"m_fin avg i(viref) from={g((n - s.n_avg) * T)} to={g(n * T)}" in d
    p1 = (n - s.settle_gap) * T
    assert f"m_prev avg i(viref) from={g(p1 - s.n_avg * T)} to={g(p1)}" in d
    assert f"m_late avg i(viref) from=0.002 to={g(n * T)}" in d


@pytest.mark.parametrize("ports", [("vdd", "vss", "iref"), ("vdd", "vss", "iref", "phi1", "phi1b", "phi2", "phi2b")])
def test_deck_refuses_a_view_without_the_clock_input(tmp_path, ports):
    v = bench.flat_view(tmp_path / "x.sp", "ptat_ref", ports)
    with pytest.raises(measure.MeasureError, match="clk|phases"):
        bench_startup.deck_text(v, PT, dataclasses.replace(CASE_S, branch_currents=False))


def test_deck_without_the_device_map_is_refused(tmp_path):
    """M5 (the cross-check's smooth output current) must be mapped; M10
    and M11 too unless branch_currents is off."""
    v = bench.flat_view(tmp_path / "x.sp", "ptat_ref", ptat_ref.PORTS)
    with pytest.raises(measure.MeasureError, match="M5"):
        bench_startup.deck_text(v, PT)
    m5 = {"M5": ("xm5", "sg13_hv_pmos", 1)}
    v = bench.flat_view(tmp_path / "x.sp", "ptat_ref", ptat_ref.PORTS, m5)
    with pytest.raises(measure.MeasureError, match="M10"):
        bench_startup.deck_text(v, PT)
    d = bench_startup.deck_text(v, PT, dataclasses.replace(CASE_S, branch_currents=False))
    assert "[ids]" in d and "xm10" not in d and "let i_sense = @n.xdut.xm5.nsg13_hv_pmos[ids]" in d
    assert "let dev = abs(i_sense / m_fin_s - 1)" in d


def test_good_case(tmp_path):
    r = bench_startup.measure_run(run_dir(tmp_path), PT, log(), CASE_S)
    assert r.started and r.periods == 6
    assert r.settling_s == pytest.approx(T_PY, abs=1e-15)
    assert r.iref == pytest.approx(5e-9, rel=1e-5) and r.idd == pytest.approx(17e-9, rel=1e-5)
    assert r.i_m10 == pytest.approx(5e-22) and r.i_m11 == pytest.approx(6.5e-14)
    assert r.settling_meas_s == pytest.approx(T_PY, abs=1e-15)
    assert r.extra["settling_m5_s"] == pytest.approx(6 * T - 1e-6 * T / 3, abs=1e-15)


# The case's last exit (make_event_cases.py: the period averages jump from
# 0.985 F to F across 6 T in 1e-6 T): i(viref) averaged over T/200 rises
# linearly from 0.985 F to F in the 50 ns after 6 T, through the band edge
# 0.99 F a third of the way.
T_PY = 6 * T + (T / 200) / 3


@pytest.mark.parametrize("t_meas,ok", [(T_PY - 19.99e-6, True), (T_PY - 20.01e-6, False),
                                       (T_PY + 19.99e-6, True), (T_PY + 20.01e-6, False)])
def test_meas_crossing_within_two_periods_each_side(tmp_path, t_meas, ok):
    """Python: the last exit of the averaged Iref from the band at 60 us +
    50 ns / 3; ngspice's own (its T/200 average of i(viref) on its grid)
    must lie within 2 periods (20 us) of it: just inside passes, just past
    fails, each side. M5's crossing is reported and gates nothing."""
    assert bench_startup.CROSS_TOL_PERIODS == 2.0
    lg = log(p_tset_ma=t_meas, p_tset=T_PY + 30 * T)
    if ok:
        bench_startup.measure_run(run_dir(tmp_path), PT, lg, CASE_S)
    else:
        with pytest.raises(measure.MeasureError, match="periods apart"):
            bench_startup.measure_run(run_dir(tmp_path), PT, lg, CASE_S)


@pytest.mark.parametrize("fin,ok", [(5.024e-9, True), (5.026e-9, False), (4.976e-9, True), (4.974e-9, False)])
def test_final_value_python_vs_meas_each_side(tmp_path, fin, ok):
    lg = log(p_fin=fin, p_prev=fin)
    if ok:
        bench_startup.measure_run(run_dir(tmp_path), PT, lg, CASE_S)
    else:
        with pytest.raises(measure.MeasureError, match="final Iref"):
            bench_startup.measure_run(run_dir(tmp_path), PT, lg, CASE_S)


@pytest.mark.parametrize("m11,ok", [(6.66e-14, True), (6.67e-14, False), (6.34e-14, True), (6.33e-14, False)])
def test_branch_current_python_vs_meas_each_side(tmp_path, m11, ok):
    """1 % of the larger + 1 fA: 6.5e-14 planted; 1.6 fA apart agrees on
    either side, 1.7 fA does not."""
    lg = log(p_i_m11=m11)
    if ok:
        bench_startup.measure_run(run_dir(tmp_path), PT, lg, CASE_S)
    else:
        with pytest.raises(measure.MeasureError, match="i_m11"):
            bench_startup.measure_run(run_dir(tmp_path), PT, lg, CASE_S)


def test_ngspice_windows_unsettled_is_undecided(tmp_path):
    with pytest.raises(measure.NotSettled):
        bench_startup.measure_run(run_dir(tmp_path), PT, log(p_prev=5.02e-9), CASE_S)


def test_not_started_is_a_decided_failing_figure(tmp_path):
    r = bench_startup.measure_run(run_dir(tmp_path, "nostart"), PT, log("nostart"), CASE_S)
    assert not r.started and r.settling_s == math.inf and r.periods is None
    assert r.i_m10 is None


def test_not_started_but_ngspice_disagrees_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no start"):
        bench_startup.measure_run(run_dir(tmp_path, "nostart"), PT,
                                  log("nostart", p_late=4.1e-11), CASE_S)


def test_still_moving_is_undecided(tmp_path):
    with pytest.raises(measure.NotSettled):
        bench_startup.measure_run(run_dir(tmp_path, "moving"), PT, log(), CASE_S)


@pytest.mark.parametrize("garble", ["missing", "truncated", "unparsed", "header", "stopped", "tend",
                                    "no_tset", "no_fin", "no_tset_ma", "no_grid", "short_grid"])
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
        lines[100] = lines[100] + " 1.0.0"
        w.write_text("\n".join(lines) + "\n")
    elif garble == "header":
        w.write_text("\n".join([lines[0].replace("i_m10", "i_m1")] + lines[1:]) + "\n")
    elif garble == "stopped":
        w.write_text("\n".join(lines[:-30]) + "\n")
    elif garble == "tend":
        lg = log(p_tend=2.9e-4)
    elif garble == "no_tset":
        lg = re.sub(r"^p_tset = .*\n", "", lg, flags=re.M)
    elif garble == "no_fin":
        lg = re.sub(r"^p_fin = .*\n", "", lg, flags=re.M)
    elif garble == "no_tset_ma":
        lg = re.sub(r"^p_tset_ma = .*\n", "", lg, flags=re.M)
    elif garble == "no_grid":
        lg = re.sub(r"^p_ma_n = .*\n", "", lg, flags=re.M)
    elif garble == "short_grid":                 # one window end short of 2 x 30 x 200
        lg = log(p_ma_n=2 * 30 * 200 * (1 - 1e-3) - 1)
    with pytest.raises(measure.MeasureError):
        bench_startup.measure_run(d, PT, lg, CASE_S)


def fake(settling, started=True):
    return bench_startup.StartupResult(PT, Path("."), started, None, settling, math.nan,
                                       5e-9, 17e-9, None, None)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_the_longest_in_either_order(order):
    a, b = bench.Point(kit.TYPICAL, -40.0, 2.0), bench.Point(kit.TYPICAL, 125.0, 3.6)
    items = [(a, fake(2.9e-4)), (b, fake(3.4e-4))]
    res = dict(items if order == 0 else items[::-1])
    assert bench_startup.worst(res) == (3.4e-4, b)
    res[a] = fake(math.inf, started=False)
    assert bench_startup.worst(res) == (math.inf, a)
    with pytest.raises(measure.MeasureError):
        bench_startup.worst({a: measure.MeasureError("x")})


def test_real_start_up_of_the_schematic(tmp_path):
    """One real run (80-400 s: 205 periods, with the fallbacks where
    ngspice needs them): ptat_ref's schematic netlist from all-zero state at
    mos_tt/cap_typ/27 C/3.3 V. Figures as the bench measured them on the
    cell of ed3ba27 (the clock driver with its own PMOS bias branch): settles
    in 0.302 ms (30 periods), Iref 5.014 nA, IDD 27.71 nA (the clock driver
    included), M10 off (below 1 fA), M11 about 0.4 pA. (The cell of 58d58d0,
    the driver's starved PMOS on vp: 0.305 ms, 4.984 nA, 24.52 nA.) Checked
    against the equation of the paper: VT*fclk*C1*ln p is 5.00 nA; here
    within 10 %."""
    net = tmp_path / "ptat_ref.sp"
    with open(net, "w") as f:
        ptat_ref.write_sim_netlist(ptat_ref.PtatRefParams(), f)
    r = bench_startup.run_point(bench.schematic_view(net), PT, tmp_path / "run")
    assert r.started and 20 <= r.periods <= 40 and 0.2e-3 < r.settling_s < 0.4e-3
    assert abs(r.settling_s - r.settling_meas_s) <= bench_startup.CROSS_TOL_PERIODS * T
    assert r.iref == pytest.approx(5.014e-9, rel=5e-3)
    ideal = measure.vt(27.0) * 100e3 * ptat_ref.PtatRefParams().core.c1 * math.log(8)
    assert 0.9 < r.iref / ideal < 1.1
    assert abs(r.i_m10) < 1e-15 and 1e-15 < r.i_m11 < 1e-12
    assert r.idd == pytest.approx(27.71e-9, rel=2e-2)
    # The short form CI runs (80 periods) at the same point: its figure
    # stands, and it is the full run's within the bench's cross-check
    # tolerance (2 periods), the settled Iref and IDD within 0.2 %.
    q = bench_startup.run_point_short(bench.schematic_view(net), PT, tmp_path / "short",
                                      bench_startup.default_settings())
    assert q.extra["form"] == "short (80 periods)" and not (tmp_path / "short" / "full").exists()
    assert abs(q.settling_s - r.settling_s) <= bench_startup.CROSS_TOL_PERIODS * T
    assert q.iref == pytest.approx(r.iref, rel=2e-3) and q.idd == pytest.approx(r.idd, rel=2e-3)


def test_real_start_up_of_an_extracted_form_view(tmp_path):
    """The same run (its short form) on tests/cases/bench/ext_wrapper.sp (self-written in
    klayout-pex's form, the schematic's circuit: X$<n> devices, M2 as eight
    finger lines, the nets the layout does not label as $<n>, nets below
    the wrapper's Xext): the view finds M5, M10, M11 and the clock driver's
    devices by terminals (through the anonymous nets) and reads their
    currents through its renamed copy. The figures match the schematic's
    (same circuit; the finger lines' own junction areas move the leakages)."""
    src = tmp_path / "ptat_ref_ext.sp"
    shutil.copyfile(Path(__file__).resolve().parent / "cases" / "bench" / "ext_wrapper.sp", src)
    v = bench.extracted_view(src, "ptat_ref", ptat_ref.PORTS)
    # the short form, as CI runs the extracted view
    r = bench_startup.run_point_short(v, PT, tmp_path / "run", bench_startup.default_settings())
    assert r.extra["form"] == "short (80 periods)"
    assert r.started and 20 <= r.periods <= 40
    assert r.iref == pytest.approx(5.014e-9, rel=5e-3)
    assert abs(r.i_m10) < 1e-15 and 1e-15 < r.i_m11 < 1e-12


@pytest.mark.parametrize("vdd_meas,ok", [(-17.17e-9, True), (-17.18e-9, False),
                                         (-16.84e-9, True), (-16.82e-9, False)])
def test_idd_python_vs_meas_each_side(tmp_path, vdd_meas, ok):
    """IDD 17 nA planted; the .meas average within 1 % of the larger."""
    lg = log(p_vdd=vdd_meas)
    if ok:
        bench_startup.measure_run(run_dir(tmp_path), PT, lg, CASE_S)
    else:
        with pytest.raises(measure.MeasureError, match="IDD"):
            bench_startup.measure_run(run_dir(tmp_path), PT, lg, CASE_S)


# ------------------------------------------------------------ short form
def test_short_settings_are_the_bench_stopped_earlier():
    s = bench_startup.default_settings()
    ss = bench_startup.short_settings()
    assert ss.n_periods == bench_startup.SHORT_PERIODS == 80
    # the not-started window moves inside the run, nothing else changes
    assert ss.limit_periods == ss.n_periods - s.n_avg
    assert dataclasses.replace(ss, n_periods=s.n_periods, limit_periods=s.limit_periods) == s
    assert bench_startup.SHORT_MARGIN + s.n_avg + s.settle_gap <= ss.n_periods


def _su(started=True, settling=0.3e-3, pt=PT):
    return bench_startup.StartupResult(pt, Path("."), started, 30 if started else None,
                                       settling if started else math.inf, settling,
                                       5e-9, 27e-9, 0.0, 4e-13, {})


@pytest.mark.parametrize("settling,ok", [(0.3e-3, True), (0.6e-3, True), (0.6e-3 * (1 + 1e-6), False),
                                         (0.79e-3, False)])
def test_short_decides_each_side_of_the_margin(settling, ok):
    """The short run (80 periods) decides when the last band exit lies at
    least 20 periods (0.2 ms) before its end: 0.6 ms passes, just past it
    does not."""
    ss = bench_startup.short_settings()
    assert bench_startup.short_decides(_su(settling=settling), ss) is ok


def test_short_never_decides_not_started():
    ss = bench_startup.short_settings()
    assert not bench_startup.short_decides(_su(started=False), ss)
    assert not bench_startup.short_decides(measure.NotSettled("x", 1e-9), ss)


@pytest.mark.parametrize("short,full_runs", [
    ("good", 0), ("late", 1), ("not_started", 1), ("unsettled", 1), ("error", 1)])
def test_run_point_short_runs_the_full_bench_where_the_short_one_does_not_decide(
        tmp_path, monkeypatch, short, full_runs):
    """run_point_short: the short run's figure stands only when it
    decides; else the full 205-period run gives it (its folder 'full'),
    and the figure says which run gave it."""
    calls = []

    def fake(view, pt, run_dir, s):
        calls.append((Path(run_dir).name, s.n_periods))
        if s.n_periods == bench_startup.SHORT_PERIODS:
            if short == "good":
                return _su(settling=0.31e-3)
            if short == "late":
                return _su(settling=0.65e-3)
            if short == "not_started":
                return _su(started=False)
            if short == "unsettled":
                raise measure.NotSettled("planted: final window creeping", 5e-9)
            raise measure.MeasureError("planted: ngspice timed out")
        return _su(settling=0.64e-3)
    monkeypatch.setattr(bench_startup, "run_point", fake)
    r = bench_startup.run_point_short(None, PT, tmp_path / "su", bench_startup.default_settings())
    assert calls[0] == ("short", 80)
    assert len(calls) == 1 + full_runs
    if full_runs:
        assert calls[1] == ("full", 205)
        assert r.settling_s == 0.64e-3 and r.extra["form"] == "full (205 periods)"
        assert r.extra["short_outcome"]
    else:
        assert r.settling_s == 0.31e-3 and r.extra["form"] == "short (80 periods)"


def test_run_point_short_full_run_failure_is_not_hidden(tmp_path, monkeypatch):
    """Where neither run decides, the full run's error is the outcome."""
    def fake(view, pt, run_dir, s):
        raise measure.NotSettled(f"planted: {s.n_periods} periods not settled", 5e-9)
    monkeypatch.setattr(bench_startup, "run_point", fake)
    with pytest.raises(measure.NotSettled, match="205 periods"):
        bench_startup.run_point_short(None, PT, tmp_path / "su", bench_startup.default_settings())


@pytest.mark.parametrize("order", [0, 1])
def test_deck_ngspice_settling_is_the_later_exit_in_either_order(tmp_path, order):
    """ngspice's own settling figure (p_tset_ma), the cross-check of the
    Python one: the deck's lines read back on unequal averages, the later
    last exit from the band in one of xma1 (windows ending at the time
    points xt1) and xma2 (ending a window later, at xsa), the earlier in
    the other, in both orders; an average out of the band past the run's
    end (xin 0) does not count."""
    from test_bench import ngspice_lets
    s = bench_startup.StartupSettings()
    d = bench_startup.deck_text(bench.schematic_view(tmp_path / "ref.sp"), PT)
    w = s.period / s.smooth_per_period
    t = np.array([1e-5, 2e-5, 3e-5, 4e-5, 5e-5])
    fin = 5e-9
    late = np.array([0.0, 5.2e-9, 5.2e-9, 5.0e-9, 0.0])     # last out of the band at 3e-5
    early = np.array([0.0, 4.8e-9, 5.0e-9, 5.0e-9, 0.0])    # at 2e-5
    xin = np.array([1.0, 1.0, 1.0, 1.0, 0.0])
    xma1, xma2 = (late, early) if order == 0 else (early, late)
    got = ngspice_lets(d, ("xo1", "xo2", "xe1", "xe2", "p_tset_ma"),
                       dict(xma1=xma1, xma2=xma2, xin1=xin, xin2=xin, xt1=t, xsa=t + w, xfin=fin))
    want = 3e-5 if order == 0 else 3e-5 + w
    assert got["p_tset_ma"] == pytest.approx(want, abs=1e-15)
