"""Tests of ifnano.signoff without the kit's decks: the report parsers on
missing / empty / garbled / truncated inputs (tests/cases/signoff/), the
port-order check, and the guard-ring check on small synthetic layouts
written here. The real DRC/LVS runs are in test_layout_faults.py."""
from __future__ import annotations

import shutil
from pathlib import Path

import klayout.db as db
import pytest

from ifnano import kit, ptat_core, signoff

CASES = Path(__file__).parent / "cases" / "signoff"
REPO = Path(__file__).resolve().parent.parent
GDS_DIR = REPO / "build" / "check" / "signoff_ring"     # GDS only under build/


@pytest.fixture
def gds_dir(request) -> Path:
    d = GDS_DIR / request.node.name.replace("[", "_").replace("]", "")
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def case(name: str) -> Path:
    return CASES / name


def text(name: str) -> str:
    return case(name).read_text(errors="replace")


# ---------------------------------------------------------------- DRC output
def test_drc_output_pass():
    ok, reasons = signoff.parse_drc_output(text("drc_pass.out"))
    assert ok, reasons


@pytest.mark.parametrize("name", ["drc_fail.out", "drc_truncated.out", "drc_garbled.out",
                                  "drc_empty.out"])
def test_drc_output_bad_fails(name):
    ok, reasons = signoff.parse_drc_output(text(name))
    assert not ok and reasons


def test_drc_output_missing_fails():
    assert not signoff.parse_drc_output(None)[0]


def test_drc_output_violations_listed():
    ok, reasons = signoff.parse_drc_output(text("drc_fail.out"))
    assert not ok and any("TV1.d" in r for r in reasons)


def test_drc_output_pass_and_violation_fails():
    # a passing banner does not outweigh a list of violated rules
    mixed = text("drc_pass.out") + text("drc_fail.out")
    assert not signoff.parse_drc_output(mixed)[0]


# ---------------------------------------------------------------- lyrdb
def test_lyrdb_clean_is_zero():
    n, reasons, per_rule = signoff.parse_lyrdb(case("clean.lyrdb.xml"))
    assert n == 0 and not reasons and per_rule == {}


def test_lyrdb_counts_items():
    n, reasons, per_rule = signoff.parse_lyrdb(case("one_item.lyrdb.xml"))
    assert n == 1 and per_rule == {"MIM.b": 1} and reasons


@pytest.mark.parametrize("name", ["truncated.lyrdb.xml", "garbled.lyrdb.xml", "empty.lyrdb.xml",
                                  "wrong_root.lyrdb.xml", "no_items.lyrdb.xml",
                                  "does_not_exist.lyrdb.xml"])
def test_lyrdb_unusable_is_none(name):
    n, reasons, _ = signoff.parse_lyrdb(case(name))
    assert n is None and reasons


def test_lyrdb_none_path():
    assert signoff.parse_lyrdb(None)[0] is None


def test_judge_drc_needs_both():
    good_out, fail_out = text("drc_pass.out"), text("drc_fail.out")
    assert signoff.judge_drc(good_out, case("clean.lyrdb.xml"), 0).ok
    # any one part bad fails the whole
    assert not signoff.judge_drc(good_out, case("one_item.lyrdb.xml"), 0).ok
    assert not signoff.judge_drc(fail_out, case("clean.lyrdb.xml"), 0).ok
    assert not signoff.judge_drc(good_out, None, 0).ok
    assert not signoff.judge_drc(good_out, case("truncated.lyrdb.xml"), 0).ok
    assert not signoff.judge_drc(good_out, case("garbled.lyrdb.xml"), 0).ok
    assert not signoff.judge_drc(good_out, case("empty.lyrdb.xml"), 0).ok
    assert not signoff.judge_drc(text("drc_truncated.out"), case("clean.lyrdb.xml"), 0).ok
    assert not signoff.judge_drc("", case("clean.lyrdb.xml"), 0).ok
    assert not signoff.judge_drc(good_out, case("clean.lyrdb.xml"), 1).ok


def test_find_full_report(tmp_path):
    assert signoff.find_full_report(tmp_path) is None
    (tmp_path / "x_ptat_core_main.lyrdb").write_text("")
    assert signoff.find_full_report(tmp_path) is None      # the merged report only
    (tmp_path / "x_ptat_core_full.lyrdb").write_text("")
    assert signoff.find_full_report(tmp_path).name == "x_ptat_core_full.lyrdb"


# ---------------------------------------------------------------- LVS log
def test_lvs_log_match():
    ok, reasons = signoff.parse_lvs_log(text("lvs_match.log.txt"))
    assert ok, reasons


@pytest.mark.parametrize("name", ["lvs_mismatch.log.txt", "lvs_truncated.log.txt",
                                  "lvs_garbled.log.txt", "lvs_empty.log.txt"])
