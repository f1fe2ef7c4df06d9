"""Tests of ifnano.extract: kpex extraction, the netlist gate, the wrapper.

The layout is made here from tests/cases/pex_tiny_layout.py (KLayout with
IHP's SG13_dev PCells: nmosHV 4u/4u, cmim 10u x 10u) and extracted with
the real kpex; the gate's failure cases are netlists written for the tests in
tests/cases/kpex/ and stand-in kpex scripts written by the tests. A
stand-in is planted by patching ifnano.extract.KPEX_DEFAULT in the test's
own process; the run without an extractor uses a copy of the package that
has no build/venv-pex. The product has no switch for either.
"""
from __future__ import annotations

import os
import shutil
import stat
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from conftest import REPO, record_evidence
from ifnano import extract as ex
from ifnano import kit, signoff

CASES = Path(__file__).parent / "cases"
KPEX_CASES = CASES / "kpex"
LAYOUT_SCRIPT = CASES / "pex_tiny_layout.py"
CELL = "pex_tiny"
PORTS = ("vss", "d", "g", "top", "bot")
TINY_DEVICES = {kit.NMOS: 1, kit.CMIM: 1}


def make_layout(out: Path, **opts) -> Path:
    """Run the layout script in KLayout; any failure fails the test."""
    exe = shutil.which("klayout")
    assert exe, "klayout not on PATH"
    cmd = [exe, "-zz", "-rd", f"out={out}"]
    for k, v in opts.items():
        cmd += ["-rd", f"{k}={v}"]
    cmd += ["-r", str(LAYOUT_SCRIPT)]
    env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()))
    proc = subprocess.run(cmd, env=env, capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert out.is_file() and out.stat().st_size > 0, f"no GDS written: {out}"
    return out


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    """The tiny layout extracted once (kpex about 13 s)."""
    d = tmp_path_factory.mktemp("pex_tiny")
    gds = make_layout(d / "tiny.gds")
    res = ex.run_extraction(gds, CELL, d / "run", PORTS, expect_devices=TINY_DEVICES)
    return res


# ---------------------------------------------------------------- real kpex

def test_tiny_extraction(tiny):
    s = tiny.summary
    assert s.devices == TINY_DEVICES
    assert s.n_caps > 0 and s.c_total > 0
    # an R/C extraction: wiring resistors in the reduced netlist the wrapper
    # holds, more of them before the reduction
    assert s.n_resistors > 0 and s.r_total > 0
    assert tiny.unreduced_summary.n_resistors >= s.n_resistors
    assert tiny.unreduced_summary.devices == TINY_DEVICES
    head = tiny.wrapper.read_text().splitlines()[:4]
    assert any(f"--mode {ex.KPEX_MODE}" in l for l in head), head
    rl = [l for l in tiny.wrapper.read_text().splitlines()
          if l[:1].upper() == "R" and len(l.split()) == 4]
    assert len(rl) == s.n_resistors, rl
    # the MIM plates couple by a fraction of a fF, the plate to substrate by fF
    assert 1e-15 < s.c_total < 100e-15
    assert s.rewrites == []
    text = tiny.wrapper.read_text()
    assert f".subckt {CELL} {' '.join(PORTS)}" in text
    # the extracted ports (g vss d bot top sub!, in an order kpex does not
    # keep fixed from run to run) mapped by name, sub! -> vss
    inner = [ln.split()[2:] for ln in text.splitlines()
             if ln.lower().startswith(f".subckt {CELL}{ex.INNER_SUFFIX}".lower())]
    assert len(inner) == 1, text
    assert sorted(p.lower() for p in inner[0]) == sorted(["g", "vss", "d", "bot", "top",
                                                          ex.KPEX_SUBSTRATE])
    mapped = ["vss" if p.lower() == ex.KPEX_SUBSTRATE else p for p in inner[0]]
    assert f"Xext {' '.join(mapped)} {CELL}{ex.INNER_SUFFIX}" in text
    assert (tiny.wrapper.parent / f"{CELL}_ext.json").is_file()


def kpex_csv_caps(csv_path: Path, nets) -> dict:
    """Total capacitance per net from the CSV table kpex writes beside its
    netlist (Device;Net1;Net2;Capacitance [fF];...): another file and
    another reader than ex.net_capacitance, for the independent check. A
    node of an R/C extraction's resistor network (<net>.P<k>.<layer>,
    <net>.$<k>.<layer>) is its net, split here by its own rule (the part
    before the first '.P<digits>.' or '.$<digits>.'); a capacitor between
    two nodes of one net does not count."""
    import csv
    import re as _re

    def net_of(node):
        m = _re.match(r"(.+?)\.(?:[Pp]\d+|\$\d+)\.", node)
        return (m.group(1) if m else node).lower()

    got = {n: 0.0 for n in nets}
    rows = 0
    with open(csv_path, newline="") as fh:
        reader = csv.reader(fh, delimiter=";")
        head = next(reader)
        col = next(i for i, h in enumerate(head) if h.startswith("Capacitance"))
        for row in reader:
            if not row or not row[0].upper().startswith("C") or not row[col].strip():
                continue
            rows += 1
            a, b = net_of(row[1]), net_of(row[2])
            if a == b:
                continue
            for n in nets:
                if n.lower() in (a, b):
                    got[n] += float(row[col]) * 1e-15
    assert rows > 0, f"no capacitor rows in {csv_path}"
    return got


def test_tiny_net_capacitance_matches_kpex_csv(tiny):
    """The per-net sum from the netlist equals the sum over kpex's own CSV
    table of the same run, net by net (the CSV rounds each value to
    0.001 fF, so the tolerance is half that per capacitor)."""
    nets = ("d", "g", "top", "bot")
    # the CSV is kpex's table of its unreduced R/C netlist
    got = ex.phase_capacitance(tiny.unreduced, CELL, nets)
    csv_path = tiny.unreduced.with_name(tiny.unreduced.name.replace(".spice", ".csv"))
    ref = kpex_csv_caps(csv_path, nets)
    n_caps = tiny.unreduced_summary.n_caps
    red = ex.phase_capacitance(tiny.netlist, CELL, nets)
    for n in nets:
        assert got[n] > 0
        assert abs(got[n] - ref[n]) <= n_caps * 0.0005e-15 + 1e-21, (n, got[n], ref[n])
        # the reduction keeps each net's capacitance to the other nets
        assert red[n] == pytest.approx(got[n], rel=1e-3), (n, red[n], got[n])
    # every capacitor between two nets counted once per net: the sum over
    # all nets of the cell is twice the capacitance between nets
    for path, summ in ((tiny.unreduced, tiny.unreduced_summary), (tiny.netlist, tiny.summary)):
        sub = ex.parse_netlist(path.read_text())[CELL.lower()]
        nodes = {ex.node_net(x).lower() for _, a, b, _ in sub.caps for x in (a, b)}
        every = ex.net_capacitance(path.read_text(), CELL, sorted(nodes))
        assert sum(every.values()) == pytest.approx(2 * (summ.c_total - summ.c_same_net),
                                                    rel=1e-12)


def test_tiny_wrapper_runs_in_ngspice(tiny, tmp_path):
    cur = ex.op_check(tiny.wrapper, CELL, PORTS, tmp_path, dc={"d": 1.0, "g": 1.0, "top": 1.0})
    # an nmosHV 4u/4u at vgs = vds = 1 V conducts microamps, drain to vss
    assert 1e-6 < cur["d"] < 50e-6
    assert cur["vss"] == pytest.approx(-cur["d"], rel=1e-6)
    assert abs(cur["g"]) < 1e-12 and abs(cur["top"]) < 1e-12


def test_tiny_mim_value_in_ngspice(tiny, tmp_path):
    """The cap_cmim w/l reach the model: top-plate C at 1 MHz ~ kit formula."""
    kit.prepare_run_dir(tmp_path)
    deck = tmp_path / "ac.sp"
    deck.write_text("\n".join([
        "* top-plate capacitance of the extracted cell",
        kit.lib_lines(kit.TYPICAL).rstrip(),
        f".include '{tiny.wrapper}'",
        f"Xdut {' '.join(PORTS)} {CELL}",
        "vs vss 0 0", "vd d 0 0", "vg g 0 0", "vb bot 0 0", "vt top 0 dc 0 ac 1",
        ".control", "ac lin 1 1meg 1meg", "let c = -imag(i(vt))/(2*pi*1e6)",
        "print c", "quit", ".endc", ".end"]) + "\n")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=kit.sim_env(1),
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    line = [l for l in proc.stdout.splitlines() if l.strip().startswith("c =")]
    assert line, proc.stdout
    c = float(line[0].split("=")[1])
    c_mim = kit.cmim_capacitance(10, 10)
    # MIM plus the top plate's parasitics (a few fF)
    assert c_mim < c < c_mim + 10e-15


def test_tiny_expected_count_mismatch_fails(tiny):
    text = tiny.netlist.read_text()
    with pytest.raises(ex.ExtractError, match="expected"):
        ex.check_netlist(text, CELL, {kit.NMOS: 2, kit.CMIM: 1})
    with pytest.raises(ex.ExtractError, match="expected"):
        ex.check_netlist(text, CELL, 3)


@pytest.mark.parametrize("cut", [0.3, 0.6, 0.9])
def test_tiny_truncated_output_fails(tiny, cut):
    text = tiny.netlist.read_text()
    with pytest.raises(ex.ExtractError):
        ex.check_netlist(text[:int(len(text) * cut)], CELL)


def test_taps_and_pmos_layout(tmp_path):
    """ptap1/ntap1 come out as X lines with models only cornerRES.lib defines:
    they are rewritten to R lines with the kit's default R; the PMOS bulk is
    the NWell, an unlabelled internal net tied to vdd through the ntap1."""
    gds = make_layout(tmp_path / "tiny_full.gds", tap=1, pmos=1)
    ports = PORTS + ("vdd", "dp", "gp")
    res = ex.run_extraction(gds, CELL, tmp_path / "run", ports,
                            expect_devices={**TINY_DEVICES, kit.PMOS: 1,
                                            kit.PCELL_PTAP: 1, kit.PCELL_NTAP: 1})
    assert len(res.summary.rewrites) == 2
    assert any("ptap1" in r for r in res.summary.rewrites)
    assert any("ntap1" in r for r in res.summary.rewrites)
    text = res.wrapper.read_text()
    body = [l for l in text.splitlines() if l and not l.startswith("*")]
    assert not any(l.split()[-1] in kit.TAP_MODELS for l in body)
    r_kit = kit.model_subckt(kit.PCELL_PTAP).params["r"]
    assert sum(l.startswith("R$") and l.endswith(" " + r_kit) for l in body) == 2
    cur = ex.op_check(res.wrapper, CELL, ports, tmp_path / "op",
                      dc={"vdd": 3.3, "d": 1.0, "g": 1.0, "gp": 2.3, "dp": 2.0})
    assert 1e-6 < cur["d"] < 50e-6
    # pmosHV 4u/4u at vsg = 1 V, vsd = 1.3 V: microamps from vdd into dp
    assert 0.1e-6 < cur["vdd"] < 20e-6
    assert cur["dp"] == pytest.approx(-cur["vdd"], rel=1e-3)


def test_two_fingers_come_out_as_two_devices(tiny, tmp_path):
    """kpex writes each gate finger as its own X line (w per finger, no ng):
    an expected count is the sum of ng*m over the LVS netlist."""
    gds = make_layout(tmp_path / "tiny_ng2.gds", ng=2)
    res = ex.run_extraction(gds, CELL, tmp_path / "run", PORTS,
                            expect_devices={kit.NMOS: 2, kit.CMIM: 1})
    subckts, _ = ex.check_netlist(res.netlist.read_text(), CELL)
    mos = [d for d in subckts[CELL].devices if d.model == kit.NMOS]
    assert [d.params["w"] for d in mos] == [pytest.approx(2e-6)] * 2
    assert all("ng" not in d.params for d in mos)
    cur2 = ex.op_check(res.wrapper, CELL, PORTS, tmp_path / "op", dc={"d": 1.0, "g": 1.0})
    cur1 = ex.op_check(tiny.wrapper, CELL, PORTS, tmp_path / "op1", dc={"d": 1.0, "g": 1.0})
    assert cur2["d"] == pytest.approx(cur1["d"], rel=0.05)


def test_unlabelled_port_fails(tmp_path):
    """The drain label left out: the port d is missing from the extraction."""
    gds = make_layout(tmp_path / "tiny_skip.gds", skip="d")
    with pytest.raises(ex.ExtractError, match=r"\['d'\].*not ports"):
        ex.run_extraction(gds, CELL, tmp_path / "run", PORTS)


# ------------------------------------------------------- kpex missing/broken

def _stand_in_gds(tmp_path: Path) -> Path:
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"\0" * 16)
    return gds


