"""The bench deck and the run judge: clocks that never overlap, the kit's
.lib sections, and runs that cannot give a decided figure failing."""
import dataclasses
import os
import re
import shutil
import signal
import time
from pathlib import Path

import numpy as np
import pytest

from ifnano import bench, kit, measure

PT = bench.Point(kit.TYPICAL, 27.0, 3.3)
S = bench.BenchSettings()
PORTS7 = ("vdd", "vss", "iref", "phi1", "phi1b", "phi2", "phi2b")


def standin(netlist) -> bench.View:
    """The stand-in cores of tests/cases/bench (.subckt ptat_core, flat)."""
    return bench.flat_view(Path(netlist), "ptat_core", PORTS7, name="stand-in")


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


def clocks(deck: str) -> dict:
    return {m.group(1): m.group(2) for m in re.finditer(r"^v(phi\w+) \w+ 0 PULSE\((.*)\)$", deck, re.M)}


def test_deck_uses_kit_sections_and_declared_ports(tmp_path):
    d = bench.deck_text(sch(tmp_path / "dut.sp"), PT, S)
    assert re.search(r"^\.lib '.*cornerMOShv\.lib' mos_tt$", d, re.M)
    assert re.search(r"^\.lib '.*cornerCAP\.lib' cap_typ$", d, re.M)
    assert "xdut vdd vss iref phi1 phi1b phi2 phi2b ptat_ref" in d
    assert ".temp 27.0" in d and "vdd vdd 0 3.3" in d


def test_deck_ic_on_the_schematic_paths(tmp_path):
    """.ic on every internal net at its place in the hierarchy; su at 0 V
    (start-up off), vc empty, VDD-relative nets below VDD."""
    d = bench.deck_text(sch(tmp_path / "dut.sp"), PT, S)
    ic = dict(re.findall(r"v\(([\w.]+)\)=([-\d.e]+)", re.search(r"^\.ic (.*)$", d, re.M).group(1)))
    assert set(ic) == {"xdut.ng", "xdut.vp", "xdut.nd2", "xdut.pf", "xdut.vr",
                       "xdut.xstartup.su", "xdut.xcore.vc"}
    assert float(ic["xdut.xstartup.su"]) == 0 and float(ic["xdut.xcore.vc"]) == 0
    assert 2.6 < float(ic["xdut.vp"]) < 2.8 and float(ic["xdut.vp"]) == float(ic["xdut.nd2"])
    # a flat view names the same nets at the top of the cell
    f = bench.deck_text(bench.flat_view(tmp_path / "x.sp", "ptat_ref", PORTS7), PT, S)
    assert "v(xdut.su)=0" in f and "v(xdut.vc)=0" in f and "xdut.xstartup" not in f


def test_bench_refuses_a_bare_netlist_path(tmp_path):
    with pytest.raises(TypeError, match="View"):
        bench.deck_text(tmp_path / "dut.sp", PT, S)


@pytest.mark.parametrize("vdd", [2.0, 3.6])
def test_clock_phases_never_overlap_and_are_complementary(tmp_path, vdd):
    d = bench.deck_text(sch(tmp_path / "dut.sp"), bench.Point(kit.TYPICAL, 27.0, vdd), S)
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
    cold = bench.deck_text(sch(tmp_path / "d"), bench.Point(kit.TYPICAL, -40.0, 3.3), S)
    hot = bench.deck_text(sch(tmp_path / "d"), bench.Point(kit.TYPICAL, 125.0, 3.3), S)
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


@pytest.mark.parametrize("frac", [0.9, 0.999])
def test_run_stopped_early_fails(tmp_path, frac):
    """Refused by the stop-time check itself, for that reason (the window
    check behind it would also refuse a run stopped a period short)."""
    log = fake_run(tmp_path, stop=S.tstop * frac)
    with pytest.raises(measure.MeasureError, match="run stopped at"):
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
        bench.run_point(standin(tmp_path / "dut.sp"), PT, tmp_path / "run", S)


