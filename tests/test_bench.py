"""The bench deck and the run judge: the input clock on clk, the kit's .lib
sections and integration settings, the views (schematic, flat, extracted),
and runs that cannot give a decided figure failing."""
import dataclasses
import os
import re
import shutil
import signal
import time
from pathlib import Path

import numpy as np
import pytest

from ifnano import bench, kit, measure, ptat_ref

PT = bench.Point(kit.TYPICAL, 27.0, 3.3)
S = bench.BenchSettings()
PORTS4 = ("vdd", "vss", "iref", "clk")
PORTS7 = ("vdd", "vss", "iref", "phi1", "phi1b", "phi2", "phi2b")
# The stand-ins of tests/cases/bench: two kit PMOS, "M5" (the output) and
# "MK3P" (a clock-driver device), each carrying a current an ideal source
# forces from vdd.
STANDIN_DEVICES = {"M5": ("xm5", kit.PMOS, 1), "MK3P": ("xmk3p", kit.PMOS, 1)}


def standin(netlist, **kw) -> bench.View:
    """The stand-in cells of tests/cases/bench (.subckt ptat_ref, flat)."""
    return bench.flat_view(Path(netlist), "ptat_ref", kw.pop("ports", PORTS4),
                           kw.pop("devices", STANDIN_DEVICES), name="stand-in",
                           supply=kw.pop("supply", {"M5": 1, "MK3P": 1}),
                           clock_supply=kw.pop("clock_supply", ("MK3P",)))


def sch(path) -> bench.View:
    return bench.schematic_view(Path(path))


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


def clock_of(deck: str) -> str:
    got = re.findall(r"^vclk clk 0 PULSE\((.*)\)$", deck, re.M)
    assert len(got) == 1, "one input clock on clk"
    return got[0]


def test_deck_uses_kit_sections_declared_ports_and_integration(tmp_path):
    d = bench.deck_text(sch(tmp_path / "dut.sp"), PT, S)
    assert re.search(r"^\.lib '.*cornerMOShv\.lib' mos_tt$", d, re.M)
    assert re.search(r"^\.lib '.*cornerCAP\.lib' cap_typ$", d, re.M)
    assert "xdut vdd vss iref clk ptat_ref" in d
    assert ".temp 27.0" in d and "vdd vdd 0 3.3" in d
    opts = re.search(r"^\.options (.*)$", d, re.M).group(1).split()
    assert {"method=gear", "reltol=0.0001", "abstol=1e-14", "gmin=1e-15"} <= set(opts)
    # maxstep T/200 = 50 ns, to the stop time
    assert re.search(rf"^tran 5e-08 {S.tstop:.9g} 0 5e-08$", d, re.M)
    # no phase is driven by the bench: they are the cell's own nets
    assert not re.search(r"^v\w* phi", d, re.M)


def test_solver_klu_only_when_asked(tmp_path):
    """ngspice's default solver unless the settings name KLU (the flow's
    unreduced R/C run only); any other name is refused."""
    d = bench.deck_text(sch(tmp_path / "dut.sp"), PT, S)
    assert S.solver == "sparse" and not re.search(r"^\.options .*\bklu\b", d, re.M | re.I)
    k = bench.deck_text(sch(tmp_path / "dut.sp"), PT, dataclasses.replace(S, solver="klu"))
    assert re.findall(r"^\.options klu$", k, re.M) == [".options klu"]
    assert k.replace(".options klu\n", "") == d
    with pytest.raises(ValueError, match="solver"):
        bench.deck_text(sch(tmp_path / "dut.sp"), PT, dataclasses.replace(S, solver="nokit"))


@pytest.mark.parametrize("vdd,edge", [(2.0, 10e-9), (3.6, 10e-9), (3.3, 1e-6)])
def test_input_clock_is_a_square_wave_on_clk(tmp_path, vdd, edge):
    """0 to VDD, the set edge time, 50 % duty at half height, 100 kHz."""
    s = dataclasses.replace(S, t_edge=edge)
    spec = clock_of(bench.deck_text(sch(tmp_path / "dut.sp"), bench.Point(kit.TYPICAL, 27.0, vdd), s))
    v1, v2, td, tr, tf, pw, per = (float(x) for x in spec.split())
    assert (v1, v2, tr, tf, per) == (0.0, vdd, pytest.approx(edge), pytest.approx(edge),
                                     pytest.approx(1e-5))
    t = np.linspace(0, 3 * per, 3_000_001)
    y = pulse(spec, t)
    assert (y > vdd / 2).mean() == pytest.approx(0.5, abs=1e-5)
    # the edge: 10 % to 90 % in 0.8 of the edge time
    k = np.nonzero((y >= 0.1 * vdd) & (y <= 0.9 * vdd) & (t < per / 4))[0]
    assert (t[k[-1]] - t[k[0]]) == pytest.approx(0.8 * edge, abs=2 * (t[1] - t[0]))


def test_edge_that_does_not_fit_is_refused(tmp_path):
    with pytest.raises(ValueError, match="edge"):
        bench.deck_text(sch(tmp_path / "dut.sp"), PT, dataclasses.replace(S, t_edge=3e-6))
    with pytest.raises(ValueError, match="edge"):
        bench.scaled_clock_lines(S.fclk, 0.0)


@pytest.mark.parametrize("ports,msg", [(PORTS7, "phases"), (("vdd", "vss", "iref"), "no port 'clk'"),
                                       (("vdd", "vss", "iref", "clk", "phi2"), "phases")])
def test_view_without_clk_or_with_phase_ports_is_refused(tmp_path, ports, msg):
    v = standin(tmp_path / "x.sp", ports=ports)
    with pytest.raises(measure.MeasureError, match=msg):
        bench.deck_text(v, PT, S)


def test_deck_ic_on_the_schematic_paths(tmp_path):
    """.ic on every internal net at its place in the hierarchy; su at 0 V
    (start-up off), vc empty, VDD-relative nets below VDD; no phase (the
    initial operating point sets them, clk low)."""
    d = bench.deck_text(sch(tmp_path / "dut.sp"), PT, S)
    ic = dict(re.findall(r"v\(([\w.]+)\)=([-\d.e]+)", re.search(r"^\.ic (.*)$", d, re.M).group(1)))
    assert set(ic) == {"xdut.ng", "xdut.vp", "xdut.nd2", "xdut.pf", "xdut.vr",
                       "xdut.xstartup.su", "xdut.xcore.vc"}
    assert float(ic["xdut.xstartup.su"]) == 0 and float(ic["xdut.xcore.vc"]) == 0
    assert 2.6 < float(ic["xdut.vp"]) < 2.8 and float(ic["xdut.vp"]) == float(ic["xdut.nd2"])
    # a flat view names the same nets at the top of the cell
    f = bench.deck_text(standin(tmp_path / "x.sp"), PT, S)
    assert "v(xdut.su)=0" in f and "v(xdut.vc)=0" in f and "xdut.xstartup" not in f


