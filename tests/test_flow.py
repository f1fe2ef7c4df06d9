"""The main job on the default design: every sign-off step is a gate here.

The session fixture `flow_result` runs ifnano.flow once into build/check
(CI: the typical corner and both extremes; make pvt runs every MOS/cap
pair): the steady-state and start-up benches on both views (the schematic
netlist and the extracted one), the steady-state one at the 27 CI points
(3 corners x -40/27/125 C x 2.0/3.3/3.6 V; 15 of them on the extracted
view, spec.CI_EXTRACTED_TV), the start-up one in its short form at 9 on
the schematic (3 corners x 27 C/3.3 V, -40 C/3.6 V, 125 C/2.0 V) and at 3
on the extracted view (27 C/3.3 V), the phases inside the cell from the
steady bench's waves, the supply steps at the 3 corners at 27 C, the AC
bench at the 27 points, the independent runs at 18 (spec.CI_INDEP_TV)
(flow.indep_points), the stand-alone clock
driver bench at both input edges, the 30-run Monte Carlo, layout, DRC,
LVS, ring check and extraction (with each phase line's capacitance)."""
import json
from pathlib import Path

import pytest

from conftest import REPO
from ifnano import bench, bench_startup, crosscheck, extract, flow, kit, measure, spec, unmet

VIEWS = ("schematic", "extracted")
N_CI = 27          # 3 corners x 3 temperatures x 3 supplies
N_SU = {"schematic": 9,   # the start-up bench: 3 corners x spec.CI_STARTUP_TV of the view
        "extracted": 3}
N_STEADY = {"schematic": N_CI, "extracted": 15}   # 3 corners x spec.CI_EXTRACTED_TV


def figs(fr, row, view):
    return [f for f in fr.figures if f["row"] == row and f["view"] == view]


def test_flow_ran_without_undecided_figures(flow_result):
    assert flow_result.errors == []


@pytest.mark.parametrize("gate", ["layout", "drc", "lvs", "ring", "extraction"])
def test_signoff_gate_passes(flow_result, gate):
    c = flow_result.checks.get(gate)
    assert c is not None, f"{gate} did not run"
    assert c["pass"], f"{gate}: {c}"


def test_extraction_put_each_port_at_its_pin(flow_result):
    """The extraction gate passed only with every port of the R/C network at
    its pin (extract.port_pin_problems); its detail names each port's pin
    layer, read from the GDS."""
    d = flow_result.checks["extraction"]["detail"]
    assert "ports at their pins (vdd Metal3, vss Metal1, iref Metal3, clk Metal3)" in d, d


def test_cross_checks_ran_and_pass(flow_result):
    cross = {n: c for n, c in flow_result.checks.items() if n.startswith(flow.CROSS)}
    # Iref and IDD: the 3 corners of each view; the ratio at the 3 supplies
    # of the schematic and at 3.6 V on the extracted view.
    n = len(VIEWS) * len(kit.CORNERS)
    assert len(cross) == 2 * n + 3 * len(kit.CORNERS) + len(kit.CORNERS) == 24
    for view in VIEWS:
        for c in kit.CORNERS:
            g = cross[f"idd_vs_branches {view} {c.name}"]
            assert g["clock_driver"] is not None and g["clock_driver"] > 0
    assert all(c["pass"] for c in cross.values()), {n: c for n, c in cross.items() if not c["pass"]}


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_iref_row_holds_at_each_corner(flow_result, view):
    f = figs(flow_result, "iref_27c_3v3", view)
    assert sorted(x["corner"] for x in f) == sorted(c.name for c in kit.CORNERS)
    row = spec.row("iref_27c_3v3")
    assert all(spec.judge(row, x["value"]) for x in f), f


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_ptat_ratio_row_holds(flow_result, view):
    f = figs(flow_result, "ptat_ratio", view)
    assert len(f) == (3 if view == "schematic" else 1) * len(kit.CORNERS)
    row = spec.row("ptat_ratio")
    assert all(spec.judge(row, x["value"]) for x in f), f
    for x in f:   # the figure is hot over cold, not the reverse
        assert x["value"] == pytest.approx(measure.ratio(x["hot"], x["cold"]))
        assert x["hot"] > x["cold"]


