"""The flow's cross-check gates on synthetic bench results: each side of each
limit, just inside and just past, with one corner failing among passing ones;
and the flow's other figure makers (the stand-alone clock bench, the phases
inside the cell, the Monte Carlo, the recorded make-pvt run, the printed
targets) on synthetic inputs, with no simulator run."""
import json
import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ifnano import bench, flow, kit, measure, ptat_ref, sizing

PRM = ptat_ref.PtatRefParams()
# The cap corners' factors from the kit's cornerCAP library
# (tests/test_spec.py compares kit.cap_corner_factor with the file).
CAP = {c: kit.cap_corner_factor(c) for c in kit.CAP_SECTIONS}


def _wl(name):
    v = next(v for n, _, _, v in ptat_ref.devices(PRM) if n == name)
    return v["w"] / v["l"]


# Blocks 1 and 2's supply current over Iref, from the cell's device table
# (not from flow.idd_branches' own formula): M3, M4 and M5 each carry Iref;
# the error amplifier's tail MT, a copy of M1 scaled by their W/L, is drawn
# twice from the supply (ML1/ML2 and their copies ML3/ML4).
BRANCHES = 3.0 + 2.0 * _wl("MT") / _wl("M1")


def idd_clock(pt):
    """A synthetic clock-driver current, unequal at every point (about
    7.5 nA: the driver's share of IDD at the typical corner)."""
    return 7.5e-9 * (1 + 0.01 * kit.ALL_PAIRS.index(pt.corner) + 1e-4 * pt.temp_c + 0.02 * pt.vdd)


def eq(corner):
    return sizing.iref_equation(27.0, 100e3, PRM.core.c1 * CAP[corner.cap], PRM.core.p)


def ideal_iref(pt):
    """An ideal PTAT core: the equation's current scaled with T."""
    return eq(pt.corner) * (pt.temp_c + 273.15) / 300.15


def results(edit=None, points=None):
    """Steady-state results of an ideal core at every point (default every
    MOS/cap pair, as --pvt runs): IDD = BRANCHES x Iref + the clock
    driver's current, which the bench reads from its supply devices."""
    res = {}
    for pt in (points or flow.schematic_points()):
        i = ideal_iref(pt)
        ic = idd_clock(pt)
        r = bench.Result(pt, Path("."), i, i, BRANCHES * i + ic, 0.1, 0.0,
                         {"idd_clock": ic, "idd_clock_by_difference": ic})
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


@pytest.mark.parametrize("grid", ["ci", "pvt"])
def test_ideal_core_passes_every_cross_check(grid):
    """CI's 27 points (the three corners) and make pvt's 135 (every pair)."""
    corners = kit.CORNERS if grid == "ci" else kit.ALL_PAIRS
    fr = gates(results(points=flow.ci_points() if grid == "ci" else flow.schematic_points()))
    assert fr.errors == [] and failing(fr) == []
    for prefix, n in (("ratio_vs", 3), ("iref_vs", 1), ("idd_vs", 1)):
        assert len([c for c in fr.checks if c.startswith(prefix)]) == n * len(corners), prefix
    assert {f["corner"] for f in fr.figures} == {c.name for c in corners}
    ratio = [f for f in fr.figures if f["row"] == "ptat_ratio"]
    assert all(f["value"] == pytest.approx(measure.ideal_ptat_ratio()) for f in ratio)


NOM = (27.0, 3.3)


