"""The specification as data: the binding and stretch rows of the statement
of work ("Statement of work: Ifnano, a nanoamp bias and reference subsystem
on IHP SG13G2 3.3 V devices.", sections "Binding rows for blocks 1 to 3" and
"Stretch rows"), and the inventory of everything that statement names as
work or proof.

Each row's text is the statement's line copied exactly; its limits are the
specification's limits, copied exactly and never revised. tests/test_spec.py
reads the statement of work itself and fails when any row, limit, range or
named item here differs from it.

Units. Every value and limit is stored in SI units, and a percentage as a
plain fraction:
    A (current), V (voltage), s (time), m^2 (area),
    "1"     a ratio or a relative deviation (3 %  -> 0.03),
    "1/V"   line sensitivity as a fraction per volt (3 %/V -> 0.03),
    "V/V"   line regulation (5 mV/V -> 5e-3),
    "1/degC" temperature coefficient (100 ppm/°C -> 1e-4).
A figure written to figures.json (see ifnano.unmet) uses the same units.
Each Row also keeps the unit the statement prints (doc_unit) and its scale
(SI value of one doc_unit), for printing only.

Conditions. The statement's general condition for binding rows is "all
corners, 2.0 to 3.6 V and -40 to 125 °C unless a row states otherwise".
"All corners" is every MOS/cap pair of the kit's corner libraries (five MOS
corners x three cap corners, kit.ALL_PAIRS), on the schematic and on the
extracted view. CI runs both views at the corners that the section "Proof"
names, the typical corner and the two extremes (kit.CORNERS); `make pvt`
runs both at every pair, and its figures count in CI only for the design
it ran (ifnano.unmet --recorded: same design fingerprint). The operating grid
is the two ends and the nominal point of each range: 2.0, 3.3 and 3.6 V,
and -40, 27 and 125 °C. The stretch rows state no conditions; they are
taken over the range the statement's opening paragraph gives for the whole
tag ("It must run from 2.0 to 3.6 V and from -40 to 125 °C"), on the same
corners. Where that is this project's reading and not the statement's
words, the row's `reading` field says so.

Coverage. A row can be judged met only when a figure exists at every point
of its coverage: view x corner x temperature x supply. A None temperature
(or supply) means that one figure spans that axis (e.g. the PTAT ratio
spans -40..125 °C; the line sensitivity spans 2.0..3.6 V), and the figure
is written with temp_c (or vdd) null. Binding rows need the "extracted"
view as well as "schematic": the statement asks that each layout "meets its
figures after parasitic extraction", and the binding rows are those of
blocks 1 to 3, which are laid out as one cell.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from itertools import product

from . import kit

SOW_TITLE = ("Statement of work: Ifnano, a nanoamp bias and reference "
             "subsystem on IHP SG13G2 3.3 V devices.")
SOW_TITLE_PREFIX = "Statement of work: Ifnano"

# Operating range (statement of work, opening paragraph and the general
# condition of the binding rows).
SUPPLY_RANGE_V = (2.0, 3.6)
TEMP_RANGE_C = (-40.0, 125.0)
NOMINAL_VDD_V = 3.3
NOMINAL_TEMP_C = 27.0
# The grid on which figures are taken: both ends and the nominal point.
SUPPLIES_V = (2.0, 3.3, 3.6)
TEMPS_C = (-40.0, 27.0, 125.0)
GENERAL_CONDITION = ("They hold over all corners, 2.0 to 3.6 V and -40 to "
                     "125 °C unless a row states otherwise")

# Process corners judged: the typical corner and the two extremes (section
# "Proof": "every bench at the typical corner and the extreme corners"), and
# every MOS/cap pair of the kit (the binding rows' "all corners").
CORNERS = tuple(c.name for c in kit.CORNERS)
ALL_CORNERS = tuple(c.name for c in kit.ALL_PAIRS)
TYPICAL = kit.TYPICAL.name
# The pairs of "all corners" beyond the typical corner and the two extremes:
# the skewed MOS corners (mos_sf, mos_fs) and the other cap corners.
SKEWED_CORNERS = tuple(c for c in ALL_CORNERS if c not in CORNERS)
# CI's short form (the paragraph on CI: "ngspice runs the short form of
# every test bench and a script holds each measured figure against the
# specification table at typical and at least two extreme corners"). At
# each of CORNERS: on the schematic the steady-state bench, the AC bench
# and the stand-alone clock-driver bench run the whole grid (TEMPS_C x
# SUPPLIES_V), the independent runs CI_INDEP_TV and the supply-step bench
# 27 °C; on the extracted view the steady-state bench runs CI_EXTRACTED_TV; the
# start-up bench, the longest run of all, runs its short form
# (ifnano.bench_startup.run_point_short) at CI_STARTUP_TV: on the
# schematic at the nominal point and the two opposite extremes of
# temperature and supply (CI_EXTREME_TV), on the R/C-extracted view at the
# nominal point (of the 9 points the CI run of 675ed44 ran there, the
# greatest extracted settling lay at mos_ss/cap_wcs, 27 C, 3.3 V). make
# pvt runs every bench in full at every point of the grid at every pair.
CI_EXTREME_TV = ((NOMINAL_TEMP_C, NOMINAL_VDD_V), (TEMP_RANGE_C[0], SUPPLY_RANGE_V[1]),
                 (TEMP_RANGE_C[1], SUPPLY_RANGE_V[0]))
# The independent runs' points (ifnano.crosscheck, flow.indep_points):
# CI_EXTREME_TV, 27 °C at the two ends of the supply (the line sensitivity
# at 27 °C) and 125 °C/3.6 V (the PTAT ratio at 3.6 V, with -40 °C/3.6 V);
# 6 of the 9 per corner.
CI_INDEP_TV = CI_EXTREME_TV + ((NOMINAL_TEMP_C, SUPPLY_RANGE_V[0]),
                               (NOMINAL_TEMP_C, SUPPLY_RANGE_V[1]),
                               (TEMP_RANGE_C[1], SUPPLY_RANGE_V[1]))
# The R/C-extracted view's steady-state points: 27 °C at the three
# supplies (Iref and the supply current at 3.3 V, the line sensitivity at
# 27 °C), -40 °C/3.6 V (where the greatest extracted ripple of the CI run
# of 675ed44 lay, 1.665 % at mos_ff/cap_bcs, and the 2.005 % read at
# mos_ff/cap_wcs, see README) and 125 °C/3.6 V (the PTAT ratio at 3.6 V);
# 5 of the 9 per corner, so that every binding row is re-simulated on the
# extracted view in CI (make pvt runs the whole grid).
CI_EXTRACTED_TV = ((NOMINAL_TEMP_C, NOMINAL_VDD_V), (NOMINAL_TEMP_C, SUPPLY_RANGE_V[0]),
                   (NOMINAL_TEMP_C, SUPPLY_RANGE_V[1]), (TEMP_RANGE_C[0], SUPPLY_RANGE_V[1]),
                   (TEMP_RANGE_C[1], SUPPLY_RANGE_V[1]))


def ci_steady_tv(view: str) -> tuple:
    """The (temperature, supply) points of the steady-state bench in CI."""
    if view == "extracted":
        return CI_EXTRACTED_TV
    return tuple(product(TEMPS_C, SUPPLIES_V))


CI_STARTUP_TV = {"schematic": CI_EXTREME_TV,
                 "extracted": ((NOMINAL_TEMP_C, NOMINAL_VDD_V),)}


def ci_tv(row_key: str, view: str) -> tuple:
    """The (temperature, supply) points CI simulates for a row's figures on
    a view: the start-up bench's for the settling row, else the steady-state
    bench's."""
    return CI_STARTUP_TV[view] if row_key == "settling" else ci_steady_tv(view)

