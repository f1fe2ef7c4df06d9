"""The least and the greatest that the figures table reports (the lines
`reported <name> <view> least ... at ...; greatest ... at ...` and the
targets that take a least or a greatest), on unequal inputs in every order.

The statement of work, paragraph on CI: "Each worst, least or greatest
value that is judged, reported or written to Liberty has a test on unequal
inputs, in both orders, that fails when min and max change places."

Two kinds of input:
- synthetic records, three unequal values at three different points for
  each name and view the flow reports, given in all six orders; the
  expected least and greatest are picked here by sorting, not by the
  function under test;
- the figures of a clean CI run of commit 1cbb81c, as run and with the
  reported list reversed (the case c-reported-minmax, kept in
  tests/fixtures), printed by the case's own command
  (`python -m ifnano.flow --table FILE`); the expected lines are worked
  out here from the file's values, and six of them are also the literal
  lines the case's README gives.
"""
from __future__ import annotations

import itertools
import json
import subprocess
import sys
from pathlib import Path

import pytest

from ifnano import flow, kit, targets

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "fixtures" / "c-reported-minmax"
CASE_FILES = ("figures_as_run.json", "figures_reversed.json")
AS_RUN = json.loads((CASE / "figures_as_run.json").read_text(encoding="utf-8"))

# The (name, view) pairs whose least and greatest the table prints: every
# reported figure of the case's run but the per-point ones (those are in the
# per-point table, one value per point).
PAIRS = sorted({(r["name"], r["view"]) for r in AS_RUN["reported"]
                if not r["name"].endswith("_at_point")})


def at(r) -> str:
    """The point as the table writes it: corner, temperature, supply."""
    parts = [r["corner"] or ""]
    if r["temp_c"] is not None:
        parts.append(f"{r['temp_c']:g}C")
    if r["vdd"] is not None:
        parts.append(f"{r['vdd']:g}V")
    return " ".join(p for p in parts if p)


def rec(name, view, value, corner, temp, vdd, unit="A"):
    return {"name": name, "unit": unit, "view": view, "corner": corner, "temp_c": temp,
            "vdd": vdd, "value": value}


def general_line(lines, name, view):
    got = [x for x in lines if x.split()[:3] == ["reported", name, view]]
    assert len(got) == 1, (name, view, lines)
    return got[0]


def expected_part(rs) -> str:
    """'least X at P; greatest Y at Q (n points)' from the records, the
    least and greatest chosen by sorting on the value."""
    s = sorted(rs, key=lambda r: r["value"])
    lo, hi = s[0], s[-1]
    return (f"least {lo['value']:.4g} {lo['unit']} at {at(lo)}; "
            f"greatest {hi['value']:.4g} {hi['unit']} at {at(hi)} ({len(rs)} points)")


def test_the_case_covers_the_names_the_issue_lists():
    """The pairs taken from the case hold each kind of reported figure the
    table prints: the loop, the clock driver, the non-overlap, the start-up
    branch, the supply steps."""
    names = {n for n, _ in PAIRS}
    for n in ("loop_unity_gain", "loop_phase_margin", "loop_dc_gain",
              "clock_driver_current_10ns_edge", "clock_driver_current_1us_edge",
              "clock_driver_current_in_cell", "cell_nonoverlap_1_to_2", "cell_nonoverlap_2_to_1",
              "clock_nonoverlap_1_to_2", "clock_nonoverlap_2_to_1", "startup_branch_m10",
              "startup_branch_m11", "step_recovery_3.3_to_2V", "step_recovery_2_to_3.6V"):
        assert n in names, n


# Three unequal values at three different points; the least is negative so
# that a least taken by magnitude is caught too, and the greatest is not
# the first or the last of the list as given.
SYN = ((-2.0, kit.SLOW_HIGH_C.name, -40.0, 2.0),
       (7.0, kit.FAST_LOW_C.name, 125.0, 3.6),
       (3.0, kit.TYPICAL.name, 27.0, 3.3))


