"""The flow's cross-check gates on synthetic bench results: each side of each
limit, just inside and just past, with one corner failing among passing ones."""
import math
import re
from pathlib import Path

import pytest

from ifnano import bench, flow, kit, measure, ptat_ref, sizing

PRM = ptat_ref.PtatRefParams()
# The cap corners' factors from the kit's cornerCAP library
# (tests/test_spec.py compares kit.cap_corner_factor with the file).
CAP = {c: kit.cap_corner_factor(c) for c in kit.CAP_SECTIONS}
# The supply current over Iref from the branches: M3, M4, M5 (3 x Iref) and
# the error amplifier's tail, a quarter of M1's (W/L 1/4 against 4/4),
# drawn twice from the supply.
BRANCHES = 3.0 + 2 * 0.25


def eq(corner):
    return sizing.iref_equation(27.0, 100e3, PRM.core.c1 * CAP[corner.cap], PRM.core.p)


def ideal_iref(pt):
    """An ideal PTAT core: the equation's current scaled with T."""
    return eq(pt.corner) * (pt.temp_c + 273.15) / 300.15


def results(edit=None):
    res = {}
    for pt in flow.schematic_points():
        i = ideal_iref(pt)
        r = bench.Result(pt, Path("."), i, i, BRANCHES * i, 0.1, 0.0)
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
    assert len([n for n in fr.checks if n.startswith("ratio_vs")]) == 3 * len(kit.ALL_PAIRS)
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
    assert len([n for n in failing(fr) if n.startswith("ratio_vs")]) == 3 * len(kit.ALL_PAIRS)
    assert all(f["value"] < 1 for f in fr.figures if f["row"] == "ptat_ratio")


def test_branches_from_the_sizes():
    """flow.idd_branches against the sum written out here (BRANCHES)."""
    assert flow.idd_branches(PRM) == pytest.approx(BRANCHES, rel=1e-12)


@pytest.mark.parametrize("k,ok", [(BRANCHES * 0.8999, False), (BRANCHES * 0.9001, True),
                                  (BRANCHES * 1.0999, True), (BRANCHES * 1.1001, False)])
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
    assert {p.corner.name for p in flow.ci_points()} == set(spec.CORNERS)
    assert len(flow.ci_points()) == 27
    # every MOS/cap pair on the schematic (the binding rows' "all corners")
    assert {p.corner.name for p in flow.schematic_points()} == set(spec.ALL_CORNERS)
    assert len(flow.schematic_points()) == 135
    assert len(flow.step_points(kit.ALL_PAIRS)) == 45
    assert {p.vdd for p in flow.step_points(kit.ALL_PAIRS)} == {3.3}
    # Extraction corners: klayout-pex runs at the kit's one RC setting; the
    # statement names no extraction corners; the extracted netlist runs at
    # the 27 points of the three corners in CI (tests/test_flow.py counts
    # them in the flow's run) and at every pair with --pvt.


# ---- independent runs (ifnano.crosscheck) on synthetic figures ----------------
from ifnano import crosscheck, spec  # noqa: E402

CORNER_NAMES = [c.name for c in kit.CORNERS]


def model(pt):
    """A synthetic core whose figures spread over the grid: Iref PTAT with a
    temperature-dependent supply slope, ripple moving with T and VDD."""
    a = 0.02 + 1e-4 * (pt.temp_c - 27.0)              # per volt
    iref = ideal_iref(pt) * (1 + a * (pt.vdd - 3.3))
    ripple = 0.10 + 2e-4 * pt.temp_c + 5e-3 * (pt.vdd - 2.0)
    return iref, ripple, BRANCHES * iref


def flow_results(edit=None):
    res = {}
    for pt in flow.schematic_points():
        i, rp, idd = model(pt)
        r = bench.Result(pt, Path("."), i, i, idd, rp, 0.0)
        if edit:
            edit(pt, r)
        res[pt] = r
    return res


