"""Tests of ifnano.signoff without the kit's decks: the report and log
judges on kit-written outputs (tests/fixtures/signoff/) and on missing,
empty, garbled, truncated or contradictory ones (tests/cases/signoff/); the
strict netlist reader; the port-order check; the design and finger checks
on a small layout written here with the default design's devices; the
runners (run folders, exit codes, time-out, stale reports) with a stand-in
for the kit's runners (tests/cases/signoff/stub_runner.py); the guard-ring
geometry on small synthetic layouts. The real DRC/LVS runs are in
test_layout_faults.py."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import threading
import time
import types
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from ifnano import gate, kit, ptat_core, ptat_ref, signoff

CASES = Path(__file__).parent / "cases" / "signoff"
FIXTURES = Path(__file__).parent / "fixtures" / "signoff"
STUB = CASES / "stub_runner.py"
REPO = Path(__file__).resolve().parent.parent
GDS_DIR = REPO / "build" / "check" / "signoff_unit"     # GDS only under build/

# The default design's devices (the cell ptat_ref), written out here from the
# statement of the circuit, not from ptat_ref.devices: core M1 4/4, M2 eight
# 4/4 fingers, M3-M5 5/10, M6/M8 0.3/0.45, M7/M9 0.3/0.4, C1 and five CA units
# of 24.84 um; error amplifier MT 1/4, MI1/MI2 2/4, ML1-ML4 1/8, MN1/MN2 1/8,
# CG 25 um; ripple filter MR 0.3/50, CF 28 um; start-up M10 1/1, M11 4/4, CS
# 20 um; clock driver (an input inverter, two NORs, two inverters): nine
# logic NMOS 0.3/0.45 and seven logic PMOS 0.3/0.4, starved NMOS MK3S MK4S
# 1/1, starved PMOS MK0S MK1S MK2S 0.3/1.
DESIGN_FINGERS = {
    # core M1 + M2's 8 fingers + start-up M11; switches M6 M8 and the clock
    # driver's logic NMOS (MK0N, MK1D MK1NA MK1NB, MK2D MK2NA MK2NB, MK3N,
    # MK4N); MT; MI1 MI2; MN1 MN2; M10 and the clock driver's bias mirror
    # MKBN; its starved NMOS MK3S MK4S
    (kit.NMOS, 4.0, 4.0): 10, (kit.NMOS, 0.3, 0.45): 11, (kit.NMOS, 1.0, 4.0): 1,
    (kit.NMOS, 2.0, 4.0): 2, (kit.NMOS, 1.0, 8.0): 2, (kit.NMOS, 1.0, 1.0): 2,
    (kit.NMOS, 2.0, 1.0): 2,
    # M3 M4 M5; switches M7 M9 and the clock driver's logic PMOS (MK0P, MK1PA
    # MK1PB, MK2PA MK2PB, MK3P, MK4P); ML1..ML4; MR; the starved PMOS MK0S
    # MK1S MK2S; the clock driver's bias diode MKBP
    (kit.PMOS, 5.0, 10.0): 3, (kit.PMOS, 0.3, 0.4): 9, (kit.PMOS, 1.0, 8.0): 4,
    (kit.PMOS, 0.3, 50.0): 1, (kit.PMOS, 0.3, 1.0): 3, (kit.PMOS, 0.3, 4.0): 1,
    (kit.CMIM, 24.84, 24.84): 6, (kit.CMIM, 25.0, 25.0): 1, (kit.CMIM, 28.0, 28.0): 1,
    (kit.CMIM, 20.0, 20.0): 1,
}


def nm(fingers: dict) -> Counter:
    return Counter({(k, round(a * 1000), round(b * 1000)): n for (k, a, b), n in fingers.items()})


@pytest.fixture
def gds_dir(request) -> Path:
    d = GDS_DIR / request.node.name.replace("[", "_").replace("]", "").replace("/", "_")
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def case(name: str) -> Path:
    return CASES / name


def fixture(name: str) -> Path:
    return FIXTURES / name


def text(path: Path) -> str:
    return path.read_text(errors="replace")


# ---------------------------------------------------------------- DRC output
def test_drc_output_pass():
    ok, reasons = signoff.parse_drc_output(text(fixture("drc_pass.out")))
    assert ok, reasons


@pytest.mark.parametrize("path", [fixture("drc_fail.out"), fixture("drc_truncated.out"),
                                  case("drc_garbled.out"), case("drc_empty.out")], ids=lambda p: p.name)
def test_drc_output_bad_fails(path):
    ok, reasons = signoff.parse_drc_output(text(path))
    assert not ok and reasons


def test_drc_output_missing_fails():
    assert not signoff.parse_drc_output(None)[0]


def test_drc_output_violations_listed():
    ok, reasons = signoff.parse_drc_output(text(fixture("drc_fail.out")))
    assert not ok and any("TV1.d" in r for r in reasons)


def test_drc_output_pass_and_violation_fails():
    # a passing banner does not outweigh a list of violated rules
    mixed = text(fixture("drc_pass.out")) + text(fixture("drc_fail.out"))
    assert not signoff.parse_drc_output(mixed)[0]


# ---------------------------------------------------------------- lyrdb
def test_lyrdb_clean_is_zero():
    n, reasons, per_rule = signoff.parse_lyrdb(case("clean.lyrdb.xml"))
    assert n == 0 and not reasons and per_rule == {}


def test_lyrdb_counts_items():
    n, reasons, per_rule = signoff.parse_lyrdb(case("one_item.lyrdb.xml"))
    assert n == 1 and per_rule == {"MIM.b": 1} and reasons


def test_lyrdb_kit_written_report():
    n, _, per_rule = signoff.parse_lyrdb(fixture("drc_m1a_full.lyrdb.xml"))
    assert n == 1 and per_rule == {"M1.a": 1}


@pytest.mark.parametrize("name", ["truncated.lyrdb.xml", "garbled.lyrdb.xml", "empty.lyrdb.xml",
                                  "wrong_root.lyrdb.xml", "no_items.lyrdb.xml",
                                  "does_not_exist.lyrdb.xml"])
def test_lyrdb_unusable_is_none(name):
    n, reasons, _ = signoff.parse_lyrdb(case(name))
    assert n is None and reasons


def test_lyrdb_none_path():
    assert signoff.parse_lyrdb(None)[0] is None


# ---------------------------------------------------------------- judge_drc
def test_judge_drc_decided_pass():
    res = signoff.judge_drc(text(fixture("drc_pass.out")), case("clean.lyrdb.xml"), 0)
    assert res.ok and res.complete and res.details["markers"] == 0


def test_judge_drc_kit_written_failure_is_a_catch_of_its_rule():
    res = signoff.judge_drc(text(fixture("drc_m1a.out")), fixture("drc_m1a_full.lyrdb.xml"), 1)
    assert res.caught_by("drc_rule:M1.a"), str(res)
    assert not res.caught_by("drc_rule:MIM.b")
    assert res.details["per_rule"] == {"M1.a": 1}


@pytest.mark.parametrize("rc", [None, 2, -9, 0], ids=["no_exit_code", "exit_2", "killed", "exit_0"])
def test_judge_drc_exit_code_not_0_or_1_is_undecided(rc):
    # A3: a run without an exit code is not a pass; a failing report with
    # exit 0 is a disagreement, not a verdict
    res = signoff.judge_drc(text(fixture("drc_m1a.out")), fixture("drc_m1a_full.lyrdb.xml"), rc)
    assert not res.ok and not res.complete and not res.caught_by("drc_rule:M1.a"), str(res)
    if rc is None:
        res = signoff.judge_drc(text(fixture("drc_pass.out")), case("clean.lyrdb.xml"), None)
        assert not res.ok and not res.complete and "no exit code" in str(res)


@pytest.mark.parametrize("out, report, rc", [
    ("drc_pass.out", "one_item.lyrdb.xml", 0),        # banner pass, report has an item
    ("drc_fail.out", "clean.lyrdb.xml", 1),           # banner fail, report clean
    ("drc_pass.out", "clean.lyrdb.xml", 1),           # exit 1 on a pass
    ("drc_fail.out", "one_item.lyrdb.xml", 1),        # TV1.d listed, MIM.b in the report
    ("drc_pass.out", None, 0),
    ("drc_pass.out", "truncated.lyrdb.xml", 0),
    ("drc_pass.out", "garbled.lyrdb.xml", 0),
    ("drc_pass.out", "empty.lyrdb.xml", 0),
    ("drc_truncated.out", "clean.lyrdb.xml", 0),
    ("", "clean.lyrdb.xml", 0),
    ("pass+fail", "one_item.lyrdb.xml", 1),
])
def test_judge_drc_parts_missing_or_disagreeing_are_undecided(out, report, rc):
    if out == "pass+fail":
        output = text(fixture("drc_pass.out")) + text(fixture("drc_fail.out"))
    elif out:
        output = text(fixture(out) if (FIXTURES / out).is_file() else case(out))
    else:
        output = ""
    res = signoff.judge_drc(output, case(report) if report else None, rc)
    assert not res.ok and not res.complete and not res.failed, str(res)


def test_judge_drc_stale_report_is_undecided(tmp_path):
    report = tmp_path / "x_ptat_ref_full.lyrdb"
    shutil.copyfile(case("clean.lyrdb.xml"), report)
    old = time.time() - 60
    os.utime(report, (old, old))
    res = signoff.judge_drc(text(fixture("drc_pass.out")), report, 0, not_before=time.time())
    assert not res.ok and not res.complete and "older than this run" in str(res)
    fresh = signoff.judge_drc(text(fixture("drc_pass.out")), report, 0, not_before=old)
    assert fresh.ok
    # the slack for coarse file times, just past and just inside
    mtime = report.stat().st_mtime
    slack = signoff.STALE_SLACK_S
    assert not signoff.judge_drc(text(fixture("drc_pass.out")), report, 0,
                                 not_before=mtime + slack + 0.2).complete
    assert signoff.judge_drc(text(fixture("drc_pass.out")), report, 0,
                             not_before=mtime + slack - 0.2).ok


def test_find_full_report(tmp_path):
    assert signoff.find_full_report(tmp_path) is None
    (tmp_path / "x_ptat_ref_main.lyrdb").write_text("")
    assert signoff.find_full_report(tmp_path) is None      # the merged report only
    (tmp_path / "x_ptat_ref_full.lyrdb").write_text("")
    assert signoff.find_full_report(tmp_path).name == "x_ptat_ref_full.lyrdb"
    assert signoff.find_full_report(tmp_path, Path("x.gds"), "ptat_ref").name == "x_ptat_ref_full.lyrdb"
    assert signoff.find_full_report(tmp_path, Path("y.gds"), "ptat_ref") is None   # another layout's
    (tmp_path / "y_ptat_ref_full.lyrdb").write_text("")
    assert signoff.find_full_report(tmp_path) is None      # two: not knowing which


# ---------------------------------------------------------------- LVS log
def test_lvs_log_match():
    ok, reasons = signoff.parse_lvs_log(text(fixture("lvs_match.log.txt")))
    assert ok, reasons


def test_lvs_kit_mismatch_is_a_catch():
    res = signoff.judge_lvs(text(fixture("lvs_mismatch.log.txt")), "", 0)
    assert res.caught_by("deck_mismatch") and res.details["deck_match"] is False


# A2: none of these is a catch, none a pass
LVS_UNDECIDED = {
    "empty_log": (case("lvs_empty.log.txt"), 0),
    "garbled_log": (case("lvs_garbled.log.txt"), 0),
    "truncated_log": (fixture("lvs_truncated.log.txt"), 0),
    "match_and_mismatch": (case("lvs_match_and_mismatch.log.txt"), 0),
    "match_exit_1": (fixture("lvs_match.log.txt"), 1),
    "mismatch_exit_1": (fixture("lvs_mismatch.log.txt"), 1),
    "mismatch_no_exit_code": (fixture("lvs_mismatch.log.txt"), None),
    "match_no_exit_code": (fixture("lvs_match.log.txt"), None),
}


@pytest.mark.parametrize("name", sorted(LVS_UNDECIDED))
def test_lvs_undecided_is_neither_pass_nor_catch(name):
    path, rc = LVS_UNDECIDED[name]
    res = signoff.judge_lvs(text(path), "", rc)
    assert not res.ok and not res.complete, str(res)
    assert not res.caught_by("deck_mismatch") and res.details["deck_match"] is None


def test_lvs_match_and_mismatch_case_holds_both():
    t = text(case("lvs_match_and_mismatch.log.txt"))
    assert signoff.LVS_MATCH in t and signoff.LVS_MISMATCH in t


def test_lvs_log_missing_fails():
    assert not signoff.parse_lvs_log(None)[0]
    assert not signoff.judge_lvs(None, None, 0).complete


def test_lvs_reader_warning_in_kit_console_fails():
    """The kit's run on a netlist with a trailing line that is not SPICE:
    KLayout's reader warns on the console, the deck says match."""
    console = text(fixture("lvs_reader_warning.console.txt"))
    assert signoff.LVS_MATCH in console and "Warning: Line ignored" in console
    res = signoff.judge_lvs(text(fixture("lvs_match.log.txt")), console, 0)
    assert res.caught_by("netlist_warning") and res.details["deck_match"] is True, str(res)
    # the runner's summary line "| Warnings | 0" is not a warning
    clean = "\n".join(ln for ln in console.splitlines() if not ln.startswith("Warning:"))
    assert signoff.judge_lvs(text(fixture("lvs_match.log.txt")), clean, 0).ok


