"""The guard-ring check (ifnano.ring) on the clean ptat_ref layout and on
damaged copies of it.

The clean layout is built once (module fixture) into build/check/ring/.
Each script in tests/cases/ring/ (other than the helper ringcase.py) is a
deliberate damage case: it writes a damaged copy of the clean layout and
states the verdict the check must give (EXPECT_OK, and EXPECT_FAILED, the
exact set of failed terms). A failing case counts only as a decided
verdict of this check (Result.complete) that names its terms.
"""
from __future__ import annotations

import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import REPO
from ifnano import cap_array, kit, ptat_core, ptat_ref, ring
from ifnano.layout_ptat_ref import build_layout

CASES = REPO / "tests" / "cases" / "ring"
OUT = REPO / "build" / "check" / "ring"
CASE_FILES = sorted(p for p in CASES.glob("*.py") if p.name != "ringcase.py")


def load(path: Path):
    spec = importlib.util.spec_from_file_location(f"ring_case_{path.stem}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


sys.path.insert(0, str(CASES))
import ringcase  # noqa: E402


@pytest.fixture(scope="module")
def clean() -> Path:
    OUT.mkdir(parents=True, exist_ok=True)
    params = OUT / "params.json"
    subprocess.run([sys.executable, "-m", "ifnano.ptat_ref", "--params-json", str(params)],
                   cwd=REPO, check=True)
    return build_layout(params, OUT / "clean" / "ptat_ref.gds")


@pytest.fixture(scope="module")
def damaged(clean):
    """Damaged copies by case name, written on first use."""
    made: dict[str, Path] = {}

    def get(name: str) -> Path:
        if name not in made:
            made[name] = load(CASES / f"{name}.py").damage(clean, OUT / "cases" / f"{name}.gds")
        return made[name]
    return get


# ---------------------------------------------------------------- clean
def test_clean_layout_passes(clean):
    res = ring.check(clean)
    assert res.ok and res.complete and not res.failed, str(res)
    assert res.name == "ring"
    d = res.details
    assert d["rings"] == 1 and d["switches"] == 4 and d["gates_inside"] == 4 and d["switched_nets"] == 1
    assert d["ring_contacts"] > 0
    assert d["widths_um"] == {k: json.loads(kit.tech_rules_json().read_text())["drc_rules"][k]
                              for k in ("Act_a", "M1_a")}


def test_clean_figures_match_an_independent_read(clean):
    """The check finds C1 and the switches by connectivity; the generator
    labelled vc on C1's plate and placed the switch PCells inside the ring.
    Read those here, from the labels and the instances, and compare."""
    res = ring.check(clean)
    c = ringcase.open_clean(clean)
    dbu = c.ly.dbu
    # C1: the MIM under the vc text
    (li, text), = ringcase.texts(c, "vc")
    mim = db.Region(c.top.begin_shapes_rec(ringcase.layer(c.ly, "MIM"))).merged()
    under = [p for p in mim.each() if p.inside(text.text_pos)]
    assert len(under) == 1
    assert res.details["c1_mim_um"] == ring.box_um(under[0].bbox(), dbu)
    # the switches: MOS PCell instances inside the ring, as many as the
    # table's devices with a source or drain on vc
    table = [n for n, k, nets, _ in ptat_ref.devices(ptat_ref.PtatRefParams())
             if k in (kit.NMOS, kit.PMOS) and "vc" in (nets["d"], nets["s"])]
    assert len(ringcase.switch_insts(c)) == len(table) == res.details["gates_inside"] \
        == res.details["switches"]
    assert res.details["ring_bbox_um"] == ring.box_um(c.ring, dbu)
    # the vss text sits on the ring the check found tied to vss
    (li, vss), = ringcase.texts(c, "vss")
    assert c.poly.inside(vss.text_pos)


# ---------------------------------------------------------------- cases
@pytest.mark.parametrize("path", CASE_FILES, ids=[p.stem for p in CASE_FILES])
def test_case(path, damaged):
    mod = load(path)
    head = path.read_text().splitlines()[0]
    assert "deliberate damage case for a test" in head.lower(), f"{path.name}: first line"
    res = ring.check(damaged(path.stem))
    assert res.complete, str(res)
    assert res.ok is mod.EXPECT_OK, str(res)
    assert set(res.failed) == mod.EXPECT_FAILED, str(res)
    for term in mod.EXPECT_FAILED:
        assert res.caught_by(term)


def test_cases_cover_every_term():
    terms = set()
    for p in CASE_FILES:
        terms |= load(p).EXPECT_FAILED
    assert terms == {"switched_node", "ring_open", "c1_outside", "switch_outside", "node_outside",
                     "ring_vss", "ring_width", "ring_metal1", "ring_contacts"}


def test_label_is_not_read(damaged):
    """The issue's decoy moves the vc text; removing or moving the text on the
    clean layout changes nothing in the verdict or the figures."""
    base = ring.check(damaged("label_removed")).details
    assert ring.check(damaged("label_moved")).details == base


@pytest.mark.parametrize("order", ["low", "high"])
def test_narrowest_place_is_judged_and_reported(order, damaged, clean):
    """Two bridged gaps, one at the Activ minimum and one a grid below, in
    both orders: the verdict fails and the reported place is the narrow one."""
    mod = load(CASES / f"two_slivers_{order}.py")
    res = ring.check(damaged(f"two_slivers_{order}"))
    assert res.caught_by("ring_width"), str(res)
    y1, y2 = mod.narrow_y_um(clean)
    spots = res.details["width_errors_um"]
    assert spots and all(y1 - 0.3 <= s[1] and s[3] <= y2 + 0.3 for s in spots), (spots, y1, y2)


def test_innermost_ring_is_judged(damaged, clean):
    inner = ring.box_um(ringcase.open_clean(clean).ring, 0.001)
    res = ring.check(damaged("outer_ring"))                     # inner tied, outer floating
    assert res.ok and res.details["rings"] == 2 and res.details["ring_bbox_um"] == inner
    res = ring.check(damaged("outer_ring_tied_inner_floating"))  # the other way round
    assert res.caught_by("ring_vss") and res.details["ring_bbox_um"] == inner
    res = ring.check(damaged("outer_tied_inner_open"))          # outer alone around the node
    assert res.ok and res.details["rings"] == 1 and res.details["ring_bbox_um"] != inner


def test_two_designs_give_two_switched_nets(damaged):
    """Nets are told apart across cells: with a copy of the design placed
    inside it, both vc nets are found (cluster ids are per cell, so a net
    known by its id alone would merge with another cell's net)."""
    res = ring.check(damaged("two_designs"))
    assert res.caught_by("switched_node") and res.details["switched_nets"] == 2, str(res)
    assert res.reasons[0].startswith("2 net(s)"), str(res)


def test_gates_inside_counts_the_switch_left_out(damaged):
    assert ring.check(damaged("switch_out")).details["gates_inside"] == 3


# ------------------------------------------------ limits from the kit's rules
KIT_RULES = kit.tech_rules_json()


def patched_rules(tmp_path, monkeypatch, **delta_grids):
    """Point kit.tech_rules_json at a copy of the kit's rules file with some
    values moved by whole grids."""
    doc = json.loads(KIT_RULES.read_text())
    grid = doc["drc_rules"]["grid"]
    for key, n in delta_grids.items():
        doc["drc_rules"][key] = round(doc["drc_rules"][key] + n * grid, 6)
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(doc))
    monkeypatch.setattr(kit, "tech_rules_json", lambda: path)