@pytest.mark.parametrize("corner", kit.CORNERS, ids=lambda c: c.name)
@pytest.mark.parametrize("factor,ok", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_iref_vs_equation_limit_one_corner(factor, ok, corner):
    """Each corner against the equation with its own C1 (the cap corner's
    scale): one corner moved just inside or just past, the others pass."""
    def edit(pt, r):
        if pt.corner == corner and (pt.temp_c, pt.vdd) == NOM:
            r.iref *= factor
            r.idd *= factor
    fr = gates(results(edit))
    bad = [n for n in failing(fr) if n.startswith("iref_vs")]
    assert bad == ([] if ok else [f"iref_vs_equation schematic {corner.name}"])


@pytest.mark.parametrize("factor,ok", [(1.0299, True), (1.0301, False), (0.9701, True), (0.9699, False)])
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
    assert len([n for n in failing(fr) if n.startswith("ratio_vs")]) == 3 * len(kit.ALL_PAIRS)
    assert all(f["value"] < 1 for f in fr.figures if f["row"] == "ptat_ratio")


def test_branches_from_the_sizes():
    """flow.idd_branches against the sum written out here (BRANCHES)."""
    assert flow.idd_branches(PRM) == pytest.approx(BRANCHES, rel=1e-12)


@pytest.mark.parametrize("corner", kit.CORNERS, ids=lambda c: c.name)
@pytest.mark.parametrize("k,ok", [(BRANCHES * 0.8999, False), (BRANCHES * 0.9001, True),
                                  (BRANCHES * 1.0999, True), (BRANCHES * 1.1001, False)])
def test_idd_vs_branches_limit_one_corner(k, ok, corner):
    """(IDD - the clock driver's current)/Iref at one corner just inside or
    just past 10 % of the branches, each side; the other corners pass."""
    def edit(pt, r):
        if pt.corner == corner and (pt.temp_c, pt.vdd) == NOM:
            r.idd = k * r.iref + r.extra["idd_clock_by_difference"]
    fr = gates(results(edit, flow.ci_points()))
    bad = [n for n in failing(fr) if n.startswith("idd_vs")]
    assert bad == ([] if ok else [f"idd_vs_branches schematic {corner.name}"])
    c = fr.checks[f"idd_vs_branches schematic {corner.name}"]
    assert c["ratio"] == pytest.approx(k, rel=1e-12)
    assert c["clock_driver"] == idd_clock(bench.Point(corner, *NOM))


@pytest.mark.parametrize("factor,ok", [(1.0, True), (0.0, False), (2.0, False), (-1.0, False)])
def test_idd_vs_branches_takes_the_clock_driver_out_once(factor, ok):
    """The driver's current (a third of IDD) taken out once: read as zero
    (left in), as twice itself (taken out twice) or with its sign turned
    (added), the gate fails at every corner."""
    def edit(pt, r):
        r.extra["idd_clock_by_difference"] = idd_clock(pt) * factor
    fr = gates(results(edit, flow.ci_points()))
    bad = [n for n in failing(fr) if n.startswith("idd_vs")]
    assert bad == ([] if ok else sorted(f"idd_vs_branches schematic {c.name}" for c in kit.CORNERS))


@pytest.mark.parametrize("how", ["missing", "none"])
def test_idd_vs_branches_without_the_clock_current_fails(how):
    """A driver share (IDD less the other supply paths) that was not read
    fails the gate at that corner only (never a pass on IDD alone)."""
    def edit(pt, r):
        if pt.corner == kit.SLOW_HIGH_C and (pt.temp_c, pt.vdd) == NOM:
            if how == "missing":
                del r.extra["idd_clock_by_difference"]
            else:
                r.extra["idd_clock_by_difference"] = None
    fr = gates(results(edit, flow.ci_points()))
    assert [n for n in failing(fr) if n.startswith("idd_vs")] == \
        [f"idd_vs_branches schematic {kit.SLOW_HIGH_C.name}"]
    c = fr.checks[f"idd_vs_branches schematic {kit.SLOW_HIGH_C.name}"]
    assert c["clock_driver"] is None and math.isnan(c["ratio"])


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
    assert {p.corner.name for p in flow.ci_points()} == set(spec.CORNERS)
    assert len(flow.ci_points()) == 27
    # every MOS/cap pair on the schematic (the binding rows' "all corners")
    assert {p.corner.name for p in flow.schematic_points()} == set(spec.ALL_CORNERS)
    assert len(flow.schematic_points()) == 135
    assert len(flow.step_points(kit.ALL_PAIRS, pvt=True)) == 45
    assert len(flow.step_points(kit.CORNERS)) == 3       # CI: 3 corners at 27 C
    assert {p.temp_c for p in flow.step_points(kit.CORNERS)} == {27.0}
    assert {p.corner.name for p in flow.step_points(kit.CORNERS)} == set(spec.CORNERS)
    assert {p.vdd for p in flow.step_points(kit.ALL_PAIRS, pvt=True)} == {3.3}
    # Extraction corners: klayout-pex runs at the kit's one RC setting; the
    # statement names no extraction corners. CI runs both views at the 27
    # points of the three corners (tests/test_flow.py counts them in the
    # flow's run); --pvt runs both at every pair.


# ---- independent runs (ifnano.crosscheck) on synthetic figures ----------------
from ifnano import crosscheck, spec  # noqa: E402

CORNER_NAMES = [c.name for c in kit.CORNERS]


def model(pt, mild=False):
    """A synthetic cell whose figures spread over the grid: Iref PTAT with a
    temperature-dependent supply slope, ripple moving with T and VDD (by
    80 % from 2.0 to 3.6 V, past the ripple's 30 % tolerance), IDD the
    branches plus the clock driver. The slope spreads the PTAT ratio over
    the supplies by 2.7 %, more than its 0.5 % tolerance (and 2.2 % from
    the ideal ratio at 2.0 V); mild=True halves it, for a run whose ratio
    gates (2 % from the ideal) must pass."""
    a = (0.02 + 1e-4 * (pt.temp_c - 27.0)) * (0.5 if mild else 1.0)     # per volt
    iref = ideal_iref(pt) * (1 + a * (pt.vdd - 3.3))
    ripple = 2e-3 * (1 + 1e-3 * (pt.temp_c + 40.0) + 0.5 * (pt.vdd - 2.0))
    return iref, ripple, BRANCHES * iref + idd_clock(pt)


def flow_results(edit=None, points=None, mild=False):
    res = {}
    for pt in (points or flow.schematic_points()):
        i, rp, idd = model(pt, mild)
        r = bench.Result(pt, Path("."), i, i, idd, rp, 0.0,
                         {"idd_clock": idd_clock(pt), "idd_clock_by_difference": idd_clock(pt)})
        if edit:
            edit(pt, r)
        res[pt] = r
    return res


def indep_results(edit=None, mild=False):
    res = {}
    t_end = crosscheck.Settings().n_periods / 100e3
    for pt in flow.ci_points():
        i, rp, idd = model(pt, mild)
        r = crosscheck.PointResult(pt, i, i, rp * i, idd, t_end)
        if edit:
            edit(pt, r)
        res[pt] = r
    return res


def verdicts(fres=None, ires=None, fig_edit=None, worst_of=None, points=None):
    fr = gates(fres or flow_results())
    if fig_edit:
        for f in fr.figures:
            fig_edit(f)
    return crosscheck.compare(fr.figures, crosscheck.figures(ires or indep_results()),
                              "schematic", worst_of=worst_of, points=points)


def failing_v(vs):
    return sorted(v.name for v in vs if not v.ok)


def gate_name(row, corner):
    return f"{crosscheck.GATE_NAMES[row]} schematic {corner}"


def test_indep_same_figures_pass_every_row_and_corner():
    vs = verdicts()
    assert len(vs) == len(crosscheck.ROWS) * 3 and failing_v(vs) == []
    points = {v.row: v.info["points"] for v in vs if v.corner == kit.TYPICAL.name}
    assert points == {"iref_27c_3v3": 1, "ptat_ratio": 3, "line_sensitivity": 3,
                      "ripple": 9, "supply_current": 1}


def test_indep_figures_formulas():
    """The independent formulas on known inputs: hot over cold, |I(3.6) -
    I(2.0)| / 1.6 V / I(3.3), pp over the average, minus the supply's average."""
    def edit(pt, r):
        if pt.corner == kit.TYPICAL:
            r.iref = {(125.0, 2.0): 7e-9, (-40.0, 2.0): 4e-9}.get((pt.temp_c, pt.vdd), r.iref)
            if pt.temp_c == 27.0:
                r.iref = {2.0: 4.9e-9, 3.3: 5.0e-9, 3.6: 5.1e-9}[pt.vdd]
                r.pp = 0.1e-9
                r.idd = 15e-9
    f = crosscheck.figures(indep_results(edit))
    tt = kit.TYPICAL.name
    assert f["ptat_ratio"][(tt, None, 2.0)] == pytest.approx(1.75)
    assert f["line_sensitivity"][(tt, 27.0, None)] == pytest.approx(0.2e-9 / 5e-9 / 1.6)
    assert f["ripple"][(tt, 27.0, 3.3)] == pytest.approx(0.02)
    assert f["iref_27c_3v3"][(tt, 27.0, 3.3)] == 5.0e-9
    assert f["supply_current"][(tt, 27.0, 3.3)] == 15e-9


ROW_POINT = {   # one figure of each row, at the typical corner
    "iref_27c_3v3": (27.0, 3.3), "ptat_ratio": (None, 3.6),
    "line_sensitivity": (125.0, None), "ripple": (-40.0, 2.0), "supply_current": (27.0, 3.3),
}


def scale_one(row, corner, factor=None, add=0.0):
    t, v = ROW_POINT[row]

    def edit(f):
        if (f["row"], f["corner"], f["temp_c"], f["vdd"]) == (row, corner, t, v):
            f["value"] = f["value"] * (factor or 1.0) + add
    return edit


@pytest.mark.parametrize("row", crosscheck.ROWS)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_indep_factor_of_two_fails_at_that_corner_only(row, factor):
    vs = verdicts(fig_edit=scale_one(row, kit.FAST_LOW_C.name, factor))
    assert failing_v(vs) == [gate_name(row, kit.FAST_LOW_C.name)]


def just(row, side, past):
    """The flow's figure just inside or just past the row's tolerance."""
    rel, ab = crosscheck.TOL[row]
    k = 1.001 if past else 0.999
    return rel * k * side, ab * k * side


@pytest.mark.parametrize("row", crosscheck.ROWS)
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("past", [False, True])
@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_indep_tolerance_each_side_one_corner(row, side, past, corner):
    """One figure at one corner moved just inside or just past the
    tolerance, up or down; the other corners stay equal and pass."""
    t, v = ROW_POINT[row]
    ind = crosscheck.figures(indep_results())[row][(corner, t, v)]
    rel, ab = just(row, side, past)
    vs = verdicts(fig_edit=scale_one(row, corner, add=rel * ind + ab))
    assert failing_v(vs) == ([gate_name(row, corner)] if past else [])


def test_indep_tolerances_catch_a_factor_of_two_with_room():
    """Every tolerance well inside a factor of 2 either way (the ripple's
    30 %, two readings of the output's p-p, the widest: a half is 50 %)."""
    for row, (rel, ab) in crosscheck.TOL.items():
        assert rel <= 0.30, row
        assert rel <= 0.05 or row == "ripple", row
        # the absolute term is a small part of the row's limit
        lo, hi = crosscheck.LIMITS[row]
        assert ab <= 0.05 * hi, row
        # a figure twice or half the independent one fails, at a tenth of
        # the row's limit as well as at the limit
        for x in (0.1 * hi, hi):
            for k in (2.0, 0.5):
                assert abs(k * x - x) > rel * x + ab, (row, x, k)


def test_indep_ratio_hot_cold_swapped_fails():
    """The flow's bench results with 125 and -40 °C swapped give 1/ratio."""
    def edit(pt, r):
        if pt.temp_c in (125.0, -40.0):
            mirror = bench.Point(pt.corner, -40.0 if pt.temp_c == 125.0 else 125.0, pt.vdd)
            r.iref = model(mirror)[0]
    vs = verdicts(flow_results(edit))
    assert [v.name for v in vs if v.row == "ptat_ratio" and not v.ok] == \
        [gate_name("ptat_ratio", c) for c in CORNER_NAMES]


def test_indep_supply_hi_lo_swapped_fails():
    """2.0 and 3.6 V swapped in the flow's results: the ripple at each
    point and the ratio at each supply no longer match."""
    def edit(pt, r):
        if pt.vdd in (2.0, 3.6):
            i, rp, idd = model(bench.Point(pt.corner, pt.temp_c, 5.6 - pt.vdd))
            r.iref, r.ripple, r.idd = i, rp, idd
    bad = failing_v(verdicts(flow_results(edit)))
    for c in CORNER_NAMES:
        assert gate_name("ripple", c) in bad and gate_name("ptat_ratio", c) in bad


def test_indep_line_temperature_swapped_fails_one_corner():
    """The line figure of -40 °C reported as 125 °C's (and back) at one corner."""
    c = kit.SLOW_HIGH_C.name

    def edit(f):
        if f["row"] == "line_sensitivity" and f["corner"] == c and f["temp_c"] in (125.0, -40.0):
            f["temp_c"] = -40.0 if f["temp_c"] == 125.0 else 125.0
    assert failing_v(verdicts(fig_edit=edit)) == [gate_name("line_sensitivity", c)]


def test_indep_corners_swapped_fails():
    """The slow and fast corners' Iref and supply current swapped."""
    ss, ff = kit.SLOW_HIGH_C.name, kit.FAST_LOW_C.name

    def edit(f):
        if f["row"] in ("iref_27c_3v3", "supply_current") and f["corner"] in (ss, ff):
            f["corner"] = ff if f["corner"] == ss else ss
    bad = failing_v(verdicts(fig_edit=edit))
    assert bad == sorted(gate_name(r, c) for r in ("iref_27c_3v3", "supply_current")
                         for c in (ss, ff))


def least_margin_mutant(row, vals):
    """A worst() with min and max swapped: the figure furthest from a limit."""
    return max(vals, key=lambda v: spec.margin(spec.row(row), v))


def test_indep_min_for_max_fails():
    """The flow's worst taken as the best: for every row whose figures at a
    corner spread over the grid, the worst by both paths no longer agrees.
    (Iref and the supply current have one figure per corner.)"""
    vs = verdicts(worst_of=least_margin_mutant)
    bad = {(v.row, v.corner) for v in vs if not v.ok}
    assert bad == {(r, c) for r in ("ptat_ratio", "line_sensitivity", "ripple")
                   for c in CORNER_NAMES}
    assert all("worst" in v.info["detail"] for v in vs if not v.ok)


# ---- the independent runs at their planned points (CI: flow.indep_points) -----
PLANNED_POINT = {   # one planned figure of each row
    "iref_27c_3v3": (27.0, 3.3), "ptat_ratio": (None, 3.6),
    "line_sensitivity": (27.0, None), "ripple": (125.0, 3.6), "supply_current": (27.0, 3.3),
}


def planned_verdicts(fig_edit=None, worst_of=None, drop=()):
    """The flow's figures at the 27 points against independent runs at
    flow.indep_points() only (less `drop`), compared at the planned keys."""
    plan = flow.indep_points()
    ires = {pt: r for pt, r in indep_results().items() if pt in set(plan) and pt not in drop}
    return verdicts(ires=ires, fig_edit=fig_edit, worst_of=worst_of, points=plan)


def planned_scale(row, corner, factor):
    t, v = PLANNED_POINT[row]

    def edit(f):
        if (f["row"], f["corner"], f["temp_c"], f["vdd"]) == (row, corner, t, v):
            f["value"] *= factor
    return edit


def test_indep_planned_points_pass_and_count():
    vs = planned_verdicts()
    assert len(vs) == len(crosscheck.ROWS) * 3 and failing_v(vs) == []
    points = {v.row: v.info["points"] for v in vs if v.corner == kit.TYPICAL.name}
    assert points == {"iref_27c_3v3": 1, "ptat_ratio": 1, "line_sensitivity": 1,
                      "ripple": 6, "supply_current": 1}
    keys = crosscheck.planned_keys(flow.indep_points())
    tt = kit.TYPICAL.name
    assert {k for k in keys["ptat_ratio"] if k[0] == tt} == {(tt, None, 3.6)}
    assert {k for k in keys["line_sensitivity"] if k[0] == tt} == {(tt, 27.0, None)}


@pytest.mark.parametrize("row", crosscheck.ROWS)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_indep_planned_factor_of_two_fails_at_that_corner_only(row, factor):
    ff = kit.FAST_LOW_C.name
    assert failing_v(planned_verdicts(fig_edit=planned_scale(row, ff, factor))) == [gate_name(row, ff)]


def test_indep_planned_point_missing_fails():
    """A planned independent point that gave nothing fails every row it
    feeds at its corner (125 C/3.6 V: the PTAT ratio and the ripple)."""
    tt = kit.TYPICAL.name
    vs = planned_verdicts(drop=(bench.Point(kit.TYPICAL, 125.0, 3.6),))
    assert failing_v(vs) == sorted([gate_name("ptat_ratio", tt), gate_name("ripple", tt)])


def test_indep_planned_key_missing_both_ways_fails():
    """A planned key with no figure on either side (the flow's figure gone
    and the independent point dropped) is named, never passed over."""
    tt = kit.TYPICAL.name

    def gone(f):
        if (f["row"], f["corner"], f["temp_c"], f["vdd"]) == ("ripple", tt, 125.0, 3.6):
            f["row"] = "dropped"
    vs = planned_verdicts(fig_edit=gone, drop=(bench.Point(kit.TYPICAL, 125.0, 3.6),))
    v = [v for v in vs if v.name == gate_name("ripple", tt)][0]
    assert not v.ok and "neither" in v.info["detail"]


def test_indep_planned_min_for_max_fails():
    """At the planned points the ripple has six figures per corner: its
    worst taken as the best fails at every corner. (The PTAT ratio and the
    line sensitivity have one planned figure per corner there; their worst
    over the grid is held by test_indep_min_for_max_fails and
    test_indep_worst_both_orders.)"""
    vs = planned_verdicts(worst_of=least_margin_mutant)
    assert {(v.row, v.corner) for v in vs if not v.ok} == {("ripple", c) for c in CORNER_NAMES}


def test_indep_planned_scope_is_the_planned_keys():
    """What the planned comparison does not hold (stated in README): a flow
    figure at a point the independent runs leave out (ripple at -40 C,
    2.0 V) is not compared."""
    tt = kit.TYPICAL.name
    assert failing_v(planned_verdicts(fig_edit=scale_one("ripple", tt, 2.0))) == []


@pytest.mark.parametrize("row,vals,expect", [
    ("ripple", [0.10, 0.20], 0.20), ("line_sensitivity", [0.01, 0.02], 0.02),
    ("ptat_ratio", [1.60, 1.70], 1.60), ("ptat_ratio", [1.80, 1.70], 1.80),
    ("ptat_ratio", [1.50, 1.72], 1.50), ("ptat_ratio", [1.90, 1.60], 1.90),
    ("iref_27c_3v3", [4.1e-9, 5.0e-9], 4.1e-9), ("iref_27c_3v3", [5.9e-9, 5.0e-9], 5.9e-9),
])
def test_indep_worst_both_orders(row, vals, expect):
    assert crosscheck.worst(row, vals) == expect
    assert crosscheck.worst(row, list(reversed(vals))) == expect
    # and the same as the specification's worst (the flow's)
    assert spec.worst(spec.row(row), vals) == expect


def test_indep_missing_point_fails():
    """An independent point that did not run, or a flow figure that is
    missing, fails the rows that need it at that corner."""
    pt = bench.Point(kit.TYPICAL, 125.0, 3.6)
    ires = indep_results()
    ires[pt] = measure.NotSettled("not settled", 1e-9)
    bad = failing_v(verdicts(ires=ires))
    tt = kit.TYPICAL.name
    assert bad == sorted(gate_name(r, tt) for r in ("ptat_ratio", "line_sensitivity", "ripple"))

    def drop(f):
        if f["row"] == "ripple" and f["corner"] == tt and (f["temp_c"], f["vdd"]) == (27.0, 2.0):
            f["row"] = "dropped"
    assert failing_v(verdicts(fig_edit=drop)) == [gate_name("ripple", tt)]


def test_indep_gates_build_keys_only_when_every_corner_passes():
    fr = gates(flow_results())
    flow.indep_gates(indep_results(), "schematic", fr)
    assert set(crosscheck.BUILT_KEYS.values()) <= set(fr.built)
    assert all(c["pass"] for n, c in fr.checks.items() if n.startswith("indep_"))
    # one independent point fails: its rows at that corner fail, its keys are
    # not built, and the run has an error
    pt = bench.Point(kit.FAST_LOW_C, -40.0, 2.0)
    ires = indep_results()
    ires[pt] = measure.MeasureError("ngspice timed out")
    fr = gates(flow_results())
    flow.indep_gates(ires, "schematic", fr)
    assert any(pt.tag in e for e in fr.errors) and not fr.ok
    built = set(fr.built)
    assert "indep_ripple" not in built and "indep_ptat_ratio" not in built
    assert "indep_line_sensitivity" not in built
    assert {"indep_iref_27c_3v3", "indep_supply_current"} <= built
    # a figure of the flow off by a factor of 2 at one corner: not built
    fr = gates(flow_results())
    for f in fr.figures:
        scale_one("supply_current", kit.TYPICAL.name, 2.0)(f)
    flow.indep_gates(indep_results(), "schematic", fr)
    assert "indep_supply_current" not in fr.built
    assert not fr.checks[gate_name("supply_current", kit.TYPICAL.name)]["pass"]


# ---- the independent run's reader and deck --------------------------------------
IS = crosscheck.Settings()


def indep_log(iref=5e-9, prev=None, pp=0.7e-9, vdd=-15e-9, t_end=None, lin=None):
    t_end = IS.n_periods * 1e-5 if t_end is None else t_end
    lin = (IS.settle_gap + IS.n_avg + 1) * IS.grid_per_period + 1 if lin is None else lin
    return (f"x_iref = {iref:.9e}\nx_prev = {iref if prev is None else prev:.9e}\n"
            f"x_ppm5 = {0.6 * pp:.9e}\nx_vdd = {vdd:.9e}\nx_tend = {t_end:.9e}\n"
            f"x_pp = {pp:.9e}\nx_lin = {lin:.9e}\n")


def test_indep_read_point_good():
    r = crosscheck.read_point(PT_NOM, indep_log())
    assert (r.iref, r.pp, r.idd, r.pp_m5) == (5e-9, 0.7e-9, 15e-9, 0.42e-9)


PT_NOM = bench.Point(kit.TYPICAL, 27.0, 3.3)


@pytest.mark.parametrize("log,exc", [
    (indep_log(t_end=IS.n_periods * 1e-5 * 0.999), "stopped"),   # .meas clips a short run
    (indep_log(lin=(IS.settle_gap + IS.n_avg + 1) * IS.grid_per_period + 3), "grid"),
    (indep_log(lin=(IS.settle_gap + IS.n_avg) * IS.grid_per_period + 1), "grid"),
    (indep_log(prev=5e-9 * (1 + 2.01e-3)), "differ"),   # just past the drift, rising
    (indep_log(prev=5e-9 * (1 - 2.01e-3)), "differ"),   # falling
    (indep_log(iref=-5e-9), "not positive"),
    (indep_log().replace("x_pp ", "x_qq "), "x_pp"),
    (indep_log().replace("x_ppm5", "x_qqm5"), "x_ppm5"),
    ("", "x_iref"),
])
def test_indep_read_point_undecided_fails(log, exc):
    with pytest.raises(measure.MeasureError, match=re.escape(exc)):
        crosscheck.read_point(PT_NOM, log)


@pytest.mark.parametrize("prev", [5e-9 * (1 + 1.99e-3), 5e-9 * (1 - 1.99e-3)])
def test_indep_read_point_drift_just_inside(prev):
    crosscheck.read_point(PT_NOM, indep_log(prev=prev))


def test_indep_deck_is_another_step_on_the_same_circuit(tmp_path):
    """The independent deck runs the same cell, from the same .ic, driven by
    the same single input clock on clk (no phase sources: the cell makes
    its phases), with gear at maxstep T/1000 against the bench's T/200,
    and reads its figures by .meas and the control language only."""
    pt = bench.Point(kit.SLOW_HIGH_C, -40.0, 2.0)
    view = bench.schematic_view(tmp_path / "dut.sp")
    cs, bs = crosscheck.Settings(), bench.BenchSettings()
    d = crosscheck.deck_text(view, pt)
    b = bench.deck_text(view, pt, bs)
    T = bs.period
    num = lambda text, pat: [float(x) for x in re.search(pat, text, re.M).groups()]
    # the step: T/1000 (tran's step and maxstep) against the bench's T/200
    step_d, stop_d, keep_d, max_d = num(d, r"^tran (\S+) (\S+) (\S+) (\S+)$")
    step_b, stop_b, keep_b, max_b = num(b, r"^tran (\S+) (\S+) (\S+) (\S+)$")
    assert max_d == pytest.approx(T / cs.steps_per_period) and cs.steps_per_period == 1000
    assert max_b == pytest.approx(T / bs.maxstep_per_period) and bs.maxstep_per_period == 200
    assert stop_d == pytest.approx(stop_b) == pytest.approx(cs.n_periods * T)
    assert keep_b == 0 and 0 < keep_d < stop_d - (cs.n_avg + cs.settle_gap) * T
    # the same integration method and tolerances
    opts = lambda text: re.search(r"^\.options (.*)$", text, re.M).group(1).split()
    assert "method=gear" in opts(d) and sorted(opts(d)) == sorted(opts(b))
    assert ".temp -40" in d and "vdd vdd 0 2" in d
    assert re.search(r"^\.lib '.*cornerMOShv\.lib' mos_ss$", d, re.M)
    assert re.search(r"^\.lib '.*cornerCAP\.lib' cap_wcs$", d, re.M)
    # the same starting state and the same input clock on clk, no phases
    ic = lambda text: sorted(re.search(r"^\.ic (.*)$", text, re.M).group(1).split())
    assert ic(d) == ic(b)
    clocks_of = lambda text: [(m.group(1), [float(x) for x in m.group(2).split()]) for m in
                              re.finditer(r"^(v\w+) clk 0 PULSE\((.*)\)$", text, re.M)]
    (nd, pd), = clocks_of(d)
    (nb, pb), = clocks_of(b)
    assert pd == pytest.approx(pb, rel=1e-6)
    assert pd == pytest.approx([0.0, 2.0, 0.0, bs.t_edge, bs.t_edge, T / 2 - bs.t_edge, T], rel=1e-6)
    for text in (d, b):
        assert not re.search(r"^v\w*\s+phi", text, re.M | re.I)
        assert re.search(r"^xdut vdd vss iref clk ptat_ref$", text, re.M)
    for m in ("avg i(viref)", "avg i(vdd)", "pp x_m5", "linearize i(viref)", "integ(i(viref))"):
        assert m in d
    assert "wrdata" not in d


BOX = (-1.2, 0.5, 77.4, 69.85)       # 78.6 x 69.35 um
AREA = 78.6 * 69.35 * 1e-12


@pytest.mark.parametrize("edge", range(4))
@pytest.mark.parametrize("d_um,ok", [(0.0, True), (0.0049, True), (-0.0049, True),
                                     (0.0051, False), (-0.0051, False)])
def test_indep_core_area_edges_within_one_grid(edge, d_um, ok):
    """One edge of the shapes' box moved in or out: within one 5 nm grid
    passes, just past fails, for each edge and each direction."""
    shapes = list(BOX)
    shapes[edge] += d_um
    good, info = crosscheck.compare_area(AREA, BOX, tuple(shapes), 0.005)
    assert good == ok, info


@pytest.mark.parametrize("factor", [2.0, 0.5, 1.001])
def test_indep_core_area_not_its_box_fails(factor):
    assert not crosscheck.compare_area(AREA * factor, BOX, BOX, 0.005)[0]
    assert crosscheck.compare_area(AREA, BOX, BOX, 0.005)[0]


def tiny_gds(path, label_at=None, empty=False):
    """A top cell holding a rotated subcell with one Metal1 box, and an
    optional label (text, no area) at label_at (µm)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top, sub = ly.create_cell("ptat_core"), ly.create_cell("sub")
    if not empty:
        sub.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 2000))
        top.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(kdb.Trans.R90, 5000, 0)))
    if label_at:
        top.shapes(ly.layer(8, 25)).insert(
            kdb.Text("vdd", kdb.Trans(int(label_at[0] * 1000), int(label_at[1] * 1000))))
    ly.write(str(path))
    return path


def test_shapes_box_through_subcells(tmp_path):
    gds = tiny_gds(tmp_path / "t.gds", label_at=(4.0, 0.5))
    assert crosscheck.shapes_box_um(gds, "ptat_core") == pytest.approx((3.0, 0.0, 5.0, 1.0))
    with pytest.raises(ValueError):
        crosscheck.shapes_box_um(gds, "nokit_cell")
    with pytest.raises(ValueError):
        crosscheck.shapes_box_um(tiny_gds(tmp_path / "e.gds", label_at=(1, 1), empty=True),
                                 "ptat_core")


@pytest.mark.parametrize("label_at,ok", [(None, True), ((4.0, 0.5), True), ((9.0, 9.0), False)])
def test_core_area_gate_on_a_layout(tmp_path, label_at, ok):
    """The flow's area (Cell.dbbox(), which counts a label's point) against
    the shapes' box: a label far outside the drawing fails the gate."""
    gds = tiny_gds(tmp_path / "t.gds", label_at=label_at)
    fr = flow.FlowResult(tmp_path)
    box = flow.cell_box_um(gds, "ptat_core")
    flow.core_area_gate(fr, gds, "ptat_core", flow.cell_area_m2(gds, "ptat_core"), box)
    assert fr.checks[crosscheck.AREA_GATE]["pass"] == ok
    assert (crosscheck.AREA_KEY in fr.built) == ok


