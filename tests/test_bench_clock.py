"""The clock driver's stand-alone bench (ifnano.bench_clock): its deck, its
readers on synthetic and garbled input, the first-order cross-check's
band each side, least/greatest values in both orders, and one simulated
point (typical corner, 27 °C, 3.3 V, both input edges)."""
import dataclasses
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from ifnano import bench, bench_clock as bc, clock_driver, clocks, kit, measure, ptat_core

_spec = importlib.util.spec_from_file_location(
    "clock_synth", Path(__file__).parent / "cases" / "clock" / "synth.py")
synth = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(synth)

S = bc.ClockBenchSettings()
PRM = clock_driver.ClockDriverParams()
CORE = ptat_core.PtatCoreParams()
TYP = bench.Point(kit.TYPICAL, 27.0, 3.3)


# ------------------------------------------------------------ bench set-up
def test_bias_current_is_ptat_from_5na_at_27c():
    assert bc.bias_current(27.0) == pytest.approx(5e-9, rel=1e-12)
    assert bc.bias_current(125.0) == pytest.approx(5e-9 * 398.15 / 300.15, rel=1e-12)
    assert bc.bias_current(-40.0) == pytest.approx(5e-9 * 233.15 / 300.15, rel=1e-12)
    assert bc.bias_current(125.0) > bc.bias_current(-40.0)


def test_loads_and_biases_take_the_core_sizes():
    core = dataclasses.replace(CORE, wn=3.0, ln=5.0, wp=6.0, lp=11.0, wsn=0.5, lsn=0.6,
                               wsp=0.7, lsp=0.8)
    d = {name: (kind, conns, vals) for name, kind, conns, vals in bc.load_devices(core)}
    assert d["MBN"][0] == kit.NMOS and d["MBN"][1] == {"d": "bn", "g": "bn", "s": "vss", "b": "vss"}
    assert (d["MBN"][2]["w"], d["MBN"][2]["l"]) == (3.0, 5.0)
    assert "MBP" not in d          # the driver makes its PMOS bias itself (kbp)
    for n, gate in (("MS1N", "phi1"), ("MS2N", "phi2")):
        assert d[n][0] == kit.NMOS and d[n][1]["g"] == gate
        assert (d[n][2]["w"], d[n][2]["l"]) == (0.5, 0.6)
    for n, gate in (("MS1P", "phi1b"), ("MS2P", "phi2b")):
        assert d[n][0] == kit.PMOS and d[n][1]["g"] == gate and d[n][1]["b"] == "vddl"
        assert (d[n][2]["w"], d[n][2]["l"]) == (0.7, 0.8)


def test_netlist_holds_both_subcircuits_in_micrometres(tmp_path):
    text = bc.write_netlist(tmp_path / "dut.sp", PRM, CORE).read_text()
    low = text.lower()
    assert ".subckt clock_driver" in low and f".subckt {bc.LOAD_CELL}" in low
    assert "w='4u' l='4u'" in text           # MBN, M1's size
    for name, *_ in clock_driver.devices(PRM):
        assert f"x{name.lower()}" in low


def test_deck_settings(tmp_path):
    net = bc.write_netlist(tmp_path / "dut.sp", PRM, CORE)
    deck = bc.deck_text(net, TYP, S, PRM)
    assert "method=gear" in deck and "reltol=1e-06" in deck
    T = 1 / 100e3
    step = T / 2000
    assert f"tran {step:.6g} {5 * T:.9g} 0 {step:.6g}" in deck
    assert "vclk clk 0 PULSE(0 3.3 2.5e-06 1e-08 1e-08 4.99e-06 1e-05)" in deck
    assert "ibn 0 bn 5e-09" in deck and "ibp" not in deck and "vddb" not in deck
    for src in ("vdd vdd 0 3.3", "vddl vddl 0 3.3", "vsw vsw 0 0.05"):
        assert src in deck
    meas = [ln for ln in deck.splitlines() if ln.startswith("meas tran nov")]
    assert len(meas) == 8
    # from the input's rise (T/4) and fall (3T/4) in the second-to-last period
    assert any("trig v(phi1) val=0.33 fall=1 td=3.25e-05" in m
               and "targ v(phi2b) val=2.97 fall=1 td=3.25e-05" in m for m in meas)
    assert any("trig v(phi2b) val=2.97 rise=1 td=3.75e-05" in m
               and "targ v(phi1) val=0.33 rise=1 td=3.75e-05" in m for m in meas)
    slow = bc.deck_text(net, TYP, dataclasses.replace(S, t_edge=1e-6), PRM)
    assert "PULSE(0 3.3 2.5e-06 1e-06 1e-06 4e-06 1e-05)" in slow