def test_missing_kpex_fails(tmp_path, monkeypatch):
    """The extractor removed (in this process): the real layout, which the
    real kpex extracts (test_tiny_extraction), now fails for that reason
    alone, and nothing is left behind."""
    gds = make_layout(tmp_path / "tiny.gds")
    monkeypatch.setattr(ex, "KPEX_DEFAULT", tmp_path / "no" / "kpex")
    with pytest.raises(ex.ExtractError, match="kpex not found"):
        ex.run_extraction(gds, CELL, tmp_path / "run", PORTS, expect_devices=TINY_DEVICES)
    assert not (tmp_path / "run" / f"{CELL}_ext.sp").exists()


def test_kpex_not_executable_fails(tmp_path, monkeypatch):
    script = _stand_in_kpex(tmp_path, "print('done')\n")
    script.chmod(0o644)
    monkeypatch.setattr(ex, "KPEX_DEFAULT", script)
    with pytest.raises(ex.ExtractError, match="not executable"):
        ex.extract(_stand_in_gds(tmp_path), CELL, tmp_path / "run", PORTS)


def test_kpex_on_path_is_not_used(tmp_path, monkeypatch):
    """Only build/venv-pex/bin/kpex is the project's extractor: a kpex
    first on PATH (here one that would write a good netlist) is not taken."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    _stand_in_kpex(bindir, stand_in_copy(KPEX_CASES / "good_rc.spice"))
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    assert shutil.which("kpex") == str(bindir / "kpex")
    monkeypatch.setattr(ex, "KPEX_DEFAULT", tmp_path / "no" / "kpex")
    with pytest.raises(ex.ExtractError, match="kpex not found"):
        ex.extract(_stand_in_gds(tmp_path), CELL, tmp_path / "run", PORTS)


def _cli_in_copy(copy: Path, gds: Path, run_dir: Path):
    """python -m ifnano.extract run from a copy of the package (its REPO,
    and so its build/venv-pex, is the copy's)."""
    return subprocess.run(
        [sys.executable, "-m", "ifnano.extract", "--gds", str(gds), "--cell", CELL,
         "--ports", " ".join(PORTS), "--run-dir", str(run_dir),
         "--expect", f"{kit.NMOS}=1,{kit.CMIM}=1", "--dc", "d=1 g=1"],
        cwd=copy, capture_output=True, text=True, timeout=600,
        env={k: v for k, v in os.environ.items() if k != "PYTHONPATH"})


def test_missing_extractor_fails_the_run(tmp_path):
    """Statement of work, section "Proof": "A missing extractor fails the
    run." The extraction run (python -m ifnano.extract) on the tiny layout,
    from a copy of the package whose build/venv-pex is absent, must exit
    non-zero saying kpex is not found, and write no extracted netlist. The
    same copy with the project's build/venv-pex linked in is the control:
    it extracts. The outcome is recorded for the unmet list (evidence)."""
    gds = make_layout(tmp_path / "tiny.gds")
    copy = tmp_path / "copy"
    shutil.copytree(REPO / "ifnano", copy / "ifnano",
                    ignore=shutil.ignore_patterns("__pycache__"))
    assert not (copy / "build").exists()
    gone = _cli_in_copy(copy, gds, tmp_path / "run_missing")
    wrote = (tmp_path / "run_missing" / f"{CELL}_ext.sp").exists()
    caught = (gone.returncode != 0 and "kpex not found" in gone.stderr
              and str(copy.resolve() / "build" / "venv-pex" / "bin" / "kpex") in gone.stderr
              and not wrote)
    real = REPO / "build" / "venv-pex"
    assert (real / "bin" / "kpex").is_file(), f"the project's extractor is missing: {real}"
    (copy / "build").mkdir()
    (copy / "build" / "venv-pex").symlink_to(real, target_is_directory=True)
    ctrl = _cli_in_copy(copy, gds, tmp_path / "run_control")
    control_ok = ctrl.returncode == 0 and (tmp_path / "run_control" / f"{CELL}_ext.sp").is_file()
    record_evidence(
        "extractor_missing_fails", caught and control_ok,
        "python -m ifnano.extract on the tiny test layout, run from a copy of the "
        f"package without build/venv-pex: exit {gone.returncode}, "
        f"{'kpex not found' if 'kpex not found' in gone.stderr else 'no kpex-not-found message'}, "
        f"{'an extracted netlist written' if wrote else 'no extracted netlist'}; the same "
        f"copy with the project's build/venv-pex: exit {ctrl.returncode} (control)")
    assert caught, (gone.returncode, gone.stdout, gone.stderr)
    assert control_ok, (ctrl.returncode, ctrl.stdout, ctrl.stderr)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ex.ExtractError, match="GDS missing"):
        ex.extract(tmp_path / "none.gds", CELL, tmp_path / "run", PORTS)