def test_core_area_gate_crash_is_a_failure(tmp_path):
    fr = flow.FlowResult(tmp_path)
    flow.core_area_gate(fr, tmp_path / "none.gds", "ptat_core", 1e-9, (0, 0, 1, 1))
    assert not fr.checks[crosscheck.AREA_GATE]["pass"] and crosscheck.AREA_KEY not in fr.built


# ---- python -m ifnano.flow --table: exit status and the per-corner ranges ------
FLOW_CASES = Path(__file__).resolve().parent / "cases" / "flow"


@pytest.mark.parametrize("case,why", [
    ("good.json", None),
    ("empty_checks.json", "no gates ran"),          # all([]) would be true
    ("no_figures.json", "no figures"),
    ("no_figures_section.json", "no 'figures' section"),
    ("no_errors_section.json", "no 'errors' section"),
    ("no_checks_section.json", "no 'checks' section"),
    ("checks_is_list.json", "'checks' is not a dict"),
    ("error_line.json", "error: schematic"),
    ("failed_gate.json", "gate lvs failed"),
    ("gate_without_pass.json", "gate lvs failed"),
    ("gate_pass_not_bool.json", "gate lvs failed"),
])
def test_table_exit(case, why, capsys):
    rc = flow.main(["--table", str(FLOW_CASES / case)])
    out = capsys.readouterr().out
    if why is None:
        assert rc == 0 and "NOT A PASSING RUN" not in out
    else:
        assert rc == 1 and f"NOT A PASSING RUN: {why}" in out