@pytest.mark.parametrize("perm", list(itertools.permutations(range(3))))
@pytest.mark.parametrize("name,view", PAIRS)
def test_least_and_greatest_of_each_reported_name_in_every_order(name, view, perm):
    unit = next(r["unit"] for r in AS_RUN["reported"] if r["name"] == name)
    rs = [rec(name, view, SYN[i][0] * 1e-9, *SYN[i][1:], unit=unit) for i in perm]
    # another name and view beside it, with values outside this one's range:
    # they must not enter its line
    other = [rec(name + "_x", view, 100e-9, kit.TYPICAL.name, 27.0, 3.3, unit=unit),
             rec(name, "elsewhere", -100e-9, kit.TYPICAL.name, 27.0, 3.3, unit=unit)]
    line = general_line(flow.reported_lines(rs + other, []), name, view)
    assert line.endswith(f"least -2e-09 {unit} at mos_ss/cap_wcs -40C 2V; "
                         f"greatest 7e-09 {unit} at mos_ff/cap_bcs 125C 3.6V (3 points)"), line


@pytest.mark.parametrize("order", [1, -1])
def test_two_unequal_values_least_first(order):
    """The smallest input: two values, either order."""
    rs = [rec("loop_phase_margin", "schematic", 60.0, kit.SLOW_HIGH_C.name, 125.0, 3.6, "deg"),
          rec("loop_phase_margin", "schematic", 70.0, kit.SLOW_HIGH_C.name, -40.0, 2.0, "deg")][::order]
    line = general_line(flow.reported_lines(rs, []), "loop_phase_margin", "schematic")
    assert "least 60 deg at mos_ss/cap_wcs 125C 3.6V; greatest 70 deg at mos_ss/cap_wcs -40C 2V" in line


# ---- the start-up branch target: the greatest magnitude of M10 and M11 -----------
def startup_target(lines):
    tg = targets.TARGETS_BY_KEY["startup_branch_current"]
    got = [x for x in lines if x.startswith(f"target {tg.text}:")]
    assert len(got) == 1, lines
    return got[0]


# (records as (name, value, corner, T, VDD), the expected magnitude in pA and
# its place). In the first set the greatest magnitude is a negative current:
# the greatest value (0.5 pA), the least value (-0.6 pA) and the least
# magnitude (0.2 pA) are each a different answer.
STARTUP_SETS = (
    ((("startup_branch_m10", 2e-13, kit.TYPICAL.name, 27.0, 3.3),
      ("startup_branch_m11", -6e-13, kit.FAST_LOW_C.name, -40.0, 3.6),
      ("startup_branch_m11", 5e-13, kit.SLOW_HIGH_C.name, 125.0, 2.0)),
     "0.6 pA (startup_branch_m11, schematic mos_ff/cap_bcs -40C 3.6V)"),
    ((("startup_branch_m11", 1e-13, kit.TYPICAL.name, 27.0, 3.3),
      ("startup_branch_m10", 4e-13, kit.SLOW_HIGH_C.name, 125.0, 2.0),
      ("startup_branch_m11", 2.5e-13, kit.FAST_LOW_C.name, -40.0, 3.6)),
     "0.4 pA (startup_branch_m10, schematic mos_ss/cap_wcs 125C 2V)"),
)


@pytest.mark.parametrize("perm", list(itertools.permutations(range(3))))
@pytest.mark.parametrize("records,expect", STARTUP_SETS)
def test_startup_target_is_the_greatest_magnitude_in_every_order(records, expect, perm):
    rs = [rec(records[i][0], "schematic", records[i][1], *records[i][2:]) for i in perm]
    line = startup_target(flow.reported_lines(rs, []))
    assert f"greatest magnitude {expect}: met" in line, line


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("big,ok", [(50e-12, True), (50.01e-12, False)])
def test_startup_target_each_side_with_a_small_one_beside(order, big, ok):
    """Just at and just past the target's 50 pA, with a smaller current at
    another point: the verdict follows the greatest magnitude."""
    rs = [rec("startup_branch_m10", "schematic", 1e-13, kit.TYPICAL.name, 27.0, 3.3),
          rec("startup_branch_m11", "schematic", -big, kit.SLOW_HIGH_C.name, 125.0, 2.0)][::order]
    line = startup_target(flow.reported_lines(rs, []))
    assert line.endswith(": met" if ok else ": missed"), line
    assert f"greatest magnitude {big * 1e12:.3g} pA (startup_branch_m11" in line