# Monte Carlo of section "Proof": "a 30-run fixed-seed Monte Carlo".
MC_RUNS = 30
# External clock input of work item 3 ("fed by an external 100 kHz input").
CLOCK_HZ = 100e3
# The paragraph on CI: the check "ends within 60 minutes". Judged on the
# elapsed time from the start of the CI script to the unmet list (the last
# step of make check); 60 minutes passes, a second more does not.
CI_BOUND_MIN = 60
CI_BOUND_S = CI_BOUND_MIN * 60.0

VIEWS = ("schematic", "extracted", "layout")
KINDS = ("binding", "stretch")

# Every item of blocks 1 to 3 (work items 1 to 3); a binding row is a row of
# "blocks 1 to 3" and cannot count as met before they are all built, laid
# out as one cell and re-simulated after extraction (work item 6).
BLOCKS_1_3 = ("sizing_script", "ptat_core_small", "ca", "error_amplifier",
              "ripple_filter", "startup", "clock_driver")
LAYOUT_1_3 = ("layout_blocks_1_3", "extraction", "resim_extracted")


def indep(row_key: str) -> str:
    """The inventory key of the independent check of a row's figure (the
    paragraph on CI: "Each reported figure ... is compared with an
    independent simulation"). A row that needs one cannot be met before it
    is built."""
    return "indep_" + row_key


# Rows whose figure the project reports today or will first: each needs its
# independent check (inventory keys indep_<row>).
INDEPENDENT_ROWS = ("iref_27c_3v3", "ptat_ratio", "line_sensitivity", "ripple",
                    "supply_current", "core_area")


@dataclass(frozen=True)
class Conditions:
    """Where a row is judged.

    corners       process corners (kit corner names); () for a row that no
                  corner applies to (the core area)
    temps_c       temperatures at which one figure each is taken; None when
                  one figure spans temperature (figure's temp_c is null)
    vdds_v        supplies likewise (figure's vdd is null when None)
    temp_range_c  a figure's temp_c must lie in this range (the span, when
                  temps_c is None)
    vdd_range_v   likewise for vdd
    stated        what the row's own text states, in SI units:
                  temp_c, vdd_v (a stated point), temp_num_c / temp_den_c
                  (the ratio's temperatures), vdd_lo_v / vdd_hi_v (a stated
                  supply span), band (settling band, fraction), ramp_s
                  (supply ramp time), includes (blocks the figure includes)
    general       True when the binding rows' general condition applies
    view_corners  corners of one view where they differ from `corners`
                  (a binding row: every pair on the schematic, the typical
                  corner and both extremes on the extracted view)
    """
    corners: tuple
    temps_c: tuple | None
    vdds_v: tuple | None
    temp_range_c: tuple
    vdd_range_v: tuple
    stated: dict = field(default_factory=dict)
    general: bool = False
    view_corners: dict = field(default_factory=dict)

    def corners_of(self, view: str) -> tuple:
        return self.view_corners.get(view, self.corners)


@dataclass(frozen=True)
class Point:
    """One coverage point: a figure is needed here."""
    view: str
    corner: str | None
    temp_c: float | None
    vdd: float | None