def test_deck_writes_phases_supply_paths_and_the_sensor(tmp_path):
    """The phases at the top of ptat_ref, every supply path's ids (current
    from vdd), M5's ids for the ripple's cross-check, ngspice's last time."""
    d = bench.deck_text(sch(tmp_path / "dut.sp"), PT, S)
    for ph in ("phi1", "phi1b", "phi2", "phi2b"):
        assert f"let v_{ph} = v(xdut.{ph})" in d
    assert "let i_sense = @n.xdut.xcore.xm5.nsg13_hv_pmos[ids]" in d
    assert "let is_mk1s = @n.xdut.xclock.xmk1s.nsg13_hv_pmos[ids]" in d
    assert "let is_m10 = @n.xdut.xstartup.xm10.nsg13_hv_nmos[ids]" in d
    assert "let is_ml3 = @n.xdut.xamp.xml3.nsg13_hv_pmos[ids]" in d
    t1 = S.tstop
    assert f"meas tran m_sense_pp pp i_sense from={t1 - S.period:.9g} to={t1:.9g}" in d
    # ngspice's own T/200 average runs after the wave file is written, on
    # the run's own time points, over the windows ending in the last period
    assert re.search(r"^tran 5e-08 0\.0004 0 5e-08$", d, re.M)
    tail = d[d.index("wrdata wave.txt"):]
    for line in ("let xq = integ(i(viref))", "let xsb = {$xtp}.xt - 5e-08",
                 "let xqb = interpolate({$xtp}.xq)", "let xsa = {$xtp}.xt + 5e-08",
                 "let xma1 = ({$xtp}.xq - xqb) / 5e-08", "let xma2 = (xqa - {$xtp}.xq) / 5e-08",
                 "let xin1 = (xt1 ge 0.00039) and (xt1 ge 5e-08) and (xt1 le 0.0004)",
                 "let xin2 = (xsa ge 0.00039) and (xsa le 0.0004)", "print p_ma_pp p_ma_n"):
        assert line in tail, line
    assert "let p_tend = time[length(time) - 1]" in d
    wr = re.search(r"^wrdata wave.txt (.*)$", d, re.M).group(1).split()
    assert wr[:6] == ["i(viref)", "i(vdd)", "v_phi1", "v_phi1b", "v_phi2", "v_phi2b"]
    assert set(wr[6:]) == {f"is_{n.lower()}" for n in bench.supply_paths(ptat_ref.devices(
        ptat_ref.PtatRefParams()))}
    # the saved vectors hold every one the lets read
    saved = set(re.search(r"^save (.*)$", d, re.M).group(1).split())
    for vec in re.findall(r"(@n\.[\w.]+\[ids\])", d):
        assert vec in saved


def test_supply_paths_and_their_signs():
    """Drain or source on vdd (not the bulk); +1 where ids is the current
    from vdd (an NMOS drain, a PMOS source there), -1 the other way."""
    sp = bench.supply_paths(ptat_ref.devices(ptat_ref.PtatRefParams()))
    assert set(sp) == {"M3", "M4", "M5", "ML1", "ML2", "ML3", "ML4", "M10",
                       "MKBP", "MK0S", "MK1S", "MK2S", "MK3P", "MK4P"}
    assert all(v == 1 for v in sp.values())
    table = [("A", kit.NMOS, {"d": "x", "g": "g", "s": "vdd", "b": "vss"}, {}),
             ("B", kit.PMOS, {"d": "vdd", "g": "g", "s": "x", "b": "vdd"}, {}),
             ("C", kit.PMOS, {"d": "vdd", "g": "g", "s": "vdd", "b": "vdd"}, {}),
             ("D", kit.PMOS, {"d": "x", "g": "vdd", "s": "y", "b": "vdd"}, {}),
             ("E", kit.CMIM, {"p": "vdd", "n": "x"}, {})]
    assert bench.supply_paths(table) == {"A": -1, "B": -1}


def test_clock_supply_devices_from_the_block_table():
    from ifnano import clock_driver
    prm = ptat_ref.PtatRefParams()
    got = bench.clock_supply_devices(prm)
    assert got == ("MKBP", "MK0S", "MK1S", "MK2S", "MK3P", "MK4P")
    for name, kind, c, _ in clock_driver.devices(prm.clock):
        assert (name in got) == (kind == kit.PMOS and c["s"] == "vdd")


def test_initial_conditions_track_temperature(tmp_path):
    cold = bench.deck_text(sch(tmp_path / "d"), bench.Point(kit.TYPICAL, -40.0, 3.3), S)
    hot = bench.deck_text(sch(tmp_path / "d"), bench.Point(kit.TYPICAL, 125.0, 3.3), S)
    ng = lambda d: float(re.search(r"v\(xdut\.ng\)=([\d.e-]+)", d).group(1))
    assert ng(cold) > ng(hot)


def test_bench_refuses_a_bare_netlist_path(tmp_path):
    with pytest.raises(TypeError, match="View"):
        bench.deck_text(tmp_path / "dut.sp", PT, S)


# ---- the run judge on synthetic output ----------------------------------------
SYN = dataclasses.replace(S, n_periods=12, n_avg=4, settle_gap=4)
SPP = 2000                      # samples per period of the synthetic waves


def fake_run(tmp_path, iref=5e-9, stop=None, tend=None, meas_scale=1.0, drift=0.0,
             sense_scale=1.0, idd_scale=1.0, clock=10e-9, spike=0.0, drop=(), ma_scale=1.0,
             ends=None):
    """A wave file and log as the deck writes them for standin(): Iref with
    a 1 % p-p sine at the clock frequency, a spike of `spike` x Iref on
    one sample at each clock edge (gear's numerical spikes: the average over
    T/200 takes them out), M5's ids the smooth output, MK3P `clock`, and
    i(vdd) = -(Iref + clock) x idd_scale; ngspice's own averaged ripple the
    sine's p-p x ma_scale, over `ends` window ends (default: two per time
    point of the last period)."""
    s = SYN
    stop = s.tstop if stop is None else stop
    t = np.linspace(0, stop, int(round(stop / s.period)) * SPP + 1)
    # one sample 0.1 ns after each clock edge holds the spike, the next
    # one 0.1 ns later is back on the smooth current (as gear's steps there)
    edges = np.arange(0.0, stop - s.period / 4, s.period / 2)
    t = np.union1d(t, np.concatenate((edges + 1e-10, edges + 2e-10)))
    smooth = iref * (1 + drift * t / s.tstop) * (1 + 0.005 * np.sin(2 * np.pi * t / s.period))
    i = smooth.copy()
    i[np.isin(t, edges + 1e-10)] += spike * iref
    cols = {"i(viref)": i, "i(vdd)": -(smooth + clock) * idd_scale,
            "v_phi1": np.zeros_like(t), "v_phi1b": np.zeros_like(t), "v_phi2": np.zeros_like(t),
            "v_phi2b": np.zeros_like(t), "is_m5": smooth, "is_mk3p": np.full_like(t, clock)}
    for k in drop:
        cols.pop(k)
    lines = [" time " + " ".join(cols)] + [
        " ".join(f"{x:.12e}" for x in row) for row in zip(t, *cols.values())]
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    win = s.n_avg * s.period
    q = measure.average(t, i, s.tstop - win, s.tstop) * win if stop >= s.tstop else 0
    qv = measure.average(t, cols.get("i(vdd)", i), s.tstop - win, s.tstop) * win if stop >= s.tstop else 0
    last = t >= stop - s.period
    pp = smooth[last].max() - smooth[last].min()
    n = 2 * (SPP + 1) if ends is None else ends
    return (f"q_iref = {q * meas_scale:.12e}\nq_vdd = {qv:.12e}\n"
            f"p_sense_pp = {pp * sense_scale:.12e}\np_tend = {stop if tend is None else tend:.12e}\n"
            f"p_ma_pp = {pp * ma_scale:.12e}\np_ma_n = {n:.12e}\n")


