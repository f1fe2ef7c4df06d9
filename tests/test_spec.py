"""ifnano/spec.py against the statement of work.

The statement of work ("Statement of work: Ifnano, a nanoamp bias and
reference subsystem on IHP SG13G2 3.3 V devices.") is found by scanning the
shared documents for the file whose first line starts with its title; its
binding and stretch lists, general condition, operating range, proof faults,
Monte Carlo size, next-release list and CI's time bound are parsed here,
independently of spec.py, and every difference fails. A missing document fails (it is never a skip). Garbled
copies in tests/cases/sow/ (a limit changed, a row removed or added, a range
changed ...) must each be detected.
"""
from __future__ import annotations

import dataclasses
import difflib
import math
import re
from pathlib import Path

import pytest

from ifnano import kit, spec

ROOT = Path(__file__).resolve().parents[1]
DOCS = ROOT.parent / "shared" / "documents"
CASES = Path(__file__).resolve().parent / "cases" / "sow"
TITLE_PREFIX = "Statement of work: Ifnano"

# The corners the project claims: the typical corner and the two extremes.
CLAIMED_TYPICAL = "mos_tt/cap_typ"
CLAIMED_EXTREMES = {"mos_ss/cap_wcs", "mos_ff/cap_bcs"}

# The statement's units: (SI unit as spec.py writes it, power of ten).
UNITS = {"nA": ("A", -9), "ms": ("s", -3), "µs": ("s", -6),
         "%": ("1", -2), "%/V": ("1/V", -2), "ppm/°C": ("1/degC", -6),
         "mV/V": ("V/V", -3), "V": ("V", 0), "mm²": ("m^2", -6), "": ("1", 0)}
# What "... included" in a row names, as inventory keys.
INCLUDES = {"start-up": "startup", "clock driver": "clock_driver"}

NUM = r"-?\d+(?:\.\d+)?"
UNIT = r"(?:%/V|ppm/°C|mV/V|mm²|nA|ms|%|V)(?![\w/²])"


class ParseError(ValueError):
    pass


def si(num: str, unit: str) -> float:
    """The statement's number in SI units, rounded once (string form)."""
    if unit not in UNITS:
        raise ParseError(f"unknown unit {unit!r}")
    return float(f"{num}e{UNITS[unit][1]}")


def find_sow(docs_dir: Path) -> Path:
    hits = []
    for p in sorted(Path(docs_dir).glob("*.md")):
        with open(p, encoding="utf-8") as f:
            if f.readline().startswith(TITLE_PREFIX):
                hits.append(p)
    if not hits:
        raise LookupError(f"no document in {docs_dir} starts with "
                          f"{TITLE_PREFIX!r}")
    if len(hits) > 1:
        raise LookupError(f"more than one statement of work: {hits}")
    return hits[0]


# ------------------------------------------------------------------ parsing
def section_bullets(lines, header: str) -> tuple[str, list]:
    idx = [i for i, l in enumerate(lines) if l.startswith(header)]
    if len(idx) != 1:
        raise ParseError(f"section {header!r} found {len(idx)} times")
    out = []
    for l in lines[idx[0] + 1:]:
        if l.startswith("- "):
            out.append(l[2:])
        else:
            break
    if not out:
        raise ParseError(f"section {header!r} has no rows")
    return lines[idx[0]], out


def _take(pattern, text):
    """All matches of pattern, and text with their spans blanked."""
    found = []
    def blank(m):
        found.append(m)
        return " " * len(m.group(0))
    return found, re.sub(pattern, blank, text)


def parse_limits(text: str) -> list:
    """Each limit as (lo, hi, lo_strict, hi_strict, unit, phrase)."""
    found = []
    pats = [
        ("range", rf"(?<![\w(/])({NUM}) to ({NUM})(?: ({UNIT}))?(?=[\s.,;]|$)"),
        ("at_most", rf"at most ({NUM}) ({UNIT})"),
        ("below", rf"below ({NUM}) ({UNIT})"),
        ("at_least", rf"at least ({NUM}) ({UNIT})"),
        ("above", rf"above ({NUM}) ({UNIT})"),
        ("within", rf"within ±({NUM}) ({UNIT})"),
    ]
    rest = text
    for form, pat in pats:
        ms, rest = _take(pat, rest)
        for m in ms:
            g = m.groups()
            if form == "range":
                u = g[2] or ""
                found.append((si(g[0], u), si(g[1], u), False, False, u, m.group(0)))
            elif form == "within":
                found.append((si("-" + g[0], g[1]), si(g[0], g[1]), False,
                              False, g[1], m.group(0)))
            elif form in ("at_most", "below"):
                found.append((None, si(g[0], g[1]), False, form == "below",
                              g[1], m.group(0)))
            else:
                found.append((si(g[0], g[1]), None, form == "above", False,
                              g[1], m.group(0)))
    if re.search(r"\d", rest):
        raise ParseError(f"unparsed number in limit part {text!r}")
    return found


