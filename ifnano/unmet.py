"""The unmet list: every binding or stretch row of the specification not
met, then every inventory item not yet built (or fault not caught), the
CI's elapsed time against the statement's 60 minutes, and the next-release
items (listed, gating nothing).

    python -m ifnano.unmet --figures build/check/figures.json \
        [--faults build/check/faults.json] [--evidence build/check/evidence.json] \
        [--elapsed-s SECONDS] [--registry met_rows.json] [--recorded reports/pvt_figures.json]

Exit status: 0 when it could judge (unmet rows, items not built, faults not
caught and a CI over 60 minutes are listed misses: they do not fail CI;
stretch rows gate nothing), 1 when --registry finds a problem (a registered
row now missed or not measured, or a binding row met but not recorded), 2
when it cannot judge: a missing, empty or garbled file, an unknown row,
item, fault or evidence key, a malformed entry, or an --elapsed-s that is
not a finite number of seconds >= 0. Nothing it cannot read counts as a
pass.

figures.json (written by the flow; units as in ifnano.spec: SI, percentages
as fractions):
    {"run": {"command": str, "commit": str},
     "figures": [{"row": <row key>, "view": "schematic"|"extracted"|"layout",
                  "corner": "mos_tt/cap_typ" | null, "temp_c": number | null,
                  "vdd": number | null, "value": number}, ...],
     "built": [<inventory key>, ...]}
An entry's corner, temp_c and vdd are null exactly where the row's coverage
has no such axis (a figure that spans temperature, e.g. the PTAT ratio, has
temp_c null; the core area has all three null). A temp_c or vdd outside the
row's conditions is malformed. Further keys of an entry (a cross-check
value, a note) are read past. Two further top-level sections may be
present: "errors" (a list of strings, printed in the list as FLOW ERROR
lines) and "checks" (an object: the gate records; only those of
spec.ITEM_GATES are read, see below).

What counts as built. A 'built' entry is the flow's claim. It counts for
nothing, and is printed as IGNORED, when it is not an inventory item, when
it is a fault (faults count only from the faults file), or when the item is
shown only by other evidence: the evidence file (e.g. "a missing extractor
fails the run": a test removes the extractor and sees the run fail), the
CI's elapsed time or the project's Makefile (make mc). Some items are also
shown by the run's own sign-off gates (section "checks", spec.Item.gates):
the layout of blocks 1 to 3 as one cell by the gates "layout" and "lvs"
passing on the cell, DRC, LVS, the guard ring and the extraction by theirs.
Such an item is built when claimed or when all its gates are recorded
passing; one of its gates recorded failing or undecided leaves it unbuilt
whatever is claimed; a gate record that is not {"pass": true|false, ...}
cannot be judged. An item whose prerequisites (spec.Item.needs) are not all
built is listed as not built, with the reason: a layout check counts only
once blocks 1 to 3 are laid out as one cell (the item layout_blocks_1_3,
which itself needs every block of 1 to 3 built); "every bench at the
typical and extreme corners" is not built before every bench of the
inventory is. A row's required items are judged the same way.

faults.json:
    {"<fault key>": {"caught": true|false, "check": "spec"|"lvs"|"drc"|"ring",
                     "detail": str}, ...}
A fault that is absent, not caught, or caught by a check the statement of
work does not name for it, is unmet. Without --faults every fault is listed
as not run.

evidence.json (written by tests through tests/conftest.py record_evidence):
    {"<evidence item key>": {"done": true|false, "detail": str}, ...}
Only the items whose source is "evidence" may appear (and, as evidence
files of earlier runs hold it, make_mc, which is read past: see below).
Without --evidence each such item is listed as not shown.

The next-release item "300-run Monte Carlo by make mc" is shown by the
project's own Makefile, not by a run's records: this list reads the
target's recipe itself (make -n mc in the project's root: one
ifnano.bench_mc command asking for the fixed seeds 1..300;
bench_mc.make_mc_recipe). Nothing is run; a recipe that cannot be read
leaves the item listed, with the reason.

--elapsed-s: seconds from the start of the CI script (.ci/run records it)
to this list; make check passes it. Up to 60 minutes (3600 s) is within the
statement's bound, anything more is a listed miss; without it the list says
the time was not measured, a listed miss as well.

met_rows.json: a JSON list of binding row keys recorded as met at every
point CI runs (the typical corner and the two extremes, both views, the
whole grid: the points the statement's section "Proof" and its paragraph on
CI name). A row once met fails CI when missed (statement of work, the
paragraph on CI): a registered row missed at any point the figures hold, or
not measured at a CI point, fails; a binding row met at every CI point and
not registered fails too (record it). The unmet list itself holds a binding
row unmet until it is met at every MOS/cap pair (a recorded make pvt run of
the same design covers the other twelve); see registry_check.

--recorded: the figures file of a recorded run (reports/pvt_figures.json,
written from `make pvt`, which runs every MOS/cap pair on both views; CI
runs the typical corner and both extremes). Its figures count at the points
this run did not cover, view by view, only where both files carry the same
design fingerprint of that view (run.fingerprint: {view: hash}, written by
the flow from the netlists and the sources that make the figures): a
recorded run of another design counts for nothing, and the list says so.
Without --recorded the list says that no recorded run was given: the other
MOS/cap pairs are then not measured and every binding row stays unmet (the
registry, judged at the CI points, gates all the same).
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit, spec

FIGURE_KEYS = ("row", "view", "corner", "temp_c", "vdd", "value")
OPTIONAL_SECTIONS = ("checks", "errors", "reported")
# A reported figure that no row of the specification holds (the loop's
# unity-gain frequency, the start-up branch's current, the recovery after a
# supply step): printed, never judged against a limit here.
REPORTED_KEYS = ("name", "unit", "view", "corner", "temp_c", "vdd", "value")
FAULT_KEYS = ("caught", "check", "detail")
EVIDENCE_KEYS = ("done", "detail")
EXIT_OK, EXIT_REGISTRY, EXIT_INPUT = 0, 1, 2
REPO = Path(__file__).resolve().parents[1]     # the project's root, its Makefile


class InputError(ValueError):
    """The input cannot be judged."""


@dataclass(frozen=True)
class Figure:
    row: str
    view: str
    corner: str | None
    temp_c: float | None
    vdd: float | None
    value: float

    @property
    def point(self) -> spec.Point:
        return spec.Point(self.view, self.corner, self.temp_c, self.vdd)


@dataclass(frozen=True)
class Figures:
    command: str
    commit: str
    figures: tuple
    built: frozenset     # items the figures file claims built (figures-source
                         # items only; see built_items for what counts)
    source: str = ""
    errors: tuple = ()   # the flow's own error lines, printed as they are
    ignored: tuple = ()  # 'built' entries that count for nothing, and why
    fingerprints: tuple = ()  # ((view, design fingerprint), ...) of the run
    notes: tuple = ()    # lines about recorded figures merged in (merge_recorded)
    gates: tuple = ()    # ((gate, True | False), ...): the run's recorded
                         # verdict of each gate in spec.ITEM_GATES it holds
                         # (False: failed or undecided); see gate_state

    def gate_state(self, name: str):
        """True (recorded passing), False (recorded failing or undecided)
        or None (no record of that gate in the figures file)."""
        return dict(self.gates).get(name)


# Why a 'built' claim of an item shown by other evidence counts for nothing.
IGNORED_WHY = {
    "faults": "a fault; faults count only from the faults file",
    "evidence": "shown only by the evidence file (a test that plants the "
                "condition and sees the run fail), never by the figures file",
    "elapsed": "shown only by the CI's elapsed time (--elapsed-s), never by "
               "the figures file",
    "recipe": "shown only by the project's Makefile, whose recipe this list "
              "reads itself, never by the figures file",
}


# ------------------------------------------------------------------ reading
def _reject_constant(name):
    raise InputError(f"non-finite number {name} in JSON")


def _no_dup_keys(pairs):
    out = {}
    for k, v in pairs:
        if k in out:
            raise InputError(f"duplicate key {k!r} in a JSON object")
        out[k] = v
    return out


def _read_json(path) -> object:
    p = Path(path)
    if not p.is_file():
        raise InputError(f"{p}: file missing")
    text = p.read_text(encoding="utf-8")
    if not text.strip():
        raise InputError(f"{p}: file empty")
    try:
        return json.loads(text, parse_constant=_reject_constant,
                          object_pairs_hook=_no_dup_keys)
    except json.JSONDecodeError as e:
        raise InputError(f"{p}: not JSON ({e})") from None
    except InputError as e:
        raise InputError(f"{p}: {e}") from None


def _number(v, what):
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise InputError(f"{what}: {v!r} is not a number")
    f = float(v)
    if not math.isfinite(f):
        raise InputError(f"{what}: {v!r} is not finite")
    return f


def _axis(v, allowed, rng, what, row):
    """A figure's temp_c or vdd: null exactly when the row has no points
    on that axis, else a number inside the row's range."""
    if allowed is None:
        if v is not None:
            raise InputError(f"{what}: must be null for row {row.key} (its "
                             "figure spans this axis)")
        return None
    if v is None:
        raise InputError(f"{what}: null, but row {row.key} is taken at points")
    f = _number(v, what)
    if not (rng[0] <= f <= rng[1]):
        raise InputError(f"{what}: {f:g} is outside row {row.key}'s "
                         f"conditions {rng[0]:g}..{rng[1]:g}")
    return f