def test_lvs_stale_log_is_undecided(tmp_path):
    log = tmp_path / "ptat_ref.log"
    shutil.copyfile(fixture("lvs_mismatch.log.txt"), log)
    old = time.time() - 60
    os.utime(log, (old, old))
    body, stale = signoff._lvs_logs(tmp_path, not_before=time.time())
    assert stale
    res = signoff.judge_lvs(body, "", 0, stale)
    assert not res.complete and not res.caught_by("deck_mismatch")


# ---------------------------------------------------------------- netlist reader
def generated() -> str:
    return signoff.default_netlist_text()


def test_reader_generated_netlist_is_clean():
    read = signoff.read_netlist(generated())
    assert read.problems == []
    sub = read.cell(ptat_ref.CELL)
    assert sub.closed and [d.name for d in sub.devices] == [n for n, *_ in ptat_ref.devices(
        ptat_ref.PtatRefParams())]


@pytest.mark.parametrize("name, term", [("no_ends", "netlist_unclosed"),
                                        ("trailing_line", "netlist_syntax"),
                                        ("comment_in_continuation", "netlist_syntax"),
                                        ("device_after_ends", "netlist_syntax"),
                                        ("dup_instance", "netlist_syntax"),
                                        ("dup_param", "netlist_syntax"),
                                        ("subckt_params", "netlist_syntax")])
