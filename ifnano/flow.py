"""The main job: the default design from sizing to extracted re-simulation.

    sizing -> Hdl21 netlists of ptat_ref (blocks 1 to 3: the reference,
    its start-up and the clock driver, fed by one external 100 kHz input) ->
    ngspice benches on the schematic at the typical corner and both
    extremes (every MOS/cap pair with --pvt) x -40/27/125 C x 2.0/3.3/3.6 V:
    steady state (with the phases' non-overlap inside the cell), start-up
    from zero state (CI: its short form at the 9 points of startup_points;
    --pvt: in full at every point), supply steps (CI: 27 C); the loop's AC
    bench; independent runs of the steady-state points (ifnano.crosscheck;
    CI: indep_points); the
    stand-alone clock-driver bench (10 ns and 1 µs input edges); the 30-run
    fixed-seed Monte Carlo at 27 C (bench_mc.CI_TEMPS) -> KLayout layout ->
    kit DRC -> kit LVS + port order -> guard-ring check -> klayout-pex R/C
    extraction (--mode RC, reduced by TICER; phase-line capacitance) ->
    steady-state bench on the extracted netlist (CI: extracted_points) and
    the start-up bench at the same points as on the schematic

It writes <out>/figures.json (every measured figure, what was built, the
sign-off verdicts) and prints a short table of figures against the
specification's limits. It exits non-zero when a sign-off gate fails or a
figure cannot be decided; a row that is measured and unmet is printed, not
a failure (the unmet list says what is missing).

Run: build/venv/bin/python -m ifnano.flow --out build/flow
"""
from __future__ import annotations

import argparse
import json
import subprocess
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import (bench, bench_ac, bench_startup, bench_steps, crosscheck, kit, measure,
               ptat_ref, sizing, targets)

REPO = Path(__file__).resolve().parent.parent

TEMPS = (-40.0, 27.0, 125.0)          # the specification's range and 27 C
SUPPLIES = (2.0, 3.3, 3.6)            # the specification's range and 3.3 V
NOM_T, NOM_V = 27.0, 3.3
# Simulated PTAT ratio I(125 C)/I(-40 C) vs the ideal-VT 398.15/233.15
# (statement of work, Proof: "The PTAT ratio is also checked against an
# ideal-VT computation"). The ideal ratio leaves out the second-order terms
# of the real cell: the weak-inversion slope factor's temperature
# dependence and the leakage of the switched nodes at 125 C, which grow
# with the supply. Measured (this flow run with the clock driver's
# own bias branch, `python -m ifnano.flow --out build/flow --jobs 6`, its
# finished runs re-measured): schematic 1.7165-1.7413 (+0.5 to +2.0 %),
# extracted 1.7336-1.7449 (+1.5 to +2.2 %, the most at mos_ff/cap_bcs,
# 3.6 V). 3 %: a gross error (a temperature or VT of the wrong scale, hot
# and cold swapped: 0.586) is far outside.
RATIO_VS_IDEAL = 0.03
IREF_VS_EQUATION = 0.10               # simulated Iref vs VT*fclk*C1*ln p
IDD_VS_BRANCHES = 0.10                # supply current vs the sum of the branches
CROSS = ("iref_vs", "ratio_vs", "idd_vs")
INDEP = "indep_"                      # gates of ifnano.crosscheck
INDEP_UNITS = {"indep_iref": "A", "indep_supply_current": "A", "indep_line_sensitivity": "/V"}


@dataclass
class FlowResult:
    out: Path
    figures: list = field(default_factory=list)
    checks: dict = field(default_factory=dict)    # gate name -> {"pass": bool, ...}
    built: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    reported: list = field(default_factory=list)  # figures no row holds
    command: str = "python -m ifnano.flow"
    fingerprint: dict = field(default_factory=dict)  # view -> design hash (ifnano.fingerprint)

    def report(self, name: str, unit: str, view: str, pt, value: float, **extra):
        self.reported.append({"name": name, "unit": unit, "view": view,
                              "corner": pt.corner.name if pt else None,
                              "temp_c": pt.temp_c if pt else None,
                              "vdd": pt.vdd if pt else None, "value": value, **extra})

    def gate(self, name: str, passed: bool, **info):
        self.checks[name] = {"pass": bool(passed), **info}

    @property
    def ok(self) -> bool:
        """No error, at least one gate and one figure, and every gate passed
        (the same verdict as `--table` on the written figures.json)."""
        return not table_problems({"run": {}, "figures": self.figures,
                                   "checks": self.checks, "errors": self.errors})


def git_commit() -> str:
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO,
                             capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=REPO, capture_output=True, text=True).stdout.strip()
        return out + ("+changes" if dirty else "")
    except (subprocess.CalledProcessError, FileNotFoundError):
        return "unknown"


def write_views(prm, out: Path) -> dict:
    out.mkdir(parents=True, exist_ok=True)
    cell = ptat_ref.CELL
    paths = {"sim": out / f"{cell}.sp", "lvs": out / f"{cell}.cdl", "params": out / "params.json"}
    with open(paths["sim"], "w") as f:
        ptat_ref.write_sim_netlist(prm, f)
    with open(paths["lvs"], "w") as f:
        ptat_ref.write_lvs_netlist(prm, f)
    paths["params"].write_text(json.dumps(ptat_ref.params_dict(prm), indent=2) + "\n")
    return paths


def grid(corners) -> list:
    return [bench.Point(c, t, v) for c in corners for t in TEMPS for v in SUPPLIES]


def schematic_points():
    """Every MOS/cap pair of the kit at every temperature and supply."""
    return grid(kit.ALL_PAIRS)


def ci_points():
    """The typical corner and both extremes at every temperature and supply."""
    return grid(kit.CORNERS)


def indep_points():
    """Where the independent runs (ifnano.crosscheck, maxstep T/1000) go
    in CI: spec.CI_INDEP_TV at the typical corner and both extremes, 18 of
    the 27; they give every
    row at each corner (the PTAT ratio at 3.6 V, the line sensitivity at
    27 °C, Iref and the supply current at 27 °C/3.3 V, the ripple at each
    point). At five times the bench's steps, all 27 took more of the 2-core
    CI run of 675ed44 than the schematic bench itself."""
    from . import spec
    return [bench.Point(c, t, v) for c in kit.CORNERS for t, v in spec.CI_INDEP_TV]


def startup_points(corners, pvt: bool = False, view: str = "schematic"):
    """Where the start-up bench runs. make pvt: the whole grid. CI (its
    short form): at each corner spec.CI_STARTUP_TV of the view (the
    schematic: the nominal point and the two opposite extremes of
    temperature and supply; the extracted view: the nominal point)."""
    from . import spec
    if pvt:
        return grid(corners)
    return [bench.Point(c, t, v) for c in corners for t, v in spec.CI_STARTUP_TV[view]]


def extracted_points(corners, pvt: bool = False):
    """Where the steady-state bench runs on the extracted view. make pvt:
    the whole grid. CI: spec.CI_EXTRACTED_TV at each corner."""
    from . import spec
    if pvt:
        return grid(corners)
    return [bench.Point(c, t, v) for c in corners for t, v in spec.CI_EXTRACTED_TV]


