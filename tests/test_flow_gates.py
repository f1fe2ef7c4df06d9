"""The flow's cross-check gates on synthetic bench results: each side of each
limit, just inside and just past, with one corner failing among passing ones."""
from pathlib import Path

import pytest

from ifnano import bench, flow, kit, measure, ptat_core, sizing

PRM = ptat_core.PtatCoreParams()
CAP = {"cap_typ": 1.0, "cap_bcs": 0.9, "cap_wcs": 1.1}


def eq(corner):
    return sizing.iref_equation(27.0, 100e3, PRM.c1 * CAP[corner.cap], PRM.p)


def ideal_iref(pt):
    """An ideal PTAT core: the equation's current scaled with T."""
    return eq(pt.corner) * (pt.temp_c + 273.15) / 300.15


def results(edit=None):
    res = {}
    for pt in flow.schematic_points():
        i = ideal_iref(pt)
        r = bench.Result(pt, Path("."), i, i, 3.0 * i, 0.1, 0.0)
        if edit:
            edit(pt, r)
        res[pt] = r
    return res


def gates(res):
    fr = flow.FlowResult(Path("."))
    flow.figures_from_results(res, PRM, "schematic", fr)
    return fr


def failing(fr):
    return sorted(n for n, c in fr.checks.items() if not c["pass"])


def test_ideal_core_passes_every_cross_check():
    fr = gates(results())
    assert fr.errors == [] and failing(fr) == []
    assert len([n for n in fr.checks if n.startswith("ratio_vs")]) == 9
    ratio = [f for f in fr.figures if f["row"] == "ptat_ratio"]
    assert all(f["value"] == pytest.approx(measure.ideal_ptat_ratio()) for f in ratio)


NOM = (27.0, 3.3)


@pytest.mark.parametrize("factor,ok", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_iref_vs_equation_limit_one_corner(factor, ok):
    def edit(pt, r):
        if pt.corner == kit.SLOW_HIGH_C and (pt.temp_c, pt.vdd) == NOM:
            r.iref *= factor
            r.idd *= factor
    fr = gates(results(edit))
    bad = [n for n in failing(fr) if n.startswith("iref_vs")]
    assert bad == ([] if ok else ["iref_vs_equation schematic mos_ss/cap_wcs"])


@pytest.mark.parametrize("factor,ok", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_ratio_vs_ideal_limit_one_point(factor, ok):
    def edit(pt, r):
        if pt.corner == kit.FAST_LOW_C and pt.temp_c == 125.0 and pt.vdd == 3.6:
            r.iref *= factor
    fr = gates(results(edit))
    bad = [n for n in failing(fr) if n.startswith("ratio_vs")]
    assert bad == ([] if ok else ["ratio_vs_ideal_vt schematic mos_ff/cap_bcs 3.6V"])


def test_ratio_is_hot_over_cold_not_reverse():
    """Swapping the hot and cold currents gives 1/ratio, which must fail."""
    def edit(pt, r):
        if pt.temp_c in (125.0, -40.0):
            mirror = bench.Point(pt.corner, -40.0 if pt.temp_c == 125.0 else 125.0, pt.vdd)
            r.iref = ideal_iref(mirror)
    fr = gates(results(edit))
    assert len([n for n in failing(fr) if n.startswith("ratio_vs")]) == 9
    assert all(f["value"] < 1 for f in fr.figures if f["row"] == "ptat_ratio")


@pytest.mark.parametrize("k,ok", [(2.6999, False), (2.7001, True), (3.2999, True), (3.3001, False)])
def test_idd_vs_branches_limit_one_corner(k, ok):
    def edit(pt, r):
        if pt.corner == kit.TYPICAL and (pt.temp_c, pt.vdd) == NOM:
            r.idd = k * r.iref
    fr = gates(results(edit))
    bad = [n for n in failing(fr) if n.startswith("idd_vs")]
    assert bad == ([] if ok else ["idd_vs_branches schematic mos_tt/cap_typ"])


def test_failed_point_is_an_error_not_a_skip():
    res = results()
    pt = bench.Point(kit.TYPICAL, -40.0, 2.0)
    res[pt] = measure.NotSettled("not settled", 1e-9)
    fr = gates(res)
    assert any(pt.tag in e for e in fr.errors)
    assert not fr.ok


def test_line_sensitivity_figure_value():
    def edit(pt, r):
        if pt.corner == kit.TYPICAL and pt.temp_c == 27.0:
            r.iref = {2.0: 4.9e-9, 3.3: 5.0e-9, 3.6: 5.1e-9}[pt.vdd]
    fr = gates(results(edit))
    f = [x for x in fr.figures if x["row"] == "line_sensitivity"
         and x["corner"] == kit.TYPICAL.name and x["temp_c"] == 27.0]
    assert len(f) == 1 and f[0]["value"] == pytest.approx(0.2e-9 / 5e-9 / 1.6)


def test_flow_grid_is_the_specifications():
    """The corners, supplies and temperatures the flow runs are the
    specification's (statement of work: binding rows' general condition,
    the 27 °C / 3.3 V point, and the Proof's typical and extreme corners)."""
    from ifnano import spec
    assert flow.TEMPS == spec.TEMPS_C == (-40.0, 27.0, 125.0)
    assert flow.SUPPLIES == spec.SUPPLIES_V == (2.0, 3.3, 3.6)
    assert (flow.NOM_T, flow.NOM_V) == (spec.NOMINAL_TEMP_C, spec.NOMINAL_VDD_V) == (27.0, 3.3)
    assert tuple(c.name for c in kit.CORNERS) == spec.CORNERS == (
        "mos_tt/cap_typ", "mos_ss/cap_wcs", "mos_ff/cap_bcs")
    assert {p.corner.name for p in flow.schematic_points()} == set(spec.CORNERS)
    assert len(flow.schematic_points()) == 27
    # Extraction corners: klayout-pex runs at the kit's one RC setting; the
    # statement names no extraction corners, and the same 27 points are run
    # on the extracted netlist (tests/test_flow.py counts them).