def test_lvs_log_bad_fails(name):
    ok, reasons = signoff.parse_lvs_log(text(name))
    assert not ok and reasons


def test_lvs_log_missing_fails():
    assert not signoff.parse_lvs_log(None)[0]


def test_lvs_log_both_markers_fails():
    assert not signoff.parse_lvs_log(text("lvs_match.log.txt") + text("lvs_mismatch.log.txt"))[0]


# ---------------------------------------------------------------- ports
@pytest.fixture
def cdl(tmp_path) -> Path:
    path = tmp_path / "ptat_core.cdl"
    with open(path, "w") as f:
        ptat_core.write_lvs_netlist(ptat_core.PtatCoreParams(), f)
    return path


def rewrite_subckt(path: Path, ports: list[str]) -> Path:
    lines = path.read_text().splitlines()
    for i, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            lines[i] = f".SUBCKT {ptat_core.CELL} {' '.join(ports)}"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ports_generated_netlist_passes(cdl):
    res = signoff.check_ports(cdl)
    assert res.ok, res.reasons
    assert res.details["ports"] == list(ptat_core.PORTS)


@pytest.mark.parametrize("pair", [(0, 1), (3, 4), (5, 6), (2, 6)])
def test_ports_swapped_pair_fails(cdl, pair):
    ports = list(ptat_core.PORTS)
    i, j = pair
    ports[i], ports[j] = ports[j], ports[i]
    res = signoff.check_ports(rewrite_subckt(cdl, ports))
    assert not res.ok and "!=" in res.reasons[0]


def test_ports_missing_or_extra_fails(cdl):
    assert not signoff.check_ports(rewrite_subckt(cdl, list(ptat_core.PORTS)[:-1])).ok
    assert not signoff.check_ports(rewrite_subckt(cdl, list(ptat_core.PORTS) + ["vc"])).ok


def test_ports_continuation_line(cdl):
    p = list(ptat_core.PORTS)
    text_ = cdl.read_text().replace(f".SUBCKT {ptat_core.CELL} {' '.join(p)}",
                                    f".SUBCKT {ptat_core.CELL} {' '.join(p[:3])}\n+ {' '.join(p[3:])}")
    cdl.write_text(text_)
    assert signoff.check_ports(cdl).ok


def test_ports_bad_files(tmp_path):
    assert not signoff.check_ports(tmp_path / "nope.cdl").ok
    (tmp_path / "empty.cdl").write_text("")
    assert not signoff.check_ports(tmp_path / "empty.cdl").ok
    (tmp_path / "other.cdl").write_text(".SUBCKT other a b\n.ENDS\n")
    assert not signoff.check_ports(tmp_path / "other.cdl").ok
    (tmp_path / "garbled.cdl").write_bytes(b"\x00\xff\xfe.SUB\x9cCKT")
    assert not signoff.check_ports(tmp_path / "garbled.cdl").ok


def test_ports_cli(cdl):
    assert signoff.main(["ports", "--netlist", str(cdl)]) == 0
    ports = list(ptat_core.PORTS)
    ports[3], ports[4] = ports[4], ports[3]
    assert signoff.main(["ports", "--netlist", str(rewrite_subckt(cdl, ports))]) == 1


# ---------------------------------------------------------------- runners
def test_runners_need_python_exe(monkeypatch, tmp_path, cdl):
    monkeypatch.delenv(kit.PYTHON_EXE_ENV, raising=False)
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"x")
    with pytest.raises(RuntimeError):
        signoff.drc_command(gds, ptat_core.CELL, tmp_path)
    assert signoff.main(["drc", "--gds", str(gds), "--run-dir", str(tmp_path / "d")]) == 1
    assert signoff.main(["lvs", "--gds", str(gds), "--netlist", str(cdl),
                         "--run-dir", str(tmp_path / "l")]) == 1


def test_drc_command_is_the_full_deck(tmp_path, monkeypatch):
    monkeypatch.setenv(kit.PYTHON_EXE_ENV, "/usr/bin/python3")
    cmd = signoff.drc_command(tmp_path / "a.gds", "ptat_core", tmp_path)
    assert "--no_density" in cmd and "--disable_extra_rules" not in cmd
    assert cmd[0] == "/usr/bin/python3" and cmd[1].endswith("run_drc.py")
    lcmd = signoff.lvs_command(tmp_path / "a.gds", tmp_path / "n.cdl", "ptat_core", tmp_path)
    assert "--run_mode=deep" in lcmd and "--ignore_top_ports_mismatch" not in lcmd


def test_missing_layout_fails_without_running(tmp_path, cdl):
    assert not signoff.run_drc(tmp_path / "nope.gds", tmp_path / "d").ok
    assert not signoff.run_lvs(tmp_path / "nope.gds", cdl, tmp_path / "l").ok