def parse_conditions(text: str) -> dict:
    """What a binding row's condition part (before the colon) states."""
    out = {}
    ms, rest = _take(rf"I\(({NUM}) °C\)/I\(({NUM}) °C\)", text)
    for m in ms:
        out["temp_num_c"], out["temp_den_c"] = float(m[1]), float(m[2])
    ms, rest = _take(rf"from ({NUM}) to ({NUM}) V\b", rest)
    for m in ms:
        out["vdd_lo_v"], out["vdd_hi_v"] = float(m[1]), float(m[2])
    ms, rest = _take(rf"within ({NUM}) %", rest)
    for m in ms:
        out["band"] = si(m[1], "%")
    ms, rest = _take(rf"({NUM}) µs supply ramp", rest)
    for m in ms:
        out["ramp_s"] = si(m[1], "µs")
    ms, rest = _take(rf"({NUM}) °C", rest)
    for m in ms:
        if "temp_c" in out:
            raise ParseError(f"two temperatures in {text!r}")
        out["temp_c"] = float(m[1])
    ms, rest = _take(rf"({NUM}) V\b", rest)
    for m in ms:
        if "vdd_v" in out:
            raise ParseError(f"two supplies in {text!r}")
        out["vdd_v"] = float(m[1])
    ms, rest = _take(r", ([a-z][a-z -]*?) and ([a-z][a-z -]*?) included", rest)
    for m in ms:
        out["includes"] = (m[1], m[2])
    if re.search(r"\d", rest):
        raise ParseError(f"unparsed number in condition {text!r}")
    return out


