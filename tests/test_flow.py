"""The main job on the default design: every sign-off step is a gate here.

The session fixture `flow_result` runs ifnano.flow once into build/check
(schematic benches at the typical and both extreme corners over 2.0/3.3/3.6 V
and -40/27/125 C, the independent runs of the same points, layout, DRC, LVS,
ring check, extraction, and the same benches on the extracted netlist)."""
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
    # Iref and IDD: 3 corners x 2 views; the ratio: 3 corners x 3 supplies x 2 views.
    assert len(cross) == 3 * 2 * 2 + 9 * 2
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
    assert len(f) == 9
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
    for c in sch:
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


def test_both_views_at_the_same_27_points(flow_result):
    """The benches ran at 3 corners x 3 temperatures x 3 supplies on the
    schematic netlist, and the extracted netlist was re-simulated at the
    same 27 points: one ripple figure per point and view."""
    grid = {(p.corner.name, p.temp_c, p.vdd) for p in flow.schematic_points()}
    assert len(grid) == 27
    for view in ("schematic", "extracted"):
        f = figs(flow_result, "ripple", view)
        assert len(f) == 27, view
        assert {(x["corner"], x["temp_c"], x["vdd"]) for x in f} == grid, view
    runs = {view: sorted(d.name for d in (flow_result.out / sub).iterdir() if d.is_dir())
            for view, sub in (("schematic", "sch"), ("extracted", "ext"))}
    assert runs["schematic"] == runs["extracted"] == sorted(p.tag for p in flow.schematic_points())
    assert "resim_extracted" in flow_result.built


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
    for c in kit.CORNERS:
        for view in ("schematic", "extracted"):
            assert f"| {c.name} | {view} |" in out


def test_registry_of_met_binding_rows(flow_result):
    """A binding row once met fails CI when missed; a newly met one must be
    recorded in met_rows.json."""
    doc = json.loads((flow_result.out / "figures.json").read_text())
    problems = unmet.registry_check(unmet.parse_figures(doc, "figures.json"),
                                    unmet.load_registry(REPO / "met_rows.json"))
    assert problems == []