@pytest.mark.parametrize("edge", [0.0, 2.5e-6, 3e-6, -1e-9])
def test_input_edge_must_fit(edge):
    with pytest.raises(measure.MeasureError):
        dataclasses.replace(S, t_edge=edge).clk_source(3.3)


# ------------------------------------------------------------ readers
def _synthetic_run(tmp_path, n=S.n_periods, **kw) -> Path:
    t, w = synth.waves(n, **kw)
    fill = {v: 0.0 for v in bc.wave_vectors(PRM)}
    fill["i(vdd)"] = -6e-9
    fill["v(clk)"] = 0.0
    synth.write_wrdata(tmp_path / "wave.txt", t, w, bc.wave_vectors(PRM), fill)
    return tmp_path


def test_reader_on_a_clean_synthetic_run(tmp_path):
    run = _synthetic_run(tmp_path)
    w = bc.read_wave(run, S, PRM)
    fig = bc.phases_of(w, 3.3, S)
    assert fig.n_periods == S.n_avg
    assert clocks.overlap_gate(fig).passed
    assert fig.least.value == pytest.approx(53e-9, abs=1e-15)
    sw = bc.swings_of(w, S, PRM)
    assert sw["phi1"] == pytest.approx(3.3) and sw["k2a"] == 0.0


def test_run_that_stopped_early_fails(tmp_path):
    run = _synthetic_run(tmp_path, n=S.n_periods - 1)
    with pytest.raises(measure.MeasureError, match="stopped"):
        bc.read_wave(run, S, PRM)