def test_ngspice_error_fails(tmp_path):
    """A netlist ngspice cannot read gives no figure."""
    bad = tmp_path / "dut.sp"
    bad.write_text(".subckt ptat_core vdd vss iref phi1 phi1b phi2 phi2b\nR1 vdd\n.ends\n")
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
    return bench.measure_run(d, PT, (CASES / log_name).read_text(), CASE_S)


def test_case_good_figures(tmp_path):
    r = case_run(tmp_path, "log_ok.txt")
    assert r.iref == pytest.approx(5e-9, rel=1e-12)
    assert r.idd == pytest.approx(15e-9, rel=1e-12)
    assert r.ripple == pytest.approx(0.01, rel=1e-9)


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
    (ideal sources: 5 nA into iref with a 0.1 nA p-p sine at the clock
    frequency, a zero-area pulse pair in every even period, 15 nA from the
    supply), 10 periods, the last 2 averaged. Known figures: Iref 5 nA by
    Python and by .meas, IDD 15 nA, ripple 2 % over the last period (an odd
    one, without the pulses). A .meas window off by one period, or a
    peak-to-peak over two periods on either path, makes the two paths
    disagree and the run fail."""
    r = bench.run_point(standin(CASES / "dut_doublet.sp"), PT, tmp_path / "run", CASE_S)
    assert r.iref == pytest.approx(5e-9, rel=1e-4)
    assert r.iref_meas == pytest.approx(5e-9, rel=1e-4)
    assert r.idd == pytest.approx(15e-9, rel=1e-6)
    assert r.ripple == pytest.approx(0.02, rel=5e-3)
    assert r.drift < 1e-4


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
    assert (v.cell, v.ports) == ("ptat_ref", PORTS7)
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
    v = bench.flat_view(tmp_path / "x.sp", "ptat_ref", PORTS7 + ("sub!",), ties={"sub!": "vss"})
    assert v.node("vc") == "xdut.vc" and v.node("ng") == "xdut.ng"
    assert v.instance() == "xdut vdd vss iref phi1 phi1b phi2 phi2b vss ptat_ref"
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
    v = bench.extracted_view(ext_copy(tmp_path), "ptat_ref", PORTS7)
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
    v = bench.extracted_view(p, "ptat_ref", PORTS7)
    assert v.device_current("M10")[1] == -1


@pytest.mark.parametrize("garble", ["missing", "no_inner"])
def test_extracted_view_bad_input_fails(tmp_path, garble):
    p = ext_copy(tmp_path)
    if garble == "missing":
        p.unlink()
    else:
        p.write_text(p.read_text().replace("ptat_ref_kpex\n.ends ptat_ref", "other\n.ends ptat_ref"))
    with pytest.raises(measure.MeasureError):
        bench.extracted_view(p, "ptat_ref", PORTS7)


def test_view_refuses_a_device_path_ngspice_cannot_name(tmp_path):
    v = bench.flat_view(tmp_path / "x.sp", "c", PORTS7, devices={"M10": ("x$3", kit.NMOS, 1)})
    with pytest.raises(measure.MeasureError, match="cannot quote"):
        v.device_current("M10")


def test_scaled_clocks_follow_the_supply_and_never_overlap():
    lines = bench.scaled_clock_lines(S.fclk, S.t_gap, S.t_edge)
    src = {ln.split()[0][1:]: re.search(r"PULSE\((.*)\)", ln).group(1) for ln in lines if "PULSE" in ln}
    t = np.linspace(0, 3 * S.period, 300001)
    p1, p2 = pulse(src["phi1u"], t), pulse(src["phi2u"], t)
    assert not np.any((p1 > 0.1) & (p2 > 0.1))
    assert (p1 > 0.5).mean() > 0.45 and (p2 > 0.5).mean() > 0.45
    assert "bphi1 phi1 0 v=v(vdd)*v(phi1u)" in lines
    assert "bphi1b phi1b 0 v=v(vdd)*(1-v(phi1u))" in lines
    assert "bphi2b phi2b 0 v=v(vdd)*(1-v(phi2u))" in lines
