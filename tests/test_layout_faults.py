"""The ptat_ref layout through the real sign-off gates, and the layout
faults that each gate must catch.

The clean layout must pass DRC (the kit's full deck, --no_density), LVS
(+ netlist reader, port order, fingers) and the guard-ring check, and kpex
(klayout-pex, through ifnano.extract) must give back every device, each on
the nets the device table names, and its capacitance on each clock phase
line is read (extract.phase_capacitance) and compared with kpex's own CSV (the ports and ptat_ref.LABELLED_NETS are
labelled and keep their names; the nets left unlabelled, inside the error
amplifier, are matched as one-to-one renamings: test_layout_params.
devices_on_table_nets).

A fault is caught only when the check it names ran to its end and failed
for the fault's reason (gate.Result.caught_by); a crash, a time-out, a
truncated or contradictory log is not a catch, and fails the test.

Fault patches (tests/faults/layout_*.patch) are applied to a copy of the
sources, whose layout is then built and checked:
  c1_short       C1 plates shorted               -> LVS: deck_mismatch
  cmim_spacing   two cmim units too close         -> DRC: drc_rule:MIM.b
  ring_broken    guard ring opened (a C shape)    -> ring check: ring_open
                 (DRC and LVS run on the same copy and pass: blind to it)
  w_one_grid     M1 drawn 5 nm wider              -> LVS: deck_mismatch
  net_open       the vr route left out            -> LVS: deck_mismatch
Damaged copies of the clean layout, written by the scripts in
tests/cases/signoff_gds/, must be refused by all three gates (drc, lvs,
ring) with the term named in GDS_CASES; a wrapper top cell that takes the
design's name passes the design check, and DRC finds its sliver. One more
script of that folder, no_pins.py, deletes the pin shapes: the three gates
do not read pins, and the extraction's port check
(extract.port_pin_problems) must name every port.
Damaged copies of the LVS netlist (tests/cases/signoff/netlist_*.cdl): one
device's w just past KLayout's default relative tolerance (1e-6) fails,
just inside passes; two ports swapped fails on the port order while the
kit's deck alone says match; the netlist upper-cased passes; a netlist
without .ENDS and one with a trailing line that is not SPICE fail (the
deck says match on both); M2's finger count one less or one more fails
(fingers; the kit's deck drops ng). The netlist cases added by the gate
review (a device after .ENDS, an instance name twice, a parameter twice, a
comment inside a continuation, parameters on the .subckt line, a device
without w) are judged in tests/test_signoff.py.

All builds and runs happen once, in parallel (at most 3 at a time), in a
module fixture, under build/check/layout_signoff/ (kept for inspection).
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from conftest import REPO, jobs, patched_copy, record_fault
from ifnano import extract, gate, kit, ptat_ref, signoff
from ifnano.layout_ptat_ref import build_layout
from test_layout_params import devices_on_table_nets
from test_signoff import DESIGN_FINGERS, nm

FAULTS = REPO / "tests" / "faults"
CASES = REPO / "tests" / "cases" / "signoff"
GDS_SCRIPTS = REPO / "tests" / "cases" / "signoff_gds"
RUNS = REPO / "build" / "check" / "layout_signoff"     # copies, GDS, DRC/LVS runs
LAYOUT_FAULTS = ("c1_short", "cmim_spacing", "ring_broken", "w_one_grid", "net_open")
NETLIST_CASES = ("w_past", "w_inside", "ports_swapped", "upper", "no_ends", "trailing_line",
                 "m2_ng7", "m2_ng9")
# damaged copies of the clean layout: (script, arguments, term every gate must fail on)
GDS_CASES = {
    "wrapper_sliver": ("wrapper_sliver.py", [], "top_cell"),
    "wrapper_sliver_inside": ("wrapper_sliver.py", ["inside=1"], "top_cell"),
    "second_top_short": ("second_top_short.py", [], "second_top_cell"),
    "emptied": ("emptied.py", [], "no_devices"),
    "renamed_upper": ("renamed.py", [], "top_cell"),
    "no_cells": ("no_cells.py", [], "top_cell"),
    "extra_gate": ("device_count.py", ["change=extra_gate"], "device_count"),
    "missing_mim": ("device_count.py", ["change=missing_mim"], "device_count"),
}
WORKERS = max(1, min(3, jobs()))   # klayout jobs at once (the CPUs this process may use)

sys.path.insert(0, str(CASES))
import make_netlists  # noqa: E402  (tests/cases/signoff/make_netlists.py)


def netlist_case(name: str) -> Path:
    return make_netlists.path(name)


def build_in(copy: Path, params: Path, gds: Path) -> Path:
    """Build the layout with the (patched) sources in `copy`."""
    proc = subprocess.run([sys.executable, "-m", "ifnano.layout_ptat_ref",
                           "--params-json", str(params), "--gds", str(gds)],
                          cwd=copy, capture_output=True, text=True, timeout=600)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return gds


def damage(script: str, args: list[str], clean: Path, out: Path) -> Path:
    """Write a damaged copy of the clean layout with a case script."""
    proc = subprocess.run([sys.executable, str(GDS_SCRIPTS / script), str(clean), str(out), *args],
                          cwd=GDS_SCRIPTS, capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0 and out.is_file(), proc.stdout + proc.stderr
    return out


class Crash:
    """A job that raised: kept as the job's outcome, so that its test fails
    with the traceback (never a catch), while the other jobs still run."""

    def __init__(self, exc: BaseException):
        self.text = "".join(traceback.format_exception(exc))

    def __str__(self):
        return f"crashed:\n{self.text}"


def guarded(fn, *a, **k):
    try:
        return fn(*a, **k)
    except Exception as exc:   # recorded as the job's outcome: its test fails on it
        return Crash(exc)


def decided(res) -> gate.Result:
    """The job's Result, failing the test on a crash or an undecided run."""
    assert isinstance(res, gate.Result), str(res)
    assert res.complete, f"not run to its end: {res}"
    return res