def _stand_in_kpex(tmp_path: Path, body: str) -> Path:
    """An executable stand-in for kpex that runs `body` (a Python script)."""
    script = tmp_path / "kpex"
    script.write_text(f"#!{sys.executable}\n" + textwrap.dedent(body))
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return script


STAND_IN_COPY = """
import shutil, sys
from pathlib import Path
a = sys.argv
out = Path(a[a.index("--out-dir") + 1]); cell = a[a.index("--cell") + 1]
d = out / ("x__" + cell); d.mkdir(parents=True)
(out.parent / "kpex_argv.txt").write_text(" ".join(a[1:]))
shutil.copyfile({src!r}, d / (cell + "_k25d_pex_netlist.spice"))
if {red!r}:
    shutil.copyfile({red!r}, d / (cell + "_k25d_pex_netlist_reduced.spice"))
"""


def stand_in_copy(src: Path, red: Path | None | str = "same") -> str:
    """A stand-in kpex that writes `src` as its R/C netlist and `red` as the
    reduced one (the same file by default; None: no reduced netlist)."""
    red = src if red == "same" else red
    return STAND_IN_COPY.format(src=str(src), red=str(red) if red else "")


@pytest.mark.parametrize("case", ["empty", "truncated", "garbled"])
def test_broken_kpex_output_fails(tmp_path, monkeypatch, case):
    src = KPEX_CASES / f"{case}.spice"
    monkeypatch.setattr(ex, "KPEX_DEFAULT", _stand_in_kpex(tmp_path, stand_in_copy(src)))
    gds = _stand_in_gds(tmp_path)
    with pytest.raises(ex.ExtractError):
        ex.extract(gds, CELL, tmp_path / "run", PORTS)
    assert not (tmp_path / "run" / f"{CELL}_ext.sp").exists()