def test_table_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        flow.main(["--table", str(FLOW_CASES / "none.json")])


def fig(row, value, corner=kit.TYPICAL.name, view="schematic", temp=27.0, vdd=3.3):
    return {"row": row, "view": view, "corner": corner, "temp_c": temp, "vdd": vdd,
            "value": value}


@pytest.mark.parametrize("order", [1, -1])
def test_ranges_are_least_then_greatest(order):
    """Unequal figures in both orders: the least first, the greatest second,
    per row, view and corner (never mixed across them)."""
    figs = [fig("ripple", 0.13), fig("ripple", 0.16), fig("ripple", 0.15)][::order]
    figs += [fig("ripple", 0.50, corner=kit.FAST_LOW_C.name),
             fig("ripple", 0.01, view="extracted")]
    figs += [fig("ptat_ratio", 1.71, temp=None), fig("ptat_ratio", 1.70, temp=None)][::order]
    rg = flow.ranges(figs)
    tt = kit.TYPICAL.name
    assert rg[("ripple", "schematic", tt)] == (0.13, 0.16, 3)
    assert rg[("ripple", "schematic", kit.FAST_LOW_C.name)] == (0.50, 0.50, 1)
    assert rg[("ripple", "extracted", tt)] == (0.01, 0.01, 1)
    assert rg[("ptat_ratio", "schematic", tt)] == (1.70, 1.71, 2)
    lines = flow.range_table(figs)
    row = next(x for x in lines if x.startswith(f"| {tt} | schematic |"))
    cells = [c.strip() for c in row.strip("|").split("|")]
    assert cells == [tt, "schematic", "-", "1.7-1.71", "-", "13-16", "-", "-"]
    assert lines.index(row) < lines.index(next(x for x in lines if f"| {tt} | extracted |" in x))


def test_range_table_in_the_printed_table(capsys):
    rc = flow.main(["--table", str(FLOW_CASES / "good.json")])
    out = capsys.readouterr().out
    assert rc == 0
    assert "| mos_tt/cap_typ | schematic | 5.2 | - | - | - | - | - |" in out


def test_flow_result_without_gates_or_figures_is_not_ok():
    """all([]) is true; a run with no gate or no figure is not a pass."""
    assert not flow.FlowResult(Path(".")).ok
    fr = flow.FlowResult(Path("."))
    fr.gate("drc", True)
    assert not fr.ok                        # no figure
    fr.figures.append(fig("iref_27c_3v3", 5e-9))
    assert fr.ok
    fr.gate("lvs", False)
    assert not fr.ok


def test_indep_grid_and_limits_are_the_specifications():
    """crosscheck writes the grid and the rows' limits out again (its worst
    is its own); both must be the specification's."""
    assert crosscheck.TEMPS == spec.TEMPS_C and crosscheck.SUPPLIES == spec.SUPPLIES_V
    for row in crosscheck.ROWS:
        r = spec.row(row)
        assert crosscheck.LIMITS[row] == (r.lo, r.hi), row
        assert not r.lo_strict and not r.hi_strict, row
    assert set(crosscheck.ROWS) == set(crosscheck.TOL) == set(crosscheck.GATE_NAMES) \
        == set(crosscheck.BUILT_KEYS)


@pytest.mark.parametrize("name,mutant,row", [
    ("ratio", lambda hot, cold: cold / hot, "ptat_ratio"),
    ("ratio", lambda hot, cold: 2 * hot / cold, "ptat_ratio"),
    ("line_sensitivity", lambda lo, hi, vlo, vhi, nom: 2 * abs(hi - lo) / nom / (vhi - vlo),
     "line_sensitivity"),
    ("line_sensitivity", lambda lo, hi, vlo, vhi, nom: 1.1 * abs(hi - lo) / nom / (vhi - vlo),
     "line_sensitivity"),
])
def test_indep_catches_a_mutant_of_the_flows_formula(monkeypatch, name, mutant, row):
    """A wrong formula in ifnano.measure changes the flow's figures but not
    the independent ones (their formulas are crosscheck's own)."""
    monkeypatch.setattr(measure, name, mutant)
    bad = failing_v(verdicts())
    assert bad == sorted(gate_name(row, c) for c in CORNER_NAMES)


# ---- edges the tests above did not reach (mutation review) --------------------
@pytest.mark.parametrize("side", [0, 1])
def test_idd_vs_branches_limits_are_inclusive(side):
    """(IDD - the driver's current)/Iref equal to either limit passes (the
    currents chosen so that the quotient is the limit exactly); the next
    float past it fails."""
    lims = (BRANCHES * (1 - flow.IDD_VS_BRANCHES), BRANCHES * (1 + flow.IDD_VS_BRANCHES))
    k = lims[side]
    away = -1.0 if side == 0 else 10.0
    for kk, ok in ((k, True), (math.nextafter(k, away), False)):
        def edit(pt, r):
            if pt.corner == kit.TYPICAL and (pt.temp_c, pt.vdd) == NOM:
                # Iref and the driver's current powers of two, IDD in the
                # binade of k x Iref: the sum and the difference are exact
                r.iref = 2.0 ** -28
                r.extra["idd_clock_by_difference"] = 2.0 ** -31
                r.idd = kk * r.iref + r.extra["idd_clock_by_difference"]
        c = gates(results(edit, flow.ci_points())).checks["idd_vs_branches schematic mos_tt/cap_typ"]
        assert c["ratio"] == kk and c["pass"] == ok


def test_supply_current_figure_is_the_measured_idd():
    """The figure is the bench's IDD (blocks 1 to 3, the clock driver
    included), not a multiple of Iref nor IDD less the driver; the
    driver's current stands beside it."""
    def edit(pt, r):
        r.idd = (3.4 + 0.1 * kit.ALL_PAIRS.index(pt.corner) / 15) * r.iref + r.extra["idd_clock"]
    res = results(edit)
    fr = gates(res)
    got = {f["corner"]: f["value"] for f in fr.figures if f["row"] == "supply_current"}
    assert got == {c.name: res[bench.Point(c, 27.0, 3.3)].idd for c in kit.ALL_PAIRS}
    for f in fr.figures:
        if f["row"] == "supply_current":
            r = res[bench.Point(next(c for c in kit.ALL_PAIRS if c.name == f["corner"]), 27.0, 3.3)]
            assert f["clock_driver"] == r.extra["idd_clock"]
            assert "blocks 1 to 3" in f["note"] and "clock driver" in f["note"]


def test_each_corner_has_its_own_ripple_figures():
    """Nine ripple figures per corner, each the result of its own point."""
    def edit(pt, r):
        r.ripple = 0.01 + 1e-3 * kit.ALL_PAIRS.index(pt.corner) + 1e-5 * pt.temp_c + 1e-4 * pt.vdd
    res = results(edit)
    fr = gates(res)
    rip = [f for f in fr.figures if f["row"] == "ripple"]
    assert len(rip) == 9 * len(kit.ALL_PAIRS)
    corners = {c.name: c for c in kit.ALL_PAIRS}
    for f in rip:
        assert f["value"] == res[bench.Point(corners[f["corner"]], f["temp_c"], f["vdd"])].ripple


def test_indep_compare_reads_only_its_view():
    """Extracted figures beside the schematic ones: each view is held against
    the independent runs on its own (here the extracted ones are 2 x)."""
    fr = gates(flow_results())
    ext = [dict(f, view="extracted", value=2 * f["value"]) for f in fr.figures]
    ind = crosscheck.figures(indep_results())
    assert failing_v(crosscheck.compare(fr.figures + ext, ind, "schematic")) == []
    assert failing_v(crosscheck.compare(ext + fr.figures, ind, "schematic")) == []
    bad = failing_v(crosscheck.compare(fr.figures + ext, ind, "extracted"))
    assert len(bad) == len(crosscheck.ROWS) * len(kit.CORNERS)


@pytest.mark.parametrize("flow_side,indep_side", [(False, False), (True, False), (False, True)])
def test_indep_compare_with_nothing_on_a_side_fails(flow_side, indep_side):
    """No figures on one side, or on both, is no agreement."""
    figs = gates(flow_results()).figures if flow_side else []
    ind = crosscheck.figures(indep_results()) if indep_side else {}
    vs = crosscheck.compare(figs, ind, "schematic")
    assert len(vs) == len(crosscheck.ROWS) * len(kit.CORNERS) and all(not v.ok for v in vs)


def table_doc(figs, checks=None):
    return {"run": {"command": "test", "commit": "none"}, "figures": figs,
            "checks": checks or {}, "errors": []}


def table_line(out, row, view="schematic"):
    return next(x for x in out.splitlines() if x.startswith(f"{row} ") and f" {view} " in x)


@pytest.mark.parametrize("order", [1, -1])
def test_table_row_shows_the_worst_where_it_is_and_a_miss(order):
    """Unequal figures in both orders: the row's line shows the worst figure
    and its own point, and MISS when one figure fails among passing ones."""
    figs = [fig("ripple", 0.013, temp=-40.0, vdd=2.0), fig("ripple", 0.021, temp=125.0, vdd=3.6),
            fig("ripple", 0.015)][::order]
    figs += [fig("iref_27c_3v3", 4.2e-9, corner=kit.FAST_LOW_C.name),
             fig("iref_27c_3v3", 5.0e-9), fig("iref_27c_3v3", 5.85e-9,
                                              corner=kit.SLOW_HIGH_C.name)][::order]
    out = flow.table(table_doc(figs))
    line = table_line(out, "ripple")
    assert " 2.1 %" in line and "mos_tt/cap_typ 125C 3.6V" in line and "MISS (3 figures)" in line
    line = table_line(out, "iref_27c_3v3")
    assert " 5.85 nA" in line and "mos_ss/cap_wcs 27C 3.3V" in line and "pass (3 figures)" in line
    figs = [f for f in figs if f["value"] != 0.021]
    line = table_line(flow.table(table_doc(figs)), "ripple")
    assert " 1.5 %" in line and "pass (2 figures)" in line


def test_table_names_each_failed_cross_check_and_the_area_gate():
    checks = {"iref_vs_equation schematic mos_tt/cap_typ": {"pass": True},
              "idd_vs_branches schematic mos_ss/cap_wcs": {"pass": False},
              "indep_iref schematic mos_tt/cap_typ": {"pass": True},
              "indep_ripple schematic mos_ff/cap_bcs": {"pass": False, "detail": "planted"},
              crosscheck.AREA_GATE: {"pass": False, "detail": "planted area miss"}}
    out = flow.table(table_doc([fig("iref_27c_3v3", 5e-9)], checks))
    assert "): FAIL idd_vs_branches schematic mos_ss/cap_wcs" in out
    assert "2 gates: FAIL indep_ripple schematic mos_ff/cap_bcs" in out
    assert re.search(r"^gate indep_core_area\s+FAIL\s+planted area miss", out, re.M)
    good = {n: dict(c, **{"pass": True}) for n, c in checks.items()}
    out = flow.table(table_doc([fig("iref_27c_3v3", 5e-9)], good))
    assert "IDD/Iref vs the branches within 10%): all pass" in out and "2 gates: all pass" in out
    assert re.search(r"^gate indep_core_area\s+pass", out, re.M)
    # the independent runs' step as the flow gives it (crosscheck.Settings:
    # T/1000, five times finer than the bench's T/200)
    xs = crosscheck.Settings()
    assert xs.steps_per_period == 1000 and bench.BenchSettings().maxstep_per_period == 200
    assert "independent runs (gear, maxstep T/1000, reltol 0.0001, figures by .meas)" in out