@dataclass(frozen=True)
class Row:
    key: str
    kind: str            # 'binding' or 'stretch'
    text: str            # the statement's line, exactly
    phrase: str          # the part of `text` that holds this row's limit
    quantity: str        # what the figure is
    unit: str            # SI unit of value and limits
    doc_unit: str        # unit as the statement prints it
    scale: float         # SI value of one doc_unit (printing only)
    lo: float | None     # lower limit (None: open)
    hi: float | None     # upper limit (None: open)
    lo_strict: bool      # True: value must be > lo; False: >= lo
    hi_strict: bool      # True: value must be < hi ("below"); False: <= hi ("at most")
    nonneg: bool         # the figure is a magnitude: a negative one is malformed
    conditions: Conditions
    views: tuple         # views a figure must exist in
    requires: tuple      # inventory keys that must be built first
    reading: str = ""    # where the project reads more than the words say

    @property
    def coverage(self) -> tuple:
        c = self.conditions
        temps = c.temps_c if c.temps_c is not None else (None,)
        vdds = c.vdds_v if c.vdds_v is not None else (None,)
        return tuple(Point(v, k, t, s) for v in self.views
                     for k, t, s in product(c.corners_of(v) or (None,), temps, vdds))


def _req(*keys):
    out = []
    for k in keys:
        if k not in out:
            out.append(k)
    return tuple(out)


_GRID = dict(corners=CORNERS, temps_c=TEMPS_C, vdds_v=SUPPLIES_V,
             temp_range_c=TEMP_RANGE_C, vdd_range_v=SUPPLY_RANGE_V)
# Binding rows: every pair on both views (CI runs the CI corners; make pvt
# every pair).
_BIND_CORNERS = dict(corners=ALL_CORNERS)
_BIND_GRID = dict(_GRID, **_BIND_CORNERS)
_BIND_VIEWS = ("schematic", "extracted")
_BIND_REQ = BLOCKS_1_3 + LAYOUT_1_3
_OPEN_STRETCH = ("Stretch rows state no conditions: judged over the "
                 "operating range of the statement's opening paragraph "
                 "(2.0 to 3.6 V, -40 to 125 °C) at the typical and extreme "
                 "corners.")

