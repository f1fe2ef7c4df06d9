"""The layout generator at sizes other than the default (issue 5, item 18).

Each case in tests/cases/params/*.json is a parameter file for
`python -m ifnano.ptat_ref --params` (nested, one object per block:
"core" PtatCoreParams, "ca" CapArrayParams, "amp" ErrorAmpParams, "filter"
RippleFilterParams, "startup" StartupParams, "clock" ClockDriverParams; an
absent block takes its defaults), plus:
  about     what the set exercises
  extract   true: kpex (ifnano.extract) runs on it as well
  refused   the generator must refuse the set: build_layout raises
            LayoutError whose text names this kit rule (a size that no
            layout of this cell can draw clean)
The three keys are taken out before the file is handed to ifnano.ptat_ref.
For every other set the layout is built from the parameter object, and the
LVS netlist is written from the same object; the cell must then pass the
kit's DRC deck with zero markers, match in LVS (and the port order), and
pass the guard-ring checks (signoff.check_ring and the connectivity check
ifnano.ring.check). Where extraction runs, it must keep every device on the
nets the device table names and give only positive capacitances (the
parser refuses a non-positive one).

The case list itself is checked: it must hold the default, the issue's set,
smaller and larger devices (every MOS width and length of every block), the
kit's minimum lengths (every length of every block, found from the
validator: the value passes and one grid less is refused), other values of
p, of the CA unit count and of C1 against CA.

All sets run in parallel in a module fixture (at most 3 workers), each in
its own folder under build/check/layout_params/<case>/; a table of the
results and cell areas is written to build/check/layout_params/summary.json.
"""
from __future__ import annotations

import dataclasses
import json
import shutil
import subprocess
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from conftest import REPO, jobs
from ifnano import cap_array, extract, kit, ptat_core, ptat_ref, ring, signoff
from ifnano.layout_ptat_ref import LayoutError, build_layout

CASES = REPO / "tests" / "cases" / "params"
RUNS = REPO / "build" / "check" / "layout_params"
META = {"about", "extract", "refused"}
BLOCK_CLASS = {key: cls for key, _, cls, _ in ptat_ref.BLOCKS}
FIELDS = {key: {f.name for f in dataclasses.fields(cls)} for key, cls in BLOCK_CLASS.items()}
ALL = {p.stem: json.loads(p.read_text()) for p in sorted(CASES.glob("*.json"))}
BUILT = sorted(n for n, c in ALL.items() if "refused" not in c)
REFUSED = sorted(n for n, c in ALL.items() if "refused" in c)
EXTRACTED = sorted(n for n in BUILT if ALL[n].get("extract"))
GRID = json.loads(kit.tech_rules_json().read_text())["drc_rules"]["grid"]    # um
# Issue 5, item 18: "p = 4, M1 3/6 um, PMOS 4/12 um, C1 one 30 um cmim, CA 3 x 20 um".
ISSUE_SET = ptat_ref.PtatRefParams(
    core=ptat_core.PtatCoreParams(p=4, wn=3.0, ln=6.0, wp=4.0, lp=12.0, c1_side=30.0),
    ca=cap_array.CapArrayParams(side=20.0, units=3))
# MOS sizes (block, field): every field named w... or l... of every block
# but the cap array (whose fields are a cap side and a count)
DEVICE_SIZES = tuple((key, f) for key in FIELDS for f in sorted(FIELDS[key])
                     if f[0] in "wl" and key != "ca")
LENGTHS = tuple((key, f) for key, f in DEVICE_SIZES if f.startswith("l"))


def case_dict(name: str) -> dict:
    return {k: v for k, v in ALL[name].items() if k not in META}


def params_of(name: str) -> ptat_ref.PtatRefParams:
    return ptat_ref.params_from_dict(case_dict(name))


def size(prm: ptat_ref.PtatRefParams, key: str, field: str) -> float:
    return getattr(getattr(prm, key), field)


def write_case(name: str, d: Path) -> Path:
    """The case without its test keys, as ifnano.ptat_ref reads it."""
    path = d / "case.json"
    path.write_text(json.dumps(case_dict(name), indent=1) + "\n")
    return path