def test_reader_refuses_case(name, term):
    res = signoff.check_netlist(case(f"netlist_{name}.cdl"))
    assert res.caught_by(term), str(res)


def test_reader_continuation_without_a_gap_is_joined():
    """The forms the refusals above must not catch: a '+' line straight
    after its line (also indented), a comment line before a new line."""
    body = (".subckt x a\nM1 a a a a m w=1u\n  + l=1u\n* c\nM2 a a a a m w=1u\n+ l=2u\n.ends\n")
    read = signoff.read_netlist(body)
    assert read.problems == [], read.problems
    assert [d.params for d in read.cell("x").devices] == [{"w": "1u", "l": "1u"}, {"w": "1u", "l": "2u"}]


def test_reader_upper_case_is_clean():
    assert signoff.check_netlist(case("netlist_upper.cdl")).ok


GOOD = """* comment
.GLOBAL vss
.param wx=1u
.subckt ptat_ref a b
+ c
M1 a b c c sg13_hv_nmos w=1u
+ l=0.5u ng=1 m=1
C1 a b cap_cmim w=5u l=5u m=1
C2 a b 1p
R1 a b 10k
R2 a b rppd w=1u l=2u
D1 a b dantenna
Q1 a b c npn13G2
Q2 a b c d npn13G2 2
X1 a b sub1 p=1

.ends ptat_ref
.subckt sub1 x y
.ends
.end
"""


def test_reader_accepts_each_form():
    read = signoff.read_netlist(GOOD)
    assert read.problems == [], read.problems
    assert [p.lower() for p in read.cell("PTAT_REF").ports] == ["a", "b", "c"]