def _figure(i, e) -> Figure:
    what = f"figures[{i}]"
    if not isinstance(e, dict):
        raise InputError(f"{what}: not an object")
    missing = [k for k in FIGURE_KEYS if k not in e]
    if missing:
        raise InputError(f"{what}: missing {', '.join(missing)}")
    key = e["row"]
    if not isinstance(key, str) or key not in spec.ROWS_BY_KEY:
        raise InputError(f"{what}: unknown row key {key!r}")
    row = spec.ROWS_BY_KEY[key]
    view = e["view"]
    if view not in row.views:
        raise InputError(f"{what}: view {view!r} is not one of row {key}'s "
                         f"views {row.views}")
    corner = e["corner"]
    if not row.conditions.corners:
        if corner is not None:
            raise InputError(f"{what}: corner must be null for row {key}")
    else:
        if not isinstance(corner, str) or corner.count("/") != 1:
            raise InputError(f"{what}: corner {corner!r} is not 'mos/cap'")
        try:
            corner = kit.Corner(*corner.split("/")).name
        except ValueError as err:
            raise InputError(f"{what}: {err}") from None
    c = row.conditions
    temp = _axis(e["temp_c"], c.temps_c, c.temp_range_c, what + ".temp_c", row)
    vdd = _axis(e["vdd"], c.vdds_v, c.vdd_range_v, what + ".vdd", row)
    value = _number(e["value"], what + ".value")
    if row.nonneg and value < 0:
        raise InputError(f"{what}.value: {value!r} is negative, but row "
                         f"{key}'s figure is a magnitude")
    return Figure(key, view, corner, temp, vdd, value)