def judge(tmp_path, log, view=None):
    return bench.measure_run(tmp_path, PT, log, SYN, view or standin(tmp_path / "x.sp"))


def test_measure_run_good(tmp_path):
    r = judge(tmp_path, fake_run(tmp_path, spike=0.2))
    # the two spikes a period each add a triangle 0.2 ns wide, 0.2 x Iref
    # high, to the period's charge (4 ppm of Iref)
    spikes = 2 * 0.5 * 0.2e-9 * 0.2 * 5e-9 / SYN.period
    assert r.iref == pytest.approx(5e-9 + spikes, rel=1e-9) and r.idd == pytest.approx(15e-9, rel=1e-9)
    # the one-sample spikes at the edges are not in the figure: the sine's 1 %
    assert r.ripple == pytest.approx(0.01, rel=1e-3)
    assert r.extra["ripple_raw"] > 0.19 and r.extra["ripple_sense"] == pytest.approx(0.01, rel=1e-4)
    assert r.extra["idd_clock"] == pytest.approx(10e-9) and r.extra["idd_branches"] == pytest.approx(15e-9)
    assert r.extra["idd_clock_by_difference"] == pytest.approx(10e-9, rel=1e-9)
    ph = bench.phase_waves(r)
    assert set(ph) == {"time", "phi1", "phi1b", "phi2", "phi2b"} and len(ph["time"]) == 12 * SPP + 1 + 2 * 24


@pytest.mark.parametrize("frac", [0.9, 0.999, 1 - 2e-9])
def test_run_stopped_early_fails(tmp_path, frac):
    """Refused by the stop-time check itself, for that reason, just past its
    limit too (1e-9 relative): the wave file ends early, or ngspice's own
    last time point does."""
    log = fake_run(tmp_path, stop=SYN.tstop * frac)
    with pytest.raises(measure.MeasureError, match="run stopped at"):
        judge(tmp_path, log)
    log = fake_run(tmp_path, tend=SYN.tstop * frac)
    with pytest.raises(measure.MeasureError, match="run stopped at"):
        judge(tmp_path, log)


def test_run_reaching_its_stop_time_within_the_limit_passes(tmp_path):
    judge(tmp_path, fake_run(tmp_path, tend=SYN.tstop * (1 - 0.5e-9)))


@pytest.mark.parametrize("scale,ok", [(1.004, True), (1.006, False), (0.994, False), (0.996, True), (2.0, False)])
def test_meas_cross_check(tmp_path, scale, ok):
    log = fake_run(tmp_path, meas_scale=scale)
    if ok:
        judge(tmp_path, log)
    else:
        with pytest.raises(measure.MeasureError, match="disagree"):
            judge(tmp_path, log)


@pytest.mark.parametrize("scale,ok", [(1.33, True), (1.34, False), (0.751, True), (0.749, False),
                                      (2.0, False), (0.5, False)])
def test_ripple_vs_ngspice_each_side(tmp_path, scale, ok):
    """The ripple (1 %) against ngspice's own T/200 average (1 % x scale):
    apart by at most 25 % of the larger (ngspice at 1.333 x or 0.75 x); a
    factor of 2 either way fails."""
    assert bench.RIPPLE_VS_NGSPICE == 0.25
    log = fake_run(tmp_path, ma_scale=scale)
    if ok:
        r = judge(tmp_path, log)
        assert r.ripple == pytest.approx(0.01, rel=1e-3)
        assert r.extra["ripple_ngspice"] == pytest.approx(0.01 * scale, rel=1e-3)
    else:
        with pytest.raises(measure.MeasureError, match="ripple"):
            judge(tmp_path, log)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_m5_ripple_is_reported_not_judged(tmp_path, scale):
    """M5's channel-current p-p is read and reported (ripple_sense); it no
    longer gates the ripple (see bench.RIPPLE_VS_NGSPICE)."""
    r = judge(tmp_path, fake_run(tmp_path, sense_scale=scale))
    assert r.extra["ripple_sense"] == pytest.approx(0.01 * scale, rel=1e-3)


@pytest.mark.parametrize("ends,ok", [(2 * SYN.maxstep_per_period, True),
                                     (2 * SYN.maxstep_per_period - 1, False), (0, False)])
def test_ngspice_moving_average_needs_its_window_ends(tmp_path, ends, ok):
    """ngspice's average must have been read at two window ends per time
    point of the last period (at least 2 x 200 at maxstep T/200): fewer,
    and its figure is not a cross-check."""
    log = fake_run(tmp_path, ends=ends)
    if ok:
        judge(tmp_path, log)
    else:
        with pytest.raises(measure.MeasureError, match="window ends"):
            judge(tmp_path, log)


def test_ripple_takes_the_last_period_only(tmp_path):
    """A 50 % pulse on the samples of the period before the last one is not
    in the figure (a p-p over two periods would hold it, and then disagree
    with M5's one-period p-p by far more than the tolerance)."""
    log = fake_run(tmp_path)
    w = (tmp_path / "wave.txt").read_text().splitlines()
    t_pulse = SYN.tstop - 1.5 * SYN.period
    out = [w[0]]
    hit = 0
    for ln in w[1:]:
        x = ln.split()
        if abs(float(x[0]) - t_pulse) < 1e-12:
            x[1] = f"{float(x[1]) * 1.5:.12e}"
            hit += 1
        out.append(" ".join(x))
    assert hit == 1
    (tmp_path / "wave.txt").write_text("\n".join(out) + "\n")
    r = judge(tmp_path, log)           # the pulse is in the period before the last one
    assert r.ripple == pytest.approx(0.01, rel=1e-3)


@pytest.mark.parametrize("scale,ok", [(1.0415, True), (1.0420, False), (0.9605, True), (0.9595, False),
                                      (2.0, False), (0.5, False)])
def test_idd_vs_branches_each_side(tmp_path, scale, ok, monkeypatch):
    """IDD (15 nA planted x scale) against the supply paths' ids summed
    (15 nA): apart by at most IDD_VS_BRANCHES (4 %) of the larger (IDD at
    1/0.96 = 1.0417 x or 0.96 x). .meas follows IDD; the clock check is
    widened here, it is tested on its own below."""
    assert bench.IDD_VS_BRANCHES == 0.04
    monkeypatch.setattr(bench, "CLOCK_VS_DIFFERENCE", 10.0)
    log = fake_run(tmp_path, idd_scale=scale)
    if ok:
        judge(tmp_path, log)
    else:
        with pytest.raises(measure.MeasureError, match="supply paths"):
            judge(tmp_path, log)