BAD = {
    "M_three_nodes": ("M1 a b c sg13_hv_nmos w=1u", "netlist_syntax"),
    "M_param_spaced": ("M1 a b c c sg13_hv_nmos w = 1u", "netlist_syntax"),
    "C_no_value": ("C1 a b", "netlist_syntax"),
    "C_two_values": ("C1 a b 1p 2p", "netlist_syntax"),
    "Q_two_nodes": ("Q1 a b npn13G2", "netlist_syntax"),
    "X_no_subckt": ("X1 a", "netlist_syntax"),
    "unknown_letter": ("Z1 a b foo", "netlist_syntax"),
    "symbol_line": ("@@@ not spice", "netlist_syntax"),
    "include": (".include other.cdl", "netlist_syntax"),
    "bare_word": ("garbage", "netlist_syntax"),
    "nested_subckt": (".subckt inner a", "netlist_unclosed"),
    "ends_other_name": (".ends other", "netlist_syntax"),
    "inline_dollar": ("M1 a b c c sg13_hv_nmos w=1u $ comment", "netlist_syntax"),
    "instance_name_twice": ("m0 a c b b sg13_hv_nmos w=1u l=1u", "netlist_syntax"),
    "parameter_twice": ("M1 a b c c sg13_hv_nmos w=1u l=1u W=2u", "netlist_syntax"),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_reader_refuses_bad_line(name):
    line, term = BAD[name]
    body = f".subckt ptat_ref a b c\nM0 a b c c sg13_hv_nmos w=1u l=1u\n{line}\n.ends\n"
    read = signoff.read_netlist(body)
    assert term in [t for t, _ in read.problems], read.problems


@pytest.mark.parametrize("body, term", [
    ("+ a b\n.subckt x a\n.ends\n", "netlist_syntax"),                 # continuation first
    (".subckt x a\n.ends\n.end\nM1 a a a a m\n", "netlist_syntax"),    # after .end
    (".ends\n", "netlist_syntax"),                                     # .ends alone
    (".subckt x a\n.ends\n.subckt x b\n.ends\n", "netlist_syntax"),    # defined twice
    (".subckt x a\n.end\n", "netlist_unclosed"),
    (".subckt x a\nM1 a a a a m\n", "netlist_unclosed"),
    (".subckt x a\n.ends\n.subckt X b\n.ends\n", "netlist_syntax"),  # defined twice, names' case apart
    (".subckt x a\n.ends x y\n", "netlist_syntax"),                  # .ends with a second name
    ("M1 a a a a m\n.subckt x a\n.ends\n", "netlist_syntax"),        # device before any .subckt
    (".subckt x a\n.ends\nM1 a a a a m\n", "netlist_syntax"),        # device after .ends
    (".subckt x a\nM1 a a a a m w=1u\n* c\n+ l=1u\n.ends\n", "netlist_syntax"),  # '+' after a comment
    (".subckt x a\nM1 a a a a m w=1u\n\n+ l=1u\n.ends\n", "netlist_syntax"),     # '+' after a blank line
    (".subckt x a params: p=1\n.ends\n", "netlist_syntax"),          # parameters on the .subckt line
    (".subckt x a p=1\n.ends\n", "netlist_syntax"),
])
def test_reader_refuses_structure(body, term):
    assert term in [t for t, _ in signoff.read_netlist(body).problems]


def test_spice_numbers():
    assert signoff.spice_number("4u") == pytest.approx(4e-6)
    assert signoff.spice_number("4U") == pytest.approx(4e-6)
    assert signoff.spice_number("4um") == pytest.approx(4e-6)
    assert signoff.spice_number("2MEG") == pytest.approx(2e6)
    assert signoff.spice_number("2m") == pytest.approx(2e-3)
    assert signoff.spice_number("1.5e-6") == pytest.approx(1.5e-6)
    assert signoff.spice_number("u4") is None and signoff.spice_number("") is None


# ---------------------------------------------------------------- ports
@pytest.fixture
def cdl(tmp_path) -> Path:
    path = tmp_path / "ptat_ref.cdl"
    path.write_text(generated())
    return path


def rewrite_subckt(path: Path, ports: list[str], cell: str = ptat_ref.CELL) -> Path:
    lines = path.read_text().splitlines()
    for i, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            lines[i] = f".SUBCKT {cell} {' '.join(ports)}"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ports_generated_netlist_passes(cdl):
    res = signoff.check_ports(cdl)
    assert res.ok, res.reasons
    assert res.details["ports"] == list(ptat_ref.PORTS)


@pytest.mark.parametrize("pair", [(0, 1), (2, 3), (1, 3), (0, 3)])
def test_ports_swapped_pair_fails(cdl, pair):
    ports = list(ptat_ref.PORTS)
    i, j = pair
    ports[i], ports[j] = ports[j], ports[i]
    res = signoff.check_ports(rewrite_subckt(cdl, ports))
    assert res.caught_by("ports_order") and "!=" in res.reasons[0]


def test_ports_case_insensitive():
    """B9: SPICE names are case-insensitive: the upper-cased netlist passes,
    the upper-cased one with two ports swapped fails."""
    assert signoff.check_ports(case("netlist_upper.cdl")).ok
    assert signoff.check_ports(case("netlist_upper_ports_swapped.cdl")).caught_by("ports_order")
    assert signoff.check_ports(case("netlist_ports_swapped.cdl")).caught_by("ports_order")


def test_ports_mixed_case_cell_and_ports(cdl):
    mixed = [p.upper() if i % 2 else p for i, p in enumerate(ptat_ref.PORTS)]
    assert signoff.check_ports(rewrite_subckt(cdl, mixed, "Ptat_Ref")).ok


def test_ports_missing_or_extra_fails(cdl):
    assert signoff.check_ports(rewrite_subckt(cdl, list(ptat_ref.PORTS)[:-1])).caught_by("ports_order")
    assert signoff.check_ports(rewrite_subckt(cdl, list(ptat_ref.PORTS) + ["vc"])).caught_by("ports_order")


def test_ports_continuation_line(cdl):
    p = list(ptat_ref.PORTS)
    text_ = cdl.read_text().replace(f".SUBCKT {ptat_ref.CELL} {' '.join(p)}",
                                    f".SUBCKT {ptat_ref.CELL} {' '.join(p[:3])}\n+ {' '.join(p[3:])}")
    cdl.write_text(text_)
    assert signoff.check_ports(cdl).ok


def test_ports_bad_files(tmp_path):
    res = signoff.check_ports(tmp_path / "nope.cdl")
    assert not res.ok and not res.complete
    (tmp_path / "empty.cdl").write_text("")
    assert not signoff.check_ports(tmp_path / "empty.cdl").ok
    (tmp_path / "other.cdl").write_text(".SUBCKT other a b\n.ENDS\n")
    assert signoff.check_ports(tmp_path / "other.cdl").caught_by("no_subckt")
    (tmp_path / "garbled.cdl").write_bytes(b"\x00\xff\xfe.SUB\x9cCKT")
    assert not signoff.check_ports(tmp_path / "garbled.cdl").ok


def test_ports_cli(cdl):
    assert signoff.main(["ports", "--netlist", str(cdl)]) == 0
    ports = list(ptat_ref.PORTS)
    ports[2], ports[3] = ports[3], ports[2]
    assert signoff.main(["ports", "--netlist", str(rewrite_subckt(cdl, ports))]) == 1


# ---------------------------------------------------------------- design-like layout
def design_like(path: Path, fingers: dict = DESIGN_FINGERS, cell: str = ptat_ref.CELL,
                tgo: bool = True) -> Path:
    """A layout whose devices are `fingers` (device, w, l in um): for each
    finger an Activ strip crossed by GatPoly under ThickGateOx (pmos in NWell
    under pSD), for each MIM a w x l MIM rectangle. Nothing is wired."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    L = {k: ly.layer(*v) for k, v in kit.DRAW_LAYERS.items()}

    def box(layer, x1, y1, x2, y2):
        top.shapes(L[layer]).insert(db.DBox(x1, y1, x2, y2))

    x = 0.0
    for (kind, w, l), n in sorted(fingers.items(), key=str):
        for _ in range(n):
            if kind == kit.CMIM:
                box("MIM", x, 0, x + w, l)
                x += w + 5
                continue
            box("Activ", x, 0, x + l + 1.0, w)
            box("GatPoly", x + 0.5, -0.3, x + 0.5 + l, w + 0.3)
            if tgo:
                box("ThickGateOx", x - 0.5, -0.8, x + l + 1.5, w + 0.8)
            if kind == kit.PMOS:
                box("NWell", x - 0.5, -0.8, x + l + 1.5, w + 0.8)
                box("pSD", x - 0.3, -0.6, x + l + 1.3, w + 0.6)
            x += l + 3
    ly.write(str(path))
    return path


def with_change(key, delta) -> dict:
    d = dict(DESIGN_FINGERS)
    d[key] = d.get(key, 0) + delta
    return {k: v for k, v in d.items() if v}


def test_layout_fingers_of_design_like(gds_dir):
    ly = db.Layout()
    ly.read(str(design_like(gds_dir / "d.gds")))
    assert signoff.layout_fingers(ly, ly.cell(ptat_ref.CELL)) == nm(DESIGN_FINGERS)


def test_netlist_fingers_of_generated():
    got, problems = signoff.netlist_fingers(signoff.read_netlist(generated()).cell(ptat_ref.CELL), 0.001)
    assert problems == [] and got == nm(DESIGN_FINGERS)


def test_layout_fingers_kinds(gds_dir):
    """lv gates (no ThickGateOx) are not the hv devices; a rotated gate
    measures the same; a pmos strip half out of NWell is neither."""
    ly = db.Layout()
    ly.read(str(design_like(gds_dir / "lv.gds", {(kit.NMOS, 4.0, 4.0): 1, (kit.PMOS, 5.0, 10.0): 1},
                            tgo=False)))
    got = signoff.layout_fingers(ly, ly.cell(ptat_ref.CELL))
    assert got == Counter({("nmos without ThickGateOx", 4000, 4000): 1,
                           ("pmos without ThickGateOx", 5000, 10000): 1})
    ly = db.Layout()
    ly.read(str(design_like(gds_dir / "r.gds", {(kit.PMOS, 5.0, 10.0): 1})))
    top = ly.cell(ptat_ref.CELL)
    top.transform(db.Trans(db.Trans.R90))
    assert signoff.layout_fingers(ly, top) == Counter({(kit.PMOS, 5000, 10000): 1})
    nw = ly.find_layer(*kit.DRAW_LAYERS["NWell"])
    top.shapes(nw).clear()
    top.shapes(nw).insert(db.Box(-100000, -100000, 100000, 2000).transformed(db.Trans(db.Trans.R90)))
    assert list(signoff.layout_fingers(ly, top))[0][0] == "gate partly in NWell/pSD"


def test_design_check_design_like_passes(gds_dir):
    res = signoff.check_design(design_like(gds_dir / "d.gds"))
    assert res.ok, str(res)
    assert res.details["top_cells"] == [ptat_ref.CELL]


@pytest.mark.parametrize("key, delta", [((kit.NMOS, 4.0, 4.0), +1), ((kit.NMOS, 4.0, 4.0), -1),
                                        ((kit.PMOS, 0.3, 0.4), +1), ((kit.PMOS, 0.3, 0.4), -1),
                                        ((kit.CMIM, 24.84, 24.84), +1), ((kit.CMIM, 24.84, 24.84), -1)])
def test_design_check_one_device_more_or_less_fails(gds_dir, key, delta):
    res = signoff.check_design(design_like(gds_dir / "d.gds", with_change(key, delta)))
    assert res.caught_by("device_count"), str(res)


def test_design_check_structure(gds_dir):
    good = design_like(gds_dir / "d.gds")
    # the cell name is compared exactly as given
    assert signoff.check_design(good, cell="PTAT_REF").caught_by("top_cell")
    # a second top cell, even an empty one
    ly = db.Layout()
    ly.read(str(good))
    ly.create_cell("other")
    ly.write(str(gds_dir / "two.gds"))
    assert signoff.check_design(gds_dir / "two.gds").caught_by("second_top_cell")
    # a wrapper: the design is in the file, but under another top cell
    ly = db.Layout()
    ly.read(str(good))
    wrap = ly.create_cell("wrapper")
    wrap.insert(db.CellInstArray(ly.cell(ptat_ref.CELL).cell_index(), db.Trans()))
    ly.write(str(gds_dir / "wrap.gds"))
    res = signoff.check_design(gds_dir / "wrap.gds")
    assert res.caught_by("top_cell") and res.failed == ["top_cell"], str(res)
    # no devices: a cell with shapes but no gate and no MIM
    ly = db.Layout()
    top = ly.create_cell(ptat_ref.CELL)
    top.shapes(ly.layer(*kit.DRAW_LAYERS["Metal1"])).insert(db.Box(0, 0, 1000, 1000))
    ly.write(str(gds_dir / "nodev.gds"))
    assert signoff.check_design(gds_dir / "nodev.gds").caught_by("no_devices")


def test_design_check_missing_or_garbled_layout(gds_dir):
    for path in (gds_dir / "nope.gds", gds_dir / "empty.gds", gds_dir / "garbled.gds"):
        if path.name == "empty.gds":
            path.write_bytes(b"")
        if path.name == "garbled.gds":
            path.write_bytes(b"\x00\x06\x00\x02garbage")
        res = signoff.check_design(path)
        assert not res.ok and not res.complete and res.failed == ["no_layout"]


def test_design_check_against_a_netlist(gds_dir, cdl):
    good = design_like(gds_dir / "d.gds")
    assert signoff.check_design(good, netlist=cdl).ok
    assert signoff.check_design(good, netlist=case("netlist_m2_ng9.cdl")).caught_by("device_count")
    assert signoff.check_design(good, netlist=gds_dir / "none.cdl").failed == ["no_netlist"]
    (gds_dir / "other.cdl").write_text(".subckt other a\n.ends\n")
    assert signoff.check_design(good, netlist=gds_dir / "other.cdl").caught_by("no_subckt")


def test_design_check_against_other_parameters(gds_dir):
    """Without a netlist, the device table of the parameters given: a layout
    of the p = 4 design (M2 of four fingers) passes against p = 4 and is
    refused against the default design (p = 8)."""
    p4 = with_change((kit.NMOS, 4.0, 4.0), -4)
    gds = design_like(gds_dir / "p4.gds", p4)
    assert signoff.check_design(gds, params=ptat_ref.PtatRefParams(core=ptat_core.PtatCoreParams(p=4))).ok
    assert signoff.check_design(gds).caught_by("device_count")
    assert signoff.check_ring(gds).caught_by("device_count")


# ---------------------------------------------------------------- fingers
@pytest.mark.parametrize("name, ok", [("m2_ng7", False), ("m2_ng9", False), ("m2_ng4_m2", True),
                                      ("m2_finger_w_past", False), ("m2_finger_w_inside", True),
                                      ("upper", True)])
def test_fingers_netlist_cases(gds_dir, name, ok):
    """B8: a finger count one less and one more fails; the same fingers
    written as ng=4 m=2 pass; a finger width one database unit off fails,
    0.4 of one passes."""
    res = signoff.check_fingers(design_like(gds_dir / "d.gds"), case(f"netlist_{name}.cdl"))
    assert res.ok if ok else res.caught_by("fingers"), str(res)


def test_fingers_layout_changed(gds_dir, cdl):
    wider = dict(DESIGN_FINGERS)
    wider[(kit.NMOS, 4.005, 4.0)] = 1
    wider[(kit.NMOS, 4.0, 4.0)] -= 1
    assert signoff.check_fingers(design_like(gds_dir / "w.gds", wider), cdl).caught_by("fingers")
    assert signoff.check_fingers(design_like(gds_dir / "d.gds"), cdl).ok


def test_fingers_netlist_device_it_cannot_see(gds_dir, cdl):
    body = cdl.read_text().replace(".ENDS", "R1 vdd vss rppd w=1u l=2u\n.ENDS")
    (gds_dir / "r.cdl").write_text(body)
    assert signoff.check_fingers(design_like(gds_dir / "d.gds"), gds_dir / "r.cdl").caught_by("fingers")
    bad = cdl.read_text().replace("ng=8", "ng=two")
    (gds_dir / "bad.cdl").write_text(bad)
    res = signoff.check_fingers(design_like(gds_dir / "d.gds"), gds_dir / "bad.cdl")
    assert res.caught_by("fingers") and any("ng=two" in r for r in res.reasons)


def test_fingers_netlist_device_without_w_fails(gds_dir):
    """One more MOS in the netlist with no w=: the finger multiset cannot
    hold it, so the layout's fingers alone would match; the netlist's
    problem must still fail the check."""
    res = signoff.check_fingers(design_like(gds_dir / "d.gds"), case("netlist_extra_device_no_w.cdl"))
    assert res.caught_by("fingers") and any("MX: no w=" in r for r in res.reasons), str(res)


def test_fingers_finger_count_not_whole_fails(gds_dir, cdl):
    (gds_dir / "half.cdl").write_text(cdl.read_text().replace("ng=8", "ng=8.5"))
    res = signoff.check_fingers(design_like(gds_dir / "d.gds"), gds_dir / "half.cdl")
    assert res.caught_by("fingers") and any("ng=8.5 is not a whole" in r for r in res.reasons), str(res)


def test_netlist_fingers_round_to_the_grid():
    """0.35 um and 0.7 um are not exact in binary: a length is rounded to
    the database unit, not cut (0.35e-6 * 1e6 / 0.001 is 349.99...)."""
    body = (".subckt ptat_ref a b\nM1 a b a a sg13_hv_nmos w=0.7u l=0.35u ng=2\n"
            "C1 a b cap_cmim w=0.35u l=0.7u\n.ends\n")
    got, problems = signoff.netlist_fingers(signoff.read_netlist(body).cell("ptat_ref"), 0.001)
    assert problems == [] and got == Counter({(kit.NMOS, 350, 350): 2, (kit.CMIM, 350, 700): 1}), got


@pytest.mark.parametrize("nw, nl", [(20, 30), (30, 20)])
@pytest.mark.parametrize("w, l", [(20.0, 30.0), (30.0, 20.0)])
def test_fingers_cmim_not_square_either_way_round(gds_dir, cdl, w, l, nw, nl):
    """A cmim's sides are compared as a pair, not as (x, y): the netlist's
    C1 w=20u l=30u (or w=30u l=20u) matches a 20 x 30 and a 30 x 20 MIM,
    and not one a micron longer."""
    body = cdl.read_text().replace("C1 vc vss cap_cmim w=24.84u l=24.84u",
                                   f"C1 vc vss cap_cmim w={nw}u l={nl}u")
    (gds_dir / "c1.cdl").write_text(body)
    fingers = with_change((kit.CMIM, 24.84, 24.84), -1)
    fingers[(kit.CMIM, w, l)] = 1
    assert signoff.check_fingers(design_like(gds_dir / "ok.gds", fingers), gds_dir / "c1.cdl").ok
    fingers.pop((kit.CMIM, w, l))
    fingers[(kit.CMIM, w, l + 1.0)] = 1
    assert signoff.check_fingers(design_like(gds_dir / "bad.gds", fingers),
                                 gds_dir / "c1.cdl").caught_by("fingers")


def one_gate(path: Path, nwell: str = "none", psd: str = "none", tgo: str = "full",
             sd: bool = True, mim: str = "") -> Counter:
    """layout_fingers of a layout with one 1 x 0.5 um gate (GatPoly across
    an Activ strip; sd False: GatPoly covers the whole Activ) whose NWell,
    pSD and ThickGateOx cover it fully, half or not at all; mim: "box" or
    "L" adds a MIM (a 24.84 um square, or an L of the same bounding box)."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(ptat_ref.CELL)
    L = {k: ly.layer(*v) for k, v in kit.DRAW_LAYERS.items()}

    def box(layer, x1, y1, x2, y2):
        top.shapes(L[layer]).insert(db.DBox(x1, y1, x2, y2))

    box("Activ", 0, 0, 1.5 if sd else 0.5, 1.0)
    box("GatPoly", 0.5 if sd else -0.2, -0.3, 1.0 if sd else 0.7, 1.3)
    for layer, how in (("NWell", nwell), ("pSD", psd), ("ThickGateOx", tgo)):
        if how == "full":
            box(layer, -1, -1, 2.5, 2)
        elif how == "half":
            box(layer, -1, -1, 0.75, 2)     # up to the middle of the gate
    if mim == "box":
        box("MIM", 10, 0, 34.84, 24.84)
    elif mim == "L":
        top.shapes(L["MIM"]).insert(db.DPolygon([db.DPoint(10, 0), db.DPoint(34.84, 0), db.DPoint(34.84, 5),
                                                 db.DPoint(15, 5), db.DPoint(15, 24.84), db.DPoint(10, 24.84)]))
    ly.write(str(path))
    ly = db.Layout()
    ly.read(str(path))
    return signoff.layout_fingers(ly, ly.cell(ptat_ref.CELL))


@pytest.mark.parametrize("nwell, psd, tgo, kind", [
    ("none", "none", "full", kit.NMOS),
    ("full", "full", "full", kit.PMOS),
    ("none", "full", "full", "gate partly in NWell/pSD"),   # p+ source/drain outside NWell
    ("full", "none", "full", "gate partly in NWell/pSD"),   # n+ source/drain in NWell
    ("none", "half", "full", "gate partly in NWell/pSD"),
    ("half", "full", "full", "gate partly in NWell/pSD"),
    ("none", "none", "half", "nmos without ThickGateOx"),   # thick oxide over half the gate
    ("full", "full", "half", "pmos without ThickGateOx"),
    ("none", "none", "none", "nmos without ThickGateOx"),
])
def test_layout_finger_kind_needs_every_layer_whole(gds_dir, nwell, psd, tgo, kind):
    got = one_gate(gds_dir / "g.gds", nwell, psd, tgo)
    assert list(got) == [(kind, 1000, 500)], got


def test_layout_gate_without_source_drain_and_mim_not_a_box(gds_dir):
    """A GatPoly that covers its whole Activ island is no transistor (and no
    division by a zero width); an L-shaped MIM is not a cmim even when its
    bounding box is one."""
    assert one_gate(gds_dir / "nosd.gds", sd=False) == Counter({("gate without source/drain", 0, 0): 1})
    assert one_gate(gds_dir / "box.gds", mim="box")[(kit.CMIM, 24840, 24840)] == 1
    got = one_gate(gds_dir / "l.gds", mim="L")
    assert (kit.CMIM, 24840, 24840) not in got and [k for k in got if k[0] == "MIM not a rectangle"], got


def test_design_check_one_device_type_for_another_fails(gds_dir):
    """One NMOS switch finger drawn as a PMOS one: the total number of
    devices is the design's, the numbers per type are not."""
    fingers = with_change((kit.NMOS, 0.3, 0.45), -1)
    fingers[(kit.PMOS, 0.3, 0.4)] += 1
    res = signoff.check_design(design_like(gds_dir / "d.gds", fingers))
    assert res.caught_by("device_count"), str(res)


# ---------------------------------------------------------------- runners
def test_runners_need_python_exe(monkeypatch, gds_dir, cdl):
    monkeypatch.delenv(kit.PYTHON_EXE_ENV, raising=False)
    gds = design_like(gds_dir / "d.gds")
    with pytest.raises(RuntimeError):
        signoff.drc_command(gds, ptat_ref.CELL, gds_dir)
    assert signoff.main(["drc", "--gds", str(gds), "--run-dir", str(gds_dir / "d")]) == 1
    assert signoff.main(["lvs", "--gds", str(gds), "--netlist", str(cdl),
                         "--run-dir", str(gds_dir / "l")]) == 1


def test_drc_command_is_the_full_deck(tmp_path, monkeypatch):
    monkeypatch.setenv(kit.PYTHON_EXE_ENV, "/usr/bin/python3")
    cmd = signoff.drc_command(tmp_path / "a.gds", "ptat_ref", tmp_path)
    assert "--no_density" in cmd and "--disable_extra_rules" not in cmd
    assert cmd[0] == "/usr/bin/python3" and cmd[1].endswith("run_drc.py")
    lcmd = signoff.lvs_command(tmp_path / "a.gds", tmp_path / "n.cdl", "ptat_ref", tmp_path)
    assert "--run_mode=deep" in lcmd and "--ignore_top_ports_mismatch" not in lcmd


def test_missing_inputs_fail_without_running(tmp_path, cdl):
    for res in (signoff.run_drc(tmp_path / "nope.gds", tmp_path / "d"),
                signoff.run_lvs(tmp_path / "nope.gds", cdl, tmp_path / "l"),
                signoff.check_ring(tmp_path / "nope.gds")):
        assert not res.ok and not res.complete and "no_layout" in res.failed
    res = signoff.run_lvs(tmp_path / "nope.gds", tmp_path / "nope.cdl", tmp_path / "l")
    assert not res.ok and not res.complete and "no_netlist" in res.failed
    assert not (tmp_path / "d").exists() and not (tmp_path / "l").exists()


def test_garbled_inputs_fail_every_gate(gds_dir, cdl):
    """Each gate on a garbled layout, and lvs on a garbled netlist."""
    bad = gds_dir / "garbled.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage")
    for res in (signoff.run_drc(bad, gds_dir / "d"), signoff.run_lvs(bad, cdl, gds_dir / "l"),
                signoff.check_ring(bad)):
        assert not res.ok and not res.complete and "no_layout" in res.failed, str(res)
    garbled = gds_dir / "garbled.cdl"
    garbled.write_bytes(b"\x00\xff\xfe.SUB\x9cCKT ptat_ref\n\x01\x02")
    res = signoff.run_lvs(design_like(gds_dir / "ok.gds"), garbled, gds_dir / "l2")
    assert not res.ok and "netlist_syntax" in res.failed and "no_subckt" in res.failed, str(res)
    assert not (gds_dir / "l2").exists()          # refused before any deck