# ---------------------------------------------------------------- ring
def synthetic(path: Path, ring: str = "closed", vc_inside: bool = True,
              gates_inside: int = 4, contacts: bool = True) -> Path:
    """A small layout: a p+ tap ring (Activ, pSD, Cont, Metal1) 40 x 40 um,
    a MIM square with a TopMetal1 plate labelled vc, and four small gates
    (GatPoly over Activ). ring: closed | broken | elsewhere | none."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(ptat_core.CELL)
    L = {k: ly.layer(*v) for k, v in kit.DRAW_LAYERS.items()}

    def box(layer, x1, y1, x2, y2):
        top.shapes(L[layer]).insert(db.DBox(x1, y1, x2, y2))

    def ring_at(x0, y0, size, w=0.5, gap=False):
        sides = [(x0, y0, x0 + size, y0 + w), (x0, y0 + size - w, x0 + size, y0 + size),
                 (x0, y0 + w, x0 + w, y0 + size - w),
                 (x0 + size - w, y0 + w, x0 + size, y0 + size - w - (4 if gap else 0))]
        for s in sides:
            for layer in ("Activ", "Metal1"):
                box(layer, *s)
            box("pSD", s[0] - 0.1, s[1] - 0.1, s[2] + 0.1, s[3] + 0.1)
            if contacts:
                x = s[0] + 0.17
                while x + 0.16 <= s[2] - 0.17 + 1e-9:
                    y = s[1] + 0.17
                    while y + 0.16 <= s[3] - 0.17 + 1e-9:
                        box("Cont", x, y, x + 0.16, y + 0.16)
                        y += 0.36
                    x += 0.36

    if ring == "closed":
        ring_at(0, 0, 40)
    elif ring == "broken":
        ring_at(0, 0, 40, gap=True)
    elif ring == "elsewhere":
        ring_at(100, 0, 40)
    # C1: MIM + TopMetal1 plate + vc label
    cx = 5 if vc_inside else 60
    box("MIM", cx, 15, cx + 20, 35)
    box("TopMetal1", cx + 0.5, 15.5, cx + 19.5, 34.5)
    tl = kit.LABEL_LAYERS["TopMetal1"]
    top.shapes(ly.layer(*tl)).insert(db.DText("vc", db.DTrans(db.DVector(cx + 10, 25))))
    # four switch gates (and some outside the ring if asked)
    for i in range(4):
        x = 5 + 6 * i if i < gates_inside else 60 + 6 * i
        box("Activ", x, 5, x + 1.2, 5.5)
        box("GatPoly", x + 0.35, 4.8, x + 0.85, 5.7)
    ly.write(str(path))
    return path


def test_ring_closed_passes(gds_dir):
    res = signoff.check_ring(synthetic(gds_dir / "ok.gds"))
    assert res.ok, str(res)
    assert res.details["gates_inside"] == 4


def test_ring_broken_fails(gds_dir):
    res = signoff.check_ring(synthetic(gds_dir / "broken.gds", ring="broken"))
    assert not res.ok and "broken" in str(res)


def test_ring_not_around_vc_fails(gds_dir):
    res = signoff.check_ring(synthetic(gds_dir / "elsewhere.gds", ring="elsewhere"))
    assert not res.ok
    res = signoff.check_ring(synthetic(gds_dir / "vc_out.gds", vc_inside=False))
    assert not res.ok


def test_ring_gate_outside_fails(gds_dir):
    res = signoff.check_ring(synthetic(gds_dir / "gates.gds", gates_inside=3))
    assert not res.ok and "gate" in str(res)


def test_ring_without_contacts_fails(gds_dir):
    assert not signoff.check_ring(synthetic(gds_dir / "nocont.gds", contacts=False)).ok


def test_ring_missing_or_wrong_input(gds_dir):
    assert not signoff.check_ring(gds_dir / "nope.gds").ok
    (gds_dir / "empty.gds").write_bytes(b"")
    assert not signoff.check_ring(gds_dir / "empty.gds").ok
    (gds_dir / "garbled.gds").write_bytes(b"\x00\x06\x00\x02garbage")
    assert not signoff.check_ring(gds_dir / "garbled.gds").ok
    assert not signoff.check_ring(synthetic(gds_dir / "ok.gds"), cell="other").ok
    assert not signoff.check_ring(synthetic(gds_dir / "none.gds", ring="none")).ok


def test_ring_cli(gds_dir):
    assert signoff.main(["ring", "--gds", str(synthetic(gds_dir / "ok.gds"))]) == 0
    assert signoff.main(["ring", "--gds", str(synthetic(gds_dir / "b.gds", ring="broken"))]) == 1