def compare(text: str) -> list:
    """Every difference between the document `text` and ifnano/spec.py."""
    probs = []
    lines = text.splitlines()
    if not lines or not lines[0].startswith(TITLE_PREFIX):
        return [f"first line does not start with {TITLE_PREFIX!r}"]
    if lines[0] != spec.SOW_TITLE:
        probs.append(f"title differs: {lines[0]!r} vs spec {spec.SOW_TITLE!r}")
    flat = " ".join(text.split())

    # opening paragraph: the operating range
    m = re.search(rf"run from ({NUM}) to ({NUM}) V and from ({NUM}) to "
                  rf"({NUM}) °C", text)
    if not m:
        probs.append("opening operating range not found")
    else:
        if (float(m[1]), float(m[2])) != spec.SUPPLY_RANGE_V:
            probs.append(f"opening supply range {m[1]}..{m[2]} V differs")
        if (float(m[3]), float(m[4])) != spec.TEMP_RANGE_C:
            probs.append(f"opening temperature range {m[3]}..{m[4]} °C differs")

    # the rows
    doc_rows = {}
    for kind, header in (("binding", "Binding rows"), ("stretch", "Stretch rows")):
        try:
            head, bullets = section_bullets(lines, header)
        except ParseError as e:
            probs.append(str(e))
            continue
        doc_rows[kind] = bullets
        if kind == "binding":
            g = re.search(rf"over all corners, ({NUM}) to ({NUM}) V and "
                          rf"({NUM}) to ({NUM}) °C unless a row states "
                          r"otherwise", head)
            if not g:
                probs.append(f"general condition not parsed in {head!r}")
            else:
                if (float(g[1]), float(g[2])) != spec.SUPPLY_RANGE_V:
                    probs.append(f"general supply range {g[1]}..{g[2]} V differs")
                if (float(g[3]), float(g[4])) != spec.TEMP_RANGE_C:
                    probs.append(f"general temperature range {g[3]}..{g[4]} "
                                 "°C differs")
                if spec.GENERAL_CONDITION not in head:
                    probs.append("general condition text differs")
        for b in bullets:
            rows = [r for r in spec.ROWS if r.text == b and r.kind == kind]
            if not rows:
                probs.append(f"{kind} row {b!r} is not in spec.py")
                continue
            try:
                if kind == "binding":
                    cond, sep, lim = b.rpartition(": ")
                    if not sep:
                        raise ParseError(f"no ': ' in binding row {b!r}")
                    stated = parse_conditions(cond)
                else:
                    lim, stated = b, {}
                limits = parse_limits(lim)
            except ParseError as e:
                probs.append(str(e))
                continue
            if len(limits) != len(rows):
                probs.append(f"{b!r}: {len(limits)} limits in the document, "
                             f"{len(rows)} rows in spec.py")
            claimed = set()
            for r in rows:
                try:
                    mine = parse_limits(r.phrase) if r.phrase in b else []
                except ParseError as e:
                    probs.append(f"{r.key}: {e}")
                    continue
                if len(mine) != 1:
                    probs.append(f"{r.key}: phrase {r.phrase!r} is not one "
                                 "limit of the row")
                    continue
                lo, hi, los, his, u, ph = mine[0]
                claimed.add(ph)
                if (r.lo, r.hi, r.lo_strict, r.hi_strict) != (lo, hi, los, his):
                    probs.append(f"{r.key}: limit {r.lo}..{r.hi} strict "
                                 f"{r.lo_strict}/{r.hi_strict} differs from "
                                 f"the document's {ph!r}")
                if r.doc_unit != u or r.unit != UNITS[u][0] or \
                        r.scale != float(f"1e{UNITS[u][1]}"):
                    probs.append(f"{r.key}: unit {r.doc_unit}/{r.unit}/"
                                 f"{r.scale} differs from {u!r}")
                if r.conditions.stated != stated:
                    probs.append(f"{r.key}: stated conditions "
                                 f"{r.conditions.stated} differ from "
                                 f"the document's {stated}")
                for word in stated.get("includes", ()):
                    if INCLUDES.get(word) not in r.requires:
                        probs.append(f"{r.key}: includes {word!r} but does "
                                     "not require it")
            if claimed != {l[5] for l in limits}:
                probs.append(f"{b!r}: limits {sorted(l[5] for l in limits)} "
                             f"vs spec phrases {sorted(claimed)}")
    for r in spec.ROWS:
        if r.text not in doc_rows.get(r.kind, ()):
            probs.append(f"spec.py row {r.key} ({r.kind}) is not in the "
                         "document")

    # proof: corners, Monte Carlo, faults
    if "at the typical corner and the extreme corners" not in flat:
        probs.append("the typical and extreme corners are not named")
    m = re.search(r"plus a (\d+)-run fixed-seed Monte Carlo", text)
    if not m or int(m[1]) != spec.MC_RUNS:
        probs.append(f"Monte Carlo runs: document {m[1] if m else None}, "
                     f"spec {spec.MC_RUNS}")
    try:
        _, faults = section_bullets(lines, "Proof:")
    except ParseError as e:
        probs.append(str(e))
        faults = []
    mine = {i.quote for i in spec.FAULTS if i.section == "Proof"}
    for f in faults:
        if f not in mine:
            probs.append(f"proof fault {f!r} is not in the inventory")
    for q in mine - set(faults):
        probs.append(f"inventory fault {q!r} is not in the proof list")
    m = re.search(rf"M2:M1 set to 1: Iref must fall below ({NUM}) nA", text)
    if not m or si(m[1], "nA") != spec.row("iref_27c_3v3").lo:
        probs.append("fault 'M2:M1 set to 1' threshold differs from Iref's "
                     "lower limit")
    m = re.search(rf"ripple must exceed ({NUM}) %", text)
    if not m or si(m[1], "%") != spec.row("ripple").hi:
        probs.append("fault 'ripple capacitor removed' threshold differs "
                     "from the ripple limit")
    m = re.search(rf"fed by an external ({NUM}) kHz input", text)
    if not m or float(f"{m[1]}e3") != spec.CLOCK_HZ:
        probs.append("clock frequency differs")

    # next release: the items listed, in the document's order
    m = re.search(r"^Next release: (.+)\.$", text, flags=re.M)
    if not m:
        probs.append("next release line not found")
    else:
        parts = [x.strip() for x in re.split(r", and |, | and ", m[1])]
        mine = [i.quote for i in spec.NEXT_RELEASE]
        if parts != mine:
            probs.append(f"next release: document {parts} vs inventory {mine}")

    # CI: the time bound, the short form of every bench, the independent check
    m = re.search(r"ends within (\d+) minutes", flat)
    if not m or int(m[1]) != spec.CI_BOUND_MIN or int(m[1]) * 60.0 != spec.CI_BOUND_S:
        probs.append(f"CI bound: document {m[1] if m else None} minutes, spec "
                     f"{spec.CI_BOUND_MIN} minutes / {spec.CI_BOUND_S} s")
    if "ngspice runs the short form of every test bench" not in flat:
        probs.append("CI: the short form of every test bench is not named")
    elif not spec.BENCHES:
        probs.append("CI names every test bench; the inventory has no bench")
    if "is compared with an independent simulation" not in flat:
        probs.append("CI: the independent simulation of each figure is not named")
    for k in spec.INDEPENDENT_ROWS:
        if spec.indep(k) not in spec.row(k).requires:
            probs.append(f"{k}: does not require its independent check")

    # inventory: every quote is the document's words; every work item named
    for i in spec.INVENTORY:
        if " ".join(i.quote.split()) not in flat:
            probs.append(f"inventory {i.key}: {i.quote!r} is not in the "
                         "document")
    items = re.findall(r"^(\d+)\. ", text, flags=re.M)
    if not items:
        probs.append("no numbered work items")
    for n in items:
        if not any(i.section.endswith(f"item {n}") for i in spec.INVENTORY):
            probs.append(f"work item {n} has no inventory item")
    if "meets its figures after parasitic extraction" in flat:
        for r in spec.BINDING:
            if "extracted" not in r.views:
                probs.append(f"{r.key}: no extracted view")
    else:
        probs.append("the extraction requirement is not found")
    return probs