def _garble(path: Path, how: str):
    lines = path.read_text().splitlines()
    if how == "line":
        lines[len(lines) // 2] = lines[len(lines) // 2][:40]
    elif how == "nan":
        parts = lines[len(lines) // 2].split()
        parts[2] = "nan"
        lines[len(lines) // 2] = " ".join(parts)
    elif how == "column":
        lines = [" ".join(ln.split()[:3] + ln.split()[4:]) for ln in lines]
    elif how == "header":
        lines[0] = lines[0].replace("v(phi2b)", "v(phi2x)")
    elif how == "empty":
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("how", ["line", "nan", "column", "header", "empty", "removed"])
def test_garbled_or_removed_waveform_fails(tmp_path, how):
    run = _synthetic_run(tmp_path)
    if how == "removed":
        (run / "wave.txt").unlink()
    else:
        _garble(run / "wave.txt", how)
    with pytest.raises(measure.MeasureError):
        bc.phases_of(bc.read_wave(run, S, PRM), 3.3, S)


def _meas_log(fig, shift: dict | None = None, drop: str | None = None) -> str:
    """ngspice `print` lines of the 8 non-overlaps the bench's .meas
    reads, from the figures themselves (shift: name -> seconds added)."""
    starts = bc.meas_starts(S)
    out = []
    for pair, (x, y) in clocks.EDGE_PAIRS.items():
        for a in clocks.PHASES[x]:
            for b in clocks.PHASES[y]:
                name = bc.meas_name(pair, a, b)
                if name == drop:
                    continue
                e = min((e for e in fig.edges if e.pair == pair and e.t_in > starts[pair]
                         and e.outgoing == a and e.incoming == b), key=lambda e: e.t_in)
                out.append(f"{name} = {e.value + (shift or {}).get(name, 0.0):.12e}")
    return "\n".join(out) + "\n"


def test_meas_cross_check_each_side(tmp_path):
    fig = bc.phases_of(bc.read_wave(_synthetic_run(tmp_path), S, PRM), 3.3, S)
    got = bc.check_nonoverlap(fig, _meas_log(fig), S)
    assert len(got) == 8
    name = bc.meas_name("2>1", "phi2b", "phi1")
    assert got[f"2>1 phi2b->phi1"] == pytest.approx(53e-9, abs=1e-18)
    bc.check_nonoverlap(fig, _meas_log(fig, {name: 1.9e-12}), S)         # just inside
    with pytest.raises(measure.MeasureError, match="differ"):
        bc.check_nonoverlap(fig, _meas_log(fig, {name: 2.1e-12}), S)     # just past
    with pytest.raises(measure.MeasureError, match="differ"):
        bc.check_nonoverlap(fig, _meas_log(fig, {name: -2.1e-12}), S)
    with pytest.raises(measure.MeasureError):
        bc.check_nonoverlap(fig, _meas_log(fig, drop=name), S)           # removed
    garbled = _meas_log(fig).replace(f"{name} = ", f"{name} = x")
    with pytest.raises(measure.MeasureError):
        bc.check_nonoverlap(fig, garbled, S)


def test_meas_cross_check_catches_a_swapped_edge(tmp_path):
    """A .meas of the other edge pair (2>1 values read as 1>2) disagrees."""
    fig = bc.phases_of(bc.read_wave(_synthetic_run(tmp_path), S, PRM), 3.3, S)
    log = _meas_log(fig)
    a, b = bc.meas_name("1>2", "phi1b", "phi2b"), bc.meas_name("2>1", "phi2b", "phi1b")
    swapped = log.replace(a, "@@").replace(b, a).replace("@@", b)
    with pytest.raises(measure.MeasureError):
        bc.check_nonoverlap(fig, swapped, S)


# ------------------------------------------------------------ op reader
OP_LOG = """Circuit: x
STATE lo
@n.xdut.xmk1s.nsg13_hv_pmos[cgg] = 1.000000000000e-16
i(vdd) = -1.000000000000e-12
STATE hi
@n.xdut.xmk1s.nsg13_hv_pmos[cgg] = 3.000000000000e-16
i(vdd) = -3.000000000000e-12
"""


def test_op_log_reader():
    st = bc.parse_states(OP_LOG)
    assert st["lo"]["@n.xdut.xmk1s.nsg13_hv_pmos[cgg]"] == 1e-16
    assert st["hi"]["i(vdd)"] == -3e-12


@pytest.mark.parametrize("bad", ["@n.xdut.xmk1s.nsg13_hv_pmos[cgg] = oops",
                                 "@n.xdut.xmk1s.nsg13_hv_pmos[cgg] 1e-16",
                                 "i(vdd) ="])
def test_garbled_op_log_fails(bad):
    with pytest.raises(measure.MeasureError):
        bc.parse_states(OP_LOG + bad + "\n")


def _nodes(value):
    return {n: value for n in bc.switched_nodes(PRM)}


def test_first_order_sum():
    c = _nodes(2e-15)
    sw = _nodes(3.0)
    stages = [("phi1", "MK3S", 5e-9, 700e-9), ("phi2b", "MK4S", 2.5e-9, 1.5e-6)]
    fo = bc.first_order_from(c, _nodes(4e-15), sw, 100e3, TYP, PRM, 0.5e-9, stages)
    n = len(bc.switched_nodes(PRM))
    assert fo.dynamic == pytest.approx(100e3 * n * 3e-15 * 3.0, rel=1e-12)
    assert fo.shoot == pytest.approx(100e3 * (5e-9 * 700e-9 + 2.5e-9 * 1.5e-6), rel=1e-12)
    assert fo.current == pytest.approx(fo.dynamic + 0.5e-9 + fo.shoot, rel=1e-12)


def test_first_order_refuses_a_bad_stage():
    with pytest.raises(measure.MeasureError):
        bc.first_order_from(_nodes(1e-15), _nodes(1e-15), _nodes(3.0), 100e3, TYP, PRM, 0.0,
                            [("phi1", "MK3S", 5e-9, math.nan)])


def test_starved_inverters_from_the_table():
    """The driver's two starved inverters (phi1 -> phi1b over MK3S, phi2 ->
    phi2b over MK4S, as clock_driver's docstring draws them), each starved
    device's current by its W/L over the bias diode's (M1's size for bn;
    for kbp the local branch's current, MKBN's W/L over M1's, times its
    W/L over MKBP's), following the parameters."""
    got = bc.starved_inverters(PRM, CORE, 5e-9)
    assert sorted(g[:2] for g in got) == [("phi1", "MK3S"), ("phi2", "MK4S")]
    table = {name: (c, v) for name, _, c, v in clock_driver.devices(PRM)}
    for _, name, cur in got:
        c, v = table[name]
        assert c["g"] == "bn"
        assert cur == pytest.approx(5e-9 * (v["w"] / v["l"]) / (CORE.wn / CORE.ln), rel=1e-12)
    other = dataclasses.replace(PRM, wsn=3.0, lsn=1.5)
    cur = {g[1]: g[2] for g in bc.starved_inverters(other, CORE, 5e-9)}
    assert cur["MK3S"] == pytest.approx(5e-9 * 2.0 / (CORE.wn / CORE.ln))


def test_starved_inverter_on_the_local_pmos_bias(monkeypatch):
    """A planted table in which the phi1b inverter's pull-up is starved from
    kbp: its current is Ibias x (MKBN's W/L over M1's) x (its W/L over
    MKBP's); with MKBN at twice M1's W/L and the starved PMOS at 8 times
    MKBP's, 16 x Ibias."""
    prm = dataclasses.replace(PRM, wbn=2.0 * CORE.wn / CORE.ln, lbn=1.0, wbp=0.3, lbp=2.4)
    table = [d for d in clock_driver.devices(prm) if d[0] not in ("MK3P", "MK3N", "MK3S")]
    n, p, mos = kit.NMOS, kit.PMOS, clock_driver.block.mos
    table += [("MK3Q", p, mos("k3q", clock_driver.LOCAL_PBIAS, "vdd", "vdd"),
               dict(w=1.0, l=1.0, ng=1, m=1)),
              ("MK3P", p, mos("phi1b", "phi1", "k3q", "vdd"), dict(w=0.3, l=0.4, ng=1, m=1)),
              ("MK3N", n, mos("phi1b", "phi1", "vss", "vss"), dict(w=0.3, l=0.45, ng=1, m=1))]
    monkeypatch.setattr(clock_driver, "devices", lambda _p: table)
    got = {g[1]: g[2] for g in bc.starved_inverters(prm, CORE, 5e-9)}
    assert got["MK3Q"] == pytest.approx(5e-9 * 2.0 * 8.0, rel=1e-12)


def test_dwell_in_band():
    """A ramp 0 -> 1 V over 10 ns and back over 30 ns: 8 ns + 24 ns between
    0.1 and 0.9 V; a constant in the band counts whole; the window clips."""
    t = np.array([0.0, 10e-9, 50e-9, 80e-9, 100e-9])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert bc.dwell_in_band(t, v, 0.1, 0.9, 0.0, 100e-9) == pytest.approx(32e-9, rel=1e-9)
    assert bc.dwell_in_band(t, v, 0.1, 0.9, 5e-9, 100e-9) == pytest.approx(4e-9 + 24e-9, rel=1e-9)
    assert bc.dwell_in_band(t, 0.5 + 0 * v, 0.1, 0.9, 0.0, 100e-9) == pytest.approx(100e-9)
    assert bc.dwell_in_band(t, v, 0.1, 0.9, 20e-9, 40e-9) == 0.0


@pytest.mark.parametrize("bad", ["missing", "negative", "nan"])
def test_first_order_refuses_missing_or_bad_swing(bad):
    sw = _nodes(3.0)
    if bad == "missing":
        del sw["k2a"]
    else:
        sw["k2a"] = -0.1 if bad == "negative" else math.nan
    with pytest.raises(measure.MeasureError):
        bc.first_order_from(_nodes(1e-15), _nodes(1e-15), sw, 100e3, TYP, PRM, 0.0)


@pytest.mark.parametrize("ratio,ok", [(0.7, True), (1.3, True), (1.0, True),
                                      (0.6993, False), (1.3007, False)])
def test_first_order_band_each_side(ratio, ok):
    assert bc.first_order_agrees(ratio * 5e-9, 5e-9) is ok


def test_first_order_band_catches_a_factor_of_two():
    lo, hi = bc.FIRST_ORDER_BAND
    assert hi / lo < 2
    for r in np.linspace(lo, hi, 41):
        assert bc.first_order_agrees(r * 5e-9, 5e-9)
        assert not bc.first_order_agrees(2 * r * 5e-9, 5e-9)
        assert not bc.first_order_agrees(0.5 * r * 5e-9, 5e-9)


@pytest.mark.parametrize("idd,est", [(math.nan, 5e-9), (5e-9, 0.0), (-5e-9, -5e-9), (5e-9, math.inf)])
def test_first_order_band_refuses_bad_values(idd, est):
    assert not bc.first_order_agrees(idd, est)


# ------------------------------------------------------------ min / max
def _result(tag_temp, idd, least12, least21, edge=10e-9):
    """A ClockResult holding one edge of each pair (period 0)."""
    pt = bench.Point(kit.TYPICAL, tag_temp, 3.3)
    edges = (clocks.Edge("1>2", 0, "phi1", "phi2b", 0.0, least12),
             clocks.Edge("2>1", 0, "phi2b", "phi1", 0.0, least21))
    fig = clocks.PhaseFigures(3.3, 1e-5, 0.0, 1e-5, edges)
    return bc.ClockResult(pt, edge, Path("."), idd, idd, 0.0, fig, clocks.overlap_gate(fig),
                          clocks.target_met(fig), {}, {}, {})


@pytest.mark.parametrize("order", [0, 1])
def test_current_range_either_order(order):
    rs = [_result(-40.0, 2e-9, 5e-9, 50e-9), _result(125.0, 9e-9, 6e-9, 60e-9)]
    rs = rs if order == 0 else rs[::-1]
    (lo, lo_tag, _), (hi, hi_tag, _) = bc.current_range(rs + [measure.MeasureError("x")])
    assert (lo, hi) == (2e-9, 9e-9)
    assert "m40C" in lo_tag and "125C" in hi_tag


@pytest.mark.parametrize("order", [0, 1])
def test_least_nonoverlap_either_order(order):
    rs = [_result(-40.0, 2e-9, 5e-9, 50e-9), _result(125.0, 9e-9, 6e-9, 40e-9)]
    rs = rs if order == 0 else rs[::-1]
    e, tag, _ = bc.least_nonoverlap(rs, "1>2")
    assert e.value == 5e-9 and "m40C" in tag
    e, tag, _ = bc.least_nonoverlap(rs, "2>1")
    assert e.value == 40e-9 and "125C" in tag
    e, tag, _ = bc.least_nonoverlap(rs)
    assert e.value == 5e-9


def test_summaries_without_a_decided_result_fail():
    with pytest.raises(measure.MeasureError):
        bc.current_range([measure.MeasureError("x")])
    with pytest.raises(measure.MeasureError):
        bc.least_nonoverlap([])


# ------------------------------------------------------------ simulated
def test_typical_point_both_edges(tmp_path):
    """One point of the grid simulated: both edge cases decided (settled,
    .meas agreeing, every run to its stop time), no overlap, the driver
    current within the first-order band (10 ns edges), the slow input edge
    costing current, and a figure off by 2 outside the band."""
    res = bc.run_points([TYP], tmp_path, edges=bc.EDGES, jobs=2)
    fast, slow = res[(TYP, 10e-9)], res[(TYP, 1e-6)]
    for r in (fast, slow):
        assert isinstance(r, bc.ClockResult), r
        assert r.verdict.passed, r.verdict.reason
        assert r.drift <= S.max_drift
        assert 1e-9 < r.idd < 40e-9
        assert len(r.meas_nonoverlap) == 8
    fo = fast.first_order
    assert fo is not None and fo.current > 0
    assert bc.first_order_agrees(fast.idd, fo.current), (fast.idd, fo.current)
    assert not bc.first_order_agrees(2 * fast.idd, fo.current)
    assert not bc.first_order_agrees(fast.idd / 2, fo.current)
    assert slow.idd > fast.idd
    # the phase lines swing rail to rail (within the edges' overshoot)
    for n in clocks.SIGNALS:
        assert 3.3 * 0.98 < fast.swings[n] < 3.3 * 1.1


def test_first_order_failure_keeps_the_run_and_is_reported(tmp_path, monkeypatch):
    """An estimate that cannot be made leaves the transient's figures and
    is reported as undecided (never as agreeing)."""
    def fake_run(netlist, p, run_dir, s, prm):
        return _result(27.0, 6e-9, 5e-9, 50e-9, s.t_edge)

    def fake_first_order(*a, **k):
        raise measure.MeasureError("op deck: no value")
    monkeypatch.setattr(bc, "run_point", fake_run)
    monkeypatch.setattr(bc, "first_order", fake_first_order)
    res = bc.run_points([TYP], tmp_path, edges=bc.EDGES, jobs=1)
    r = res[(TYP, 10e-9)]
    assert isinstance(r, bc.ClockResult) and r.first_order is None
    assert "no value" in r.first_order_error
    assert res[(TYP, 1e-6)].first_order_error is None
    lines = bc.summary_lines(res)
    assert any("first-order estimate UNDECIDED" in ln for ln in lines)
    assert not any("all inside" in ln for ln in lines)