def test_width_limits_come_from_the_rules_file(tmp_path, monkeypatch, damaged):
    """Moving a rule value by one grid in a copy of the kit's rules file
    moves the verdict: the limits are read, not typed."""
    cases = {n: damaged(n) for n in ("sliver_at_min", "sliver_act_below", "sliver_m1_below")}
    patched_rules(tmp_path, monkeypatch, Act_a=-1, M1_a=-1)
    assert ring.check(cases["sliver_act_below"]).ok
    assert ring.check(cases["sliver_m1_below"]).ok
    patched_rules(tmp_path, monkeypatch, Act_a=+1)
    assert ring.check(cases["sliver_at_min"]).failed == ["ring_width"]
    patched_rules(tmp_path, monkeypatch, M1_a=+1)
    assert ring.check(cases["sliver_at_min"]).failed == ["ring_metal1"]


def test_missing_rules_file_is_undecided(tmp_path, monkeypatch, clean):
    def missing():
        raise kit.KitMissing("kit file missing: rules")
    monkeypatch.setattr(kit, "tech_rules_json", missing)
    res = ring.check(clean)
    assert not res.ok and not res.complete
    monkeypatch.setattr(kit, "tech_rules_json", lambda: tmp_path / "garbled.json")
    (tmp_path / "garbled.json").write_text("{not json")
    res = ring.check(clean)
    assert not res.ok and not res.complete