@pytest.fixture(scope="module")
def runs():
    assert os.environ.get(kit.PYTHON_EXE_ENV), f"${kit.PYTHON_EXE_ENV} must be set"
    root = RUNS
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    params = root / "params.json"
    cdl = root / "ptat_ref.cdl"
    subprocess.run([sys.executable, "-m", "ifnano.ptat_ref", "--lvs", str(cdl),
                    "--params-json", str(params)], cwd=REPO, check=True)
    nets = {"netlist": cdl, **{n: netlist_case(n) for n in NETLIST_CASES}}
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {"clean": pool.submit(build_layout, params, root / "clean" / "ptat_ref.gds")}
        for f in LAYOUT_FAULTS:
            copy = patched_copy(FAULTS / f"layout_{f}.patch", root / f"copy_{f}")
            jobs[f] = pool.submit(build_in, copy, params, root / f / "ptat_ref.gds")
        gds = {k: j.result() for k, j in jobs.items()}
        for name, (script, args, _) in GDS_CASES.items():
            gds[name] = damage(script, args, gds["clean"], root / "gds_cases" / f"{name}.gds")
        gds["wrapper_named_design"] = damage("wrapper_named_design.py", [], gds["clean"],
                                             root / "gds_cases" / "wrapper_named_design.gds")
        gds["no_pins"] = damage("no_pins.py", [], gds["clean"], root / "gds_cases" / "no_pins.gds")

        def drc(name):
            return guarded(signoff.run_drc, gds[name], root / name / "drc")

        def lvs(name, netlist="netlist"):
            tag = name if netlist == "netlist" else f"{name}_{netlist}"
            return guarded(signoff.run_lvs, gds[name], nets[netlist], root / tag / "lvs")

        def pex(name):
            # an extraction that cannot run or loses a device is a result
            # (an ExtractError) that the test reports, not a fixture crash
            try:
                expect = extract.expected_from_lvs_netlist(cdl.read_text(), ptat_ref.CELL)
                return extract.run_extraction(gds[name], ptat_ref.CELL, root / name / "pex",
                                              ptat_ref.PORTS, expect_devices=expect,
                                              internal=ptat_ref.LABELLED_NETS)
            except extract.ExtractError as exc:
                return exc

        # the DRC runs first (the longest); clean and cmim_spacing run at the
        # same time, each in its own folder (their verdicts must be their own)
        futs = {f"drc_{n}": pool.submit(drc, n)
                for n in ("clean", "cmim_spacing", "ring_broken", "wrapper_named_design")}
        futs.update({f"lvs_{n}": pool.submit(lvs, n)
                     for n in ("clean", "c1_short", "w_one_grid", "net_open", "ring_broken")})
        futs.update({f"lvs_{n}": pool.submit(lvs, "clean", n) for n in NETLIST_CASES})
        futs["pex_clean"] = pool.submit(pex, "clean")
        futs["pex_no_pins"] = pool.submit(pex, "no_pins")
        # the refused copies: no deck runs, so these are quick
        for name in GDS_CASES:
            futs[f"drc_{name}"] = pool.submit(drc, name)
            futs[f"lvs_{name}"] = pool.submit(lvs, name)
        out = {k: f.result() for k, f in futs.items()}
    for name in ("clean", "ring_broken", "wrapper_named_design", *GDS_CASES):
        out[f"ring_{name}"] = guarded(signoff.check_ring, gds[name])
    out["gds"] = gds
    out["nets"] = nets
    return out


