"""The ptat_core layout through the real sign-off gates, and the layout
faults that each gate must catch.

The clean layout must pass DRC (the kit's full deck, --no_density), LVS
(+ port order) and the guard-ring check, and kpex (klayout-pex, through
ifnano.extract) must give back every device, each on the nets the device
table names (every net is labelled, so the extracted names can be compared). Fault patches (tests/faults/
layout_*.patch) are applied to a copy of the sources, whose layout is then
built and checked:
  c1_short       C1 plates shorted               -> LVS fails
  cmim_spacing   two cmim units too close (MIM.b) -> DRC fails
  ring_broken    guard ring opened (a C shape)   -> ring check fails
                 (and LVS, blind to it, still passes)
  w_one_grid     M1 drawn 5 nm wider             -> LVS fails
  net_open       the vr route left out           -> LVS fails
Damaged copies of the LVS netlist: one device's w just past KLayout's
default relative tolerance (1e-6) fails, just inside passes; two ports
swapped in the .subckt line fails `lvs` (through the port-order check).

All builds and runs happen once, in parallel, in a module fixture, under
build/check/layout_signoff/ (kept for inspection).
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from collections import Counter

import klayout.db as db
import pytest

from conftest import REPO, patched_copy, record_fault
from ifnano import extract, kit, ptat_core, signoff
from ifnano.layout_ptat_core import build_layout

FAULTS = REPO / "tests" / "faults"
RUNS = REPO / "build" / "check" / "layout_signoff"     # copies, GDS, DRC/LVS runs
LAYOUT_FAULTS = ("c1_short", "cmim_spacing", "ring_broken", "w_one_grid", "net_open")
W0 = ptat_core.PtatCoreParams().wn          # M1's w in um (4u)
W_PAST = W0 * (1 + 3e-6)                    # past the 1e-6 relative tolerance
W_INSIDE = W0 * (1 + 0.3e-6)                # inside it


def damaged_netlist(src: Path, out: Path, w_um: float | None = None,
                    swap: tuple[str, str] | None = None) -> Path:
    lines = src.read_text().splitlines()
    for i, line in enumerate(lines):
        tok = line.split()
        if w_um is not None and tok and tok[0] == "M1":
            lines[i] = " ".join(f"w={w_um:.10g}u" if t.startswith("w=") else t for t in tok)
        if swap and tok and tok[0].lower() == ".subckt":
            a, b = tok.index(swap[0]), tok.index(swap[1])
            tok[a], tok[b] = tok[b], tok[a]
            lines[i] = " ".join(tok)
    out.write_text("\n".join(lines) + "\n")
    return out


def build_in(copy: Path, params: Path, gds: Path) -> Path:
    """Build the layout with the (patched) sources in `copy`."""
    proc = subprocess.run([sys.executable, "-m", "ifnano.layout_ptat_core",
                           "--params-json", str(params), "--gds", str(gds)],
                          cwd=copy, capture_output=True, text=True, timeout=600)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return gds


@pytest.fixture(scope="module")
def runs():
    assert os.environ.get(kit.PYTHON_EXE_ENV), f"${kit.PYTHON_EXE_ENV} must be set"
    root = RUNS
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    params = root / "params.json"
    cdl = root / "ptat_core.cdl"
    subprocess.run([sys.executable, "-m", "ifnano.ptat_core", "--lvs", str(cdl),
                    "--params-json", str(params)], cwd=REPO, check=True)
    nets = {
        "netlist": cdl,
        "w_past": damaged_netlist(cdl, root / "w_past.cdl", w_um=W_PAST),
        "w_inside": damaged_netlist(cdl, root / "w_inside.cdl", w_um=W_INSIDE),
        "ports_swapped": damaged_netlist(cdl, root / "ports_swapped.cdl", swap=("phi1", "phi1b")),
    }
    workers = max(2, min(6, os.cpu_count() or 2))
    with ThreadPoolExecutor(workers) as pool:
        jobs = {"clean": pool.submit(build_layout, params, root / "clean" / "ptat_core.gds")}
        for f in LAYOUT_FAULTS:
            copy = patched_copy(FAULTS / f"layout_{f}.patch", root / f"copy_{f}")
            jobs[f] = pool.submit(build_in, copy, params, root / f / "ptat_core.gds")
        gds = {k: j.result() for k, j in jobs.items()}

        def drc(name):
            return signoff.run_drc(gds[name], root / name / "drc")

        def lvs(name, netlist="netlist"):
            tag = name if netlist == "netlist" else f"{name}_{netlist}"
            return signoff.run_lvs(gds[name], nets[netlist], root / tag / "lvs")

        def pex(name):
            # an extraction that cannot run or loses a device is a result
            # (an ExtractError) that the test reports, not a fixture crash
            try:
                expect = extract.expected_from_lvs_netlist(cdl.read_text(), ptat_core.CELL)
                return extract.run_extraction(gds[name], ptat_core.CELL, root / name / "pex",
                                              ptat_core.PORTS, expect_devices=expect,
                                              internal=ptat_core.LABELLED_NETS)
            except extract.ExtractError as exc:
                return exc

        futs = {
            "drc_clean": pool.submit(drc, "clean"),
            "drc_cmim_spacing": pool.submit(drc, "cmim_spacing"),
            "lvs_clean": pool.submit(lvs, "clean"),
            "lvs_c1_short": pool.submit(lvs, "c1_short"),
            "lvs_w_one_grid": pool.submit(lvs, "w_one_grid"),
            "lvs_net_open": pool.submit(lvs, "net_open"),
            "lvs_ring_broken": pool.submit(lvs, "ring_broken"),
            "lvs_w_past": pool.submit(lvs, "clean", "w_past"),
            "lvs_w_inside": pool.submit(lvs, "clean", "w_inside"),
            "lvs_ports_swapped": pool.submit(lvs, "clean", "ports_swapped"),
            "pex_clean": pool.submit(pex, "clean"),
        }
        out = {k: f.result() for k, f in futs.items()}
    for name in ("clean", "ring_broken"):
        out[f"ring_{name}"] = signoff.check_ring(gds[name])
    out["gds"] = gds
    out["nets"] = nets
    return out


# ---------------------------------------------------------------- clean
def test_clean_drc(runs):
    res = runs["drc_clean"]
    assert res.ok, str(res)
    assert res.details["markers"] == 0


def test_clean_lvs(runs):
    res = runs["lvs_clean"]
    assert res.ok, str(res)


def test_clean_ring(runs):
    res = runs["ring_clean"]
    assert res.ok, str(res)
    assert res.details["gates_inside"] == 4


def test_clean_labels_and_area(runs):
    ly = db.Layout()
    ly.read(str(runs["gds"]["clean"]))
    top = ly.cell(ptat_core.CELL)
    assert top is not None and top.is_top()
    found = {}
    for name, (layer, dt) in kit.LABEL_LAYERS.items():
        li = ly.find_layer(layer, dt)
        if li is None:
            continue
        for sh in top.shapes(li).each():           # top-cell labels
            if sh.is_text():
                found.setdefault(sh.text_string, []).append(name)
    for net in ptat_core.PORTS + ptat_core.LABELLED_NETS:
        assert net in found, f"no label for {net}"
    assert found["vc"] == ["TopMetal1"]
    box = top.dbbox()
    assert box.width() * box.height() <= 0.03e6      # um^2; the stretch row


def test_clean_mim_bottom_plate_alone(runs):
    """No Metal5 but the cmim PCell's own plate lies over a MIM: kpex's deck
    (deep mode) drops a cap_cmim whose MIM has a second Metal5 shape."""
    ly = db.Layout()
    ly.read(str(runs["gds"]["clean"]))
    top = ly.cell(ptat_core.CELL)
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
    assert not isinstance(res, Exception), str(res)
    cdl = runs["nets"]["netlist"].read_text()
    assert res.summary.devices == extract.expected_from_lvs_netlist(cdl, ptat_core.CELL)
    # every net carries a label, so each extracted device must sit on the
    # nets the device table names (kpex writes one line per finger/copy)
    want: Counter = Counter()
    for _, kind, nets, vals in ptat_core.devices(ptat_core.PtatCoreParams()):
        n = int(vals.get("ng", 1)) * int(vals.get("m", 1))
        if "g" in nets:
            key = (kind, frozenset((nets["d"], nets["s"])), nets["g"], nets["b"])
        else:
            key = (kind, nets["p"], nets["n"])
        want[key] += n
    sub = extract.parse_netlist(res.netlist.read_text())[ptat_core.CELL.lower()]
    got: Counter = Counter()
    for dev in sub.devices:
        nodes = [x.lower() for x in dev.nodes]
        if dev.model in (kit.NMOS, kit.PMOS):
            d, g, s, b = nodes
            got[(dev.model, frozenset((d, s)), g, "vss" if b == "sub!" else b)] += 1
        elif dev.model == kit.CMIM:
            got[(dev.model, *nodes)] += 1
    assert got == want


# ---------------------------------------------------------------- layout faults
def test_fault_c1_short_fails_lvs(runs):
    res = runs["lvs_c1_short"]
    caught = not res.ok and not res.details.get("deck_match", True)
    record_fault("fault_c1_short", caught, "lvs", "; ".join(res.reasons))
    assert caught, str(res)


def test_fault_cmim_spacing_fails_drc(runs):
    res = runs["drc_cmim_spacing"]
    caught = not res.ok and res.details["per_rule"].get("MIM.b", 0) > 0
    record_fault("fault_cmim_spacing", caught, "drc", "; ".join(res.reasons))
    assert caught, str(res)


def test_fault_ring_broken_fails_ring_check(runs):
    res = runs["ring_ring_broken"]
    blind = runs["lvs_ring_broken"]
    caught = not res.ok
    record_fault("fault_guard_ring", caught, "ring", "; ".join(res.reasons))
    assert caught, str(res)
    assert blind.ok, f"LVS is expected to be blind to the ring: {blind}"


def test_fault_w_one_grid_fails_lvs(runs):
    res = runs["lvs_w_one_grid"]
    assert not res.ok and not res.details.get("deck_match", True), str(res)


def test_fault_net_open_fails_lvs(runs):
    res = runs["lvs_net_open"]
    caught = not res.ok and not res.details.get("deck_match", True)
    record_fault("fault_net_open", caught, "lvs", "; ".join(res.reasons))
    assert caught, str(res)


# ---------------------------------------------------------------- damaged netlists
def test_netlist_w_tolerance(runs):
    past, inside, grid = runs["lvs_w_past"], runs["lvs_w_inside"], runs["lvs_w_one_grid"]
    caught = (not past.ok) and inside.ok and (not grid.ok)
    record_fault("lvs_damage_wl", caught, "lvs",
                 f"M1 w={W_PAST:.10g}u: {'fail' if not past.ok else 'PASS'}; "
                 f"w={W_INSIDE:.10g}u: {'pass' if inside.ok else 'FAIL'}")
    assert not past.ok, f"w={W_PAST}u should be past the tolerance: {past}"
    assert inside.ok, f"w={W_INSIDE}u should be inside the tolerance: {inside}"


def test_netlist_ports_swapped_fails_lvs(runs):
    res = runs["lvs_ports_swapped"]
    caught = not res.ok and not res.details["ports_ok"]
    record_fault("lvs_damage_ports", caught, "lvs", "; ".join(res.reasons))
    assert caught, str(res)