def synthetic_run(tmp_path, monkeypatch, pvt=False, edit=None, clock_edit=None, mcr=None):
    """flow.run without the layout, every bench replaced by synthetic
    results (no simulator runs): the steady, start-up and step benches at
    the run's grid, the AC and independent runs at the CI corners, the
    stand-alone clock bench at both input edges, the Monte Carlo, and the
    phases inside the cell from synthetic waveforms."""
    from ifnano import bench_ac, bench_clock, bench_mc, bench_startup, bench_steps
    corners = kit.ALL_PAIRS if pvt else kit.CORNERS
    pts = flow.grid(corners)
    res = flow_results(points=pts, mild=True)
    if edit:
        edit(res)
    su = {pt: bench_startup.StartupResult(pt, Path("."), True, 30, 0.3e-3, 0.3e-3, r.iref, r.idd,
                                          1e-15, 1e-14) for pt, r in res.items()
          if isinstance(r, bench.Result)} | {pt: bench_startup.StartupResult(
              pt, Path("."), True, 30, 0.3e-3, 0.3e-3, 5e-9, 17e-9, 1e-15, 1e-14)
              for pt in pts if not isinstance(res[pt], bench.Result)}
    st = {pt: bench_steps.StepResult(pt, Path("."), [
              bench_steps.Plateau(3.3, 5e-9, 0.0, None, None, None),
              bench_steps.Plateau(2.0, 5e-9, 0.0, 25, 0.25e-3, 0.25e-3),
              bench_steps.Plateau(3.6, 5e-9, 0.0, 27, 0.27e-3, 0.27e-3)])
          for pt in flow.step_points(corners, pvt)}
    ac = {pt: bench_ac.AcResult(pt, Path("."), 1900.0, 63.0, 60.0, 5e-9, 1950.0)
          for pt in bench_ac.grid(kit.CORNERS)}
    clk = clock_results(bench_clock.grid(corners))
    if clock_edit:
        clock_edit(clk)
    waves = {v: phase_wave_arrays(v) for v in flow.SUPPLIES}
    seen = {}

    def record(name, value):
        def f(*a, **k):
            seen[name] = (a, k)
            return value
        return f
    monkeypatch.setattr(bench, "run_points", record("steady", res))
    def startup_at(view, points, *a, **k):     # the asked points only
        seen["startup"] = ((view, points, *a), k)
        return {pt: su[pt] for pt in points}
    monkeypatch.setattr(bench_startup, "run_points", startup_at)
    monkeypatch.setattr(bench_steps, "run_points", record("steps", st))
    monkeypatch.setattr(bench_ac, "run_points", record("ac", ac))
    ind = indep_results(mild=True)
    def indep_at(view, points, *a, **k):      # the asked points only
        seen["indep"] = ((view, points, *a), k)
        return {pt: ind[pt] for pt in points}
    monkeypatch.setattr(crosscheck, "run_points", indep_at)
    monkeypatch.setattr(bench_clock, "run_points", record("clock", clk))
    monkeypatch.setattr(bench_mc, "run", record("mc", mc_result() if mcr is None else mcr))
    monkeypatch.setattr(bench, "phase_waves", lambda r: waves[r.point.vdd])
    fr = flow.run(tmp_path, jobs=1, with_layout=False, pvt=pvt, mc=not pvt)
    return fr, seen


def doc_figs(out):
    return json.loads((Path(out) / "figures.json").read_text())["figures"]


CLAIMS = {"bench_steady_state", "corners_typ_extremes", "supplies", "temperatures",
          "meas_crosscheck", "ptat_ideal_vt_check"}


@pytest.mark.parametrize("fail", [False, True])
def test_flow_claims_the_bench_only_when_every_point_decided(tmp_path, monkeypatch, fail):
    """CI's run (the three corners): one undecided point and the flow claims
    neither the bench nor its corner sets, and the run is not a pass;
    "corners_skewed" (the other MOS/cap pairs) is never claimed in CI."""
    bad = bench.Point(kit.SLOW_HIGH_C, 125.0, 2.0)

    def edit(res):
        if fail:
            res[bad] = measure.NotSettled("planted: not settled", 1e-9)
    fr, seen = synthetic_run(tmp_path, monkeypatch, edit=edit)
    assert (CLAIMS & set(fr.built)) == (set() if fail else CLAIMS)
    assert "corners_skewed" not in fr.built
    assert {"bench_startup", "bench_supply_step", "bench_clock_driver", "bench_monte_carlo",
            "mc_30", "clock_driver"} <= set(fr.built)
    if fail:
        assert any(bad.tag in e for e in fr.errors) and not fr.ok
    else:
        assert fr.errors == [] and fr.ok, (fr.errors, [n for n, c in fr.checks.items() if not c["pass"]])
    # both views' benches at the 27 CI points (the schematic here; the
    # extracted view needs the layout), the start-up bench's short form at
    # its 9, the steps at the 3 corners at 27 C, the independent runs at 18
    ci = sorted(p.tag for p in flow.ci_points())
    assert sorted(p.tag for p in seen["steady"][0][1]) == ci
    su_ci = sorted(p.tag for p in flow.startup_points(kit.CORNERS))
    assert len(su_ci) == 9 and set(su_ci) < set(ci)
    assert sorted(p.tag for p in seen["startup"][0][1]) == su_ci
    assert seen["startup"][1].get("short") is True
    assert len([f for f in doc_figs(tmp_path) if f["row"] == "settling"]) == 9
    assert len(seen["steps"][0][1]) == 3
    ind = sorted(p.tag for p in seen["indep"][0][1])
    assert ind == sorted(p.tag for p in flow.indep_points()) and len(ind) == 18 and set(ind) < set(ci)
    assert sorted(p.tag for p in seen["clock"][0][0]) == ci
    doc = json.loads((tmp_path / "figures.json").read_text())
    assert set(doc["run"]["fingerprint"]) == {"schematic", "extracted", "layout"}
    assert doc["run"]["fingerprint"] == fr.fingerprint
    assert [f for f in doc["figures"] if f["row"] == "iref_mismatch"]


def test_flow_pvt_claims_the_skewed_corners(tmp_path, monkeypatch):
    """--pvt: every MOS/cap pair, "corners_skewed" claimed, no Monte Carlo
    (a typical-corner figure of CI)."""
    fr, seen = synthetic_run(tmp_path, monkeypatch, pvt=True)
    assert CLAIMS | {"corners_skewed"} <= set(fr.built)
    assert "mc" not in seen and "bench_monte_carlo" not in fr.built
    assert sorted(p.tag for p in seen["steady"][0][1]) == sorted(p.tag for p in flow.schematic_points())
    # the start-up bench in full at every point of every pair
    assert sorted(p.tag for p in seen["startup"][0][1]) == sorted(p.tag for p in flow.schematic_points())
    assert seen["startup"][1].get("short") is False
    assert len(seen["steps"][0][1]) == 45
    assert "--pvt" in fr.command.split()


def test_flow_failed_clock_bench_is_not_claimed(tmp_path, monkeypatch):
    """One stand-alone clock run undecided: an error, no bench_clock_driver."""
    from ifnano import bench_clock
    pt = bench.Point(kit.FAST_LOW_C, 125.0, 3.6)

    def clock_edit(clk):
        clk[(pt, bench_clock.EDGES[1])] = measure.MeasureError("planted: ngspice timed out")
    fr, _ = synthetic_run(tmp_path, monkeypatch, clock_edit=clock_edit)
    assert "bench_clock_driver" not in fr.built and not fr.ok
    assert any(pt.tag in e and "clock driver" in e for e in fr.errors)


def test_gate_verdict_is_a_plain_bool():
    """A verdict computed with numpy (np.bool_) is stored as True/False, so
    that passed() and the JSON writer read it."""
    import json
    import numpy as np
    fr = flow.FlowResult(Path("."))
    fr.gate("a", np.float64(1.0) <= 2.0)
    fr.gate("b", np.float64(3.0) <= 2.0)
    assert fr.checks["a"]["pass"] is True and fr.checks["b"]["pass"] is False
    assert flow.passed(fr.checks["a"]) and not flow.passed(fr.checks["b"])
    json.dumps(fr.checks)


def test_failed_nominal_supply_point_leaves_that_line_figure_out():
    """The 3.3 V point at 125 C fails: no line-sensitivity figure at that
    corner and temperature (it needs I(3.3 V)), the error recorded, the
    other figures made."""
    res = results()
    pt = bench.Point(kit.FAST_LOW_C, 125.0, 3.3)
    res[pt] = measure.MeasureError("planted: timed out")
    fr = gates(res)
    assert any(pt.tag in e for e in fr.errors) and not fr.ok
    line = {(f["corner"], f["temp_c"]) for f in fr.figures if f["row"] == "line_sensitivity"}
    assert len(line) == 3 * len(kit.ALL_PAIRS) - 1 and (kit.FAST_LOW_C.name, 125.0) not in line


def test_point_table_puts_each_value_at_its_point():
    """Two points with unequal values, in both orders, and a second view:
    each line holds its own point's figures, in the table's units."""
    doc = {"figures": [fig("ripple", 0.0005, corner=kit.TYPICAL.name, temp=27.0, vdd=3.3),
                       fig("ripple", 0.0009, corner=kit.TYPICAL.name, temp=-40.0, vdd=2.0),
                       fig("settling", 0.3e-3, corner=kit.TYPICAL.name, temp=27.0, vdd=3.3),
                       fig("ripple", 0.0007, corner=kit.TYPICAL.name, temp=27.0, vdd=3.3,
                           view="extracted")],
           "reported": [{"name": "iref_at_point", "unit": "A", "view": "schematic",
                         "corner": kit.TYPICAL.name, "temp_c": 27.0, "vdd": 3.3, "value": 5.0672e-9},
                        {"name": "iref_at_point", "unit": "A", "view": "schematic",
                         "corner": kit.TYPICAL.name, "temp_c": -40.0, "vdd": 2.0, "value": 3.9e-9}]}
    for order in (1, -1):
        d = dict(doc, figures=doc["figures"][::order], reported=doc["reported"][::order])
        lines = flow.point_table(d)
        tt = kit.TYPICAL.name
        assert f"| schematic | {tt} | 27 | 3.3 | 5.0672 | 0.0500 | 0.3000 | - | - | - |" in lines
        assert f"| schematic | {tt} | -40 | 2 | 3.9000 | 0.0900 | - | - | - | - |" in lines
        assert f"| extracted | {tt} | 27 | 3.3 | - | 0.0700 | - | - | - | - |" in lines
        # schematic lines before extracted ones, colder before warmer
        assert lines.index(f"| schematic | {tt} | -40 | 2 | 3.9000 | 0.0900 | - | - | - | - |") < \
            lines.index(f"| schematic | {tt} | 27 | 3.3 | 5.0672 | 0.0500 | 0.3000 | - | - | - |") < \
            lines.index(f"| extracted | {tt} | 27 | 3.3 | - | 0.0700 | - | - | - | - |")