def devices_on_table_nets(sub, table) -> None:
    """Each extracted device (kpex: one line per finger and per copy) on the
    nets the device table names. The ports and ptat_ref.LABELLED_NETS are
    labelled and keep their names; a net left unlabelled (inside the error
    amplifier) gets kpex's own name, so such nets are compared with their
    names hidden, and their number must agree (LVS judges their wiring)."""
    labelled = {n.lower() for n in ptat_ref.PORTS + ptat_ref.LABELLED_NETS}

    def hide(net):
        return net if net in labelled else "*"

    want: Counter = Counter()
    hidden_table = set()
    for _, kind, nets, vals in table:
        n = int(vals.get("ng", 1)) * int(vals.get("m", 1))
        nets = {t: v.lower() for t, v in nets.items()}
        hidden_table |= {v for t, v in nets.items() if v not in labelled}
        if "g" in nets:
            key = (kind, frozenset((hide(nets["d"]), hide(nets["s"]))), hide(nets["g"]), nets["b"])
        else:
            key = (kind, hide(nets["p"]), hide(nets["n"]))
        want[key] += n
    got: Counter = Counter()
    hidden_ext = set()
    for dev in sub.devices:
        # an R/C extraction puts a terminal on a node of its net's resistor
        # network: the net is what the table names
        nodes = [extract.node_net(x).lower() for x in dev.nodes]
        if dev.model in (kit.NMOS, kit.PMOS):
            d, g, s, b = nodes
            hidden_ext |= {v for v in (d, g, s) if v not in labelled}
            got[(dev.model, frozenset((hide(d), hide(s))), hide(g),
                 "vss" if b == extract.KPEX_SUBSTRATE else b)] += 1
        elif dev.model == kit.CMIM:
            hidden_ext |= {v for v in nodes if v not in labelled}
            got[(dev.model, *(hide(v) for v in nodes))] += 1
    assert got == want
    assert len(hidden_ext) == len(hidden_table), (sorted(hidden_ext), sorted(hidden_table))


def shapes_of(gds: Path):
    ly = db.Layout()
    ly.read(str(gds))
    return ly


def cell_area(gds: Path) -> float:
    ly = shapes_of(gds)
    box = ly.top_cell().dbbox()
    return box.width() * box.height()


def one_set(name: str) -> dict:
    """Build one set and run every check on it; a failed step is a result."""
    d = RUNS / name
    d.mkdir(parents=True)
    out: dict = {"name": name}
    params, cdl = d / "params.json", d / "ptat_ref.cdl"
    proc = subprocess.run([sys.executable, "-m", "ifnano.ptat_ref", "--params", str(write_case(name, d)),
                           "--lvs", str(cdl), "--params-json", str(params)],
                          cwd=REPO, capture_output=True, text=True, timeout=300)
    if proc.returncode != 0:
        out["build"] = f"ptat_ref exited {proc.returncode}: {proc.stderr[-2000:]}"
        return out
    try:
        gds = build_layout(params, d / "ptat_ref.gds")
    except LayoutError as exc:
        out["build"] = exc
        return out
    out.update(gds=gds, cdl=cdl, area_um2=cell_area(gds))
    # every gate checks the file against this set's own netlist and table
    prm = params_of(name)
    out["drc"] = signoff.run_drc(gds, d / "drc", netlist=cdl)
    out["lvs"] = signoff.run_lvs(gds, cdl, d / "lvs")
    out["ring"] = signoff.check_ring(gds, netlist=cdl, params=prm)
    out["ring_conn"] = ring.check(gds, params=prm)
    if ALL[name].get("extract"):
        try:
            expect = extract.expected_from_lvs_netlist(cdl.read_text(), ptat_ref.CELL)
            out["pex"] = extract.run_extraction(gds, ptat_ref.CELL, d / "pex", ptat_ref.PORTS,
                                                expect_devices=expect,
                                                internal=ptat_ref.LABELLED_NETS)
        except extract.ExtractError as exc:
            out["pex"] = exc
    return out


def refused_set(name: str) -> dict:
    d = RUNS / name
    d.mkdir(parents=True)
    params = d / "params.json"
    proc = subprocess.run([sys.executable, "-m", "ifnano.ptat_ref", "--params",
                           str(write_case(name, d)), "--params-json", str(params)],
                          cwd=REPO, capture_output=True, text=True, timeout=300)
    if proc.returncode != 0:
        # refused before the layout, by the parameter validator
        return {"name": name, "validator": proc.stderr}
    try:
        gds = build_layout(params, d / "ptat_ref.gds")
    except LayoutError as exc:
        return {"name": name, "build": exc}
    return {"name": name, "gds": gds}