@pytest.mark.parametrize("scale,ok", [(1.02, True), (0.98, True)])
def test_clock_vs_difference_inside(tmp_path, scale, ok):
    """IDD 2 % off moves the by-difference driver current by 0.3 nA (3 %):
    inside both tolerances."""
    r = judge(tmp_path, fake_run(tmp_path, idd_scale=scale))
    assert r.extra["idd_clock_by_difference"] == pytest.approx(15e-9 * scale - 5e-9, rel=1e-9)


@pytest.mark.parametrize("factor,good", [(1.176, True), (1.177, False), (0.851, True), (0.849, False),
                                         (2.0, False), (0.5, False)])
def test_clock_vs_difference_each_side(tmp_path, factor, good, monkeypatch):
    """The driver's ids (10 nA) against IDD less M5 (10 nA): 15 % of the
    larger (1/0.85 = 1.1765 x or 0.85 x). Planted on one item of the sum,
    MK3P's column (IDD keeps 15 nA); the IDD check is widened here, it is
    tested on its own above."""
    assert bench.CLOCK_VS_DIFFERENCE == 0.15
    monkeypatch.setattr(bench, "IDD_VS_BRANCHES", 10.0)
    if True:
        log = fake_run(tmp_path)
        w = (tmp_path / "wave.txt").read_text().splitlines()
        out = [w[0]] + [" ".join(x.split()[:-1] + [f"{float(x.split()[-1]) * factor:.12e}"])
                        for x in w[1:]]
        (tmp_path / "wave.txt").write_text("\n".join(out) + "\n")
        if good:
            judge(tmp_path, log)
        else:
            with pytest.raises(measure.MeasureError, match="clock driver"):
                judge(tmp_path, log)


def test_unsettled_run_fails(tmp_path):
    with pytest.raises(measure.NotSettled):
        judge(tmp_path, fake_run(tmp_path, drift=0.05))


@pytest.mark.parametrize("garble", ["no_meas", "no_tend", "no_sense", "no_phase", "no_branch",
                                    "header", "unparsed", "missing", "no_ma", "no_grid"])
def test_missing_or_garbled_input_fails(tmp_path, garble):
    drop = {"no_phase": ("v_phi2",), "no_branch": ("is_mk3p",)}.get(garble, ())
    log = fake_run(tmp_path, drop=drop)
    w = tmp_path / "wave.txt"
    if garble == "no_meas":
        log = re.sub(r"^q_iref = .*\n", "", log, flags=re.M)
    elif garble == "no_tend":
        log = re.sub(r"^p_tend = .*\n", "", log, flags=re.M)
    elif garble == "no_sense":
        log = re.sub(r"^p_sense_pp = .*\n", "", log, flags=re.M)
    elif garble == "no_ma":
        log = re.sub(r"^p_ma_pp = .*\n", "", log, flags=re.M)
    elif garble == "no_grid":
        log = re.sub(r"^p_ma_n = .*\n", "", log, flags=re.M)
    elif garble == "header":
        lines = w.read_text().splitlines()
        w.write_text("\n".join([lines[0].replace("i(viref)", "i(vref)")] + lines[1:]) + "\n")
    elif garble == "unparsed":
        lines = w.read_text().splitlines()
        lines[500] = lines[500].replace("e-09", "e-0q", 1)
        w.write_text("\n".join(lines) + "\n")
    elif garble == "missing":
        w.unlink()
    with pytest.raises(measure.MeasureError):
        judge(tmp_path, log)


def test_view_whose_clock_devices_are_not_paths_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="clock driver"):
        bench.deck_text(standin(tmp_path / "x.sp", clock_supply=()), PT, S)
    with pytest.raises(measure.MeasureError, match="clock driver"):
        bench.deck_text(standin(tmp_path / "x.sp", clock_supply=("MK9",)), PT, S)
    with pytest.raises(measure.MeasureError, match="M5"):
        bench.deck_text(standin(tmp_path / "x.sp", devices={"MK3P": ("xmk3p", kit.PMOS, 1)},
                                supply={"MK3P": 1}), PT, S)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="ngspice"):
        bench.run_point(standin(tmp_path / "dut.sp"), PT, tmp_path / "run", S)


def test_ngspice_error_fails(tmp_path):
    """A netlist ngspice cannot read gives no figure."""
    bad = tmp_path / "dut.sp"
    bad.write_text(".subckt ptat_ref vdd vss iref clk\nR1 vdd\n.ends\n")
    with pytest.raises(measure.MeasureError):
        bench.run_point(standin(bad), PT, tmp_path / "run", dataclasses.replace(S, n_periods=5, n_avg=1, settle_gap=2))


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


# ---- the run judge on the committed cases (tests/cases/bench) -----------------
CASES = Path(__file__).resolve().parent / "cases" / "bench"
CASE_S = dataclasses.replace(S, n_periods=10, n_avg=2, settle_gap=2)


def case_run(tmp_path, log_name):
    d = tmp_path / "run"
    d.mkdir(exist_ok=True)
    shutil.copyfile(CASES / "wave_ok.txt", d / "wave.txt")
    return bench.measure_run(d, PT, (CASES / log_name).read_text(), CASE_S,
                             standin(tmp_path / "dut.sp"))


def test_case_good_figures(tmp_path):
    """The triangle's corners sit on the samples 2.5 us apart: the average
    over 50 ns shaves 0.5 % off each peak, a 0.995 % ripple."""
    r = case_run(tmp_path, "log_ok.txt")
    assert r.iref == pytest.approx(5e-9, rel=1e-12)
    assert r.idd == pytest.approx(15e-9, rel=1e-12)
    assert r.ripple == pytest.approx(0.01 * (1 - 0.005), rel=1e-6)
    assert r.extra["idd_clock"] == pytest.approx(10e-9, rel=1e-12)


@pytest.mark.parametrize("log,ok", [
    ("log_idd_hi_inside.txt", True),    # .meas 1.0100 x Python: 0.990 % apart
    ("log_idd_hi_past.txt", False),     # 1.0102 x: 1.0097 % apart
    ("log_idd_lo_inside.txt", True),    # 0.9901 x: 0.990 % apart
    ("log_idd_lo_past.txt", False),     # 0.9899 x: 1.010 % apart
])
def test_idd_python_vs_meas_each_side(tmp_path, log, ok):
    """IDD from Python's trapezoid against the .meas integral, within 1 %."""
    if ok:
        assert case_run(tmp_path, log).idd == pytest.approx(15e-9, rel=1e-12)
    else:
        with pytest.raises(measure.MeasureError, match="IDD"):
            case_run(tmp_path, log)