@pytest.mark.parametrize("view,key,n", [
    ("schematic", "line_sensitivity", 3), ("schematic", "ripple", 9),
    ("schematic", "supply_current", 1), ("extracted", "line_sensitivity", 1),
    ("extracted", "ripple", 5), ("extracted", "supply_current", 1)])
def test_binding_row_holds_at_every_ci_point(flow_result, view, key, n):
    """The rows the tests above do not hold (line sensitivity, ripple, the
    supply current): each within the specification's limit at every CI
    point of each view, n figures per corner (spec.judge: the limit as the
    statement words it; the extracted view's 5 steady points per corner,
    spec.CI_EXTRACTED_TV, give the line sensitivity at 27 C only)."""
    f = figs(flow_result, key, view)
    assert sorted(x["corner"] for x in f) == sorted([c.name for c in kit.CORNERS] * n)
    row = spec.row(key)
    bad = [x for x in f if not spec.judge(row, x["value"])]
    assert not bad, bad


def test_extracted_view_against_the_unreduced_rc_netlist(flow_result):
    """The extracted view runs kpex's R/C netlist reduced by TICER, less its
    capacitors below extract.CAP_THRESHOLD (1 aF). The flow also runs the
    steady bench at mos_tt/cap_typ, 27 C, 3.3 V on kpex's unreduced R/C
    netlist with every capacitor (flow.unreduced_run: 2,500 nodes, 3,500
    resistors, 8,100 capacitors on the cell of this issue), beside the
    other extracted runs. Here: that wrapper holds every capacitor and
    every device, and its Iref and IDD lie within 0.5 % of the extracted
    view's figures at that point, the ripple within 10 % (probe runs at
    that point: Iref 5.0247 nA reduced, 5.0332 nA unreduced with ngspice's
    default solver, 0.17 % apart; 5.0222 nA with KLU, which the run uses:
    bench.BenchSettings.solver); a lost resistor network, a dropped block of
    capacitance or a run that stopped early is far outside."""
    from ifnano import ptat_ref
    pex = flow_result.out / "pex"
    sm = json.loads((pex / f"{ptat_ref.CELL}_ext.json").read_text())
    assert sm["mode"] == "RC" and sm["n_resistors"] > 0
    assert sm["unreduced"]["n_resistors"] > sm["n_resistors"]
    # what the threshold leaves out is a small part of the capacitance
    between = sm["c_total_F"] - sm["c_same_net_F"]
    assert 0 <= sm["c_left_out_F"] < 5e-3 * between, sm
    rep = {r["name"]: r for r in flow_result.reported if r["name"].startswith("unreduced_rc_")}
    assert set(rep) == {"unreduced_rc_iref", "unreduced_rc_supply_current", "unreduced_rc_ripple"}
    where = {(r["corner"], r["temp_c"], r["vdd"]) for r in rep.values()}
    assert where == {(kit.TYPICAL.name, 27.0, 3.3)} and {r["view"] for r in rep.values()} == {"extracted"}
    wr = Path(rep["unreduced_rc_iref"]["wrapper"])
    text = wr.read_text()
    assert "* left out: 0 parasitic capacitors" in text
    assert sm["unreduced"]["netlist"] in text          # the wrapper of the unreduced netlist
    # the run's deck: the bench netlist written beside that wrapper (not
    # the reduced view's), with KLU
    deck = (flow_result.out / "ext_unreduced" / bench.Point(kit.TYPICAL, 27.0, 3.3).tag / "deck.sp").read_text()
    inc = [ln for ln in deck.splitlines() if ln.startswith(".include ")]
    assert len(inc) == 1 and Path(inc[0].split("'")[1]).parent == wr.parent.resolve(), inc
    assert ".options klu" in deck.splitlines()
    full = Path(sm["unreduced"]["netlist"])
    _, full_sm = extract.check_netlist(full.read_text(), ptat_ref.CELL, resistors=True)
    assert full_sm.n_resistors == sm["unreduced"]["n_resistors"] and full_sm.n_caps == sm["unreduced"]["n_caps"]
    at = lambda key: next(x["value"] for x in figs(flow_result, key, "extracted")
                          if (x["corner"], x["temp_c"], x["vdd"]) == (kit.TYPICAL.name, 27.0, 3.3))
    assert rep["unreduced_rc_iref"]["value"] == pytest.approx(at("iref_27c_3v3"), rel=5e-3)
    assert rep["unreduced_rc_supply_current"]["value"] == pytest.approx(at("supply_current"), rel=5e-3)
    assert rep["unreduced_rc_ripple"]["value"] == pytest.approx(at("ripple"), rel=0.10)


