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
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ifnano import kit, spec, unmet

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


ALL_DONE = ("--figures", CASES / "all_met.json", "--faults",
            CASES / "faults_all_caught.json", "--evidence",
            CASES / "evidence_done.json", "--elapsed-s=3600")
GATING = [i for i in spec.INVENTORY if i.kind != "next_release"]


def test_all_met_cli_prints_no_row(tmp_path):
    p = cli(*ALL_DONE)
    assert p.returncode == 0, p.stderr
    for tag in ("UNMET", "NOT BUILT", "NOT CAUGHT", "NOT MET", "IGNORED", "FLOW ERROR"):
        assert tag not in p.stdout, tag
    assert "binding rows met 6 of 6" in p.stdout
    assert (f"items done {len(GATING)} of {len(GATING)}; next release: 1 of 4 items "
            "done, the others listed, gating nothing") in p.stdout
    assert "CI elapsed: 60.00 min (3600.0 s)" in p.stdout
    assert "met: " + ", ".join(r.key for r in spec.ROWS) in p.stdout
    # the next-release items are listed, not built, and gate nothing; make
    # mc is shown by the project's Makefile, whose recipe the list reads
    for key in ("trim_4bit_c1", "relaxation_clock", "variant_1v2"):
        assert (f"NEXT RELEASE next_release {key}: " in p.stdout
                and "not built (next release; gates nothing)" in p.stdout), key
    assert "NEXT RELEASE next_release make_mc" not in p.stdout
    assert p.stdout.count("NEXT RELEASE") == 3


MAKEFILE_MC = "mc: venv\n\t$(PY) -m ifnano.bench_mc --out $(BUILD)/mc --n {n} --jobs $(JOBS)\n"


@pytest.mark.parametrize("evidence", [None, "evidence_none_recorded.json",
                                      "evidence_make_mc_not_done.json", "evidence_done.json"])
def test_make_mc_is_shown_by_the_makefile_alone(tmp_path, evidence):
    """make mc is a next-release item shown by the project's Makefile, whose
    recipe the list reads itself (bench_mc.make_mc_recipe): whatever the
    evidence file holds (none, none recorded, recorded failing, recorded
    done by an earlier run), and whatever the figures file claims, the
    recipe alone decides: this project's Makefile shows it, a Makefile
    asking for 30 runs, one without the target and no Makefile at all do
    not."""
    o = copy.deepcopy(ALL_MET)
    o["built"].append("make_mc")
    ev = unmet.load_evidence(CASES / evidence) if evidence else None
    figs = unmet.parse_figures(o)
    assert "make_mc" not in figs.built
    assert any(x.startswith("make_mc: shown only by the project's Makefile")
               for x in figs.ignored)

    def state(root):
        it = {i.item.key: i for i in unmet.assess_items(figs, None, ev, root=root)}["make_mc"]
        assert unmet.item_tag(it.item) == "NEXT RELEASE"
        return it

    assert state(ROOT).done
    assert {i.item.key: i for i in unmet.assess_items(figs, None, ev)}["make_mc"].done
    for name, text in (("thirty", MAKEFILE_MC.format(n=30)),
                       ("three_hundred", MAKEFILE_MC.format(n=300)),
                       ("no_target", MAKEFILE_MC.format(n=300).replace("mc:", "mcx:")),
                       ("none", None)):
        d = tmp_path / name
        (d / "build" / "venv").mkdir(parents=True)
        (d / "build" / "venv" / ".done").touch()
        if text is not None:
            (d / "Makefile").write_text("PY = python3\nvenv:\n\ttrue\n" + text)
        it = state(d)
        assert it.done == (name == "three_hundred"), (name, it.why)
        if not it.done:
            assert it.why.startswith("not shown by the Makefile: make -n mc"), it.why


