"""The Monte Carlo of local mismatch (ifnano.bench_mc): its statistics, the
undecided cases, the first-order estimate against a hand computation, the
seed handling, the histogram PNG, and one small ngspice run.

Only test_seed_* and test_small_ngspice_run start ngspice (draws alone,
no transient, under a second each; and 3 transients of 30 periods at
27 C, about 30 s with 2 processes)."""
import dataclasses
import json
import math
import re
import struct
import zlib
from pathlib import Path

import numpy as np
import pytest

from ifnano import bench, bench_mc as mc, kit, measure, ptat_ref, spec

CASES = Path(__file__).parent / "cases" / "mc"
PRM = ptat_ref.PtatRefParams()


# ------------------------------------------------------------- statistics
def test_stats_on_fixed_inputs():
    s = mc.stats({1: 4.0, 2: 6.0, 3: 5.0})
    assert s.n == 3 and s.mean == pytest.approx(5.0)
    assert s.std == pytest.approx(1.0)                 # sqrt(((-1)^2 + 1^2 + 0)/2)
    assert s.rel == pytest.approx(0.2)
    assert (s.lo, s.lo_seed, s.hi, s.hi_seed) == (4.0, 1, 6.0, 2)


@pytest.mark.parametrize("vals,lo,hi", [({7: 1.0, 8: 3.0}, (1.0, 7), (3.0, 8)),
                                        ({7: 3.0, 8: 1.0}, (1.0, 8), (3.0, 7))])
def test_stats_min_max_both_orders(vals, lo, hi):
    s = mc.stats(vals)
    assert (s.lo, s.lo_seed) == lo and (s.hi, s.hi_seed) == hi
    assert s.lo < s.hi


@pytest.mark.parametrize("vals", [{1: 5.0}, {}, {1: 5.0, 2: math.nan}, {1: 1.0, 2: -1.0},
                                  {1: 5.0, 2: math.inf}])
def test_stats_cannot_decide(vals):
    with pytest.raises(measure.MeasureError):
        mc.stats(vals)


# ------------------------------------------------------- fabricated samples
def fig(iref, draws=None, op=None, c1=1e-12):
    return mc.RunFigure(iref, 50, 1e-4, draws or {}, op or {}, c1, "x")


G = {d: (1 / (1.35 * 0.025852) if d.startswith(("M1", "M2", "MI", "MN")) else 1 / (1.6 * 0.025852))
     for d in mc.SENS_DEVICES}


def nominal():
    gh = {k: v * 300.15 / 398.15 for k, v in G.items()}
    gc = {k: v * 300.15 / 233.15 for k, v in G.items()}
    return mc.Sample(None, {27.0: fig(5e-9, op=dict(G), c1=1e-12), 125.0: fig(6.5e-9, op=gh),
                            -40.0: fig(3.8e-9, op=gc)})


def fabricate(seeds, rng_seed=0, scale=1.0, flip=()):
    """Samples whose Iref follows the first-order model of their own draws
    (delvto at the kit's σ times `scale`); the devices in `flip` act with
    their delvto's sign reversed (a sense the model has the wrong way)."""
    rng = np.random.default_rng(rng_seed)
    table = {n: (k, sz) for n, k, _, sz in ptat_ref.devices(PRM)}
    c = mc.kit_coeffs()
    out = {None: nominal()}
    for sd in seeds:
        draws = {}
        for d in mc.SENS_DEVICES:
            kind, sz = table[d]
            s_vt, _ = mc.device_sigmas(kind, sz["w"], sz["l"], sz["m"], c)
            draws[d] = {"delvto": scale * s_vt * rng.standard_normal(), "factuo": 1.0,
                        "w": sz["w"] * 1e-6, "l": sz["l"] * 1e-6}
        c1 = 1e-12
        acting = {d: dict(v, delvto=-v["delvto"]) if d in flip else v for d, v in draws.items()}
        dl = mc.predict(PRM, G, acting, c1, 1e-12)
        f = mc.ratio_vt_factor()
        out[sd] = mc.Sample(sd, {27.0: fig(5e-9 * math.exp(dl), draws, c1=c1),
                                 125.0: fig(6.5e-9 * math.exp(dl * (1 + f / 2)), draws),
                                 -40.0: fig(3.8e-9 * math.exp(dl * (1 - f / 2)), draws)})
    return out


def test_summary_decided_on_complete_samples():
    s = mc.summarize(fabricate(range(1, 6)), tuple(range(1, 6)))
    assert s.decided and not s.failed and s.iref.n == 5
    assert s.nominal_iref == 5e-9 and s.nominal_ratio == pytest.approx(6.5 / 3.8)


def _undecided(samples, seeds=(1, 2, 3)):
    s = mc.summarize(samples, seeds)
    assert not s.decided and s.iref is None and s.ratio is None and s.problems
    return s


def test_failed_sample_makes_it_undecided():
    smp = fabricate((1, 2, 3))
    del smp[2].runs[125.0]
    smp[2].errors[125.0] = "ngspice reported 'timestep too small'"
    s = _undecided(smp)
    assert [sd for sd, _ in s.failed] == [2] and "timestep" in s.failed[0][1]