# ---------------------------------------------------------------- cases
@pytest.mark.parametrize("name", sorted(make_netlists.CASES))
def test_netlist_case_is_current(name):
    """Each damaged netlist kept as a case is today's netlist with its one
    damage (tests/cases/signoff/make_netlists.py rewrites them)."""
    assert netlist_case(name).read_text() == make_netlists.make(name), \
        f"stale case {netlist_case(name).name}: run tests/cases/signoff/make_netlists.py"


def test_damage_scripts_say_they_are_test_bugs():
    for script in sorted(GDS_SCRIPTS.glob("*.py")):
        if script.name.startswith("_"):
            continue
        head = script.read_text().splitlines()[:2]
        assert any("deliberate test bug" in ln.lower() for ln in head), script.name


# ---------------------------------------------------------------- clean
def test_clean_drc(runs):
    res = decided(runs["drc_clean"])
    assert res.ok, str(res)
    assert res.details["markers"] == 0


def test_clean_lvs(runs):
    res = decided(runs["lvs_clean"])
    assert res.ok, str(res)
    assert res.details["deck_match"] is True and res.details["ports_ok"] and res.details["fingers_ok"]


def test_clean_ring(runs):
    res = decided(runs["ring_clean"])
    assert res.ok, str(res)
    assert res.details["gates_inside"] == 4


def test_clean_design_check(runs):
    res = signoff.check_design(runs["gds"]["clean"], netlist=runs["nets"]["netlist"])
    assert res.ok and res.details["top_cells"] == [ptat_ref.CELL], str(res)
    assert signoff.check_design(runs["gds"]["clean"]).ok          # the default design's table


def test_clean_layout_fingers_are_the_design(runs):
    """The layout's gates and MIMs, read from its geometry, against the
    design's devices written out in test_signoff.DESIGN_FINGERS."""
    ly = db.Layout()
    ly.read(str(runs["gds"]["clean"]))
    assert signoff.layout_fingers(ly, ly.cell(ptat_ref.CELL)) == nm(DESIGN_FINGERS)


def test_clean_labels_and_area(runs):
    ly = db.Layout()
    ly.read(str(runs["gds"]["clean"]))
    top = ly.cell(ptat_ref.CELL)
    assert top is not None and top.is_top()
    found = {}
    for name, (layer, dt) in kit.LABEL_LAYERS.items():
        li = ly.find_layer(layer, dt)
        if li is None:
            continue
        for sh in top.shapes(li).each():           # top-cell labels
            if sh.is_text():
                found.setdefault(sh.text_string, []).append(name)
    for net in ptat_ref.PORTS + ptat_ref.LABELLED_NETS:
        assert net in found, f"no label for {net}"
    assert found["vc"] == ["TopMetal1"]
    box = top.dbbox()
    assert box.width() * box.height() <= 0.03e6      # um^2; the stretch row


