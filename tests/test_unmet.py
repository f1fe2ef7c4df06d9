"""The unmet list and the registry of met binding rows (ifnano/unmet.py).

Inputs are the synthetic figures, faults and registry files in
tests/cases/unmet/; cases just past and just inside each limit are made from
all_met.json by changing one or all figures of a row to a value computed
from the specification's own limit.
"""
from __future__ import annotations

import copy
import dataclasses
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from ifnano import spec, unmet

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "unmet"
ALL_MET = json.loads((CASES / "all_met.json").read_text(encoding="utf-8"))


def cli(*args):
    return subprocess.run([sys.executable, "-m", "ifnano.unmet", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def status(obj, key):
    return unmet.assess_row(spec.row(key), unmet.parse_figures(obj))


def past_inside(r, side):
    """(just past, just inside) the row's limit on one side."""
    if side == "lo":
        past = r.lo if r.lo_strict else math.nextafter(r.lo, -math.inf)
        inside = math.nextafter(r.lo, math.inf) if r.lo_strict else r.lo
    else:
        past = r.hi if r.hi_strict else math.nextafter(r.hi, math.inf)
        inside = math.nextafter(r.hi, -math.inf) if r.hi_strict else r.hi
    return past, inside


SIDES = [(r.key, s) for r in spec.ROWS for s in ("lo", "hi")
         if getattr(r, s) is not None]


def set_value(obj, key, value, where=None):
    """Copy of obj with the row's figures (or the one at `where`) set."""
    o = copy.deepcopy(obj)
    n = 0
    for f in o["figures"]:
        if f["row"] == key and (where is None or all(f[k] == v for k, v in where.items())):
            f["value"] = value
            n += 1
    assert n >= 1 and (where is None or n == 1)
    return o


# ---------------------------------------------------------------- all met
def test_all_met_case_meets_every_row():
    figs = unmet.parse_figures(ALL_MET)
    for r in spec.ROWS:
        st = unmet.assess_row(r, figs)
        assert st.met, (r.key, st)
        assert len(st.figures) == len(r.coverage)


def test_all_met_cli_prints_no_row(tmp_path):
    p = cli("--figures", CASES / "all_met.json", "--faults",
            CASES / "faults_all_caught.json")
    assert p.returncode == 0, p.stderr
    assert "UNMET" not in p.stdout and "NOT " not in p.stdout
    assert "binding rows met 6 of 6" in p.stdout
    assert "met: " + ", ".join(r.key for r in spec.ROWS) in p.stdout


def test_without_faults_file_every_fault_is_listed():
    p = cli("--figures", CASES / "all_met.json")
    assert p.returncode == 0, p.stderr
    for f in spec.FAULTS:
        assert f"NOT CAUGHT fault {f.key}:" in p.stdout
    assert "not run: no faults file given" in p.stdout


def test_nothing_measured_lists_everything():
    p = cli("--figures", CASES / "nothing_measured.json")
    assert p.returncode == 0, p.stderr
    for r in spec.ROWS:
        assert f"UNMET {r.kind} {r.key}: {r.text}" in p.stdout
    assert p.stdout.count("not measured: no figure for this row") == len(spec.ROWS)
    for i in spec.BUILDABLE:
        assert f"NOT BUILT {i.kind} {i.key}:" in p.stdout
    assert "met: none" in p.stdout


def test_example_output():
    p = cli("--figures", CASES / "example_partial.json")
    assert p.returncode == 0, p.stderr
    out = p.stdout
    assert ("worst 6.4 nA at schematic mos_ff/cap_bcs 27 °C 3.3 V; best 5.2 nA "
            "at schematic mos_tt/cap_typ 27 °C 3.3 V (3 figures)") in out
    assert ("fails (the specification's limit: 4.0 to 6.0 nA) at 2 of 3 "
            "figures: 6.4 nA at schematic mos_ff/cap_bcs 27 °C 3.3 V; 3.7 nA "
            "at schematic mos_ss/cap_wcs 27 °C 3.3 V") in out
    assert "coverage missing: no extracted figures (3 points needed)" in out
    assert "coverage missing: 2 of 3 schematic points" in out
    assert "requires, not built: error_amplifier" in out
    assert "NOT BUILT block startup:" in out
    assert "NOT BUILT script sizing_script" not in out


# ------------------------------------------------- each side of each limit
@pytest.mark.parametrize("key,side", SIDES, ids=[f"{k}-{s}" for k, s in SIDES])
def test_all_figures_just_past_fail_just_inside_pass(key, side):
    r = spec.row(key)
    past, inside = past_inside(r, side)
    st = status(set_value(ALL_MET, key, past), key)
    assert not st.met and len(st.failing) == len(st.figures)
    st = status(set_value(ALL_MET, key, inside), key)
    assert st.met, st


def _single_points():
    """For each row, side and item (each corner, temperature, supply): one
    coverage point carrying that item, preferring the extracted view."""
    out = []
    for r in spec.ROWS:
        pts = sorted(r.coverage, key=lambda p: p.view != "extracted")
        items = []
        for axis in ("corner", "temp_c", "vdd"):
            for v in dict.fromkeys(getattr(p, axis) for p in pts):
                p = next(p for p in pts if getattr(p, axis) == v)
                if p not in items:
                    items.append(p)
        for side in ("lo", "hi"):
            if getattr(r, side) is None:
                continue
            for p in items:
                out.append((r.key, side, p))
    return out


SINGLE = _single_points()


@pytest.mark.parametrize("key,side,point", SINGLE,
                         ids=[f"{k}-{s}-{p.view}-{p.corner}-{p.temp_c}-{p.vdd}"
                              for k, s, p in SINGLE])
def test_one_item_fails_among_passing(key, side, point):
    r = spec.row(key)
    past, inside = past_inside(r, side)
    where = {"view": point.view, "corner": point.corner,
             "temp_c": point.temp_c, "vdd": point.vdd}
    st = status(set_value(ALL_MET, key, past, where), key)
    assert not st.met
    assert [f.point for f in st.failing] == [point]
    assert st.worst.point == point and st.worst.value == past
    text = "\n".join(unmet.row_lines(st))
    assert f"at 1 of {len(r.coverage)} figures: " in text
    assert unmet.fmt_point(r, point) in text.split("fails")[1]
    st = status(set_value(ALL_MET, key, inside, where), key)
    assert st.met


def test_one_corner_fails_file():
    p = cli("--figures", CASES / "one_corner_fails.json")
    assert p.returncode == 0, p.stderr
    assert "UNMET binding iref_27c_3v3" in p.stdout
    assert ("at 1 of 6 figures: 3.9 nA at extracted mos_ss/cap_wcs 27 °C "
            "3.3 V") in p.stdout
    assert p.stdout.count("UNMET") == 1


def test_just_past_shows_every_digit():
    r = spec.row("iref_27c_3v3")
    past = math.nextafter(r.hi, math.inf)
    assert unmet.fmt_value(r, past) != unmet.fmt_value(r, r.hi)
    assert unmet.fmt_value(r, r.hi) == "6 nA"
    assert unmet.fmt_value(r, past) == f"6 nA ({past!r} A)"


# ---------------------------------------------------- the other verdict terms
@pytest.mark.parametrize("key", [r.key for r in spec.ROWS])
def test_one_coverage_point_missing(key):
    r = spec.row(key)
    o = copy.deepcopy(ALL_MET)
    idx = max(i for i, f in enumerate(o["figures"]) if f["row"] == key)
    gone = o["figures"].pop(idx)
    st = status(o, key)
    assert not st.met and not st.failing
    assert len(st.missing) == 1
    assert st.missing[0] == spec.Point(gone["view"], gone["corner"],
                                       gone["temp_c"], gone["vdd"])
    text = "\n".join(unmet.row_lines(st))
    if len(r.coverage) == 1:
        assert "not measured" in text and "coverage needed: 1 point" in text
    else:
        assert "coverage missing" in text


def test_whole_view_missing():
    o = copy.deepcopy(ALL_MET)
    o["figures"] = [f for f in o["figures"] if f["view"] != "extracted"]
    figs = unmet.parse_figures(o)
    for r in spec.ROWS:
        st = unmet.assess_row(r, figs)
        assert st.met == ("extracted" not in r.views), r.key
    st = unmet.assess_row(spec.row("ripple"), figs)
    assert "coverage missing: no extracted figures (27 points needed)" in \
        "\n".join(unmet.row_lines(st))


@pytest.mark.parametrize("key", [r.key for r in spec.ROWS])
def test_not_measured(key):
    o = copy.deepcopy(ALL_MET)
    o["figures"] = [f for f in o["figures"] if f["row"] != key]
    figs = unmet.parse_figures(o)
    st = unmet.assess_row(spec.row(key), figs)
    assert not st.met and st.worst is None
    assert "not measured" in "\n".join(unmet.row_lines(st))
    for r in spec.ROWS:
        if r.key != key:
            assert unmet.assess_row(r, figs).met


@pytest.mark.parametrize("item", sorted({k for r in spec.ROWS for k in r.requires}))
def test_required_item_not_built(item):
    o = copy.deepcopy(ALL_MET)
    o["built"].remove(item)
    figs = unmet.parse_figures(o)
    for r in spec.ROWS:
        st = unmet.assess_row(r, figs)
        assert st.met == (item not in r.requires), r.key
        if item in r.requires:
            assert st.not_built == (item,)
    items = unmet.assess_items(figs, None)
    assert [i.item.key for i in items if not i.done and i.item.kind != "fault"] == [item]


def test_every_requirement_named_by_brief_is_a_term():
    o = copy.deepcopy(ALL_MET)
    for item in ("startup", "clock_driver"):
        o2 = copy.deepcopy(o)
        o2["built"].remove(item)
        assert not status(o2, "supply_current").met
    o["built"].remove("ripple_filter")
    assert not status(o, "ripple").met


# ------------------------------------------------------- worst and best
def _figs(key, values, **where):
    r = spec.row(key)
    pts = r.coverage[:len(values)]
    return [unmet.Figure(key, p.view, p.corner, p.temp_c, p.vdd, v)
            for p, v in zip(pts, values)]


@pytest.mark.parametrize("values,worst,best", [
    ((4.5e-9, 5.8e-9), 5.8e-9, 4.5e-9),    # both inside: nearest the hi limit
    ((4.2e-9, 5.5e-9), 4.2e-9, 5.5e-9),    # both inside: nearest the lo limit
    ((3.0e-9, 6.5e-9), 3.0e-9, 6.5e-9),    # both outside: furthest below
    ((3.8e-9, 7.0e-9), 7.0e-9, 3.8e-9),    # both outside: furthest above
    ((3.9e-9, 5.0e-9), 3.9e-9, 5.0e-9),
    ((5.0e-9, 6.1e-9), 6.1e-9, 5.0e-9),
])
@pytest.mark.parametrize("order", ["as_given", "reversed"])
def test_worst_two_sided_both_orders(values, worst, best, order):
    r = spec.row("iref_27c_3v3")
    vals = values if order == "as_given" else tuple(reversed(values))
    figs = _figs(r.key, vals)
    assert unmet.worst_figure(r, figs).value == worst
    assert unmet.best_figure(r, figs).value == best


@pytest.mark.parametrize("order", ["as_given", "reversed"])
def test_worst_hi_only_is_greatest(order):
    r = spec.row("ripple")
    vals = (0.010, 0.015, 0.004)
    vals = vals if order == "as_given" else tuple(reversed(vals))
    figs = _figs(r.key, vals)
    assert unmet.worst_figure(r, figs).value == 0.015
    assert unmet.best_figure(r, figs).value == 0.004


@pytest.mark.parametrize("order", ["as_given", "reversed"])
def test_worst_lo_only_is_least(order):
    # No row of the statement has a lower limit alone: a copy of the Iref
    # row with its upper limit opened stands in for one.
    r = dataclasses.replace(spec.row("iref_27c_3v3"), hi=None)
    vals = (4.5e-9, 5.8e-9, 9.0e-9)
    vals = vals if order == "as_given" else tuple(reversed(vals))
    figs = _figs("iref_27c_3v3", vals)
    assert unmet.worst_figure(r, figs).value == 4.5e-9
    assert unmet.best_figure(r, figs).value == 9.0e-9


@pytest.mark.parametrize("order", ["as_given", "reversed"])
def test_worst_reported_through_assess(order):
    o = copy.deepcopy(ALL_MET)
    vals = [5.9e-9, 4.05e-9]          # 0.1 nA from hi, 0.05 nA from lo
    if order == "reversed":
        vals.reverse()
    it = iter(vals)
    for f in o["figures"]:
        if f["row"] == "iref_27c_3v3" and f["view"] == "schematic" and \
                f["corner"] in ("mos_ss/cap_wcs", "mos_ff/cap_bcs"):
            f["value"] = next(it)
    st = status(o, "iref_27c_3v3")
    assert st.met
    assert st.worst.value == 4.05e-9
    assert st.best.value == 5.0e-9


# ------------------------------------------------------------------ faults
def test_all_faults_caught():
    figs = unmet.parse_figures(ALL_MET)
    faults = unmet.load_faults(CASES / "faults_all_caught.json")
    assert all(i.done for i in unmet.assess_items(figs, faults))


@pytest.mark.parametrize("name,key,why", [
    ("faults_one_missing.json", "lvs_damage_ports", "not in the faults file"),
    ("faults_wrong_check.json", "fault_c1_short", "caught by drc, but"),
    ("faults_not_caught.json", "fault_cmim_spacing", "not caught by drc"),
])
def test_one_fault_not_caught(name, key, why):
    figs = unmet.parse_figures(ALL_MET)
    items = unmet.assess_items(figs, unmet.load_faults(CASES / name))
    bad = [i for i in items if not i.done]
    assert [i.item.key for i in bad] == [key]
    assert why in bad[0].why
    p = cli("--figures", CASES / "all_met.json", "--faults", CASES / name)
    assert p.returncode == 0, p.stderr
    assert f"NOT CAUGHT fault {key}:" in p.stdout


@pytest.mark.parametrize("name", ["faults_garbled.json", "faults_unknown.json",
                                  "faults_bad_entry.json", "faults_empty.json",
                                  "no_such_faults.json"])
def test_bad_faults_file_cannot_judge(name):
    p = cli("--figures", CASES / "all_met.json", "--faults", CASES / name)
    assert p.returncode == 2
    assert "cannot judge" in p.stderr and p.stdout == ""


# ----------------------------------------------------- inputs that can't judge
BAD_FIGURES = ["no_such_file.json", "empty.json", "garbled.json",
               "not_object.json", "no_built.json", "no_run.json",
               "figures_not_list.json", "unknown_row.json",
               "malformed_value.json", "nan_value.json", "bool_value.json",
               "bad_corner.json", "wrong_axis.json", "out_of_conditions.json",
               "negative_magnitude.json", "missing_key.json",
               "bad_view.json", "duplicate_key.json", "unknown_section.json",
               "errors_not_list.json", "checks_not_object.json"]


@pytest.mark.parametrize("name", BAD_FIGURES)
def test_bad_figures_file_cannot_judge(name):
    p = cli("--figures", CASES / name)
    assert p.returncode == 2, (p.stdout, p.stderr)
    assert "cannot judge" in p.stderr and p.stdout == ""


def test_bad_cases_are_files_but_one():
    assert not (CASES / "no_such_file.json").exists()
    for n in BAD_FIGURES[1:]:
        assert (CASES / n).is_file(), n
    assert (CASES / "empty.json").read_text() == ""


@pytest.mark.parametrize("name,line", [
    ("unknown_built.json", "IGNORED built entry ptat_core_big: not an item"),
    ("fault_in_built.json", "IGNORED built entry fault_c1_short: a fault"),
])
def test_unknown_built_entry_counts_for_nothing(name, line):
    p = cli("--figures", CASES / name)
    assert p.returncode == 0, p.stderr
    assert line in p.stdout
    assert "NOT CAUGHT fault fault_c1_short:" in p.stdout
    assert "items done 0 of" in p.stdout


def test_misspelt_item_leaves_rows_unmet():
    o = copy.deepcopy(ALL_MET)
    o["built"].remove("startup")
    o["built"].append("start_up")
    figs = unmet.parse_figures(o)
    assert "startup" not in figs.built
    assert not unmet.assess_row(spec.row("supply_current"), figs).met
    assert not unmet.assess_row(spec.row("settling"), figs).met


def test_flow_sections_and_extra_keys_are_read():
    p = cli("--figures", CASES / "flow_sections.json")
    assert p.returncode == 0, p.stderr
    assert "FLOW ERROR schematic mos_ss_cap_wcs_125C_2V0: ngspice exited 1" in p.stdout
    assert "IGNORED built entry bench_tran_corners: not an item" in p.stdout
    assert "IGNORED built entry start_up: not an item" in p.stdout
    assert "worst 5 nA at schematic mos_tt/cap_typ 27 °C 3.3 V" in p.stdout
    p = cli("--figures", CASES / "extra_key.json")
    assert p.returncode == 0, p.stderr


@pytest.mark.parametrize("corner", ["nokit", "mos_tt", "mos_tt/cap_typ/x",
                                    "nokit/cap_typ", None, 3])
def test_bad_corner_values(corner):
    o = copy.deepcopy(ALL_MET)
    o["figures"][0]["corner"] = corner
    with pytest.raises(unmet.InputError):
        unmet.parse_figures(o)


@pytest.mark.parametrize("field,value", [
    ("temp_c", 27.5), ("temp_c", None), ("vdd", 3.6), ("vdd", None),
    ("value", float("inf")), ("value", None), ("view", "netlist"),
    ("row", "IREF_27C_3V3")])
def test_malformed_entries(field, value):
    o = copy.deepcopy(ALL_MET)
    assert o["figures"][0]["row"] == "iref_27c_3v3"
    o["figures"][0][field] = value
    with pytest.raises(unmet.InputError):
        unmet.parse_figures(o)


def test_span_rows_need_null_axis_and_range():
    o = copy.deepcopy(ALL_MET)
    f = next(f for f in o["figures"] if f["row"] == "ptat_ratio")
    f["vdd"] = 4.0                       # outside 2.0..3.6 V
    with pytest.raises(unmet.InputError):
        unmet.parse_figures(o)
    o = copy.deepcopy(ALL_MET)
    f = next(f for f in o["figures"] if f["row"] == "core_area")
    f["corner"] = "mos_tt/cap_typ"
    with pytest.raises(unmet.InputError):
        unmet.parse_figures(o)


# ---------------------------------------------------------------- registry
BINDING = [r.key for r in spec.BINDING]


def test_committed_registry_is_a_list_of_binding_rows():
    reg = unmet.load_registry(ROOT / "met_rows.json")
    assert isinstance(reg, list)
    assert set(reg) <= set(BINDING) and len(reg) == len(set(reg))


def test_registry_empty_nothing_met():
    figs = unmet.parse_figures(json.loads((CASES / "nothing_measured.json").read_text()))
    assert unmet.registry_check(figs, []) == []


def test_registry_all_met_all_registered():
    assert unmet.registry_check(ALL_MET, list(BINDING)) == []
    p = cli("--figures", CASES / "all_met.json", "--registry",
            CASES / "registry_all_binding.json")
    assert p.returncode == 0, p.stderr
    assert "6 rows recorded, 0 problems" in p.stdout


def test_registry_met_but_not_recorded():
    probs = unmet.registry_check(ALL_MET, [])
    assert len(probs) == len(BINDING)
    assert all("record it" in p for p in probs)
    probs = unmet.registry_check(ALL_MET, BINDING[:-1])
    assert len(probs) == 1 and BINDING[-1] in probs[0] and "record it" in probs[0]
    p = cli("--figures", CASES / "all_met.json", "--registry",
            CASES / "registry_one.json")
    assert p.returncode == 1
    assert p.stdout.count("record it") == len(BINDING) - 1


@pytest.mark.parametrize("key,side", [(k, s) for k, s in SIDES
                                      if spec.row(k).kind == "binding"])
def test_registered_row_now_missed(key, side):
    r = spec.row(key)
    past, _ = past_inside(r, side)
    pt = r.coverage[-1]
    o = set_value(ALL_MET, key, past, {"view": pt.view, "corner": pt.corner,
                                       "temp_c": pt.temp_c, "vdd": pt.vdd})
    probs = unmet.registry_check(o, list(BINDING))
    assert len(probs) == 1 and key in probs[0] and "now missed" in probs[0]


def test_registered_row_now_not_measured():
    o = copy.deepcopy(ALL_MET)
    o["figures"] = [f for f in o["figures"] if f["row"] != "settling"]
    probs = unmet.registry_check(o, list(BINDING))
    assert len(probs) == 1 and "settling" in probs[0] and "not measured" in probs[0]


def test_registered_row_with_item_not_built():
    o = copy.deepcopy(ALL_MET)
    o["built"].remove("ripple_filter")
    probs = unmet.registry_check(o, list(BINDING))
    assert len(probs) == len(BINDING)      # every binding row needs it
    assert all("ripple_filter" in p for p in probs)


def test_registered_row_coverage_missing():
    o = copy.deepcopy(ALL_MET)
    o["figures"] = [f for f in o["figures"] if not (
        f["row"] == "ripple" and f["view"] == "extracted" and f["temp_c"] == 125)]
    probs = unmet.registry_check(o, list(BINDING))
    assert len(probs) == 1 and "ripple" in probs[0] and "coverage missing" in probs[0]


@pytest.mark.parametrize("name,needle", [
    ("registry_stretch.json", "stretch row"),
    ("registry_unknown.json", "not a row"),
    ("registry_dup.json", "listed twice")])
def test_registry_bad_keys_are_problems(name, needle):
    reg = unmet.load_registry(CASES / name)
    probs = unmet.registry_check(ALL_MET, reg)
    assert len(probs) == 1 and needle in probs[0]
    p = cli("--figures", CASES / "all_met.json", "--registry", CASES / name)
    assert p.returncode == 1 and needle in p.stdout


@pytest.mark.parametrize("name", ["registry_garbled.json", "registry_not_list.json",
                                  "registry_empty_file.json", "no_such_registry.json"])
def test_bad_registry_file_cannot_judge(name):
    p = cli("--figures", CASES / "all_met.json", "--registry", CASES / name)
    assert p.returncode == 2 and "cannot judge" in p.stderr


def test_registry_check_refuses_garbled_arguments():
    with pytest.raises(ValueError):
        unmet.registry_check(ALL_MET, "iref_27c_3v3")
    with pytest.raises(ValueError):
        unmet.registry_check({"figures": []}, [])


def test_registry_fails_when_figures_cannot_be_read():
    p = cli("--figures", CASES / "garbled.json", "--registry", ROOT / "met_rows.json")
    assert p.returncode == 2


def test_fault_on_unbuilt_block_says_what_it_needs():
    def why(built):
        figs = unmet.parse_figures({"run": {"command": "x", "commit": "y"}, "figures": [],
                                    "built": built}, "case")
        st = {s.item.key: s for s in unmet.assess_items(figs, {})}
        return st["fault_no_pullup"].why, st["fault_no_pullup"].done
    assert why([]) == ("not run: needs startup (not built)", False)
    assert why(["startup"]) == ("not in the faults file", False)
