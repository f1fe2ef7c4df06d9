"""The loop-stability bench: the averaged netlist variant, the double
injection on a loop known in closed form (ngspice), the figure functions on
synthetic loop gains, the op and estimate checks each side of their limits,
garbled input, and one real run on ptat_ref at mos_tt/cap_typ/27 C/3.3 V."""
import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from ifnano import bench, bench_ac, kit, measure, ptat_ref

CASES = Path(__file__).resolve().parent / "cases" / "bench" / "ac"
PRM = ptat_ref.PtatRefParams()
PT = bench.Point(kit.TYPICAL, 27.0, 3.3)


@pytest.mark.parametrize("section,f", [("cap_typ", 1.0), ("cap_bcs", 0.9), ("cap_wcs", 1.1)])
def test_cap_corner_factor_from_the_kit(section, f):
    assert bench_ac.cap_corner_factor(section) == pytest.approx(f, rel=1e-12)


def test_cap_corner_factor_unknown_section_fails():
    with pytest.raises(kit.KitMissing):
        bench_ac.cap_corner_factor("nokit_typ")


@pytest.mark.parametrize("corner,f", [(kit.TYPICAL, 1.0), (kit.SLOW_HIGH_C, 1.1), (kit.FAST_LOW_C, 0.9)])
def test_variant_netlist(corner, f):
    """Switches and C1 gone, Req = 1/(fclk*C1) at the corner's C1 (written
    here from the cap_cmim model terms: 1.5 fF/um2, 40 aF/um), the
    amplifier's output on ngo, the gates on ng."""
    text = bench_ac.netlist_text(PRM, corner)
    names = [ln.split()[0] for ln in text.splitlines() if ln and ln[0] in "XR"]
    for gone in ("XM6", "XM7", "XM8", "XM9", "XC1"):
        assert gone not in names
    side = 24.84
    c1 = f * (1.5e-15 * side * side + 40e-18 * 4 * side)
    req = float(re.search(r"^Req vr vss (\S+)$", text, re.M).group(1))
    assert req == pytest.approx(1 / (100e3 * c1), rel=1e-8)
    lines = {ln.split()[0]: ln.split() for ln in text.splitlines() if ln.startswith("X")}
    assert lines["XML3"][1] == "ngo" and lines["XMN2"][1] == "ngo" and lines["XCG"][1] == "ngo"
    assert lines["XM1"][2] == "ng" and lines["XM2"][2] == "ng" and lines["XMT"][2] == "ng"
    assert lines["XM11"][2] == "ng" and lines["XM10"][3] == "ng"
    assert "ngo" not in " ".join(v for k, v in ((k, " ".join(l)) for k, l in lines.items())
                                 if k not in ("XML3", "XMN2", "XCG"))
    assert ".subckt ptat_ref_ac vdd vss iref clk ng ngo" in text
    # the clock driver stays, its starved gates on ng and on its own bias
    # kbp (MKBN's gate on ng); its phases drive nothing (the switches are gone)
    assert lines["XMK3S"][2] == "ng" and lines["XMK4S"][2] == "ng" and lines["XMK1S"][2] == "kbp"
    assert lines["XMKBN"][2] == "ng" and lines["XMKBP"][1:3] == ["kbp", "kbp"]
    for ph in ("phi1", "phi1b", "phi2", "phi2b"):
        users = [k for k, l in lines.items() if ph in l[1:5]]
        assert users and all(k.startswith("XMK") for k in users), (ph, users)


def test_deck_nodesets_and_break(tmp_path):
    v = bench_ac.view_for(tmp_path / "x.sp")
    d = bench_ac.deck_text(v, PRM, PT)
    ns = re.search(r"^\.nodeset (.*)$", d, re.M).group(1)
    assert "v(ng)=0.4419" in ns and "v(ngo)=0.4419" in ns and "v(xdut.vp)=2.716" in ns
    assert "v(xdut.phi1)=3.3" in ns and "v(xdut.phi2)=0 " in ns and "v(xdut.ckb)=3.3" in ns
    assert "v(xdut.su)=0" in ns and "vc" not in ns
    assert "vi ng ngo dc 0 ac 1" in d and "ii 0 ngo dc 0 ac 0" in d
    assert "vclk clk 0 0" in d and "xdut vdd vss iref clk ng ngo ptat_ref_ac" in d
    assert "let op_mk3s_cgg = @n.xdut.xmk3s.nsg13_hv_nmos[cgg]" in d
    assert "let op_m1_gm = @n.xdut.xm1.nsg13_hv_nmos[gm]" in d