ROWS: tuple[Row, ...] = (
    # ---------------------------------------------------------- binding
    Row(key="iref_27c_3v3", kind="binding",
        text="Iref at 27 °C and 3.3 V: 4.0 to 6.0 nA.",
        phrase="4.0 to 6.0 nA",
        quantity="Iref: the reference's output current, averaged over whole "
                 "clock periods after settling",
        unit="A", doc_unit="nA", scale=1e-9,
        lo=4.0e-9, hi=6.0e-9, lo_strict=False, hi_strict=False, nonneg=False,
        conditions=Conditions(
            **_BIND_CORNERS, temps_c=(27.0,), vdds_v=(3.3,),
            temp_range_c=(27.0, 27.0), vdd_range_v=(3.3, 3.3),
            stated={"temp_c": 27.0, "vdd_v": 3.3}, general=True),
        views=_BIND_VIEWS, requires=_req(indep("iref_27c_3v3"), *_BIND_REQ)),
    Row(key="ptat_ratio", kind="binding",
        text="I(125 °C)/I(-40 °C): 1.55 to 1.85.",
        phrase="1.55 to 1.85",
        quantity="Iref at 125 °C divided by Iref at -40 °C, same corner and "
                 "supply",
        unit="1", doc_unit="", scale=1.0,
        lo=1.55, hi=1.85, lo_strict=False, hi_strict=False, nonneg=False,
        conditions=Conditions(
            **_BIND_CORNERS, temps_c=None, vdds_v=SUPPLIES_V,
            temp_range_c=(-40.0, 125.0), vdd_range_v=SUPPLY_RANGE_V,
            stated={"temp_num_c": 125.0, "temp_den_c": -40.0}, general=True),
        views=_BIND_VIEWS, requires=_req(indep("ptat_ratio"), *_BIND_REQ)),
    Row(key="line_sensitivity", kind="binding",
        text="Line sensitivity from 2.0 to 3.6 V: at most 3 %/V.",
        phrase="at most 3 %/V",
        quantity="relative change of Iref per volt of supply over 2.0 to "
                 "3.6 V, as a magnitude (fraction per volt)",
        unit="1/V", doc_unit="%/V", scale=1e-2,
        lo=None, hi=3e-2, lo_strict=False, hi_strict=False, nonneg=True,
        conditions=Conditions(
            **_BIND_CORNERS, temps_c=TEMPS_C, vdds_v=None,
            temp_range_c=TEMP_RANGE_C, vdd_range_v=(2.0, 3.6),
            stated={"vdd_lo_v": 2.0, "vdd_hi_v": 3.6}, general=True),
        views=_BIND_VIEWS,
        requires=_req(indep("line_sensitivity"), *_BIND_REQ)),
    Row(key="ripple", kind="binding",
        text="Output ripple: at most 2 % peak-to-peak.",
        phrase="at most 2 %",
        quantity="peak-to-peak ripple of the output current over whole clock "
                 "periods after settling, divided by its average",
        unit="1", doc_unit="%", scale=1e-2,
        lo=None, hi=2e-2, lo_strict=False, hi_strict=False, nonneg=True,
        conditions=Conditions(**_BIND_GRID, stated={}, general=True),
        views=_BIND_VIEWS,
        requires=_req("ripple_filter", indep("ripple"), *_BIND_REQ)),
    Row(key="settling", kind="binding",
        text="Settling to within 1 % after a 10 µs supply ramp: at most 2 ms.",
        phrase="at most 2 ms",
        quantity="time from the start of a 10 µs supply ramp until Iref stays "
                 "within 1 % of its final value",
        unit="s", doc_unit="ms", scale=1e-3,
        lo=None, hi=2e-3, lo_strict=False, hi_strict=False, nonneg=True,
        conditions=Conditions(**_BIND_GRID, stated={"band": 0.01, "ramp_s": 10e-6},
                              general=True),
        views=_BIND_VIEWS, requires=_req("startup", *_BIND_REQ),
        reading="Time counted from the start of the ramp."),
    Row(key="supply_current", kind="binding",
        text="Total supply current at 3.3 V and 27 °C, start-up and clock "
             "driver included: at most 80 nA.",
        phrase="at most 80 nA",
        quantity="average current drawn from the supply by blocks 1 to 3, "
                 "start-up and clock driver included, over whole clock "
                 "periods after settling",
        unit="A", doc_unit="nA", scale=1e-9,
        lo=None, hi=80e-9, lo_strict=False, hi_strict=False, nonneg=True,
        conditions=Conditions(
            **_BIND_CORNERS, temps_c=(27.0,), vdds_v=(3.3,),
            temp_range_c=(27.0, 27.0), vdd_range_v=(3.3, 3.3),
            stated={"vdd_v": 3.3, "temp_c": 27.0,
                    "includes": ("start-up", "clock driver")},
            general=True),
        views=_BIND_VIEWS,
        requires=_req("startup", "clock_driver", indep("supply_current"),
                      *_BIND_REQ)),
    # ---------------------------------------------------------- stretch
    Row(key="iref_mismatch", kind="stretch",
        text="Iref mismatch σ/μ at most 3 %.",
        phrase="at most 3 %",
        quantity="standard deviation over mean of Iref across the 30-run "
                 "fixed-seed Monte Carlo (mismatch)",
        unit="1", doc_unit="%", scale=1e-2,
        lo=None, hi=3e-2, lo_strict=False, hi_strict=False, nonneg=True,
        conditions=Conditions(
            corners=(TYPICAL,), temps_c=(27.0,), vdds_v=(3.3,),
            temp_range_c=TEMP_RANGE_C, vdd_range_v=SUPPLY_RANGE_V, stated={}),
        views=("schematic",),
        requires=_req("mc_30", *BLOCKS_1_3),
        reading="Judged on the Monte Carlo at the typical corner, 27 °C and "
                "3.3 V (the nominal point)."),
    Row(key="vref_level", kind="stretch",
        text="Vref below 1 V, with TC at most 100 ppm/°C and line regulation "
             "at most 5 mV/V.",
        phrase="below 1 V",
        quantity="the sub-1 V reference's output voltage",
        unit="V", doc_unit="V", scale=1.0,
        lo=None, hi=1.0, lo_strict=False, hi_strict=True, nonneg=True,
        conditions=Conditions(**_GRID, stated={}),
        views=("schematic",), requires=_req("vref", *BLOCKS_1_3),
        reading=_OPEN_STRETCH),
    Row(key="vref_tc", kind="stretch",
        text="Vref below 1 V, with TC at most 100 ppm/°C and line regulation "
             "at most 5 mV/V.",
        phrase="at most 100 ppm/°C",
        quantity="temperature coefficient of Vref over -40 to 125 °C, as a "
                 "magnitude (per °C)",
        unit="1/degC", doc_unit="ppm/°C", scale=1e-6,
        lo=None, hi=100e-6, lo_strict=False, hi_strict=False, nonneg=True,
        conditions=Conditions(
            corners=CORNERS, temps_c=None, vdds_v=SUPPLIES_V,
            temp_range_c=TEMP_RANGE_C, vdd_range_v=SUPPLY_RANGE_V, stated={}),
        views=("schematic",), requires=_req("vref", *BLOCKS_1_3),
        reading=_OPEN_STRETCH),
    Row(key="vref_line", kind="stretch",
        text="Vref below 1 V, with TC at most 100 ppm/°C and line regulation "
             "at most 5 mV/V.",
        phrase="at most 5 mV/V",
        quantity="change of Vref per volt of supply over 2.0 to 3.6 V, as a "
                 "magnitude (V/V)",
        unit="V/V", doc_unit="mV/V", scale=1e-3,
        lo=None, hi=5e-3, lo_strict=False, hi_strict=False, nonneg=True,
        conditions=Conditions(
            corners=CORNERS, temps_c=TEMPS_C, vdds_v=None,
            temp_range_c=TEMP_RANGE_C, vdd_range_v=SUPPLY_RANGE_V, stated={}),
        views=("schematic",), requires=_req("vref", *BLOCKS_1_3),
        reading=_OPEN_STRETCH),
    Row(key="filter_cutoff", kind="stretch",
        text="Filter cutoff within ±3 % over temperature.",
        phrase="within ±3 %",
        quantity="relative deviation of the log-domain filter's cutoff "
                 "frequency at a temperature from its value at 27 °C, same "
                 "corner and supply",
        unit="1", doc_unit="%", scale=1e-2,
        lo=-3e-2, hi=3e-2, lo_strict=False, hi_strict=False, nonneg=False,
        conditions=Conditions(
            corners=CORNERS, temps_c=(-40.0, 125.0), vdds_v=SUPPLIES_V,
            temp_range_c=TEMP_RANGE_C, vdd_range_v=SUPPLY_RANGE_V, stated={}),
        views=("schematic",),
        requires=_req("log_filter", "vref", *BLOCKS_1_3),
        reading="'Within ±3 % over temperature' is read as: the cutoff at "
                "-40 °C and at 125 °C is within ±3 % of the cutoff at 27 °C "
                "(same corner and supply). " + _OPEN_STRETCH),
    Row(key="core_area", kind="stretch",
        text="Core area at most 0.03 mm².",
        phrase="at most 0.03 mm²",
        quantity="area of the bounding box of the laid-out cell of blocks 1 "
                 "to 3",
        unit="m^2", doc_unit="mm²", scale=1e-6,
        lo=None, hi=0.03e-6, lo_strict=False, hi_strict=False, nonneg=True,
        conditions=Conditions(
            corners=(), temps_c=None, vdds_v=None,
            temp_range_c=TEMP_RANGE_C, vdd_range_v=SUPPLY_RANGE_V, stated={}),
        views=("layout",),
        requires=_req("layout_blocks_1_3", indep("core_area")),
        reading="'Core' is read as the laid-out cell of blocks 1 to 3 (work "
                "item 6), the only layout the statement asks for."),
)