def test_clean_mim_bottom_plate_alone(runs):
    """No Metal5 but the cmim PCell's own plate lies over a MIM: kpex's deck
    (deep mode) drops a cap_cmim whose MIM has a second Metal5 shape."""
    ly = db.Layout()
    ly.read(str(runs["gds"]["clean"]))
    top = ly.cell(ptat_ref.CELL)
    m5, mim = ly.find_layer(*kit.DRAW_LAYERS["Metal5"]), ly.find_layer(*kit.DRAW_LAYERS["MIM"])
    assert m5 is not None and mim is not None
    mims = db.Region(top.begin_shapes_rec(mim))
    assert not mims.is_empty()
    for inst in top.each_inst():
        if inst.cell.shapes(mim).is_empty():
            continue
        inst_mim = db.Region(inst.cell.begin_shapes_rec(mim)).transformed(inst.cplx_trans)
        own = db.Region(inst.cell.begin_shapes_rec(m5)).transformed(inst.cplx_trans)
        others = db.Region(top.begin_shapes_rec(m5)) - own
        assert (others & inst_mim).is_empty(), f"extra Metal5 over the MIM of {inst}"


def test_clean_extraction_keeps_devices(runs):
    res = runs["pex_clean"]
    assert not isinstance(res, (Exception, Crash)), str(res)
    cdl = runs["nets"]["netlist"].read_text()
    assert res.summary.devices == extract.expected_from_lvs_netlist(cdl, ptat_ref.CELL)
    # each extracted device on the nets the device table names (kpex writes
    # one line per finger/copy)
    sub = extract.parse_netlist(res.netlist.read_text())[ptat_ref.CELL.lower()]
    devices_on_table_nets(sub, ptat_ref.devices(ptat_ref.PtatRefParams()))


def test_clean_extraction_drives_each_port_at_its_pin(runs):
    """The clean layout's ports have pins under their labels, and kpex's
    unreduced R/C netlist joins each port's node to that pin's metal."""
    res = runs["pex_clean"]
    assert not isinstance(res, (Exception, Crash)), str(res)
    gds = runs["gds"]["clean"]
    assert set(extract.pin_layers(gds, ptat_ref.CELL, ptat_ref.PORTS)) == set(ptat_ref.PORTS)
    assert extract.port_pin_problems(gds, ptat_ref.CELL, ptat_ref.PORTS, res.unreduced) == []


def test_layout_without_pins_is_refused_by_the_port_check(runs):
    """The clean layout with its pin shapes deleted (tests/cases/signoff_gds/
    no_pins.py) extracts (kpex keeps every device) but its ports sit at
    their nets' own nodes: the port check names each port twice over, on
    the GDS (no pin) and, with the clean GDS's pins, on the netlist (the
    node joins a contact or another metal)."""
    res = runs["pex_no_pins"]
    assert not isinstance(res, (Exception, Crash)), str(res)
    gds = runs["gds"]
    probs = extract.port_pin_problems(gds["no_pins"], ptat_ref.CELL, ptat_ref.PORTS, res.unreduced)
    assert sorted(p.split(":")[0] for p in probs) == sorted(ptat_ref.PORTS), probs
    assert all("no pin shape" in p for p in probs), probs
    probs = extract.port_pin_problems(gds["clean"], ptat_ref.CELL, ptat_ref.PORTS, res.unreduced)
    assert probs and all("its node joins" in p for p in probs), probs
    assert "vdd" in {p.split(":")[0] for p in probs}, probs