def toy_deck(s=bench_ac.AcSettings()):
    return "\n".join([
        "* toy loop", f".include '{CASES / 'toy_loop.sp'}'",
        ".control", "set num_threads=1", "op",
        *bench_ac.tian_lines(s, "ng", "vi", "ii"),
        "set wr_singlescale", "set wr_vecnames", "wrdata loop.txt tre tim", "quit", ".endc", ".end"]) + "\n"


def test_double_injection_on_a_known_loop(tmp_path):
    """ngspice runs the bench's own double-injection lines on
    tests/cases/bench/ac/toy_loop.sp: T(f) = 1000/(1 + j f/53.05 Hz) at
    every frequency, unity gain at 53.05 kHz, phase margin 90.06 deg."""
    bench.simulate(toy_deck(), tmp_path, "toy", 60)
    f, T = bench_ac.read_loop(tmp_path / "loop.txt")
    want = 1e3 / (1 + 1j * 2 * np.pi * f * 1e6 * 3e-9)
    assert np.allclose(T, want, rtol=1e-6)
    lp = bench_ac.loop_figures(f, T)
    fu = math.sqrt(1e6 - 1) / (2 * math.pi * 3e-3)        # |T| = 1
    assert lp.ugf == pytest.approx(fu, rel=2e-3)
    assert lp.phase_margin == pytest.approx(180 - math.degrees(math.atan(fu * 2 * math.pi * 3e-3)), abs=0.05)
    assert lp.dc_gain_db == pytest.approx(60.0, abs=1e-3)


def two_pole(a0=1e3, p1=10.0, p2=20e3, f=None):
    f = np.logspace(-2, 7, 9 * 40 + 1) if f is None else f
    return f, a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def test_loop_figures_two_pole():
    f, T = two_pole()
    lp = bench_ac.loop_figures(f, T)
    # closed form: |T(fu)| = 1
    from scipy.optimize import brentq
    fu = brentq(lambda x: abs(two_pole(f=np.array([x]))[1][0]) - 1, 1e2, 1e6)
    pm = 180 - math.degrees(math.atan(fu / 10.0) + math.atan(fu / 20e3))
    assert lp.ugf == pytest.approx(fu, rel=5e-3)
    assert lp.phase_margin == pytest.approx(pm, abs=0.3)
    assert lp.dc_gain_db == pytest.approx(60.0, abs=1e-3)


@pytest.mark.parametrize("bad", ["inverted", "no_crossing", "below_0db", "not_flat", "zero"])
def test_loop_figures_undecided(bad):
    f, T = two_pole()
    if bad == "inverted":
        T = -T
    elif bad == "no_crossing":
        f, T = two_pole(p1=1e9, p2=1e10)
    elif bad == "below_0db":
        f, T = two_pole(a0=0.9)
    elif bad == "not_flat":
        f, T = two_pole(p1=0.05)
    elif bad == "zero":
        T = T.copy()
        T[5] = 0
    with pytest.raises(measure.MeasureError):
        bench_ac.loop_figures(f, T)


IDEAL = 5.03e-9


@pytest.mark.parametrize("iref,ok", [(1.01e-9, False), (0.99e-9, False), (1e-13, False),
                                     (5.0e-9, True), (20.1e-9, False),
                                     (0.801 * IDEAL, True), (0.799 * IDEAL, False),
                                     (1.249 * IDEAL, True), (1.251 * IDEAL, False)])
def test_check_op_each_side(iref, ok):
    """The zero-current state (0.1 pA) and anything below 1 nA or above
    20 nA is undecided; so is an op off the paper's equation by more than
    0.8..1.25. (1.01 nA is inside the band but 0.2 x the equation.)"""
    if ok:
        bench_ac.check_op(iref, IDEAL)
    else:
        with pytest.raises(measure.MeasureError, match="op Iref"):
            bench_ac.check_op(iref, IDEAL)


