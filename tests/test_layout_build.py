"""The layout-build check of ifnano.layout_ptat_ref.build_layout (issue 5,
item 12).

build_layout judges KLayout's run by its exit code, "ERROR:" in stderr, the
line "wrote <gds>" in stdout and a non-empty GDS file, and a run that does
not end in time is a failed build. Each way of failing is planted with a
stand-in `klayout` put first on PATH (in this test only): a script that
behaves like the real run in every respect but one. The stand-in that
fails in no respect must pass, so each failing case differs from a passing
run by its one term; each must raise LayoutError naming that term. The real
KLayout run of the default design passes.
"""
from __future__ import annotations

import os
import stat
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import REPO
from ifnano import kit, ptat_ref
from ifnano.layout_ptat_ref import LayoutError, build_layout

OUT = REPO / "build" / "check" / "layout_build"

# The stand-in reads the config path from "-rd cfg=<path>" as the real
# script does, and writes the GDS named there.
STAND_IN = """#!{python}
# Deliberate stand-in for KLayout (tests/test_layout_build.py), mode {mode}.
import json, sys, time
mode = {mode!r}
args = sys.argv[1:]
cfg = json.load(open(args[args.index("-rd") + 1].split("=", 1)[1]))
out = cfg["out_gds"]
if mode == "hang":
    time.sleep(3600)
if mode != "no_gds":
    with open(out, "wb") as fh:
        fh.write(b"" if mode == "empty_gds" else b"GDS stand-in " * 8)
if mode == "other_path":
    print("wrote", out + ".old", "bbox (0,0;1,1)")
elif mode != "no_wrote":
    print("wrote", out, "bbox (0,0;1,1)")
if mode == "error_text":
    print("ERROR: a script exception, reported as KLayout does", file=sys.stderr)
sys.exit(1 if mode == "exit_1" else 0)
"""

# mode -> the text the LayoutError must hold (the term that failed)
FAILING = {
    "exit_1": "exit code 1",
    "error_text": "ERROR: in stderr",
    "no_wrote": "no line 'wrote",
    "other_path": "no line 'wrote",
    "empty_gds": "empty GDS",
    "no_gds": "no GDS at",
}


@pytest.fixture(scope="module")
def params() -> Path:
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "params.json"
    subprocess.run([sys.executable, "-m", "ifnano.ptat_ref", "--params-json", str(path)],
                   cwd=REPO, check=True, timeout=300)
    return path


def stand_in(mode: str, monkeypatch) -> Path:
    """Write the stand-in for `mode` and put its folder first on PATH."""
    bindir = OUT / f"bin_{mode}"
    bindir.mkdir(parents=True, exist_ok=True)
    exe = bindir / kit.KLAYOUT_EXE
    exe.write_text(STAND_IN.format(python=sys.executable, mode=mode))
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ.get('PATH', '')}")
    return exe


def test_stand_in_without_a_fault_passes(params, monkeypatch):
    stand_in("ok", monkeypatch)
    gds = OUT / "ok" / "ptat_ref.gds"
    assert build_layout(params, gds) == gds
    assert gds.stat().st_size > 0


@pytest.mark.parametrize("mode", sorted(FAILING))
def test_each_failed_term_raises(params, monkeypatch, mode):
    stand_in(mode, monkeypatch)
    with pytest.raises(LayoutError) as err:
        build_layout(params, OUT / mode / "ptat_ref.gds")
    assert FAILING[mode] in str(err.value), str(err.value)


def test_stale_gds_of_an_earlier_run_is_not_taken(params, monkeypatch):
    """A GDS left by an earlier run must not pass for this run's output."""
    stand_in("no_gds", monkeypatch)
    gds = OUT / "stale" / "ptat_ref.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.write_bytes(b"an earlier run's layout")
    with pytest.raises(LayoutError) as err:
        build_layout(params, gds)
    assert "no GDS at" in str(err.value)


def test_time_out_raises(params, monkeypatch):
    stand_in("hang", monkeypatch)
    with pytest.raises(LayoutError) as err:
        build_layout(params, OUT / "hang" / "ptat_ref.gds", timeout=3)
    assert "timed out" in str(err.value)
    assert not (OUT / "hang" / "ptat_ref.gds").exists()


def test_klayout_missing_from_path_raises(params, monkeypatch):
    empty = OUT / "bin_empty"
    empty.mkdir(parents=True, exist_ok=True)
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(LayoutError) as err:
        build_layout(params, OUT / "missing" / "ptat_ref.gds")
    assert "not on PATH" in str(err.value)


def test_real_run_passes(params):
    gds = build_layout(params, OUT / "real" / "ptat_ref.gds")
    ly = db.Layout()
    ly.read(str(gds))
    assert [c.name for c in ly.top_cells()] == [ptat_ref.CELL]
    assert not ly.top_cell().dbbox().empty()