def step_points(corners, pvt: bool = False):
    """The supply-step bench runs 3.3 -> 2.0 -> 3.6 V; its point carries the
    starting supply. make pvt: at each corner and temperature. CI (its short
    form): at each corner at 27 °C. No row of the specification holds its
    figure (the recovery is reported), and at 150 periods a run it costs
    more than any other schematic bench: in the 2-core CI run of 675ed44
    its 9 runs took about a sixth of the flow's simulation time."""
    temps = TEMPS if pvt else (NOM_T,)
    return [bench.Point(c, t, NOM_V) for c in corners for t in temps]


def idd_branches(prm) -> float:
    """Blocks 1 and 2's supply current over Iref from the branches,
    computed from the sizes: M3, M4, M5 each carry Iref; the error
    amplifier's tail (MT, a copy of M1 scaled by (Wt/Lt)/(Wn/Ln)) is drawn
    twice from the supply, once through ML1/ML2 and once through the copies
    ML3/ML4; the start-up draws leakage only. (The clock driver's current
    is added from its own supply devices.)"""
    tail = (prm.amp.wt / prm.amp.lt) / (prm.core.wn / prm.core.ln)
    return 3.0 + 2.0 * tail


def figures_from_results(res: dict, prm, view: str, fr: FlowResult) -> None:
    """Turn bench results into row figures; a failed point is an error."""
    ok = {}
    for pt, r in res.items():
        if isinstance(r, Exception):
            fr.errors.append(f"{view} {pt.tag}: {r}")
        else:
            ok[(pt.corner, pt.temp_c, pt.vdd)] = r

    def fig(row, corner, value, temp=None, vdd=None, **extra):
        fr.figures.append({"row": row, "view": view, "corner": corner.name,
                           "temp_c": temp, "vdd": vdd, "value": value, **extra})

    # Iref and the supply current at every point (the rows take them at
    # 27 C, 3.3 V only; the per-point table prints them all).
    for pt, r in res.items():
        if not isinstance(r, Exception):
            fr.report("iref_at_point", "A", view, pt, r.iref)
            fr.report("supply_current_at_point", "A", view, pt, r.idd)

    corners = sorted({k[0] for k in ok}, key=lambda c: kit.ALL_PAIRS.index(c)
                     if c in kit.ALL_PAIRS else 99)
    for c in corners:
        r = ok.get((c, NOM_T, NOM_V))
        if r:
            fig("iref_27c_3v3", c, r.iref, NOM_T, NOM_V, meas=r.iref_meas)
            fig("supply_current", c, r.idd, NOM_T, NOM_V,
                note="blocks 1 to 3: start-up and clock driver included",
                clock_driver=r.extra.get("idd_clock"))
            # Independent computation: the paper's equation (13) with the
            # corner's C1 (the kit's cornerCAP factor of the cap corner).
            scale = kit.cap_corner_factor(c.cap.removesuffix("_mismatch"))
            eq = sizing.iref_equation(NOM_T, bench.BenchSettings().fclk,
                                      prm.core.c1 * scale, prm.core.p)
            dev = r.iref / eq - 1
            fr.gate(f"iref_vs_equation {view} {c.name}", abs(dev) <= IREF_VS_EQUATION,
                    sim=r.iref, equation=eq, deviation=dev, limit=IREF_VS_EQUATION)
            # Independent of the supply measurement: blocks 1 and 2's
            # branches from the sizes (idd_branches), each a multiple of
            # Iref, against the supply current less the clock driver's
            # share (IDD less every other supply path's channel current,
            # the bench's idd_clock_by_difference: the driver's own ids
            # read up to 8 % above its leads). The bench holds IDD against
            # the sum of every supply path (4 %), and the stand-alone
            # clock bench the driver's current against its first-order
            # charge. A driver share that was not read fails the gate.
            ic = r.extra.get("idd_clock_by_difference")
            kb = idd_branches(prm)
            k = (r.idd - ic) / r.iref if ic is not None else float("nan")
            lim = (kb * (1 - IDD_VS_BRANCHES), kb * (1 + IDD_VS_BRANCHES))
            fr.gate(f"idd_vs_branches {view} {c.name}", lim[0] <= k <= lim[1],
                    idd=r.idd, iref=r.iref, clock_driver=ic, ratio=k, branches=kb, limits=lim)
        for v in SUPPLIES:
            hot, cold = ok.get((c, 125.0, v)), ok.get((c, -40.0, v))
            if hot and cold:
                rt = measure.ratio(hot.iref, cold.iref)
                fig("ptat_ratio", c, rt, None, v, hot=hot.iref, cold=cold.iref)
                ideal = measure.ideal_ptat_ratio()
                fr.gate(f"ratio_vs_ideal_vt {view} {c.name} {v:g}V",
                        abs(rt / ideal - 1) <= RATIO_VS_IDEAL,
                        ratio=rt, ideal=ideal, limit=RATIO_VS_IDEAL)
        for t in TEMPS:
            lo, nom, hi = (ok.get((c, t, v)) for v in SUPPLIES)
            if lo and nom and hi:
                ls = measure.line_sensitivity(lo.iref, hi.iref, SUPPLIES[0], SUPPLIES[-1], nom.iref)
                fig("line_sensitivity", c, ls, t, None)
        for (cc, t, v), r in ok.items():
            if cc == c:
                fig("ripple", c, r.ripple, t, v)


def startup_figures(res: dict, view: str, fr: FlowResult) -> None:
    """The settling row from the start-up bench (from zero state, 10 µs
    ramp), and the start-up branch's steady-state currents as reported
    figures. A point that did not give a decided figure is an error; a
    reference that never started is a decided figure that fails the row,
    written as an error line too (the row's figure must be finite)."""
    for pt, r in res.items():
        if isinstance(r, Exception):
            fr.errors.append(f"{view} start-up {pt.tag}: {r}")
            continue
        if not r.started:
            fr.errors.append(f"{view} start-up {pt.tag}: the reference did not start "
                             f"(every period after {bench_startup.StartupSettings().limit_periods} "
                             f"periods below the floor): the settling row fails")
            continue
        fr.figures.append({"row": "settling", "view": view, "corner": pt.corner.name,
                           "temp_c": pt.temp_c, "vdd": pt.vdd, "value": r.settling_s,
                           "meas": r.settling_meas_s, "periods": r.periods,
                           # which run gave it: the short form's, or the full one
                           "form": r.extra.get("form", f"full ({r.extra.get('n_periods', '?')} periods)"),
                           **({"short_outcome": r.extra["short_outcome"]}
                              if "short_outcome" in r.extra else {})})
        for name, v in (("startup_branch_m10", r.i_m10), ("startup_branch_m11", r.i_m11)):
            if v is None:
                fr.errors.append(f"{view} start-up {pt.tag}: {name} not measured")
            else:
                fr.report(name, "A", view, pt, v)