@pytest.mark.parametrize("case", ["empty", "truncated", "garbled"])
def test_broken_reduced_netlist_fails(tmp_path, monkeypatch, case):
    """An intact R/C netlist and a broken reduced one: refused."""
    monkeypatch.setattr(ex, "KPEX_DEFAULT", _stand_in_kpex(
        tmp_path, stand_in_copy(KPEX_CASES / "good_rc.spice", KPEX_CASES / f"{case}.spice")))
    with pytest.raises(ex.ExtractError):
        ex.extract(_stand_in_gds(tmp_path), CELL, tmp_path / "run", PORTS)
    assert not (tmp_path / "run" / f"{CELL}_ext.sp").exists()


def test_stand_in_kpex_good_output_passes(tmp_path, monkeypatch):
    """Control for the tests around it: the same route with an intact R/C
    netlist; kpex is asked for R/C extraction with the TICER reduction."""
    src = KPEX_CASES / "good_rc.spice"
    monkeypatch.setattr(ex, "KPEX_DEFAULT", _stand_in_kpex(tmp_path, stand_in_copy(src)))
    gds = _stand_in_gds(tmp_path)
    out = ex.extract(gds, CELL, tmp_path / "run", PORTS)
    assert out.is_file()
    argv = (tmp_path / "run" / "kpex_argv.txt").read_text().split()
    assert argv[argv.index("--mode") + 1] == "RC"
    assert argv[argv.index("--reduce") + 1] == "ticer"
    assert argv[argv.index("--reduce-tau") + 1] == "0.1p"
    assert argv[argv.index("--blackbox") + 1] == "true" and "--2.5D" in argv
    text = out.read_text()
    assert "Rext_3 g.$1.Metal1 g.P0.GatPoly 41" in text


def test_capacitance_only_extraction_is_refused(tmp_path, monkeypatch):
    """A kpex that writes a C-only netlist (its default mode, CC): not the
    statement's R/C extraction, refused, and no wrapper is written."""
    src = KPEX_CASES / "good.spice"          # devices and Cext lines, no Rext
    monkeypatch.setattr(ex, "KPEX_DEFAULT", _stand_in_kpex(tmp_path, stand_in_copy(src)))
    with pytest.raises(ex.ExtractError, match="no parasitic resistors: not an R/C extraction"):
        ex.extract(_stand_in_gds(tmp_path), CELL, tmp_path / "run", PORTS)
    assert not (tmp_path / "run" / f"{CELL}_ext.sp").exists()
    # the R/C netlist with a C-only reduced one: refused the same way
    monkeypatch.setattr(ex, "KPEX_DEFAULT", _stand_in_kpex(
        tmp_path, stand_in_copy(KPEX_CASES / "good_rc.spice", src)))
    with pytest.raises(ex.ExtractError, match="not an R/C extraction"):
        ex.extract(_stand_in_gds(tmp_path), CELL, tmp_path / "run2", PORTS)


def test_reduced_netlist_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ex, "KPEX_DEFAULT", _stand_in_kpex(
        tmp_path, stand_in_copy(KPEX_CASES / "good_rc.spice", None)))
    with pytest.raises(ex.ExtractError, match="_reduced.spice.*found 0"):
        ex.extract(_stand_in_gds(tmp_path), CELL, tmp_path / "run", PORTS)


def test_rc_netlist_nodes_and_nets():
    """The R/C form: every terminal on a node of its net's network; the
    counts, the capacitance between two nodes of one net (Cext_8, g) kept
    apart, and each net's capacitance to the other nets by net."""
    text = (KPEX_CASES / "good_rc.spice").read_text()
    _, s = ex.check_netlist(text, CELL, {kit.NMOS: 1, kit.CMIM: 1, kit.PCELL_PTAP: 1},
                            resistors=True)
    assert s.n_resistors == 6 and s.r_total == pytest.approx(65.85)
    assert s.n_caps == 8 and s.c_total == pytest.approx(3.93e-15)
    assert s.c_same_net == pytest.approx(0.05e-15)
    assert ex.node_net("g.P0.GatPoly") == "g" and ex.node_net("vdd.$76.Metal1") == "vdd"
    assert ex.node_net("\\$8.P0.nSD") == "\\$8" and ex.node_net("sub!") == "sub!"
    assert ex.node_net("phi1") == "phi1"
    # by hand (fF): g: Cext_3 0.18, _5 0.68, _6 0.01; d: _1 0.03, _3 0.18;
    # bot: _1 0.03, _2 0.9, _4 2.06; top: _2 0.9
    got = ex.net_capacitance(text, CELL, ("g", "d", "bot", "top"))
    for n, ff in {"g": 0.87, "d": 0.21, "bot": 2.99, "top": 0.9}.items():
        assert got[n] == pytest.approx(ff * 1e-15, rel=1e-12), n
    with pytest.raises(ex.ExtractError, match="no parasitic resistors"):
        ex.check_netlist((KPEX_CASES / "good.spice").read_text(), CELL, resistors=True)


def test_kpex_without_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ex, "KPEX_DEFAULT", _stand_in_kpex(tmp_path, "print('done')\n"))
    gds = _stand_in_gds(tmp_path)
    with pytest.raises(ex.ExtractError, match="found 0"):
        ex.extract(gds, CELL, tmp_path / "run", PORTS)


def test_kpex_crash_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ex, "KPEX_DEFAULT", _stand_in_kpex(tmp_path, "raise SystemExit(3)\n"))
    gds = _stand_in_gds(tmp_path)
    with pytest.raises(ex.ExtractError, match="exited 3"):
        ex.extract(gds, CELL, tmp_path / "run", PORTS)


def test_kpex_timeout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ex, "KPEX_DEFAULT", _stand_in_kpex(tmp_path, "import time; time.sleep(30)\n"))
    gds = _stand_in_gds(tmp_path)
    with pytest.raises(ex.ExtractError, match="timed out"):
        ex.run_extraction(gds, CELL, tmp_path / "run", PORTS, timeout=1)


