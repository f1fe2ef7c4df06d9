"""Shared fixtures: one run of the main flow into build/check, copies of
the repository for fault patches, and the records the unmet list reads
(build/check/faults.json, build/check/evidence.json).

The main flow runs in a process of its own (python -m ifnano.flow --out
build/check), started as soon as collection shows that a test uses it, so
that the other tests run beside its simulations; the fixture `flow_result`
waits for it and reads the figures file it wrote. The run's output is in
build/check/flow.out."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from _pytest.approx import ApproxScalar

# pytest.approx adds an absolute tolerance of 1e-12 to every comparison in
# which none is given (with or without rel=): for this project's values (A
# at nA and pA, F at fF, s at ns) that passes a comparison whatever the
# value is (3.88e-15 "equals" 0), or lets it drift by 0.02 % of a nA. Here
# a comparison without abs= is relative only; a test that needs an
# absolute tolerance gives its own.
ApproxScalar.DEFAULT_ABSOLUTE_TOLERANCE = 0.0

REPO = Path(__file__).resolve().parent.parent
CHECK = REPO / "build" / "check"


def jobs() -> int:
    return max(1, min(8, len(os.sched_getaffinity(0))))


def pytest_sessionstart(session):
    """Start every session from an empty build/check, so that no figure or
    fault outcome of an earlier run is read as this run's."""
    if CHECK.exists():
        shutil.rmtree(CHECK)
    CHECK.mkdir(parents=True)


# The main job's process, once started: {"proc": Popen, "cmd": [...]}.
_FLOW: dict = {}
FLOW_OUT = CHECK / "flow.out"


def start_flow() -> None:
    if "proc" in _FLOW:
        return
    cmd = [sys.executable, "-m", "ifnano.flow", "--out", str(CHECK), "--jobs", str(jobs())]
    with open(FLOW_OUT, "w") as fh:
        _FLOW["proc"] = subprocess.Popen(cmd, cwd=REPO, stdout=fh, stderr=subprocess.STDOUT)
    _FLOW["cmd"] = cmd


def _flow_use(it) -> int:
    """0: the test does not read the main job; 1: it reads it at its end
    only (request.getfixturevalue("flow_result"); its module names it in a
    module-level FLOW_AT_END list); 2: it reads it from its start (the
    fixture)."""
    if "flow_result" in getattr(it, "fixturenames", ()):
        return 2
    late = getattr(getattr(it, "module", None), "FLOW_AT_END", ())
    return 1 if getattr(it, "originalname", it.name) in late else 0


def pytest_collection_modifyitems(session, config, items):
    """The tests that read the main job run last (each group in its order:
    those that read it at their end first, their own runs beside the job's
    last ones), so that every other test runs while it simulates."""
    items.sort(key=_flow_use)


def pytest_collection_finish(session):
    """Start the main job now when a collected test reads it (not for a
    run that only lists the tests)."""
    if session.config.option.collectonly:
        return
    if any(_flow_use(it) for it in session.items):
        start_flow()


def pytest_sessionfinish(session, exitstatus):
    """A main job still running when the session ends (its tests were not
    reached) is stopped: nothing of it is read."""
    p = _FLOW.get("proc")
    if p is not None and p.poll() is None:
        p.terminate()
        try:
            p.wait(timeout=60)
        except subprocess.TimeoutExpired:
            p.kill()


@pytest.fixture(scope="session")
def flow_result():
    """The main job on the default design, run once for the whole session
    (in its own process, see above): its FlowResult, read back from the
    figures file it wrote. A run that wrote none fails here, with the end
    of its output."""
    from ifnano import flow
    start_flow()
    rc = _FLOW["proc"].wait()
    fig = CHECK / "figures.json"
    if not fig.is_file():
        tail = "\n".join(FLOW_OUT.read_text(errors="replace").splitlines()[-30:])
        pytest.fail(f"the main job ({' '.join(_FLOW['cmd'])}) exited {rc} without writing "
                    f"{fig}; the end of its output:\n{tail}")
    return flow.load_result(CHECK)


def patched_copy(patch: Path, dest: Path) -> Path:
    """Copy the product sources to dest and apply one fault patch there.
    The patch must apply cleanly: a stale patch fails its test."""
    dest.mkdir(parents=True, exist_ok=True)
    shutil.copytree(REPO / "ifnano", dest / "ifnano",
                    ignore=shutil.ignore_patterns("__pycache__"))
    head = patch.read_text().splitlines()[:3]
    assert any("deliberate test bug" in line.lower() for line in head), \
        f"{patch.name}: first lines must say it is a deliberate test bug"
    subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(Path(patch).resolve())],
                   cwd=dest, check=True, capture_output=True, text=True)
    return dest


def record_fault(key: str, caught: bool, check: str, detail: str = "") -> None:
    """Write one fault's outcome to build/check/faults.json (read by the
    unmet list). A fault absent from the file counts as not caught."""
    import json
    from ifnano import spec
    # Only the inventory's faults and checks: a misnamed record would make
    # the unmet list unable to judge, far from the test that wrote it.
    assert key in {i.key for i in spec.FAULTS}, f"{key} is not a fault of the inventory"
    assert check in spec.INVENTORY_BY_KEY[key].checks, f"{key}: check {check!r} cannot catch it"
    CHECK.mkdir(parents=True, exist_ok=True)
    path = CHECK / "faults.json"
    doc = json.loads(path.read_text()) if path.is_file() else {}
    doc[key] = {"caught": bool(caught), "check": check, "detail": detail}
    path.write_text(json.dumps(doc, indent=1) + "\n")


def record_evidence(key: str, done: bool, detail: str) -> None:
    """Write what a test showed for an item that only evidence can show
    (e.g. "a missing extractor fails the run") to build/check/evidence.json,
    read by the unmet list (--evidence). A figures-file claim of such an
    item counts for nothing; an item absent from this file is not shown.
    `detail` says what was run and what it showed."""
    import json
    from ifnano import spec
    assert key in {i.key for i in spec.EVIDENCE_ITEMS}, \
        f"{key} is not an item of the inventory shown by evidence"
    assert isinstance(done, bool) and detail.strip(), (done, detail)
    CHECK.mkdir(parents=True, exist_ok=True)
    path = CHECK / "evidence.json"
    doc = json.loads(path.read_text()) if path.is_file() else {}
    doc[key] = {"done": done, "detail": detail}
    path.write_text(json.dumps(doc, indent=1) + "\n")