def parse_figures(obj, source: str = "") -> Figures:
    where = source or "figures"
    if not isinstance(obj, dict):
        raise InputError(f"{where}: top level is not an object")
    for k in ("run", "figures", "built"):
        if k not in obj:
            raise InputError(f"{where}: no {k!r} section")
    extra = sorted(set(obj) - {"run", "figures", "built"} - set(OPTIONAL_SECTIONS))
    if extra:
        raise InputError(f"{where}: unknown section(s) {', '.join(extra)}")
    errors = obj.get("errors", [])
    if not isinstance(errors, list) or not all(isinstance(x, str) for x in errors):
        raise InputError(f"{where}: 'errors' is not a list of strings")
    checks = obj.get("checks", {})
    if not isinstance(checks, dict):
        raise InputError(f"{where}: 'checks' is not an object")
    gates = []
    for name in spec.ITEM_GATES:
        if name not in checks:
            continue
        g = checks[name]
        if not (isinstance(g, dict) and isinstance(g.get("pass"), bool)
                and isinstance(g.get("complete", True), bool)):
            raise InputError(f"{where}: checks.{name} is not a gate record "
                             "(an object with a true/false 'pass', and a "
                             "true/false 'complete' where given)")
        gates.append((name, g["pass"] and g.get("complete", True)))
    rep = obj.get("reported", [])
    if not isinstance(rep, list):
        raise InputError(f"{where}: 'reported' is not a list")
    for i, e in enumerate(rep):
        if not isinstance(e, dict) or sorted(k for k in e if k in REPORTED_KEYS) != sorted(REPORTED_KEYS):
            raise InputError(f"{where}: reported[{i}] needs {', '.join(REPORTED_KEYS)}")
        if not isinstance(e["name"], str) or not isinstance(e["unit"], str):
            raise InputError(f"{where}: reported[{i}]: name and unit must be strings")
        _number(e["value"], f"{where}: reported[{i}].value")
    run = obj["run"]
    if not (isinstance(run, dict) and isinstance(run.get("command"), str)
            and isinstance(run.get("commit"), str)):
        raise InputError(f"{where}: 'run' needs string 'command' and 'commit'")
    fps = run.get("fingerprint", {})
    if not (isinstance(fps, dict) and all(v in spec.VIEWS and isinstance(h, str) and h
                                          for v, h in fps.items())):
        raise InputError(f"{where}: run.fingerprint must map views to non-empty strings")
    if not isinstance(obj["figures"], list):
        raise InputError(f"{where}: 'figures' is not a list")
    try:
        figs = tuple(_figure(i, e) for i, e in enumerate(obj["figures"]))
    except InputError as e:
        raise InputError(f"{where}: {e}") from None
    built = obj["built"]
    if not isinstance(built, list) or not all(isinstance(b, str) for b in built):
        raise InputError(f"{where}: 'built' is not a list of strings")
    ignored = []
    for b in dict.fromkeys(built):
        item = spec.INVENTORY_BY_KEY.get(b)
        if item is None:
            ignored.append(f"{b}: not an item of the inventory")
        elif item.source != "figures":
            ignored.append(f"{b}: {IGNORED_WHY[item.source]}")
    known = frozenset(b for b in built if b in spec.INVENTORY_BY_KEY
                      and spec.INVENTORY_BY_KEY[b].source == "figures")
    return Figures(run["command"], run["commit"], figs, known, where,
                   tuple(errors), tuple(ignored), tuple(sorted(fps.items())),
                   gates=tuple(gates))