# ------------------------------------------------------------ netlist gate

def test_good_case_passes():
    subckts, s = ex.check_netlist((KPEX_CASES / "good.spice").read_text(), CELL,
                                  {kit.NMOS: 1, kit.CMIM: 1, kit.PCELL_PTAP: 1})
    assert s.n_caps == 7
    assert s.c_total == pytest.approx(3.88e-15)
    assert s.ports == ["g", "vss", "d", "bot", "top", "sub!"]


@pytest.mark.parametrize("order", [0, 1])
def test_largest_capacitor_in_either_order(order):
    """The summary's largest parasitic capacitor (in its text and the
    run's JSON): Cext_4, 2.06 fF, of seven unequal ones, with the Cext
    lines as written and reversed."""
    lines = (KPEX_CASES / "good.spice").read_text().splitlines()
    if order == 1:
        rev = iter([ln for ln in lines if ln.startswith("Cext_")][::-1])
        lines = [next(rev) if ln.startswith("Cext_") else ln for ln in lines]
    _, s = ex.check_netlist("\n".join(lines) + "\n", CELL, {kit.NMOS: 1, kit.CMIM: 1, kit.PCELL_PTAP: 1})
    assert s.n_caps == 7 and s.c_max == pytest.approx(2.06e-15, abs=1e-21)
    assert "largest 2.060 fF" in s.text()


@pytest.mark.parametrize("case, match", [
    ("empty", "empty"),
    ("truncated", "not closed"),
    ("garbled", "not understood"),
    ("nocaps", "no parasitic"),
    ("badparam", r"\['nf'\]"),
    ("badmodel", "nmosHV"),
    ("badvalue", "not a SPICE number"),
    ("nowidth", "positive w"),
    ("recursive", "instantiates itself"),
])
def test_bad_cases_fail(case, match):
    with pytest.raises(ex.ExtractError, match=match):
        ex.check_netlist((KPEX_CASES / f"{case}.spice").read_text(), CELL)


def test_wrong_cell_fails():
    with pytest.raises(ex.ExtractError, match="no .SUBCKT ptat_core"):
        ex.check_netlist((KPEX_CASES / "good.spice").read_text(), "ptat_core")


def test_spice_numbers():
    assert ex.spice_number("0.0322614f") == pytest.approx(3.22614e-17)
    assert ex.spice_number("1e-05") == 1e-05
    assert ex.spice_number("2meg") == 2e6
    for bad in ("", "f", "1..2", "0.0x3f", "nan"):
        with pytest.raises(ValueError):
            ex.spice_number(bad)


# --------------------------------------------------------------- port map

EXTRACTED = ["g", "VSS", "d", "bot", "top", "sub!"]


# ------------------------------------------------------------ per-net capacitance
# tests/cases/kpex/phase_caps.spice counted by hand (fF): each Cext line with
# a terminal on the net, coupling caps for both of their nets
PHASE_CASE_FF = {
    "phi1": 0.5 + 0.25 + 0.125 + 1.0,    # Cext_1, _2 (to phi2), _5 (125a), _8 (PHI1)
    "phi1b": 0.2 + 0.0625,                # Cext_4 (2e-16), _7 (to phi2b)
    "phi2": 0.25 + 0.75,                  # Cext_2 (to phi1), _3
    "phi2b": 1.5 + 0.0625,                # Cext_6, _7 (to phi1b)
}


def test_phase_capacitance_hand_count():
    got = ex.phase_capacitance(KPEX_CASES / "phase_caps.spice", "ptat_ref")
    assert list(got) == list(ex.PHASE_NETS)
    for n, ff in PHASE_CASE_FF.items():
        assert got[n] == pytest.approx(ff * 1e-15, rel=1e-12), n
    assert sum(got.values()) == pytest.approx(4.7e-15, rel=1e-12)


def test_phase_nets_are_the_switch_gates_and_labelled():
    """PHASE_NETS are the gate nets of the core's switches, and labelled
    nets of ptat_ref (so kpex keeps their names)."""
    from ifnano import ptat_core, ptat_ref
    sw = {nets["g"] for name, kind, nets, _ in ptat_core.devices(ptat_core.PtatCoreParams())
          if kind in (kit.NMOS, kit.PMOS) and "vc" in (nets["d"], nets["s"])}
    assert set(ex.PHASE_NETS) == sw
    assert set(ex.PHASE_NETS) <= set(ptat_ref.LABELLED_NETS)


def _edited(old: str, new: str) -> str:
    text = (KPEX_CASES / "phase_caps.spice").read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("text, nets, match", [
    (None, ex.PHASE_NETS, "unknown SPICE scale"),                              # the garbled file
    (("Cext_6 phi2b sub! 1.5f", "Cext_6 phi2b sub! -1.5f"), ex.PHASE_NETS, "non-positive"),
    (("Cext_6 phi2b sub! 1.5f", "Cext_6 phi2b sub! 0f"), ex.PHASE_NETS, "non-positive"),
    (("Cext_3 phi2 sub! 0.75f", "Cext_3 phi2 sub!"), ex.PHASE_NETS, "a b value"),
    (("Cext_3 phi2 sub! 0.75f", "Cext_3 phi2 sub! 0.75f 2"), ex.PHASE_NETS, "a b value"),
    ((".ENDS ptat_ref\n", ""), ex.PHASE_NETS, "not closed"),
    (("", ""), ("phi1", "phi3"), "no node"),                                    # a missing net
    (("Cext_6 phi2b sub! 1.5f\nCext_7 phi2b phi1b 0.0625f", "Cext_7 phi1 phi1b 0.0625f"),
     ex.PHASE_NETS, "no parasitic capacitor on net 'phi2b'"),                  # a port, no C
    (("Cext_9 vdd sub! 3f", "Cext_9 phi2 PHI2 3f"), ex.PHASE_NETS, "both terminals"),
])
def test_phase_capacitance_refuses(text, nets, match, tmp_path):
    if text is None:
        path = KPEX_CASES / "phase_caps_garbled.spice"
    else:
        path = tmp_path / "case.spice"
        path.write_text(_edited(*text))
    with pytest.raises(ex.ExtractError, match=match):
        ex.phase_capacitance(path, "ptat_ref", nets)