def steps_figures(res: dict, view: str, fr: FlowResult) -> None:
    """The recovery after each supply step (reported; no row holds it)."""
    for pt, r in res.items():
        if isinstance(r, Exception):
            fr.errors.append(f"{view} supply steps {pt.tag}: {r}")
            continue
        prev = r.plateaus[0].vdd
        for pl in r.plateaus[1:]:
            fr.report(f"step_recovery_{prev:g}_to_{pl.vdd:g}V", "s", view, pt, pl.recovery_s,
                      meas=pl.recovery_meas_s, settled_iref=pl.iref)
            prev = pl.vdd


def ac_figures(res: dict, fr: FlowResult) -> None:
    """The loop's unity-gain frequency, phase margin and DC gain (reported;
    the bench itself compares the unity-gain frequency with the estimate
    from the operating point and fails a point that disagrees)."""
    for pt, r in res.items():
        if isinstance(r, Exception):
            fr.errors.append(f"schematic AC {pt.tag}: {r}")
            continue
        fr.report("loop_unity_gain", "Hz", "schematic", pt, r.ugf, estimate=r.ugf_est)
        fr.report("loop_phase_margin", "deg", "schematic", pt, r.phase_margin)
        fr.report("loop_dc_gain", "dB", "schematic", pt, r.dc_gain_db)


def clock_figures(res: dict, fr: FlowResult) -> bool:
    """The stand-alone clock-driver bench (ifnano.bench_clock) at every
    point and input edge: the overlap gate per run (a measured overlap
    fails it; an undecided run is an error), the driver's current against
    its first-order estimate (10 ns edges), and the reported figures: the
    driver's current for each input edge and the least non-overlap of each
    edge pair. Returns True when every run was decided and passed."""
    from . import bench_clock
    good = True
    for (pt, edge), r in res.items():
        tag = f"{pt.tag} edge {edge:g}s"
        if isinstance(r, Exception):
            fr.errors.append(f"clock driver {tag}: {r}")
            good = False
            continue
        fr.gate(f"clock_overlap {tag}", r.verdict.passed, reason=r.verdict.reason,
                least_s=r.phases.least.value)
        good &= bool(r.verdict.passed)
        name = "clock_driver_current_10ns_edge" if edge < 100e-9 else "clock_driver_current_1us_edge"
        fr.report(name, "A", "schematic", pt, r.idd, meas=r.idd_meas, t_edge=edge)
        for pair in ("1>2", "2>1"):
            e = r.phases.least_of(pair)
            fr.report(f"clock_nonoverlap_{pair.replace('>', '_to_')}", "s", "schematic", pt,
                      e.value, t_edge=edge, signals=f"{e.outgoing}->{e.incoming}")
        # The first-order estimate is made for the 10 ns runs: one that has
        # neither an estimate nor an error is a failed gate too.
        if edge == bench_clock.EDGES[0] or r.first_order is not None or r.first_order_error is not None:
            est = r.first_order.current if r.first_order is not None else float("nan")
            ok = r.first_order is not None and bench_clock.first_order_agrees(r.idd, est)
            fr.gate(f"clock_current_vs_first_order {tag}", ok, sim=r.idd, estimate=est,
                    band=list(bench_clock.FIRST_ORDER_BAND),
                    error=r.first_order_error or ("no estimate made" if r.first_order is None else None))
            good &= ok
    for line in bench_clock.summary_lines(res):
        print(f"clock driver: {line}", flush=True)
    return good and bool(res)


def indep_gates(ind: dict, view: str, fr: FlowResult, points=None) -> None:
    """Hold the view's figures against the independent runs
    (ifnano.crosscheck) at the points they were planned at (indep_points;
    None: every point of the flow's figures): one gate per row and corner.
    A row's inventory key is built only when its gates ran and passed at
    every corner."""
    for pt, r in ind.items():
        if isinstance(r, Exception):
            fr.errors.append(f"{view} {pt.tag} (independent run): {r}")
    verdicts = crosscheck.compare(fr.figures, crosscheck.figures(ind), view, points=points)
    for v in verdicts:
        fr.gate(v.name, v.ok, **v.info)
    for row, key in crosscheck.BUILT_KEYS.items():
        mine = [v for v in verdicts if v.row == row]
        if mine and len(mine) == len(kit.CORNERS) and all(v.ok for v in mine):
            fr.built.append(key)


def core_area_gate(fr: FlowResult, gds: Path, cell: str, area: float, box) -> None:
    """The core area a second way: the box around every shape of the cell,
    shape by shape, against the flow's Cell.dbbox() area, within one
    drawing grid per edge."""
    try:
        grid = float(json.loads(kit.tech_rules_json().read_text())["drc_rules"]["grid"])
        ok, info = crosscheck.compare_area(area, box, crosscheck.shapes_box_um(gds, cell), grid)
    except Exception as e:  # a crash is a failed gate, never a skip
        fr.gate(crosscheck.AREA_GATE, False, detail=f"{type(e).__name__}: {e}")
        return
    fr.gate(crosscheck.AREA_GATE, ok, **info)
    if ok:
        fr.built.append(crosscheck.AREA_KEY)


def cell_area_m2(gds: Path, cell: str) -> float:
    """Bounding-box area of the cell in m^2 (klayout.db)."""
    x0, y0, x1, y1 = cell_box_um(gds, cell)
    return (x1 - x0) * (y1 - y0) * 1e-12