def test_extracted_iref_close_to_schematic(flow_result):
    """Parasitics move Iref a little (extra capacitance on the switched node
    adds to C1); a factor-of-2 or a wrong view would not pass."""
    sch = {f["corner"]: f["value"] for f in figs(flow_result, "iref_27c_3v3", "schematic")}
    ext = {f["corner"]: f["value"] for f in figs(flow_result, "iref_27c_3v3", "extracted")}
    assert set(ext) == {c.name for c in kit.CORNERS}
    for c in ext:
        assert ext[c] == pytest.approx(sch[c], rel=0.05)


def test_figures_file_is_readable_by_unmet_list(flow_result):
    """figures.json read back by the unmet list's reader holds the run's
    figures, in order, each with the same row, view, corner, temperature,
    supply and value; and the same gates, built items and errors."""
    doc = json.loads((flow_result.out / "figures.json").read_text())
    parsed = unmet.parse_figures(doc, "figures.json")
    key = lambda f: (f["row"], f["view"], f["corner"], f["temp_c"], f["vdd"], f["value"])
    assert [(f.row, f.view, f.corner, f.temp_c, f.vdd, f.value) for f in parsed.figures] == \
        [key(f) for f in flow_result.figures]
    assert doc["checks"] == json.loads(json.dumps(flow_result.checks))
    assert doc["built"] == sorted(set(flow_result.built))
    assert doc["errors"] == flow_result.errors == list(parsed.errors)
    # every built item that the inventory knows is counted by the reader
    assert parsed.built == {b for b in flow_result.built if b in spec.INVENTORY_BY_KEY}


def test_both_views_at_their_points(flow_result):
    """The steady-state bench ran at the 27 points of the three CI corners
    on the schematic and at 15 of them on the extracted view
    (spec.CI_EXTRACTED_TV), the start-up bench at 9 on the schematic (the
    nominal point and the two opposite extremes of temperature and supply
    at each corner) and at the nominal point on the extracted view:
    one ripple and one settling figure per point and view (the other
    MOS/cap pairs, and the start-up bench at the rest of the grid, are
    make pvt's)."""
    grid = {(p.corner.name, p.temp_c, p.vdd) for p in flow.ci_points()}
    ext = {(p.corner.name, p.temp_c, p.vdd) for p in flow.extracted_points(kit.CORNERS)}
    su = {(p.corner.name, p.temp_c, p.vdd) for p in flow.startup_points(kit.CORNERS)}
    su_x = {(p.corner.name, p.temp_c, p.vdd)
            for p in flow.startup_points(kit.CORNERS, view="extracted")}
    assert len(grid) == N_CI and len(su) == N_SU["schematic"] and su < grid and ext < grid
    assert len(su_x) == N_SU["extracted"] and su_x < su and su_x < ext
    assert {(t, v) for _, t, v in su_x} == {(27.0, 3.3)}
    assert len(ext) == N_STEADY["extracted"]
    assert {(t, v) for _, t, v in su} == {(27.0, 3.3), (-40.0, 3.6), (125.0, 2.0)}
    assert {(t, v) for _, t, v in ext} == {(27.0, 3.3), (27.0, 2.0), (27.0, 3.6), (-40.0, 3.6),
                                           (125.0, 3.6)}
    steady = {"schematic": grid, "extracted": ext}
    start = {"schematic": su, "extracted": su_x}
    for view in VIEWS:
        for row, where in (("ripple", steady[view]), ("settling", start[view])):
            f = figs(flow_result, row, view)
            assert len(f) == len(where), (view, row)
            assert {(x["corner"], x["temp_c"], x["vdd"]) for x in f} == where, (view, row)
    runs = lambda sub: sorted(d.name for d in (flow_result.out / sub).iterdir() if d.is_dir())
    assert runs("sch") == sorted(p.tag for p in flow.ci_points())
    assert runs("ext") == sorted(p.tag for p in flow.extracted_points(kit.CORNERS))
    tags = lambda view: sorted(p.tag.replace("tran_", "su_", 1)
                               for p in flow.startup_points(kit.CORNERS, view=view))
    assert runs("sch_startup") == tags("schematic") and runs("ext_startup") == tags("extracted")
    assert "resim_extracted" in flow_result.built
    assert "corners_typ_extremes" in flow_result.built
    assert "corners_skewed" not in flow_result.built      # built only by --pvt