ROWS_BY_KEY = {r.key: r for r in ROWS}
BINDING = tuple(r for r in ROWS if r.kind == "binding")
STRETCH = tuple(r for r in ROWS if r.kind == "stretch")


def row(key: str) -> Row:
    try:
        return ROWS_BY_KEY[key]
    except KeyError:
        raise KeyError(f"unknown row key {key!r}") from None


def _finite(value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"figure {value!r} is not a number")
    v = float(value)
    if not math.isfinite(v):
        raise ValueError(f"figure {value!r} is not finite: undecided")
    return v


def judge(row: Row, value) -> bool:
    """True when `value` (SI units) meets the row's limits.

    Strict where the statement says "below" (hi_strict), inclusive where it
    says "at most", "A to B" or "within ±X" (both ends included). A value
    that is not a finite number, or a negative one for a magnitude, cannot
    be judged and raises ValueError: it is never a pass.
    """
    v = _finite(value)
    if row.nonneg and v < 0:
        raise ValueError(f"{row.key}: figure {v!r} is negative, but the row's "
                         "figure is a magnitude")
    if row.lo is not None:
        if v < row.lo or (row.lo_strict and v == row.lo):
            return False
    if row.hi is not None:
        if v > row.hi or (row.hi_strict and v == row.hi):
            return False
    return True


def margin(row: Row, value) -> float:
    """Distance from `value` to the nearest limit, negative outside.

    The least margin over a set of figures is the worst figure: the least
    value for a lower limit alone, the greatest for an upper limit alone,
    and for two limits the one furthest outside, or nearest a limit when
    all are inside.
    """
    v = _finite(value)
    terms = []
    if row.lo is not None:
        terms.append(v - row.lo)
    if row.hi is not None:
        terms.append(row.hi - v)
    if not terms:
        raise ValueError(f"{row.key}: row has no limit")
    return min(terms)


def worst(row: Row, values) -> float:
    """The worst of several figures: the one with the least margin."""
    vals = list(values)
    if not vals:
        raise ValueError(f"{row.key}: no figure to take the worst of")
    return min(vals, key=lambda v: margin(row, v))


def fmt(row: Row, value) -> str:
    """A figure in the unit the statement prints (e.g. '5.1 nA')."""
    return f"{_finite(value) / row.scale:.4g} {row.doc_unit}".rstrip()


def limit_text(row: Row) -> str:
    """The row's limit as the statement words it (e.g. 'at most 80 nA')."""
    return row.phrase


# ----------------------------------------------------------------- inventory
@dataclass(frozen=True)
class Item:
    """One thing the statement of work names as work or proof.

    quote     words of the statement that name it, copied exactly
    section   the statement's section (its paragraph heading)
    checks    for a fault: the checks that may count as catching it
    source    where the unmet list takes the item's state from:
              "figures"  the figures file's 'built' list (the flow's claim)
              "faults"   the faults file (every fault)
              "evidence" only the evidence file, written by the test that
                         shows it (a 'built' claim in the figures file is
                         ignored)
              "elapsed"  only the CI's elapsed time (--elapsed-s)
              "recipe"   only the project's own Makefile, whose recipe the
                         unmet list reads itself (make -n; nothing run)
    needs     items that must be built before a claim of this one counts:
              a claim whose needs are not all built is listed as not built,
              with `needs_why`
    needs_why why such a claim does not count (default: a generic line)
    gates     for a "figures" item: the sign-off gates of the figures file
              (section "checks", each {"pass": bool, ...}) that show it.
              The item is built when claimed or when every one of these
              gates is recorded passing (its needs built in both cases);
              one of them recorded failing or undecided leaves it unbuilt,
              whatever the 'built' list claims.
    """
    key: str
    kind: str
    what: str
    section: str
    quote: str
    checks: tuple = ()
    source: str = "figures"
    needs: tuple = ()
    needs_why: str = ""
    gates: tuple = ()


_W = "Work, in build order"
_P = "Proof"
_B = "Binding rows for blocks 1 to 3"
_CI = "the paragraph on CI"
_NR = "Next release"
ITEM_KINDS = ("script", "block", "bench", "layout", "check", "view",
              "corner_set", "monte_carlo", "fault", "next_release")