def test_evidence_of_make_mc_from_an_earlier_run_is_read_past():
    """Evidence files of earlier runs recorded make_mc (a test then read the
    recipe); such an entry is still checked for form, then read past, and
    the list says so: it never decides the item."""
    for case in ("evidence_make_mc_not_done.json", "evidence_done.json"):
        assert "make_mc" in json.loads((CASES / case).read_text())
        p = cli("--figures", CASES / "all_met.json", "--evidence", CASES / case)
        assert p.returncode == 0, p.stderr
        assert "NEXT RELEASE next_release make_mc" not in p.stdout, case
        assert "evidence entry make_mc read past" in p.stdout, case
    p = cli("--figures", CASES / "all_met.json", "--evidence", CASES / "evidence_not_done.json")
    assert p.returncode == 0, p.stderr
    assert "read past" not in p.stdout
    with pytest.raises(unmet.InputError):
        unmet.parse_evidence({"make_mc": {"done": "yes", "detail": "x"}})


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
        tag = {"next_release": "NEXT RELEASE", "elapsed": "NOT MET"}.get(
            i.kind if i.kind == "next_release" else i.source, "NOT BUILT")
        # make mc: shown by the project's Makefile, whatever the run measured
        assert (f"{tag} {i.kind} {i.key}:" in p.stdout) == (i.source != "recipe"), i.key
    assert "CI elapsed: not measured" in p.stdout
    assert "extractor_missing_fails: " in p.stdout and \
        "not shown: no evidence file given" in p.stdout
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
    assert "coverage missing: no extracted figures (15 points needed)" in out
    assert "coverage missing: 12 of 15 schematic points" in out   # every MOS/cap pair
    assert "requires, not built: indep_iref_27c_3v3, error_amplifier" in out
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
    assert ("at 1 of 30 figures: 3.9 nA at extracted mos_ss/cap_wcs 27 °C "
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
    assert "coverage missing: no extracted figures (135 points needed)" in \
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


def needing(key):
    """Every item that needs `key`, directly or through another item."""
    out, grow = set(), True
    while grow:
        grow = False
        for i in spec.INVENTORY:
            if i.key not in out and ({key} | out) & set(i.needs):
                out.add(i.key)
                grow = True
    return out


def items_not_done(figs):
    """Items not done among those the figures file decides (faults,
    evidence, elapsed and next-release items aside)."""
    return {i.item.key for i in unmet.assess_items(figs, None)
            if not i.done and i.item.source == "figures"
            and i.item.kind != "next_release"}


def test_all_met_case_builds_every_item_it_can():
    figs = unmet.parse_figures(ALL_MET)
    assert items_not_done(figs) == set()
    assert figs.ignored == ()


@pytest.mark.parametrize("item", sorted({k for r in spec.ROWS for k in r.requires}))
def test_required_item_not_built(item):
    o = copy.deepcopy(ALL_MET)
    o["built"].remove(item)
    figs = unmet.parse_figures(o)
    gone = {item} | {k for k in needing(item)
                     if spec.INVENTORY_BY_KEY[k].source == "figures"}
    for r in spec.ROWS:
        st = unmet.assess_row(r, figs)
        assert st.met == (not gone & set(r.requires)), r.key
        assert set(st.not_built) == gone & set(r.requires), r.key
    assert items_not_done(figs) == gone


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
    items = unmet.assess_items(figs, faults)
    assert all(i.done for i in items if i.item.kind == "fault")
    assert len([i for i in items if i.item.kind == "fault"]) == len(spec.FAULTS)


@pytest.mark.parametrize("name,key,why", [
    ("faults_one_missing.json", "lvs_damage_ports", "not in the faults file"),
    ("faults_wrong_check.json", "fault_c1_short", "caught by drc, but"),
    ("faults_not_caught.json", "fault_cmim_spacing", "not caught by drc"),
])
def test_one_fault_not_caught(name, key, why):
    figs = unmet.parse_figures(ALL_MET)
    items = unmet.assess_items(figs, unmet.load_faults(CASES / name))
    bad = [i for i in items if not i.done and i.item.kind == "fault"]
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


# The binding rows met at every CI point and registered so far. A row once
# met stays in the registry (statement of work, the paragraph on CI: a row
# once met fails CI when missed): a registry that loses one would lift its
# gate together with the figures that miss it, which the registry check
# alone cannot see. It only grows.
REGISTERED = ("iref_27c_3v3", "ptat_ratio", "line_sensitivity", "ripple", "settling",
              "supply_current")


def test_committed_registry_is_a_list_of_binding_rows():
    reg = unmet.load_registry(ROOT / "met_rows.json")
    assert isinstance(reg, list)
    assert set(reg) <= set(BINDING) and len(reg) == len(set(reg))
    assert set(REGISTERED) <= set(reg), sorted(set(REGISTERED) - set(reg))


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


FIXTURE_ROWS_GATE = ROOT / "tests" / "fixtures" / "c-rows-gate"
# The two figures the case changed (its README), and the rows they miss.
ROWS_GATE_MISSES = {
    "supply_current": "90 nA at extracted mos_tt/cap_typ 27 °C 3.3 V",
    "line_sensitivity": "3.5 %/V at schematic mos_tt/cap_typ 27 °C over 2..3.6 V",
}


@pytest.mark.parametrize("recorded", [False, True])
def test_case_c_rows_gate_fails_on_the_registry(recorded):
    """The issue's case c-rows-gate (kept in tests/fixtures): the records of
    the clean-clone CI run of 37a9d26 with the supply current at
    mos_tt/cap_typ, 27 °C, 3.3 V (extracted) set to 90 nA and the line
    sensitivity at mos_tt/cap_typ, 27 °C (schematic) set to 3.5 %/V, both
    past the specification's limits. Both rows are in the committed
    registry, so the unmet list, as make check runs it (with the recorded
    make pvt run, and without it, as the case's README runs it), must end
    in the registry's failure (exit 1) naming each missed figure; not in
    'cannot judge' (exit 2), which would not be a catch. Every binding row
    of the fixture is met at every CI point once the two figures are put
    back as the run measured them, and the registry then has no problem
    with them."""
    reg = unmet.load_registry(ROOT / "met_rows.json")
    assert set(ROWS_GATE_MISSES) <= set(reg), reg
    f = FIXTURE_ROWS_GATE
    args = ["--figures", f / "figures.json", "--faults", f / "faults.json",
            "--evidence", f / "evidence.json", "--registry", ROOT / "met_rows.json"]
    rec = ROOT / "reports" / "pvt_figures.json"
    if recorded:
        # make check passes the record only when one is committed; the
        # fixture's own design then stands in for it (it is of the same
        # design as itself, so its figures are superseded, and the case's
        # two misses still fail)
        args += ["--recorded", rec if rec.exists() else f / "figures.json"]
    p = cli(*args)
    assert p.returncode == 1, (p.returncode, p.stderr, p.stdout[-3000:])
    for key, fig in ROWS_GATE_MISSES.items():
        line = next((l for l in p.stdout.splitlines()
                     if l.startswith(f"registry: {key} was met and is now missed")), None)
        assert line is not None, (key, p.stdout[-3000:])
        assert fig in line, (key, line)
    # the same figures with the two values as the run measured them: no
    # row of the registry is missed at a point the file holds
    doc = json.loads((f / "figures.json").read_text())
    fixed = copy.deepcopy(doc)
    for e in fixed["figures"]:
        if (e["row"], e["view"], e["corner"], e["temp_c"], e["vdd"]) == \
                ("supply_current", "extracted", "mos_tt/cap_typ", 27.0, 3.3):
            e["value"] = 3.8894626098485095e-08
        if (e["row"], e["view"], e["corner"], e["temp_c"], e["vdd"]) == \
                ("line_sensitivity", "schematic", "mos_tt/cap_typ", 27.0, None):
            e["value"] = 0.004298315501964133
    st = {r.key: unmet.assess_row(r, unmet.parse_figures(fixed)) for r in spec.BINDING}
    assert all(not s.failing for s in st.values()), {k: s.failing for k, s in st.items()}
    probs = unmet.registry_check(unmet.parse_figures(fixed), reg)
    assert not any("now missed" in p for p in probs), probs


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


# The registry's scope: the points CI runs (unmet.ci_coverage).
def ci_only(obj):
    """Copy of obj without the figures at the MOS/cap pairs CI does not run
    (what make check has without a committed make pvt record)."""
    o = copy.deepcopy(obj)
    o["figures"] = [f for f in o["figures"] if f["corner"] in (None, *spec.CORNERS)]
    o["built"] = [b for b in o["built"] if b != "corners_skewed"]
    return o


def test_registry_scope_is_the_ci_points():
    """Every binding row met at every CI point and nowhere missed: all
    registrable (and, not registered, each a 'record it' problem), while
    the unmet list still holds each unmet: the other pairs are not
    measured."""
    o = ci_only(ALL_MET)
    figs = unmet.parse_figures(o)
    assert unmet.registry_check(figs, list(BINDING)) == []
    probs = unmet.registry_check(figs, [])
    assert len(probs) == len(BINDING) and all("at every CI point" in p and "record it" in p
                                              for p in probs)
    for r in spec.BINDING:
        assert not unmet.assess_row(r, figs).met, r.key
        st = unmet.assess_row(r, figs, ci_only=True)
        assert st.met and len(st.coverage) == len(unmet.ci_coverage(r)) < len(r.coverage)
        assert {p.corner for p in st.coverage} == set(spec.CORNERS)


@pytest.mark.parametrize("key,side", [(k, s) for k, s in SIDES
                                      if spec.row(k).kind == "binding"])
def test_registered_row_missed_at_another_pair_only(key, side):
    """One figure just past the limit at a MOS/cap pair CI does not run (as
    a recorded make pvt run brings in), every CI point inside: the
    registered row is missed, and nothing else is."""
    r = spec.row(key)
    past, inside = past_inside(r, side)
    pt = next(p for p in r.coverage if p.corner in spec.SKEWED_CORNERS)
    where = {"view": pt.view, "corner": pt.corner, "temp_c": pt.temp_c, "vdd": pt.vdd}
    probs = unmet.registry_check(set_value(ALL_MET, key, past, where), list(BINDING))
    assert len(probs) == 1 and key in probs[0] and "now missed" in probs[0], probs
    assert unmet.registry_check(set_value(ALL_MET, key, inside, where), list(BINDING)) == []


@pytest.mark.parametrize("corner", spec.CORNERS)
def test_registered_row_not_measured_at_one_ci_point(corner):
    """One CI point's figure gone (the rest there, no other pair at all):
    not measured at every CI point, for that row only."""
    o = ci_only(ALL_MET)
    r = spec.row("ripple")
    ci = unmet.ci_coverage(r)
    pt = next(p for p in ci if p.corner == corner and p.view == "extracted")
    o["figures"] = [f for f in o["figures"] if not (
        f["row"] == "ripple" and (f["view"], f["corner"], f["temp_c"], f["vdd"])
        == (pt.view, pt.corner, pt.temp_c, pt.vdd))]
    probs = unmet.registry_check(o, list(BINDING))
    assert len(probs) == 1 and "ripple" in probs[0] and "not measured at every CI point" \
        in probs[0], probs
    n_ext = len([p for p in ci if p.view == "extracted"])
    assert n_ext == 15      # 3 corners x spec.CI_EXTRACTED_TV
    assert f"coverage missing: 1 of {n_ext} extracted points" in probs[0], probs


def test_without_a_record_the_list_says_the_other_pairs_are_not_measured(tmp_path):
    """make check without a committed make pvt record: the list judges, says
    why no binding row is met, and the registry gates at the CI points."""
    f = tmp_path / "ci_only.json"
    f.write_text(json.dumps(ci_only(ALL_MET)))
    reg = tmp_path / "reg.json"
    reg.write_text(json.dumps(BINDING))
    p = cli("--figures", f, "--registry", reg)
    assert p.returncode == 0, (p.stderr, p.stdout[-2000:])
    assert "no recorded make pvt run given" in p.stdout
    assert f"binding rows met 0 of {len(BINDING)}" in p.stdout
    assert "6 rows recorded, 0 problems" in p.stdout
    p = cli("--figures", f, "--registry", CASES / "registry_one.json")
    assert p.returncode == 1 and p.stdout.count("record it") == len(BINDING) - 1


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


# ------------------------------------------- CI's elapsed time (60 minutes)
ELAPSED = json.loads((CASES / "elapsed_values.json").read_text(encoding="utf-8"))


def test_elapsed_cases_cover_both_sides():
    kinds = {c["expect"] for c in ELAPSED}
    assert kinds == {"within", "over", "cannot judge"}
    args = {c["arg"]: c["expect"] for c in ELAPSED}
    assert args["3600"] == "within" and args["3600.6"] == "over"   # 60.0 / 60.01 min
    assert spec.CI_BOUND_S == 3600.0 and spec.CI_BOUND_MIN == 60
    assert float("3600.0000000000005") == math.nextafter(3600.0, math.inf)


@pytest.mark.parametrize("case", ELAPSED, ids=[repr(c["arg"]) for c in ELAPSED])
def test_elapsed_value(case):
    args = [a for a in ALL_DONE if not str(a).startswith("--elapsed-s")]
    p = cli(*args, f"--elapsed-s={case['arg']}")
    if case["expect"] == "cannot judge":
        assert p.returncode == 2, (p.stdout, p.stderr)
        assert "cannot judge" in p.stderr and "--elapsed-s" in p.stderr
        assert p.stdout == ""
        return
    assert p.returncode == 0, p.stderr
    s = float(case["arg"])
    line = next(l for l in p.stdout.splitlines() if l.startswith("CI elapsed: "))
    assert f"{s / 60:.2f} min ({s!r} s)" in line
    if case["expect"] == "within":
        assert line.endswith(": within") and "NOT MET" not in p.stdout
        assert f"items done {len(GATING)} of {len(GATING)}" in p.stdout
    else:
        assert line.endswith("OVER: a listed miss")
        assert (f"NOT MET check ci_within_60_min: " in p.stdout
                and "over the statement's 60 minutes" in p.stdout)
        assert f"items done {len(GATING) - 1} of {len(GATING)}" in p.stdout
        assert p.stdout.count("NOT ") == 1          # the only item not done


def test_elapsed_not_given_is_a_listed_miss():
    args = [a for a in ALL_DONE if not str(a).startswith("--elapsed-s")]
    p = cli(*args)
    assert p.returncode == 0, p.stderr
    assert "CI elapsed: not measured" in p.stdout
    assert "NOT MET check ci_within_60_min: " in p.stdout and "not measured" in p.stdout
    assert f"items done {len(GATING) - 1} of {len(GATING)}" in p.stdout


@pytest.mark.parametrize("seconds,done", [
    (3600.0, True), (math.nextafter(3600.0, math.inf), False), (3600.6, False),
    (0.0, True), (None, False)])
def test_elapsed_in_process(seconds, done):
    figs = unmet.parse_figures(ALL_MET)
    st = {i.item.key: i for i in unmet.assess_items(figs, None, None, seconds)}
    assert st["ci_within_60_min"].done is done
    if seconds is not None and not done:
        assert f"({seconds!r} s)" in st["ci_within_60_min"].why


@pytest.mark.parametrize("bad", ["", "x", "-1", "nan", "inf", "-inf", True, float("nan"), -0.5])
def test_parse_elapsed_refuses(bad):
    with pytest.raises(unmet.InputError):
        unmet.parse_elapsed(bad)


def test_elapsed_item_claimed_in_figures_is_ignored():
    p = cli("--figures", CASES / "elapsed_item_in_built.json")
    assert p.returncode == 0, p.stderr
    assert "IGNORED built entry ci_within_60_min: shown only by the CI's elapsed time" in p.stdout
    assert "NOT MET check ci_within_60_min: " in p.stdout
    figs = unmet.load_figures(CASES / "elapsed_item_in_built.json")
    assert "ci_within_60_min" not in figs.built


# ------------------------------------------------------ the evidence file
def _evidence_state(name):
    figs = unmet.parse_figures(ALL_MET)
    ev = unmet.load_evidence(CASES / name) if name else None
    return {i.item.key: i for i in unmet.assess_items(figs, None, ev)}["extractor_missing_fails"]


@pytest.mark.parametrize("name,done,why", [
    ("evidence_done.json", True, ""),
    ("evidence_not_done.json", False, "the test that shows it failed: synthetic case: "
                                      "the run without an extractor exited 0"),
    ("evidence_none_recorded.json", False, "not in the evidence file"),
    (None, False, "not shown: no evidence file given"),
])
def test_evidence_item(name, done, why):
    st = _evidence_state(name)
    assert st.done is done
    assert st.why.startswith(why)


@pytest.mark.parametrize("name", ["evidence_garbled.json", "evidence_empty.json",
                                  "evidence_unknown_key.json", "evidence_misspelt_key.json",
                                  "evidence_bad_done.json", "evidence_extra_key.json",
                                  "evidence_no_detail.json", "evidence_blank_detail.json",
                                  "evidence_not_object.json", "evidence_duplicate_key.json",
                                  "no_such_evidence.json"])
def test_bad_evidence_file_cannot_judge(name):
    assert (CASES / name).is_file() == (name != "no_such_evidence.json")
    p = cli("--figures", CASES / "all_met.json", "--evidence", CASES / name)
    assert p.returncode == 2, (p.stdout, p.stderr)
    assert "cannot judge" in p.stderr and p.stdout == ""


@pytest.mark.parametrize("evidence,done", [(None, False), ("evidence_not_done.json", False),
                                           ("evidence_done.json", True)])
def test_evidence_item_claimed_in_figures_is_ignored(evidence, done):
    """The flow once claimed "a missing extractor fails the run" whenever an
    extraction succeeded: that claim counts for nothing; only the evidence
    of a test that removed the extractor does."""
    args = ["--figures", CASES / "evidence_item_in_built.json"]
    if evidence:
        args += ["--evidence", CASES / evidence]
    p = cli(*args)
    assert p.returncode == 0, p.stderr
    assert ("IGNORED built entry extractor_missing_fails: shown only by the "
            "evidence file") in p.stdout
    assert ("NOT BUILT check extractor_missing_fails: " in p.stdout) is not done
    figs = unmet.load_figures(CASES / "evidence_item_in_built.json")
    assert "extractor_missing_fails" not in figs.built
    assert "extractor_missing_fails" not in unmet.built_items(figs)


# -------------------------------------- claims on weak evidence: the needs
def test_small_core_claims():
    """What a flow run on the small core claims: the layout checks passed on
    a cell that is not blocks 1 to 3, and the corner set ran on one bench."""
    p = cli("--figures", CASES / "small_core.json")
    assert p.returncode == 0, p.stderr
    out = p.stdout
    for key in ("drc_clean", "lvs_clean", "layout_guard_ring", "extraction",
                "resim_extracted"):
        line = next(l for l in out.splitlines() if f" {key}: " in l)
        assert line.startswith("NOT BUILT "), line
        assert line.endswith(" - " + spec.NOT_ONE_CELL
                             + " (needs, not built: layout_blocks_1_3)"), line
        assert "clock driver" not in line, line
    line = next(l for l in out.splitlines() if " corners_typ_extremes: " in l)
    assert line.startswith("NOT BUILT corner_set corners_typ_extremes: ")
    assert ("every bench at typical and extremes: not until every bench of the "
            "inventory is built (needs, not built: bench_startup, bench_supply_step, "
            "bench_clock_driver, bench_monte_carlo, bench_vref, bench_log_filter, "
            "top_bench)") in line
    assert "IGNORED built entry extractor_missing_fails" in out
    assert "NOT BUILT bench bench_steady_state" not in out
    figs = unmet.load_figures(CASES / "small_core.json")
    assert unmet.built_items(figs) == {
        "sizing_script", "ptat_core_small", "ca", "bench_steady_state", "supplies",
        "temperatures", "meas_crosscheck", "ptat_ideal_vt_check"}


@pytest.mark.parametrize("bench", spec.BENCHES)
def test_one_bench_missing_leaves_corner_set_unbuilt(bench):
    o = copy.deepcopy(ALL_MET)
    o["built"].remove(bench)
    st = {i.item.key: i for i in unmet.assess_items(unmet.parse_figures(o), None)}
    assert not st[bench].done and st[bench].why == "not built"
    c = st["corners_typ_extremes"]
    assert not c.done and c.why.endswith(f"(needs, not built: {bench})")
    assert all(st[b].done for b in spec.BENCHES if b != bench)


def test_every_bench_of_the_brief_is_an_item():
    assert spec.BENCHES == ("bench_steady_state", "bench_startup", "bench_supply_step",
                            "bench_clock_driver", "bench_monte_carlo", "bench_vref",
                            "bench_log_filter", "top_bench")
    assert spec.INVENTORY_BY_KEY["corners_typ_extremes"].needs == spec.BENCHES


@pytest.mark.parametrize("block,bench", [("startup", "bench_startup"),
                                         ("clock_driver", "bench_clock_driver"),
                                         ("vref", "bench_vref"),
                                         ("log_filter", "bench_log_filter"),
                                         ("vref", "top_bench")])
def test_bench_claim_without_its_block(block, bench):
    o = copy.deepcopy(ALL_MET)
    o["built"].remove(block)
    st = {i.item.key: i for i in unmet.assess_items(unmet.parse_figures(o), None)}
    assert not st[bench].done
    assert block in st[bench].why and "claimed built" in st[bench].why


def test_layout_claims_without_blocks_1_3_layout():
    o = copy.deepcopy(ALL_MET)
    o["built"].remove("layout_blocks_1_3")
    figs = unmet.parse_figures(o)
    st = {i.item.key: i for i in unmet.assess_items(figs, None)}
    for key in ("layout_common_centroid", "layout_unit_caps", "layout_guard_ring",
                "drc_clean", "lvs_clean", "extraction", "resim_extracted"):
        assert not st[key].done, key
        assert st[key].why.startswith(spec.NOT_ONE_CELL), key
    # a binding row is not met on layout checks of the small core
    rs = unmet.assess_row(spec.row("iref_27c_3v3"), figs)
    assert not rs.met
    assert set(rs.not_built) == {"layout_blocks_1_3", "extraction", "resim_extracted"}


def test_layout_of_blocks_needs_every_block():
    for block in spec.BLOCKS_1_3:
        o = copy.deepcopy(ALL_MET)
        o["built"].remove(block)
        st = {i.item.key: i for i in unmet.assess_items(unmet.parse_figures(o), None)}
        assert not st["layout_blocks_1_3"].done, block
        assert st["layout_blocks_1_3"].why == ("blocks 1 to 3 are not all built "
                                               f"(needs, not built: {block})"), block


# ------------------------- the cell of blocks 1 to 3 shown by the run's own gates
CELL_ITEMS = ("layout_guard_ring", "drc_clean", "lvs_clean", "extraction", "resim_extracted")


def _gates(obj, **verdicts):
    """Copy of obj with gate records in 'checks' ({"pass": v} or the given
    record as it is)."""
    o = copy.deepcopy(obj)
    o.setdefault("checks", {})
    for name, v in verdicts.items():
        o["checks"][name] = v if isinstance(v, dict) else {"pass": v}
    return o


def _states(o):
    return {i.item.key: i for i in unmet.assess_items(unmet.parse_figures(o), None)}


def test_cell_of_blocks_1_3_shown_by_its_gates_without_a_claim():
    """The flow of 37a9d26 never claimed layout_blocks_1_3; its gates layout
    and lvs passed on the cell: the cell counts, and so does every layout
    item that needs it."""
    o = copy.deepcopy(ALL_MET)
    o["built"].remove("layout_blocks_1_3")
    assert not _states(o)["layout_blocks_1_3"].done           # control: no gate records
    st = _states(_gates(o, layout=True, lvs=True))
    assert st["layout_blocks_1_3"].done
    for key in CELL_ITEMS:
        assert st[key].done, (key, st[key].why)
    rs = unmet.assess_row(spec.row("iref_27c_3v3"),
                          unmet.parse_figures(_gates(o, layout=True, lvs=True)))
    assert rs.met and not rs.not_built


@pytest.mark.parametrize("gate", spec.CELL_GATES)
@pytest.mark.parametrize("claimed", [True, False])
def test_cell_of_blocks_1_3_one_gate_failed(gate, claimed):
    """One of the two gates failed, the other passed: not built, whatever
    'built' claims, and the reason names the failed gate."""
    o = copy.deepcopy(ALL_MET)
    if not claimed:
        o["built"].remove("layout_blocks_1_3")
    verdicts = {g: g != gate for g in spec.CELL_GATES}
    st = _states(_gates(o, **verdicts))
    it = st["layout_blocks_1_3"]
    assert not it.done
    assert f"gate {gate} failed" in it.why and "clock driver" not in it.why, it.why
    assert it.why.startswith("claimed built, but ") == claimed
    for key in ("drc_clean", "extraction", "resim_extracted"):
        assert not st[key].done and st[key].why == (spec.NOT_ONE_CELL + " (needs, not "
                                                    "built: layout_blocks_1_3)"), key


@pytest.mark.parametrize("gate", spec.CELL_GATES)
def test_cell_of_blocks_1_3_undecided_gate(gate):
    """A gate that did not reach its verdict (complete false) shows nothing."""
    o = copy.deepcopy(ALL_MET)
    o["built"].remove("layout_blocks_1_3")
    rec = {g: {"pass": True, "complete": True} for g in spec.CELL_GATES}
    rec[gate] = {"pass": True, "complete": False}
    it = _states(_gates(o, **rec))["layout_blocks_1_3"]
    assert not it.done and f"gate {gate} failed or did not reach a verdict" in it.why


@pytest.mark.parametrize("gate", spec.CELL_GATES)
def test_cell_of_blocks_1_3_one_gate_missing(gate):
    """Not claimed, one gate recorded passing and the other absent: not
    built, and the reason says which one was recorded."""
    o = copy.deepcopy(ALL_MET)
    o["built"].remove("layout_blocks_1_3")
    other = next(g for g in spec.CELL_GATES if g != gate)
    it = _states(_gates(o, **{other: True}))["layout_blocks_1_3"]
    assert not it.done
    assert it.why == ("not built: not claimed, and of the gates that show it "
                      f"({', '.join(spec.CELL_GATES)}) only {other} recorded passing")


@pytest.mark.parametrize("block", spec.BLOCKS_1_3)
def test_cell_gates_do_not_stand_for_a_missing_block(block):
    """Gates passing on a cell of a run that did not build every block of
    1 to 3 (the small core): not the layout of blocks 1 to 3."""
    o = copy.deepcopy(ALL_MET)
    o["built"].remove("layout_blocks_1_3")
    o["built"].remove(block)
    st = _states(_gates(o, layout=True, lvs=True))
    assert not st["layout_blocks_1_3"].done
    assert st["layout_blocks_1_3"].why.endswith(f"(needs, not built: {block})")


@pytest.mark.parametrize("gate,item", [("drc", "drc_clean"), ("lvs", "lvs_clean"),
                                       ("ring", "layout_guard_ring"),
                                       ("extraction", "extraction")])
def test_claimed_item_with_its_gate_failed_is_not_built(gate, item):
    st = _states(_gates(ALL_MET, **{gate: False}))
    assert not st[item].done
    assert st[item].why.startswith(f"claimed built, but the run's gate {gate} failed")
    # the others stand (lvs also shows the cell, so the cell's items fall with it)
    if gate != "lvs":
        assert st["layout_blocks_1_3"].done


@pytest.mark.parametrize("record", [True, "yes", {"pass": "true"}, {"detail": "x"},
                                    {"pass": True, "complete": "yes"}, ["pass"]])
@pytest.mark.parametrize("gate", spec.ITEM_GATES)
def test_garbled_gate_record_cannot_be_judged(tmp_path, gate, record):
    o = copy.deepcopy(ALL_MET)
    o["checks"] = {gate: record}
    f = tmp_path / "figures.json"
    f.write_text(json.dumps(o))
    p = cli("--figures", f)
    assert p.returncode == 2, p.stdout
    assert f"checks.{gate} is not a gate record" in p.stderr


def test_other_checks_are_read_past():
    """Gates no item is shown by (the cross-checks, say) are not read."""
    o = _gates(ALL_MET, **{"iref_vs_equation schematic mos_tt/cap_typ": "anything"})
    assert unmet.parse_figures(o).gates == ()


FIXTURE_UNMET_BUILT = ROOT / "tests" / "fixtures" / "c-unmet-built"


def test_case_c_unmet_built():
    """The records of the clean-clone CI run of 37a9d26 (its figures,
    faults and evidence files; the issue's case c-unmet-built, kept in
    tests/fixtures): the cell of blocks 1 to 3 passed layout, DRC, LVS,
    ring and extraction, and its 'built' list holds every block of 1 to 3,
    but not layout_blocks_1_3. None of the lines the issue names may be
    printed."""
    f = FIXTURE_UNMET_BUILT
    p = cli("--figures", f / "figures.json", "--faults", f / "faults.json",
            "--evidence", f / "evidence.json", "--registry", ROOT / "met_rows.json")
    assert p.returncode in (0, 1), p.stderr          # judged (1: registry problems)
    out = p.stdout
    assert "Unmet list:" in out and "\nmet: " in out
    assert "NOT BUILT layout layout_blocks_1_3" not in out
    assert "(the clock driver is not built)" not in out and "clock driver is not" not in out
    for key in CELL_ITEMS:
        assert f"NOT BUILT check {key}:" not in out and f"NOT BUILT layout {key}:" not in out, key
    assert "requires, not built: layout_blocks_1_3" not in out
    # make mc: the Makefile has the target with its 300 fixed seeds (the
    # evidence file of that run does not name it; the list reads the recipe)
    assert "NEXT RELEASE next_release make_mc" not in out
    assert "make_mc" not in json.loads((f / "evidence.json").read_text())
    figs = unmet.load_figures(f / "figures.json")
    assert "layout_blocks_1_3" not in figs.built                 # shown by the gates alone
    assert {"layout_blocks_1_3", *CELL_ITEMS} <= unmet.built_items(figs)


# ------------------------------------------------ independent checks, next release
INDEP = ("indep_iref_27c_3v3", "indep_ptat_ratio", "indep_line_sensitivity",
         "indep_ripple", "indep_supply_current", "indep_core_area")


def test_independent_check_items():
    got = tuple(i.key for i in spec.INVENTORY if i.key.startswith("indep_"))
    assert got == INDEP
    for key in INDEP:
        row = key.removeprefix("indep_")
        assert key in spec.row(row).requires, row
        assert spec.INVENTORY_BY_KEY[key].source == "figures"


@pytest.mark.parametrize("key", INDEP)
def test_row_unmet_without_its_independent_check(key):
    o = copy.deepcopy(ALL_MET)
    o["built"].remove(key)
    figs = unmet.parse_figures(o)
    for r in spec.ROWS:
        st = unmet.assess_row(r, figs)
        assert st.met == (r.key != key.removeprefix("indep_")), r.key
    st = unmet.assess_row(spec.row(key.removeprefix("indep_")), figs)
    assert "requires, not built: " + key in "\n".join(unmet.row_lines(st))


def test_next_release_items_gate_nothing():
    keys = [i.key for i in spec.NEXT_RELEASE]
    assert keys == ["trim_4bit_c1", "relaxation_clock", "variant_1v2", "make_mc"]
    for r in spec.ROWS:
        assert not set(keys) & set(r.requires)
    p = cli("--figures", CASES / "next_release_built.json")
    assert p.returncode == 0, p.stderr
    assert "NEXT RELEASE next_release trim_4bit_c1" not in p.stdout   # claimed: built
    assert "NEXT RELEASE next_release make_mc" not in p.stdout   # the Makefile shows it
    assert p.stdout.count("NEXT RELEASE next_release ") == 2
    assert "items done 0 of" in p.stdout     # next release is not counted
    assert "next release: 2 of 4 items done, the others listed" in p.stdout


# ------------------------------------ make check and .ci/run: elapsed time
def _stub(path: Path, body: str) -> Path:
    path.write_text("#!/usr/bin/env bash\n" + body)
    path.chmod(0o755)
    return path


def _make_check(tmp_path, env_start, *make_args):
    """make check with a stand-in Python that records its arguments (the
    tests, the table and the unmet list are not run)."""
    log = tmp_path / "calls"
    py = _stub(tmp_path / "py", f'for a in "$@"; do printf "%s\\t" "$a"; done >> "{log}"; '
               f'echo >> "{log}"\n')
    env = {k: v for k, v in os.environ.items()
           if k not in ("IFNANO_CI_START_S", "MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    if env_start is not None:
        env["IFNANO_CI_START_S"] = env_start
    p = subprocess.run(["make", "--no-print-directory", "check", f"PY={py}", *make_args], cwd=ROOT,
                       env=env, capture_output=True, text=True, timeout=120)
    calls = log.read_text().splitlines() if log.is_file() else []
    return p, [c.split("\t")[:-1] for c in calls if c.startswith("-m\tifnano.unmet")]


def test_make_check_passes_elapsed_evidence(tmp_path):
    import time
    start = int(time.time()) - 125
    p, calls = _make_check(tmp_path, str(start))
    assert p.returncode == 0, p.stdout + p.stderr
    assert len(calls) == 1, calls
    tok = calls[0]
    assert tok[tok.index("--evidence") + 1] == "build/check/evidence.json"
    assert tok[tok.index("--faults") + 1] == "build/check/faults.json"
    if (ROOT / "reports" / "pvt_figures.json").exists():
        assert tok[tok.index("--recorded") + 1] == "reports/pvt_figures.json"
    else:
        assert "--recorded" not in tok, tok
    assert tok[tok.index("--registry") + 1] == "met_rows.json"
    el = int(tok[tok.index("--elapsed-s") + 1])
    assert 125 <= el < 125 + 60, el


def test_make_check_passes_the_record_when_there_is_one(tmp_path):
    """The make pvt record goes to the unmet list when the file is there,
    and not otherwise (the list then says the other pairs are not
    measured)."""
    rec = tmp_path / "pvt_figures.json"
    rec.write_text("{}")
    p, calls = _make_check(tmp_path, None, f"PVT_RECORD={rec}")
    assert p.returncode == 0 and len(calls) == 1, (p.stderr, calls)
    assert calls[0][calls[0].index("--recorded") + 1] == str(rec), calls
    (tmp_path / "b").mkdir()
    p, calls = _make_check(tmp_path / "b", None, f"PVT_RECORD={tmp_path / 'none.json'}")
    assert p.returncode == 0 and len(calls) == 1, (p.stderr, calls)
    assert "--recorded" not in calls[0], calls


def test_make_check_without_start_time_passes_no_elapsed(tmp_path):
    p, calls = _make_check(tmp_path, None)
    assert p.returncode == 0, p.stdout + p.stderr
    assert len(calls) == 1 and "--elapsed-s" not in calls[0], calls
    assert "--evidence" in calls[0]


@pytest.mark.parametrize("start", ["", "12x", "-5", "abc"])
def test_make_check_passes_a_garbled_start_on(tmp_path, start):
    """A start time that is not a whole number reaches the unmet list as it
    is, where it cannot be judged (exit 2; make check then fails)."""
    p, calls = _make_check(tmp_path, start)
    assert len(calls) == 1, (calls, p.stderr)
    tok = calls[0]
    assert tok[tok.index("--elapsed-s") + 1] == start, tok
    with pytest.raises(unmet.InputError):
        unmet.parse_elapsed(start)


def _ci_env(tmp_path, stubs: dict, drop_pyenv=False):
    """Environment for .ci/run with stand-ins first on PATH: make (records
    its arguments and the start time), apt-get and apt-cache (no network;
    apt-cache offers nothing), and any given in `stubs`."""
    bindir = tmp_path / "bin"
    bindir.mkdir(exist_ok=True)
    log = tmp_path / "make.log"
    _stub(bindir / "make", f'echo "args=$* start=${{IFNANO_CI_START_S:-unset}}" >> "{log}"\n')
    _stub(bindir / "apt-get", f'echo "apt-get $*" >> "{tmp_path / "apt.log"}"\n')
    _stub(bindir / "apt-cache", 'for p in "${@:2}"; do echo "$p:"; '
          'echo "  Installed: (none)"; echo "  Candidate: (none)"; done\n')
    for name, body in stubs.items():
        _stub(bindir / name, body)
    path = os.environ["PATH"].split(os.pathsep)
    if drop_pyenv:
        path = [d for d in path if not (Path(d, "pyenv").exists() or Path(d, "python3.12").exists())]
    env = {k: v for k, v in os.environ.items() if k not in ("IFNANO_CI_START_S", "MAKEFLAGS",
                                                              "MAKELEVEL", "MFLAGS")}
    env["PATH"] = os.pathsep.join([str(bindir)] + path)
    return env, log


def _ci(env):
    import shutil
    return subprocess.run([shutil.which("bash"), str(ROOT / ".ci" / "run")], env=env,
                          capture_output=True, text=True, timeout=120)


def _base_python():
    """The Python 3.11 that the project's venv was made from."""
    exe = Path(sys.base_prefix) / "bin" / f"python{sys.version_info[0]}.{sys.version_info[1]}"
    assert exe.is_file() and sys.version_info[:2] == (3, 11), exe
    return exe


def test_ci_run_records_start_and_runs_make_check(tmp_path):
    import time
    env, log = _ci_env(tmp_path, {})
    t0 = int(time.time())
    p = _ci(env)
    assert p.returncode == 0, p.stdout + p.stderr
    line = log.read_text().strip()
    args, start = line.split(" start=")
    assert args.startswith("args=check PY312=")
    py312 = args.split("PY312=", 1)[1]
    out = subprocess.run([py312, "-c", "import sys, venv, ensurepip; print(sys.version_info[:2])"],
                         capture_output=True, text=True, timeout=60)
    assert out.stdout.strip() == "(3, 12)", out
    assert t0 - 1 <= int(start) <= int(time.time())
    assert not (tmp_path / "apt.log").exists()        # nothing was missing


def test_ci_run_fails_on_python3_not_3_11(tmp_path):
    py313 = Path("/usr/bin/python3")
    body = ('echo "3.13"; exit 0\n' if not py313.is_file() else f'exec {py313} "$@"\n')
    env, log = _ci_env(tmp_path, {"python3": body})
    p = _ci(env)
    assert p.returncode != 0
    assert "the main venv needs Python 3.11" in p.stderr and "python3 is Python 3." in p.stderr
    assert not log.exists()


def test_ci_run_fails_without_venv_module(tmp_path):
    real = _base_python()
    body = ('case "$*" in *ensurepip*) echo "No module named ensurepip" >&2; exit 1;; esac\n'
            f'exec {real} "$@"\n')
    env, log = _ci_env(tmp_path, {"python3": body})
    p = _ci(env)
    assert p.returncode != 0
    assert "Python 3.11 (python3, the main venv) has no venv module" in p.stderr, p.stderr
    assert "is not Debian's python3.11, so no Debian package adds the module" in p.stderr
    assert not log.exists()


def test_ci_run_fails_without_python_3_12(tmp_path):
    """No pyenv with a 3.12, no python3.12 on PATH, Debian offering none."""
    empty = tmp_path / "pyenv_root"
    (empty / "versions").mkdir(parents=True)
    env, log = _ci_env(tmp_path, {"python3": f'exec {_base_python()} "$@"\n',
                                  "pyenv": f'[ "$1" = root ] && echo {empty}\n'},
                       drop_pyenv=True)
    p = _ci(env)
    assert p.returncode != 0
    assert "no Python 3.12 for klayout-pex" in p.stderr, p.stderr
    assert f"pyenv (root {empty}) has no 3.12.x version" in p.stderr
    assert "Debian offers no python3.12 package" in p.stderr
    assert "apt-get update" in (tmp_path / "apt.log").read_text()
    assert "install" not in (tmp_path / "apt.log").read_text()
    assert not log.exists()


def test_ci_run_fails_when_python_3_12_is_a_broken_shim(tmp_path):
    """A python3.12 on PATH that does not run as 3.12 (a pyenv shim of a
    version not selected) is not taken."""
    env, log = _ci_env(tmp_path, {"python3": f'exec {_base_python()} "$@"\n',
                                  "python3.12": 'echo "python3.12: command not found" >&2; exit 127\n'},
                       drop_pyenv=True)
    p = _ci(env)
    assert p.returncode != 0
    assert "no Python 3.12 for klayout-pex: pyenv is not on PATH" in p.stderr, p.stderr


# ------------------------------------------------- the 'reported' section
REPORTED_OK = {"name": "loop_unity_gain", "unit": "Hz", "view": "schematic",
               "corner": "mos_tt/cap_typ", "temp_c": 27.0, "vdd": 3.3, "value": 2360.0}


def test_reported_section_read():
    o = copy.deepcopy(ALL_MET)
    o["reported"] = [REPORTED_OK]
    unmet.parse_figures(o)          # read, judged against nothing


@pytest.mark.parametrize("bad", [
    "not a list",
    [dict(REPORTED_OK, value=float("nan"))],
    [dict(REPORTED_OK, value="2360")],
    [{k: v for k, v in REPORTED_OK.items() if k != "unit"}],
    [dict(REPORTED_OK, name=3)],
    ["loop_unity_gain"],
])
def test_reported_section_garbled_is_refused(bad):
    o = copy.deepcopy(ALL_MET)
    o["reported"] = bad
    with pytest.raises(unmet.InputError):
        unmet.parse_figures(o)


# ------------------------------------------- recorded figures (make pvt)
CI_CORNERS = set(spec.CORNERS)
FP = {"schematic": "a" * 64, "extracted": "b" * 64}


def split_ci(obj):
    """(fresh: the CI corners only, recorded: every point), both carrying
    the same fingerprints."""
    fresh, rec = copy.deepcopy(obj), copy.deepcopy(obj)
    fresh["figures"] = [f for f in fresh["figures"]
                        if f["corner"] is None or f["corner"] in CI_CORNERS]
    fresh["run"]["fingerprint"] = dict(FP)
    rec["run"] = {"command": "make pvt", "commit": "c0ffee", "fingerprint": dict(FP)}
    return fresh, rec


def merged(fresh, rec):
    return unmet.merge_recorded(unmet.parse_figures(fresh, "fresh"),
                                unmet.parse_figures(rec, "recorded"))


def test_fresh_ci_corners_alone_leave_binding_rows_unmet():
    fresh, _ = split_ci(ALL_MET)
    figs = unmet.parse_figures(fresh)
    for r in spec.BINDING:
        st = unmet.assess_row(r, figs)
        assert not st.met and st.missing and not st.failing, r.key


def test_recorded_same_design_completes_coverage():
    fresh, rec = split_ci(ALL_MET)
    figs = merged(fresh, rec)
    for r in spec.ROWS:
        assert unmet.assess_row(r, figs).met, r.key
    assert any("same design" in n and "counted" in n for n in figs.notes)


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_recorded_other_design_counts_for_nothing(view):
    fresh, rec = split_ci(ALL_MET)
    rec["run"]["fingerprint"][view] = "c" * 64
    figs = merged(fresh, rec)
    for r in spec.BINDING:
        st = unmet.assess_row(r, figs)
        assert not st.met, r.key
        assert {p.view for p in st.missing} == {view}, r.key
    assert any(f"recorded {view} figures" in n and "not counted" in n for n in figs.notes)


@pytest.mark.parametrize("side", ["fresh", "recorded"])
def test_recorded_without_fingerprint_counts_for_nothing(side):
    fresh, rec = split_ci(ALL_MET)
    (fresh if side == "fresh" else rec)["run"].pop("fingerprint")
    figs = merged(fresh, rec)
    assert all(not unmet.assess_row(r, figs).met for r in spec.BINDING)
    assert sum("not counted" in n for n in figs.notes) == len({f["view"] for f in rec["figures"]})


def test_fresh_figure_wins_over_recorded_both_ways():
    key, where = "iref_27c_3v3", {"view": "extracted", "corner": "mos_ss/cap_wcs"}
    r = spec.row(key)
    past = math.nextafter(r.hi, math.inf)
    # fresh fails, recorded passes at the same point: the row fails
    fresh, rec = split_ci(ALL_MET)
    fresh = set_value(fresh, key, past, where)
    st = unmet.assess_row(r, merged(fresh, rec))
    assert not st.met and len(st.failing) == 1 and st.failing[0].value == past
    # fresh passes, recorded fails there: the fresh figure counts
    fresh, rec = split_ci(ALL_MET)
    rec = set_value(rec, key, past, where)
    assert unmet.assess_row(r, merged(fresh, rec)).met


def test_recorded_failing_skewed_corner_fails_the_row():
    key = "ripple"
    r = spec.row(key)
    fresh, rec = split_ci(ALL_MET)
    where = {"view": "schematic", "corner": "mos_sf/cap_typ", "temp_c": 125.0, "vdd": 2.0}
    rec = set_value(rec, key, math.nextafter(r.hi, math.inf), where)
    st = unmet.assess_row(r, merged(fresh, rec))
    assert not st.met and len(st.failing) == 1 and st.failing[0].corner == "mos_sf/cap_typ"


def test_recorded_cli_and_garbled(tmp_path):
    fresh, rec = split_ci(ALL_MET)
    (tmp_path / "f.json").write_text(json.dumps(fresh))
    (tmp_path / "r.json").write_text(json.dumps(rec))
    p = cli("--figures", tmp_path / "f.json", "--recorded", tmp_path / "r.json")
    assert p.returncode == 0, p.stderr
    assert "binding rows met 6 of 6" in p.stdout and "same design" in p.stdout
    (tmp_path / "g.json").write_text(json.dumps(rec)[:-40])
    p = cli("--figures", tmp_path / "f.json", "--recorded", tmp_path / "g.json")
    assert p.returncode == unmet.EXIT_INPUT
    p = cli("--figures", tmp_path / "f.json", "--recorded", tmp_path / "absent.json")
    assert p.returncode == unmet.EXIT_INPUT
    bad = copy.deepcopy(fresh)
    bad["run"]["fingerprint"] = {"schematic": ""}
    (tmp_path / "b.json").write_text(json.dumps(bad))
    p = cli("--figures", tmp_path / "b.json")
    assert p.returncode == unmet.EXIT_INPUT and "fingerprint" in p.stderr


@pytest.mark.parametrize("view", [None, "schematic", "extracted"])
def test_recorded_run_builds_the_skewed_corner_set_only_for_the_same_design(view):
    """The recorded make pvt run claims corners_skewed: it counts for the
    fresh run only when the record's schematic and extracted views are of
    this design; its other claims never count."""
    fresh, rec = split_ci(ALL_MET)
    fresh["built"] = [b for b in fresh["built"] if b != "corners_skewed"]
    rec["built"] = ["corners_skewed", "vref"]
    if view:
        rec["run"]["fingerprint"][view] = "c" * 64
    figs = merged(fresh, rec)
    assert ("corners_skewed" in figs.built) is (view is None)
    assert "vref" in figs.built          # the fresh run's own claim, unchanged
    fresh["built"].remove("vref")
    assert "vref" not in merged(fresh, rec).built


def test_ci_coverage_is_what_the_ci_benches_simulate():
    """CI's points of each binding row on each view, from the points the
    flow simulates (flow.ci_points on the schematic, flow.extracted_points
    on the extracted view, flow.startup_points for the settling row): a
    figure at a point needs that point, the ratio both temperature ends at
    its supply, the line sensitivity the three supplies at its
    temperature."""
    from ifnano import flow
    sim = {"schematic": flow.ci_points(), "extracted": flow.extracted_points(kit.CORNERS)}
    su = {v: flow.startup_points(kit.CORNERS, view=v) for v in ("schematic", "extracted")}
    for row in spec.ROWS:
        if row.kind != "binding":
            continue
        for view in ("schematic", "extracted"):
            pts = su[view] if row.key == "settling" else sim[view]
            have = {(p.corner.name, p.temp_c, p.vdd) for p in pts}
            got = {(p.corner, p.temp_c, p.vdd) for p in unmet.ci_coverage(row) if p.view == view}
            want = set()
            for p in row.coverage:
                if p.view != view or p.corner not in spec.CORNERS:
                    continue
                ts = (p.temp_c,) if p.temp_c is not None else (-40.0, 125.0)
                vs = (p.vdd,) if p.vdd is not None else (2.0, 3.3, 3.6)
                if all((p.corner, t, v) in have for t in ts for v in vs):
                    want.add((p.corner, p.temp_c, p.vdd))
            assert got == want, (row.key, view)
            # every row has CI points on each view
            assert got, (row.key, view)
    n = lambda key, view: len([p for p in unmet.ci_coverage(spec.row(key)) if p.view == view])
    assert (n("ptat_ratio", "schematic"), n("ptat_ratio", "extracted")) == (9, 3)
    # the extracted view's line sensitivity at 27 C only (spec.CI_EXTRACTED_TV)
    assert (n("line_sensitivity", "schematic"), n("line_sensitivity", "extracted")) == (9, 3)
    assert {p.temp_c for p in unmet.ci_coverage(spec.row("line_sensitivity"))
            if p.view == "extracted"} == {27.0}
    assert (n("ripple", "schematic"), n("ripple", "extracted")) == (27, 15)
    assert (n("settling", "schematic"), n("settling", "extracted")) == (9, 3)
    assert {p.vdd for p in unmet.ci_coverage(spec.row("ptat_ratio")) if p.view == "extracted"} == {3.6}
    assert {p.temp_c for p in unmet.ci_coverage(spec.row("line_sensitivity"))
            if p.view == "schematic"} == {-40.0, 27.0, 125.0}