def test_clean_phase_line_capacitance(runs):
    """The extracted capacitance on each clock phase line (every parasitic
    C with a terminal on it), against kpex's own CSV table of the same
    run read independently; written to phase_caps.json for the report."""
    import json
    from test_extract import kpex_csv_caps
    res = runs["pex_clean"]
    assert not isinstance(res, (Exception, Crash)), str(res)
    caps = extract.phase_capacitance(res.netlist, ptat_ref.CELL)
    # kpex's CSV table is written beside its unreduced R/C netlist: the
    # reduction (TICER) keeps each net's capacitance to the other nets
    csv_path = res.unreduced.with_name(res.unreduced.name.replace(".spice", ".csv"))
    ref = kpex_csv_caps(csv_path, extract.PHASE_NETS)
    full = extract.phase_capacitance(res.unreduced, ptat_ref.CELL)
    for net in extract.PHASE_NETS:
        assert caps[net] > 0
        n = res.unreduced_summary.n_caps
        assert abs(full[net] - ref[net]) <= n * 0.0005e-15, (net, full[net], ref[net])
        assert caps[net] == pytest.approx(full[net], rel=1e-3), (net, caps[net], full[net])
    (RUNS / "phase_caps.json").write_text(json.dumps(
        {"netlist": str(res.netlist), "fF": {n: round(c * 1e15, 4) for n, c in caps.items()},
         "total_fF": round(sum(caps.values()) * 1e15, 4)}, indent=1) + "\n")
    print({n: f"{c * 1e15:.3f} fF" for n, c in caps.items()})


# ---------------------------------------------------------------- layout faults
def test_fault_c1_short_fails_lvs(runs):
    res = decided(runs["lvs_c1_short"])
    caught = res.caught_by("deck_mismatch")
    record_fault("fault_c1_short", caught, "lvs", "; ".join(res.reasons))
    assert caught, str(res)


def test_fault_cmim_spacing_fails_drc(runs):
    res = decided(runs["drc_cmim_spacing"])
    caught = res.caught_by("drc_rule:MIM.b") and res.details["per_rule"]["MIM.b"] > 0
    record_fault("fault_cmim_spacing", caught, "drc", "; ".join(res.reasons))
    assert caught, str(res)


def test_fault_ring_broken_fails_ring_check(runs):
    res = decided(runs["ring_ring_broken"])
    caught = res.caught_by("ring_open")
    record_fault("fault_guard_ring", caught, "ring", "; ".join(res.reasons))
    assert caught, str(res)


def test_fault_ring_broken_drc_and_lvs_are_blind(runs):
    """DRC and LVS ran on the ring_broken copy to their ends and passed it:
    the broken ring is seen by the ring check alone."""
    drc, lvs = decided(runs["drc_ring_broken"]), decided(runs["lvs_ring_broken"])
    assert drc.ok and drc.details["markers"] == 0, f"DRC on the broken ring: {drc}"
    assert lvs.ok and lvs.details["deck_match"] is True, f"LVS on the broken ring: {lvs}"


def test_fault_w_one_grid_fails_lvs(runs):
    res = decided(runs["lvs_w_one_grid"])
    assert res.caught_by("deck_mismatch"), str(res)
    # one grid wider is also one finger of another width for the finger check
    assert res.caught_by("fingers"), str(res)


def test_fault_net_open_fails_lvs(runs):
    res = decided(runs["lvs_net_open"])
    caught = res.caught_by("deck_mismatch")
    record_fault("fault_net_open", caught, "lvs", "; ".join(res.reasons))
    assert caught, str(res)


def test_two_drc_runs_at_once_keep_their_own_verdicts(runs):
    """drc_clean and drc_cmim_spacing ran at the same time in folders of
    their own: each report holds its own layout's verdict."""
    clean, bad = decided(runs["drc_clean"]), decided(runs["drc_cmim_spacing"])
    assert clean.ok and bad.caught_by("drc_rule:MIM.b")
    assert Path(clean.details["report"]).parent != Path(bad.details["report"]).parent