def cell_box_um(gds: Path, cell: str) -> tuple:
    """The cell's bounding box (Cell.dbbox()) in µm: left, bottom, right, top."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    box = top.dbbox()
    if box.empty() or box.area() <= 0:
        raise ValueError(f"{gds}: cell {cell} is empty")
    return (box.left, box.bottom, box.right, box.top)


def layout_and_signoff(paths: dict, out: Path, fr: FlowResult, prm=None) -> Path | None:
    """Layout, DRC, LVS (+ port order), ring check, extraction. Returns the
    extracted netlist, or None when a step could not run (recorded)."""
    from . import signoff, layout_ptat_ref, extract, ptat_ref

    cell = ptat_ref.CELL
    gds = out / f"{cell}.gds"
    try:
        layout_ptat_ref.build_layout(paths["params"], gds)
    except Exception as e:  # a crash is a failed gate, never a skip
        fr.gate("layout", False, detail=f"{type(e).__name__}: {e}")
        return None
    fr.gate("layout", gds.is_file() and gds.stat().st_size > 0, gds=str(gds))
    try:
        box = cell_box_um(gds, cell)
        area = (box[2] - box[0]) * (box[3] - box[1]) * 1e-12
        fr.figures.append({"row": "core_area", "view": "layout", "corner": None,
                           "temp_c": None, "vdd": None, "value": area, "box_um": list(box),
                           "note": "ptat_ref: blocks 1 to 3 (core, CA, error amplifier, ripple "
                                   "filter, start-up, clock driver) in one cell"})
    except Exception as e:
        fr.errors.append(f"core area: {e}")
    else:
        core_area_gate(fr, gds, cell, area, box)

    passed = {
        "drc": lambda r: f"{r.details.get('markers')} errors (kit's full deck with its extra "
                         f"rules, density off on a cell)",
        "lvs": lambda r: "netlists match (kit deck, deep mode, strict ports); "
                         ".subckt port order matches the declared pins",
        "ring": lambda r: f"one closed p+ ring around the switched node vc, "
                          f"{r.details.get('gates_inside')} gates inside",
    }

    def step(name, fn):
        try:
            r = fn()
            # A gate that did not run to its end is undecided: a failure,
            # recorded as such, never a pass.
            fr.gate(name, r.ok, detail=passed[name](r) if r.ok else
                    ("UNDECIDED: " if not r.complete else "") + "; ".join(r.reasons),
                    failed=list(r.failed), complete=bool(r.complete))
            return r
        except Exception as e:
            fr.gate(name, False, detail=f"{type(e).__name__}: {e}")
            return None

    with ThreadPoolExecutor(max_workers=3) as ex:
        # Every gate first checks that the file holds this design: one top
        # cell, named as the design, with the devices of its LVS netlist.
        f_drc = ex.submit(step, "drc", lambda: signoff.run_drc(gds, out / "drc", cell,
                                                               netlist=paths["lvs"]))
        f_lvs = ex.submit(step, "lvs", lambda: signoff.run_lvs(gds, paths["lvs"], out / "lvs", cell))
        f_ring = ex.submit(step, "ring", lambda: signoff.check_ring(gds, cell, netlist=paths["lvs"],
                                                                    params=prm))
        f_drc.result(), f_lvs.result(), f_ring.result()
    # Inventory items this cell's layout gives, only where its gate passed.
    # The cell holds every device of blocks 1 to 3 (the LVS netlist is
    # written from the device tables of all six blocks of ptat_ref): drawn
    # and matching that netlist, it is the layout of blocks 1 to 3 as one
    # cell (work item 6; spec.CELL_GATES).
    for gate, item in (("drc", "drc_clean"), ("lvs", "lvs_clean"), ("ring", "layout_guard_ring")):
        if fr.checks.get(gate, {}).get("pass"):
            fr.built.append(item)
    if all(fr.checks.get(g, {}).get("pass") for g in ("layout", "lvs")):
        fr.built.append("layout_blocks_1_3")
    try:
        # Every device of the LVS netlist must come back (kpex can drop a
        # cmim and still exit 0); labelled internal nets stay local nodes.
        expect = extract.expected_from_lvs_netlist(paths["lvs"].read_text(), cell)
        ext = extract.extract(gds, cell, out / "pex", ports=ptat_ref.PORTS,
                              expect_devices=expect, internal=ptat_ref.LABELLED_NETS)
        sm = json.loads((out / "pex" / f"{cell}_ext.json").read_text())
        devs = ", ".join(f"{k} x{v}" for k, v in sorted(sm["devices"].items()))
        un = sm["unreduced"]
        # Each port of the R/C network at its pin (where the bench's sources
        # connect); a port left at its net's own node fails the extraction.
        probs = extract.port_pin_problems(gds, cell, ptat_ref.PORTS, Path(un["netlist"]))
        if probs:
            raise extract.ExtractError("ports not at their pins: " + "; ".join(probs))
        pins = extract.pin_layers(gds, cell, ptat_ref.PORTS)
        fr.gate("extraction", True, netlist=str(ext), mode=sm["mode"],
                n_resistors=sm["n_resistors"], n_caps=sm["n_caps"],
                detail=f"klayout-pex 2.5D, R/C (--mode {sm['mode']}, {sm['reduce']}); ports at "
                       "their pins (" + ", ".join(f"{p} {pins[p]}" for p in ptat_ref.PORTS)
                       + f"); {devs}; "
                       f"{sm['n_resistors']} parasitic resistors, {sm['n_caps']} caps "
                       f"({(sm['c_total_F'] - sm['c_same_net_F']) * 1e15:.1f} fF between "
                       f"nets); before the reduction {un['n_resistors']} resistors, "
                       f"{un['n_caps']} caps")
        # The extracted capacitance of each phase line (every parasitic C
        # with a terminal on it): each fF costs the clock driver about
        # C·VDD·fclk. A line that cannot be read is an error, never a zero.
        try:
            for net, c in extract.phase_capacitance(Path(sm["netlist"]), cell).items():
                fr.report(f"phase_line_capacitance_{net}", "F", "extracted", None, c)
        except Exception as e:
            fr.errors.append(f"phase-line capacitance: {type(e).__name__}: {e}")
        # "extractor_missing_fails" is recorded by the test that removes the
        # extractor, not here: an extraction that ran says nothing of it.
        fr.built.append("extraction")
        return ext
    except Exception as e:
        fr.gate("extraction", False, detail=f"{type(e).__name__}: {e}")
        return None


def run(out: Path, jobs: int = 4, prm=None, with_layout: bool = True,
        command: str | None = None, pvt: bool = False, mc: bool = True) -> FlowResult:
    """The main job. CI (pvt=False) runs the benches of both views at the
    typical corner and both extremes; pvt=True (make pvt) runs them at every
    MOS/cap pair. mc=False leaves the Monte Carlo out (make pvt: it is a
    typical-corner figure)."""
    from . import bench_clock, bench_mc, fingerprint
    out = Path(out)
    prm = prm or ptat_ref.PtatRefParams()
    fr = FlowResult(out, command=command or f"python -m ifnano.flow --out {out} --jobs {jobs}"
                    + (" --pvt" if pvt else ""))
    print(sizing.report(), flush=True)
    fr.built += ["sizing_script"]
    paths = write_views(prm, out)
    fr.fingerprint = fingerprint.fingerprints(paths["sim"], paths["lvs"])
    # The blocks of work items 1 to 3, each a generator of its own file,
    # joined in ptat_ref; the benches below run them whole.
    fr.built += ["ptat_core_small", "ca", "error_amplifier", "ripple_filter", "startup",
                 "clock_driver"]
    sch = bench.schematic_view(paths["sim"], prm)
    corners = kit.ALL_PAIRS if pvt else kit.CORNERS
    pts = grid(corners)

    # Every simulation process the job allows: the layout step beside them
    # is short (about a minute of the run's hour on two cores).
    sim_jobs = jobs
    su_pts = startup_points(corners, pvt)

    def schematic():
        res = bench.run_points(sch, pts, out / "sch", bench.BenchSettings(), sim_jobs)
        su = bench_startup.run_points(sch, su_pts, out / "sch_startup",
                                      bench_startup.default_settings(), sim_jobs, short=not pvt)
        st = bench_steps.run_points(sch, step_points(corners, pvt), out / "sch_steps",
                                    bench_steps.StepSettings(), sim_jobs)
        ac = bench_ac.run_points(prm, bench_ac.grid(kit.CORNERS), out / "sch_ac",
                                 bench_ac.AcSettings(), sim_jobs)
        ind = crosscheck.run_points(sch, indep_points(), out / "indep", crosscheck.Settings(),
                                    sim_jobs)
        clk = bench_clock.run_points(bench_clock.grid(corners), out / "clock",
                                     prm=prm.clock, core=prm.core, jobs=sim_jobs)
        mcr = None
        if mc:
            try:
                mcr = bench_mc.run(prm, spec_mc_runs(), bench_mc.CI_SEEDS, out / "mc", jobs=sim_jobs,
                                   prm=prm, temps=bench_mc.CI_TEMPS)
            except Exception as e:       # an MC that cannot run is an error, never a skip
                mcr = e
        return res, su, st, ac, ind, clk, mcr

    with ThreadPoolExecutor(max_workers=2) as ex:
        f_sch = ex.submit(schematic)
        f_lay = ex.submit(layout_and_signoff, paths, out, fr, prm) if with_layout else None
        res, su, st, ac, ind, clk, mcr = f_sch.result()
        ext = f_lay.result() if f_lay else None
    figures_from_results(res, prm, "schematic", fr)
    cell_clock_figures(res, "schematic", fr)
    startup_figures(su, "schematic", fr)
    steps_figures(st, "schematic", fr)
    ac_figures(ac, fr)
    indep_gates(ind, "schematic", fr, indep_points())
    clock_ok = clock_figures(clk, fr)
    if mc:
        mc_figures(mcr, fr)
    ok = lambda d: d and not any(isinstance(r, Exception) for r in d.values())
    if ok(res):
        fr.built += ["bench_steady_state", "meas_crosscheck", "ptat_ideal_vt_check"]
    if ok(su) and all(r.started for r in su.values()):
        fr.built.append("bench_startup")
    if ok(st):
        fr.built.append("bench_supply_step")
    if clock_ok:
        fr.built.append("bench_clock_driver")
    # Both ends and the middle of the supply and temperature ranges, at the
    # typical corner and both extremes (every pair with pvt).
    if ok(res) and ok(su) and ok(st):
        fr.built += ["supplies", "temperatures"]
        fr.built.append("corners_typ_extremes")
        if pvt:
            fr.built.append("corners_skewed")

    if with_layout and ext is not None:
        try:
            xv = bench.extracted_view(ext, ptat_ref.CELL, ptat_ref.PORTS, prm)
        except measure.MeasureError as e:
            fr.errors.append(f"extracted view: {e}")
        else:
            # The extracted view's benches side by side (each with the
            # job's share of processes), and in CI the steady bench once on
            # kpex's unreduced R/C netlist (unreduced_run).
            with ThreadPoolExecutor(max_workers=3) as ex:
                f_res = ex.submit(bench.run_points, xv, extracted_points(corners, pvt),
                                  out / "ext", bench.BenchSettings(), jobs)
                f_su = ex.submit(bench_startup.run_points, xv,
                                 startup_points(corners, pvt, "extracted"), out / "ext_startup",
                                 bench_startup.default_settings(), jobs, short=not pvt)
                f_un = None if pvt else ex.submit(unreduced_run, out, prm)
                res_x, su_x = f_res.result(), f_su.result()
                if f_un is not None:
                    unreduced_figures(f_un, fr)
            figures_from_results(res_x, prm, "extracted", fr)
            cell_clock_figures(res_x, "extracted", fr)
            startup_figures(su_x, "extracted", fr)
            if ok(res_x) and ok(su_x):
                fr.built.append("resim_extracted")
    write_figures(fr)
    return fr


def unreduced_run(out: Path, prm):
    """The steady-state bench at the typical corner, 27 °C, 3.3 V on kpex's
    R/C netlist before the TICER reduction, with every capacitor (the
    wrapper leaves none out): what the reduction and the 1 aF threshold of
    the benches' netlist change (tests/test_flow.py holds it against the
    extracted view's figures at that point). Returns (wrapper, Result)."""
    from . import extract
    cell = ptat_ref.CELL
    sm = json.loads((out / "pex" / f"{cell}_ext.json").read_text())
    full = Path(sm["unreduced"]["netlist"])
    subckts, _ = extract.check_netlist(full.read_text(), cell, resistors=True)
    wr = out / "pex_unreduced" / f"{cell}_ext.sp"
    wr.parent.mkdir(parents=True, exist_ok=True)
    extract.write_wrapper(subckts, cell, ptat_ref.PORTS, wr, full, internal=ptat_ref.LABELLED_NETS,
                          cap_threshold=0.0)
    pt = bench.Point(kit.TYPICAL, NOM_T, NOM_V)
    view = bench.extracted_view(wr, cell, ptat_ref.PORTS, prm)
    # ngspice's KLU solver (bench.BenchSettings.solver, where the run
    # times are).
    return wr, bench.run_point(view, pt, out / "ext_unreduced" / pt.tag, bench.BenchSettings(solver="klu"))