@pytest.fixture
def stub(monkeypatch):
    """The stand-in runner as $PYTHON_EXE; STUB_MODE set per test."""
    monkeypatch.setenv(kit.PYTHON_EXE_ENV, str(STUB))
    monkeypatch.delenv("STUB_MODE", raising=False)
    monkeypatch.delenv("STUB_SLEEP", raising=False)
    return monkeypatch


def test_stub_drc_pass_and_catch(stub, gds_dir):
    clean = design_like(gds_dir / "clean.gds")
    res = signoff.run_drc(clean, gds_dir / "run_clean")
    assert res.ok and res.complete and res.details["markers"] == 0, str(res)
    damaged = design_like(gds_dir / "damaged.gds")
    res = signoff.run_drc(damaged, gds_dir / "run_damaged")
    assert res.caught_by("drc_rule:MIM.b"), str(res)


@pytest.mark.parametrize("mode", ["crash", "fail_rc0", "no_report"])
def test_stub_drc_undecided(stub, gds_dir, mode):
    stub.setenv("STUB_MODE", mode)
    res = signoff.run_drc(design_like(gds_dir / "damaged.gds"), gds_dir / "run")
    assert not res.ok and not res.complete and not res.caught_by("drc_rule:MIM.b"), str(res)


def test_stub_drc_time_out_has_no_exit_code(stub, gds_dir):
    stub.setenv("STUB_MODE", "hang")
    res = signoff.run_drc(design_like(gds_dir / "d.gds"), gds_dir / "run", timeout=3)
    assert not res.ok and not res.complete and "no exit code" in str(res), str(res)