def load_figures(path) -> Figures:
    return parse_figures(_read_json(path), str(path))


# The item a recorded make pvt run builds for the fresh run it is merged into.
RECORDED_ITEM = "corners_skewed"
RECORDED_VIEWS = ("schematic", "extracted")


def merge_recorded(fresh: Figures, recorded: Figures) -> Figures:
    """The fresh figures plus a recorded run's (make pvt: every corner pair)
    at the points the fresh run did not cover, view by view, and only where
    the recorded run's design fingerprint of that view equals the fresh
    run's: a recorded figure of another design counts for nothing. A fresh
    figure always wins over a recorded one at the same point. The errors,
    fingerprints and other 'built' claims stay the fresh run's. Every view's
    outcome is a note line printed by render(). Of the recorded run's
    'built' claims only the corner set of every other MOS/cap pair
    (corners_skewed) counts, and only when its schematic and extracted
    views are of this design."""
    mine, theirs = dict(fresh.fingerprints), dict(recorded.fingerprints)
    have = {(f.row, f.point) for f in fresh.figures}
    added, notes = [], []
    for view in sorted({f.view for f in recorded.figures}):
        rec = [f for f in recorded.figures if f.view == view]
        a, b = mine.get(view), theirs.get(view)
        if not a or not b or a != b:
            why = ("the fresh run has no fingerprint of it" if not a else
                   "the recorded run has no fingerprint of it" if not b else
                   f"recorded design {b[:12]} is not this design {a[:12]}")
            notes.append(f"recorded {view} figures of {recorded.source} "
                         f"(run {recorded.command!r} at commit {recorded.commit!r}) "
                         f"not counted: {why}")
            continue
        new = [f for f in rec if (f.row, f.point) not in have]
        added += new
        notes.append(f"recorded {view} figures of {recorded.source} (run "
                     f"{recorded.command!r} at commit {recorded.commit!r}, same "
                     f"design {a[:12]}): {len(new)} counted at points this run "
                     f"did not cover, {len(rec) - len(new)} superseded by this run's")
    # The corner set the recorded run covers beyond CI's (every other
    # MOS/cap pair, on the schematic and extracted views) counts when the
    # record is of this design on both views and claims it.
    built = fresh.built
    same = all(mine.get(v) and mine.get(v) == theirs.get(v) for v in RECORDED_VIEWS)
    if same and RECORDED_ITEM in recorded.built:
        built = built | {RECORDED_ITEM}
        notes.append(f"{RECORDED_ITEM} built by the recorded run (same design on the "
                     f"{' and '.join(RECORDED_VIEWS)} views)")
    return dataclasses.replace(fresh, figures=fresh.figures + tuple(added), built=built,
                               notes=fresh.notes + tuple(notes))


def parse_faults(obj, source: str = "faults") -> dict:
    if not isinstance(obj, dict):
        raise InputError(f"{source}: top level is not an object")
    out = {}
    for key, e in obj.items():
        item = spec.INVENTORY_BY_KEY.get(key)
        if item is None or item.kind != "fault":
            raise InputError(f"{source}: unknown fault key {key!r}")
        if not isinstance(e, dict) or set(e) != set(FAULT_KEYS):
            raise InputError(f"{source}: {key}: needs exactly the keys "
                             f"{', '.join(FAULT_KEYS)}")
        if not isinstance(e["caught"], bool):
            raise InputError(f"{source}: {key}: 'caught' is not true/false")
        if e["check"] not in spec.FAULT_CHECKS:
            raise InputError(f"{source}: {key}: unknown check {e['check']!r}")
        if not isinstance(e["detail"], str):
            raise InputError(f"{source}: {key}: 'detail' is not a string")
        out[key] = dict(e)
    return out


def load_faults(path) -> dict:
    return parse_faults(_read_json(path), str(path))


def parse_evidence(obj, source: str = "evidence") -> dict:
    if not isinstance(obj, dict):
        raise InputError(f"{source}: top level is not an object")
    out = {}
    for key, e in obj.items():
        item = spec.INVENTORY_BY_KEY.get(key)
        if item is not None and item.source == "recipe":
            # Evidence files of earlier runs recorded it; the list now reads
            # the recipe itself (assess_items). Checked for form, then read
            # past (main prints a line saying so).
            pass
        elif item is None or item.source != "evidence":
            raise InputError(f"{source}: {key!r} is not an item shown by "
                             "evidence (" + ", ".join(
                                 i.key for i in spec.EVIDENCE_ITEMS) + ")")
        if not isinstance(e, dict) or set(e) != set(EVIDENCE_KEYS):
            raise InputError(f"{source}: {key}: needs exactly the keys "
                             f"{', '.join(EVIDENCE_KEYS)}")
        if not isinstance(e["done"], bool):
            raise InputError(f"{source}: {key}: 'done' is not true/false")
        if not isinstance(e["detail"], str) or not e["detail"].strip():
            raise InputError(f"{source}: {key}: 'detail' is not a non-empty "
                             "string (what was run and what it showed)")
        out[key] = dict(e)
    return out