def unreduced_figures(fut, fr: FlowResult) -> None:
    """The unreduced run's Iref, supply current and ripple, reported (no
    row holds them); a run that gave none is an error."""
    try:
        wr, r = fut.result()
    except Exception as e:
        fr.errors.append(f"extracted, unreduced R/C netlist: {type(e).__name__}: {e}")
        return
    for name, unit, v in (("unreduced_rc_iref", "A", r.iref), ("unreduced_rc_supply_current", "A", r.idd),
                          ("unreduced_rc_ripple", "1", r.ripple)):
        fr.report(name, unit, "extracted", r.point, v, wrapper=str(wr))


def spec_mc_runs() -> int:
    from . import spec
    return spec.MC_RUNS


def cell_clock_figures(res: dict, view: str, fr: FlowResult) -> None:
    """The phases inside the whole cell (the steady bench's waveforms of
    phi1, phi1b, phi2, phi2b; on the extracted view with the wiring's
    capacitance): the overlap gate at every point (ifnano.clocks; an
    undecided analysis is an error, never a pass), the least non-overlap of
    each edge pair, and the clock driver's own supply current read from its
    supply devices (reported)."""
    from . import clocks
    s = bench.BenchSettings()
    for pt, r in res.items():
        if isinstance(r, Exception):
            continue                      # already an error of the steady bench
        try:
            w = bench.phase_waves(r)
            # Whole periods whose boundaries are the starts of the input's
            # rising edges (at k·T; the run ends on one): everything a
            # rising edge causes (phase 1 off, then phase 2 on) comes after
            # its boundary, and everything the falling edge at k·T + T/2
            # causes (phase 2 off, then phase 1 on) before the next one,
            # however slowly a phase line moves within its half period. A
            # boundary inside a half period (the earlier T/4 and T/8 before
            # the run's end) can fall on a slow line's crossing. The window:
            # the last n_avg - 1 periods.
            t1 = s.tstop
            fig = clocks.analyse(w["time"], {k: w[k] for k in clocks.SIGNALS}, pt.vdd,
                                 s.period, t1 - (s.n_avg - 1) * s.period, t1)
        except measure.MeasureError as e:
            fr.errors.append(f"{view} {pt.tag} phases: {e}")
            continue
        v = clocks.overlap_gate(fig)
        fr.gate(f"cell_clock_overlap {view} {pt.tag}", v.passed, reason=v.reason,
                least_s=fig.least.value)
        for pair in ("1>2", "2>1"):
            e = fig.least_of(pair)
            fr.report(f"cell_nonoverlap_{pair.replace('>', '_to_')}", "s", view, pt, e.value,
                      signals=f"{e.outgoing}->{e.incoming}")
        ic = r.extra.get("idd_clock")
        if ic is None:
            fr.errors.append(f"{view} {pt.tag}: the clock driver's current was not read")
        else:
            fr.report("clock_driver_current_in_cell", "A", view, pt, ic)