def test_phase_capacitance_other_cell_refused():
    with pytest.raises(ex.ExtractError, match="no .SUBCKT ptat_core"):
        ex.phase_capacitance(KPEX_CASES / "phase_caps.spice", "ptat_core")


def test_phase_capacitance_missing_or_empty_file(tmp_path):
    with pytest.raises(ex.ExtractError, match="missing or empty"):
        ex.phase_capacitance(tmp_path / "none.spice", "ptat_ref")
    (tmp_path / "empty.spice").write_text("")
    with pytest.raises(ex.ExtractError, match="missing or empty"):
        ex.phase_capacitance(tmp_path / "empty.spice", "ptat_ref")


def test_port_map_by_name():
    assert ex.port_map(EXTRACTED, ["vss", "D", "g", "top", "bot"]) == \
        ["g", "vss", "D", "bot", "top", "vss"]


@pytest.mark.parametrize("ports, match", [
    (["vss", "d", "g", "top"], "extra port"),                 # bot not given
    (["vss", "d", "g", "top", "bot", "iref"], r"\['iref'\]"),  # iref not extracted
    (["vss", "d", "g", "top", "bot", "D"], "twice"),
    (["vss", "d", "g", "top", "bot", "sub!"], "tied inside"),
])
def test_port_map_fails(ports, match):
    with pytest.raises(ex.ExtractError, match=match):
        ex.port_map(EXTRACTED, ports)


def test_port_map_no_substrate_target_fails():
    """sub! is tied to vss; a cell whose ground port has another name fails."""
    with pytest.raises(ex.ExtractError, match="substrate"):
        ex.port_map(["g", "gnd", "d", "sub!"], ["gnd", "d", "g"])
    assert ex.port_map(["g", "gnd", "d", "sub!"], ["gnd", "d", "g"], substrate_to="gnd") == \
        ["g", "gnd", "d", "gnd"]


def test_port_map_internal_net():
    """kpex makes a labelled internal net (here vc) a port: only when it is
    named as internal does it stay a local node of the wrapper."""
    extracted = ["vdd", "iref", "vc", "vss"]
    with pytest.raises(ex.ExtractError, match="extra port"):
        ex.port_map(extracted, ["vdd", "vss", "iref"])
    assert ex.port_map(extracted, ["vdd", "vss", "iref"], internal=["VC"]) == \
        ["vdd", "iref", "VC", "vss"]
    with pytest.raises(ex.ExtractError, match="not labelled"):
        ex.port_map(extracted, ["vdd", "vss", "iref"], internal=["vc", "vr"])
    with pytest.raises(ex.ExtractError, match="also as a port"):
        ex.port_map(extracted, ["vdd", "vss", "iref", "vc"], internal=["vc"])


def test_wrapper_missing_port_fails(tmp_path):
    subckts, _ = ex.check_netlist((KPEX_CASES / "good.spice").read_text(), CELL)
    with pytest.raises(ex.ExtractError, match="not ports"):
        ex.write_wrapper(subckts, CELL, list(PORTS) + ["iref"], tmp_path / "w.sp",
                         KPEX_CASES / "good.spice")
    assert not (tmp_path / "w.sp").exists()


# ---------------------------------------------------------------- the kit

def test_kit_model_params():
    nmos = kit.model_subckt(kit.NMOS)
    assert nmos.pins == ("d", "g", "s", "b")
    assert {"w", "l", "ng", "m", "as", "ad", "ps", "pd"} <= set(nmos.params)
    cmim = kit.model_subckt(kit.CMIM)
    assert {"w", "l"} <= set(cmim.params) and "m" not in cmim.params


def test_wrong_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitMissing):
        kit.model_subckt(kit.NMOS)
    with pytest.raises(kit.KitMissing):
        ex.check_netlist((KPEX_CASES / "good.spice").read_text(), CELL)


# ------------------------------------------------------------ ngspice .op

WRAP_CASES = CASES / "wrapper"


def test_op_check_good_case(tmp_path):
    cur = ex.op_check(WRAP_CASES / "good.sp", "flt", ["a", "b"], tmp_path, dc={"a": 1.0})
    assert abs(cur["a"]) < 1e-12      # a drives only a gate and a cap


def test_op_check_floating_node_fails(tmp_path):
    with pytest.raises(ex.ExtractError, match="singular matrix"):
        ex.op_check(WRAP_CASES / "floating.sp", "flt", ["a", "b"], tmp_path, dc={"a": 1.0})


def test_op_check_garbled_wrapper_fails(tmp_path):
    with pytest.raises(ex.ExtractError):
        ex.op_check(WRAP_CASES / "garbled.sp", "flt", ["a", "b"], tmp_path)


def test_op_check_missing_wrapper_fails(tmp_path):
    with pytest.raises(ex.ExtractError, match="missing"):
        ex.op_check(tmp_path / "none.sp", "flt", ["a", "b"], tmp_path)


def test_op_check_unknown_dc_port_fails(tmp_path):
    with pytest.raises(ex.ExtractError, match="unknown ports"):
        ex.op_check(WRAP_CASES / "good.sp", "flt", ["a", "b"], tmp_path, dc={"c": 1.0})


# ---------------------------------------------- expected count from LVS netlist

def test_expected_from_lvs_netlist():
    text = (KPEX_CASES / "lvs_small.cdl").read_text()
    assert ex.expected_from_lvs_netlist(text, "small") == \
        {kit.NMOS: 1 + 8, kit.PMOS: 2 * 3, kit.CMIM: 5 + 1}


@pytest.mark.parametrize("case, cell, match", [
    ("lvs_xline.cdl", "small", "not an M or C line"),
    ("lvs_small.cdl", "missing_cell", "no .SUBCKT"),
    ("empty.spice", "small", "no .SUBCKT"),
    ("garbled.spice", "pex_tiny", "not an M or C line"),
])
def test_expected_from_lvs_netlist_fails(case, cell, match):
    with pytest.raises(ex.ExtractError, match=match):
        ex.expected_from_lvs_netlist((KPEX_CASES / case).read_text(), cell)