# ---- the stand-alone clock bench (flow.clock_figures) on synthetic runs ---------
from ifnano import bench_clock, bench_mc, clocks, targets, unmet  # noqa: E402

GAP12, GAP21 = 150e-9, 120e-9        # least non-overlap of each edge pair (synthetic)


def phase_figs(vdd, gap12=GAP12, gap21=GAP21):
    """Two periods of edges of both pairs; the least of each pair is the
    given gap (phi1b off -> phi2 on, phi2b off -> phi1 on), the others
    10 ns more."""
    T = 1e-5
    edges = []
    for k in range(2):
        t = k * T
        edges += [clocks.Edge("1>2", k, "phi1b", "phi2", t + 30e-9, t + 30e-9 + gap12 + 10e-9 * k),
                  clocks.Edge("1>2", k, "phi1", "phi2b", t + 25e-9, t + 25e-9 + gap12 + 10e-9),
                  clocks.Edge("2>1", k, "phi2b", "phi1", t + T / 2 + 30e-9,
                              t + T / 2 + 30e-9 + gap21 + 10e-9 * (1 - k)),
                  clocks.Edge("2>1", k, "phi2", "phi1b", t + T / 2 + 25e-9,
                              t + T / 2 + 25e-9 + gap21 + 10e-9)]
    return clocks.PhaseFigures(vdd, T, 0.0, 2 * T, tuple(edges))


def clock_result(pt, edge, gap12=GAP12, gap21=GAP21, idd=None, ratio=1.0, fo_error=None):
    """A decided run; with the first-order estimate (idd/ratio) on the
    10 ns edge, none on the 1 µs edge (the flow compares the 10 ns case)."""
    idd = (2.5e-9 * (1 + 0.01 * kit.ALL_PAIRS.index(pt.corner)) * (1 + 1e-3 * pt.temp_c)
           * (2.0 if edge > 100e-9 else 1.0)) if idd is None else idd
    fig = phase_figs(pt.vdd, gap12, gap21)
    fo = None
    if edge == bench_clock.EDGES[0] and fo_error is None:
        est = idd / ratio
        fo = bench_clock.FirstOrder(pt, est, {}, 100e3, est, 0.0)
    return bench_clock.ClockResult(pt, edge, Path("."), idd, idd * (1 + 1e-4), 1e-4, fig,
                                   clocks.overlap_gate(fig), clocks.target_met(fig), {}, {}, {},
                                   fo, fo_error)


def clock_results(points=None, edges=bench_clock.EDGES):
    return {(p, e): clock_result(p, e) for p in (points or bench_clock.grid(kit.CORNERS))
            for e in edges}


def clock_gates(res):
    fr = flow.FlowResult(Path("."))
    good = flow.clock_figures(res, fr)
    return fr, good


PT_CLK = bench.Point(kit.SLOW_HIGH_C, -40.0, 2.0)


def test_clock_figures_good_runs():
    res = clock_results()
    fr, good = clock_gates(res)
    assert good and fr.errors == [] and failing(fr) == []
    n = len(bench_clock.grid(kit.CORNERS))
    assert n == 27
    assert len([g for g in fr.checks if g.startswith("clock_overlap ")]) == 2 * n
    assert len([g for g in fr.checks if g.startswith("clock_current_vs_first_order ")]) == n
    count = lambda name: len([r for r in fr.reported if r["name"] == name])
    assert count("clock_driver_current_10ns_edge") == count("clock_driver_current_1us_edge") == n
    assert count("clock_nonoverlap_1_to_2") == count("clock_nonoverlap_2_to_1") == 2 * n
    # each figure is its own run's: the current, the edge, the least of the pair
    for r in fr.reported:
        if r["name"].startswith("clock_driver_current"):
            pt = bench.Point(next(c for c in kit.CORNERS if c.name == r["corner"]), r["temp_c"], r["vdd"])
            run = res[(pt, r["t_edge"])]
            assert r["value"] == run.idd and r["meas"] == run.idd_meas
            assert (r["t_edge"] < 100e-9) == r["name"].endswith("10ns_edge")
        if r["name"] == "clock_nonoverlap_1_to_2":
            assert r["value"] == pytest.approx(GAP12) and r["signals"] == "phi1b->phi2"
        if r["name"] == "clock_nonoverlap_2_to_1":
            assert r["value"] == pytest.approx(GAP21) and r["signals"] == "phi2b->phi1"


@pytest.mark.parametrize("edge", bench_clock.EDGES)
@pytest.mark.parametrize("pair,gap,ok", [("1>2", 0.0, False), ("1>2", -1e-12, False),
                                         ("1>2", 1e-12, True), ("2>1", 0.0, False),
                                         ("2>1", -5e-9, False), ("2>1", 1e-12, True)])
def test_clock_figures_one_run_overlaps(edge, pair, gap, ok):
    """One run's least non-overlap of one edge pair at, below or just above
    zero: that run's gate alone fails (a zero overlap fails)."""
    res = clock_results()
    res[(PT_CLK, edge)] = clock_result(PT_CLK, edge, **({"gap12": gap} if pair == "1>2" else {"gap21": gap}))
    fr, good = clock_gates(res)
    tag = f"clock_overlap {PT_CLK.tag} edge {edge:g}s"
    assert failing(fr) == ([] if ok else [tag]) and good == ok
    assert fr.checks[tag]["least_s"] == pytest.approx(gap)


def test_clock_figures_undecided_run_is_an_error():
    res = clock_results()
    res[(PT_CLK, bench_clock.EDGES[0])] = clocks.ClockUndecided("phi2 does not enter its active region")
    fr, good = clock_gates(res)
    assert not good and any(PT_CLK.tag in e and "phi2" in e for e in fr.errors)
    assert f"clock_overlap {PT_CLK.tag} edge {bench_clock.EDGES[0]:g}s" not in fr.checks
    assert failing(fr) == [] and not fr.ok


def test_clock_figures_nothing_run_is_not_good():
    fr, good = clock_gates({})
    assert not good and not fr.checks


LO, HI = bench_clock.FIRST_ORDER_BAND


@pytest.mark.parametrize("ratio,ok", [(LO * (1 - 1e-6), False), (LO * (1 + 1e-6), True),
                                      (HI * (1 - 1e-6), True), (HI * (1 + 1e-6), False),
                                      (2.0, False), (0.5, False)])
def test_clock_current_vs_first_order_band_each_side(ratio, ok):
    """The simulated current over the first-order estimate just inside and
    just past each end of the band, at one point; the others pass."""
    e = bench_clock.EDGES[0]
    res = clock_results()
    res[(PT_CLK, e)] = clock_result(PT_CLK, e, ratio=ratio)
    fr, good = clock_gates(res)
    tag = f"clock_current_vs_first_order {PT_CLK.tag} edge {e:g}s"
    assert failing(fr) == ([] if ok else [tag]) and good == ok
    c = fr.checks[tag]
    assert c["sim"] / c["estimate"] == pytest.approx(ratio, rel=1e-12)
    assert c["band"] == [LO, HI]


def test_clock_current_vs_first_order_missing_estimate_fails():
    """An estimate that could not be made (its error kept) fails the gate
    at that run only, and the bench is not good."""
    e = bench_clock.EDGES[0]
    res = clock_results()
    res[(PT_CLK, e)] = clock_result(PT_CLK, e, fo_error="MeasureError: op deck: no supply current")
    fr, good = clock_gates(res)
    tag = f"clock_current_vs_first_order {PT_CLK.tag} edge {e:g}s"
    assert failing(fr) == [tag] and not good
    assert math.isnan(fr.checks[tag]["estimate"]) and "op deck" in fr.checks[tag]["error"]


def test_clock_current_vs_first_order_silently_missing_estimate_fails():
    """A 10 ns run with neither an estimate nor the error why it is missing
    fails its first-order gate (found as a listed miss, then fixed)."""
    e = bench_clock.EDGES[0]
    res = clock_results()
    r = clock_result(PT_CLK, e)
    r.first_order = None
    res[(PT_CLK, e)] = r
    fr, good = clock_gates(res)
    assert not good


# ---- the phases inside the cell (flow.cell_clock_figures) -----------------------
BS = bench.BenchSettings()
TE = 2e-9          # the synthetic phases' edge time
DLY = 20e-9        # clk edge -> the outgoing phase's first signal at its threshold
LAG = 5e-9         # a phase's second signal lags its first


def phase_wave_arrays(vdd, gap12=GAP12, gap21=GAP21, plant=None, s=BS):
    """Piecewise-linear phases of the cell over the steady bench's run, each
    crossing its threshold (10 % of VDD on its conducting side) at a stated
    time: after clk rises at k·T, phi1 leaves active at k·T + DLY, phi1b
    LAG later, phi2 enters active gap12 after phi1b left, phi2b LAG after
    phi2; after clk falls, the same with the phases swapped (gap21). The
    least non-overlap of each pair is gap12 (phi1b -> phi2) and gap21
    (phi2b -> phi1). plant: {period: (gap12, gap21)} for single periods."""
    T, n = s.period, s.n_periods
    th = clocks.THRESHOLD
    # a signal's edge from its level to the other: it crosses the threshold
    # a fraction of TE into the edge, by side and direction
    frac = {("n", "fall"): 1 - th, ("n", "rise"): th, ("p", "rise"): 1 - th, ("p", "fall"): th}
    side = {"phi1": "n", "phi2": "n", "phi1b": "p", "phi2b": "p"}
    pts = {"phi1": [(0.0, vdd)], "phi1b": [(0.0, 0.0)], "phi2": [(0.0, 0.0)], "phi2b": [(0.0, vdd)]}

    def edge(sig, t_cross, to):
        lvl = pts[sig][-1][1]
        d = "rise" if to > lvl else "fall"
        t0 = t_cross - frac[(side[sig], d)] * TE
        assert t0 > pts[sig][-1][0]
        pts[sig] += [(t0, lvl), (t0 + TE, to)]

    for k in range(n):
        g12, g21 = (plant or {}).get(k, (gap12, gap21))
        for base, out, outb, inc, incb, g in ((k * T, "phi1", "phi1b", "phi2", "phi2b", g12),
                                              (k * T + T / 2, "phi2", "phi2b", "phi1", "phi1b", g21)):
            a = base + DLY
            edge(out, a, 0.0)
            edge(outb, a + LAG, vdd)
            edge(inc, a + LAG + g, vdd)
            edge(incb, a + 2 * LAG + g, 0.0)
    grid = sorted({t for v in pts.values() for t, _ in v} | {s.tstop})
    t = np.array(grid)
    return {"time": t, **{k: np.interp(t, *map(np.array, zip(*v))) for k, v in pts.items()}}


def write_wave(path, w, drop=()):
    cols = ["time"] + [f"v_{k}" for k in clocks.SIGNALS if k not in drop]
    data = np.column_stack([w["time"]] + [w[k] for k in clocks.SIGNALS if k not in drop])
    path.write_text(" ".join(cols) + "\n" + "\n".join(" ".join(f"{x:.15e}" for x in row)
                                                      for row in data) + "\n")
    return path


def cell_results(tmp_path, edit=None, points=None):
    """Steady-state results whose wave files hold synthetic phases."""
    res = results(points=points or flow.ci_points())
    files = {}
    for pt, r in res.items():
        if pt.vdd not in files:
            files[pt.vdd] = write_wave(tmp_path / f"wave_{pt.vdd:g}.txt", phase_wave_arrays(pt.vdd))
        r.extra["wave"] = files[pt.vdd]
    if edit:
        edit(res)
    return res