# ---- the case c-reported-minmax, by its own command --------------------------------
def table_of(fname: str) -> list:
    p = subprocess.run([sys.executable, "-m", "ifnano.flow", "--table", str(CASE / fname)],
                       cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    return p.stdout.splitlines()


@pytest.fixture(scope="module", params=CASE_FILES)
def case_table(request):
    doc = json.loads((CASE / request.param).read_text(encoding="utf-8"))
    return doc, table_of(request.param)


def test_the_two_case_files_differ_in_order_only():
    a = json.loads((CASE / CASE_FILES[0]).read_text(encoding="utf-8"))
    b = json.loads((CASE / CASE_FILES[1]).read_text(encoding="utf-8"))
    assert a["reported"] == list(reversed(b["reported"])) and a["reported"] != b["reported"]
    assert {k: v for k, v in a.items() if k != "reported"} == \
           {k: v for k, v in b.items() if k != "reported"}


def test_case_each_reported_line_is_worked_out_from_the_values(case_table):
    doc, lines = case_table
    by = {}
    for r in doc["reported"]:
        if not r["name"].endswith("_at_point"):
            by.setdefault((r["name"], r["view"]), []).append(r)
    assert sorted(by) == PAIRS
    unequal = 0
    for (name, view), rs in by.items():
        line = general_line(lines, name, view)
        assert line.endswith(expected_part(rs)), (line, expected_part(rs))
        unequal += len({r["value"] for r in rs}) > 1
    assert unequal >= 15          # 19 of the 30 hold unequal values in the case


def test_case_startup_target_from_the_values(case_table):
    doc, lines = case_table
    br = [r for r in doc["reported"] if r["name"] in ("startup_branch_m10", "startup_branch_m11")]
    w = sorted(br, key=lambda r: abs(r["value"]))[-1]
    line = startup_target(lines)
    assert (f"greatest magnitude {abs(w['value']) * 1e12:.3g} pA ({w['name']}, {w['view']} "
            f"{at(w)})") in line, line


# The lines the case's README gives, worked out there from the file's values.
CASE_README_LINES = (
    "reported loop_phase_margin          schematic  least 60.79 deg at mos_ss/cap_wcs 125C 3.6V; "
    "greatest 67.65 deg at mos_ss/cap_wcs -40C 2V (27 points)",
    "least 1559 Hz at mos_ff/cap_bcs -40C 2V; greatest 2075 Hz at mos_ss/cap_wcs 125C 3.6V (27 points)",
    "least 7.829e-09 s at mos_ff/cap_bcs -40C 3.6V; greatest 4.625e-08 s at mos_ss/cap_wcs 27C 2V "
    "(15 points)",
    "least 5.527e-09 A at mos_ss/cap_wcs -40C 2V; greatest 1.466e-08 A at mos_ff/cap_bcs 125C 3.6V "
    "(27 points)",
    "least 1.46e-13 A at mos_ss/cap_wcs 125C 2V; greatest 5.529e-13 A at mos_ff/cap_bcs -40C 3.6V "
    "(9 points)",
    "greatest magnitude 0.553 pA (startup_branch_m11, schematic mos_ff/cap_bcs -40C 3.6V)",
)
CASE_README_OWNERS = (("loop_phase_margin", "schematic"), ("loop_unity_gain", "schematic"),
                      ("cell_nonoverlap_1_to_2", "extracted"),
                      ("clock_driver_current_10ns_edge", "schematic"),
                      ("startup_branch_m11", "schematic"), None)


def test_case_readme_lines(case_table):
    _, lines = case_table
    for text, owner in zip(CASE_README_LINES, CASE_README_OWNERS):
        line = startup_target(lines) if owner is None else general_line(lines, *owner)
        assert text in line, (text, line)