def test_missing_figure_makes_it_undecided():
    smp = fabricate((1, 2, 3))
    del smp[3].runs[-40.0]                   # a temperature without a figure
    assert [sd for sd, _ in _undecided(smp).failed] == [3]


def test_missing_sample_makes_it_undecided():
    smp = fabricate((1, 2, 3))
    del smp[1]
    assert [sd for sd, _ in _undecided(smp).failed] == [1]


def test_failed_nominal_run_makes_it_undecided():
    smp = fabricate((1, 2, 3))
    smp[None].errors[27.0] = "not settled"
    assert any("nominal" in p for p in _undecided(smp).problems)


def test_draws_differing_between_temperatures_fail_the_sample():
    smp = fabricate((1, 2, 3))
    d = {k: dict(v) for k, v in smp[1].runs[125.0].draws.items()}
    d["M1"]["delvto"] += 1e-9
    smp[1].runs[125.0].draws = d
    s = _undecided(smp)
    assert s.failed[0][0] == 1 and "M1" in s.failed[0][1]


def test_a_seed_listed_twice_is_undecided():
    _undecided(fabricate((1, 2)), (1, 2, 2))


# ------------------------------------------------- one run's log and wave
def write_case(run_dir: Path, n=50, iref=5e-9, drift=0.0, stop_frac=1.0, log_edit=None,
               wave_edit=None) -> tuple:
    """A run folder as ngspice leaves it: wave.txt (a current with
    clock-edge spikes of zero net charge, its last window `drift` above the
    one before) and the log (tests/cases/mc/run_log.txt with the .meas
    integral of the same window filled in)."""
    s = mc.McSettings()
    T = s.period
    t = np.linspace(0, n * T * stop_frac, int(n * 200 * stop_frac) + 1)
    y = np.full_like(t, iref)
    y[t >= (n - s.n_avg) * T] *= 1 + drift
    ph = (t / T) % 1.0
    y[np.isclose(ph, 0.5, atol=1e-6)] += 1e-6            # spike up, then down
    y[np.isclose(ph, 0.505, atol=1e-6)] -= 1e-6
    run_dir.mkdir(parents=True, exist_ok=True)
    lines = [" time            i(viref)"] + [f" {a:.12e}  {b:.12e}" for a, b in zip(t, y)]
    text = "\n".join(lines) + "\n"
    if wave_edit:
        text = wave_edit(text)
    (run_dir / "wave.txt").write_text(text)
    q = iref * (1 + drift) * s.n_avg * T
    log = (CASES / "run_log.txt").read_text().replace("@Q@", f"{q:.6e}").replace(
        "@TEND@", f"{t[-1]:.6e}")
    if log_edit:
        log = log_edit(log)
    (run_dir / "ngspice.log").write_text(log)
    return run_dir, log, s


VIEW = bench.flat_view(Path("x.sp"), "ptat_ref", ptat_ref.PORTS,
                       devices={"M1": ("xm1", kit.NMOS, 1), "M3": ("xm3", kit.PMOS, 1),
                                "C1": ("xc1", kit.CMIM, 1)})


def judge(run_dir, log, s, n=50):
    return mc.judge_run(run_dir, log, VIEW, n, s, True, False)


def test_run_case_is_decided(tmp_path):
    f = judge(*write_case(tmp_path))
    assert f.iref == pytest.approx(5e-9, rel=1e-9)
    assert f.draws["M1"] == {"delvto": 1.25e-3, "factuo": 1.002, "w": 4.001e-6, "l": 3.999e-6}
    assert f.draws["M3"]["delvto"] == -2e-4 and f.c1 == pytest.approx(9.3e-13)


def test_settled_test_is_the_steady_benchs():
    s, b = mc.McSettings(), bench.BenchSettings()
    assert (s.ladder[0], s.n_avg, s.gap, s.max_drift) == (b.n_periods, b.n_avg, b.settle_gap,
                                                         b.max_drift) == (40, 5, 5, 2e-3)


@pytest.mark.parametrize("drift,ok", [(1.99e-3, True), (2.01e-3, False), (-1.99e-3, True),
                                      (-2.01e-3, False)])
def test_settled_limit_both_sides(tmp_path, drift, ok):
    args = write_case(tmp_path, drift=drift)
    if ok:
        judge(*args)
    else:
        with pytest.raises(measure.NotSettled):
            judge(*args)


