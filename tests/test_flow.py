"""The main job on the default design: every sign-off step is a gate here.

The session fixture `flow_result` runs ifnano.flow once into build/check:
the schematic benches (steady state, start-up from zero state, supply
steps) at every MOS/cap pair over 2.0/3.3/3.6 V and -40/27/125 C, the AC
bench and the independent runs at the typical and both extreme corners,
layout, DRC, LVS, ring check, extraction, and the steady-state and start-up
benches on the extracted netlist at the three corners."""
import json

import pytest

from conftest import REPO
from ifnano import crosscheck, flow, kit, measure, spec, unmet


def figs(fr, row, view):
    return [f for f in fr.figures if f["row"] == row and f["view"] == view]


def test_flow_ran_without_undecided_figures(flow_result):
    assert flow_result.errors == []


@pytest.mark.parametrize("gate", ["layout", "drc", "lvs", "ring", "extraction"])
def test_signoff_gate_passes(flow_result, gate):
    c = flow_result.checks.get(gate)
    assert c is not None, f"{gate} did not run"
    assert c["pass"], f"{gate}: {c}"


def test_cross_checks_ran_and_pass(flow_result):
    cross = {n: c for n, c in flow_result.checks.items() if n.startswith(flow.CROSS)}
    # Iref and IDD: 15 pairs (schematic) + 3 corners (extracted); the ratio
    # at 3 supplies of each.
    n = len(kit.ALL_PAIRS) + len(kit.CORNERS)
    assert len(cross) == 2 * n + 3 * n
    assert all(c["pass"] for c in cross.values()), {n: c for n, c in cross.items() if not c["pass"]}


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_iref_row_holds_at_each_corner(flow_result, view):
    f = figs(flow_result, "iref_27c_3v3", view)
    corners = kit.ALL_PAIRS if view == "schematic" else kit.CORNERS
    assert sorted(x["corner"] for x in f) == sorted(c.name for c in corners)
    row = spec.row("iref_27c_3v3")
    assert all(spec.judge(row, x["value"]) for x in f), f


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_ptat_ratio_row_holds(flow_result, view):
    f = figs(flow_result, "ptat_ratio", view)
    assert len(f) == 3 * len(kit.ALL_PAIRS if view == "schematic" else kit.CORNERS)
    row = spec.row("ptat_ratio")
    assert all(spec.judge(row, x["value"]) for x in f), f
    for x in f:   # the figure is hot over cold, not the reverse
        assert x["value"] == pytest.approx(measure.ratio(x["hot"], x["cold"]))
        assert x["hot"] > x["cold"]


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
    """The steady-state and start-up benches ran at the 15 pairs x 3
    temperatures x 3 supplies on the schematic netlist, and the extracted
    netlist was re-simulated at the 27 points of the three CI corners: one
    ripple and one settling figure per point and view."""
    grids = {"schematic": {(p.corner.name, p.temp_c, p.vdd) for p in flow.schematic_points()},
             "extracted": {(p.corner.name, p.temp_c, p.vdd) for p in flow.ci_points()}}
    assert len(grids["schematic"]) == 135 and len(grids["extracted"]) == 27
    for view, grid in grids.items():
        for row in ("ripple", "settling"):
            f = figs(flow_result, row, view)
            assert len(f) == len(grid), (view, row)
            assert {(x["corner"], x["temp_c"], x["vdd"]) for x in f} == grid, (view, row)
    runs = lambda sub: sorted(d.name for d in (flow_result.out / sub).iterdir() if d.is_dir())
    assert runs("sch") == sorted(p.tag for p in flow.schematic_points())
    assert runs("ext") == sorted(p.tag for p in flow.ci_points())
    assert "resim_extracted" in flow_result.built


def test_settling_row_from_zero_state(flow_result):
    """Every start-up point started and settled within the row's 2 ms; its
    figure agrees with ngspice's own last crossing of the band."""
    row = spec.row("settling")
    for view in ("schematic", "extracted"):
        f = figs(flow_result, "settling", view)
        assert f and all(spec.judge(row, x["value"]) for x in f), view
        for x in f:
            assert x["value"] == pytest.approx(x["meas"], abs=1e-6)


def test_reported_figures(flow_result):
    """The figures no row holds: the loop's unity-gain frequency, phase
    margin and DC gain at the 27 AC points, the start-up branch's currents
    at every start-up point, and the recovery after each supply step at the
    45 step points."""
    rep = flow_result.reported
    count = lambda name, view="schematic": len([r for r in rep if r["name"] == name and r["view"] == view])
    for name in ("loop_unity_gain", "loop_phase_margin", "loop_dc_gain"):
        assert count(name) == 27, name
    for name in ("startup_branch_m10", "startup_branch_m11"):
        assert count(name) == 135 and count(name, "extracted") == 27, name
    for name in ("step_recovery_3.3_to_2V", "step_recovery_2_to_3.6V"):
        assert count(name) == 45, name
    pm = [r["value"] for r in rep if r["name"] == "loop_phase_margin"]
    assert min(pm) > 45.0                     # a stable loop at every AC point
    assert {"bench_startup", "bench_supply_step", "error_amplifier", "ripple_filter",
            "startup", "corners_skewed"} <= set(flow_result.built)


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
    assert len(list((flow_result.out / "indep").iterdir())) == 27
    assert "extractor_missing_fails" not in flow_result.built


def test_table_of_the_run_passes_and_prints_ranges(flow_result, capsys):
    rc = flow.main(["--table", str(flow_result.out / "figures.json")])
    out = capsys.readouterr().out
    assert rc == 0, out
    for c in kit.ALL_PAIRS:
        assert f"| {c.name} | schematic |" in out
    for c in kit.CORNERS:
        assert f"| {c.name} | extracted |" in out


def test_registry_of_met_binding_rows(flow_result):
    """A binding row once met fails CI when missed; a newly met one must be
    recorded in met_rows.json."""
    doc = json.loads((flow_result.out / "figures.json").read_text())
    problems = unmet.registry_check(unmet.parse_figures(doc, "figures.json"),
                                    unmet.load_registry(REPO / "met_rows.json"))
    assert problems == []