def load_evidence(path) -> dict:
    return parse_evidence(_read_json(path), str(path))


def parse_elapsed(text) -> float:
    """--elapsed-s: a finite number of seconds >= 0, else InputError."""
    if isinstance(text, bool):
        raise InputError(f"--elapsed-s {text!r} is not a number of seconds")
    if isinstance(text, (int, float)):
        v = float(text)
    else:
        try:
            v = float(str(text).strip())
        except ValueError:
            raise InputError(f"--elapsed-s {text!r} is not a number of "
                             "seconds") from None
    if not math.isfinite(v) or v < 0:
        raise InputError(f"--elapsed-s {text!r} is not a finite number of "
                         "seconds >= 0")
    return v


def load_registry(path) -> list:
    obj = _read_json(path)
    if not isinstance(obj, list) or not all(isinstance(k, str) for k in obj):
        raise InputError(f"{path}: registry is not a JSON list of row keys")
    return obj


# ----------------------------------------------------------------- judging
@dataclass(frozen=True)
class RowStatus:
    row: spec.Row
    figures: tuple
    failing: tuple       # figures that miss the limit
    missing: tuple       # coverage points without a figure
    not_built: tuple     # required inventory keys not built
    worst: Figure | None
    best: Figure | None
    coverage: tuple = ()  # the points judged: the row's coverage, or its CI points

    @property
    def met(self) -> bool:
        return bool(self.figures) and not (self.failing or self.missing
                                           or self.not_built)


@dataclass(frozen=True)
class ItemStatus:
    item: spec.Item
    done: bool
    why: str


def worst_figure(row: spec.Row, figures):
    """The figure with the least margin (see spec.margin); None if none."""
    figs = list(figures)
    if not figs:
        return None
    w = spec.worst(row, [f.value for f in figs])
    return next(f for f in figs if f.value == w)


def best_figure(row: spec.Row, figures):
    figs = list(figures)
    return max(figs, key=lambda f: spec.margin(row, f.value)) if figs else None


def built_items(figures: Figures) -> frozenset:
    """The items that count as built from the figures file alone: claimed,
    and every prerequisite built (spec.Item.needs, followed through)."""
    return frozenset(s.item.key for s in assess_items(figures, None)
                     if s.done and s.item.source == "figures")


def ci_coverage(row: spec.Row) -> tuple:
    """The points of a row's coverage that CI runs: at the typical corner
    and the two extremes (spec.CORNERS), on each view, the points whose
    figure CI's simulations give (spec.ci_tv: the whole grid on the
    schematic, fewer on the extracted view and for the start-up bench): a
    figure at one temperature and supply needs that point simulated; one
    that spans temperature (the PTAT ratio) needs both ends of the range at
    its supply; one that spans the supply (the line sensitivity) needs the
    three supplies at its temperature. A point without a corner (the core
    area) as it is."""
    def in_ci(p) -> bool:
        if p.corner is None:
            return True
        if p.corner not in spec.CORNERS:
            return False
        tv = set(spec.ci_tv(row.key, p.view))
        temps = (p.temp_c,) if p.temp_c is not None else spec.TEMP_RANGE_C
        vdds = (p.vdd,) if p.vdd is not None else spec.SUPPLIES_V
        return all((t, v) in tv for t in temps for v in vdds)
    return tuple(p for p in row.coverage if in_ci(p))


def assess_row(row: spec.Row, figures: Figures, built=None, ci_only: bool = False) -> RowStatus:
    """A row against the figures. `built` is the set of items that count as
    built (default: built_items(figures)). ci_only: judged as the registry
    judges it, on the points CI runs (ci_coverage): only those must be
    covered, and every figure the file holds counts (one past the limit at
    another MOS/cap pair, from a recorded run, is a miss all the same)."""
    built = built_items(figures) if built is None else built
    figs = tuple(f for f in figures.figures if f.row == row.key)
    have = {f.point for f in figs}
    cov = ci_coverage(row) if ci_only else row.coverage
    missing = tuple(p for p in cov if p not in have)
    failing = tuple(f for f in figs if not spec.judge(row, f.value))
    not_built = tuple(k for k in row.requires if k not in built)
    return RowStatus(row, figs, failing, missing, not_built,
                     worst_figure(row, figs), best_figure(row, figs), cov)


def fmt_minutes(seconds: float) -> str:
    """Elapsed time in minutes, with the exact seconds (a time just past
    the bound would print as 60.00 min otherwise)."""
    return f"{seconds / 60:.2f} min ({seconds!r} s)"