def mc_figures(mcr, fr: FlowResult) -> None:
    """The 30-run fixed-seed Monte Carlo (ifnano.bench_mc): the stretch
    row's figure (σ/μ of Iref at the typical corner, 27 °C, 3.3 V), its
    cross-checks as gates, the ratio's spread reported. An MC that could not
    decide is an error and builds nothing."""
    if isinstance(mcr, Exception) or mcr is None:
        fr.errors.append(f"Monte Carlo: {mcr}")
        return
    sm = mcr.summary
    if not sm.decided or sm.iref is None:
        fr.errors.append(f"Monte Carlo undecided: {'; '.join(map(str, sm.problems)) or 'no figure'}")
        return
    fr.figures.append({"row": "iref_mismatch", "view": "schematic", "corner": kit.TYPICAL.name,
                       "temp_c": NOM_T, "vdd": NOM_V, "value": sm.iref.rel,
                       "n": sm.iref.n, "mean": sm.iref.mean, "sigma": sm.iref.std,
                       "lo": sm.iref.lo, "lo_seed": sm.iref.lo_seed,
                       "hi": sm.iref.hi, "hi_seed": sm.iref.hi_seed,
                       "estimate": mcr.estimate.total if mcr.estimate else None})
    if sm.ratio is not None:
        fr.report("mc_ratio_sigma_rel", "1", "schematic", None, sm.ratio.rel,
                  mean=sm.ratio.mean, lo=sm.ratio.lo, hi=sm.ratio.hi)
    fr.report("mc_iref_mean", "A", "schematic", None, sm.iref.mean)
    for name, info in mcr.checks.items():
        fr.gate(f"mc {name}", bool(info.get("pass")), **{k: v for k, v in info.items() if k != "pass"})
    if mcr.ok:
        fr.built += ["bench_monte_carlo", "mc_30"]


def write_figures(fr: FlowResult) -> Path:
    path = fr.out / "figures.json"
    run = {"command": fr.command, "commit": git_commit()}
    if fr.fingerprint:
        run["fingerprint"] = dict(fr.fingerprint)
    doc = {"run": run,
           "figures": fr.figures, "built": sorted(set(fr.built)),
           "checks": fr.checks, "errors": fr.errors, "reported": fr.reported}
    path.write_text(json.dumps(doc, indent=1) + "\n")
    return path


def load_result(out: Path) -> FlowResult:
    """The FlowResult of a run, read back from the figures file it wrote
    (<out>/figures.json): what write_figures wrote, section by section."""
    out = Path(out)
    doc = json.loads((out / "figures.json").read_text())
    run = doc["run"]
    return FlowResult(out, figures=doc["figures"], checks=doc["checks"], built=list(doc["built"]),
                      errors=doc["errors"], reported=doc["reported"], command=run["command"],
                      fingerprint=dict(run.get("fingerprint", {})))


def record(src: Path, dest: Path) -> int:
    """Copy a make pvt run's figures file into the committed record that
    ifnano.unmet --recorded reads: its run (command, commit), its figures,
    its 'built' claims (the unmet list reads those from the fresh run only),
    and the design fingerprint of each view, computed here by
    ifnano.fingerprint from the run's own netlists (ptat_ref.sp and
    ptat_ref.cdl beside the figures file) and the sources as they were at
    the run's commit (git show), so that the record names the code that
    made its figures. Refuses a file that is not a --pvt run, one the unmet
    list cannot read, one taken from a tree with uncommitted changes, or a
    run whose netlists or commit cannot be read."""
    from . import fingerprint, unmet
    src = Path(src)
    doc = json.loads(src.read_text())
    unmet.parse_figures(doc, str(src))                 # raises on what it cannot read
    run = dict(doc["run"])
    probs = []
    if "--pvt" not in run["command"].split():
        probs.append(f"{src}: not a make pvt run ({run['command']!r})")
    commit = run["commit"]
    if commit.endswith("+changes") or commit == "unknown":
        probs.append(f"{src}: run from a tree with uncommitted changes ({commit})")
    nets = [src.parent / f"{ptat_ref.CELL}.sp", src.parent / f"{ptat_ref.CELL}.cdl"]
    for n in nets:
        if not n.is_file() or n.stat().st_size == 0:
            probs.append(f"{src}: the run's netlist {n} is missing")
    if not probs:
        def at_commit(name: str) -> str:
            r = subprocess.run(["git", "show", f"{commit}:ifnano/{name}"], cwd=REPO,
                               capture_output=True, text=True)
            if r.returncode != 0:
                raise fingerprint.FingerprintError(f"git show {commit}:ifnano/{name}: "
                                                   f"{r.stderr.strip()}")
            return r.stdout
        try:
            run["fingerprint"] = fingerprint.fingerprints(*nets, source=at_commit)
            run["fingerprint_method"] = (f"{fingerprint.METHOD}, computed when recorded from "
                                         f"the run's netlists and the sources at {commit}")
        except (fingerprint.FingerprintError, OSError) as e:
            probs.append(str(e))
    if probs:
        for p in probs:
            print(f"record: {p}", file=sys.stderr)
        return 1
    out = {"run": run, "figures": doc["figures"], "built": doc["built"]}
    Path(dest).parent.mkdir(parents=True, exist_ok=True)
    Path(dest).write_text("{\n" + ",\n".join(
        f" {json.dumps(k)}: " + (json.dumps(v) if k != "figures" else
                                  "[\n" + ",\n".join("  " + json.dumps(f) for f in v) + "\n ]")
        for k, v in out.items()) + "\n}\n")
    unmet.load_figures(dest)                           # the record reads back
    print(f"record: {len(doc['figures'])} figures of {run['command']!r} at {commit} -> {dest}")
    return 0


def passed(check) -> bool:
    """A gate's record passes only with "pass": true."""
    return isinstance(check, dict) and check.get("pass") is True


