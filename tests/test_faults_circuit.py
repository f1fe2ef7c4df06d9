"""Circuit faults from the statement of work's Proof list, as patches
applied to a copy of the sources (tests/faults/*.patch)."""
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import REPO, patched_copy, record_fault
from ifnano import bench, kit, measure, spec

FAULTS = REPO / "tests" / "faults"


def sim_netlist_from(copy: Path, out: Path) -> Path:
    subprocess.run([sys.executable, "-m", "ifnano.ptat_core", "--sim", str(out)],
                   cwd=copy, check=True, capture_output=True, text=True)
    return out


def iref_of(netlist: Path, run_dir: Path) -> float:
    """Iref at the typical corner, 27 C, 3.3 V. An unsettled run still gives
    its last-window average here: the fault test reads it, and the flow's
    Iref gate would fail on the same run as undecided."""
    try:
        return bench.run_point(netlist, bench.Point(kit.TYPICAL, 27.0, 3.3), run_dir).iref
    except measure.NotSettled as e:
        return e.value


def test_m2m1_set_to_one_is_caught(tmp_path):
    copy = patched_copy(FAULTS / "m2m1_one.patch", tmp_path / "copy")
    net = sim_netlist_from(copy, tmp_path / "dut.sp")
    assert "w='4u' l='4u' ng='1'" in net.read_text().split("xm2")[1].split("xm3")[0]
    i = iref_of(net, REPO / "build" / "check" / "fault_m2m1_one")
    row = spec.row("iref_27c_3v3")
    caught = i < 4e-9 and not spec.judge(row, i)
    record_fault("fault_ratio_1", caught, "spec", f"iref_27c_3v3 row: Iref {i * 1e9:.3f} nA with M2:M1 = 1")
    assert caught, f"Iref {i:.3e} A with M2:M1 = 1 was not caught"
