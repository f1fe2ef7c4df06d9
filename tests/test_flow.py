"""The main job on the default design: every sign-off step is a gate here.

The session fixture `flow_result` runs ifnano.flow once into build/check
(schematic benches at the typical and both extreme corners over 2.0/3.3/3.6 V
and -40/27/125 C, layout, DRC, LVS, ring check, extraction, and the same
benches on the extracted netlist)."""
import json

import pytest

from conftest import REPO
from ifnano import flow, kit, measure, spec, unmet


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
    doc = json.loads((flow_result.out / "figures.json").read_text())
    parsed = unmet.parse_figures(doc, "figures.json")
    assert parsed is not None
    assert len(doc["figures"]) == len(flow_result.figures)


def test_registry_of_met_binding_rows(flow_result):
    """A binding row once met fails CI when missed; a newly met one must be
    recorded in met_rows.json."""
    doc = json.loads((flow_result.out / "figures.json").read_text())
    problems = unmet.registry_check(unmet.parse_figures(doc, "figures.json"),
                                    unmet.load_registry(REPO / "met_rows.json"))
    assert problems == []