# -------------------------------------------------------------------- tests
@pytest.fixture(scope="module")
def sow_path():
    return find_sow(DOCS)          # raises (fails) when missing


@pytest.fixture(scope="module")
def sow_text(sow_path):
    return sow_path.read_text(encoding="utf-8")


def test_statement_found(sow_path):
    assert sow_path.is_file()


def test_spec_matches_statement(sow_text):
    assert compare(sow_text) == []


def test_missing_statement_fails(tmp_path):
    with pytest.raises(LookupError):
        find_sow(tmp_path)
    (tmp_path / "other.md").write_text("Some other title\n")
    (tmp_path / "empty.md").write_text("")
    with pytest.raises(LookupError):
        find_sow(tmp_path)


def test_two_statements_fail(tmp_path, sow_text):
    (tmp_path / "a.md").write_text(sow_text, encoding="utf-8")
    (tmp_path / "b.md").write_text(sow_text, encoding="utf-8")
    with pytest.raises(LookupError):
        find_sow(tmp_path)


def test_empty_and_untitled_text_fail(sow_text):
    assert compare("") != []
    assert compare("\n".join(sow_text.splitlines()[1:])) != []


# Each garbled copy and the problem that must be reported for it.
GARBLED = {
    "limit_changed.md": "iref_27c_3v3",
    "supply_limit_changed.md": "supply_current",
    "stretch_limit_changed.md": "vref_tc",
    "binding_row_removed.md": "row ripple (binding) is not in the document",
    "stretch_row_removed.md": "row core_area (stretch) is not in the document",
    "binding_row_added.md": "Power-on reset delay",
    "general_range_changed.md": "general supply range",
    "strictness_changed.md": "settling",
    "ramp_changed.md": "settling",
    "mc_runs_changed.md": "Monte Carlo runs",
    "fault_removed.md": "A cap_cmim spacing cut",
    "condition_changed.md": "iref_27c_3v3",
    "opening_range_changed.md": "opening temperature range",
    "fault_threshold_changed.md": "M2:M1 set to 1",
    "next_release_item_removed.md": "next release: document",
    "ci_bound_changed.md": "CI bound: document 90 minutes",
    "bench_sentence_changed.md": "short form of every test bench",
}


def test_every_garbled_case_is_listed():
    assert sorted(p.name for p in CASES.glob("*.md")) == sorted(GARBLED)


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_copy_detected(name, sow_text):
    text = (CASES / name).read_text(encoding="utf-8")
    # the copy is the document with exactly one line changed, removed or added
    diff = [l for l in difflib.ndiff(sow_text.splitlines(), text.splitlines())
            if l[:2] in ("- ", "+ ")]
    assert 1 <= len(diff) <= 2, diff
    probs = compare(text)
    assert probs, f"{name}: not detected"
    assert any(GARBLED[name] in p for p in probs), probs