def test_stub_drc_old_report_is_cleared(stub, gds_dir):
    """A clean report left by an earlier run is removed before the run: a
    run that writes none is undecided, not a pass."""
    run = gds_dir / "run"
    run.mkdir()
    shutil.copyfile(case("clean.lyrdb.xml"), run / "d_ptat_ref_full.lyrdb")
    stub.setenv("STUB_MODE", "no_report")
    res = signoff.run_drc(design_like(gds_dir / "d.gds"), run)
    assert not res.ok and not res.complete, str(res)


def test_stub_same_run_folder_at_once_is_refused(stub, gds_dir):
    stub.setenv("STUB_SLEEP", "3")
    clean, damaged = design_like(gds_dir / "clean.gds"), design_like(gds_dir / "damaged.gds")
    out = {}
    t = threading.Thread(target=lambda: out.setdefault("first", signoff.run_drc(damaged, gds_dir / "run")))
    t.start()
    time.sleep(1.0)
    second = signoff.run_drc(clean, gds_dir / "run")
    t.join()
    assert not second.ok and not second.complete and "in use by another run" in str(second)
    assert out["first"].caught_by("drc_rule:MIM.b")


def test_make_drc_two_runs_at_once_get_their_own_verdicts(stub, gds_dir):
    """B11: `make drc` twice at once, one clean layout and one damaged: each
    run in a folder of its own, each with its own verdict."""
    stub.setenv("STUB_SLEEP", "2")
    procs = {}
    for name in ("clean", "damaged"):
        gds = design_like(gds_dir / f"{name}.gds")
        procs[name] = subprocess.Popen(["make", "-s", "drc", f"GDS={gds}"], cwd=REPO, text=True,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    outs = {k: p.communicate(timeout=120)[0] for k, p in procs.items()}
    rcs = {k: p.returncode for k, p in procs.items()}
    assert rcs == {"clean": 0, "damaged": 2}, outs     # make exits 2 when its recipe fails
    assert "drc: PASS" in outs["clean"] and "drc_rule:MIM.b" in outs["damaged"], outs
    folders = {k: [ln for ln in o.splitlines() if ln.startswith("run folder:")] for k, o in outs.items()}
    assert len(folders["clean"]) == 1 and folders["clean"] != folders["damaged"], folders


def test_cli_without_run_dir_gets_a_fresh_folder(stub, gds_dir, capsys, monkeypatch):
    monkeypatch.chdir(gds_dir)
    gds = design_like(gds_dir / "d.gds")
    assert signoff.main(["drc", "--gds", str(gds)]) == 0
    assert signoff.main(["drc", "--gds", str(gds)]) == 0
    folders = [ln for ln in capsys.readouterr().out.splitlines() if ln.startswith("run folder:")]
    assert len(set(folders)) == 2
    assert len(list((gds_dir / signoff.CLI_RUNS).iterdir())) == 2


def test_cli_drc_netlist_option(stub, gds_dir):
    gds = design_like(gds_dir / "d.gds")
    assert signoff.main(["drc", "--gds", str(gds), "--run-dir", str(gds_dir / "a"),
                         "--netlist", str(case("netlist_m2_ng9.cdl"))]) == 1
    assert signoff.main(["drc", "--gds", str(gds), "--run-dir", str(gds_dir / "b"),
                         "--netlist", str(case("netlist_upper.cdl"))]) == 0


@pytest.mark.parametrize("mode, caught", [("match", None), ("mismatch", "deck_mismatch"),
                                          ("warn", "netlist_warning")])
def test_stub_lvs_decided(stub, gds_dir, cdl, mode, caught):
    stub.setenv("STUB_MODE", mode)
    res = signoff.run_lvs(design_like(gds_dir / "d.gds"), cdl, gds_dir / "run")
    if caught is None:
        assert res.ok and res.details["deck_match"] is True, str(res)
    else:
        assert res.caught_by(caught), str(res)


@pytest.mark.parametrize("mode", ["both", "truncated", "empty", "no_log", "crash", "mismatch_rc1"])
def test_stub_lvs_undecided(stub, gds_dir, cdl, mode):
    stub.setenv("STUB_MODE", mode)
    res = signoff.run_lvs(design_like(gds_dir / "d.gds"), cdl, gds_dir / "run")
    assert not res.ok and not res.complete and not res.caught_by("deck_mismatch"), str(res)
    assert res.details["deck_match"] is None


def test_stub_lvs_time_out(stub, gds_dir, cdl):
    stub.setenv("STUB_MODE", "hang")
    res = signoff.run_lvs(design_like(gds_dir / "d.gds"), cdl, gds_dir / "run", timeout=3)
    assert not res.ok and not res.complete


def test_stub_lvs_old_log_is_cleared(stub, gds_dir, cdl):
    run = gds_dir / "run"
    run.mkdir()
    shutil.copyfile(fixture("lvs_match.log.txt"), run / "ptat_ref.log")
    stub.setenv("STUB_MODE", "no_log")
    res = signoff.run_lvs(design_like(gds_dir / "d.gds"), cdl, run)
    assert not res.ok and not res.complete, str(res)


def test_stub_lvs_netlist_and_ports_terms(stub, gds_dir):
    gds = design_like(gds_dir / "d.gds")
    for name, term in (("no_ends", "netlist_unclosed"), ("trailing_line", "netlist_syntax"),
                       ("ports_swapped", "ports_order"), ("upper_ports_swapped", "ports_order")):
        res = signoff.run_lvs(gds, case(f"netlist_{name}.cdl"), gds_dir / name)
        assert res.caught_by(term) and res.details["deck_match"] is True, (name, str(res))
    assert signoff.run_lvs(gds, case("netlist_upper.cdl"), gds_dir / "upper").ok


def test_stub_lvs_fingers_term_reaches_the_verdict(stub, gds_dir):
    """M2's fingers each 1 nm wider with the deck saying match (the stand-in):
    the gate fails on its own finger check."""
    res = signoff.run_lvs(design_like(gds_dir / "d.gds"), case("netlist_m2_finger_w_past.cdl"), gds_dir / "r")
    assert res.caught_by("fingers") and res.details["deck_match"] is True, str(res)
    assert res.failed == ["fingers"], str(res)


@pytest.mark.parametrize("name", ["device_after_ends", "dup_instance", "dup_param", "comment_in_continuation",
                                  "subckt_params"])
def test_stub_lvs_refuses_netlists_the_deck_reads_otherwise(stub, gds_dir, name):
    """Netlists that the kit's deck matched in a run here (a device after
    .ENDS, a device name twice, a parameter twice), read otherwise than this
    reader would (a '+' line after a comment: it read M1's L as 100 um) or
    could not read (parameters on the .subckt line): the project's reader
    refuses each, and the gate fails on it even when the deck (here the
    stand-in) says match."""
    res = signoff.run_lvs(design_like(gds_dir / "d.gds"), case(f"netlist_{name}.cdl"), gds_dir / name)
    assert res.caught_by("netlist_syntax") and res.details["deck_match"] is True, str(res)


def test_stub_lvs_refused_layout_runs_no_deck(stub, gds_dir, cdl):
    stub.setenv("STUB_MODE", "hang")       # the deck would hang: it must not start
    res = signoff.run_lvs(design_like(gds_dir / "d.gds", cell="other"), cdl, gds_dir / "run", timeout=600)
    assert res.caught_by("top_cell") and res.details["deck_match"] is None, str(res)
    res = signoff.run_drc(design_like(gds_dir / "d2.gds", with_change((kit.CMIM, 24.84, 24.84), -1)),
                          gds_dir / "run2", timeout=600)
    assert res.caught_by("device_count") and res.details["markers"] is None, str(res)


def test_result_is_the_shared_one():
    assert signoff.Result is gate.Result


# ---------------------------------------------------------------- ring
def synthetic(path: Path, ring: str = "closed", vc_inside: bool = True,
              gates_inside: int = 4, contacts: bool = True) -> Path:
    """A small layout: a p+ tap ring (Activ, pSD, Cont, Metal1) 40 x 40 um,
    a MIM square with a TopMetal1 plate labelled vc, and four small gates
    (GatPoly over Activ). ring: closed | broken | elsewhere | none."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(ptat_ref.CELL)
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


def test_check_ring_refuses_what_is_not_the_design(gds_dir):
    """The ring gate runs the design check first: the synthetic ring layout
    holds four gates and one MIM, not the design's devices."""
    res = signoff.check_ring(synthetic(gds_dir / "ok.gds"))
    assert res.caught_by("device_count"), str(res)
    assert signoff.main(["ring", "--gds", str(gds_dir / "ok.gds")]) == 1


def test_ring_gate_calls_the_ring_module_after_the_design_check(gds_dir, monkeypatch):
    """check_ring runs the design check first, then ifnano.ring.check."""
    from ifnano import ring
    calls = []

    def check(gds, cell, params=None):
        calls.append((gds, cell))
        return gate.Result("ring", False, ["stand-in"], {"gates_inside": 0}, ["ring_open"])

    monkeypatch.setattr(ring, "check", check)
    res = signoff.check_ring(design_like(gds_dir / "d.gds"))
    assert calls == [(gds_dir / "d.gds", ptat_ref.CELL)] and res.caught_by("ring_open"), str(res)
    calls.clear()
    assert signoff.check_ring(design_like(gds_dir / "o.gds", cell="other")).caught_by("top_cell")
    assert calls == []
