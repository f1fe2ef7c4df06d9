"""Measurement code on synthetic waveforms: each gate fails just past its
limit, passes just inside, and fails on missing or garbled input."""
import math

import numpy as np
import pytest

from ifnano import measure
from ifnano.measure import MeasureError, NotSettled

T = 10e-6


def square(n_periods=40, lo=4e-9, hi=6e-9, pts=200, drift=0.0):
    """A square wave of period T: hi for the first half of each period."""
    t = np.linspace(0, n_periods * T, n_periods * pts + 1)
    y = np.where((t % T) < T / 2, hi, lo) * (1 + drift * t / t[-1])
    return t, y


def test_average_square_wave_exact():
    t, y = square()
    t0, t1 = measure.period_window(t, T, 10)
    assert t1 == pytest.approx(40 * T) and t0 == pytest.approx(30 * T)
    assert measure.average(t, y, t0, t1) == pytest.approx(5e-9, rel=2e-3)


def test_average_interpolates_window_ends():
    t = np.linspace(0, 1, 101)
    assert measure.average(t, t, 0.105, 0.905) == pytest.approx(0.505, rel=1e-12)


def test_window_outside_waveform_fails():
    t, _ = square(n_periods=5)
    with pytest.raises(MeasureError):
        measure.period_window(t, T, 6)


def test_too_few_samples_fail():
    t = np.linspace(0, T, 5)
    with pytest.raises(MeasureError):
        measure.average(t, t, 0, T)


def test_ripple_pp_known():
    t, y = square()
    assert measure.ripple_pp(t, y, 30 * T, 31 * T) == pytest.approx(2e-9 / 5e-9, rel=3e-3)


@pytest.mark.parametrize("drift,ok", [(0.0, True), (8.0e-3, True), (8.12e-3, False)])
def test_settled_average_limit(drift, ok):
    # y = 1 + d t/t_end over 40 periods: the last 10-period window and the one
    # before differ by (d/4)/(1 + 0.875 d), which is 1.986e-3 for d = 8.0e-3
    # (inside the 2e-3 limit) and 2.016e-3 for d = 8.12e-3 (just past it).
    t = np.linspace(0, 40 * T, 40 * 200 + 1)
    y = 5e-9 * (1 + drift * t / t[-1])
    if ok:
        s = measure.settled_average(t, y, T, 10, 2e-3)
        assert s.drift <= 2e-3
    else:
        with pytest.raises(NotSettled) as e:
            measure.settled_average(t, y, T, 10, 2e-3)
        assert e.value.value > 5e-9


@pytest.mark.parametrize("drift,ok", [(7.90e-3, True), (7.96e-3, False)])
def test_settled_average_limit_falling(drift, ok):
    # y = 1 - d t/t_end: the last window's mean is 1 - 0.875 d, the one
    # before 1 - 0.625 d, so they differ by (d/4)/(1 - 0.875 d): 1.9887e-3
    # for d = 7.90e-3 (inside the 2e-3 limit) and 2.0040e-3 for d = 7.96e-3
    # (just past it). A falling average is judged as a rising one is.
    t = np.linspace(0, 40 * T, 40 * 200 + 1)
    y = 5e-9 * (1 - drift * t / t[-1])
    if ok:
        s = measure.settled_average(t, y, T, 10, 2e-3)
        assert 1.98e-3 < s.drift <= 2e-3 and s.value < s.previous
    else:
        with pytest.raises(NotSettled) as e:
            measure.settled_average(t, y, T, 10, 2e-3)
        assert e.value.value < 5e-9


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_average_with_gap_each_direction(sign):
    """With the earlier window 100 periods back (the bench's setting): a
    0.15 % move over those 100 periods passes, 0.25 % fails, rising or
    falling."""
    n = 140
    t = np.linspace(0, n * T, n * 50 + 1)
    for per100, ok in ((1.5e-3, True), (2.5e-3, False)):
        y = 5e-9 * (1 + sign * per100 * t / (100 * T))
        if ok:
            measure.settled_average(t, y, T, 20, 2e-3, gap_periods=100)
        else:
            with pytest.raises(NotSettled):
                measure.settled_average(t, y, T, 20, 2e-3, gap_periods=100)


def test_settled_gap_must_not_overlap():
    t, y = square()
    with pytest.raises(MeasureError):
        measure.settled_average(t, y, T, 10, 2e-3, gap_periods=5)