# ---------------------------------------------------------------- damaged netlists
def test_netlist_w_tolerance(runs):
    past, inside, grid = (decided(runs[k]) for k in ("lvs_w_past", "lvs_w_inside", "lvs_w_one_grid"))
    caught = past.caught_by("deck_mismatch") and inside.ok and grid.caught_by("deck_mismatch")
    record_fault("lvs_damage_wl", caught, "lvs",
                 f"M1 w just past the tolerance: {'fail' if not past.ok else 'PASS'}; "
                 f"just inside: {'pass' if inside.ok else 'FAIL'}")
    assert past.caught_by("deck_mismatch"), f"w past the tolerance should fail: {past}"
    assert inside.ok, f"w inside the tolerance should pass: {inside}"


def test_netlist_ports_swapped_fails_lvs(runs):
    """Two ports swapped: the kit's deck alone says match; the gate fails
    on the port order."""
    res = decided(runs["lvs_ports_swapped"])
    caught = res.caught_by("ports_order")
    record_fault("lvs_damage_ports", caught, "lvs", "; ".join(res.reasons))
    assert caught, str(res)
    assert res.details["deck_match"] is True and res.details["ports_ok"] is False, str(res)
    assert res.failed == ["ports_order"], str(res)


def test_netlist_upper_case_passes(runs):
    """B9: the whole netlist upper-cased is the same SPICE: LVS passes."""
    res = decided(runs["lvs_upper"])
    assert res.ok and res.details["deck_match"] is True, str(res)


@pytest.mark.parametrize("name, term", [("no_ends", "netlist_unclosed"),
                                        ("trailing_line", "netlist_syntax"),
                                        ("trailing_line", "netlist_warning")])
def test_netlist_not_closed_or_not_spice_fails_lvs(runs, name, term):
    """B7: the kit's deck says match on both; the gate fails them."""
    res = decided(runs[f"lvs_{name}"])
    assert res.caught_by(term), str(res)
    assert res.details["deck_match"] is True, str(res)


@pytest.mark.parametrize("name", ["m2_ng7", "m2_ng9"])
def test_netlist_finger_count_fails_lvs(runs, name):
    """B8: M2's finger count one less and one more (w kept) fails LVS on the
    finger check, and the file is refused before the deck (device count)."""
    res = decided(runs[f"lvs_{name}"])
    assert res.caught_by("fingers") and res.caught_by("device_count"), str(res)
    assert res.details["fingers_ok"] is False and res.details["deck_match"] is None


# ---------------------------------------------------------------- damaged layouts
@pytest.mark.parametrize("gate_name", ["drc", "lvs", "ring"])
@pytest.mark.parametrize("name", sorted(GDS_CASES))
def test_damaged_layout_refused_by_every_gate(runs, name, gate_name):
    """B6: each gate refuses a file that is not the design, on its term,
    without the kit's deck (it would look at the named cell only)."""
    term = GDS_CASES[name][2]
    res = decided(runs[f"{gate_name}_{name}"])
    assert res.caught_by(term), str(res)
    if gate_name == "drc":
        assert res.details["markers"] is None and "command" not in res.details
    if gate_name == "lvs":
        assert res.details["deck_match"] is None and "command" not in res.details


def test_damaged_layout_cli_and_make(runs):
    """The same refusals through `make drc|lvs|ring` on one of them."""
    gds = runs["gds"]["wrapper_sliver"]
    for target, extra in (("drc", []), ("ring", []), ("lvs", [f"NETLIST={runs['nets']['netlist']}"])):
        proc = subprocess.run(["make", "-s", target, f"GDS={gds}", *extra], cwd=REPO,
                              capture_output=True, text=True, timeout=300)
        assert proc.returncode != 0 and "top_cell" in proc.stdout, (target, proc.stdout + proc.stderr)


def test_wrapper_named_as_design_is_judged_whole(runs):
    """The other side of the top-cell check: one top cell with the design's
    name, holding the design and a 0.1 um Metal1 sliver: the design check
    passes, and the kit's DRC, run on that whole cell, finds the sliver."""
    assert signoff.check_design(runs["gds"]["wrapper_named_design"]).ok
    res = decided(runs["drc_wrapper_named_design"])
    assert res.caught_by("drc_rule:M1.a"), str(res)
    assert decided(runs["ring_wrapper_named_design"]).ok