def test_dropped_mim_is_caught(tmp_path):
    """A Metal5 plate drawn over the cmim's own bottom plate: kpex 0.6.12
    exits 0 but writes no cap_cmim; the expected count must catch it."""
    gds = make_layout(tmp_path / "tiny_m5.gds", m5plate=1)
    with pytest.raises(ex.ExtractError, match="expected devices"):
        ex.run_extraction(gds, CELL, tmp_path / "run", PORTS, expect_devices=TINY_DEVICES)
    nets = (tmp_path / "run" / "kpex").glob(f"*/{CELL}{ex.KPEX_NETLIST_SUFFIX}")
    text = next(nets).read_text()
    assert "sg13_hv_nmos" in text and "cap_cmim" not in text
    # the MIM comes out as a plain parasitic capacitor between its plates
    # (no cap_cmim model: no cap corners, mismatch or temperature terms)
    sub = ex.parse_netlist(text)[CELL]
    c = sum(v for _, a, b, v in sub.caps
            if {ex.node_net(a), ex.node_net(b)} == {"top", "bot"})
    assert c == pytest.approx(kit.cmim_capacitance(10, 10), rel=0.05)


def _kit_lvs(gds: Path, netlist: Path, run_dir: Path):
    """The kit's LVS deck, run as the project's LVS gate runs it
    (signoff.lvs_command: deep mode, strict ports) and judged by its log
    (signoff.parse_lvs_log). The gate's port-order check is for ptat_core's
    pins and does not apply to this test cell."""
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = signoff.lvs_command(gds, netlist, CELL, run_dir)
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=600)
    logs = "\n".join(p.read_text(errors="replace") for p in sorted(run_dir.glob("*.log")))
    ok, reasons = signoff.parse_lvs_log(logs)
    return proc.returncode, ok, reasons, logs


def test_m5plate_layout_matches_in_kit_lvs(tmp_path):
    """The layout with a second Metal5 plate over the cmim's bottom plate
    (the one kpex extracts without its cap_cmim, test_dropped_mim_is_caught)
    matches its LVS netlist in the kit's LVS deck; the same layout against a
    netlist whose cmim is 9u x 9u does not (the deck compares the cmim)."""
    gds = make_layout(tmp_path / "tiny_m5.gds", m5plate=1)
    rc, ok, reasons, log = _kit_lvs(gds, KPEX_CASES / "pex_tiny.cdl", tmp_path / "lvs")
    assert rc == 0 and ok, (rc, reasons, log[-2000:])
    rc, ok, reasons, log = _kit_lvs(gds, KPEX_CASES / "pex_tiny_c9.cdl", tmp_path / "lvs_c9")
    assert not ok and any("don't match" in r for r in reasons), (rc, reasons, log[-2000:])


# ------------------------------------------------ ports at their pins (R/C view)
# A synthetic GDS (labels and pin squares only, written here with
# klayout.db) and synthetic R/C netlists in kpex's node naming: the port
# check (extract.port_pin_problems) must pass each port whose node joins its
# pin's metal (or, through a via, the metal next to it) and name each other.
PIN_PORTS = ("vdd", "vss", "out")
# label layer of each port; a pin square under it unless told otherwise
PIN_AT = {"vdd": "Metal3", "vss": "Metal1", "out": "Metal3"}


def pin_gds(path: Path, cell: str = "pins", no_pin=(), pin_elsewhere=(), pin_on_other=(),
            extra_cell: bool = False) -> Path:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    for i, port in enumerate(PIN_PORTS):
        name = PIN_AT[port]
        x, y = 10_000 * (i + 1), 5_000
        top.shapes(ly.layer(*kit.LABEL_LAYERS[name])).insert(kdb.Text(port, kdb.Trans(x, y)))
        if port in no_pin:
            continue
        pin_layer = "Metal2" if port in pin_on_other else name
        dx = 3_000 if port in pin_elsewhere else 0
        top.shapes(ly.layer(*kit.PIN_LAYERS[pin_layer])).insert(
            kdb.Box(x + dx - 50, y - 50, x + dx + 50, y + 50))
    if extra_cell:
        ly.create_cell("other")
    ly.write(str(path))
    return path


