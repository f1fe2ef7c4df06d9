"""The independent runs of ifnano.crosscheck on ngspice, with a stand-in core
whose figures are known in closed form, and the edges of its reader and
tolerance test that the synthetic figures of tests/test_flow_gates.py do
not reach."""
import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from ifnano import bench, crosscheck, kit, measure, ptat_ref

CASES = Path(__file__).resolve().parent / "cases" / "bench"
PT = bench.Point(kit.TYPICAL, 27.0, 3.3)
PORTS4 = ("vdd", "vss", "iref", "clk")


def standin(name) -> bench.View:
    """The stand-ins of tests/cases/bench: M5 a kit PMOS whose current an
    ideal source forces."""
    return bench.flat_view(CASES / name, "ptat_ref", PORTS4, {"M5": ("xm5", kit.PMOS, 1)},
                           name="stand-in")


B = bench.BenchSettings()
SHORT = dataclasses.replace(crosscheck.Settings(), n_periods=10, n_avg=2, settle_gap=2)


def test_real_run_on_a_known_stand_in(tmp_path):
    """ngspice runs crosscheck's own deck on tests/cases/bench/dut_pulse.sp:
    5 nA with a 0.1 nA p-p sine at the clock frequency through the PMOS
    "M5", a 0.5 nA pulse 2.2 us wide (at half height) straight into iref in
    every even period, 15 nA from the supply; 10 periods, the last 2
    averaged. Known figures: Iref 5.055 nA over the last two periods (one
    even, one odd), the same over the two before, M5's 0.1 nA p-p over the
    last period, IDD 15 nA. A window off by one period gives 5.037 nA
    (three periods, one pulse)."""
    r = crosscheck.run_point(standin("dut_pulse.sp"), PT, tmp_path / "run", SHORT, B)
    assert r.iref == pytest.approx(5.055e-9, rel=1e-4)
    assert r.iref_prev == pytest.approx(5.055e-9, rel=1e-4)
    assert r.pp == pytest.approx(0.1e-9, rel=5e-3)          # the averaged i(viref)
    assert r.pp_m5 == pytest.approx(0.1e-9, rel=5e-2)       # M5's ids
    assert r.idd == pytest.approx(15e-9, rel=1e-6)
    assert r.t_end == pytest.approx(10 / B.fclk, rel=1e-9)


def log(iref, prev, lin=None):
    lin = (SHORT.settle_gap + SHORT.n_avg + 1) * SHORT.grid_per_period + 1 if lin is None else lin
    return (f"x_iref = {iref!r}\nx_prev = {prev!r}\nx_pp = {0.1 * iref!r}\nx_ppm5 = {0.09 * iref!r}\n"
            f"x_vdd = -1.5e-08\nx_tend = {SHORT.n_periods / B.fclk!r}\nx_lin = {lin!r}\n")


@pytest.mark.parametrize("lin,ok", [(50001, True), (50002, True), (50003, False), (50000, True),
                                    (49999, False), (1, False)])
def test_read_point_ripple_grid_each_side(lin, ok):
    """The ripple's grid must hold one point per 1 ns over the kept 5
    periods (50001), within one point: a grid off by two or more (a step
    or a span not the one meant) fails."""
    if ok:
        crosscheck.read_point(PT, log(2.0 ** -28, 2.0 ** -28, float(lin)), SHORT, B)
    else:
        with pytest.raises(measure.MeasureError, match="grid"):
            crosscheck.read_point(PT, log(2.0 ** -28, 2.0 ** -28, float(lin)), SHORT, B)


@pytest.mark.parametrize("sign", [1, -1])
def test_read_point_drift_equal_to_the_limit_passes(sign):
    """Powers of two, so that the drift is 2**-9 exactly: equal to the limit
    it passes (the limit is inclusive), one float past it it does not."""
    iref = 2.0 ** -28
    prev = iref * (1 + sign * 2.0 ** -9)
    s = dataclasses.replace(SHORT, max_drift=2.0 ** -9)
    crosscheck.read_point(PT, log(iref, prev), s, B)
    s = dataclasses.replace(SHORT, max_drift=math.nextafter(2.0 ** -9, 0.0))
    with pytest.raises(measure.NotSettled):
        crosscheck.read_point(PT, log(iref, prev), s, B)