def cell_gates(res, view="schematic"):
    fr = flow.FlowResult(Path("."))
    flow.cell_clock_figures(res, view, fr)
    return fr


def test_cell_clock_figures_good(tmp_path):
    """The window the flow judges, its figures against the construction:
    the least of each edge pair, its signals, and the driver's current."""
    res = cell_results(tmp_path)
    for view in ("schematic", "extracted"):
        fr = cell_gates(res, view)
        assert fr.errors == [] and failing(fr) == []
        assert len(fr.checks) == 27 and all(n.startswith(f"cell_clock_overlap {view} ") for n in fr.checks)
        rep = lambda name: [r for r in fr.reported if r["name"] == name]
        assert len(rep("cell_nonoverlap_1_to_2")) == len(rep("cell_nonoverlap_2_to_1")) == 27
        for r in rep("cell_nonoverlap_1_to_2"):
            assert r["value"] == pytest.approx(GAP12, abs=1e-13) and r["signals"] == "phi1b->phi2"
            assert r["view"] == view
        for r in rep("cell_nonoverlap_2_to_1"):
            assert r["value"] == pytest.approx(GAP21, abs=1e-13) and r["signals"] == "phi2b->phi1"
        cur = rep("clock_driver_current_in_cell")
        assert len(cur) == 27
        for r in cur:
            pt = bench.Point(next(c for c in kit.CORNERS if c.name == r["corner"]), r["temp_c"], r["vdd"])
            assert r["value"] == res[pt].extra["idd_clock"]


def plant_point(tmp_path, pt, plant=None, drop=(), waves=None):
    def edit(res):
        w = waves if waves is not None else phase_wave_arrays(pt.vdd, plant=plant)
        res[pt].extra["wave"] = write_wave(tmp_path / f"planted_{pt.tag}.txt", w, drop)
    return edit


# the periods whose edges the flow judges: the window is n_avg - 1 whole
# periods [kT, (k+1)T] ending where the run ends, so it holds the edge pairs
# that follow the clk edges of the last n_avg - 1 periods
WINDOW_PERIODS = range(BS.n_periods - BS.n_avg + 1, BS.n_periods)


@pytest.mark.parametrize("pair", ["1>2", "2>1"])
@pytest.mark.parametrize("gap,ok", [(-20e-9, False), (-LAG, False), (-1e-12, False), (1e-12, True)])
def test_cell_clock_one_edge_overlap_at_one_point(tmp_path, pair, gap, ok):
    """One edge of one period inside the window made to overlap (or touch,
    or just not) at one point: that point's gate alone fails."""
    pt = bench.Point(kit.FAST_LOW_C, 125.0, 3.6)
    k = WINDOW_PERIODS[1]
    plant = {k: (gap, GAP21) if pair == "1>2" else (GAP12, gap)}
    fr = cell_gates(cell_results(tmp_path, plant_point(tmp_path, pt, plant)))
    tag = f"cell_clock_overlap schematic {pt.tag}"
    assert fr.errors == [] and failing(fr) == ([] if ok else [tag])
    assert fr.checks[tag]["least_s"] == pytest.approx(gap, abs=1e-13)
    name = f"cell_nonoverlap_{pair.replace('>', '_to_')}"
    got = [r["value"] for r in fr.reported if r["name"] == name and r["vdd"] == pt.vdd
           and r["corner"] == pt.corner.name and r["temp_c"] == pt.temp_c]
    assert got == [pytest.approx(gap, abs=1e-13)]


def test_cell_clock_slow_phase_entering_just_before_the_rising_edge(tmp_path):
    """Phase 1's lines entering their active region late in their half
    period, phi1b 100 ns before the next rising input edge (an extracted
    view's slow line): every period still holds each signal's entry and
    exit, the gate passes and the 2>1 figure is the planted gap. (With the
    window's boundaries an eighth of a period before the rising edges, as
    before, the flow could not decide this.)"""
    pt = bench.Point(kit.TYPICAL, 27.0, 3.3)
    T = BS.period
    g = T / 2 - DLY - 2 * LAG - 100e-9
    plant = {k: (GAP12, g) for k in range(BS.n_periods)}
    fr = cell_gates(cell_results(tmp_path, plant_point(tmp_path, pt, plant)))
    tag = f"cell_clock_overlap schematic {pt.tag}"
    assert fr.errors == [] and failing(fr) == [] and fr.checks[tag]["pass"]
    got = [r["value"] for r in fr.reported if r["name"] == "cell_nonoverlap_2_to_1"
           and r["vdd"] == pt.vdd and r["corner"] == pt.corner.name and r["temp_c"] == pt.temp_c]
    assert got == [pytest.approx(g, abs=1e-12)]


def test_cell_clock_overlap_outside_the_window_is_not_judged(tmp_path):
    pt = bench.Point(kit.TYPICAL, 27.0, 3.3)
    for k in (WINDOW_PERIODS[0] - 1,):
        fr = cell_gates(cell_results(tmp_path, plant_point(tmp_path, pt, {k: (-20e-9, GAP21)})))
        assert fr.errors == [] and failing(fr) == []


def test_cell_clock_missing_idd_clock_is_an_error(tmp_path):
    pt = bench.Point(kit.TYPICAL, -40.0, 2.0)

    def edit(res):
        del res[pt].extra["idd_clock"]
    fr = cell_gates(cell_results(tmp_path, edit))
    assert [e for e in fr.errors] == [f"schematic {pt.tag}: the clock driver's current was not read"]
    assert not fr.ok
    assert len([r for r in fr.reported if r["name"] == "clock_driver_current_in_cell"]) == 26


@pytest.mark.parametrize("how", ["stuck_phase", "no_column", "nan", "short_run"])
def test_cell_clock_undecided_phases_are_an_error(tmp_path, how):
    """Phases the analysis cannot decide (a signal that never switches, a
    column missing from the wave file, a NaN, a run that ends early): an
    error at that point, no gate and no figure made of it."""
    pt = bench.Point(kit.SLOW_HIGH_C, 125.0, 2.0)
    w = phase_wave_arrays(pt.vdd)
    drop = ()
    if how == "stuck_phase":
        w["phi2b"] = np.full_like(w["phi2b"], pt.vdd)
    elif how == "no_column":
        drop = ("phi2b",)
    elif how == "nan":
        w["phi1"][len(w["time"]) - 40] = np.nan
    else:
        keep = w["time"] <= BS.tstop - 3 * BS.period
        w = {k: v[keep] for k, v in w.items()}
    fr = cell_gates(cell_results(tmp_path, plant_point(tmp_path, pt, drop=drop, waves=w)))
    assert len(fr.errors) == 1 and pt.tag in fr.errors[0] and "phases" in fr.errors[0]
    assert f"cell_clock_overlap schematic {pt.tag}" not in fr.checks and len(fr.checks) == 26
    assert not [r for r in fr.reported if r["name"].startswith("cell_nonoverlap")
                and (r["corner"], r["temp_c"], r["vdd"]) == (pt.corner.name, pt.temp_c, pt.vdd)]
    assert not fr.ok


def test_cell_clock_failed_bench_point_is_left_to_the_bench(tmp_path):
    """A point the steady bench could not run is its error already: no
    second error, no gate."""
    pt = bench.Point(kit.TYPICAL, 27.0, 2.0)

    def edit(res):
        res[pt] = measure.MeasureError("planted: timed out")
    fr = cell_gates(cell_results(tmp_path, edit))
    assert fr.errors == [] and len(fr.checks) == 26


# ---- the Monte Carlo (flow.mc_figures) ------------------------------------------
def mc_result(decided=True, failed_check=None, rel=0.0123):
    seeds = tuple(range(1, 31))
    ir = bench_mc.Stats(30, 5.0e-9, rel * 5.0e-9, rel, 4.85e-9, 7, 5.16e-9, 12)
    ra = bench_mc.Stats(30, 1.70, 0.0051, 0.003, 1.69, 3, 1.71, 9)
    sm = bench_mc.Summary(seeds, decided, [] if decided else [(4, "not settled")],
                          ir if decided else None, ra if decided else None,
                          5.0e-9, 1.70, [] if decided else ["1 of 30 samples failed"])
    checks = {name: {"pass": name != failed_check, "sim": rel, "estimate": 0.011}
              for name in ("mc_sigma_vs_estimate", "mc_ratio_sigma_vs_estimate",
                           "mc_per_sample_prediction")} if decided else {}
    est = SimpleNamespace(total=0.011, ratio_total=0.0031) if decided else None
    return bench_mc.McResult(Path("."), sm, est, {}, checks, 1.0, None)


def mc_gates(mcr):
    fr = flow.FlowResult(Path("."))
    flow.mc_figures(mcr, fr)
    return fr


def test_mc_figures_decided():
    """The stretch row's figure is σ/μ of Iref (not σ, not the ratio's) at
    mos_tt/cap_typ, 27 °C, 3.3 V on the schematic, read back by the unmet
    list's reader; the cross-checks are gates; the MC is claimed."""
    mcr = mc_result()
    fr = mc_gates(mcr)
    f, = [x for x in fr.figures if x["row"] == "iref_mismatch"]
    assert f["value"] == mcr.summary.iref.rel == 0.0123
    assert (f["view"], f["corner"], f["temp_c"], f["vdd"]) == ("schematic", kit.TYPICAL.name, 27.0, 3.3)
    assert f["n"] == 30 and f["sigma"] == mcr.summary.iref.std and f["estimate"] == 0.011
    assert f["lo_seed"] == 7 and f["hi_seed"] == 12
    assert sorted(fr.checks) == ["mc mc_per_sample_prediction", "mc mc_ratio_sigma_vs_estimate",
                                 "mc mc_sigma_vs_estimate"] and failing(fr) == []
    assert {"bench_monte_carlo", "mc_30"} <= set(fr.built) and fr.errors == []
    got = unmet.parse_figures({"run": {"command": "x", "commit": "y"}, "figures": fr.figures,
                               "built": []}).figures
    assert [(g.row, g.value) for g in got] == [("iref_mismatch", 0.0123)]
    rep = {r["name"]: r["value"] for r in fr.reported}
    assert rep["mc_ratio_sigma_rel"] == mcr.summary.ratio.rel and rep["mc_iref_mean"] == 5.0e-9


@pytest.mark.parametrize("check", ["mc_sigma_vs_estimate", "mc_ratio_sigma_vs_estimate",
                                   "mc_per_sample_prediction"])
def test_mc_figures_failed_cross_check(check):
    """One cross-check failed: that gate fails, the MC is not claimed (the
    figure is still printed)."""
    fr = mc_gates(mc_result(failed_check=check))
    assert failing(fr) == [f"mc {check}"]
    assert "bench_monte_carlo" not in fr.built and "mc_30" not in fr.built
    assert not fr.ok


@pytest.mark.parametrize("mcr", [mc_result(decided=False), None,
                                 bench_mc.McError("planted: ngspice not found")],
                         ids=["undecided", "none", "exception"])
def test_mc_figures_undecided_is_an_error_and_builds_nothing(mcr):
    fr = mc_gates(mcr)
    assert len(fr.errors) == 1 and "Monte Carlo" in fr.errors[0]
    assert not fr.figures and not fr.built and not fr.checks


def test_mc_figures_decided_without_iref_figure_is_an_error():
    mcr = mc_result()
    mcr.summary.iref = None
    fr = mc_gates(mcr)
    assert fr.errors and not fr.figures and not fr.built


# ---- the recorded make-pvt run (flow.record) ------------------------------------
import subprocess  # noqa: E402