GARBLES = {
    "stopped_early": dict(stop_frac=0.9),
    "no_wave": dict(wave_edit=lambda t: ""),
    "wave_unparsed": dict(wave_edit=lambda t: t.replace("e-09", "e-0x9", 1)),
    "wave_header": dict(wave_edit=lambda t: t.replace("i(viref)", "i(vdd)", 1)),
    "meas_garbled": dict(log_edit=lambda l: re.sub(r"^q_iref = .*$", "q_iref = 1.2.3e-13", l, flags=re.M)),
    "meas_missing": dict(log_edit=lambda l: re.sub(r"^q_iref = .*$", "", l, flags=re.M)),
    "meas_disagrees": dict(log_edit=lambda l: re.sub(r"^q_iref = .*$", "q_iref = 5.1e-13", l, flags=re.M)),
    "t_end_short": dict(log_edit=lambda l: re.sub(r"^t_end = .*$", "t_end = 4.0e-04", l, flags=re.M)),
    "draw_missing": dict(log_edit=lambda l: l.replace("@n.xdut.xm3.nsg13_hv_pmos[factuo] = 0.999\n", "")),
    "draw_twice": dict(log_edit=lambda l: l + "@n.xdut.xm1.nsg13_hv_nmos[w] = 4.002e-06\n"),
    "cap_missing": dict(log_edit=lambda l: re.sub(r"^@c\..*$", "", l, flags=re.M)),
    "timestep": dict(log_edit=lambda l: l + "doAnalyses: TRAN:  Timestep too small; time = 1e-4\n"),
    "nan_value": dict(log_edit=lambda l: re.sub(r"^t_end = .*$", "t_end = nan", l, flags=re.M)),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_run_fails(tmp_path, garble):
    args = write_case(tmp_path, **GARBLES[garble])
    with pytest.raises(measure.MeasureError):
        judge(*args)


def test_no_wave_file_fails(tmp_path):
    run_dir, log, s = write_case(tmp_path)
    (run_dir / "wave.txt").unlink()
    with pytest.raises(measure.MeasureError):
        judge(run_dir, log, s)


# ---------------------------------------------------- kit coefficients
def test_coefficients_from_the_kit():
    c = mc.kit_coeffs()
    # kit-and-tool facts: delvto 7 mV·µm nmos, 4.5 mV·µm pmos; cap 1 %·µm
    assert c.vt == {"nmos": 0.007, "pmos": 0.0045}
    assert c.u == {"nmos": 0.005, "pmos": 0.004}
    assert c.dw == {"nmos": 3e-9, "pmos": 3e-9} and c.dl == c.dw
    assert c.cap == 0.01


def _kit_texts():
    m = kit.ngspice_models()
    mos = "\n".join((m / f).read_text() for f in ("sg13g2_moshv_mismatch.lib",
                                                  "sg13g2_moshv_mod_mismatch.lib"))
    return mos, (m / "capacitors_mod_mismatch.lib").read_text()


@pytest.mark.parametrize("edit", [
    lambda m, c: (m.replace("sg13g2_hv_nmos_delvto_mm  = 0.007", "sg13g2_hv_nmos_delvto_mx  = 0.007"), c),
    lambda m, c: (m.replace("delvto_mm/sqrt(m*l*w*1e12)", "delvto_mm/(m*l*w*1e12)"), c),
    lambda m, c: (m, c.replace("agauss(1, 0.01,", "gauss(1, 0.01,")),
    lambda m, c: (m, c.replace("/sqrt(l*w*1e12)", "/(l*w*1e12)")),
])
def test_coefficients_refuse_a_changed_form(edit):
    m, c = edit(*_kit_texts())
    with pytest.raises(kit.KitMissing):
        mc.parse_coeffs(m, m, c)


# ------------------------------------------------------------ estimate
def test_estimate_against_a_hand_computation():
    """The default design (M1 4/4, M2 8 x 4/4, M3..M5 5/10, MI 2/4, ML 1/8,
    MN 1/8, C1 24.84 µm square) with g = 1/(n UT), n 1.35 nmos and 1.6
    pmos, UT 25.852 mV, and delvto alone (factuo, w, l at zero σ)."""
    c = mc.MismatchCoeffs({"nmos": 0.007, "pmos": 0.0045}, {"nmos": 0.0, "pmos": 0.0},
                          {"nmos": 0.0, "pmos": 0.0}, {"nmos": 0.0, "pmos": 0.0}, 0.01)
    ut = 0.025852
    gn, gp = 1 / (1.35 * ut), 1 / (1.6 * ut)
    L = math.log(8)
    # core pair: (d1 - d2)/(n UT ln p); σ(d1) = 7 mV/4, σ(d2) = 7 mV/sqrt(128)
    core = gn / L * math.sqrt((0.007 / 4) ** 2 + (0.007 / math.sqrt(128)) ** 2)
    # diodes: M3 with 1/L, M4 with 1 + 1/L; σ = 4.5 mV/sqrt(50)
    sp = 0.0045 / math.sqrt(50)
    diodes = gp * sp * math.sqrt((1 / L) ** 2 + (1 + 1 / L) ** 2)
    out = gp * sp
    K = (1 + 1 / L) * gp / gn                 # the amplifier's offset to r
    pair = K * gn * math.sqrt(2) * 0.007 / math.sqrt(8)
    loads = K * gp * 2 * 0.0045 / math.sqrt(8)       # four loads
    mirror = K * gn * math.sqrt(2) * 0.007 / math.sqrt(8)
    cap = 0.01 / 24.84
    g = {d: (gn if d.startswith(("M1", "M2", "MI", "MN")) else gp) for d in mc.SENS_DEVICES}
    est = mc.estimate(PRM, c, g)
    got = {t.devices: t.sigma for t in est.terms}
    assert got[("M1", "M2")] == pytest.approx(core, rel=1e-9)
    assert got[("M3", "M4")] == pytest.approx(diodes, rel=1e-9)
    assert got[("M5",)] == pytest.approx(out, rel=1e-9)
    assert got[("MI1", "MI2")] == pytest.approx(pair, rel=1e-9)
    assert got[("ML1", "ML2", "ML3", "ML4")] == pytest.approx(loads, rel=1e-9)
    assert got[("MN1", "MN2")] == pytest.approx(mirror, rel=1e-9)
    assert got[("C1",)] == pytest.approx(cap, rel=1e-9)
    total = math.sqrt(core ** 2 + diodes ** 2 + out ** 2 + pair ** 2 + loads ** 2 + mirror ** 2 + cap ** 2)
    assert est.total == pytest.approx(total, rel=1e-9)
    # by hand: 2.56 %, 2.40 %, 1.54 %, 12.53 %, 9.61 %, 12.53 %, 0.04 %:
    # 20.5 % in all
    assert est.total == pytest.approx(0.2052, abs=5e-4)
    # the ratio: the Vth parts times 300.15 (1/398.15 - 1/233.15)
    f = abs(300.15 * (1 / 398.15 - 1 / 233.15))
    assert est.ratio_total == pytest.approx(f * math.sqrt(total ** 2 - cap ** 2), rel=1e-9)


def test_estimate_adds_factuo_and_geometry():
    c0 = mc.kit_coeffs()
    g = dict(G)
    zero = dataclasses.replace(c0, u={"nmos": 0.0, "pmos": 0.0}, dw={"nmos": 0.0, "pmos": 0.0},
                               dl={"nmos": 0.0, "pmos": 0.0})
    assert mc.estimate(PRM, c0, g).total > mc.estimate(PRM, zero, g).total
    s_vt, s_f = mc.device_sigmas(kit.NMOS, 4.0, 4.0, 1, c0)
    assert s_vt == pytest.approx(0.007 / 4)
    assert s_f == pytest.approx(math.sqrt((0.005 / 4) ** 2 + 2 * (3e-9 / 4e-6) ** 2))


def test_prediction_signs():
    """The senses, from the circuit: a higher Vth of M1 raises VGS1 and so
    VR = VGS1 - VGS2 and Iref; of M2 lowers them. A higher |Vth| of M4 (the
    diode over M2) makes M2's branch carry less at the equal VSG the
    amplifier holds, so r = I1/I2, VR and Iref rise. A higher |Vth| of M5
    lowers the output copy. A higher Vth of MI1 needs vp above nd2 to
    balance the amplifier: M3 then carries less than M4 and Iref falls
    (MI2 the other way). A larger C1 raises Iref in proportion."""
    table = {n: sz for n, _, _, sz in ptat_ref.devices(PRM)}
    zero = {d: {"delvto": 0.0, "factuo": 1.0, "w": table[d]["w"] * 1e-6, "l": table[d]["l"] * 1e-6}
            for d in mc.SENS_DEVICES}
    assert mc.predict(PRM, G, zero, 1e-12, 1e-12) == pytest.approx(0.0, abs=1e-15)
    for dev, sign in (("M1", 1), ("M2", -1), ("M4", 1), ("M5", -1), ("MI1", -1), ("MI2", 1)):
        d = {k: dict(v) for k, v in zero.items()}
        d[dev]["delvto"] = 1e-3
        assert math.copysign(1, mc.predict(PRM, G, d, 1e-12, 1e-12)) == sign, dev
    assert mc.predict(PRM, G, zero, 1.01e-12, 1e-12) == pytest.approx(math.log(1.01))


@pytest.mark.parametrize("ratio,ok", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False),
                                      (2.0, False), (0.5, False)])