@pytest.mark.parametrize("a,b", [(1e-3, 0.0), (0.0, 1e-3), (-1e-3, 0.0)])
def test_absolute_tolerance_is_inclusive_both_orders(a, b):
    """Line sensitivity's tolerance is 1e-3 per volt, absolute: a difference
    equal to it agrees, one float more does not."""
    assert crosscheck.TOL["line_sensitivity"] == (0.0, 1e-3)
    assert crosscheck._agree("line_sensitivity", a, b)
    a2 = math.nextafter(a, math.copysign(1.0, a - b)) if a != 0 else a
    b2 = b if a != 0 else math.nextafter(b, 1.0)
    assert not crosscheck._agree("line_sensitivity", a2, b2)


def test_read_point_garbled_number_is_undecided():
    """A garbled number on a .meas print line is a MeasureError (the flow
    records the point as an error), never a crash of the whole run."""
    text = log(2.0 ** -28, 2.0 ** -28).replace("x_vdd = -1.5e-08", "x_vdd = -1.5.0e-08")
    with pytest.raises(measure.MeasureError, match="x_vdd"):
        crosscheck.read_point(PT, text, SHORT, B)


def test_real_run_windows_at_the_default_settings(tmp_path):
    """crosscheck's default run (40 periods, the last 5 averaged, the
    settling window 5 periods earlier, maxstep T/1000) on
    tests/cases/bench/dut_ramp.sp, whose current ramps 0.02 nA over 0.4 ms:
    each window has its own average, so the last window (0.35-0.4 ms,
    middle 0.375 ms) and the earlier one (0.30-0.35 ms, middle 0.325 ms)
    are told apart from a window off by a period (0.005 nA x 0.1 apart).
    The two windows differ by 0.05 %, inside the settling limit (0.2 %)."""
    s = crosscheck.Settings()
    assert (s.n_periods, s.n_avg, s.settle_gap, s.max_drift) == (40, 5, 5, 2e-3)
    assert s.steps_per_period == 1000
    r = crosscheck.run_point(standin("dut_ramp.sp"), PT, tmp_path / "run", s, B)
    assert r.iref == pytest.approx(5e-9 + 0.02e-9 * 0.375 / 0.4, rel=1e-6)
    assert r.iref_prev == pytest.approx(5e-9 + 0.02e-9 * 0.325 / 0.4, rel=1e-6)
    # the ramp's share of IDD is 0.02 nA x 0.375/0.4 over the last window
    assert r.idd == pytest.approx(14.98e-9 + 0.02e-9 * 0.375 / 0.4, rel=1e-6)


def test_deck_takes_the_view_it_is_handed(tmp_path):
    """The schematic view: the cell ptat_ref, .ic on the nets at their
    place in the hierarchy (su and vc inside their blocks); a bare path is
    refused."""
    v = bench.schematic_view(tmp_path / "ref.sp")
    d = crosscheck.deck_text(v, PT)
    assert "xdut vdd vss iref clk ptat_ref" in d
    assert "vclk clk 0 PULSE(0 3.3 0 1e-08 1e-08 4.99e-06 1e-05)" in d
    assert "meas tran x_ppm5 pp x_m5 from=0.00039 to=0.0004" in d
    assert "linearize i(viref)" in d and "let xma = (xq[50, xn - 1] - xq[0, xn - 1 - 50]) / 5e-08" in d
    assert "let xseg = xma[xl - 1 - 10000, xl - 1]" in d
    assert "let x_m5 = @n.xdut.xcore.xm5.nsg13_hv_pmos[ids]" in d
    assert re.search(r"^tran 1e-09 0\.0004 0\.00029 1e-08$", d, re.M)
    assert "v(xdut.xstartup.su)=0" in d and "v(xdut.xcore.vc)=0" in d and "v(xdut.ng)=" in d
    with pytest.raises(TypeError):
        crosscheck.deck_text(tmp_path / "ref.sp", PT)


def test_deck_refuses_a_view_with_phase_ports(tmp_path):
    v = bench.flat_view(tmp_path / "x.sp", "ptat_ref", ("vdd", "vss", "iref", "phi1", "phi1b",
                                                         "phi2", "phi2b"), {"M5": ("xm5", kit.PMOS, 1)})
    with pytest.raises(measure.MeasureError, match="clk"):
        crosscheck.deck_text(v, PT)