def read_recipe(item: spec.Item, root: Path) -> tuple:
    """(shown, what was read) of an item the project's Makefile shows."""
    if item.key == "make_mc":
        from .bench_mc import make_mc_recipe    # numpy: only when asked
        return make_mc_recipe(root)
    raise InputError(f"no reading of the Makefile for item {item.key}")


def assess_items(figures: Figures, faults: dict | None, evidence: dict | None = None,
                 elapsed_s: float | None = None, root: Path = REPO) -> list:
    """Every inventory item's state, in inventory order.

    faults / evidence None: the file was not given (each such item is
    listed as not run / not shown); elapsed_s None: not measured. root: the
    folder whose Makefile shows the "recipe" items (read_recipe).
    """
    st: dict = {}

    def one(item) -> ItemStatus:
        if item.key in st:
            return st[item.key]
        missing = [n for n in item.needs if not one(spec.INVENTORY_BY_KEY[n]).done]
        if item.source == "faults":
            r = _fault_status(item, faults, missing)
        elif item.source == "evidence":
            if evidence is None:
                r = ItemStatus(item, False, "not shown: no evidence file given")
            elif item.key not in evidence:
                r = ItemStatus(item, False, "not in the evidence file (the test "
                               "that shows it did not record it)")
            elif not evidence[item.key]["done"]:
                r = ItemStatus(item, False, "the test that shows it failed: "
                               + evidence[item.key]["detail"])
            else:
                r = ItemStatus(item, True, "")
        elif item.source == "recipe":
            ok, detail = read_recipe(item, root)
            r = ItemStatus(item, ok, "" if ok else "not shown by the Makefile: " + detail)
        elif item.source == "elapsed":
            if elapsed_s is None:
                r = ItemStatus(item, False, "not measured: the elapsed time was "
                               "not given (--elapsed-s; make check passes it "
                               "from the start time that .ci/run records)")
            elif elapsed_s > spec.CI_BOUND_S:
                r = ItemStatus(item, False, f"elapsed {fmt_minutes(elapsed_s)}, "
                               f"over the statement's {spec.CI_BOUND_MIN} minutes")
            else:
                r = ItemStatus(item, True, "")
        else:
            r = _figures_status(item, figures, missing)
        st[item.key] = r
        return r

    return [one(i) for i in spec.INVENTORY]


def _figures_status(item, figures: Figures, missing) -> ItemStatus:
    """An item the figures file shows: claimed in 'built', or shown by its
    gates (spec.Item.gates) all recorded passing; a gate of it recorded
    failing or undecided outweighs a claim; its needs must be built."""
    claimed = item.key in figures.built
    state = {g: figures.gate_state(g) for g in item.gates}
    failed = [g for g, v in state.items() if v is False]
    shown = bool(state) and all(v is True for v in state.values())
    if failed:
        return ItemStatus(item, False, f"{'claimed built, but ' if claimed else ''}the "
                          f"run's gate{'s' if len(failed) > 1 else ''} "
                          f"{', '.join(failed)} failed or did not reach a verdict")
    if not (claimed or shown):
        if item.kind == "next_release":
            return ItemStatus(item, False, "not built (next release; gates nothing)")
        recorded = [g for g, v in state.items() if v]
        if recorded:
            return ItemStatus(item, False, "not built: not claimed, and of the gates "
                              f"that show it ({', '.join(state)}) only "
                              f"{', '.join(recorded)} recorded passing")
        return ItemStatus(item, False, "not built")
    if missing:
        why = item.needs_why or "claimed built, but what it needs is not built"
        return ItemStatus(item, False, f"{why} (needs, not built: {', '.join(missing)})")
    return ItemStatus(item, True, "")


def _fault_status(item, faults, missing) -> ItemStatus:
    if faults is None:
        return ItemStatus(item, False, "not run: no faults file given")
    e = faults.get(item.key)
    if e is None:
        # A fault on a block not built yet cannot be planted: say which.
        return ItemStatus(item, False, f"not run: needs {', '.join(missing)} (not "
                          "built)" if missing else "not in the faults file")
    if not e["caught"]:
        return ItemStatus(item, False, f"not caught by {e['check']}: {e['detail']}")
    if e["check"] not in item.checks:
        return ItemStatus(item, False, f"caught by {e['check']}, but the "
                          "statement of work asks for "
                          f"{' or '.join(item.checks)}")
    return ItemStatus(item, True, "")


# ---------------------------------------------------------------- printing
def fmt_value(row: spec.Row, v: float) -> str:
    """A figure in the statement's unit; a figure that prints like a limit
    without being it also shows its exact SI value."""
    s = f"{v / row.scale:.4g} {row.doc_unit}".rstrip()
    limits = [l for l in (row.lo, row.hi) if l is not None]
    if any(s == f"{l / row.scale:.4g} {row.doc_unit}".rstrip() and v != l
           for l in limits):
        s += f" ({v!r} {row.unit})"
    return s