def pin_netlist(path: Path, joins: dict, drop_port=(), no_r=()) -> Path:
    """One .SUBCKT pins whose port p joins the nodes p.$<k>.<layer> of
    joins[p] (a list of layers) through Rext lines."""
    ports = [p for p in PIN_PORTS if p not in drop_port]
    lines = [f".SUBCKT pins {' '.join(ports)} sub!",
             "X$1 out.P0.nSD vdd.P0.GatPoly vss.P0.nSD sub! sg13_hv_nmos w=4e-06 l=4e-06"]
    k = 0
    for p in PIN_PORTS:
        for layer in ([] if p in no_r else joins.get(p, [PIN_AT[p]])):
            k += 1
            lines.append(f"Rext_{k} {p} {p}.${k}.{layer} 2.5")
        k += 1
        lines.append(f"Rext_{k} {p}.$0.Metal1 {p}.P0.{'GatPoly' if p == 'vdd' else 'nSD'} 17")
    lines += ["Cext_1 out vss 0.1f", ".ENDS pins"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ports_at_their_pins_pass(tmp_path):
    gds = pin_gds(tmp_path / "p.gds")
    assert ex.pin_layers(gds, "pins", PIN_PORTS) == PIN_AT
    net = pin_netlist(tmp_path / "p.sp", {})
    assert ex.port_pin_problems(gds, "pins", PIN_PORTS, net) == []


@pytest.mark.parametrize("port", PIN_PORTS)
@pytest.mark.parametrize("layer,ok", [
    ("Metal2", True),        # one via from a Metal1 or Metal3 pin: at the pin
    ("GatPoly", False),      # a contact to poly
    ("nSD", False),          # a contact to diffusion
    ("TopMetal1", False),    # far from every pin here
])
def test_one_port_off_its_pin_is_named_alone(tmp_path, port, layer, ok):
    """One port's node also joins another layer while the other ports stay
    at their pins: only that port is named, and only when the layer is not
    its pin's metal or the one next to it."""
    gds = pin_gds(tmp_path / "p.gds")
    net = pin_netlist(tmp_path / "p.sp", {port: [PIN_AT[port], layer]})
    probs = ex.port_pin_problems(gds, "pins", PIN_PORTS, net)
    if ok:
        assert probs == [], probs
    else:
        assert len(probs) == 1 and probs[0].startswith(f"{port}: its node joins"), probs
        assert layer in probs[0]


@pytest.mark.parametrize("pin,joined,ok", [
    ("Metal3", "Metal2", True), ("Metal3", "Metal4", True),     # next to it
    ("Metal3", "Metal1", False), ("Metal3", "Metal5", False),   # two away
    ("Metal1", "Metal2", True), ("Metal1", "Metal3", False),
])
def test_pin_neighbour_layers_each_side(pin, joined, ok):
    assert (joined in ex.pin_neighbour_layers(pin)) is ok


def test_a_port_joined_only_through_a_contact_is_named(tmp_path):
    """The extraction of a layout without pins: vdd's node joins poly only."""
    gds = pin_gds(tmp_path / "p.gds")
    net = pin_netlist(tmp_path / "p.sp", {"vdd": ["GatPoly"]})
    probs = ex.port_pin_problems(gds, "pins", PIN_PORTS, net)
    assert probs == ["vdd: its node joins GatPoly, its pin is on Metal3"]


@pytest.mark.parametrize("kw,expect", [
    ({"no_pin": ("vss",)}, "vss: no pin shape under its label"),
    ({"pin_elsewhere": ("out",)}, "out: no pin shape under its label"),
    ({"pin_on_other": ("vdd",)}, "vdd: no pin shape under its label"),
])
def test_a_label_without_its_pin_is_named_alone(tmp_path, kw, expect):
    gds = pin_gds(tmp_path / "p.gds", **kw)
    net = pin_netlist(tmp_path / "p.sp", {})
    probs = ex.port_pin_problems(gds, "pins", PIN_PORTS, net)
    assert len(probs) == 1 and probs[0].startswith(expect), probs


def test_a_port_missing_from_the_netlist_or_without_resistor_is_named(tmp_path):
    gds = pin_gds(tmp_path / "p.gds")
    probs = ex.port_pin_problems(gds, "pins", PIN_PORTS,
                                 pin_netlist(tmp_path / "a.sp", {}, drop_port=("out",)))
    assert len(probs) == 1 and probs[0].startswith("out: not a port of .SUBCKT pins"), probs
    probs = ex.port_pin_problems(gds, "pins", PIN_PORTS,
                                 pin_netlist(tmp_path / "b.sp", {}, no_r=("vss",)))
    assert len(probs) == 1 and probs[0].startswith("vss: no parasitic resistor"), probs


def test_port_check_inputs_that_cannot_be_read_raise(tmp_path):
    gds = pin_gds(tmp_path / "p.gds")
    net = pin_netlist(tmp_path / "p.sp", {})
    with pytest.raises(ex.ExtractError, match="GDS missing or empty"):
        ex.port_pin_problems(tmp_path / "none.gds", "pins", PIN_PORTS, net)
    (tmp_path / "empty.gds").write_bytes(b"")
    with pytest.raises(ex.ExtractError, match="GDS missing or empty"):
        ex.port_pin_problems(tmp_path / "empty.gds", "pins", PIN_PORTS, net)
    with pytest.raises(ex.ExtractError, match="no cell another_cell"):
        ex.port_pin_problems(gds, "another_cell", PIN_PORTS, net)
    with pytest.raises(FileNotFoundError):
        ex.port_pin_problems(gds, "pins", PIN_PORTS, tmp_path / "none.sp")
    garbled = tmp_path / "g.sp"
    garbled.write_text(net.read_text().replace(".ENDS pins", ""))
    with pytest.raises(ex.ExtractError, match="not closed"):
        ex.port_pin_problems(gds, "pins", PIN_PORTS, garbled)
    other = tmp_path / "o.sp"
    other.write_text(net.read_text().replace("pins", "another"))
    with pytest.raises(ex.ExtractError, match="no .SUBCKT pins"):
        ex.port_pin_problems(gds, "pins", PIN_PORTS, other)


# ------------------------------------------ resistance of a net's wiring network
def rnet_text(edges) -> str:
    """A .SUBCKT n holding only the resistors `edges` [(a, b, ohm)]."""
    lines = [".SUBCKT n a sub!"] + [f"R{i} {a} {b} {r}" for i, (a, b, r) in enumerate(edges)]
    return "\n".join(lines + [".ENDS n"]) + "\n"


# Each network's resistance between a and b worked out by hand (series,
# parallel, the star-mesh transform, a Wheatstone bridge's formula).
STAR = [("a", "c", 1.0), ("b", "c", 2.0), ("d", "c", 3.0)]
# the same star eliminated at c (TICER's step): each pair joined by
# Ri*Rj*(sum of 1/Rk)
MESH = [("a", "b", 1 * 2 * (1 + 1 / 2 + 1 / 3)), ("b", "d", 2 * 3 * (1 + 1 / 2 + 1 / 3)),
        ("a", "d", 1 * 3 * (1 + 1 / 2 + 1 / 3))]


@pytest.mark.parametrize("edges,a,b,ohm", [
    ([("a", "m", 1.0), ("m", "b", 2.0)], "a", "b", 3.0),                  # series
    ([("a", "b", 2.0), ("a", "b", 2.0)], "a", "b", 1.0),                  # parallel
    (STAR, "a", "b", 3.0), (MESH, "a", "b", 3.0),                          # star = mesh
    (MESH, "b", "d", 5.0),                                                 # not the 11 ohm element
    # bridge a-x 1, a-y 2, x-b 3, y-b 4, x-y 5: by the delta-star formula
    ([("a", "x", 1.0), ("a", "y", 2.0), ("x", "b", 3.0), ("y", "b", 4.0), ("x", "y", 5.0)],
     "a", "b", 1 * 2 / 8 + (1 * 5 / 8 + 3) * (2 * 5 / 8 + 4) / ((1 * 5 / 8 + 3) + (2 * 5 / 8 + 4))),
])
def test_resistance_between_by_hand(edges, a, b, ohm):
    text = rnet_text(edges)
    assert ex.resistance_between(text, "n", a, b) == pytest.approx(ohm, rel=1e-9)
    assert ex.resistance_between(text, "n", b, a) == pytest.approx(ohm, rel=1e-9)


def test_resistance_between_refuses_what_it_cannot_solve():
    text = rnet_text([("a", "m", 1.0), ("p", "q", 2.0)])
    with pytest.raises(ex.ExtractError, match="no resistor path"):
        ex.resistance_between(text, "n", "a", "q")
    with pytest.raises(ex.ExtractError, match="on no resistor"):
        ex.resistance_between(text, "n", "a", "z")
    with pytest.raises(ex.ExtractError, match="no .SUBCKT other"):
        ex.resistance_between(text, "other", "a", "m")
    assert ex.resistance_between(text, "n", "a", "a") == 0.0
