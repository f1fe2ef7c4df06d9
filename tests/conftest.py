"""Shared fixtures: one run of the main flow into build/check, copies of
the repository for fault patches, and the records the unmet list reads
(build/check/faults.json, build/check/evidence.json)."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import pytest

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


@pytest.fixture(scope="session")
def flow_result():
    """The main job on the default design, run once for the whole session."""
    from ifnano import flow
    return flow.run(CHECK, jobs=jobs(), command="make check (tests/conftest.py: flow.run into build/check)")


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