def fmt_point(row: spec.Row, p) -> str:
    """Where a figure is: view, corner, temperature, supply (or the span
    that one figure covers)."""
    c = row.conditions
    parts = [p.view]
    if p.corner is not None:
        parts.append(p.corner)
    if p.temp_c is not None:
        parts.append(f"{p.temp_c:g} °C")
    elif c.corners:
        parts.append(f"over {c.temp_range_c[0]:g}..{c.temp_range_c[1]:g} °C")
    if p.vdd is not None:
        parts.append(f"{p.vdd:.1f} V" if p.vdd == int(p.vdd) else f"{p.vdd:g} V")
    elif c.corners:
        parts.append(f"over {c.vdd_range_v[0]:g}..{c.vdd_range_v[1]:g} V")
    return " ".join(parts)


def fmt_limit(row: spec.Row) -> str:
    return f"the specification's limit: {row.phrase}"


def _n(k: int, word: str) -> str:
    return f"{k} {word}" + ("" if k == 1 else "s")


def _list(items, n=8):
    items = list(items)
    s = "; ".join(items[:n])
    if len(items) > n:
        s += f"; and {len(items) - n} more"
    return s


def row_lines(st: RowStatus) -> list:
    r = st.row
    head = f"UNMET {r.kind} {r.key}: {r.text}"
    lines = [head]
    if not st.figures:
        lines.append("    not measured: no figure for this row")
    else:
        w, b = st.worst, st.best
        lines.append(f"    worst {fmt_value(r, w.value)} at {fmt_point(r, w.point)}"
                     f"; best {fmt_value(r, b.value)} at {fmt_point(r, b.point)}"
                     f" ({_n(len(st.figures), 'figure')})")
    if st.failing:
        fails = sorted(st.failing, key=lambda f: spec.margin(r, f.value))
        lines.append(f"    fails ({fmt_limit(r)}) at {len(fails)} of "
                     f"{len(st.figures)} figures: " + _list(
                         f"{fmt_value(r, f.value)} at {fmt_point(r, f.point)}"
                         for f in fails))
    if st.missing and st.figures:
        for view in r.views:
            need = [p for p in (st.coverage or r.coverage) if p.view == view]
            miss = [p for p in st.missing if p.view == view]
            if not miss:
                continue
            if len(miss) == len(need):
                lines.append(f"    coverage missing: no {view} figures "
                             f"({len(need)} points needed)")
            else:
                lines.append(f"    coverage missing: {len(miss)} of {len(need)} "
                             f"{view} points: " + _list(
                                 fmt_point(r, p) for p in miss))
    elif st.missing:
        lines.append(f"    coverage needed: {_n(len(st.missing), 'point')} "
                     f"({', '.join(r.views)})")
    if st.not_built:
        lines.append("    requires, not built: " + ", ".join(st.not_built))
    return lines


def item_tag(item: spec.Item) -> str:
    if item.kind == "fault":
        return "NOT CAUGHT"
    if item.kind == "next_release":
        return "NEXT RELEASE"
    if item.source == "elapsed":
        return "NOT MET"
    return "NOT BUILT"


def elapsed_line(elapsed_s: float | None) -> str:
    bound = (f"the statement's bound, the paragraph on CI: ends within "
             f"{spec.CI_BOUND_MIN} minutes")
    if elapsed_s is None:
        return f"CI elapsed: not measured ({bound}): a listed miss"
    verdict = "within" if elapsed_s <= spec.CI_BOUND_S else "OVER: a listed miss"
    return f"CI elapsed: {fmt_minutes(elapsed_s)} ({bound}): {verdict}"


def render(figures: Figures, rows: list, items: list,
           elapsed_s: float | None = None) -> str:
    out = []
    b_met = sum(s.met for s in rows if s.row.kind == "binding")
    s_met = sum(s.met for s in rows if s.row.kind == "stretch")
    gating = [i for i in items if i.item.kind != "next_release"]
    done = sum(i.done for i in gating)
    nxt = [i for i in items if i.item.kind == "next_release"]
    nxt_done = sum(i.done for i in nxt)
    out.append(f"Unmet list: the rows of {spec.SOW_TITLE!r} (sections "
               "'Binding rows for blocks 1 to 3' and 'Stretch rows'), then "
               "the items it names that are not built or not caught")
    out.append(f"figures: {figures.source} (run: {figures.command!r} at "
               f"commit {figures.commit!r})")
    out.append(f"binding rows met {b_met} of {len(spec.BINDING)}; stretch "
               f"rows met {s_met} of {len(spec.STRETCH)} (stretch gates "
               f"nothing); items done {done} of {len(gating)}; next release: "
               f"{nxt_done} of {len(nxt)} items done, the others listed, gating "
               "nothing")
    out.append(elapsed_line(elapsed_s))
    for n in figures.notes:
        out.append(n)
    for st in rows:
        if not st.met:
            out.extend(row_lines(st))
    for e in figures.errors:
        out.append(f"FLOW ERROR {e}")
    for x in figures.ignored:
        out.append(f"IGNORED built entry {x}")
    for it in items:
        if not it.done:
            out.append(f"{item_tag(it.item)} {it.item.kind} {it.item.key}: "
                       f"{it.item.what} ({it.item.section})"
                       f"{'' if it.why == 'not built' else ' - ' + it.why}")
    met = [s.row.key for s in rows if s.met]
    out.append("met: " + (", ".join(met) if met else "none"))
    return "\n".join(out)