def indep_results(edit=None):
    res = {}
    for pt in flow.schematic_points():
        i, rp, idd = model(pt)
        r = crosscheck.PointResult(pt, i, i, rp * i, idd, 1.5e-3)
        if edit:
            edit(pt, r)
        res[pt] = r
    return res


def verdicts(fres=None, ires=None, fig_edit=None, worst_of=None):
    fr = gates(fres or flow_results())
    if fig_edit:
        for f in fr.figures:
            fig_edit(f)
    return crosscheck.compare(fr.figures, crosscheck.figures(ires or indep_results()),
                              "schematic", worst_of=worst_of)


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
    for row, (rel, ab) in crosscheck.TOL.items():
        assert rel <= 0.05, row
        # the absolute term is a small part of the row's limit
        lo, hi = crosscheck.LIMITS[row]
        assert ab <= 0.05 * hi, row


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


def indep_log(iref=5e-9, prev=None, pp=0.7e-9, vdd=-15e-9, t_end=None):
    t_end = IS.n_periods * 1e-5 if t_end is None else t_end
    return (f"x_iref = {iref:.9e}\nx_prev = {iref if prev is None else prev:.9e}\n"
            f"x_pp = {pp:.9e}\nx_vdd = {vdd:.9e}\nx_tend = {t_end:.9e}\n")


def test_indep_read_point_good():
    r = crosscheck.read_point(PT_NOM, indep_log())
    assert (r.iref, r.pp, r.idd) == (5e-9, 0.7e-9, 15e-9)


PT_NOM = bench.Point(kit.TYPICAL, 27.0, 3.3)


@pytest.mark.parametrize("log,exc", [
    (indep_log(t_end=1.4e-3), "stopped"),               # .meas clips a short run
    (indep_log(prev=5e-9 * (1 + 2.01e-3)), "differ"),   # just past the drift, rising
    (indep_log(prev=5e-9 * (1 - 2.01e-3)), "differ"),   # falling
    (indep_log(iref=-5e-9), "not positive"),
    (indep_log().replace("x_pp", "x_qq"), "x_pp"),
    ("", "x_iref"),
])
def test_indep_read_point_undecided_fails(log, exc):
    with pytest.raises(measure.MeasureError, match=re.escape(exc)):
        crosscheck.read_point(PT_NOM, log)


@pytest.mark.parametrize("prev", [5e-9 * (1 + 1.99e-3), 5e-9 * (1 - 1.99e-3)])
def test_indep_read_point_drift_just_inside(prev):
    crosscheck.read_point(PT_NOM, indep_log(prev=prev))


def test_indep_deck_is_another_method_and_step_on_the_same_circuit(tmp_path):
    pt = bench.Point(kit.SLOW_HIGH_C, -40.0, 2.0)
    view = bench.schematic_view(tmp_path / "dut.sp")
    d = crosscheck.deck_text(view, pt)
    b = bench.deck_text(view, pt, bench.BenchSettings())
    assert ".options method=gear reltol=0.0001" in d
    assert re.search(r"^tran 1e-07 0\.0015 0 1e-07$", d, re.M)     # T/100, 1.5 ms
    assert "method" not in b and re.search(r"^tran 5e-07 ", b, re.M)
    assert ".temp -40" in d and "vdd vdd 0 2" in d
    assert re.search(r"^\.lib '.*cornerMOShv\.lib' mos_ss$", d, re.M)
    assert re.search(r"^\.lib '.*cornerCAP\.lib' cap_wcs$", d, re.M)
    # the same starting state and the same clocks as the bench
    ic = lambda text: sorted(re.search(r"^\.ic (.*)$", text, re.M).group(1).split())
    assert ic(d) == ic(b)
    pulses = lambda text: {m.group(1): [float(x) for x in m.group(2).split()] for m in
                           re.finditer(r"^v(phi\w+) \w+ 0 PULSE\((.*)\)$", text, re.M)}
    pd, pb = pulses(d), pulses(b)
    assert set(pd) == set(pb) == {"phi1", "phi1b", "phi2", "phi2b"}
    for k in pd:
        assert pd[k] == pytest.approx(pb[k], rel=1e-6)
    for m in ("avg i(viref)", "pp i(viref)", "avg i(vdd)"):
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
    """IDD/Iref equal to either limit passes (Iref a power of two, so that
    the quotient is the limit exactly); the next float past it fails."""
    lims = (BRANCHES * (1 - flow.IDD_VS_BRANCHES), BRANCHES * (1 + flow.IDD_VS_BRANCHES))
    k = lims[side]
    away = -1.0 if side == 0 else 10.0
    for kk, ok in ((k, True), (math.nextafter(k, away), False)):
        def edit(pt, r):
            if pt.corner == kit.TYPICAL and (pt.temp_c, pt.vdd) == NOM:
                r.iref = 2.0 ** -28
                r.idd = kk * r.iref
        c = gates(results(edit)).checks["idd_vs_branches schematic mos_tt/cap_typ"]
        assert c["ratio"] == kk and c["pass"] == ok