def test_settling_row_from_zero_state(flow_result):
    """Every start-up point started and settled within the row's 2 ms; its
    figure agrees with ngspice's own last crossing of the band within the
    bench's cross-check tolerance (bench_startup.CROSS_TOL_PERIODS clock
    periods: the two read different signals, see that module), which is
    well inside a factor of 2 of the 0.18-0.36 ms figures."""
    row = spec.row("settling")
    tol = bench_startup.CROSS_TOL_PERIODS * bench_startup.StartupSettings().period
    for view in ("schematic", "extracted"):
        f = figs(flow_result, "settling", view)
        assert f and all(spec.judge(row, x["value"]) for x in f), view
        for x in f:
            assert x["value"] == pytest.approx(x["meas"], abs=tol * (1 + 1e-9))
            assert tol < 0.25 * x["value"]


def test_reported_figures(flow_result):
    """The figures no row holds: the loop's unity-gain frequency, phase
    margin and DC gain at the 27 AC points, the start-up branch's currents
    at every start-up point of each view, the recovery after each supply
    step at the 9 step points (3 corners x 3 temperatures), the stand-alone
    clock driver's current at both input edges, the phases' least
    non-overlap and the driver's current inside the cell at every steady
    point of each view, and each phase line's extracted capacitance."""
    rep = flow_result.reported
    count = lambda name, view="schematic": len([r for r in rep if r["name"] == name and r["view"] == view])
    for name in ("loop_unity_gain", "loop_phase_margin", "loop_dc_gain"):
        assert count(name) == N_CI, name
    for view in VIEWS:
        for name in ("startup_branch_m10", "startup_branch_m11"):
            assert count(name, view) == N_SU[view], (name, view)
        for name in ("cell_nonoverlap_1_to_2", "cell_nonoverlap_2_to_1",
                     "clock_driver_current_in_cell"):
            assert count(name, view) == N_STEADY[view], (name, view)
    for name in ("step_recovery_3.3_to_2V", "step_recovery_2_to_3.6V"):
        assert count(name) == len(kit.CORNERS), name     # CI: each corner at 27 C
    for name in ("clock_driver_current_10ns_edge", "clock_driver_current_1us_edge"):
        assert count(name) == N_CI, name
    for name in ("clock_nonoverlap_1_to_2", "clock_nonoverlap_2_to_1"):
        assert count(name) == 2 * N_CI, name                # both input edges
    for net in extract.PHASE_NETS:
        caps = [r for r in rep if r["name"] == f"phase_line_capacitance_{net}"]
        assert len(caps) == 1 and caps[0]["view"] == "extracted" and caps[0]["value"] > 0, net
    pm = [r["value"] for r in rep if r["name"] == "loop_phase_margin"]
    assert min(pm) > 45.0                     # a stable loop at every AC point
    gaps = [r["value"] for r in rep if r["name"].startswith(("clock_nonoverlap_", "cell_nonoverlap_"))]
    assert min(gaps) > 0                      # no overlap anywhere
    assert {"bench_startup", "bench_supply_step", "error_amplifier", "ripple_filter",
            "startup", "clock_driver", "bench_clock_driver"} <= set(flow_result.built)
    assert "corners_skewed" not in flow_result.built


def test_clock_gates_ran_and_pass(flow_result):
    """The overlap gate of every stand-alone clock run (27 points x 2 input
    edges) and of the phases inside the cell (27 points on the schematic, 18 extracted), the
    driver current against its first-order estimate (10 ns edges)."""
    ch = flow_result.checks
    pick = lambda prefix: {n: c for n, c in ch.items() if n.startswith(prefix)}
    assert len(pick("clock_overlap ")) == 2 * N_CI
    assert len(pick("clock_current_vs_first_order ")) == N_CI
    for view in VIEWS:
        assert len(pick(f"cell_clock_overlap {view} ")) == N_STEADY[view]
    for prefix in ("clock_overlap ", "clock_current_vs_first_order ", "cell_clock_overlap "):
        bad = {n: c for n, c in pick(prefix).items() if not c["pass"]}
        assert not bad, bad