def summary_row(r: dict) -> dict:
    row = {"case": r["name"], "area_um2": round(r.get("area_um2", 0.0), 1)}
    if "validator" in r:
        row["build"] = "refused by the parameter validator: " + \
            [ln for ln in r["validator"].splitlines() if ln.strip()][-1]
    if "build" in r:
        lines = str(r["build"]).splitlines()
        row["build"] = next((ln.strip() for ln in lines if "cannot be drawn" in ln), lines[0])
    for key in ("drc", "lvs", "ring", "ring_conn"):
        if key in r:
            row[key] = "pass" if r[key].ok else "FAIL: " + "; ".join(r[key].reasons)
    if "drc" in r:
        row["drc_markers"] = r["drc"].details.get("markers")
    if "pex" in r:
        pex = r["pex"]
        row["extraction"] = (f"FAIL: {pex}" if isinstance(pex, Exception) else
                             f"{sum(pex.summary.devices.values())} devices, {pex.summary.n_caps} caps")
    return row


@pytest.fixture(scope="module")
def runs():
    if RUNS.exists():
        shutil.rmtree(RUNS)
    RUNS.mkdir(parents=True)
    with ThreadPoolExecutor(max(1, min(3, jobs()))) as pool:
        futs = {n: pool.submit(one_set, n) for n in BUILT}
        futs.update({n: pool.submit(refused_set, n) for n in REFUSED})
        res = {n: f.result() for n, f in futs.items()}
    (RUNS / "summary.json").write_text(json.dumps([summary_row(res[n]) for n in sorted(res)], indent=1) + "\n")
    return res


def built(runs, name):
    r = runs[name]
    assert "build" not in r, f"{name}: layout not built: {r['build']}"
    return r


# ---------------------------------------------------------------- the case list
@pytest.mark.parametrize("name", sorted(ALL))
def test_case_names_only_known_keys(name):
    """A misspelt key would be dropped or refused by params_from_dict, and
    the set would silently be the default design."""
    unknown = set(ALL[name]) - set(FIELDS) - META
    assert not unknown, f"{name}: unknown keys {sorted(unknown)}"
    for key in set(ALL[name]) & set(FIELDS):
        bad = set(ALL[name][key]) - FIELDS[key]
        assert not bad, f"{name}: unknown keys {sorted(bad)} in {key}"
    assert ALL[name].get("about"), f"{name}: says nothing about what it exercises"
    try:
        prm = params_of(name)
    except ValueError as exc:
        # only a set the validator is to refuse, and for the rule it names
        assert name in REFUSED and ALL[name]["refused"] in str(exc), f"{name}: {exc}"
        return
    if name != "default":
        assert prm != ptat_ref.PtatRefParams(), f"{name}: equals the default design"


def test_cases_hold_the_default_and_the_issue_set():
    assert params_of("default") == ptat_ref.PtatRefParams()
    issue = [n for n in BUILT if params_of(n) == ISSUE_SET]
    assert issue, "no case holds the set of issue 5, item 18"
    assert all(ALL[n].get("extract") for n in issue), "extraction must run on the issue's set"


def _at_minimum(key, field) -> bool:
    """The default of this field is the least value its validator accepts."""
    base = BLOCK_CLASS[key]()
    return _is_minimum(base, field, getattr(base, field))


def test_cases_span_smaller_and_larger_devices():
    """Smaller: every MOS size of every block below its default (or at it,
    where the default is already the kit's least); larger: every one above."""
    base = ptat_ref.PtatRefParams()
    sets = [params_of(n) for n in BUILT]

    def smaller(s):
        return all(size(s, k, f) < size(base, k, f) or
                   (_at_minimum(k, f) and size(s, k, f) == size(base, k, f)) for k, f in DEVICE_SIZES)

    larger = [s for s in sets if all(size(s, k, f) > size(base, k, f) for k, f in DEVICE_SIZES)]
    assert any(smaller(s) for s in sets), "no set with every device smaller than the default"
    assert larger, "no set with larger devices than the default"


def test_cases_hold_the_kits_minimum_lengths():
    """Some set draws every length of every block at the shortest value the
    validator accepts: the value passes, one grid less is refused."""
    at_min = [n for n in BUILT
              if all(_is_minimum(BLOCK_CLASS[k](), f, size(params_of(n), k, f)) for k, f in LENGTHS)]
    assert at_min, "no set draws every length at the kit's minimum"


def _accepted(base, field, value) -> bool:
    try:
        dataclasses.replace(base, **{field: value})
    except ValueError:
        return False
    return True


def _is_minimum(base, field, value) -> bool:
    return _accepted(base, field, value) and not _accepted(base, field, round(value - GRID, 6))