# ---------------------------------------------------------------- inputs
def test_unreadable_input_is_undecided(tmp_path, clean):
    (tmp_path / "empty.gds").write_bytes(b"")
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02garbage")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(clean.read_bytes()[: clean.stat().st_size // 2])
    for path, cell in ((tmp_path / "nope.gds", ptat_ref.CELL), (tmp_path / "empty.gds", ptat_ref.CELL),
                       (tmp_path / "garbled.gds", ptat_ref.CELL), (cut, ptat_ref.CELL),
                       (clean, "other_cell")):
        res = ring.check(path, cell)
        assert not res.ok and not res.complete, (path, str(res))
        assert not any(res.caught_by(t) for t in res.failed)
        assert "FAIL" in str(res)


def test_design_without_devices_fails(tmp_path, clean):
    """An empty design cell, and the clean cell with every device instance
    removed (ring and wiring kept), are decided failures: no switched node."""
    ly = db.Layout()
    ly.create_cell(ptat_ref.CELL)
    ly.write(str(tmp_path / "empty_cell.gds"))
    ly = db.Layout()
    ly.read(str(clean))
    top = ly.cell(ptat_ref.CELL)
    for inst in list(top.each_inst()):
        inst.delete()
    ly.write(str(tmp_path / "no_devices.gds"))
    for name in ("empty_cell.gds", "no_devices.gds"):
        res = ring.check(tmp_path / name)
        assert res.complete and res.caught_by("switched_node"), str(res)


# ---------------------------------------------------------------- table
@pytest.mark.parametrize("core, ca", [({}, {}), ({"p": 2}, {"units": 1}),
                                      ({"p": 4, "c1_side": 30.0}, {"side": 20.0, "units": 3})])
def test_switched_node_count_is_unique_in_the_table(core, ca):
    prm = ptat_ref.PtatRefParams(core=ptat_core.PtatCoreParams(**core), ca=cap_array.CapArrayParams(**ca))
    sigs = ring.table_signatures(ptat_ref.devices(prm))
    vc = sigs["vc"]
    assert +vc == {"mim_top": 1, "nmos_sd": 2, "pmos_sd": 2}
    assert [n for n, s in sigs.items() if +s == +vc] == ["vc"]


def test_cli(clean, damaged):
    ok = subprocess.run([sys.executable, "-m", "ifnano.ring", "--gds", str(clean)],
                        cwd=REPO, capture_output=True, text=True)
    assert ok.returncode == 0 and ok.stdout.startswith("ring: PASS"), ok.stdout + ok.stderr
    bad = subprocess.run([sys.executable, "-m", "ifnano.ring", "--gds", str(damaged("decoy"))],
                         cwd=REPO, capture_output=True, text=True)
    assert bad.returncode == 1 and "ring_open" in bad.stdout, bad.stdout + bad.stderr