ITEM_SOURCES = ("figures", "faults", "evidence", "elapsed", "recipe")
FAULT_CHECKS = ("spec", "lvs", "drc", "ring", "overlap")

# Work item 6 lays out blocks 1 to 3 as one cell. A layout item or sign-off
# check of work item 6 counts only once that cell is built (the item
# layout_blocks_1_3, whose own line says why it is not): a check that passed
# on a cell holding less is not that item.
NOT_ONE_CELL = "blocks 1 to 3 are not laid out as one cell"
# The sign-off gates of the flow (figures.json, section "checks") that show
# the cell of blocks 1 to 3: drawn ("layout") and matching the netlist of
# every block of 1 to 3 in LVS ("lvs"; the LVS netlist is written from the
# device tables of all of them).
CELL_GATES = ("layout", "lvs")

_LAYOUT = dict(needs=("layout_blocks_1_3",), needs_why=NOT_ONE_CELL)
# The short form of every test bench (the paragraph on CI: "ngspice runs the
# short form of every test bench"): one item per bench the work items call
# for. The top-level bench of work item 5 is the last of them.
_BENCH_QUOTE = "ngspice runs the short form of every test bench"
BENCHES = ("bench_steady_state", "bench_startup", "bench_supply_step",
           "bench_clock_driver", "bench_monte_carlo", "bench_vref",
           "bench_log_filter", "top_bench")
_FIVE_BLOCKS = ("ptat_core_small", "error_amplifier", "ca", "ripple_filter",
                "startup", "clock_driver", "vref", "log_filter")
_INDEP_HOW = ("simulation at the typical corner and both extremes",) * 5 + (
    "computation of the laid-out cell's area",)
_INDEP_QUOTE = ("Each reported figure and Liberty entry type is compared with "
                "an independent simulation")