# The step check the issue asks for, at one point: the bench's default
# (maxstep T/200 = 50 ns) against T/1000 (10 ns), both gear, reltol 1e-4,
# from the same .ic, 40 periods. Measured at mos_tt/cap_typ/27 C/3.3 V on
# the cell of 58d58d0: Iref 4.98307 vs 4.98363 nA (-0.011 %), IDD 24.5174
# vs 24.5139 nA (+0.015 %), the clock driver's current (its ids) 7.6773 vs
# 7.6723 nA (+0.065 %); over the 27 CI points (ifnano.crosscheck's runs)
# Iref within 0.020 %, IDD within 0.033 %. Tolerances: Iref 0.1 %, IDD
# 0.2 %, the driver's current 0.5 %.
STEP_TOL = {"iref": 1e-3, "idd": 2e-3, "idd_clock": 5e-3}


def test_maxstep_t1000_agrees_with_the_bench_default(tmp_path):
    net = tmp_path / "ptat_ref.sp"
    with open(net, "w") as f:
        ptat_ref.write_sim_netlist(ptat_ref.PtatRefParams(), f)
    v = bench.schematic_view(net)
    fine = dataclasses.replace(B, maxstep_per_period=1000)
    a = bench.run_point(v, PT, tmp_path / "t200", B)
    b = bench.run_point(v, PT, tmp_path / "t1000", fine)
    assert "tran 1e-08 " in (tmp_path / "t1000" / "deck.sp").read_text()
    got = {"iref": (a.iref, b.iref), "idd": (a.idd, b.idd),
           "idd_clock": (a.extra["idd_clock"], b.extra["idd_clock"])}
    for k, (x, y) in got.items():
        assert abs(x / y - 1) <= STEP_TOL[k], (k, x, y)


@pytest.mark.parametrize("frac,ok", [(1.0, True), (1 - 0.5e-9, True), (1 - 2e-9, False), (0.5, False)])
def test_read_point_run_stopped_early_fails(frac, ok):
    """.meas clips its window to the data it has: a run that stopped
    before its stop time (ngspice's last time point, x_tend) fails."""
    t = SHORT.n_periods / B.fclk * frac
    text = log(2.0 ** -28, 2.0 ** -28).replace(f"x_tend = {SHORT.n_periods / B.fclk!r}", f"x_tend = {t!r}")
    if ok:
        crosscheck.read_point(PT, text, SHORT, B)
    else:
        with pytest.raises(measure.MeasureError, match="run stopped"):
            crosscheck.read_point(PT, text, SHORT, B)


@pytest.mark.parametrize("order", [0, 1])
def test_deck_pp_is_greatest_less_least_in_either_order(tmp_path, order):
    """The independent ripple's p-p (x_pp), read back from the deck's line
    on unequal averages: the greatest before the least and after it."""
    from test_bench import ngspice_lets
    d = crosscheck.deck_text(bench.schematic_view(tmp_path / "ref.sp"), PT)
    xseg = np.array([5.0e-9, 5.3e-9, 4.8e-9, 5.1e-9])
    xseg = xseg if order == 0 else xseg[::-1]
    assert ngspice_lets(d, ("x_pp",), dict(xseg=xseg))["x_pp"] == pytest.approx(0.5e-9, abs=1e-18)


@pytest.mark.parametrize("order", [0, 1])
def test_compare_reports_the_largest_differences_in_either_order(order):
    """Two ripple points, each within the tolerance, in both orders: the
    larger relative difference is at one (1.48 % at -40 C), the larger
    absolute difference at the other (1e-4 at 27 C); the verdict's
    report holds each one's greatest."""
    c = kit.TYPICAL.name
    pts = [((c, 27.0, 3.3), 1.00e-2, 1.01e-2), ((c, -40.0, 3.3), 0.200e-2, 0.203e-2)]
    pts = pts if order == 0 else pts[::-1]
    figs = [{"row": "ripple", "view": "schematic", "corner": k[0], "temp_c": k[1], "vdd": k[2],
             "value": f} for k, f, _ in pts]
    v, = [v for v in crosscheck.compare(figs, {"ripple": {k: i for k, _, i in pts}}, corners=(c,))
          if v.row == "ripple"]
    assert v.ok, v.info
    assert v.info["max_rel_difference"] == pytest.approx(1 - 0.200 / 0.203, abs=1e-12)
    assert v.info["max_abs_difference"] == pytest.approx(1e-4, abs=1e-15)