from ifnano import fingerprint  # noqa: E402



def head() -> str:
    """The repository's commit (a record test without git fails, never skips)."""
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=flow.REPO,
                          capture_output=True, text=True, check=True).stdout.strip()


def at_commit(commit):
    """A module's text at a commit, read by git here (not by flow.record)."""
    def read(name):
        return subprocess.run(["git", "show", f"{commit}:ifnano/{name}"], cwd=flow.REPO,
                              capture_output=True, text=True, check=True).stdout
    return read


def pvt_doc(command="python -m ifnano.flow --out build/pvt --jobs 8 --pvt", commit=None):
    commit = head() if commit is None else commit
    fr = gates(results())
    return {"run": {"command": command, "commit": commit}, "figures": fr.figures,
            "built": ["bench_steady_state", "corners_skewed"], "checks": fr.checks,
            "errors": [], "reported": fr.reported}


@pytest.fixture(scope="module")
def run_views(tmp_path_factory):
    """The two netlists a make pvt run writes beside its figures file."""
    d = tmp_path_factory.mktemp("views")
    return flow.write_views(PRM, d)


def run_folder(tmp_path, run_views, doc, drop=(), empty=()):
    d = tmp_path / "pvt"
    d.mkdir()
    for k in ("sim", "lvs"):
        p = d / run_views[k].name
        if k not in drop:
            p.write_text("" if k in empty else run_views[k].read_text())
    (d / "figures.json").write_text(json.dumps(doc))
    return d / "figures.json"


def test_record_writes_what_the_unmet_list_reads_back(tmp_path, run_views):
    """The record holds the run's command, commit, figures and claims as
    the unmet list reads them, and a fingerprint of each view computed
    from the run's netlists and the sources at the run's commit."""
    src = run_folder(tmp_path, run_views, pvt_doc())
    dest = tmp_path / "reports" / "pvt_figures.json"
    assert flow.record(src, dest) == 0
    a = unmet.parse_figures(json.loads(src.read_text()), "src")
    b = unmet.load_figures(dest)
    assert (b.command, b.commit, b.figures, b.built) == (a.command, a.commit, a.figures, a.built)
    assert len(b.figures) == len(pvt_doc()["figures"]) > 0
    want = fingerprint.fingerprints(run_views["sim"], run_views["lvs"], source=at_commit(head()))
    assert dict(b.fingerprints) == want and set(want) == {"schematic", "extracted", "layout"}
    assert set(json.loads(dest.read_text())) == {"run", "figures", "built"}


def test_record_names_the_commits_code_not_the_working_trees(tmp_path, run_views, monkeypatch):
    """A bench module edited in the working tree after the run: the record
    still carries the fingerprint of the run's commit; the same edit read
    as the run's code moves the schematic's and extracted view's hashes."""
    src = run_folder(tmp_path, run_views, pvt_doc())
    copy = tmp_path / "pkg"
    shutil.copytree(fingerprint.PKG, copy, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "bench.py").write_text((copy / "bench.py").read_text() + "\n_EDITED = 1\n")
    monkeypatch.setattr(fingerprint, "PKG", copy)
    assert flow.record(src, tmp_path / "rec.json") == 0
    got = dict(unmet.load_figures(tmp_path / "rec.json").fingerprints)
    fp = fingerprint.fingerprints(run_views["sim"], run_views["lvs"], source=at_commit(head()))
    assert got == fp
    edited = lambda n: at_commit(head())(n) + ("\n_EDITED = 1\n" if n == "bench.py" else "")
    moved = fingerprint.fingerprints(run_views["sim"], run_views["lvs"], source=edited)
    assert {v for v in fp if fp[v] != moved[v]} == {"schematic", "extracted"}


@pytest.mark.parametrize("kw,drop,empty,why", [
    ({"command": "python -m ifnano.flow --out build/flow --jobs 8"}, (), (), "not a make pvt run"),
    ({"command": "python -m ifnano.flow --out build/pvt"}, (), (), "not a make pvt run"),
    ({"command": "python -m ifnano.flow --out x --pvtx"}, (), (), "not a make pvt run"),
    ({"commit": "+changes"}, (), (), "uncommitted"),
    ({"commit": "unknown"}, (), (), "uncommitted"),
    ({"commit": "0000000"}, (), (), "git show"),
    ({}, ("sim",), (), "netlist"),
    ({}, ("lvs",), (), "netlist"),
    ({}, (), ("sim",), "netlist"),
], ids=["ci_run", "pvt_in_a_path", "pvtx", "dirty", "unknown", "no_such_commit", "no_sim",
        "no_lvs", "empty_sim"])
def test_record_refuses(tmp_path, capsys, run_views, kw, drop, empty, why):
    """A run that is not make pvt's, from a dirty or unknown tree, whose
    commit git cannot show, or without its netlists: no record, and no
    fingerprint of a view made up."""
    if kw.get("commit") == "+changes":
        kw = {"commit": head() + "+changes"}
    src = run_folder(tmp_path, run_views, pvt_doc(**kw), drop, empty)
    dest = tmp_path / "pvt_figures.json"
    assert flow.record(src, dest) == 1
    assert why in capsys.readouterr().err and not dest.exists()


@pytest.mark.parametrize("garble", ["no_run", "bad_fp", "bad_row", "nan"])
def test_record_garbled_file_raises(tmp_path, run_views, garble):
    doc = pvt_doc()
    if garble == "no_run":
        del doc["run"]
    elif garble == "bad_fp":
        doc["run"]["fingerprint"] = {"schematic": ""}
    elif garble == "bad_row":
        doc["figures"][0]["row"] = "nokit_row"
    src = run_folder(tmp_path, run_views, doc)
    if garble == "nan":
        src.write_text(src.read_text().replace('"value": ', '"value": NaN, "x": ', 1))
    dest = tmp_path / "pvt_figures.json"
    with pytest.raises((unmet.InputError, ValueError, KeyError)):
        flow.record(src, dest)
    assert not dest.exists()


def test_record_by_the_command_line(tmp_path, run_views):
    src = run_folder(tmp_path, run_views, pvt_doc())
    dest = tmp_path / "rec.json"
    assert flow.main(["--record", str(src), str(dest)]) == 0 and dest.is_file()
    d2 = tmp_path / "second"
    d2.mkdir()
    src2 = run_folder(d2, run_views, pvt_doc(commit=head() + "+changes"))
    assert flow.main(["--record", str(src2), str(tmp_path / "rec2.json")]) == 1
    assert not (tmp_path / "rec2.json").exists()


# ---- the printed targets (flow.reported_lines) ----------------------------------
def rep(name, value, corner=kit.TYPICAL.name, view="schematic", temp=27.0, vdd=3.3, unit="A"):
    return {"name": name, "unit": unit, "view": view, "corner": corner, "temp_c": temp,
            "vdd": vdd, "value": value}


def target_line(lines, key):
    tg = targets.TARGETS_BY_KEY[key]
    got = [x for x in lines if x.startswith(f"target {tg.text}")]
    assert len(got) >= 1, lines
    return got


@pytest.mark.parametrize("order", [1, -1])
def test_target_nonoverlap_is_the_least_in_both_orders(order):
    gaps = [rep("clock_nonoverlap_1_to_2", 80e-9, unit="s"),
            rep("cell_nonoverlap_2_to_1", 61e-9, corner=kit.SLOW_HIGH_C.name, temp=-40.0,
                vdd=2.0, view="extracted", unit="s"),
            rep("clock_nonoverlap_2_to_1", 95e-9, unit="s")][::order]
    line, = target_line(flow.reported_lines(gaps, []), "clock_nonoverlap")
    assert "least 61.00 ns (cell_nonoverlap_2_to_1, extracted mos_ss/cap_wcs -40C 2V): met" in line
    # the general lines too: least first, greatest second
    gen = [x for x in flow.reported_lines(gaps, []) if x.startswith("reported clock_nonoverlap_1_to_2")]
    assert gen and "least 8e-08 s" in gen[0]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("least,ok", [(50e-9, True), (49.99e-9, False)])
def test_target_nonoverlap_each_side(order, least, ok):
    gaps = [rep("cell_nonoverlap_1_to_2", 120e-9, unit="s"),
            rep("cell_nonoverlap_1_to_2", least, temp=125.0, unit="s")][::order]
    line, = target_line(flow.reported_lines(gaps, []), "clock_nonoverlap")
    assert line.endswith(": met" if ok else ": missed")
    assert f"least {least * 1e9:.2f} ns" in line and "125C" in line


def sfig(value, corner=kit.TYPICAL.name, view="schematic"):
    return {"row": "supply_current", "view": view, "corner": corner, "temp_c": 27.0,
            "vdd": 3.3, "value": value}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("hi,ok", [(20e-9, True), (20.001e-9, False)])
def test_target_supply_is_the_greatest_in_both_orders(order, hi, ok):
    figs = [sfig(15e-9), sfig(hi, corner=kit.FAST_LOW_C.name, view="extracted"),
            sfig(17e-9, corner=kit.SLOW_HIGH_C.name)][::order]
    line, = target_line(flow.reported_lines([], figs), "supply_current_total")
    assert f"greatest {hi * 1e9:.3f} nA (extracted mos_ff/cap_bcs)" in line
    assert line.endswith(": met" if ok else ": missed")


@pytest.mark.parametrize("value,ok", [(3e-9, True), (3.0001e-9, False)])
def test_target_clock_driver_current_each_side(value, ok):
    """At the typical corner, 27 °C, 3.3 V only, for the stand-alone bench's
    10 ns edge and the driver inside the cell, each view."""
    rp = [rep("clock_driver_current_10ns_edge", value),
          rep("clock_driver_current_in_cell", 2.5e-9, view="extracted"),
          rep("clock_driver_current_in_cell", 9e-9, temp=125.0),          # another point
          rep("clock_driver_current_1us_edge", 9e-9)]                     # another edge
    lines = target_line(flow.reported_lines(rp, []), "clock_driver_current")
    assert len(lines) == 2
    mine = next(x for x in lines if "clock_driver_current_10ns_edge schematic" in x)
    assert f"{value * 1e9:.3f} nA" in mine and mine.endswith(": met" if ok else ": missed")
    assert next(x for x in lines if "in_cell extracted" in x).endswith("2.500 nA: met")


def test_targets_are_the_statements_text():
    """The targets the lines print (ours; the specification's limits stay
    in ifnano.spec)."""
    T = targets.TARGETS_BY_KEY
    assert (T["clock_driver_current"].lo, T["clock_driver_current"].hi) == (None, 3e-9)
    assert (T["clock_nonoverlap"].lo, T["clock_nonoverlap"].hi) == (50e-9, None)
    assert (T["supply_current_total"].lo, T["supply_current_total"].hi) == (None, 20e-9)
    assert (T["iref_mismatch"].lo, T["iref_mismatch"].hi) == (None, 1.5e-2)
    assert "supply_current_blocks_1_2" not in T


def test_unreduced_run_that_fails_is_an_error(tmp_path):
    """The steady run on the unreduced R/C netlist (flow.unreduced_run)
    that raised: an error line, nothing reported, the run not a pass."""
    from concurrent.futures import Future
    fut = Future()
    fut.set_exception(measure.MeasureError("planted: the run stopped at 0.2 ms"))
    fr = flow.FlowResult(tmp_path)
    flow.unreduced_figures(fut, fr)
    assert len(fr.errors) == 1 and "unreduced R/C netlist" in fr.errors[0]
    assert "planted" in fr.errors[0] and fr.reported == [] and not fr.ok