def test_supply_current_figure_is_the_measured_idd():
    """The figure is the bench's IDD, not a multiple of Iref."""
    def edit(pt, r):
        r.idd = (3.4 + 0.1 * kit.ALL_PAIRS.index(pt.corner) / 15) * r.iref
    res = results(edit)
    fr = gates(res)
    got = {f["corner"]: f["value"] for f in fr.figures if f["row"] == "supply_current"}
    assert got == {c.name: res[bench.Point(c, 27.0, 3.3)].idd for c in kit.ALL_PAIRS}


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


@pytest.mark.parametrize("fail", [False, True])
def test_flow_claims_the_bench_only_when_every_point_decided(tmp_path, monkeypatch, fail):
    """flow.run without the layout, the bench and the independent runs
    replaced by synthetic results: one undecided point and the flow claims
    neither the bench nor its corner sets, and the run is not a pass."""
    from ifnano import bench_ac, bench_startup, bench_steps
    res = flow_results()
    bad = bench.Point(kit.SLOW_HIGH_C, 125.0, 2.0)
    if fail:
        res[bad] = measure.NotSettled("planted: not settled", 1e-9)
    su = {pt: bench_startup.StartupResult(pt, Path("."), True, 30, 0.3e-3, 0.3e-3, r.iref, r.idd,
                                          1e-15, 1e-14) for pt, r in flow_results().items()}
    st = {pt: bench_steps.StepResult(pt, Path("."), [
              bench_steps.Plateau(3.3, 5e-9, 0.0, None, None, None),
              bench_steps.Plateau(2.0, 5e-9, 0.0, 25, 0.25e-3, 0.25e-3),
              bench_steps.Plateau(3.6, 5e-9, 0.0, 27, 0.27e-3, 0.27e-3)])
          for pt in flow.step_points(kit.ALL_PAIRS)}
    ac = {pt: bench_ac.AcResult(pt, Path("."), 1900.0, 63.0, 60.0, 5e-9, 1950.0)
          for pt in bench_ac.grid(kit.CORNERS)}
    monkeypatch.setattr(bench, "run_points", lambda *a, **k: res)
    monkeypatch.setattr(bench_startup, "run_points", lambda *a, **k: su)
    monkeypatch.setattr(bench_steps, "run_points", lambda *a, **k: st)
    monkeypatch.setattr(bench_ac, "run_points", lambda *a, **k: ac)
    monkeypatch.setattr(crosscheck, "run_points", lambda *a, **k: indep_results())
    fr = flow.run(tmp_path, jobs=1, with_layout=False)
    claims = {"bench_steady_state", "corners_typ_extremes", "corners_skewed", "supplies",
              "temperatures", "meas_crosscheck", "ptat_ideal_vt_check"}
    assert (claims & set(fr.built)) == (set() if fail else claims)
    assert {"bench_startup", "bench_supply_step"} <= set(fr.built)
    if fail:
        assert any(bad.tag in e for e in fr.errors) and not fr.ok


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