@pytest.mark.parametrize("a,b,ok", [(1.0, 1.0049, True), (1.0, 1.0051, False),
                                    (1.0051, 1.0, False), (1.0049, 1.0, True),
                                    (1.0, 2.0, False), (1.0, float("nan"), False)])
def test_agree_both_orders(a, b, ok):
    if ok:
        measure.agree(a, b, 5e-3, "x")
    else:
        with pytest.raises(MeasureError):
            measure.agree(a, b, 5e-3, "x")


def test_ratio_order_matters():
    assert measure.ratio(hot=7e-9, cold=4e-9) == pytest.approx(1.75)
    assert measure.ratio(hot=4e-9, cold=7e-9) == pytest.approx(4 / 7)
    with pytest.raises(MeasureError):
        measure.ratio(1e-9, 0.0)


def test_line_sensitivity_symmetric_and_scaled():
    a = measure.line_sensitivity(4.9e-9, 5.1e-9, 2.0, 3.6, 5e-9)
    b = measure.line_sensitivity(5.1e-9, 4.9e-9, 2.0, 3.6, 5e-9)
    assert a == b == pytest.approx(0.2e-9 / 5e-9 / 1.6)
    with pytest.raises(MeasureError):
        measure.line_sensitivity(1, 1, 3.6, 2.0, 1)


def test_thermal_voltage_and_ideal_ratio():
    # Independent constants: k = 8.617333e-5 eV/K.
    assert measure.vt(27) == pytest.approx(8.617333262e-5 * 300.15, rel=1e-9)
    assert measure.ideal_ptat_ratio() == pytest.approx(398.15 / 233.15, rel=1e-12)


# ---- file readers: missing, empty, garbled inputs fail ----------------------
GOOD = " time  i(viref)  i(vdd)\n" + "".join(
    f" {k * 1e-7:.6e} {5e-9:.6e} {-15e-9:.6e}\n" for k in range(10))


def write(tmp_path, text, name="wave.txt"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_read_wrdata_good(tmp_path):
    w = measure.read_wrdata(write(tmp_path, GOOD), ["i(viref)", "i(vdd)"])
    assert len(w["time"]) == 10 and w["i(vdd)"][0] == pytest.approx(-15e-9)


@pytest.mark.parametrize("text", [
    "",                                             # empty
    GOOD.splitlines(True)[0],                       # header only
    GOOD.replace("i(vdd)", "v(vdd)", 1),            # wrong vector
    GOOD + " 1.0e-6 5e-9\n",                        # short line
    GOOD + " 1.1e-6 5e-9 abc\n",                    # unparsed value
    GOOD + " 1.0e-7 5e-9 1e-9\n",                   # time goes back
    GOOD.replace("5.000000e-09", "nan", 1),         # not finite
])
def test_read_wrdata_garbled_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path, text), ["i(viref)", "i(vdd)"])


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["i(viref)"])


LOG = "q_iref              =  1.04792e-12 from=  2.80000e-03 to=  3.00000e-03\nq_iref = 1.047916e-12\n"


def test_read_meas():
    assert measure.read_meas(LOG, "q_iref") == pytest.approx(1.047916e-12)


@pytest.mark.parametrize("log", ["", "q_iref = \n", "q_iref = 1e-12\nq_iref = 2e-12\n",
                                 "q_iref = inf\n", "q_vdd = 1e-12\n",
                                 # garbled numbers: MeasureError, not a crash
                                 "q_iref = 1.0.0e-12\n", "q_iref = 1e-12e5\n",
                                 "q_iref = .\n", "q_iref = -\n"])
def test_read_meas_missing_or_garbled_fails(log):
    with pytest.raises(MeasureError):
        measure.read_meas(log, "q_iref")