INVENTORY: tuple[Item, ...] = (
    # work item 1
    Item("sizing_script", "script",
         "sizing script: rebuilds the published design point, prints the "
         "equation's figure beside the claimed 1 nA, sizes the sg13_hv "
         "version for 5 nA at 27 °C", _W + ", item 1",
         "Sizing script for the switched-capacitor PTAT current reference"),
    Item("ptat_core_small", "block",
         "PTAT core: weak-inversion beta multiplier M1/M2 (M2:M1 = p), "
         "mirror, cap_cmim C1 switched by transmission gates", _W + ", item 1",
         "It is a weak-inversion beta multiplier with M2:M1 = p and a "
         "cap_cmim C1, switched by transmission gates"),
    Item("error_amplifier", "block", "error amplifier equalising the two "
         "drains", _W + ", item 1", "An error amplifier equalises the two "
         "drains"),
    Item("ca", "block", "CA at the source of M2", _W + ", item 1",
         "CA sits at the source of M2"),
    Item("ripple_filter", "block", "RC ripple filter on the output",
         _W + ", item 1", "an RC filter removes ripple"),
    # work items 2 to 5
    Item("startup", "block", "start-up with zero static current (pull-up, "
         "sensing device, CS), sized from its RC time constant",
         _W + ", item 2", "Start-up with zero static current (pull-up "
         "device, sensing device and CS)"),
    Item("clock_driver", "block", "two-phase non-overlapping clock driver on "
         "hv devices, fed by an external 100 kHz input", _W + ", item 3",
         "Two-phase non-overlapping clock driver on hv devices, fed by an "
         "external 100 kHz input"),
    Item("vref", "block", "sub-1 V voltage reference (mirrored PTAT current "
         "plus CTAT current from a diode-connected npn13G2 across rppd)",
         _W + ", item 4", "Sub-1 V voltage reference"),
    Item("log_filter", "block", "four-transistor translinear log-domain "
         "low-pass filter, biased by the reference, as the load",
         _W + ", item 5", "Four-transistor translinear log-domain low-pass "
         "filter"),
    # the short form of every bench (CI); the top-level bench is work item 5
    Item("bench_steady_state", "bench", "steady-state bench: the core over "
         "whole clock periods after settling (Iref, PTAT ratio, line "
         "sensitivity, ripple, supply current)", _CI, _BENCH_QUOTE,
         needs=("ptat_core_small",)),
    Item("bench_startup", "bench", "start-up bench: from zero state through "
         "the 10 µs supply ramp of the settling row", _CI, _BENCH_QUOTE,
         needs=("startup",)),
    Item("bench_supply_step", "bench", "supply-step bench: recovery after "
         "steps of the supply within 2.0 to 3.6 V", _CI, _BENCH_QUOTE,
         needs=("ptat_core_small",)),
    Item("bench_clock_driver", "bench", "clock-driver bench: the two "
         "non-overlapping phases from the external 100 kHz input", _CI,
         _BENCH_QUOTE, needs=("clock_driver",)),
    Item("bench_monte_carlo", "bench", "Monte Carlo bench: fixed-seed "
         "local-mismatch runs, one ngspice process per sample", _CI,
         _BENCH_QUOTE, needs=("ptat_core_small",)),
    Item("bench_vref", "bench", "vref bench: Vref level, TC and line "
         "regulation", _CI, _BENCH_QUOTE, needs=("vref",)),
    Item("bench_log_filter", "bench", "log filter bench: the filter's cutoff "
         "over temperature", _CI, _BENCH_QUOTE, needs=("log_filter",)),
    Item("top_bench", "bench", "top-level bench running all five blocks from "
         "a supply ramp", _W + ", item 5",
         "A top-level bench runs all five blocks from a supply ramp",
         needs=_FIVE_BLOCKS),
    # work item 6
    Item("layout_blocks_1_3", "layout", "layout of blocks 1 to 3 as one cell",
         _W + ", item 6", "Layout of blocks 1 to 3 as one cell",
         needs=BLOCKS_1_3, needs_why="blocks 1 to 3 are not all built",
         gates=CELL_GATES),
    Item("layout_common_centroid", "layout", "common-centroid M1/M2 with "
         "dummies", _W + ", item 6", "common-centroid M1/M2 with dummies",
         **_LAYOUT),
    Item("layout_unit_caps", "layout", "unit cap_cmim arrays for C1 and CA",
         _W + ", item 6", "unit cap_cmim arrays for C1 and CA", **_LAYOUT),
    Item("layout_guard_ring", "layout", "guard ring around the switched node",
         _W + ", item 6", "a guard ring around the switched node", **_LAYOUT,
         gates=("ring",)),
    Item("drc_clean", "check", "zero errors on the kit's full DRC deck",
         _CI, "zero errors on the kit's full DRC deck", **_LAYOUT, gates=("drc",)),
    Item("lvs_clean", "check", "LVS match with pins and device sizes", _CI,
         "matches its schematic in LVS with pins and device sizes", **_LAYOUT,
         gates=("lvs",)),
    Item("extraction", "check", "R/C extraction by klayout-pex (--mode RC; the "
         "statement's fallback, Magic, is not written: klayout-pex installs)",
         _W + ", item 6", "R/C extraction (klayout-pex if it installs, else "
         "Magic on the kit's tech file)", **_LAYOUT, gates=("extraction",)),
    Item("resim_extracted", "check", "re-simulation of the extracted netlist",
         _W + ", item 6", "and re-simulation", **_LAYOUT),
    Item("extractor_missing_fails", "check", "a missing extractor fails the "
         "run: shown only by a test that removes the extractor and sees the "
         "run fail (the evidence file), never by an extraction that ran",
         _P, "A missing extractor fails the run", source="evidence"),
    # work item 7
    Item("symbol", "view", "symbol", _W + ", item 7", "Hand-over: symbol"),
    Item("lef", "view", "LEF", _W + ", item 7", "LEF"),
    Item("veriloga_model", "view", "Verilog-A model compiled by OpenVAF",
         _W + ", item 7", "a Verilog-A model compiled by OpenVAF"),
    Item("veriloga_check", "check", "Verilog-A model checked against the "
         "transistor level", _W + ", item 7",
         "checked against the transistor level"),
    Item("datasheet", "view", "datasheet", _W + ", item 7", "a datasheet"),
    # measurement
    Item("meas_crosscheck", "check", "average current and ripple from .tran "
         "over whole clock periods, cross-checked against .meas integrals",
         "the paragraph on periodic steady state",
         "cross-checked against .meas integrals"),
    Item("ptat_ideal_vt_check", "check", "PTAT ratio checked against an "
         "ideal-VT computation", _P, "The PTAT ratio is also checked against "
         "an ideal-VT computation"),
    # the independent check of each reported figure (CI)
    *(Item(indep(k), "check", f"the {k} figure compared with an "
           f"independent {how}, tightly enough to catch a factor of 2, a "
           "swapped sense, or min for max", _CI, _INDEP_QUOTE)
      for k, how in zip(INDEPENDENT_ROWS, _INDEP_HOW)),
    # corner sets, supplies, temperatures, Monte Carlo
    Item("corners_typ_extremes", "corner_set", "every bench at the typical "
         "corner and the two extremes: " + ", ".join(CORNERS), _P,
         "at the typical corner and the extreme corners", needs=BENCHES,
         needs_why="every bench at typical and extremes: not until every "
         "bench of the inventory is built"),
    Item("corners_skewed", "corner_set", "every other MOS/cap pair of 'all "
         "corners' (the skewed MOS corners and the other cap corners) on the "
         "schematic and extracted views: " + ", ".join(SKEWED_CORNERS), _B,
         "They hold over all corners"),
    Item("supplies", "corner_set", "supplies 2.0, 3.3 and 3.6 V", _B,
         "2.0 to 3.6 V"),
    Item("temperatures", "corner_set", "temperatures -40, 27 and 125 °C", _B,
         "-40 to 125 °C"),
    Item("mc_30", "monte_carlo", f"{MC_RUNS}-run fixed-seed Monte Carlo", _P,
         "a 30-run fixed-seed Monte Carlo", needs=("bench_monte_carlo",)),
    # CI's own bound
    Item("ci_within_60_min", "check", f"CI ends within {CI_BOUND_MIN} "
         "minutes: the elapsed time from the start of the CI script to the "
         "unmet list", _CI, "ends within 60 minutes", source="elapsed"),
    # next release: listed, gating nothing
    Item("trim_4bit_c1", "next_release", "a 4-bit cap_cmim trim on C1", _NR,
         "a 4-bit cap_cmim trim on C1"),
    Item("relaxation_clock", "next_release", "an on-chip relaxation clock "
         "biased from the reference", _NR,
         "an on-chip relaxation clock biased from the reference"),
    Item("variant_1v2", "next_release", "a 1.2 V sg13_lv variant", _NR,
         "a 1.2 V sg13_lv variant"),
    Item("make_mc", "next_release", "300-run Monte Carlo by make mc: shown by the "
         "Makefile's recipe, which the unmet list reads itself (make -n mc: one "
         "ifnano.bench_mc command asking for the fixed seeds 1..300); the 300 runs "
         "themselves take hours and are not run in CI",
         _NR, "300-run Monte Carlo by make mc", source="recipe"),
    # faults (section "Proof"), each must be caught
    Item("fault_ratio_1", "fault", "M2:M1 set to 1; Iref must fall below "
         "4 nA", _P, "M2:M1 set to 1: Iref must fall below 4 nA.", ("spec",),
         source="faults"),
    Item("fault_no_pullup", "fault", "start-up pull-up removed, run from zero "
         "state; the settling row must fail", _P,
         "Start-up pull-up removed, run from zero state: the settling row "
         "must fail.", ("spec",), source="faults", needs=("startup",)),
    Item("fault_no_ripple_cap", "fault", "ripple capacitor removed; ripple "
         "must exceed 2 %", _P,
         "Ripple capacitor removed: ripple must exceed 2 %.", ("spec",),
         source="faults", needs=("ripple_filter",)),
    Item("fault_c1_short", "fault", "C1 plates shorted in layout; LVS must "
         "fail", _P, "C1 plates shorted in layout: LVS must fail.", ("lvs",),
         source="faults"),
    Item("fault_cmim_spacing", "fault", "a cap_cmim spacing cut; DRC must "
         "fail", _P, "A cap_cmim spacing cut: DRC must fail.", ("drc",),
         source="faults"),
    Item("fault_guard_ring", "fault", "guard ring broken; a layout check "
         "(not R/C extraction) must fail", _P,
         "Guard ring broken: a layout check must fail, since R/C extraction "
         "cannot see it.", ("ring", "drc", "lvs"), source="faults"),
    Item("fault_net_open", "fault", "a net opened in the layout; LVS must "
         "fail", _CI, "a net shorted or opened in the layout", ("lvs",),
         source="faults"),
    Item("lvs_damage_wl", "fault", "one device's W or L just past the setup's "
         "tolerance; LVS alone must fail", _CI,
         "one device's W or L just past the setup's tolerance", ("lvs",),
         source="faults"),
    Item("lvs_damage_ports", "fault", "two ports swapped in the subcircuit "
         "line; LVS alone must fail", _CI,
         "two ports swapped in the subcircuit line", ("lvs",),
         source="faults"),
    Item("fault_clock_overlap", "fault", "the two clock phases made to "
         "overlap; the clock driver's overlap gate must fail", _W + ", item 3",
         "Two-phase non-overlapping clock driver", ("overlap",),
         source="faults", needs=("clock_driver",)),
)