def kit_lib_file(name: str) -> Path:
    """One of the kit's ngspice corner libraries, found from $PDK_ROOT here
    (not through kit.py, whose reading is under test)."""
    import os
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the kit's corner libraries cannot be read"
    hits = sorted(Path(root).glob(f"*/libs.tech/ngspice/models/{name}"))
    assert len(hits) == 1, f"{name}: found {hits}"
    return hits[0]


def kit_sections(name: str) -> list[str]:
    """Plain corner sections of a kit library: `.LIB x` lines, without the
    _mismatch and _stat forms, read from the file."""
    out = []
    for line in kit_lib_file(name).read_text(errors="replace").splitlines():
        tok = line.split()
        if len(tok) == 2 and tok[0].lower() == ".lib" and not tok[1].endswith(("_mismatch", "_stat")):
            out.append(tok[1])
    assert out, f"{name}: no .LIB sections"
    return out


def kit_cap_factors() -> dict:
    """cap_carea of each plain cornerCAP section over cap_typ's, from the file."""
    area, sec = {}, None
    for line in kit_lib_file("cornerCAP.lib").read_text(errors="replace").splitlines():
        tok = line.replace("=", " = ").split()
        if len(tok) == 2 and tok[0].lower() == ".lib":
            sec = tok[1]
        elif tok[:1] and tok[0].lower() == ".endl":
            sec = None
        elif sec and len(tok) >= 4 and tok[0].lower() == ".param" and tok[1].lower() == "cap_carea":
            v = 1.0
            for f in tok[3].split("*"):
                v *= float(f)
            area[sec] = v
    return {k: v / area["cap_typ"] for k, v in area.items() if not k.endswith(("_mismatch", "_stat"))}


def test_corners_match_kit():
    """The project's corners against the kit's own library files: every
    MOS x cap pair of 'all corners' on the schematic, the typical corner and
    the two extremes on the extracted view (the section "Proof")."""
    mos, cap = kit_sections("cornerMOShv.lib"), kit_sections("cornerCAP.lib")
    assert tuple(mos) == kit.MOS_SECTIONS and tuple(cap) == kit.CAP_SECTIONS
    pairs = {f"{m}/{c}" for m in mos for c in cap}
    assert len(pairs) == 15
    assert set(spec.ALL_CORNERS) == pairs and len(spec.ALL_CORNERS) == 15
    names = tuple(c.name for c in kit.CORNERS)
    assert names[0] == CLAIMED_TYPICAL == kit.TYPICAL.name == spec.TYPICAL
    assert set(names[1:]) == CLAIMED_EXTREMES and len(names) == 3
    assert spec.CORNERS == names and set(names) <= pairs
    assert set(spec.SKEWED_CORNERS) == pairs - set(names)
    for r in spec.ROWS:
        c = r.conditions
        if r.key == "iref_mismatch":
            assert c.corners == (CLAIMED_TYPICAL,)
        elif r.key == "core_area":
            assert c.corners == ()
        elif r.kind == "binding":
            assert set(c.corners_of("schematic")) == pairs, r.key
            assert set(c.corners_of("extracted")) == pairs, r.key
        else:
            assert c.corners == names, r.key


def test_cap_corner_factors_from_kit():
    """The cap corners' factors (cap_bcs, cap_wcs) as the kit's cornerCAP
    library writes them, against kit.cap_corner_factor; and the extreme
    corners are the slow-MOS/high-cap and fast-MOS/low-cap pairs."""
    fac = kit_cap_factors()
    assert set(fac) == set(kit.CAP_SECTIONS)
    for sec, f in fac.items():
        assert kit.cap_corner_factor(sec) == pytest.approx(f, rel=1e-12), sec
    assert fac["cap_typ"] == 1.0
    assert fac["cap_wcs"] > 1.0 > fac["cap_bcs"]
    assert kit.SLOW_HIGH_C.cap == max(fac, key=fac.get)
    assert kit.FAST_LOW_C.cap == min(fac, key=fac.get)