def table(doc: dict, faults: dict | None = None) -> str:
    """Figures against the specification's limits (worst per row and view),
    the sign-off gates, the cross-checks and, when given, the faults."""
    from . import spec
    figs_all, checks = doc["figures"], doc["checks"]
    lines = [f"Run: {doc['run'].get('command')} (commit {doc['run'].get('commit')})",
             f"{'row':18s} {'view':10s} {'worst':>12s}  {'limit (the specification)':26s} "
             f"{'at':30s} verdict; design target (ours, gates nothing)"]
    for row in spec.ROWS:
        for view in ("schematic", "extracted", "layout"):
            figs = [f for f in figs_all if f["row"] == row.key and f["view"] == view]
            if not figs:
                continue
            w = spec.worst(row, [f["value"] for f in figs])
            wf = next(f for f in figs if f["value"] == w)
            at = " ".join(x for x in (wf["corner"] or "",
                                      "" if wf["temp_c"] is None else f"{wf['temp_c']:g}C",
                                      "" if wf["vdd"] is None else f"{wf['vdd']:g}V") if x)
            ok = all(spec.judge(row, f["value"]) for f in figs)
            notes = sorted({f["note"] for f in figs if f.get("note")})
            tg = targets.TARGETS_BY_KEY.get(row.key)
            tgt = ""
            if tg:
                miss = [f for f in figs if not targets.meets(tg, f["value"])]
                tgt = (f"; target {tg.text}: " + ("met" if not miss else
                       f"missed at {len(miss)} of {len(figs)}"))
            lines.append(f"{row.key:18s} {view:10s} {spec.fmt(row, w):>12s}  "
                         f"{spec.limit_text(row):26s} {at:30s} "
                         f"{'pass' if ok else 'MISS'} ({len(figs)} figures)" + tgt
                         + "".join(f"; {n}" for n in notes))
    lines += range_table(figs_all)
    lines += point_table(doc)
    lines += reported_lines([r for r in doc.get("reported", []) if not r["name"].endswith("_at_point")],
                            figs_all)
    for name, c in checks.items():
        if not name.startswith(CROSS) and not name.startswith(INDEP) or name == crosscheck.AREA_GATE:
            lines.append(f"gate {name:12s} {'pass' if passed(c) else 'FAIL'}  "
                         f"{c.get('detail', c.get('gds', c.get('netlist', ''))) if isinstance(c, dict) else c}"[:240])
    nominal = {(f["view"], f["corner"]): f["value"] for f in figs_all
               if f["row"] == "iref_27c_3v3"}
    for c in kit.ALL_PAIRS:
        if ("extracted", c.name) in nominal:
            lines.append(f"extracted Iref at {c.name} 27C 3.3V: "
                         f"{nominal[('extracted', c.name)] * 1e9:.3f} nA (schematic "
                         f"{nominal.get(('schematic', c.name), float('nan')) * 1e9:.3f} nA)")
    cross = {n: c for n, c in checks.items() if n.startswith(CROSS)}
    bad = [n for n, c in cross.items() if not passed(c)]
    lines.append(f"cross-checks: {len(cross)} (Iref vs equation 13 within "
                 f"{IREF_VS_EQUATION:.0%}, ratio vs 398.15/233.15 within {RATIO_VS_IDEAL:.0%}, "
                 f"IDD/Iref vs the branches within {IDD_VS_BRANCHES:.0%}): "
                 f"{'all pass' if cross and not bad else 'FAIL ' + ', '.join(bad) if bad else 'NONE RUN'}")
    indep = {n: c for n, c in checks.items() if n.startswith(INDEP) and n != crosscheck.AREA_GATE}
    bad = [n for n, c in indep.items() if not passed(c)]
    xs = crosscheck.Settings()      # the settings flow.run gives the independent runs
    lines.append(f"independent runs ({xs.method}, maxstep T/{xs.steps_per_period}, "
                 f"reltol {xs.reltol:g}, figures by .meas): "
                 f"{len(indep)} gates: "
                 f"{'all pass' if indep and not bad else 'FAIL ' + ', '.join(bad) if bad else 'NONE RUN'}")
    for n, c in indep.items():
        keys = ("max_rel_difference", "max_abs_difference", "worst_flow", "worst_independent")
        if passed(c) and all(k in c for k in keys):
            lines.append(f"  {n:48s} pass  largest difference {c['max_rel_difference']:.3%} "
                         f"({c['max_abs_difference']:.3g} {INDEP_UNITS.get(n.split()[0], '')}), "
                         f"worst {c['worst_flow']:.5g} vs {c['worst_independent']:.5g}")
        else:
            lines.append(f"  {n:48s} {'pass' if passed(c) else 'FAIL'}  "
                         f"{c.get('detail', '') if isinstance(c, dict) else c}"[:240])
    for key, fv in (faults or {}).items():
        lines.append(f"fault {key:20s} {'caught' if fv['caught'] else 'NOT CAUGHT'} by "
                     f"{fv['check']}: {fv.get('detail', '')}"[:240])
    for e in doc["errors"]:
        lines.append(f"ERROR {e}")
    return "\n".join(lines)


# The per-corner table: each row's least and greatest figure over the grid,
# per view and corner (column title, row key, scale of the printed unit).
RANGE_COLUMNS = (("Iref (nA)", "iref_27c_3v3", 1e-9), ("ratio", "ptat_ratio", 1.0),
                 ("line (%/V)", "line_sensitivity", 1e-2), ("ripple (% p-p)", "ripple", 1e-2),
                 ("settling (ms)", "settling", 1e-3), ("IDD blocks 1-3 (nA)", "supply_current", 1e-9))


def point_table(doc: dict) -> list:
    """One line per bench point and view: Iref, ripple, supply current
    (steady-state bench), settling and the start-up branch's currents
    (start-up bench); the PTAT ratio and line sensitivity span a point's
    temperature or supply and are in the rows and the per-corner table."""
    vals = {}
    for f in doc["figures"]:
        if f["row"] in ("ripple", "settling") and f["temp_c"] is not None:
            vals.setdefault((f["view"], f["corner"], f["temp_c"], f["vdd"]), {})[f["row"]] = f["value"]
    for r in doc.get("reported", []):
        if r["name"] in ("iref_at_point", "supply_current_at_point", "startup_branch_m10",
                         "startup_branch_m11") and r["temp_c"] is not None:
            vals.setdefault((r["view"], r["corner"], r["temp_c"], r["vdd"]), {})[r["name"]] = r["value"]
    if not vals:
        return []
    names = [c.name for c in kit.ALL_PAIRS]
    views = ["schematic", "extracted"]
    order = lambda k: (views.index(k[0]) if k[0] in views else 9,
                       names.index(k[1]) if k[1] in names else 99, k[2], k[3])
    cols = (("Iref (nA)", "iref_at_point", 1e-9, "{:.4f}"), ("ripple (% p-p)", "ripple", 1e-2, "{:.4f}"),
            ("settling (ms)", "settling", 1e-3, "{:.4f}"), ("IDD (nA)", "supply_current_at_point", 1e-9, "{:.3f}"),
            ("M10 (pA)", "startup_branch_m10", 1e-12, "{:.3g}"), ("M11 (pA)", "startup_branch_m11", 1e-12, "{:.3g}"))
    out = ["per point: | view | corner | T (C) | VDD (V) | " + " | ".join(c[0] for c in cols) + " |"]
    for k in sorted(vals, key=order):
        v = vals[k]
        cells = [fmt.format(v[key] / sc) if key in v else "-" for _, key, sc, fmt in cols]
        out.append(f"| {k[0]} | {k[1]} | {k[2]:g} | {k[3]:g} | " + " | ".join(cells) + " |")
    return out