@pytest.mark.parametrize("ratio,ok", [(1.19, True), (1.21, False), (1 / 1.19, True), (1 / 1.21, False),
                                      (2.0, False), (0.5, False)])
def test_check_estimate_each_side(ratio, ok):
    if ok:
        bench_ac.check_estimate(2000.0 * ratio, 2000.0)
    else:
        with pytest.raises(measure.MeasureError, match="estimate"):
            bench_ac.check_estimate(2000.0 * ratio, 2000.0)


def test_estimate_reduces_to_gm_over_c():
    """With M2's source impedance huge (i2 -> 0) the estimate is
    gmi*gm1/(gm3+gds3)/(2 pi C): 20 nS * 1 / (2 pi * 1 pF) = 3183 Hz."""
    op = dict(m1_gm=1e-7, m2_gm=1e-7, m2_gmb=0.0, m3_gm=0.9e-7, m3_gds=0.1e-7,
              m4_gm=1e-7, m4_gds=0.0, mi1_gm=2e-8, mi2_gm=2e-8,
              m1_cgg=0.0, m2_cgg=0.0, mt_cgg=0.0, m11_cgg=0.0)
    est = bench_ac.estimate_ugf(op, 1e15, 1e-30, 1e-12)
    assert est == pytest.approx(2e-8 / (2 * math.pi * 1e-12), rel=1e-6)
    op["m2_cgg"] = 1e-12          # the gates on ng count: twice the capacitance
    assert bench_ac.estimate_ugf(op, 1e15, 1e-30, 1e-12) == pytest.approx(est / 2, rel=1e-6)
    op["mk3s_cgg"] = 1e-12        # the clock driver's starved gate too, when named
    assert bench_ac.estimate_ugf(op, 1e15, 1e-30, 1e-12, ("m1", "m2", "mt", "m11", "mk3s")) \
        == pytest.approx(est / 3, rel=1e-6)


def test_gates_on_ng_from_the_table():
    assert bench_ac.gates_on_ng(PRM) == ("M1", "M2", "MT", "M11", "MKBN", "MK3S", "MK4S")


def fake_point(tmp_path, **repl):
    """A run folder and log for measure_point: the toy loop's T scaled to
    the reference's unity gain, an op from the real run's magnitudes."""
    f, T = two_pole(a0=1.7e3, p1=1.1, p2=7.5e3)
    lines = [" frequency tre tim"] + [f" {a:.12e} {b.real:.12e} {b.imag:.12e}" for a, b in zip(f, T)]
    (tmp_path / "loop.txt").write_text("\n".join(lines) + "\n")
    lp = bench_ac.loop_figures(f, T)
    v = bench_ac.view_for(tmp_path / "x.sp")
    op = {k: 1e-9 for k, _, _ in bench_ac.op_vectors(v)}
    vals = {"op_iref": 5.078e-9, "p_ugf": lp.ugf, "p_ph": lp.phase_margin - 180, "p_dcg": lp.dc_gain_db}
    vals.update({f"op_{k}": x for k, x in op.items()})
    vals.update(repl)
    log = "".join(f"{k} = {float(x)!r}\n" for k, x in vals.items() if x is not None)
    return v, log, lp


def test_measure_point_op_on_the_zero_state_is_undecided(tmp_path):
    v, log, _ = fake_point(tmp_path, op_iref=1.2e-13)
    with pytest.raises(measure.MeasureError, match="zero-current"):
        bench_ac.measure_point(tmp_path, v, PRM, PT, log)


@pytest.mark.parametrize("key,scale,ok", [("p_ugf", 1.019, True), ("p_ugf", 1.021, False),
                                          ("p_ugf", 0.981, True), ("p_ugf", 0.979, False)])