def test_binding_rows_take_the_general_condition():
    for r in spec.BINDING:
        c = r.conditions
        st = c.stated
        assert c.general
        if "temp_c" in st:
            assert c.temps_c == (st["temp_c"],)
            assert c.temp_range_c == (st["temp_c"],) * 2
        elif "temp_num_c" in st:
            assert c.temps_c is None
            assert c.temp_range_c == (min(st["temp_num_c"], st["temp_den_c"]),
                                      max(st["temp_num_c"], st["temp_den_c"]))
        else:
            assert c.temps_c == spec.TEMPS_C
            assert c.temp_range_c == spec.TEMP_RANGE_C
        if "vdd_v" in st:
            assert c.vdds_v == (st["vdd_v"],)
            assert c.vdd_range_v == (st["vdd_v"],) * 2
        elif "vdd_lo_v" in st:
            assert c.vdds_v is None
            assert c.vdd_range_v == (st["vdd_lo_v"], st["vdd_hi_v"])
        else:
            assert c.vdds_v == spec.SUPPLIES_V
            assert c.vdd_range_v == spec.SUPPLY_RANGE_V
        assert set(spec.BLOCKS_1_3) <= set(r.requires)


def test_grid_is_the_range_ends_and_nominal(sow_text):
    stated = spec.row("iref_27c_3v3").conditions.stated
    assert spec.SUPPLIES_V == (spec.SUPPLY_RANGE_V[0], stated["vdd_v"],
                               spec.SUPPLY_RANGE_V[1])
    assert spec.TEMPS_C == (spec.TEMP_RANGE_C[0], stated["temp_c"],
                            spec.TEMP_RANGE_C[1])
    assert (spec.NOMINAL_TEMP_C, spec.NOMINAL_VDD_V) == (27.0, 3.3)


def test_requires_named_by_the_brief():
    assert {"startup", "clock_driver"} <= set(spec.row("supply_current").requires)
    assert "startup" in spec.row("settling").requires
    assert "ripple_filter" in spec.row("ripple").requires
    assert "mc_30" in spec.row("iref_mismatch").requires
    assert "vref" in spec.row("vref_level").requires
    assert "log_filter" in spec.row("filter_cutoff").requires


def test_units_are_si():
    # 3 %/V is 0.03 per volt; 2 ms is 2e-3 s; 0.03 mm² is 3e-8 m².
    assert spec.row("line_sensitivity").hi == 0.03
    assert spec.row("settling").hi == 2e-3
    assert spec.row("core_area").hi == 3e-8
    assert spec.row("vref_tc").hi == 1e-4
    assert spec.row("settling").conditions.stated["ramp_s"] == 1e-5


# judge(): strict exactly where the statement says "below"
def _sides(r):
    out = []
    if r.lo is not None:
        past = r.lo if r.lo_strict else math.nextafter(r.lo, -1e300)
        inside = math.nextafter(r.lo, 1e300) if r.lo_strict else r.lo
        out.append(("lo", past, inside))
    if r.hi is not None:
        past = r.hi if r.hi_strict else math.nextafter(r.hi, 1e300)
        inside = math.nextafter(r.hi, -1e300) if r.hi_strict else r.hi
        out.append(("hi", past, inside))
    return out


SIDES = [(r.key, s, past, inside) for r in spec.ROWS for s, past, inside in _sides(r)]


@pytest.mark.parametrize("key,side,past,inside", SIDES,
                         ids=[f"{k}-{s}" for k, s, _, _ in SIDES])
def test_judge_each_side(key, side, past, inside):
    r = spec.row(key)
    assert spec.judge(r, past) is False
    assert spec.judge(r, inside) is True


def test_every_row_has_a_limit_side():
    assert {k for k, *_ in SIDES} == set(spec.ROWS_BY_KEY)
    two = {k for k, s, *_ in SIDES if s == "lo"}
    assert two == {"iref_27c_3v3", "ptat_ratio", "filter_cutoff"}


def test_below_is_strict_at_most_is_not():
    assert spec.judge(spec.row("vref_level"), 1.0) is False
    assert spec.judge(spec.row("settling"), 2e-3) is True
    assert spec.judge(spec.row("iref_27c_3v3"), 4.0e-9) is True
    assert spec.judge(spec.row("iref_27c_3v3"), 6.0e-9) is True
    assert spec.judge(spec.row("filter_cutoff"), -0.03) is True
    assert spec.judge(spec.row("filter_cutoff"), 0.03) is True


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "5e-9", True])
def test_judge_refuses_undecided(bad):
    with pytest.raises(ValueError):
        spec.judge(spec.row("iref_27c_3v3"), bad)