def reported_lines(rep: list, figs: list) -> list:
    """Figures no row holds: least and greatest of each over its points,
    and the targets that name them."""
    out = []
    by = {}
    for r in rep:
        by.setdefault((r["name"], r["view"]), []).append(r)
    for (name, view), rs in sorted(by.items()):
        lo = min(rs, key=lambda r: r["value"])
        hi = max(rs, key=lambda r: r["value"])
        at = lambda r: " ".join(x for x in (r["corner"] or "", "" if r["temp_c"] is None
                                else f"{r['temp_c']:g}C", "" if r["vdd"] is None else f"{r['vdd']:g}V") if x)
        out.append(f"reported {name:26s} {view:10s} least {lo['value']:.4g} {lo['unit']} at {at(lo)}; "
                   f"greatest {hi['value']:.4g} {hi['unit']} at {at(hi)} ({len(rs)} points)")
    br = [r for r in rep if r["name"] in ("startup_branch_m10", "startup_branch_m11")]
    if br:
        tg = targets.TARGETS_BY_KEY["startup_branch_current"]
        worst = max(br, key=lambda r: abs(r["value"]))
        out.append(f"target {tg.text}: greatest magnitude {abs(worst['value']) * 1e12:.3g} pA "
                   f"({worst['name']}, {worst['view']} {worst['corner']} {worst['temp_c']:g}C "
                   f"{worst['vdd']:g}V): {'met' if targets.meets(tg, abs(worst['value'])) else 'missed'}")
    idd = [f for f in figs if f["row"] == "supply_current"]
    if idd:
        tg = targets.TARGETS_BY_KEY["supply_current_total"]
        w = max(idd, key=lambda f: f["value"])
        out.append(f"target {tg.text}: greatest {w['value'] * 1e9:.3f} nA ({w['view']} {w['corner']}): "
                   f"{'met' if targets.meets(tg, w['value']) else 'missed'}")
    drv = [r for r in rep if r["name"] in ("clock_driver_current_10ns_edge", "clock_driver_current_in_cell")
           and r["corner"] == kit.TYPICAL.name and r["temp_c"] == NOM_T and r["vdd"] == NOM_V]
    if drv:
        tg = targets.TARGETS_BY_KEY["clock_driver_current"]
        for r in sorted(drv, key=lambda r: (r["name"], r["view"])):
            out.append(f"target {tg.text}: {r['name']} {r['view']} {r['value'] * 1e9:.3f} nA: "
                       f"{'met' if targets.meets(tg, r['value']) else 'missed'}")
    gaps = [r for r in rep if r["name"].startswith(("clock_nonoverlap_", "cell_nonoverlap_"))]
    if gaps:
        tg = targets.TARGETS_BY_KEY["clock_nonoverlap"]
        w = min(gaps, key=lambda r: r["value"])
        out.append(f"target {tg.text}: least {w['value'] * 1e9:.2f} ns ({w['name']}, {w['view']} "
                   f"{w['corner']} {w['temp_c']:g}C {w['vdd']:g}V): "
                   f"{'met' if all(targets.meets(tg, r['value']) for r in gaps) else 'missed'}")
    return out


def ranges(figs) -> dict:
    """{(row, view, corner): (least, greatest, count)} over the figures."""
    out = {}
    for f in figs:
        k = (f["row"], f["view"], f["corner"])
        v = f["value"]
        lo, hi, n = out.get(k, (v, v, 0))
        out[k] = (min(lo, v), max(hi, v), n + 1)
    return out


def range_table(figs) -> list:
    """Lines of the per-corner table: least-greatest of each row's figures
    over the grid (one value where there is one figure or both are equal)."""
    rg = ranges(figs)
    names = [c.name for c in kit.ALL_PAIRS]
    views = ["schematic", "extracted"]
    keys = sorted({(k[1], k[2]) for k in rg if k[2] is not None},
                  key=lambda vc: (names.index(vc[1]) if vc[1] in names else len(names),
                                  views.index(vc[0]) if vc[0] in views else len(views),
                                  vc))
    if not keys:
        return []
    out = ["per corner, least-greatest over the grid: | corner | view | "
           + " | ".join(c[0] for c in RANGE_COLUMNS) + " |"]
    for view, corner in keys:
        cells = []
        for _, row, scale in RANGE_COLUMNS:
            r = rg.get((row, view, corner))
            if r is None:
                cells.append("-")
                continue
            lo, hi = f"{r[0] / scale:.4g}", f"{r[1] / scale:.4g}"
            cells.append(lo if lo == hi else f"{lo}-{hi}")
        out.append(f"| {corner} | {view} | " + " | ".join(cells) + " |")
    return out


SECTIONS = (("run", dict), ("figures", list), ("checks", dict), ("errors", list))


def section_problems(doc) -> list:
    """A figures.json that lacks a section, or holds one of another type."""
    if not isinstance(doc, dict):
        return ["not a JSON object"]
    probs = []
    for key, kind in SECTIONS:
        if key not in doc:
            probs.append(f"no {key!r} section")
        elif not isinstance(doc[key], kind):
            probs.append(f"{key!r} is not a {kind.__name__}")
    return probs


def table_problems(doc) -> list:
    """Why an earlier run's figures.json is not a passing run: a missing or
    empty section, an error line, a failed gate. An empty list: it passes."""
    probs = section_problems(doc)
    if probs:
        return probs
    if not doc["figures"]:
        probs.append("no figures")
    if not doc["checks"]:
        probs.append("no gates ran ('checks' is empty)")
    probs += [f"error: {e}" for e in doc["errors"]]
    for name, c in doc["checks"].items():
        if not passed(c):
            probs.append(f"gate {name} failed")
    return probs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Ifnano main job on the default design")
    ap.add_argument("--out", type=Path, default=REPO / "build" / "flow")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--table", type=Path, metavar="FIGURES_JSON",
                    help="only print the table of an earlier run's figures.json")
    ap.add_argument("--faults", type=Path, help="with --table: the faults.json to show")
    ap.add_argument("--pvt", action="store_true",
                    help="run both views at every MOS/cap pair (make pvt)")
    ap.add_argument("--record", nargs=2, type=Path, metavar=("FIGURES_JSON", "RECORD_JSON"),
                    help="write the figures of a make pvt run as the recorded run that "
                         "ifnano.unmet --recorded counts for the same design")
    a = ap.parse_args(argv)
    if a.record:
        return record(*a.record)
    if a.table:
        doc = json.loads(a.table.read_text())     # a missing file fails loudly
        faults = json.loads(a.faults.read_text()) if a.faults else None
        probs = table_problems(doc)
        if not section_problems(doc):
            print(table(doc, faults))
        for p in probs:
            print(f"NOT A PASSING RUN: {p}")
        return 1 if probs else 0
    try:
        fr = run(a.out, a.jobs, command="python -m ifnano.flow " + " ".join(argv or sys.argv[1:]),
                 pvt=a.pvt, mc=not a.pvt)
    except Exception:
        traceback.print_exc()
        return 1
    print(table(json.loads((a.out / "figures.json").read_text())))
    print(f"figures: {a.out / 'figures.json'}  GDS: {a.out / (ptat_ref.CELL + '.gds')}  "
          f"LVS netlist: {a.out / (ptat_ref.CELL + '.cdl')}")
    return 0 if fr.ok else 1


if __name__ == "__main__":
    sys.exit(main())
