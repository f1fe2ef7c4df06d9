"""Independent simulation of every figure the flow reports for the PTAT reference.

The statement of work (the paragraph on CI) asks that each reported figure
be compared with an independent simulation tightly enough to catch a factor
of 2, a swapped edge or sense, and min for max. Here each needed point is
run a second time:

  * another time step: maxstep T/1000 (10 ns) against the bench's T/200
    (ifnano.bench: gear, reltol 1e-4, abstol 1e-14, gmin 1e-15, trtol 1,
    and its fallbacks where ngspice cannot finish; the same here: the
    trapezoidal rule reads the clock driver's current 13 % low on this
    cell). This is also the step check of the issue: the bench's default
    and T/1000 must agree on Iref and on IDD within TOL;
  * a deck written here, not by ifnano.bench (only the kit's .lib lines,
    the cell's View (netlist, cell, ports, where its internal nets and
    devices sit) and the bench's starting state, its .ic values, are
    shared: the same circuit, driven by the same input clock on clk, is
    started from the same state);
  * figures from ngspice's own .meas (avg of i(viref) and i(vdd)) and
    its control language (the ripple: i(viref) interpolated on a 1 ns grid
    by `linearize`, integrated by `integ`, the moving average over T/200
    as a difference of that integral 50 samples apart, and its p-p over
    the last period by vecmax - vecmin), with no waveform read in Python.
    M5's own p-p (meas pp of its ids) is kept beside it (pp_m5);
  * the row formulas (the PTAT ratio, line sensitivity, ripple) written
    again here, not taken from ifnano.measure.

compare() holds the flow's figures against these, point by point, and the
worst figure per row and corner over the grid by both paths. The
tolerances (TOL) and why each is what it is are stated beside them.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from . import bench, kit, measure

# The grid of the flow (the specification's): temperatures, supplies, and
# the points each row is taken at. Written out again here on purpose.
T_COLD, T_NOM, T_HOT = -40.0, 27.0, 125.0
V_LO, V_NOM, V_HI = 2.0, 3.3, 3.6
TEMPS = (T_COLD, T_NOM, T_HOT)
SUPPLIES = (V_LO, V_NOM, V_HI)

ROWS = ("iref_27c_3v3", "ptat_ratio", "line_sensitivity", "ripple", "supply_current")
# The inventory key each row's gate builds when every corner passed.
BUILT_KEYS = {
    "iref_27c_3v3": "indep_iref_27c_3v3",
    "ptat_ratio": "indep_ptat_ratio",
    "line_sensitivity": "indep_line_sensitivity",
    "ripple": "indep_ripple",
    "supply_current": "indep_supply_current",
}
GATE_NAMES = {
    "iref_27c_3v3": "indep_iref",
    "ptat_ratio": "indep_ptat_ratio",
    "line_sensitivity": "indep_line_sensitivity",
    "ripple": "indep_ripple",
    "supply_current": "indep_supply_current",
}
AREA_GATE = "indep_core_area"
AREA_KEY = "indep_core_area"

# Tolerances: (relative, absolute). A figure agrees when
# |flow - independent| <= rel * |independent| + abs.
# Largest differences measured between the two paths on the default design
# (the cell of 58d58d0, schematic view, the 27 CI points, 0.4 ms runs from
# the same .ic, December 2026; the bench at T/200 with its fallback to
# T/1000 at 4 points, the independent runs at T/1000): Iref 0.020 %, PTAT
# ratio 0.007 %, line sensitivity 0.010 %/V, supply current 0.033 %; the
# ripple (i(viref) averaged over T/200 both ways, in Python and in
# ngspice) 1.2 % at 26 points, and 0.019 % of Iref (0.075 against 0.094 %
# p-p, 21 %) at mos_ss/cap_wcs/-40 C/2.0 V, where the ripple is smallest
# and the average keeps what the step leaves of gear's edge spikes (M5's
# own p-p agreed there: 0.0690 and 0.0689 %).
# Each tolerance sits above that and far below a factor of 2. Where one
# row's figures at one corner spread more than the tolerance over the grid
# (line sensitivity 0.002-0.70 %/V), a min taken for a max fails too;
# where they spread less (the PTAT ratio: 0.4-1.1 % over the supplies;
# ripple between 2.0 and 3.6 V at one temperature), no comparison can tell
# the points apart, and the tests plant such swaps on synthetic figures
# instead. Likewise a line sensitivity taken relative to I(2.0 V) instead
# of I(3.3 V) moves the figure by well under 1e-3 per volt: these runs do
# not catch that.
TOL = {
    # A period average of a settled current: 1 %, 50 times the difference
    # measured; the corners' Iref differ by 10 %.
    "iref_27c_3v3": (0.01, 0.0),
    # A quotient of two averages: 0.5 %; hot and cold swapped gives about
    # 1/1.7 of the figure.
    "ptat_ratio": (0.005, 0.0),
    # A difference of two averages 1.6 V apart, divided by a third: its
    # error is set by the averages' error, not by the figure's size, so the
    # tolerance is absolute: 0.1 %/V (1e-3 per volt), ten times the largest
    # difference measured.
    "line_sensitivity": (0.0, 1e-3),
    # 2 % of the figure plus 0.04 % of Iref (4e-4 as a fraction): the
    # relative term 1.7 times, the absolute term twice the largest
    # differences measured (see above); a factor of 2 on the least ripple
    # of the grid (0.075 %) is 0.075 % apart.
    "ripple": (0.02, 4e-4),
    # The supply current's clock-edge spikes are sampled differently by the
    # two steps: 1 %, 30 times the difference measured.
    "supply_current": (0.01, 0.0),
}
LIMITS = {   # the specification's limits of each row, for the worst figure
    "iref_27c_3v3": (4.0e-9, 6.0e-9),
    "ptat_ratio": (1.55, 1.85),
    "line_sensitivity": (None, 3e-2),
    "ripple": (None, 2e-2),
    "supply_current": (None, 80e-9),
}


@dataclass(frozen=True)
class Settings:
    method: str = "gear"
    steps_per_period: int = 1000    # maxstep T/1000 (10 ns)
    reltol: float = 1e-4
    abstol: float = 1e-14
    gmin: float = 1e-15
    trtol: float = 1.0
    maxord: int | None = None
    # as the bench's, less the step it already has: reltol 1e-5, then
    # backward Euler
    fallbacks: tuple = ((("reltol", 1e-5),), (("maxord", 1),))
    # the bench's run length and windows (see bench.BenchSettings): from the
    # same .ic the same settling
    n_periods: int = 40             # run length in clock periods (0.4 ms)
    grid_per_period: int = 10000    # the ripple's linearize grid: 1 ns
    avg_per_period: int = 200       # the ripple's moving average: T/200
    n_avg: int = 5                  # periods averaged at the end
    settle_gap: int = 5             # earlier window for the settling check
    max_drift: float = 2e-3         # the two windows agree within this
    timeout_s: float = 1800.0


@dataclass
class PointResult:
    point: bench.Point
    iref: float        # A, .meas avg of i(viref) over the last n_avg periods
    iref_prev: float   # A, the same over the window settle_gap periods earlier
    pp: float          # A, p-p over the last period of i(viref) averaged over T/200 (ngspice)
    idd: float         # A, -(.meas avg of i(vdd)) over the last n_avg periods
    t_end: float       # s, the last time point ngspice reached
    integration: dict = None   # the settings of the run that gave the figures (bench.integration)
    pp_m5: float = math.nan    # A, .meas pp of M5's drain current (ids) over the last period


def deck_text(view: bench.View, pt: bench.Point, s: Settings = Settings(),
              b: bench.BenchSettings = bench.BenchSettings()) -> str:
    """A bench deck written independently of bench.deck_text: the same
    circuit, input clock and starting state, another time step, and
    figures from .meas only."""
    if not isinstance(view, bench.View):
        raise TypeError(f"crosscheck takes a bench.View, not {type(view).__name__}")
    if "clk" not in view.ports or any(p in view.ports for p in ("phi1", "phi1b", "phi2", "phi2b")):
        raise measure.MeasureError(f"crosscheck: view {view.name} has ports {list(view.ports)}, "
                                   f"not the cell's clock input clk alone")
    per = 1.0 / b.fclk
    vdd = pt.vdd
    tstop = s.n_periods * per
    end0 = tstop - s.n_avg * per
    prev1 = tstop - s.settle_gap * per
    prev0 = prev1 - s.n_avg * per
    step = per / s.steps_per_period
    # the input clock: 0 -> VDD at t = 0 in t_edge, high until half height
    # falls at T/2 (a flat top of T/2 - t_edge), down again in t_edge
    clock = (f"vclk clk 0 PULSE(0 {vdd:g} 0 {b.t_edge:.6g} {b.t_edge:.6g} "
             f"{per / 2 - b.t_edge:.9g} {per:.9g})")
    m5, _ = view.device_current("M5", b.dut_prefix)
    ic = [f"v({view.node(net, b.dut_prefix)})={b.ic_value(net, pt):.4g}" for net in b.ic_nets]
    # only the windows are kept (tran's tstart): from one period before the
    # earlier settling window on
    t_keep = prev0 - per
    dt = per / s.grid_per_period
    k = s.grid_per_period // s.avg_per_period          # samples per averaging window
    m = s.grid_per_period                              # samples per period
    if k < 2 or s.grid_per_period % s.avg_per_period:
        raise ValueError("the averaging window must be a whole number (>= 2) of grid steps")
    return "\n".join([
        f"* independent check of {view.cell} ({view.name}): {pt.corner.name} {pt.temp_c:g} C {vdd:g} V",
        kit.lib_lines(pt.corner).rstrip(),
        f".include '{Path(view.netlist).resolve()}'",
        f".temp {pt.temp_c:g}",
        f".options method={s.method} reltol={s.reltol:g} abstol={s.abstol:g} gmin={s.gmin:g} "
        f"trtol={s.trtol:g}" + (f" maxord={s.maxord}" if s.maxord is not None else ""),
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"viref iref 0 {b.viref:g}",
        clock,
        view.instance(b.dut_prefix),
        ".ic " + " ".join(ic),
        ".control",
        "set num_threads=1",
        "option numdgt=12",
        f"save i(viref) i(vdd) {m5}",
        f"tran {dt:.6g} {tstop:.9g} {t_keep:.9g} {step:.6g}",
        f"let x_m5 = {m5}",
        f"meas tran x_iref avg i(viref) from={end0:.9g} to={tstop:.9g}",
        f"meas tran x_prev avg i(viref) from={prev0:.9g} to={prev1:.9g}",
        f"meas tran x_ppm5 pp x_m5 from={tstop - per:.9g} to={tstop:.9g}",
        f"meas tran x_vdd avg i(vdd) from={end0:.9g} to={tstop:.9g}",
        "let x_tend = time[length(time) - 1]",
        "print x_iref x_prev x_ppm5 x_vdd x_tend",
        # the ripple: i(viref) on a uniform grid, its running integral, the
        # average over k samples as a difference, p-p over the windows
        # ending in the last period (the last m + 1 of them)
        "linearize i(viref)",
        "let xq = integ(i(viref))",
        "let xn = length(xq)",
        f"let xma = (xq[{k}, xn - 1] - xq[0, xn - 1 - {k}]) / {k * dt:.9g}",
        "let xl = length(xma)",
        f"let xseg = xma[xl - 1 - {m}, xl - 1]",
        "let x_pp = vecmax(xseg) - vecmin(xseg)",
        "let x_lin = xn",
        "print x_pp x_lin",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def read_point(pt: bench.Point, log: str, s: Settings = Settings(),
               b: bench.BenchSettings = bench.BenchSettings()) -> PointResult:
    """The point's figures from the log; raises MeasureError when the run
    did not reach its stop time or has not settled."""
    get = lambda n: measure.read_meas(log, n)
    r = PointResult(pt, get("x_iref"), get("x_prev"), get("x_pp"), -get("x_vdd"),
                    get("x_tend"), pp_m5=get("x_ppm5"))
    # the ripple's grid must cover the kept span: one point per grid step
    kept = (s.settle_gap + s.n_avg + 1) * s.grid_per_period + 1
    if abs(get("x_lin") - kept) > 1:
        raise measure.MeasureError(f"{pt.tag} (independent): the ripple's grid holds "
                                   f"{get('x_lin'):g} points, not {kept}")
    tstop = s.n_periods / b.fclk
    # .meas clips a window to the data it has: a short run must fail here.
    if not r.t_end >= tstop * (1 - 1e-9):
        raise measure.MeasureError(f"{pt.tag} (independent): run stopped at "
                                   f"{r.t_end:.4e} s before {tstop:.4e} s")
    if not r.iref > 0:
        raise measure.MeasureError(f"{pt.tag} (independent): Iref {r.iref:.3e} A is not positive")
    drift = abs(r.iref - r.iref_prev) / r.iref
    if not drift <= s.max_drift:
        raise measure.NotSettled(f"{pt.tag} (independent): last window and the one "
                                 f"{s.settle_gap} periods before differ by {drift:.2%}",
                                 r.iref)
    return r


def run_point(view: bench.View, pt: bench.Point, run_dir: Path, s: Settings = Settings(),
              b: bench.BenchSettings = bench.BenchSettings()) -> PointResult:
    log, used = bench.run_with_fallback(lambda x: deck_text(view, pt, x, b), s, Path(run_dir),
                                        f"{pt.tag} (independent)")
    r = read_point(pt, log, used, b)
    r.integration = {**bench.integration(used), "maxstep": 1.0 / (b.fclk * used.steps_per_period)}
    return r


def run_points(view: bench.View, points, root: Path, s: Settings = Settings(),
               jobs: int = 1) -> dict:
    """{point: PointResult or the MeasureError it raised}."""
    return bench.run_points(view, points, root, s, jobs, run=run_point)


# ---------------------------------------------------------------- figures
def figures(res: dict) -> dict:
    """{row: {(corner name, temp_c, vdd): value}} from the independent runs,
    by formulas written here. A point that failed leaves its figures out
    (compare() then finds them missing)."""
    got = {(p.corner.name, p.temp_c, p.vdd): r for p, r in res.items()
           if isinstance(r, PointResult)}
    corners = sorted({k[0] for k in got})
    out = {row: {} for row in ROWS}
    for c in corners:
        nom = got.get((c, T_NOM, V_NOM))
        if nom is not None:
            out["iref_27c_3v3"][(c, T_NOM, V_NOM)] = nom.iref
            out["supply_current"][(c, T_NOM, V_NOM)] = nom.idd
        for v in SUPPLIES:
            hot, cold = got.get((c, T_HOT, v)), got.get((c, T_COLD, v))
            if hot is not None and cold is not None:
                # I(125 °C) over I(-40 °C)
                out["ptat_ratio"][(c, None, v)] = hot.iref / cold.iref
        for t in TEMPS:
            lo, mid, hi = (got.get((c, t, v)) for v in SUPPLIES)
            if lo is not None and mid is not None and hi is not None:
                slope = (hi.iref - lo.iref) / (V_HI - V_LO)    # A per volt
                out["line_sensitivity"][(c, t, None)] = abs(slope) / mid.iref
        for (cc, t, v), r in got.items():
            if cc == c:
                out["ripple"][(c, t, v)] = r.pp / r.iref
    return out


def worst(row: str, values) -> float:
    """The worst figure of a row: the largest for a row with only an upper
    limit; for a row with both limits, the one nearest a limit (or furthest
    past one)."""
    vals = list(values)
    if not vals:
        raise ValueError(f"{row}: no figure")
    lo, hi = LIMITS[row]
    if lo is None:
        return max(vals)

    def room(v):
        return min(v - lo, hi - v)
    best = vals[0]
    for v in vals[1:]:
        if room(v) < room(best):
            best = v
    return best


def _agree(row: str, a: float, b: float) -> bool:
    rel, ab = TOL[row]
    if not (math.isfinite(a) and math.isfinite(b)):
        return False
    return abs(a - b) <= rel * abs(b) + ab


@dataclass
class Verdict:
    name: str
    row: str
    corner: str
    ok: bool
    info: dict


def planned_keys(points) -> dict:
    """{row: set of (corner name, temp_c, vdd) keys} that independent runs
    at `points` give, by the rules of figures(): Iref and the supply
    current at 27 C/3.3 V, the PTAT ratio at each supply run at both -40
    and 125 C, the line sensitivity at each temperature run at all three
    supplies, the ripple at every point."""
    have = {(p.corner.name, p.temp_c, p.vdd) for p in points}
    out = {row: set() for row in ROWS}
    for c in sorted({k[0] for k in have}):
        if (c, T_NOM, V_NOM) in have:
            out["iref_27c_3v3"].add((c, T_NOM, V_NOM))
            out["supply_current"].add((c, T_NOM, V_NOM))
        for v in SUPPLIES:
            if (c, T_HOT, v) in have and (c, T_COLD, v) in have:
                out["ptat_ratio"].add((c, None, v))
        for t in TEMPS:
            if all((c, t, v) in have for v in SUPPLIES):
                out["line_sensitivity"].add((c, t, None))
    out["ripple"] = set(have)
    return out


def compare(flow_figures: list, indep: dict, view: str = "schematic",
            corners=tuple(c.name for c in kit.CORNERS), worst_of=None,
            points=None) -> list[Verdict]:
    """One verdict per row and corner: every point of the flow's figures
    agrees with the independent one within TOL, the same points are there
    in both, and the worst figure of the row at that corner agrees too.
    `worst_of(row, values)` is the flow's worst (default: ifnano.spec's).
    `points`: where the independent runs were planned (CI runs them at a
    subset of the flow's grid, flow.indep_points); the flow's figures are
    then compared at the keys those points give (planned_keys), each of
    which must be there on both sides, and the worst is taken over them.
    A flow figure at another key is not compared (None: every key)."""
    if worst_of is None:
        from . import spec
        worst_of = lambda row, vals: spec.worst(spec.row(row), vals)
    plan = planned_keys(points) if points is not None else None
    out = []
    for row in ROWS:
        rel, ab = TOL[row]
        for c in corners:
            mine = {k: v for k, v in indep.get(row, {}).items() if k[0] == c}
            theirs = {(f["corner"], f["temp_c"], f["vdd"]): f["value"]
                      for f in flow_figures if f["row"] == row and f["view"] == view
                      and f["corner"] == c}
            problems = []
            if plan is not None:
                want = {k for k in plan[row] if k[0] == c}
                theirs = {k: v for k, v in theirs.items() if k in want}
                mine = {k: v for k, v in mine.items() if k in want}
                problems += [f"{k}: neither the flow nor the independent runs have a figure"
                             for k in sorted(want - set(mine) - set(theirs), key=str)]
            name = f"{GATE_NAMES[row]} {view} {c}"
            info = {"tolerance_rel": rel, "tolerance_abs": ab, "points": len(theirs)}
            if not theirs:
                problems.append("no figure of the flow")
            if not mine:
                problems.append("no independent figure")
            for k in sorted(set(theirs) | set(mine), key=str):
                if k not in theirs:
                    problems.append(f"{k}: the flow has no figure")
                elif k not in mine:
                    problems.append(f"{k}: no independent figure")
                elif not _agree(row, theirs[k], mine[k]):
                    problems.append(f"{k}: flow {theirs[k]:.6g} vs independent {mine[k]:.6g}")
            both = [k for k in theirs if k in mine]
            if both:
                rels = [abs(theirs[k] / mine[k] - 1) for k in both if mine[k] != 0]
                wf, wi = worst_of(row, theirs.values()), worst(row, mine.values())
                info.update(worst_flow=wf, worst_independent=wi,
                            max_rel_difference=max(rels) if rels else float("inf"),
                            max_abs_difference=max(abs(theirs[k] - mine[k]) for k in both))
                if not _agree(row, wf, wi):
                    problems.append(f"worst: flow {wf:.6g} vs independent {wi:.6g}")
            info["detail"] = "; ".join(problems[:6]) if problems else (
                f"{len(theirs)} points agree within {rel:.0%}"
                + (f" + {ab:g}" if ab else "") + f"; worst {info['worst_flow']:.6g} "
                f"vs {info['worst_independent']:.6g}")
            out.append(Verdict(name, row, c, not problems, info))
    return out


# ---------------------------------------------------------------- core area
def shapes_box_um(gds: Path, cell: str):
    """The box around every shape of the cell and its subcells (a second
    way to the cell's extent, shape by shape, not Cell.dbbox()): (left,
    bottom, right, top) in µm."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    xs, ys = [], []
    for li in ly.layer_indexes():
        it = kdb.RecursiveShapeIterator(ly, top, li)
        while not it.at_end():
            sh = it.shape()
            if not sh.is_text():
                b = sh.bbox().transformed(it.trans())
                xs += [b.left, b.right]
                ys += [b.bottom, b.top]
            it.next()
    if not xs:
        raise ValueError(f"{gds}: cell {cell} holds no shape")
    dbu = ly.dbu
    return (min(xs) * dbu, min(ys) * dbu, max(xs) * dbu, max(ys) * dbu)


def compare_area(area_m2: float, cell_box_um, shapes_box_um, grid_um: float) -> tuple[bool, dict]:
    """The flow's core area (from Cell.dbbox(), with that box) against the
    box around every shape: each edge of the two boxes within one drawing
    grid, and the flow's area the area of its own box (to 1e-9)."""
    x0, y0, x1, y1 = shapes_box_um
    w, h = x1 - x0, y1 - y0
    a = w * h * 1e-12
    edges = [abs(p - q) for p, q in zip(cell_box_um, shapes_box_um)]
    cw, ch = cell_box_um[2] - cell_box_um[0], cell_box_um[3] - cell_box_um[1]
    own = cw * ch * 1e-12
    ok = (math.isfinite(area_m2) and w > 0 and h > 0
          and max(edges) <= grid_um * (1 + 1e-6)
          and abs(area_m2 - own) <= 1e-9 * own)
    info = {"flow_m2": area_m2, "shapes_m2": a, "box_um": list(shapes_box_um),
            "cell_box_um": list(cell_box_um), "max_edge_difference_um": max(edges)}
    if ok:
        info["detail"] = (f"cell box {area_m2 * 1e12:.1f} um2 vs the box around every shape "
                          f"{a * 1e12:.1f} um2 ({w:.3f} x {h:.3f} um); edges within "
                          f"{max(edges) * 1e3:g} nm (one grid {grid_um * 1e3:g} nm)")
    else:
        info["detail"] = (f"cell area {area_m2 * 1e12:.3f} um2 (its box {own * 1e12:.3f} um2) vs "
                          f"the box around every shape {a * 1e12:.3f} um2: edges differ by up "
                          f"to {max(edges) * 1e3:g} nm (one grid {grid_um * 1e3:g} nm)")
    return ok, info