def test_judge_refuses_negative_magnitude():
    with pytest.raises(ValueError):
        spec.judge(spec.row("line_sensitivity"), -0.05)
    with pytest.raises(ValueError):
        spec.judge(spec.row("vref_level"), -0.5)


def test_inventory_covers_the_brief():
    keys = set(spec.INVENTORY_BY_KEY)
    assert {"sizing_script", "ptat_core_small", "error_amplifier",
            "ripple_filter", "ca", "startup", "clock_driver", "vref",
            "log_filter", "top_bench", "layout_blocks_1_3",
            "layout_common_centroid", "layout_unit_caps",
            "layout_guard_ring", "extraction", "resim_extracted", "symbol",
            "lef", "veriloga_model", "veriloga_check", "datasheet",
            "corners_typ_extremes", "corners_skewed", "supplies",
            "temperatures", "mc_30", "bench_steady_state", "bench_startup",
            "bench_supply_step", "bench_clock_driver", "bench_monte_carlo",
            "bench_vref", "bench_log_filter", "indep_iref_27c_3v3",
            "indep_ptat_ratio", "indep_line_sensitivity", "indep_ripple",
            "indep_supply_current", "indep_core_area", "trim_4bit_c1",
            "relaxation_clock", "variant_1v2", "make_mc",
            "ci_within_60_min", "extractor_missing_fails"} <= keys
    assert spec.INVENTORY_BY_KEY["extractor_missing_fails"].source == "evidence"
    assert spec.INVENTORY_BY_KEY["ci_within_60_min"].source == "elapsed"
    faults = {i.key for i in spec.FAULTS}
    assert {"fault_ratio_1", "fault_no_pullup", "fault_no_ripple_cap",
            "fault_c1_short", "fault_cmim_spacing", "fault_guard_ring",
            "lvs_damage_wl", "lvs_damage_ports"} <= faults
    assert spec.INVENTORY_BY_KEY["lvs_damage_wl"].checks == ("lvs",)
    assert spec.INVENTORY_BY_KEY["lvs_damage_ports"].checks == ("lvs",)
    assert "pex" not in spec.INVENTORY_BY_KEY["fault_guard_ring"].checks


# Bugs planted in a copy of the specification's rows (the document is the
# real one): the parsed limits, units and conditions must catch each.
def _plant(monkeypatch, key, **changes):
    rows = tuple(dataclasses.replace(r, **changes) if r.key == key else r
                 for r in spec.ROWS)
    monkeypatch.setattr(spec, "ROWS", rows)
    monkeypatch.setattr(spec, "ROWS_BY_KEY", {r.key: r for r in rows})
    monkeypatch.setattr(spec, "BINDING", tuple(r for r in rows if r.kind == "binding"))
    monkeypatch.setattr(spec, "STRETCH", tuple(r for r in rows if r.kind == "stretch"))


def _planted_cases():
    out = []
    for r in spec.ROWS:
        for side in ("lo", "hi"):
            v = getattr(r, side)
            if v is None:
                out.append((r.key, f"{side}-opened", {side: 0.0}))
                continue
            out.append((r.key, f"{side}-up", {side: math.nextafter(v, math.inf)}))
            out.append((r.key, f"{side}-down", {side: math.nextafter(v, -math.inf)}))
            out.append((r.key, f"{side}-open", {side: None}))
            out.append((r.key, f"{side}-strict-flipped",
                        {f"{side}_strict": not getattr(r, f"{side}_strict")}))
        out.append((r.key, "doc-unit", {"doc_unit": "uA" if r.doc_unit else "%"}))
        out.append((r.key, "scale", {"scale": r.scale * 10}))
        out.append((r.key, "kind", {"kind": "stretch" if r.kind == "binding" else "binding"}))
    for key, st in (("iref_27c_3v3", {"temp_c": 25.0, "vdd_v": 3.3}),
                    ("ptat_ratio", {"temp_num_c": 125.0, "temp_den_c": -45.0}),
                    ("line_sensitivity", {"vdd_lo_v": 2.0, "vdd_hi_v": 3.3}),
                    ("ripple", {"band": 0.01}),
                    ("settling", {"band": 0.01, "ramp_s": 1e-4}),
                    ("supply_current", {"vdd_v": 3.3, "temp_c": 27.0})):
        out.append((key, "stated", {"conditions": dataclasses.replace(
            spec.row(key).conditions, stated=st)}))
    out.append(("supply_current", "requires-no-clock",
                {"requires": tuple(k for k in spec.row("supply_current").requires
                                   if k != "clock_driver")}))
    return out