def test_cases_vary_p_caps_and_units():
    sets = [params_of(n) for n in BUILT]
    assert len({s.core.p for s in sets}) >= 4, "fewer than four values of p"
    assert len({s.ca.units for s in sets}) >= 4, "fewer than four CA unit counts"
    assert any(s.ca.units == 1 for s in sets), "no set with one CA unit (one row of caps)"
    assert any(s.core.c1_side > s.ca.side for s in sets), "no set with C1 larger than a CA unit"
    assert any(s.core.c1_side < s.ca.side for s in sets), "no set with C1 smaller than a CA unit"


# ---------------------------------------------------------------- each built set
@pytest.mark.parametrize("name", BUILT)
def test_layout_is_one_cell_with_the_devices_and_labels(runs, name):
    r = built(runs, name)
    ly = shapes_of(r["gds"])
    tops = ly.top_cells()
    assert [c.name for c in tops] == [ptat_ref.CELL]
    top = tops[0]
    prm = params_of(name)
    pcells = Counter(inst.cell.name.split("$")[0] for inst in top.each_inst())
    pcell_of = {kit.NMOS: kit.PCELL_NMOS, kit.PMOS: kit.PCELL_PMOS, kit.CMIM: kit.PCELL_CMIM}
    want: Counter = Counter()
    for _, kind, _, vals in ptat_ref.devices(prm):
        # one PCell per MOS (fingers inside it), one cmim per unit
        want[pcell_of[kind]] += int(vals["m"])
    assert pcells == want, pcells
    found: dict[str, list] = {}
    for layer_name, (layer, dt) in kit.LABEL_LAYERS.items():
        li = ly.find_layer(layer, dt)
        if li is None:
            continue
        for sh in top.shapes(li).each():
            if sh.is_text():
                found.setdefault(sh.text_string, []).append(layer_name)
    for net in ptat_ref.PORTS + ptat_ref.LABELLED_NETS:
        assert net in found, f"no label for {net}"
    assert found["vc"] == ["TopMetal1"]


@pytest.mark.parametrize("name", BUILT)
def test_drc_clean(runs, name):
    res = built(runs, name)["drc"]
    assert res.ok, str(res)
    assert res.details["markers"] == 0


@pytest.mark.parametrize("name", BUILT)
def test_lvs_match(runs, name):
    res = built(runs, name)["lvs"]
    assert res.ok and res.details["deck_match"] and res.details["ports_ok"], str(res)


@pytest.mark.parametrize("name", BUILT)
def test_guard_ring(runs, name):
    r = built(runs, name)
    assert r["ring"].ok, str(r["ring"])
    conn = r["ring_conn"]
    assert conn.ok and conn.complete and not conn.failed, str(conn)
    assert conn.details["gates_inside"] == 4


@pytest.mark.parametrize("name", EXTRACTED)
def test_extraction_keeps_devices_and_positive_caps(runs, name):
    r = built(runs, name)
    res = r["pex"]
    assert not isinstance(res, Exception), str(res)
    assert res.summary.devices == extract.expected_from_lvs_netlist(r["cdl"].read_text(), ptat_ref.CELL)
    subckts = extract.parse_netlist(res.netlist.read_text())
    caps = [c[3] for s in subckts.values() for c in s.caps]
    assert caps and min(caps) > 0
    devices_on_table_nets(subckts[ptat_ref.CELL.lower()], ptat_ref.devices(params_of(name)))


@pytest.mark.parametrize("name", REFUSED)
def test_refused_sets_name_the_rule(runs, name):
    r = runs[name]
    if "validator" in r:
        # the parameter validator refused the set first, naming the rule
        last = [ln for ln in r["validator"].splitlines() if ln.strip()][-1]
        assert last.startswith("ValueError:") and ALL[name]["refused"] in last, r["validator"]
        return
    assert "build" in r and isinstance(r["build"], LayoutError), \
        f"{name}: the generator drew a layout it should have refused"
    # the generator's own refusal (not a crash elsewhere), naming the rule
    reason = [ln for ln in str(r["build"]).splitlines() if "layout cannot be drawn for these sizes" in ln]
    assert reason and ALL[name]["refused"] in reason[0], str(r["build"])


def test_summary_lists_every_set(runs):
    rows = json.loads((RUNS / "summary.json").read_text())
    assert sorted(row["case"] for row in rows) == sorted(ALL)
    for row in rows:
        if row["case"] in BUILT:
            assert row["area_um2"] > 0 and row["drc_markers"] == 0, row
