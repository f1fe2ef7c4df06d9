"""Fault fault_clock_overlap: tests/faults/clock_overlap.patch, applied to
a copy of the sources, ties the second input of both NORs of the clock
driver (the other phase's NMOS line) to vss, so neither phase waits for
the other to turn off. The stand-alone clock-driver bench
(ifnano.bench_clock, run from the copy) at the typical corner, 27 °C and
3.3 V, with both input edges (10 ns and 1 µs), must then give decided
figures whose overlap gate fails for the overlap reason (a non-overlap
<= 0); a crashed or undecided run is not a catch. The unpatched design,
run the same way at the same point, must pass the gate: only the patch
differs.

Other patches were simulated on this bench at the same point and not
used: phase 1's NOR alone no longer waiting for phi2 gave no overlap
(least non-overlap 144.51 ns for phase 1 off -> phase 2 on and 57.18 ns
for phase 2 off -> phase 1 on with 10 ns input edges, 126.24 and 55.34 ns
with 1 µs edges; the unpatched design 205.76/165.26 and 166.12/167.11 ns);
every starved device's gate on the rail that turns it fully on gave
-0.02/+0.16 ns and -0.66/-0.09 ns, an overlap of tens of ps with 10 ns
edges. The patch used gave -128.56 ns (phase 2 off -> phase 1 on) with
10 ns edges and -131.05 ns with 1 µs edges at this point.
"""
import json
import subprocess
import sys
from pathlib import Path

from conftest import CHECK, REPO, patched_copy, record_fault
from ifnano import spec

FAULTS = REPO / "tests" / "faults"
KEY, CHECK_NAME = "fault_clock_overlap", "overlap"     # spec's inventory key and check
POINT = ["--corners", "mos_tt/cap_typ", "--temps", "27", "--vdds", "3.3"]
EDGES = ["--edges", "1e-8", "1e-6"]


def run_bench(src: Path, root: Path) -> list:
    """bench_clock's command line, run from the sources at src; its JSON rows."""
    out = root / "result.json"
    proc = subprocess.run([sys.executable, "-m", "ifnano.bench_clock", "--root", str(root),
                           *POINT, *EDGES, "--jobs", "2", "--no-first-order", "--json", str(out)],
                          cwd=src, capture_output=True, text=True)
    if proc.returncode != 0 or not out.is_file():
        return [{"error": f"bench exit {proc.returncode}: {proc.stderr[-2000:]}"}]
    return json.loads(out.read_text())


def overlap_caught(rows) -> bool:
    """Caught: every run decided, with both edge cases present, and at least
    one run's overlap gate failing for the overlap reason."""
    if len(rows) != 2 or any("error" in r for r in rows):
        return False
    if sorted(r["t_edge"] for r in rows) != [1e-8, 1e-6]:
        return False
    return any(not r["overlap_gate"]["passed"] and r["overlap_gate"]["reason"].startswith("overlap")
               and r["phases"]["least"]["nonoverlap_s"] <= 0 for r in rows)


def control_passes(rows) -> bool:
    """The unpatched design: every run decided and passing the gate."""
    return (len(rows) == 2 and not any("error" in r for r in rows)
            and all(r["overlap_gate"]["passed"] and r["phases"]["least"]["nonoverlap_s"] > 0
                    for r in rows))


def describe(rows) -> str:
    parts = []
    for r in rows:
        if "error" in r:
            parts.append(f"undecided: {r['error'][:300]}")
            continue
        lp = r["phases"]["by_pair"]
        parts.append(f"{r['t_edge']:g} s edges: "
                     + ", ".join(f"{k} {v['nonoverlap_s'] * 1e9:.3f} ns ({v['outgoing']}->"
                                 f"{v['incoming']})" for k, v in lp.items())
                     + f", gate {'pass' if r['overlap_gate']['passed'] else 'FAIL'}")
    return "; ".join(parts)


def test_clock_overlap_is_caught(tmp_path):
    copy = patched_copy(FAULTS / "clock_overlap.patch", tmp_path / "copy")
    text = (copy / "ifnano" / "clock_driver.py").read_text()
    assert '*nor(1, "clk", "vss", "phi1"),' in text and '*nor(2, "ckb", "vss", "phi2"),' in text
    patched = run_bench(copy, CHECK / "fault_clock_overlap_patched")
    good = run_bench(REPO, CHECK / "fault_clock_overlap_good")
    caught = overlap_caught(patched)
    control = control_passes(good)
    detail = (f"stand-alone clock-driver bench at mos_tt/cap_typ, 27 C, 3.3 V, 10 ns and 1 us "
              f"input edges, with both NORs' second inputs tied to vss: {describe(patched)}; "
              f"unpatched design at the same point: {describe(good)}")
    if KEY in {i.key for i in spec.FAULTS}:
        record_fault(KEY, caught and control, CHECK_NAME, detail)
    assert control, detail
    assert caught, detail


def _row(edge, passed, least, reason=None):
    return {"t_edge": edge, "overlap_gate": {"passed": passed,
                                             "reason": reason or ("no overlap" if passed else "overlap: x")},
            "phases": {"least": {"nonoverlap_s": least},
                       "by_pair": {"1>2": {"nonoverlap_s": least, "outgoing": "phi1",
                                           "incoming": "phi2b"}}}}


def test_verdict_terms():
    """overlap_caught / control_passes on synthetic outcomes: an overlap in
    one edge case is a catch; an undecided run, a missing case, a passing
    gate or a failure for another reason is not."""
    fail = _row(1e-8, False, -1e-12)
    ok = _row(1e-6, True, 5e-9)
    assert overlap_caught([fail, ok]) and overlap_caught([ok, fail])
    assert not overlap_caught([ok, _row(1e-8, True, 1e-12)])
    assert not overlap_caught([fail, {"error": "MeasureError: ngspice timed out"}])
    assert not overlap_caught([fail])                                   # one case missing
    assert not overlap_caught([_row(1e-8, False, 1e-9, "undecided"), ok])
    assert not overlap_caught([])
    assert control_passes([ok, _row(1e-8, True, 1e-12)])
    assert not control_passes([ok, fail])
    assert not control_passes([ok, {"error": "x"}])