# ----------------------------------------------------------------- registry
def registry_check(figures, registry) -> list:
    """Problems between the registry of met binding rows and the figures.

    The registry's scope is the points CI runs (ci_coverage: the typical
    corner and the two extremes, both views, the whole grid; the statement's
    section "Proof" and its paragraph on CI). A binding row is registrable
    once it is met there: a figure at every CI point, none past the limit
    among all the figures the file holds (a recorded make pvt run's at the
    other pairs included), every item it requires built. It stays on the
    unmet list until it is also met at the other MOS/cap pairs (assess_row).

    A registered row that is now missed (at any point the file holds) or not
    measured at a CI point is a problem (CI fails). A binding row met at
    every CI point but not registered is also a problem: record it. Unknown,
    stretch or repeated keys in the registry are problems too.
    """
    if not isinstance(figures, Figures):
        figures = parse_figures(figures)
    if not isinstance(registry, list) or not all(isinstance(k, str)
                                                 for k in registry):
        raise InputError("registry is not a list of row keys")
    problems = []
    seen = set()
    for key in registry:
        if key in seen:
            problems.append(f"registry: {key} is listed twice")
            continue
        seen.add(key)
        row = spec.ROWS_BY_KEY.get(key)
        if row is None:
            problems.append(f"registry: {key!r} is not a row of the "
                            "specification")
            continue
        if row.kind != "binding":
            problems.append(f"registry: {key} is a stretch row; the registry "
                            "holds binding rows only")
            continue
        st = assess_row(row, figures, ci_only=True)
        if not st.met:
            why = "; ".join(x.strip() for x in row_lines(st)[1:])
            state = ("missed" if st.failing else "not measured" if not st.figures else
                     "not measured at every CI point" if st.missing else
                     "not shown: an item it requires is not built")
            problems.append(f"registry: {key} was met and is now {state}: {why}")
    for row in spec.BINDING:
        if row.key not in seen and assess_row(row, figures, ci_only=True).met:
            problems.append(f"registry: {row.key} is met now at every CI point but "
                            "not in the registry: record it")
    return problems


# ---------------------------------------------------------------------- CLI
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ifnano.unmet",
                                 description=__doc__.split("\n\n")[0])
    ap.add_argument("--figures", default="build/check/figures.json")
    ap.add_argument("--faults")
    ap.add_argument("--evidence")
    ap.add_argument("--elapsed-s", help="seconds since the CI script started")
    ap.add_argument("--registry")
    ap.add_argument("--recorded", help="figures of a recorded run (make pvt) counted "
                    "where this run has none, for the same design only")
    a = ap.parse_args(argv)
    try:
        figures = load_figures(a.figures)
        if a.recorded is not None:
            figures = merge_recorded(figures, load_figures(a.recorded))
        else:
            figures = dataclasses.replace(figures, notes=figures.notes + (
                "no recorded make pvt run given (--recorded): the "
                f"{len(spec.SKEWED_CORNERS)} other MOS/cap pairs are not measured, so no "
                "binding row can be met; the registry is judged at the CI points",))
        faults = load_faults(a.faults) if a.faults is not None else None
        evidence = load_evidence(a.evidence) if a.evidence is not None else None
        past = [i.key for i in spec.RECIPE_ITEMS if evidence and i.key in evidence]
        if past:
            figures = dataclasses.replace(figures, notes=figures.notes + tuple(
                f"evidence entry {k} read past: the Makefile shows it, and this list "
                "reads the Makefile's recipe itself" for k in past))
        elapsed = parse_elapsed(a.elapsed_s) if a.elapsed_s is not None else None
        registry = load_registry(a.registry) if a.registry is not None else None
        built = built_items(figures)
        rows = [assess_row(r, figures, built) for r in spec.ROWS]
        items = assess_items(figures, faults, evidence, elapsed)
        text = render(figures, rows, items, elapsed)
        problems = registry_check(figures, registry) if registry is not None else []
    except (InputError, ValueError) as e:
        print(f"unmet: cannot judge: {e}", file=sys.stderr)
        return EXIT_INPUT
    print(text)
    if registry is not None:
        for p in problems:
            print(p)
        print(f"registry {a.registry}: {len(registry)} rows recorded, "
              f"{len(problems)} problems")
        if problems:
            return EXIT_REGISTRY
    return EXIT_OK


if __name__ == "__main__":
    sys.exit(main())