# ---- a stand-in ngspice, first on PATH, for the run's failure branches --------
def stand_in(tmp_path, monkeypatch, body: str):
    """Put a script named ngspice first on PATH; it runs in the run folder."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    exe = bin_dir / "ngspice"
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    monkeypatch.setenv("CASES", str(CASES))


def copy_case(log: str, rc: int = 0) -> str:
    return f'cp "$CASES/wave_ok.txt" wave.txt\ncat "$CASES/{log}"\nexit {rc}'


def test_stand_in_good_run_passes(tmp_path, monkeypatch):
    """The control: the stand-in with a clean log gives the figures, so the
    failures below come from what each one plants."""
    stand_in(tmp_path, monkeypatch, copy_case("log_ok.txt"))
    r = bench.run_point(standin(tmp_path / "dut.sp"), PT, tmp_path / "run", CASE_S)
    assert r.iref == pytest.approx(5e-9, rel=1e-12)


@pytest.mark.parametrize("log,what", [
    ("log_timestep.txt", "timestep too small"),
    ("log_aborted.txt", "simulation(s) aborted"),
    ("log_singular.txt", "singular matrix"),
    ("log_stepping.txt", "stepping failed"),
    ("log_error.txt", "error"),
    ("log_interrupted.txt", "simulation interrupted"),
    ("log_nosim.txt", "no simulations run"),
])
def test_failure_string_with_exit_0_fails(tmp_path, monkeypatch, log, what):
    """ngspice exits 0 after these; the good figures below them are not read."""
    stand_in(tmp_path, monkeypatch, copy_case(log))
    with pytest.raises(measure.MeasureError, match=re.escape(f"'{what}'")):
        bench.run_point(standin(tmp_path / "dut.sp"), PT, tmp_path / "run", CASE_S)


def test_clean_logs_hold_no_failure_string():
    assert bench.failure_in((CASES / "log_ok.txt").read_text()) is None
    # a real good run's log (the bench's, as ngspice 45 prints it) has none
    assert bench.failure_in("Note: No compatibility mode selected!\nInitial Transient "
                            "Solution\nReference value :  2.65138e-04\nq_iref = 1e-13\n") is None


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, copy_case("log_ok.txt", rc=1))
    with pytest.raises(measure.MeasureError, match="exit 1"):
        bench.run_point(standin(tmp_path / "dut.sp"), PT, tmp_path / "run", CASE_S)


@pytest.mark.parametrize("body", ["sleep 30", "exec sleep 30"])
def test_time_out_fails(tmp_path, monkeypatch, body):
    """A run past BenchSettings.timeout_s fails, with the stand-in and any
    child it started ended (the shell's sleep would hold the pipes open)."""
    stand_in(tmp_path, monkeypatch, copy_case("log_ok.txt").replace("exit 0", body + "\nexit 0"))
    s = dataclasses.replace(CASE_S, timeout_s=0.5)
    with pytest.raises(measure.MeasureError, match="timed out"):
        bench.run_point(standin(tmp_path / "dut.sp"), PT, tmp_path / "run", s)


def test_one_point_of_several_failing_idd(tmp_path, monkeypatch):
    """Three corners; the stand-in gives one of them an IDD integral 1.0102 x
    Python's: that point alone fails, and the flow records it as an error."""
    from ifnano import flow, ptat_ref
    bad = bench.Point(kit.SLOW_HIGH_C, 27.0, 3.3)
    stand_in(tmp_path, monkeypatch,
             f'cp "$CASES/wave_ok.txt" wave.txt\n'
             f'if grep -q "{bad.tag}" deck.sp; then cat "$CASES/log_idd_hi_past.txt"; '
             f'else cat "$CASES/log_ok.txt"; fi')
    pts = [bench.Point(c, 27.0, 3.3) for c in kit.CORNERS]
    res = bench.run_points(standin(tmp_path / "dut.sp"), pts, tmp_path / "runs", CASE_S, jobs=1)
    failed = [p for p, r in res.items() if isinstance(r, Exception)]
    assert failed == [bad] and "IDD" in str(res[bad])
    fr = flow.FlowResult(tmp_path)
    flow.figures_from_results(res, ptat_ref.PtatRefParams(), "schematic", fr)
    assert len(fr.errors) == 1 and bad.tag in fr.errors[0] and not fr.ok
    idd = [f for f in fr.figures if f["row"] == "supply_current"]
    assert sorted(f["corner"] for f in idd) == sorted(c.name for c in kit.CORNERS if c != bad.corner)


def test_simulator_ended_by_a_signal_fails(tmp_path, monkeypatch):
    """A crash has a negative exit status (here SIGSEGV, after the good
    output was written): not a pass."""
    stand_in(tmp_path, monkeypatch, copy_case("log_ok.txt").replace("exit 0", "kill -SEGV $$"))
    with pytest.raises(measure.MeasureError, match="exit -11"):
        bench.run_point(standin(tmp_path / "dut.sp"), PT, tmp_path / "run", CASE_S)


# ---- ngspice on a stand-in core whose figures are known in closed form ---------
def test_real_run_on_a_known_stand_in(tmp_path):
    """ngspice runs the bench's own deck on tests/cases/bench/dut_doublet.sp
    (5 nA with a 0.1 nA p-p sine at the clock frequency forced from vdd
    through a kit PMOS "M5" into iref, a zero-area pulse pair straight into
    iref in every even period, 10 nA from vdd through a second PMOS "MK3P"),
    10 periods, the last 2 averaged. Known figures: Iref 5 nA by Python and
    by .meas, IDD 15 nA, the supply paths 15 nA (MK3P 10 nA, the clock
    driver's figure), ripple 2 % over the last period (an odd one, without
    the pulses) by the moving average and by M5's ids. A .meas window off
    by one period, or a peak-to-peak over two periods on either path, makes
    the two paths disagree and the run fail. The phases follow clk."""
    r = bench.run_point(standin(CASES / "dut_doublet.sp"), PT, tmp_path / "run", CASE_S)
    assert r.iref == pytest.approx(5e-9, rel=1e-4)
    assert r.iref_meas == pytest.approx(5e-9, rel=1e-4)
    assert r.idd == pytest.approx(15e-9, rel=1e-4)
    assert r.ripple == pytest.approx(0.02, rel=5e-3)
    assert r.extra["ripple_ngspice"] == pytest.approx(0.02, rel=5e-3)
    assert r.extra["ripple_sense"] == pytest.approx(0.02, rel=5e-2)
    assert r.extra["idd_clock"] == pytest.approx(10e-9, rel=1e-3)
    assert r.extra["idd_branches"] == pytest.approx(15e-9, rel=1e-3)
    assert r.drift < 1e-4
    ph = bench.phase_waves(r)
    t = ph["time"]
    mid = (t % CASE_S.period > 0.1 * CASE_S.period) & (t % CASE_S.period < 0.4 * CASE_S.period)
    assert np.allclose(ph["phi1"][mid], 3.3) and np.allclose(ph["phi1b"][mid], 0.0, atol=1e-9)


def test_garbled_meas_number_fails_that_point_only(tmp_path, monkeypatch):
    """A .meas print line whose number is garbled (tests/cases/bench/
    log_garbled_meas.txt) is an undecided point, recorded as that point's
    error; the other points of the run keep their figures."""
    bad = bench.Point(kit.FAST_LOW_C, 27.0, 3.3)
    stand_in(tmp_path, monkeypatch,
             f'cp "$CASES/wave_ok.txt" wave.txt\n'
             f'if grep -q "{bad.tag}" deck.sp; then cat "$CASES/log_garbled_meas.txt"; '
             f'else cat "$CASES/log_ok.txt"; fi')
    pts = [bench.Point(c, 27.0, 3.3) for c in kit.CORNERS]
    res = bench.run_points(standin(tmp_path / "dut.sp"), pts, tmp_path / "runs", CASE_S, jobs=1)
    assert [p for p, r in res.items() if isinstance(r, Exception)] == [bad]
    assert isinstance(res[bad], measure.MeasureError) and "q_iref" in str(res[bad])


def test_time_out_ends_the_simulators_children(tmp_path, monkeypatch):
    """On a time-out the simulator's whole process group is ended: a child
    the stand-in started in the background, detached from the output
    pipes, does not outlive the run. (Checked up to 400 times, 5 ms apart,
    for the kernel to finish ending it.)"""
    stand_in(tmp_path, monkeypatch,
             "sleep 600 >/dev/null 2>&1 </dev/null &\necho $! > child.pid\nwait")
    s = dataclasses.replace(CASE_S, timeout_s=0.5)
    with pytest.raises(measure.MeasureError, match="timed out"):
        bench.run_point(standin(tmp_path / "dut.sp"), PT, tmp_path / "run", s)
    pid = int((tmp_path / "run" / "child.pid").read_text())

    def ended():
        try:
            stat = Path(f"/proc/{pid}/stat").read_text()
        except FileNotFoundError:
            return True
        return stat.rsplit(")", 1)[1].split()[0] in ("Z", "X")
    for _ in range(400):
        if ended():
            break
        time.sleep(0.005)
    else:
        os.kill(pid, signal.SIGKILL)        # the child this test started
        pytest.fail(f"the stand-in's child {pid} outlived the time-out")


def test_stale_waveform_is_not_read(tmp_path, monkeypatch):
    """A wave.txt left in the run folder by an earlier run is removed first:
    a simulator that writes none (with a clean log) gives no figure."""
    run = tmp_path / "run"
    run.mkdir()
    shutil.copyfile(CASES / "wave_ok.txt", run / "wave.txt")
    stand_in(tmp_path, monkeypatch, 'cat "$CASES/log_ok.txt"')
    with pytest.raises(measure.MeasureError, match="no waveform file"):
        bench.run_point(standin(tmp_path / "dut.sp"), PT, run, CASE_S)


# ---- views: where a cell's nets and devices sit below the bench's instance ---
def test_schematic_view_paths(tmp_path):
    v = sch(tmp_path / "ref.sp")
    assert (v.cell, v.ports) == ("ptat_ref", PORTS4)
    assert v.node("phi1") == "xdut.phi1" and v.node("phi2b") == "xdut.phi2b"
    assert v.node("k1a") == "xdut.xclock.k1a"
    assert v.device_current("MK1S") == ("@n.xdut.xclock.xmk1s.nsg13_hv_pmos[ids]", 1)
    assert v.node("ng") == "xdut.ng" and v.node("vc") == "xdut.xcore.vc"
    assert v.node("su") == "xdut.xstartup.su" and v.node("tail") == "xdut.xamp.tail"
    assert v.node("vdd") == "vdd"           # a port is the bench's own net
    assert v.device_current("M10") == ("@n.xdut.xstartup.xm10.nsg13_hv_nmos[ids]", 1)
    assert v.device_current("M11") == ("@n.xdut.xstartup.xm11.nsg13_hv_nmos[ids]", 1)
    assert v.device_current("M5")[0] == "@n.xdut.xcore.xm5.nsg13_hv_pmos[ids]"
    with pytest.raises(measure.MeasureError):
        v.node("nosuchnet")
    with pytest.raises(measure.MeasureError):
        v.device_current("M99")


def test_flat_view_is_the_identity(tmp_path):
    v = bench.flat_view(tmp_path / "x.sp", "ptat_ref", PORTS4 + ("sub!",), ties={"sub!": "vss"})
    assert v.node("vc") == "xdut.vc" and v.node("ng") == "xdut.ng"
    assert v.instance() == "xdut vdd vss iref clk vss ptat_ref"
    with pytest.raises(measure.MeasureError, match="not mapped"):
        v.device_current("M10")


def ext_copy(tmp_path) -> Path:
    dst = tmp_path / "ptat_ref_ext.sp"
    shutil.copyfile(CASES / "ext_wrapper.sp", dst)
    return dst


def test_extracted_view_maps_nets_and_devices_by_terminals(tmp_path):
    """tests/cases/bench/ext_wrapper.sp (self-written, in kpex's form):
    nets sit below the wrapper's Xext; M10 and M11 are found by model and
    terminals; M2, eight finger lines, is left out (not one device); the
    X$<n> names are renamed in a copy ngspice's control language can name."""
    v = bench.extracted_view(ext_copy(tmp_path), "ptat_ref", PORTS4)
    assert v.netlist.name == "ptat_ref_ext_bench.sp" and "X$" not in v.netlist.read_text()
    assert v.node("ng") == "xdut.xext.ng" and v.node("su") == "xdut.xext.su"
    assert v.node("iref") == "iref"
    vec, sign = v.device_current("M10")
    assert re.fullmatch(r"@n\.xdut\.xext\.x_s_\d+\.nsg13_hv_nmos\[ids\]", vec) and sign == 1
    assert "M2" not in v.devices and "M11" in v.devices
    text = v.netlist.read_text()
    inst = vec.split(".")[3]
    line = next(ln for ln in text.splitlines() if ln.lower().startswith(inst + " "))
    assert line.split()[1:4] == ["vdd", "su", "ng"]


def test_extracted_view_drain_source_swapped_gives_sign(tmp_path):
    p = ext_copy(tmp_path)
    text = p.read_text()
    m10 = next(ln for ln in text.splitlines() if " vdd su ng " in ln)
    p.write_text(text.replace(m10, m10.replace(" vdd su ng ", " ng su vdd ")))
    v = bench.extracted_view(p, "ptat_ref", PORTS4)
    assert v.device_current("M10")[1] == -1


@pytest.mark.parametrize("garble", ["missing", "no_inner"])
def test_extracted_view_bad_input_fails(tmp_path, garble):
    p = ext_copy(tmp_path)
    if garble == "missing":
        p.unlink()
    else:
        p.write_text(p.read_text().replace("ptat_ref_kpex\n.ends ptat_ref", "other\n.ends ptat_ref"))
    with pytest.raises(measure.MeasureError):
        bench.extracted_view(p, "ptat_ref", PORTS4)


def test_extracted_view_maps_devices_through_unlabelled_nets(tmp_path):
    """The amplifier's and the clock driver's devices sit on nets the
    layout does not label ($1xx in the case): each is found by its model,
    size and labelled terminals, binding the anonymous nets one device at a
    time. Every MOS but M2 (eight finger lines) is mapped, each on the
    line with its own size; the supply paths all read."""
    v = bench.extracted_view(ext_copy(tmp_path), "ptat_ref", PORTS4)
    table = ptat_ref.devices(ptat_ref.PtatRefParams())
    mos = [d for d in table if d[1] in (kit.NMOS, kit.PMOS)]
    assert sorted(n for n, *_ in mos if n not in v.devices) == ["M2"]
    text = v.netlist.read_text()
    for name, kind, c, vals in mos:
        if name == "M2":
            continue
        inst = v.devices[name][0].split(".")[-1]
        line = next(ln for ln in text.splitlines() if ln.lower().startswith(inst + " ")).split()
        assert line[5] == kind and float(line[6].split("=")[1]) == pytest.approx(vals["w"] * 1e-6)
        assert float(line[7].split("=")[1]) == pytest.approx(vals["l"] * 1e-6)
        for term, pos in (("g", 2),):
            want = c[term]
            assert line[pos] == want or line[pos].startswith("\\$")
    for d in v.supply:
        v.supply_current(d)


def test_extracted_devices_left_out_when_two_lines_fit_alike():
    """Two devices that nothing the table names tells apart (same model,
    size and labelled nets, both ends on anonymous nets) are both left
    out; a size that differs from the table's leaves a device out too."""
    table = [("A", kit.PMOS, {"d": "x1", "g": "vp", "s": "vdd", "b": "vdd"}, dict(w=1, l=1, ng=1, m=1)),
             ("B", kit.PMOS, {"d": "x2", "g": "vp", "s": "vdd", "b": "vdd"}, dict(w=1, l=1, ng=1, m=1)),
             ("C", kit.PMOS, {"d": "y", "g": "vp", "s": "vdd", "b": "vdd"}, dict(w=2, l=1, ng=1, m=1))]
    text = (".subckt c vdd vp\nX1 $5 vp vdd vdd sg13_hv_pmos w=1e-6 l=1e-6\n"
            "X2 $6 vp vdd vdd sg13_hv_pmos w=1e-6 l=1e-6\nX3 $7 vp vdd vdd sg13_hv_pmos w=2.5e-6 l=1e-6\n.ends\n")
    assert bench.extracted_devices(text, "c", table) == {}
    one = text.replace("X2 $6 vp vdd vdd sg13_hv_pmos w=1e-6", "X2 $6 vp vdd vdd sg13_hv_pmos w=3e-6")
    assert bench.extracted_devices(one, "c", table) == {"A": ("x1", kit.PMOS, 1)}


def test_view_refuses_a_device_path_ngspice_cannot_name(tmp_path):
    v = bench.flat_view(tmp_path / "x.sp", "c", PORTS7, devices={"M10": ("x$3", kit.NMOS, 1)})
    with pytest.raises(measure.MeasureError, match="cannot quote"):
        v.device_current("M10")


def test_scaled_clock_follows_the_supply():
    """The start-up and supply-step benches' input clock: a unit square
    wave (50 % duty at half height, the set edges) times v(vdd) on clk."""
    lines = bench.scaled_clock_lines(S.fclk, S.t_edge)
    assert lines[1] == "bclk clk 0 v=v(vdd)*v(clku)"
    spec = re.fullmatch(r"vclku clku 0 PULSE\((.*)\)", lines[0]).group(1)
    v1, v2, td, tr, tf, pw, per = (float(x) for x in spec.split())
    assert (v1, v2, tr, tf, per) == (0.0, 1.0, pytest.approx(1e-8), pytest.approx(1e-8),
                                     pytest.approx(1e-5))
    t = np.linspace(0, 3 * per, 3_000_001)
    assert (pulse(spec, t) > 0.5).mean() == pytest.approx(0.5, abs=1e-5)
    assert "1e-06" in bench.scaled_clock_lines(S.fclk, 1e-6)[0]


@pytest.mark.parametrize("mos,ng", [("mos_tt", (0.5225, 0.4419, 0.3017)), ("mos_ss", (0.5669, 0.4855, 0.3444)),
                                    ("mos_ff", (0.4759, 0.3959, 0.2565))])
def test_ic_per_mos_corner_and_temperature(mos, ng):
    """The table's values at -40, 27, 125 C; straight lines between and
    beyond; VDD-relative nets below VDD; the cap corner and a _mismatch
    section take the MOS corner's values."""
    for cap in ("cap_typ", "cap_wcs"):
        for t, want in zip((-40.0, 27.0, 125.0), ng):
            assert S.ic_value("ng", bench.Point(kit.Corner(mos, cap), t, 3.3)) == pytest.approx(want)
    mid = S.ic_value("ng", bench.Point(kit.Corner(mos, "cap_typ"), 76.0, 2.0))
    assert mid == pytest.approx(ng[1] + (ng[2] - ng[1]) * 49 / 98)
    hot = S.ic_value("ng", bench.Point(kit.Corner(mos + "_mismatch", "cap_typ"), 150.0, 2.0))
    assert hot == pytest.approx(ng[2] + (ng[2] - ng[1]) * 25 / 98)
    vp = S.ic_value("vp", bench.Point(kit.Corner(mos, "cap_typ"), 27.0, 2.0))
    assert 1.3 < vp < 1.5 and vp == S.ic_value("pf", bench.Point(kit.Corner(mos, "cap_typ"), 27.0, 2.0))
    with pytest.raises(KeyError):
        S.ic_value("nosuchnet", PT)


def test_ic_ss_is_above_ff():
    """A slow corner needs a higher NMOS gate than a fast one (min and max
    not swapped in the table), at every temperature."""
    for t in (-40.0, 27.0, 125.0):
        ss = S.ic_value("ng", bench.Point(kit.SLOW_HIGH_C, t, 3.3))
        ff = S.ic_value("ng", bench.Point(kit.FAST_LOW_C, t, 3.3))
        tt = S.ic_value("ng", bench.Point(kit.TYPICAL, t, 3.3))
        assert ss > tt > ff


# ---- the fallback run at a tighter reltol --------------------------------------
def counting_stand_in(tmp_path, monkeypatch, first_log: str, second_log: str):
    """A stand-in ngspice whose first call in a folder prints first_log and
    whose later ones print second_log (all copy the good wave file)."""
    stand_in(tmp_path, monkeypatch,
             'cp "$CASES/wave_ok.txt" wave.txt\n'
             'if [ -f called ]; then cat "$CASES/' + second_log + '"; '
             'else touch called; cat "$CASES/' + first_log + '"; fi')


@pytest.mark.parametrize("fails,want", [
    (2, {"reltol": 1e-5, "maxord": None, "maxstep": 1e-8}),
    (3, {"reltol": 1e-4, "maxord": 1, "maxstep": 5e-8}),
])
def test_fallback_chain(tmp_path, monkeypatch, fails, want):
    """Two failures: the third run is T/1000 at reltol 1e-5; three: the
    fourth is backward Euler (maxord 1) at the bench's reltol and step;
    every earlier log kept."""
    stand_in(tmp_path, monkeypatch,
             'cp "$CASES/wave_ok.txt" wave.txt\n'
             'n=$(cat n 2>/dev/null || echo 0); echo $((n + 1)) > n\n'
             f'if [ "$n" -ge {fails} ]; then cat "$CASES/log_ok.txt"; else cat "$CASES/log_timestep.txt"; fi')
    r = bench.run_point(standin(tmp_path / "dut.sp"), PT, tmp_path / "run", CASE_S)
    got = r.extra["integration"]
    assert {k: got[k] for k in want} == pytest.approx(want)
    opts = re.search(r"^\.options (.*)$", (tmp_path / "run" / "deck.sp").read_text(), re.M).group(1)
    assert (f"maxord={want['maxord']}" in opts) == (want["maxord"] is not None)
    assert all((tmp_path / "run" / f"ngspice_try{k}.log").is_file() for k in range(fails))


def test_fallback_after_timestep_too_small(tmp_path, monkeypatch):
    """ngspice ends on 'timestep too small': the run is made again at
    maxstep T/1000, whose deck says so; the first log is kept."""
    counting_stand_in(tmp_path, monkeypatch, "log_timestep.txt", "log_ok.txt")
    r = bench.run_point(standin(tmp_path / "dut.sp"), PT, tmp_path / "run", CASE_S)
    assert r.extra["integration"] == {"method": "gear", "reltol": 1e-4, "maxord": None, "trtol": 1.0,
                                      "maxstep": 1e-8, "solver": "sparse"}
    assert r.iref == pytest.approx(5e-9, rel=1e-12)
    assert re.search(r"^tran 1e-08 0\.0001 0 1e-08$", (tmp_path / "run" / "deck.sp").read_text(), re.M)
    assert "timestep too small" in (tmp_path / "run" / "ngspice_try0.log").read_text().lower()


def test_no_fallback_on_a_good_run(tmp_path, monkeypatch):
    counting_stand_in(tmp_path, monkeypatch, "log_ok.txt", "log_timestep.txt")
    r = bench.run_point(standin(tmp_path / "dut.sp"), PT, tmp_path / "run", CASE_S)
    assert r.extra["integration"]["reltol"] == 1e-4 and not (tmp_path / "run" / "ngspice_try0.log").exists()


@pytest.mark.parametrize("first,second,match", [
    ("log_timestep.txt", "log_timestep.txt", "timestep too small.*every fallback failed"),
    ("log_singular.txt", "log_ok.txt", "singular matrix"),                  # not a fallback case
    ("log_error.txt", "log_ok.txt", "'error'"),
])
def test_fallback_fails_or_is_not_taken(tmp_path, monkeypatch, first, second, match):
    counting_stand_in(tmp_path, monkeypatch, first, second)
    with pytest.raises(measure.MeasureError, match=match):
        bench.run_point(standin(tmp_path / "dut.sp"), PT, tmp_path / "run", CASE_S)


def test_no_fallback_when_switched_off(tmp_path, monkeypatch):
    counting_stand_in(tmp_path, monkeypatch, "log_timestep.txt", "log_ok.txt")
    with pytest.raises(measure.MeasureError, match="timestep too small"):
        bench.run_point(standin(tmp_path / "dut.sp"), PT, tmp_path / "run",
                        dataclasses.replace(CASE_S, fallbacks=()))


def test_psp_ids_ignores_drain_source_order(tmp_path):
    """The kit's PSP `ids` reads the same with drain and source swapped in
    the netlist (an extracted netlist names them either way), for a PMOS
    and an NMOS: bench.View.supply_current relies on it."""
    from ifnano import kit
    deck = "\n".join([
        "* ids with drain and source swapped", kit.lib_lines(kit.TYPICAL).rstrip(), ".temp 27",
        "vdd vdd 0 3.3", "vd d 0 1.0", "vg g 0 2.5", "vgn gn 0 0.8",
        "xa d g vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1",
        "xb vdd g d vdd sg13_hv_pmos w=1u l=1u ng=1 m=1",
        "xc vdd gn 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1",
        "xe 0 gn vdd 0 sg13_hv_nmos w=1u l=1u ng=1 m=1",
        ".control", "op",
        "print @n.xa.nsg13_hv_pmos[ids] @n.xb.nsg13_hv_pmos[ids] "
        "@n.xc.nsg13_hv_nmos[ids] @n.xe.nsg13_hv_nmos[ids]",
        "quit", ".endc", ".end"]) + "\n"
    log = bench.simulate(deck, tmp_path / "ids", "ids order", 120)
    import re
    v = {m.group(1): float(m.group(2)) for m in
         re.finditer(r"@n\.(x\w)\.nsg13_hv_\wmos\[ids\]\s*=\s*(\S+)", log)}
    assert set(v) == {"xa", "xb", "xc", "xe"}, log
    assert v["xa"] > 1e-8 and v["xc"] > 1e-8
    assert v["xa"] == pytest.approx(v["xb"], rel=1e-9)
    assert v["xc"] == pytest.approx(v["xe"], rel=1e-9)


# ---- ngspice's own extremes in the decks, read back in Python ----------------
def ngspice_lets(deck: str, names, ns: dict) -> dict:
    """The deck's `let` lines that make `names` (each made once), in the
    deck's order, evaluated in Python on the vectors of ns: vecmax and
    vecmin as the greatest and least element, abs element by element,
    gt/ge/lt/le as 0/1 comparisons and $var as the variable var. Returns
    ns with the vectors made."""
    env = dict(ns, vecmax=np.max, vecmin=np.min, abs=np.abs)
    lets = [ln.strip()[4:].split("=", 1) for ln in deck.splitlines() if ln.strip().startswith("let ")]
    made = [(n.strip(), e.strip()) for n, e in lets if n.strip() in names]
    assert sorted(n for n, _ in made) == sorted(names), (made, names)
    for name, expr in made:
        for ng, py in (("gt", ">"), ("ge", ">="), ("lt", "<"), ("le", "<=")):
            expr = re.sub(rf"\b{ng}\b", py, expr)
        env[name] = eval(re.sub(r"\$(\w+)", r"\1", expr), {"__builtins__": {}}, env)
    return env


@pytest.mark.parametrize("order", [0, 1])
def test_deck_ma_pp_is_greatest_less_least_in_either_order(tmp_path, order):
    """ngspice's own p-p of the T/200 average (p_ma_pp), the ripple's
    cross-check: the deck's lines read back on unequal averages, the
    greatest inside the last period in one of xma1 (windows ending at the
    time points) and xma2 (ending a window later), the least in the other,
    in both orders; a greater and a smaller average outside it (xin 0) do
    not count."""
    d = bench.deck_text(sch(tmp_path / "dut.sp"), PT, S)
    top = (np.array([9e-9, 5.3e-9, 4.9e-9, 5.0e-9]), np.array([0.0, 1.0, 1.0, 1.0]))
    low = (np.array([5.1e-9, 4.6e-9, 5.0e-9, 1e-9]), np.array([1.0, 1.0, 1.0, 0.0]))
    (xma1, xin1), (xma2, xin2) = (top, low) if order == 0 else (low, top)
    got = ngspice_lets(d, ("xh1", "xh2", "xl1", "xl2", "p_ma_pp"),
                       dict(xma1=xma1, xin1=xin1, xma2=xma2, xin2=xin2))
    assert got["p_ma_pp"] == pytest.approx(5.3e-9 - 4.6e-9, abs=1e-18)