PLANTED = _planted_cases()


@pytest.mark.parametrize("key,what,changes", PLANTED,
                         ids=[f"{k}-{w}" for k, w, _ in PLANTED])
def test_planted_spec_bug_detected(monkeypatch, sow_text, key, what, changes):
    assert compare(sow_text) == []
    _plant(monkeypatch, key, **changes)
    assert compare(sow_text) != []


@pytest.mark.parametrize("order", ["as_given", "reversed"])
@pytest.mark.parametrize("key,values,worst", [
    ("iref_27c_3v3", (4.5e-9, 5.8e-9), 5.8e-9),   # nearest the upper limit
    ("iref_27c_3v3", (4.2e-9, 5.5e-9), 4.2e-9),   # nearest the lower limit
    ("iref_27c_3v3", (3.0e-9, 6.5e-9), 3.0e-9),   # furthest outside, below
    ("iref_27c_3v3", (3.8e-9, 7.0e-9), 7.0e-9),   # furthest outside, above
    ("ripple", (0.010, 0.015, 0.004), 0.015),     # upper limit alone: greatest
    ("filter_cutoff", (-0.029, 0.02), -0.029),
    ("filter_cutoff", (-0.02, 0.029), 0.029),
])
def test_spec_worst_both_orders(key, values, worst, order):
    vals = values if order == "as_given" else tuple(reversed(values))
    assert spec.worst(spec.row(key), vals) == worst


@pytest.mark.parametrize("order", ["as_given", "reversed"])
def test_spec_worst_lower_limit_alone_is_least(order):
    # No row of the statement has a lower limit alone; a copy of the Iref
    # row with its upper limit opened stands in for one.
    r = dataclasses.replace(spec.row("iref_27c_3v3"), hi=None)
    vals = (4.5e-9, 5.8e-9, 9.0e-9)
    vals = vals if order == "as_given" else tuple(reversed(vals))
    assert spec.worst(r, vals) == 4.5e-9


def test_spec_worst_refuses_nothing_and_nan():
    with pytest.raises(ValueError):
        spec.worst(spec.row("ripple"), [])
    with pytest.raises(ValueError):
        spec.worst(spec.row("ripple"), [0.01, float("nan")])


def test_fmt_and_limit_text():
    assert spec.fmt(spec.row("iref_27c_3v3"), 5.1e-9) == "5.1 nA"
    assert spec.fmt(spec.row("ptat_ratio"), 1.7) == "1.7"
    assert spec.fmt(spec.row("line_sensitivity"), 0.025) == "2.5 %/V"
    assert spec.limit_text(spec.row("supply_current")) == "at most 80 nA"


# Bugs planted in a copy of the inventory and CI constants: each must be
# caught against the real document.
@pytest.mark.parametrize("what", ["ci_bound_min", "ci_bound_s", "next_release_dropped",
                                  "next_release_reordered", "no_benches",
                                  "indep_not_required"])
def test_planted_inventory_bug_detected(monkeypatch, sow_text, what):
    assert compare(sow_text) == []
    if what == "ci_bound_min":
        monkeypatch.setattr(spec, "CI_BOUND_MIN", 61)
    elif what == "ci_bound_s":
        monkeypatch.setattr(spec, "CI_BOUND_S", math.nextafter(3600.0, math.inf))
    elif what == "next_release_dropped":
        monkeypatch.setattr(spec, "NEXT_RELEASE", spec.NEXT_RELEASE[:-1])
    elif what == "next_release_reordered":
        monkeypatch.setattr(spec, "NEXT_RELEASE", spec.NEXT_RELEASE[::-1])
    elif what == "no_benches":
        monkeypatch.setattr(spec, "BENCHES", ())
    else:
        _plant(monkeypatch, "ripple", requires=tuple(
            k for k in spec.row("ripple").requires if k != "indep_ripple"))
    assert compare(sow_text) != []