def test_measure_point_python_vs_meas_ugf_each_side(tmp_path, key, scale, ok, monkeypatch):
    """UGF by Python and by .meas agree within 2 % (the estimate check is
    stubbed: this op is synthetic)."""
    monkeypatch.setattr(bench_ac, "estimate_ugf", lambda *a: 1.0)
    monkeypatch.setattr(bench_ac, "check_estimate", lambda *a, **k: None)
    v, log, lp = fake_point(tmp_path)
    log = re.sub(r"^p_ugf = .*$", f"p_ugf = {float(lp.ugf * scale)!r}", log, flags=re.M)
    if ok:
        bench_ac.measure_point(tmp_path, v, PRM, PT, log)
    else:
        with pytest.raises(measure.MeasureError, match="UGF"):
            bench_ac.measure_point(tmp_path, v, PRM, PT, log)


@pytest.mark.parametrize("key,delta,ok", [("p_ph", 0.49, True), ("p_ph", 0.51, False),
                                          ("p_ph", -0.49, True), ("p_ph", -0.51, False),
                                          ("p_dcg", 0.099, True), ("p_dcg", 0.101, False),
                                          ("p_dcg", -0.099, True), ("p_dcg", -0.101, False)])
def test_measure_point_phase_and_gain_vs_meas(tmp_path, key, delta, ok, monkeypatch):
    monkeypatch.setattr(bench_ac, "estimate_ugf", lambda *a: 1.0)
    monkeypatch.setattr(bench_ac, "check_estimate", lambda *a, **k: None)
    v, log, lp = fake_point(tmp_path)
    base = lp.phase_margin - 180 if key == "p_ph" else lp.dc_gain_db
    log = re.sub(rf"^{key} = .*$", f"{key} = {float(base + delta)!r}", log, flags=re.M)
    if ok:
        bench_ac.measure_point(tmp_path, v, PRM, PT, log)
    else:
        with pytest.raises(measure.MeasureError):
            bench_ac.measure_point(tmp_path, v, PRM, PT, log)


@pytest.mark.parametrize("garble", ["missing", "truncated", "unparsed", "header", "no_meas", "no_op"])
def test_garbled_input_fails(tmp_path, garble):
    v, log, _ = fake_point(tmp_path)
    w = tmp_path / "loop.txt"
    lines = w.read_text().splitlines()
    if garble == "missing":
        w.unlink()
    elif garble == "truncated":
        w.write_text("\n".join(lines[:5]) + "\n")
    elif garble == "unparsed":
        lines[40] += " x"
        w.write_text("\n".join(lines) + "\n")
    elif garble == "header":
        w.write_text("\n".join([" frequency tim tre"] + lines[1:]) + "\n")
    elif garble == "no_meas":
        log = re.sub(r"^p_ugf = .*\n", "", log, flags=re.M)
    elif garble == "no_op":
        log = re.sub(r"^op_m1_gm = .*\n", "", log, flags=re.M)
    with pytest.raises(measure.MeasureError):
        bench_ac.measure_point(tmp_path, v, PRM, PT, log)


def res(ugf, pm, dc):
    return bench_ac.AcResult(PT, Path("."), ugf, pm, dc, 5e-9, ugf)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_takes_the_least_of_each_in_either_order(order):
    a, b = bench.Point(kit.TYPICAL, -40.0, 2.0), bench.Point(kit.FAST_LOW_C, 125.0, 3.6)
    items = [(a, res(1600.0, 67.0, 52.0)), (b, res(2000.0, 61.0, 65.0))]
    w = bench_ac.worst(dict(items if order == 0 else items[::-1]))
    assert w["ugf"] == (1600.0, a) and w["phase_margin"] == (61.0, b) and w["dc_gain_db"] == (52.0, a)


def test_real_run_at_typical(tmp_path):
    """ptat_ref's variant at mos_tt/cap_typ/27 C/3.3 V (well under a
    second): the op is the reference's (Iref 5.08 nA), unity gain about
    1.9 kHz, phase margin about 63 deg (December 2026), the estimate
    within its factor (checked inside measure_point)."""
    r = bench_ac.run_point(PRM, PT, tmp_path / "ac")
    assert r.iref_op == pytest.approx(5.078e-9, rel=1e-2)
    assert 1.5e3 < r.ugf < 2.5e3 and 55 < r.phase_margin < 75 and r.dc_gain_db > 40
    assert r.ugf / r.ugf_est == pytest.approx(1.0, abs=0.05)