def test_estimate_agreement_factor(ratio, ok):
    assert mc.agree_factor(0.03 * ratio, 0.03) is ok


@pytest.mark.parametrize("sim,est", [(0.0, 0.03), (0.03, 0.0), (math.nan, 0.03), (-0.03, 0.03)])
def test_estimate_agreement_undecided_fails(sim, est):
    assert mc.agree_factor(sim, est) is False


def _pair(c: float, scale: float = 1.0):
    """Two zero-mean series of equal norm with correlation exactly c; the
    first times `scale`."""
    p = np.array([1.0, -1.0, 0.0, 0.0])
    o = np.array([0.0, 0.0, 1.0, -1.0])
    return scale * (c * p + math.sqrt(1 - c * c) * o), p


@pytest.mark.parametrize("c,ok", [(0.951, True), (0.949, False), (-0.999, False), (0.15, False)])
def test_per_sample_correlation_limit(c, ok):
    sim, pre = _pair(c)
    got = mc.per_sample_check(sim, pre)
    assert got["correlation"] == pytest.approx(c) and got["pass"] is ok


@pytest.mark.parametrize("scale,ok", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_per_sample_sigma_limit(scale, ok):
    sim, pre = _pair(1.0, scale)
    assert mc.per_sample_check(sim, pre)["pass"] is ok


@pytest.mark.parametrize("sim,pre", [([0.1, 0.2], [0.1, 0.2]), ([0.1, 0.2, math.nan], [0.1, 0.2, 0.3]),
                                     ([0.1, 0.1, 0.1], [0.1, 0.2, 0.3]), ([0.1, 0.2, 0.3], [0.1, 0.2])])
def test_per_sample_check_undecided(sim, pre):
    assert mc.per_sample_check(sim, pre)["pass"] is False


# ------------------------------------------------------------- run()
def fake_run(monkeypatch, samples):
    monkeypatch.setattr(mc, "simulate_samples", lambda *a, **k: samples)


def test_run_end_to_end_on_fabricated_samples(tmp_path, monkeypatch, capsys):
    seeds = tuple(range(1, 31))
    fake_run(monkeypatch, fabricate(seeds))
    res = mc.run(PRM, 30, seeds, tmp_path / "mc", jobs=1)
    assert res.summary.decided and res.ok, res.checks
    d = json.loads((tmp_path / "mc" / "mc.json").read_text())
    assert d["decided"] and d["row"]["key"] == "iref_mismatch" and d["row"]["hi"] == 0.03
    assert d["iref"]["rel"] == pytest.approx(res.summary.iref.rel)
    txt = mc.report(res)
    assert spec.row("iref_mismatch").text in txt and "design target" in txt
    assert "seed" in txt and f"{res.summary.iref.rel:.2%}" in txt
    corr = res.checks["mc_per_sample_prediction"]["correlation"]
    assert corr == pytest.approx(1.0, abs=1e-6)


def test_run_fails_when_the_estimate_disagrees_by_two(tmp_path, monkeypatch):
    seeds = tuple(range(1, 31))
    smp = fabricate(seeds, scale=2.0)          # draws twice the kit's σ
    fake_run(monkeypatch, smp)
    res = mc.run(PRM, 30, seeds, tmp_path / "mc", jobs=1)
    assert res.summary.decided and not res.ok
    assert not res.checks["mc_sigma_vs_estimate"]["pass"]


def test_run_fails_when_a_sense_is_swapped(tmp_path, monkeypatch):
    """The amplifier's input pair acting the other way round: σ alone
    cannot see it, the per-sample correlation must."""
    seeds = tuple(range(1, 31))
    fake_run(monkeypatch, fabricate(seeds, flip=("MI1", "MI2")))
    res = mc.run(PRM, 30, seeds, tmp_path / "mc", jobs=1)
    assert res.summary.decided and not res.ok
    assert res.checks["mc_sigma_vs_estimate"]["pass"]
    assert not res.checks["mc_per_sample_prediction"]["pass"]
    assert res.checks["mc_per_sample_prediction"]["correlation"] < 0.5


def test_run_undecided_on_a_failed_sample(tmp_path, monkeypatch):
    seeds = (1, 2, 3)
    smp = fabricate(seeds)
    smp[2].runs.pop(27.0)
    smp[2].errors[27.0] = "not settled after 200 periods"
    fake_run(monkeypatch, smp)
    res = mc.run(PRM, 3, seeds, tmp_path / "mc", jobs=1)
    assert not res.ok and not res.summary.decided and res.histogram is None
    assert "seed 2: FAILED" in mc.report(res)
    assert json.loads((tmp_path / "mc" / "mc.json").read_text())["decided"] is False


def test_main_exit_code_on_undecided(tmp_path, monkeypatch):
    smp = fabricate((1, 2))
    smp.pop(1)
    fake_run(monkeypatch, smp)
    assert mc.main(["--out", str(tmp_path / "mc"), "--n", "2"]) == 1


def test_seeds():
    assert mc.seeds_from(30) == tuple(range(1, 31)) == mc.CI_SEEDS
    assert mc.seeds_from(300)[-1] == 300 and mc.FULL_RUNS == 300
    assert mc.seeds_from(3, seed_base=1000) == (1001, 1002, 1003)
    with pytest.raises(ValueError):
        mc.seeds_from(1)
    with pytest.raises(ValueError):
        mc.run(PRM, 3, (1, 2), Path("/nonexistent"))


# ---------------------------------------------------------------- decks
def test_decks(tmp_path):
    view = bench.schematic_view(tmp_path / "ptat_ref.sp", PRM)
    s = mc.McSettings()
    dut = mc.dut_text(view, mc.CORNER, s)
    assert re.search(r"^\.lib '.*cornerMOShv\.lib' mos_tt_mismatch$", dut, re.M)
    assert re.search(r"^\.lib '.*cornerCAP\.lib' cap_typ_mismatch$", dut, re.M)
    assert "xdut vdd vss iref clk ptat_ref" in dut and ".temp" not in dut
    assert re.search(r"^\.options method=gear reltol=0\.0001 abstol=1e-14 chgtol=1e-16$", dut, re.M)
    assert "vclk clk 0 PULSE(0 3.3 0 1e-08 1e-08 4.99e-06 1e-05)" in dut
    # the same circuit text at every temperature; .temp and .ic in point.sp
    pts = {t: mc.point_text(view, t, mc.CORNER) for t in mc.TEMPS}
    assert all(f".temp {t}" in p for t, p in pts.items())
    ic = dict(re.findall(r"v\(([\w.]+)\)=([-\d.e]+)", pts[27.0]))
    # the steady bench's own starting point (bench.BenchSettings.ic) at this corner
    b, pt = bench.BenchSettings(), bench.Point(mc.CORNER, 27.0, 3.3)
    assert float(ic["xdut.vr"]) == pytest.approx(b.ic_value("vr", pt), rel=1e-3)
    assert float(ic["xdut.vp"]) == pytest.approx(b.ic_value("vp", pt), rel=1e-3)
    assert 0.04 < float(ic["xdut.vr"]) < 0.07 and 2.5 < float(ic["xdut.vp"]) < 3.0
    drv = mc.driver_text(view, 17, 27.0, 50, s, True, False)
    lines = drv.splitlines()
    assert lines.index("setseed 17") < lines.index("source dut.sp") < lines.index(
        "tran 5e-08 0.0005 0 5e-08")
    assert "meas tran q_iref integ i(viref) from=0.00045 to=0.0005" in drv   # the last n_avg = 5 periods
    assert "print @n.xdut.xcore.xm1.nsg13_hv_nmos[delvto]" in drv
    assert "print @n.xdut.xamp.xmi2.nsg13_hv_nmos[factuo]" in drv
    assert "[gm]" not in drv
    nom = mc.driver_text(view, None, 27.0, 50, s, False, True, 1000)
    assert "setseed" not in nom and "print @n.xdut.xcore.xm3.nsg13_hv_pmos[gm]" in nom
    assert "tran 1e-08 0.0005 0 1e-08" in nom


# ----------------------------------------------------------------- PNG
def _png_chunks(data: bytes):
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    pos, out = 8, []
    while pos < len(data):
        n, = struct.unpack(">I", data[pos:pos + 4])
        kind, body = data[pos + 4:pos + 8], data[pos + 8:pos + 8 + n]
        crc, = struct.unpack(">I", data[pos + 8 + n:pos + 12 + n])
        assert crc == zlib.crc32(kind + body) & 0xFFFFFFFF, kind
        out.append((kind, body))
        pos += 12 + n
    return out


def test_histogram_png_is_valid_and_sized(tmp_path):
    vals = [4.1e-9, 5.0e-9, 5.2e-9, 5.3e-9, 6.9e-9]
    p = mc.write_histogram(vals, tmp_path / "h.png", width=320, height=200, bins=5)
    ch = _png_chunks(p.read_bytes())
    assert [k for k, _ in ch] == [b"IHDR", b"IDAT", b"IEND"]
    w, h, depth, ctype, *_ = struct.unpack(">IIBBBBB", ch[0][1])
    assert (w, h, depth, ctype) == (320, 200, 8, 2)
    raw = zlib.decompress(ch[1][1])
    assert len(raw) == h * (1 + 3 * w) and all(raw[r * (1 + 3 * w)] == 0 for r in range(h))
    img = np.frombuffer(raw, np.uint8).reshape(h, 1 + 3 * w)[:, 1:].reshape(h, w, 3)
    bar = np.all(img == (60, 110, 190), axis=2)
    # five bins from 4.1 to 6.9 nA (0.56 wide): counts 1, 2, 1, 0, 1, the
    # tallest bar the plot's full height; each bar read at its bin's middle
    x0, x1 = 60, w - 20
    mids = [int(x0 + (i + 0.5) * (x1 - x0) / 5) for i in range(5)]
    heights = [int(bar[:, x].sum()) for x in mids]
    full = heights[1]
    assert full > 100
    assert [round(2 * hh / full) for hh in heights] == [1, 2, 1, 0, 1]


@pytest.mark.parametrize("vals", [[], [math.nan, 1e-9]])
def test_histogram_refuses_no_values(tmp_path, vals):
    with pytest.raises(ValueError):
        mc.write_histogram(vals, tmp_path / "h.png")


# --------------------------------------------------- ngspice: the seeds
@pytest.fixture(scope="module")
def sch_view(tmp_path_factory):
    d = tmp_path_factory.mktemp("mcnet")
    net = d / "ptat_ref.sp"
    with open(net, "w") as f:
        ptat_ref.write_sim_netlist(PRM, f)
    return bench.schematic_view(net, PRM)


def test_seed_same_seed_same_draws_at_every_temperature(sch_view, tmp_path):
    d = {t: mc.read_draws(sch_view, 5, t, tmp_path / f"t{t:g}") for t in mc.TEMPS}
    assert d[27.0] == d[125.0] == d[-40.0]
    assert len(d[27.0]) == sum(1 for _, k, _, _ in ptat_ref.devices(PRM) if k in (kit.NMOS, kit.PMOS))
    assert d[27.0]["M1"]["delvto"] != 0.0


def test_seed_different_seeds_different_draws(sch_view, tmp_path):
    a = mc.read_draws(sch_view, 5, 27.0, tmp_path / "a")
    b = mc.read_draws(sch_view, 6, 27.0, tmp_path / "b")
    a2 = mc.read_draws(sch_view, 5, 27.0, tmp_path / "a2")
    assert a == a2
    assert all(a[k]["delvto"] != b[k]["delvto"] for k in a)


# --------------------------------------------------- ngspice: a small run
def test_small_ngspice_run(sch_view, tmp_path):
    """Two samples and the run without mismatch at 27 C, 30 periods: every
    run decided, the two samples' draws and currents differ, and the
    nominal run gives every gm/Id the estimate needs."""
    s = mc.McSettings(ladder=(30,), n_avg=5, gap=5, max_drift=2e-3)
    smp = mc.simulate_samples(sch_view, (None, 1, 2), tmp_path, s, jobs=2, temps=(27.0,))
    for sd, x in smp.items():
        assert not x.errors and x.problem(temps=(27.0,)) is None, (sd, x.errors)
    nom, a, b = smp[None].runs[27.0], smp[1].runs[27.0], smp[2].runs[27.0]
    assert 4.5e-9 < nom.iref < 5.6e-9             # VT·fclk·C1·ln 8 = 5.1 nA at tt
    assert a.iref != b.iref and a.draws != b.draws and a.c1 != b.c1
    assert all(0.2 / 0.0259 < nom.op[d] < 1 / 0.0259 for d in mc.SENS_DEVICES)
    for x in (nom, a, b):
        assert (Path(x.run_dir) / "wave.txt").is_file() and x.periods == 30


# ------------------------------------------------------------ area plan
def _est(sig: dict) -> mc.Estimate:
    terms = tuple(mc.Term(name, devs, sig.get(devs, 0.0), 0.0) for name, devs in mc.GROUPS)
    return mc.Estimate(terms, math.sqrt(sum(v * v for v in sig.values())), 0.0, {})


def test_area_plan_by_hand():
    """Two terms: M1/M2 at 4 % on 144 µm² and M5 at 3 % on 50 µm², C1 at
    0.04 %. c = σ²·A: 0.2304 and 0.045 (%²·µm² / 100²); the least area
    for 1.5 % puts A_i = sqrt(c_i)·(sqrt(c_1) + sqrt(c_2))/S²."""
    est = _est({("M1", "M2"): 0.04, ("M5",): 0.03, ("C1",): 0.0004})
    plan = {r.devices: r for r in mc.area_plan(PRM, est, 0.015)}
    c1, c2 = 0.04 ** 2 * 144, 0.03 ** 2 * 50
    s2 = 0.015 ** 2 - 0.0004 ** 2
    root = math.sqrt(c1) + math.sqrt(c2)
    assert plan[("M1", "M2")].area_um2 == pytest.approx(144)
    assert plan[("M1", "M2")].area_new_um2 == pytest.approx(math.sqrt(c1) * root / s2)
    assert plan[("M5",)].area_new_um2 == pytest.approx(math.sqrt(c2) * root / s2)
    assert plan[("C1",)].area_new_um2 == plan[("C1",)].area_um2      # held
    tot = sum(r.sigma_new ** 2 for r in plan.values())
    assert math.sqrt(tot) == pytest.approx(0.015, rel=1e-9)
    # never more area than scaling both groups by one factor
    uniform = (144 + 50) * (0.04 ** 2 + 0.03 ** 2) / s2
    assert plan[("M1", "M2")].area_new_um2 + plan[("M5",)].area_new_um2 <= uniform
    # a group without a term keeps its size
    assert plan[("MI1", "MI2")].area_new_um2 == plan[("MI1", "MI2")].area_um2 == 16


def test_area_plan_refuses_a_target_below_c1():
    with pytest.raises(mc.McError):
        mc.area_plan(PRM, _est({("M5",): 0.03, ("C1",): 0.02}), 0.015)


def test_rejudge_reads_old_folders(tmp_path):
    """rerun False judges a folder an earlier run left (here the hand-made
    case): decided when it holds a good run, failing when it is missing or
    its log reports a failure."""
    s = mc.McSettings(ladder=(50,), step_ladder=(200,))
    root = tmp_path / "t27C"
    write_case(root / "n050_s200")
    f = mc.run_one(VIEW, 3, 27.0, root, s, mc.CORNER, rerun=False)
    assert f.iref == pytest.approx(5e-9)
    (root / "n050_s200" / "ngspice.log").write_text(
        (root / "n050_s200" / "ngspice.log").read_text() + "Timestep too small\n")
    with pytest.raises(measure.MeasureError):
        mc.run_one(VIEW, 3, 27.0, root, s, mc.CORNER, rerun=False)
    with pytest.raises(measure.MeasureError):
        mc.run_one(VIEW, 3, 27.0, tmp_path / "none", s, mc.CORNER, rerun=False)


def test_ratio_estimate_with_gm_id_at_both_temperatures():
    """With gm/Id exactly 1/T from 27 C (g·300.15/T) and no factuo, w, l
    terms, the per-temperature form equals the 1/T form; with the kit's
    factuo terms it adds the change of a_X between the two temperatures."""
    c = mc.MismatchCoeffs({"nmos": 0.007, "pmos": 0.0045}, {"nmos": 0.0, "pmos": 0.0},
                          {"nmos": 0.0, "pmos": 0.0}, {"nmos": 0.0, "pmos": 0.0}, 0.01)
    gh = {k: v * 300.15 / 398.15 for k, v in G.items()}
    gc = {k: v * 300.15 / 233.15 for k, v in G.items()}
    a = mc.estimate(PRM, c, G)
    b = mc.estimate(PRM, c, G, gh, gc)
    assert b.ratio_total == pytest.approx(a.ratio_total, rel=1e-12)
    assert b.total == a.total
    # M5 (weight 1, in no other device's weight) 20 % higher in gm/Id at
    # cold: its ratio term goes from g(1/T_hot - 1/T_cold)·300.15 to
    # g·300.15·(1/398.15 - 1.2/233.15)
    gc2 = dict(gc, M5=gc["M5"] * 1.2)
    t5 = {t.devices: t.sigma_ratio for t in mc.estimate(PRM, c, G, gh, gc2).terms}[("M5",)]
    s5 = 0.0045 / math.sqrt(50)
    assert t5 == pytest.approx(G["M5"] * s5 * 300.15 * abs(1 / 398.15 - 1.2 / 233.15), rel=1e-12)
    with pytest.raises(mc.McError):
        mc.estimate(PRM, c, G, gh, None)


# ------------------------------------------------------- make mc (next release)
def test_make_mc_runs_300_fixed_seeds():
    """The statement's next release names a 300-run Monte Carlo by make mc:
    its recipe read (bench_mc.make_mc_recipe), as the unmet list reads it. The 300
    runs themselves are not run here (hours on this machine)."""
    from conftest import REPO
    ok, detail = mc.make_mc_recipe(REPO)
    assert ok, detail
    assert "--n 300" in detail and "seeds 1..300 (300)" in detail, detail


@pytest.mark.parametrize("old,new", [("--n 300", "--n 30"), ("--n 300", "--n 299"),
                                     ("--n 300", "--n 300 --seed-base 1000"),
                                     ("--n 300", "--n x"), ("--n 300", "--n 1"),
                                     ("mc: venv", "mc_renamed: venv")])
def test_make_mc_recipe_refuses_another_recipe(tmp_path, old, new):
    """The same reading on a copy of the Makefile whose recipe asks for
    fewer runs, one short of 300, other seeds, no number, one run (no
    Monte Carlo), or no target mc at all: not shown. The unchanged copy is
    the control."""
    import shutil
    from conftest import REPO
    mk = (REPO / "Makefile").read_text()
    assert mk.count(old) == 1
    for d in ("venv", "venv-pex"):
        (tmp_path / "build" / d).mkdir(parents=True)
        (tmp_path / "build" / d / ".done").touch()
    shutil.copyfile(REPO / "Makefile", tmp_path / "Makefile")
    assert mc.make_mc_recipe(tmp_path)[0]
    (tmp_path / "Makefile").write_text(mk.replace(old, new))
    ok, detail = mc.make_mc_recipe(tmp_path)
    assert not ok, detail


def test_run_at_27c_only_as_make_check_runs_it(tmp_path, monkeypatch):
    """make check's Monte Carlo (CI_TEMPS: 27 C only): decided on Iref
    alone; no ratio figure and no ratio check (never a ratio made of
    something else), the Iref checks as at three temperatures."""
    seeds = tuple(range(1, 31))
    smp = fabricate(seeds)
    for sm in smp.values():          # what runs at 27 C only leave
        for t in (125.0, -40.0):
            sm.runs.pop(t, None)
    fake_run(monkeypatch, smp)
    res = mc.run(PRM, 30, seeds, tmp_path / "mc", jobs=1, temps=mc.CI_TEMPS)
    assert mc.CI_TEMPS == (27.0,)
    assert res.summary.decided and res.ok, res.checks
    assert res.summary.ratio is None and res.summary.nominal_ratio is None
    assert set(res.checks) == {"mc_sigma_vs_estimate", "mc_per_sample_prediction"}
    d = json.loads((tmp_path / "mc" / "mc.json").read_text())
    assert d["temps_c"] == [27.0] and d["ratio"] is None
    assert "not measured" in mc.report(res)
    # the same samples judged as three-temperature ones are undecided
    fake_run(monkeypatch, smp)
    res3 = mc.run(PRM, 30, seeds, tmp_path / "mc3", jobs=1)
    assert not res3.summary.decided and "no run at 125 C" in mc.report(res3)


def test_summary_needs_27c():
    with pytest.raises(mc.McError):
        mc.summarize(fabricate((1, 2)), (1, 2), temps=(125.0, -40.0))