# ---- edges the tests above did not reach (mutation review) --------------------
def test_average_counts_samples_strictly_inside():
    """Eight samples strictly inside the window are needed; the two on its
    ends are interpolated, not counted."""
    t = np.linspace(0.0, 8.0, 9)            # 7 inside (0, 8), 2 on the ends
    with pytest.raises(MeasureError, match="only 7 samples"):
        measure.average(t, t, 0.0, 8.0)
    t = np.linspace(0.0, 9.0, 10)           # 8 inside (0, 9)
    assert measure.average(t, t, 0.0, 9.0) == pytest.approx(4.5, rel=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_ripple_pp_is_a_magnitude_for_either_sign(sign):
    """A current of either sign gives the same positive fraction."""
    t, y = square()
    assert measure.ripple_pp(t, sign * y, 30 * T, 31 * T) == pytest.approx(0.4, rel=3e-3)


def test_ripple_pp_of_a_zero_mean_fails():
    t = np.linspace(0, 2 * T, 401)
    with pytest.raises(MeasureError, match="zero mean"):
        measure.ripple_pp(t, np.zeros_like(t), 0.0, T)


def test_settled_drift_equal_to_the_limit_passes():
    """The limit is inclusive: a drift equal to max_drift passes, the next
    float below it as the limit does not."""
    t = np.linspace(0, 40 * T, 40 * 200 + 1)
    y = 5e-9 * (1 + 8.0e-3 * t / t[-1])
    d = measure.settled_average(t, y, T, 10, 1.0).drift
    s = measure.settled_average(t, y, T, 10, d)
    assert s.drift == d == abs(s.value - s.previous) / abs(s.value)
    with pytest.raises(NotSettled):
        measure.settled_average(t, y, T, 10, math.nextafter(d, 0.0))


def test_settled_average_of_zero_fails():
    t = np.linspace(0, 40 * T, 40 * 200 + 1)
    with pytest.raises(MeasureError, match="zero"):
        measure.settled_average(t, np.zeros_like(t), T, 10, 2e-3)


@pytest.mark.parametrize("a,b", [(2.0, 1.0), (1.0, 2.0)])
def test_agree_at_the_tolerance_passes_both_orders(a, b):
    """|a - b| / max(|a|, |b|) equal to rel (0.5 exactly here) passes; the
    scale is the larger of the two, whichever comes first."""
    measure.agree(a, b, 0.5, "x")
    with pytest.raises(MeasureError):
        measure.agree(a, b, math.nextafter(0.5, 0.0), "x")


@pytest.mark.parametrize("args", [
    (4.9e-9, 5.1e-9, 2.0, 2.0, 5e-9),      # no supply span
    (4.9e-9, 5.1e-9, 2.0, 3.6, 0.0),       # zero nominal current
    (4.9e-9, 5.1e-9, 2.0, 3.6, -5e-9),     # negative nominal current
])
def test_line_sensitivity_refuses_degenerate_inputs(args):
    with pytest.raises(MeasureError, match="line-sensitivity"):
        measure.line_sensitivity(*args)


def test_read_wrdata_repeated_time_fails(tmp_path):
    text = GOOD + f" {9e-7:.6e} {5e-9:.6e} {-15e-9:.6e}\n"    # 9e-7 again
    with pytest.raises(MeasureError, match="time does not increase"):
        measure.read_wrdata(write(tmp_path, text), ["i(viref)", "i(vdd)"])


def test_period_window_end_on_a_boundary_despite_rounding():
    """0.3 / 0.1 is 2.9999999999999996 in floating point: the last whole
    period still ends at 0.3, not one period earlier."""
    t = np.linspace(0.0, 0.3, 301)
    t0, t1 = measure.period_window(t, 0.1, 1)
    assert t0 == pytest.approx(0.2, abs=1e-12) and t1 == pytest.approx(0.3, abs=1e-12)


def test_period_window_past_the_waveform_fails():
    t, _ = square(n_periods=10)
    assert measure.period_window(t, T, 2, end=10 * T) == pytest.approx((8 * T, 10 * T))
    with pytest.raises(MeasureError, match="outside"):
        measure.period_window(t, T, 2, end=11 * T)


def test_read_meas_overflow_is_not_finite():
    """1e999 parses to inf: not a figure."""
    with pytest.raises(MeasureError, match="not finite"):
        measure.read_meas("q_iref = 1e999\n", "q_iref")


# ---- events: period averages, settling in periods, start-up ----------------
def stepwise(avgs, per=T, inner=12):
    """A waveform whose average over period k is avgs[k]: constant inside
    each period, with a jump 1e-6 T wide at each boundary (its share of any
    period's average is below 1e-6 of the jump)."""
    t, y = [], []
    d = 1e-6 * per
    for k, a in enumerate(avgs):
        prev = avgs[k - 1] if k else a
        t.append(k * per)
        y.append(0.5 * (prev + a))
        for x in np.linspace(d, per - d, inner):
            t.append(k * per + x)
            y.append(a)
    t.append(len(avgs) * per)
    y.append(avgs[-1])
    return np.array(t), np.array(y)


def test_period_averages_recover_the_planted_values():
    avgs = [1.0, 2.0, 5.0, 3.0]
    t, y = stepwise(avgs)
    got = measure.period_averages(t, y, T, 0, 4)
    assert np.allclose(got, avgs, rtol=1e-5)


def test_period_averages_outside_the_waveform_fail():
    t, y = stepwise([1.0] * 5)
    with pytest.raises(MeasureError):
        measure.period_averages(t, y, T, 0, 6)
    with pytest.raises(MeasureError):
        measure.period_averages(t, y, T, 3, 3)


@pytest.mark.parametrize("val,n", [(1.0098, 3), (1.0102, 4), (0.9902, 3), (0.9898, 4)])
def test_periods_to_settle_each_side_of_the_band(val, n):
    """Period 3 holds val: inside the 1 % band it does not count, just past
    it (above or below) it does."""
    avgs = [0.0, 0.5, 0.9, val, 1.0, 1.0]
    assert measure.periods_to_settle(np.array(avgs), 1.0, 0.01) == n


def test_periods_to_settle_none_outside_and_bad_final():
    assert measure.periods_to_settle(np.ones(5), 1.0, 0.01) == 0
    with pytest.raises(MeasureError):
        measure.periods_to_settle(np.ones(5), 0.0, 0.01)


@pytest.mark.parametrize("drift,ok", [(0.0019, True), (0.0021, False), (-0.0019, True), (-0.0021, False)])
def test_window_settled_each_side(drift, ok):
    """The window 30 periods before the last differs by `drift`."""
    avgs = [1.0 + drift] * 70 + [1.0] * 30
    t, y = stepwise(avgs)
    if ok:
        st = measure.window_settled(t, y, T, 100, 20, 30, 2e-3)
        assert st.value == pytest.approx(1.0, rel=1e-5)
    else:
        with pytest.raises(NotSettled):
            measure.window_settled(t, y, T, 100, 20, 30, 2e-3)


def test_window_settled_refuses_overlap_and_early_start():
    t, y = stepwise([1.0] * 50)
    with pytest.raises(MeasureError):
        measure.window_settled(t, y, T, 50, 20, 10, 2e-3)
    with pytest.raises(MeasureError):
        measure.window_settled(t, y, T, 30, 20, 20, 2e-3)


def su_avgs(n=300, final=5e-9, k_in=29, late=None):
    """Start-up period averages: rising, within the band from period k_in."""
    a = [final * (1 - 0.5 * (1 - k / k_in)) if k < k_in - 1 else final for k in range(n)]
    a[k_in - 1] = final * 0.985       # the last period outside the band
    if late is not None:
        a[200:] = [late] * (n - 200)
    return a


SU = dict(n_periods=300, n_avg=20, gap=50, max_drift=2e-3, band=0.01, limit_periods=200,
          floor=40e-12)


def test_startup_settling_counts_periods():
    t, y = stepwise(su_avgs())
    f = measure.startup_settling(t, y, T, **SU)
    assert f.started and f.periods == 29 and f.time(T) == pytest.approx(29 * T)
    assert f.final == pytest.approx(5e-9, rel=1e-5)


@pytest.mark.parametrize("late,started", [(39.9e-12, False), (40.1e-12, True)])
def test_startup_floor_each_side(late, started):
    """Every period from the limit on at `late`: just below the floor the
    reference has not started (decided, settling infinite); just above it
    it is a settled (tiny) current."""
    avgs = [0.0] * 200 + [late] * 100
    t, y = stepwise(avgs)
    f = measure.startup_settling(t, y, T, **SU)
    assert f.started is started
    if not started:
        assert f.time(T) == math.inf and f.periods is None
    else:
        assert f.periods == 200


def test_startup_one_late_period_above_the_floor_is_not_a_no_start():
    """One period after the limit (240, inside the earlier settling window)
    above the floor: not "not started"; the final window then differs from
    the earlier one, so the figure is undecided."""
    avgs = [1e-13] * 300
    avgs[240] = 41e-12
    t, y = stepwise(avgs)
    with pytest.raises(NotSettled):
        measure.startup_settling(t, y, T, **SU)


def test_startup_still_moving_is_undecided():
    avgs = [1e-9 * (1 + k / 100) for k in range(300)]
    t, y = stepwise(avgs)
    with pytest.raises(NotSettled):
        measure.startup_settling(t, y, T, **SU)


def test_startup_limit_outside_the_run_fails():
    t, y = stepwise(su_avgs())
    with pytest.raises(MeasureError):
        measure.startup_settling(t, y, T, **dict(SU, limit_periods=300))


@pytest.mark.parametrize("a,b,ok", [(1.0e-15, 0.0, True), (0.0, 1.0e-15, True),
                                    (2.1e-15, 0.0, False), (0.0, 2.1e-15, False),
                                    (1.0e-9, 1.0099e-9, True), (1.0e-9, 1.0102e-9, False)])
def test_agree_abs_both_orders(a, b, ok):
    if ok:
        measure.agree_abs(a, b, 1e-2, 2e-15, "x")
        measure.agree_abs(b, a, 1e-2, 2e-15, "x")
    else:
        for x, y in ((a, b), (b, a)):
            with pytest.raises(MeasureError):
                measure.agree_abs(x, y, 1e-2, 2e-15, "x")


# ---------------------------------------------------- last_band_exit
def test_last_band_exit_interpolates_to_the_band_edge():
    """A ramp 0.95 -> 1.00 over 0..10 us crosses the 1 % band (0.99) at
    8 us; an overshoot to 1.02 later (15..16 us, back at 1.0 by 17 us)
    moves the exit to where it comes back through 1.01."""
    t = np.array([0, 10e-6, 20e-6])
    y = np.array([0.95, 1.0, 1.0])
    assert measure.last_band_exit(t, y, 1.0, 0.01) == pytest.approx(8e-6, rel=1e-9)
    t2 = np.array([0, 10e-6, 15e-6, 16e-6, 17e-6, 30e-6])
    y2 = np.array([0.95, 1.0, 1.0, 1.02, 1.0, 1.0])
    assert measure.last_band_exit(t2, y2, 1.0, 0.01) == pytest.approx(16.5e-6, rel=1e-9)


def test_last_band_exit_edges():
    t = np.array([0, 10e-6, 20e-6])
    assert measure.last_band_exit(t, np.array([1.0, 1.005, 1.0]), 1.0, 0.01, 0.0) == 0.0
    with pytest.raises(measure.MeasureError, match="ends outside"):
        measure.last_band_exit(t, np.array([1.0, 1.0, 1.02]), 1.0, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.last_band_exit(t, np.array([1.0, 1.0, 1.0]), 0.0, 0.01)
    # the span's end is excluded: a step edge at t_to is not on this plateau
    assert measure.last_band_exit(t, np.array([0.9, 1.0, 1.5]), 1.0, 0.01, 0.0, 20e-6) == \
        pytest.approx(9e-6, rel=1e-9)


# ---------------------------------------------------------------- smoothing
def test_moving_average_exact_on_a_ramp_and_a_step():
    """The average of the piecewise-linear waveform over [a - w, a]: exact
    for a ramp (its value at a - w/2) and for a step between samples."""
    t = np.linspace(0, 1e-5, 1001)
    a = np.array([2e-6, 5.55e-6, 9.99e-6])
    assert measure.moving_average(t, t, 5e-8, a) == pytest.approx(a - 2.5e-8, rel=1e-12)
    y = np.where(t < 5e-6, 1.0, 2.0)           # the step spans 4.99..5.00 us linearly
    got = measure.moving_average(t, y, 1e-7, np.array([5.05e-6]))
    assert got[0] == pytest.approx((0.04 * 1 + 0.01 * 1.5 + 0.05 * 2) / 0.1, rel=1e-12)


def test_moving_average_outside_the_waveform_fails():
    t = np.linspace(0, 1e-5, 101)
    with pytest.raises(MeasureError, match="outside"):
        measure.moving_average(t, t, 1e-7, np.array([5e-8]))
    with pytest.raises(MeasureError, match="positive"):
        measure.moving_average(t, t, 0.0, np.array([5e-6]))


def spiky(n=3, spike=0.3, order=1):
    """5 nA with a 1 % p-p sine over each period and one-sample spikes
    (+spike x, then -spike x for order 1; the other way for -1) at the two
    clock edges of every period: gear's numerical spikes."""
    t = np.linspace(0, n * T, n * 4000 + 1)
    y = 5e-9 * (1 + 0.005 * np.sin(2 * np.pi * t / T))
    for k in range(n):
        i0, i1 = k * 4000 + 1, k * 4000 + 2001
        y[i0] += order * spike * 5e-9
        y[i1] -= order * spike * 5e-9
    return t, y


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_smoothed_takes_out_one_sample_spikes_in_either_order(order):
    """The raw p-p holds the spikes (60 %); after the T/200 average the
    figure is the sine's 1 % within the spikes' own area (0.3 x 5 nA over
    one sample of 2.5 ns, spread over 50 ns: 1.5 % each way at most)."""
    t, y = spiky(order=order)
    raw = measure.ripple_pp(t, y, 2 * T, 3 * T)
    sm = measure.ripple_smoothed(t, y, 2 * T, 3 * T, T / 200)
    assert raw == pytest.approx(0.61, abs=0.02)
    assert 0.009 < sm < 0.01 + 2 * 0.3 * 2.5e-9 / 5e-8 + 1e-4
    clean = measure.ripple_smoothed(*spiky(spike=0.0), 2 * T, 3 * T, T / 200)
    assert clean == pytest.approx(0.01, rel=1e-3)


@pytest.mark.parametrize("first", ["high", "low"])
def test_ripple_smoothed_is_max_minus_min_in_either_order(first):
    """A waveform that has its high part before its low one, or after:
    the same p-p, positive (max and min not swapped)."""
    t = np.linspace(0, 2 * T, 8001)
    hi_first = np.where((t % T) < T / 2, 6e-9, 4e-9)
    y = hi_first if first == "high" else 10e-9 - hi_first
    r = measure.ripple_smoothed(t, y, T, 2 * T, T / 200)
    assert r == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_ripple_smoothed_finds_a_short_bipolar_pulse(sign):
    """A flat 5 nA with a charge-neutral kick between two points of the
    evaluation grid (every window/50 = 1 ns): +2 nA for 0.25 ns, then
    -2 nA for 0.25 ns (0.5 fC each way), as the displacement currents at a
    clock edge. The average over T/200 (50 ns) is +0.5 fC / 50 ns = 10 pA
    once the window's leading end has passed the first lobe only, and
    -10 pA once its trailing end has left the first lobe behind: 0.4 %
    p-p of 5 nA. The second extreme is reached only where the trailing end
    passes a sample (a sample time + window), not on the grid; without
    those times the figure read half of it."""
    base = 1.5 * T + 0.3e-9
    knots = [base, base + 0.01e-9, base + 0.24e-9, base + 0.25e-9, base + 0.26e-9,
             base + 0.49e-9, base + 0.5e-9]
    t = np.sort(np.concatenate([np.linspace(0, 2 * T, 20001), knots]))
    y = np.full_like(t, 5e-9)
    y[np.isin(t, knots[1:3])] += sign * 2e-9
    y[np.isin(t, knots[4:6])] -= sign * 2e-9
    r = measure.ripple_smoothed(t, y, T, 2 * T, T / 200)
    q = 2e-9 * (0.23e-9 + 0.01e-9)        # one lobe: plateau plus its two ramps
    assert r == pytest.approx(2 * q / (T / 200) / 5e-9, rel=1e-3)


def test_ripple_smoothed_refuses_a_window_that_does_not_fit():
    t, y = spiky()
    with pytest.raises(MeasureError):
        measure.ripple_smoothed(t, y, 2 * T, 3 * T, 2 * T)
    with pytest.raises(MeasureError):
        measure.ripple_smoothed(t, y, 0.0, T, T / 200)    # the first average runs before t = 0


def test_read_wrdata_columns(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time a b c\n" + "".join(f" {k}e-6 {k} {2 * k} {3 * k}\n" for k in range(5)))
    w = measure.read_wrdata_columns(p, ["c", "a"])
    assert list(w) == ["time", "a", "b", "c"] and w["c"][4] == 12.0
    with pytest.raises(MeasureError, match="no"):
        measure.read_wrdata_columns(p, ["d"])
    p.write_text(" time a a\n" + "".join(f" {k}e-6 {k} {k}\n" for k in range(5)))
    with pytest.raises(MeasureError, match="repeats"):
        measure.read_wrdata_columns(p, ["a"])
    p.write_text(" a time\n" + "".join(f" {k} {k}e-6\n" for k in range(5)))
    with pytest.raises(MeasureError):
        measure.read_wrdata_columns(p, ["a"])
    with pytest.raises(MeasureError, match="no waveform"):
        measure.read_wrdata_columns(tmp_path / "none.txt", [])