def test_monte_carlo_figure(flow_result):
    """The stretch row's figure from the 30-run Monte Carlo: σ/μ of Iref at
    the typical corner, 27 °C, 3.3 V, with its cross-checks passing."""
    f = figs(flow_result, "iref_mismatch", "schematic")
    assert len(f) == 1
    f = f[0]
    assert (f["corner"], f["temp_c"], f["vdd"]) == (kit.TYPICAL.name, 27.0, 3.3)
    assert f["n"] == spec.MC_RUNS and 0 < f["value"] < 0.5
    assert f["value"] == pytest.approx(f["sigma"] / f["mean"], rel=1e-9)
    mc = {n: c for n, c in flow_result.checks.items() if n.startswith("mc ")}
    assert mc and all(c["pass"] for c in mc.values()), mc
    assert {"bench_monte_carlo", "mc_30"} <= set(flow_result.built)


def test_figures_file_holds_the_fingerprint_of_each_view(flow_result):
    doc = json.loads((flow_result.out / "figures.json").read_text())
    fp = doc["run"]["fingerprint"]
    assert set(fp) == {"schematic", "extracted", "layout"} and fp == flow_result.fingerprint
    assert all(isinstance(h, str) and len(h) == 64 for h in fp.values())
    parsed = unmet.parse_figures(doc, "figures.json")
    assert dict(parsed.fingerprints) == fp


def test_independent_runs_ran_and_agree(flow_result):
    """Every reported figure of the schematic view against the independent
    runs (ifnano.crosscheck), one gate per row and corner, and the core
    area a second way; each built key only with its gates passed."""
    indep = {n: c for n, c in flow_result.checks.items() if n.startswith("indep_")}
    names = {f"{crosscheck.GATE_NAMES[r]} schematic {c.name}"
             for r in crosscheck.ROWS for c in kit.CORNERS} | {crosscheck.AREA_GATE}
    assert set(indep) == names
    assert all(c["pass"] for c in indep.values()), {n: c for n, c in indep.items() if not c["pass"]}
    assert set(crosscheck.BUILT_KEYS.values()) | {crosscheck.AREA_KEY} <= set(flow_result.built)
    assert sorted(d.name for d in (flow_result.out / "indep").iterdir()) == sorted(
        p.tag for p in flow.indep_points())                     # 18 of the 27 points
    counts = {r: {c["points"] for n, c in indep.items() if n.startswith(crosscheck.GATE_NAMES[r] + " ")}
              for r in crosscheck.ROWS}
    assert counts == {"iref_27c_3v3": {1}, "ptat_ratio": {1}, "line_sensitivity": {1},
                      "ripple": {6}, "supply_current": {1}}
    assert "extractor_missing_fails" not in flow_result.built


def test_table_of_the_run_passes_and_prints_ranges(flow_result, capsys):
    rc = flow.main(["--table", str(flow_result.out / "figures.json")])
    out = capsys.readouterr().out
    assert rc == 0, out
    for c in kit.CORNERS:
        for view in VIEWS:
            assert f"| {c.name} | {view} |" in out
    for c in kit.ALL_PAIRS:
        if c not in kit.CORNERS:
            assert f"| {c.name} |" not in out


def test_registry_of_met_binding_rows(flow_result):
    """A binding row once met fails CI when missed; a newly met one must be
    recorded in met_rows.json. The registry is judged at the points CI runs
    (unmet.registry_check): this run's figures, with the committed make pvt
    record merged as make check merges it when one is committed (its
    figures then count at the other pairs, for the same design only: a miss
    there fails a registered row too; a committed record of another design
    fails this test)."""
    doc = json.loads((flow_result.out / "figures.json").read_text())
    figs = unmet.parse_figures(doc, "figures.json")
    rec = REPO / "reports" / "pvt_figures.json"
    if rec.exists():
        figs = unmet.merge_recorded(figs, unmet.load_figures(rec))
        # a committed record must be of this design on both views: a stale
        # one is run again (make pvt) or removed, never left to count for
        # nothing
        for view in ("schematic", "extracted"):
            assert any(n.startswith(f"recorded {view} figures") and "same design" in n
                       for n in figs.notes), figs.notes
    problems = unmet.registry_check(figs, unmet.load_registry(REPO / "met_rows.json"))
    assert problems == []