INVENTORY_BY_KEY = {i.key: i for i in INVENTORY}
FAULTS = tuple(i for i in INVENTORY if i.kind == "fault")
BUILDABLE = tuple(i for i in INVENTORY if i.kind != "fault")
NEXT_RELEASE = tuple(i for i in INVENTORY if i.kind == "next_release")
EVIDENCE_ITEMS = tuple(i for i in INVENTORY if i.source == "evidence")
# Every gate of the figures file that an item is shown by (Item.gates).
ITEM_GATES = tuple(dict.fromkeys(g for i in INVENTORY for g in i.gates))
ELAPSED_ITEMS = tuple(i for i in INVENTORY if i.source == "elapsed")
RECIPE_ITEMS = tuple(i for i in INVENTORY if i.source == "recipe")


def _self_check() -> None:
    keys = [r.key for r in ROWS]
    assert len(keys) == len(set(keys)), "duplicate row key"
    ikeys = [i.key for i in INVENTORY]
    assert len(ikeys) == len(set(ikeys)), "duplicate inventory key"
    assert not set(keys) & set(ikeys), "row and inventory keys overlap"
    for r in ROWS:
        assert r.kind in KINDS, r.key
        assert r.phrase in r.text, r.key
        assert set(r.views) <= set(VIEWS), r.key
        for k in r.requires:
            # A row is judged from the figures file alone: what it requires
            # is an item that file can claim.
            assert k in INVENTORY_BY_KEY, (r.key, k)
            assert INVENTORY_BY_KEY[k].source == "figures", (r.key, k)
            assert INVENTORY_BY_KEY[k].kind != "next_release", (r.key, k)
    for k in INDEPENDENT_ROWS:
        assert indep(k) in ROWS_BY_KEY[k].requires, k
    for k in BENCHES:
        assert INVENTORY_BY_KEY[k].kind == "bench", k
    assert {i.key for i in INVENTORY if i.kind == "bench"} == set(BENCHES)
    for i in INVENTORY:
        assert i.kind in ITEM_KINDS, i.key
        assert i.source in ITEM_SOURCES, i.key
        assert (i.kind == "fault") == bool(i.checks) == (i.source == "faults"), i.key
        assert set(i.checks) <= set(FAULT_CHECKS), i.key
        for n in i.needs:
            assert n in INVENTORY_BY_KEY and n != i.key, (i.key, n)
            assert INVENTORY_BY_KEY[n].source == "figures", (i.key, n)
        assert not i.gates or i.source == "figures", i.key
    # needs form no cycle
    state: dict = {}

    def visit(k):
        if state.get(k) == "done":
            return
        assert state.get(k) != "open", f"inventory needs form a cycle at {k}"
        state[k] = "open"
        for n in INVENTORY_BY_KEY[k].needs:
            visit(n)
        state[k] = "done"
    for k in ikeys:
        visit(k)


_self_check()
