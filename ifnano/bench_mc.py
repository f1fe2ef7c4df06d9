"""Monte Carlo of local mismatch: Iref and the PTAT ratio of ptat_ref.

Statement of work, section "Proof" ("a 30-run fixed-seed Monte Carlo") and
the stretch row "Iref mismatch σ/μ at most 3 %"; its list for the next
release names "300-run Monte Carlo by make mc" (the same code, n = 300).

How a sample is drawn. The kit's mismatch sections (cornerMOShv.lib
mos_tt_mismatch, cornerCAP.lib cap_typ_mismatch) put agauss() draws on each
device's delvto, factuo, w and l and on each cap_cmim's area factor. ngspice
draws them while it reads the netlist, so a `setseed` inside the deck's own
.control comes too late. Every run is therefore one ngspice process running
a driver deck (deck.sp) that says `setseed <seed>` and then `source dut.sp`.
dut.sp is the same text for every sample and every temperature of a design;
the temperature and the starting state sit in point.sp, which it includes
(.temp and .ic call no agauss). One seed therefore gives one draw at all
three temperatures: each run prints every MOS device's drawn delvto, factuo,
w and l, and a sample whose draws differ between its temperatures fails.

A run. One external 100 kHz square wave on clk drives the cell's own clock
driver (the cell's ports are vdd vss iref clk). The cell starts from the
steady bench's .ic values (ifnano.bench.BenchSettings.ic, ic_value at the
run's temperature). Simulating the real clock driver needs gear
integration, reltol 1e-4 and maxstep T/200 (the kit-and-tool facts note);
the raw i(viref) then holds numerical spikes at the clock edges, so only
integrals over whole periods are used. Iref is the average over the last
McSettings.n_avg periods; the run is settled when the window of n_avg
periods just before it agrees within McSettings.max_drift. A run is first
McSettings.ladder[0] periods long; an unsettled run is run again from the
start with the next length (each in its own folder). A run that ends in
'timestep too small' is run again at the next maxstep of
McSettings.step_ladder (see there). A run that reports any other simulator
failure, ends before its stop time, disagrees with ngspice's own .meas
integral, or is still unsettled at the last length fails its sample. A
failed sample is listed with its reason and makes the Monte Carlo
undecided: it is never dropped.

Figures: mean, σ (n - 1), σ/μ of Iref at 27 °C, 3.3 V; mean and σ of
I(125 °C)/I(-40 °C) at 3.3 V; min and max with the seeds that gave them.
σ/μ is printed beside the stretch row's limit and this project's target
(TARGET_SIGMA_REL); the fixed seeds decide, a random draw (another
--seed-base) is a check to run at review. A histogram of Iref is written as
a PNG (numpy and zlib; the project imports no plotting package).

Cross-check: a first-order estimate of σ/μ from the kit's mismatch
coefficients (read from the kit's library text) and the devices' areas
(ptat_ref.devices), with each device's gm/Id from a run of the same bench
without mismatch (mos_tt/cap_typ), and the same estimate evaluated on each
sample's own draws (the per-sample prediction). See estimate() for the
loop's sensitivities. Simulation and estimate must agree within EST_FACTOR.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import struct
import sys
import time
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np

from . import bench, kit, measure, ptat_ref, spec, targets

CORNER = kit.Corner("mos_tt_mismatch", "cap_typ_mismatch")   # local mismatch at tt
NOMINAL = kit.TYPICAL                                          # the same bench, no draws
T_NOM, T_HOT, T_COLD = 27.0, 125.0, -40.0
TEMPS = (T_NOM, T_HOT, T_COLD)
# make check's Monte Carlo (the paragraph on CI: "a short fixed-seed Monte
# Carlo where matching matters"): the 30 samples at 27 °C only, the
# temperature of the stretch row's figure. The PTAT ratio's spread and its
# cross-check need the samples at 125 and -40 °C too: make mc (300 samples,
# TEMPS) gives them; CI leaves them out to stay within its time.
CI_TEMPS = (T_NOM,)
VDD = 3.3
CI_SEEDS = tuple(range(1, spec.MC_RUNS + 1))     # make check: seeds 1..30
FULL_RUNS = 300                                  # make mc: seeds 1..300
ROW = spec.row("iref_mismatch")                  # the stretch row (its limit)
# This project's target, printed beside the row's limit, never in its place.
TARGET_SIGMA_REL = targets.TARGETS_BY_KEY["iref_mismatch"].hi   # ours (ifnano/targets.py)
TARGET_TEXT = "σ/μ at most 1.5 % (design target; the stretch row allows 3 %)"
# Simulation and first-order estimate agree within this factor (either
# way): a factor of 2 fails. 30 samples give σ within about ±26 % (95 %);
# the estimate's weak-inversion referral adds some 10-20 %.
EST_FACTOR = 1.5
# Each sample's simulated δ ln Iref against its first-order prediction from
# its own draws: a correlation below this fails (a term with its sense
# swapped: the amplifier's input pair swapped brings it near 0.15).
MIN_CORRELATION = 0.95
# The devices whose draws each run prints and compares across temperatures:
# every MOS of the cell (the schematic view maps all of them).
DRAW_PARAMS = ("delvto", "factuo", "w", "l")


@dataclass(frozen=True)
class McSettings:
    fclk: float = spec.CLOCK_HZ      # the external clock on clk
    t_edge: float = 10e-9            # its rise and fall time
    viref: float = bench.BenchSettings().viref
    # maxstep T/200 = 50 ns (gear, the clock driver). A run that ends in
    # 'timestep too small' is run again, the same length, at the next
    # divisor; any other failure is final, and a run that still ends early
    # at the last divisor fails its sample. What was seen (30-sample run of
    # seeds 1..30, 3 temperatures): such ends came 1 or 2 ns into a clk
    # edge with every node nan (ngspice's debug output names the first
    # node it checks), at any step down to 6e-20 s, in 30 of 118 runs at
    # T/200, 2 of 30 at T/1000 and 1 of 2 at T/400; seed 29 at -40 C ended
    # so at T/200, T/1000 and T/400 and ran to its end at T/300 and T/700.
    # They follow the mismatch's operating point: with the kit's delvto σ
    # cut 1000-fold, or delvto left out, 0 of 6 such seeds ended early,
    # with the clock driver's devices alone left without mismatch 2 of 6;
    # no run without mismatch ended early. The figure does not depend on
    # the divisor: seeds 1 and 3 at 27 C gave the same 10-period Iref at
    # T/200 and T/1000 within 2e-6 and 9e-5.
    step_ladder: tuple = (200, 1000, 300, 700, 400)
    reltol: float = 1e-4
    # ngspice's default abstol (1e-12 A) is 2e-4 of Iref and more than the
    # clock driver's currents between edges.
    abstol: float = 1e-14
    # The least charge the step control resolves: ngspice's default 1e-14 C
    # is more than a whole fF node of the clock driver holds at 3.3 V; with
    # 1e-16 the benches' runs end without 'timestep too small' (the
    # ladder below stays for a run that still does).
    chgtol: float = 1e-16
    method: str = "gear"
    # Run lengths and the settled test: the steady bench's (ifnano.bench.
    # BenchSettings: 40 periods, the last 5 against the 5 before within
    # 0.2 %). On the 30 samples of the 2-core CI run of 675ed44 (then
    # 50/100/200 periods, windows of 10 periods 10 apart within 0.1 %; 7
    # samples needed the 100-period run), the last 5 of the first 40
    # periods agreed with the 5 before within 0.17 % in 29 of 30 samples
    # and lay within 0.12 % of the 10-period average ending their longest
    # run; the 30th (seed 6, 0.60 %) runs again at 100 periods.
    ladder: tuple = (40, 100, 200)   # run lengths in periods, tried in turn
    n_avg: int = 5                   # Iref: the last n_avg periods
    gap: int = 5                     # compared with the window n_avg earlier
    max_drift: float = 2e-3          # settled: the two windows within 0.2 %
    meas_agree: float = 5e-3         # Python vs ngspice .meas integral
    timeout_s: float = 3600.0        # a hung simulator fails; no figure depends on it

    @property
    def period(self) -> float:
        return 1.0 / self.fclk


class McError(measure.MeasureError):
    """A Monte Carlo run or summary that cannot give a decided figure."""


# ------------------------------------------------------------------ decks
def _num(x: float) -> str:
    return f"{x:.9g}"


def clock_source(s: McSettings) -> str:
    """The external clock: a square wave from 0 to VDD at fclk, 50 % duty,
    rising from t = 0, edges of t_edge."""
    T = s.period
    pw = T / 2 - s.t_edge
    return f"PULSE(0 {VDD} 0 {_num(s.t_edge)} {_num(s.t_edge)} {_num(pw)} {_num(T)})"


def dut_text(view: bench.View, corner: kit.Corner, s: McSettings) -> str:
    """The circuit: the same text for every seed and temperature of a run
    (the temperature and .ic come from point.sp, which it includes)."""
    return "\n".join([
        f"* {view.cell} ({view.name}) Monte Carlo circuit: corner {corner.name}, VDD {VDD} V",
        kit.lib_lines(corner).rstrip(),
        f".include '{Path(view.netlist).resolve()}'",
        ".include 'point.sp'",
        f".options method={s.method} reltol={s.reltol} abstol={s.abstol} chgtol={s.chgtol}",
        f"vdd vdd 0 {VDD}",
        "vss vss 0 0",
        f"viref iref 0 {s.viref}",
        f"vclk clk 0 {clock_source(s)}",
        view.instance(),
        ".end",
    ]) + "\n"


def point_text(view: bench.View, temp_c: float, corner: kit.Corner) -> str:
    """.temp and the steady bench's .ic values at this temperature."""
    b = bench.BenchSettings()
    pt = bench.Point(corner, temp_c, VDD)
    ics = " ".join(f"v({view.node(net, b.dut_prefix)})={b.ic_value(net, pt):.4g}"
                   for net, *_ in b.ic)
    return f"* point: {temp_c} C\n.temp {temp_c}\n.ic {ics}\n"


def mos_devices(view: bench.View) -> list:
    """(name, vector prefix) of every MOS the view maps, in table order."""
    out = []
    for name, (inst, model, _sign) in view.devices.items():
        if model in (kit.NMOS, kit.PMOS):
            out.append((name, f"@n.xdut.{inst}.n{model}".lower()))
    return out


def cap_vector(view: bench.View, name: str = "C1") -> str:
    inst, model, _ = view.devices[name]
    if model != kit.CMIM:
        raise McError(f"{name} is not a {kit.CMIM}")
    # cap_cmim holds R1 and the capacitor C1 (capacitors_mod*.lib)
    return f"@c.xdut.{inst}.c1[capacitance]".lower()


def driver_text(view: bench.View, seed: int | None, temp_c: float, n_periods: int,
                s: McSettings, with_draws: bool, with_op: bool, divisor: int | None = None) -> str:
    """The driver deck of one run: setseed, source dut.sp, the transient
    (maxstep T/divisor, default the first of s.step_ladder), then the
    figures and draws printed, and the waveform written. n_periods 0: no
    transient, the draws alone."""
    T = s.period
    step = T / (divisor or s.step_ladder[0])
    t1 = n_periods * T
    t0 = t1 - s.n_avg * T
    lines = [f"* {view.cell} Monte Carlo run: seed {seed}, {temp_c} C, {n_periods} periods",
             ".control",
             "set num_threads=1",
             "set numdgt=12"]
    if seed is not None:
        lines.append(f"setseed {seed}")
    lines.append("source dut.sp")
    if n_periods == 0:
        for _, vec in mos_devices(view):
            lines += [f"print {vec}[{p}]" for p in DRAW_PARAMS]
        return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"
    lines += [
        f"tran {_num(step)} {_num(t1)} 0 {_num(step)}",
        "let t_end = time[length(time)-1]",
        "print t_end",
        f"meas tran q_iref integ i(viref) from={_num(t0)} to={_num(t1)}",
        "print q_iref",
        f"print {cap_vector(view)}",
    ]
    for _, vec in mos_devices(view):
        if with_draws:
            lines += [f"print {vec}[{p}]" for p in DRAW_PARAMS]
        if with_op:
            lines += [f"print {vec}[gm]", f"print {vec}[ids]"]
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "wrdata wave.txt i(viref)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


_PRINT = re.compile(r"^\s*(@[\w.\[\]]+|t_end|q_iref)\s*=\s*(\S+)\s*$", re.I)


def read_prints(log: str) -> dict:
    """Every `print NAME` line (name = number) of a run's log. A value that
    is not a number, or a name printed twice, raises."""
    out = {}
    for line in log.splitlines():
        m = _PRINT.match(line)
        if not m:
            continue
        key = m.group(1).lower()
        if key in out:
            raise McError(f"{key} printed twice")
        try:
            val = float(m.group(2))
        except ValueError:
            raise McError(f"unparsed line {line!r}") from None
        if not math.isfinite(val):
            raise McError(f"{key} is not finite")
        out[key] = val
    return out


# ------------------------------------------------------------------- runs
@dataclass
class RunFigure:
    iref: float            # A, average over the last n_avg periods
    periods: int           # the run's length
    drift: float           # relative difference of the two windows
    draws: dict            # {device: {param: value}} (MC runs)
    op: dict               # {device: gm/Id in 1/V} (nominal runs)
    c1: float              # C1's capacitance as ngspice holds it (F)
    run_dir: str
    tries: list = field(default_factory=list)   # (periods, divisor, why) of earlier runs


def judge_run(run_dir: Path, log: str, view: bench.View, n_periods: int, s: McSettings,
              with_draws: bool, with_op: bool) -> RunFigure:
    """Decide one run from its folder (wave.txt) and its log; raises
    McError (or measure.NotSettled) when it cannot."""
    bad = bench.failure_in(log)
    if bad:
        raise McError(f"ngspice reported '{bad}'")
    T = s.period
    t_stop = n_periods * T
    pr = read_prints(log)
    for key in ("t_end", "q_iref"):
        if key not in pr:
            raise McError(f"no {key} in the log")
    w = measure.read_wrdata(Path(run_dir) / "wave.txt", ["i(viref)"])
    t, y = w["time"], w["i(viref)"]
    if t[-1] < t_stop * (1 - 1e-9) or pr["t_end"] < t_stop * (1 - 1e-9):
        raise McError(f"run stopped at {min(t[-1], pr['t_end']):.4e} s before {t_stop:.4e} s")
    st = measure.window_settled(t, y, T, n_periods, s.n_avg, s.gap, s.max_drift)
    measure.agree(st.value, pr["q_iref"] / (s.n_avg * T), s.meas_agree, "Iref (python vs .meas)")
    if st.value <= 0:
        raise McError(f"Iref {st.value:.3e} A is not positive")
    draws, op = {}, {}
    for name, vec in mos_devices(view):
        if with_draws:
            try:
                draws[name] = {p: pr[f"{vec}[{p}]"] for p in DRAW_PARAMS}
            except KeyError as e:
                raise McError(f"no draw {e.args[0]} in the log") from None
        if with_op:
            try:
                gm, ids = pr[f"{vec}[gm]"], pr[f"{vec}[ids]"]
            except KeyError as e:
                raise McError(f"no op value {e.args[0]} in the log") from None
            op[name] = abs(gm / ids) if ids != 0 else math.nan
    c1 = pr.get(cap_vector(view))
    if c1 is None or not c1 > 0:
        raise McError("no C1 capacitance in the log")
    return RunFigure(st.value, n_periods, st.drift, draws, op, c1, str(run_dir))


def _write_circuit(run_dir: Path, view: bench.View, temp_c: float, corner: kit.Corner,
                   s: McSettings) -> Path:
    run_dir = kit.prepare_run_dir(Path(run_dir))
    (run_dir / "dut.sp").write_text(dut_text(view, corner, s))
    (run_dir / "point.sp").write_text(point_text(view, temp_c, corner))
    return run_dir


def read_draws(view: bench.View, seed: int, temp_c: float, run_dir: Path,
               s: McSettings = McSettings(), corner: kit.Corner = CORNER) -> dict:
    """The draws one seed gives at one temperature, read without a
    simulation (the same dut.sp and driver as a run, no transient):
    {device: {param: value}}."""
    run_dir = _write_circuit(run_dir, view, temp_c, corner, s)
    log = bench.simulate(driver_text(view, seed, temp_c, 0, s, True, False), run_dir,
                         f"draws of seed {seed} at {temp_c} C", s.timeout_s)
    pr = read_prints(log)
    try:
        return {name: {p: pr[f"{vec}[{p}]"] for p in DRAW_PARAMS} for name, vec in mos_devices(view)}
    except KeyError as e:
        raise McError(f"no draw {e.args[0]} in the log") from None


def _old_log(run_dir: Path, what: str) -> str:
    """The log a run left in its folder, judged as bench.simulate judges a
    fresh one (its exit code is not kept: a log without ngspice's closing
    line fails)."""
    path = Path(run_dir) / "ngspice.log"
    if not path.is_file():
        raise McError(f"{what}: no ngspice.log in {run_dir}")
    log = path.read_text()
    bad = bench.failure_in(log)
    if bad:
        raise McError(f"{what}: ngspice reported '{bad}'")
    if "ngspice-" not in log or " done" not in log:
        raise McError(f"{what}: the log has no closing line")
    return log


def run_one(view: bench.View, seed: int | None, temp_c: float, root: Path, s: McSettings,
            corner: kit.Corner, rerun: bool = True) -> RunFigure:
    """One (seed, temperature): the ladder of run lengths (s.ladder), each
    first at maxstep T/s.step_ladder[0] and, when that run ends in
    'timestep too small', again at the next divisor; every run in its own
    folder root/n<periods>_s<divisor>. Raises McError when no run decides.
    rerun False: judge the folders an earlier call left, simulating nothing."""
    tries = []
    with_draws, with_op = seed is not None, seed is None
    for n in s.ladder:
        for k, div in enumerate(s.step_ladder):
            run_dir = Path(root) / f"n{n:03d}_s{div}"
            what = f"seed {seed} {temp_c} C {n} periods T/{div}"
            try:
                if rerun:
                    _write_circuit(run_dir, view, temp_c, corner, s)
                    deck = driver_text(view, seed, temp_c, n, s, with_draws, with_op, div)
                    log = bench.simulate(deck, run_dir, what, s.timeout_s)
                else:
                    log = _old_log(run_dir, what)
            except measure.MeasureError as e:
                if "timestep too small" in str(e) and k + 1 < len(s.step_ladder):
                    tries.append((n, div, str(e)))
                    continue
                raise McError(str(e)) from None
            try:
                fig = judge_run(run_dir, log, view, n, s, with_draws, with_op)
            except measure.NotSettled as e:
                tries.append((n, div, str(e)))
                break                        # the next length, from the first divisor
            except measure.MeasureError as e:
                raise McError(f"{what}: {e}") from None
            fig.tries = tries
            return fig
    raise McError(f"not settled after {s.ladder[-1]} periods ({tries[-1][2]})")


@dataclass
class Sample:
    seed: int | None             # None: the nominal run (no mismatch)
    runs: dict = field(default_factory=dict)     # temp -> RunFigure
    errors: dict = field(default_factory=dict)   # temp -> reason

    def problem(self, temps=TEMPS) -> str | None:
        """Why this sample gives no figure (None: it does)."""
        if self.errors:
            return "; ".join(f"{t:g} C: {e}" for t, e in sorted(self.errors.items()))
        missing = [t for t in temps if t not in self.runs]
        if missing:
            return f"no run at {', '.join(f'{t:g} C' for t in missing)}"
        if self.seed is not None:
            ref = self.runs[temps[0]].draws
            if not ref:
                return "no draws printed"
            for t in temps[1:]:
                if self.runs[t].draws != ref:
                    diff = [d for d in ref if self.runs[t].draws.get(d) != ref[d]]
                    return f"draws at {t:g} C differ from {temps[0]:g} C ({', '.join(diff[:4])})"
        return None

    @property
    def iref(self) -> float:
        return self.runs[T_NOM].iref

    @property
    def ratio(self) -> float:
        return measure.ratio(self.runs[T_HOT].iref, self.runs[T_COLD].iref)


def simulate_samples(view: bench.View, seeds: Sequence[int | None], out_dir: Path,
                     s: McSettings, jobs: int, temps=TEMPS, rerun: bool = True) -> dict:
    """Run every (seed, temperature), at most `jobs` ngspice processes at
    once (rerun False: judge the folders of an earlier run instead).
    Returns {seed: Sample}; a run that raised is kept as the sample's
    error."""
    samples = {sd: Sample(sd) for sd in seeds}

    def one(task):
        sd, t = task
        tag = "nominal" if sd is None else f"s{sd:04d}"
        root = Path(out_dir) / tag / f"t{t:g}C".replace("-", "m")
        corner = NOMINAL if sd is None else CORNER
        try:
            return task, run_one(view, sd, t, root, s, corner, rerun)
        except measure.MeasureError as e:
            return task, e

    tasks = [(sd, t) for sd in seeds for t in temps]
    with ThreadPoolExecutor(max_workers=max(1, min(bench.MAX_JOBS, jobs))) as ex:
        for (sd, t), res in ex.map(one, tasks):
            if isinstance(res, Exception):
                samples[sd].errors[t] = str(res)
            else:
                samples[sd].runs[t] = res
    return samples


# ------------------------------------------------------------- statistics
@dataclass(frozen=True)
class Stats:
    n: int
    mean: float
    std: float          # sample standard deviation (n - 1)
    rel: float          # std / mean
    lo: float
    lo_seed: int
    hi: float
    hi_seed: int


def stats(values: Mapping[int, float]) -> Stats:
    """Mean, σ (n - 1), σ/μ, and the least and greatest value with their
    seeds (the first seed on a tie). Needs two finite values and a
    non-zero mean."""
    if len(values) < 2:
        raise McError(f"{len(values)} values: σ needs at least two")
    seeds = list(values)
    v = np.array([values[k] for k in seeds], dtype=float)
    if not np.all(np.isfinite(v)):
        raise McError("a value is not finite")
    mean = float(v.mean())
    if mean == 0:
        raise McError("mean is zero: σ/μ undefined")
    std = float(v.std(ddof=1))
    i_lo, i_hi = int(np.argmin(v)), int(np.argmax(v))
    return Stats(len(v), mean, std, std / abs(mean), float(v[i_lo]), seeds[i_lo],
                 float(v[i_hi]), seeds[i_hi])


@dataclass
class Summary:
    seeds: tuple
    decided: bool
    failed: list                  # [(seed, reason)]
    iref: Stats | None
    ratio: Stats | None
    nominal_iref: float | None
    nominal_ratio: float | None
    problems: list                # why undecided


def with_ratio(temps) -> bool:
    """Whether runs at these temperatures give the PTAT ratio (125 and
    -40 °C both there)."""
    return T_HOT in temps and T_COLD in temps


def summarize(samples: Mapping, seeds: Sequence[int], temps=TEMPS) -> Summary:
    """The figures over the fixed seeds, from runs at `temps` (27 °C must be
    one; the ratio's figures only when 125 and -40 °C are there too).
    Undecided (decided False, no figures) when a seed has no sample, a
    sample failed, or the nominal run (seed None) failed."""
    if T_NOM not in temps:
        raise McError(f"the Monte Carlo needs {T_NOM:g} C among its temperatures {temps}")
    problems, failed = [], []
    if len(set(seeds)) != len(seeds):
        problems.append("a seed is listed twice")
    for sd in seeds:
        smp = samples.get(sd)
        why = "no sample" if smp is None else smp.problem(temps)
        if why:
            failed.append((sd, why))
    extra = sorted(k for k in samples if k is not None and k not in seeds)
    if extra:
        problems.append(f"samples of seeds not asked for: {extra}")
    if failed:
        problems.append(f"{len(failed)} of {len(seeds)} samples failed")
    nom = samples.get(None)
    nom_why = "no nominal run" if nom is None else nom.problem(temps)
    if nom_why:
        problems.append(f"nominal run: {nom_why}")
    if problems:
        return Summary(tuple(seeds), False, failed, None, None, None, None, problems)
    try:
        ir = stats({sd: samples[sd].iref for sd in seeds})
        ra = stats({sd: samples[sd].ratio for sd in seeds}) if with_ratio(temps) else None
    except measure.MeasureError as e:
        return Summary(tuple(seeds), False, failed, None, None, None, None, [str(e)])
    return Summary(tuple(seeds), True, failed, ir, ra, nom.iref,
                   nom.ratio if with_ratio(temps) else None, [])


# --------------------------------------------------- first-order estimate
@dataclass(frozen=True)
class MismatchCoeffs:
    """The kit's local-mismatch σ per device: delvto A_vt/sqrt(W·L·m) (V,
    W and L in µm), factuo A_u/sqrt(W·L·m) (relative), w and l an absolute
    σ each (m); cap_cmim's area factor A_c/sqrt(W·L) (relative)."""
    vt: dict          # {"nmos": V·µm, "pmos": V·µm}
    u: dict           # {"nmos": µm, "pmos": µm}
    dw: dict          # {"nmos": m, "pmos": m}
    dl: dict
    cap: float        # µm


_MOS_FORMS = {
    "delvto": r"delvto='agauss\(0,\s*sg13g2_hv_{k}_delvto_mm/sqrt\(m\*l\*w\*1e12\),",
    "factuo": r"factuo='agauss\(1,\s*sg13g2_hv_{k}_factuo_mm/sqrt\(m\*l\*w\*1e12\),",
    "w": r"w='agauss\(w,\s*sg13g2_hv_{k}_dw_mm,",
    "l": r"l='agauss\(l,\s*sg13g2_hv_{k}_dl_mm,",
}


def parse_coeffs(param_text: str, model_text: str, cap_text: str) -> MismatchCoeffs:
    """Read the coefficients from the kit's text: the .param lines of the
    mismatch parameter file, the agauss forms of the MOS model file (each
    must be the per-sqrt(area) form this estimate assumes, for both
    devices), and cap_cmim's draw and scale in the cap model file."""
    params = {k.lower(): float(v) for k, v in
              re.findall(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", param_text, re.M)}
    out = {"vt": {}, "u": {}, "dw": {}, "dl": {}}
    for kind in ("nmos", "pmos"):
        for p, form in _MOS_FORMS.items():
            if not re.search(form.format(k=kind), model_text):
                raise kit.KitMissing(f"the {kind} model's {p} draw is not of the form {form.format(k=kind)}")
        for key, name in (("vt", "delvto"), ("u", "factuo"), ("dw", "dw"), ("dl", "dl")):
            pname = f"sg13g2_hv_{kind}_{name}_mm"
            if pname not in params:
                raise kit.KitMissing(f"no .param {pname} in the mismatch parameters")
            # delvto/factuo: per sqrt(m*l*w*1e12), i.e. per sqrt(µm²) -> V·µm
            out[key][kind] = params[pname]
    m = re.search(r"cap_carea_mm\s*=\s*'agauss\(1,\s*([-+0-9.eE]+),", cap_text)
    if not m:
        raise kit.KitMissing("no cap_carea_mm agauss draw in the cap model")
    if not re.search(r"scale='\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'", cap_text):
        raise kit.KitMissing("cap_cmim's scale is not (1+(cap_carea_mm-1)/sqrt(l*w*1e12))")
    return MismatchCoeffs(out["vt"], out["u"], out["dw"], out["dl"], float(m.group(1)))


def _section_includes(lib: str, section: str) -> list:
    text = (kit.ngspice_models() / lib).read_text(errors="replace")
    m = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl", text, re.M | re.I | re.S)
    if not m:
        raise kit.KitMissing(f"no section {section} in {lib}")
    return re.findall(r"^\s*\.include\s+'?([^'\s]+)'?", m.group(1), re.M | re.I)


def kit_coeffs(corner: kit.Corner = CORNER) -> MismatchCoeffs:
    """The coefficients of the files the corner's sections include."""
    models = kit.ngspice_models()
    mos_files = [models / f for f in _section_includes(kit.MOS_LIB, corner.mos)]
    cap_files = [models / f for f in _section_includes(kit.CAP_LIB, corner.cap)]
    for f in mos_files + cap_files:
        if not f.is_file():
            raise kit.KitMissing(f"kit file missing: {f}")
    ptext = "\n".join(f.read_text(errors="replace") for f in mos_files)
    return parse_coeffs(ptext, ptext, "\n".join(f.read_text(errors="replace") for f in cap_files))


SENS_DEVICES = ("M1", "M2", "M3", "M4", "M5", "MI1", "MI2", "ML1", "ML2", "ML3", "ML4", "MN1", "MN2")


def sensitivities(p: int, g: Mapping[str, float]) -> dict:
    """δ ln Iref = Σ a_X · e_X + δC1/C1, where e_X = δ ln f_X - g_X δVth_X
    is device X's relative current error at fixed terminal voltages (f:
    factuo·W/L) and g_X its gm/Id. Returns {X: a_X}. Derivation (weak
    inversion, M2's bulk on vss so its source enters with 1/UT):
      r = I1/I2; the amplifier holds vp - nd2 = Vos, so with the PMOS
        diodes M3, M4:            ln r = e3 - e4 - g_p·Vos
      M1, M2 (M2 p units):        VR = UT·(ln p + ln r - e1 + e2)
      I2 = fclk·C1·VR, I1 = r·I2, Iref = I5 = I1·exp(e5 - e3) (pf = vp):
        δ ln Iref = ln r + δ ln VR + δC1/C1 + e5 - e3, δ ln VR = (ln r - e1 + e2)/ln p
      the amplifier balances ML3's push against MN2's pull at ng:
        g_I·Vos = eI2 - eI1 + eL1 - eL3 + eL4 - eL2 + eN2 - eN1
    so a_M1 = -1/L, a_M2 = 1/L, a_M3 = 1/L, a_M4 = -(1 + 1/L), a_M5 = 1
    (L = ln p), and with K = (1 + 1/L)·g_p/g_I: a_MI1 = a_ML3 = a_ML2 =
    a_MN1 = K, a_MI2 = a_ML1 = a_ML4 = a_MN2 = -K."""
    L = math.log(p)
    g_p = 0.5 * (g["M3"] + g["M4"])
    g_i = 0.5 * (g["MI1"] + g["MI2"])
    K = (1 + 1 / L) * g_p / g_i
    return {"M1": -1 / L, "M2": 1 / L, "M3": 1 / L, "M4": -(1 + 1 / L), "M5": 1.0,
            "MI1": K, "MI2": -K, "ML1": -K, "ML2": K, "ML3": K, "ML4": -K, "MN1": K, "MN2": -K}


# Terms as the report groups them.
GROUPS = (
    ("M1/M2 (core pair, M2 = p units)", ("M1", "M2")),
    ("M3/M4 (diodes; vp = nd2)", ("M3", "M4")),
    ("M5 (output copy of M3)", ("M5",)),
    ("MI1/MI2 (amplifier input pair)", ("MI1", "MI2")),
    ("ML1..ML4 (amplifier PMOS loads)", ("ML1", "ML2", "ML3", "ML4")),
    ("MN1/MN2 (amplifier NMOS mirror)", ("MN1", "MN2")),
    ("C1 (cap_cmim area factor)", ("C1",)),
)


@dataclass(frozen=True)
class Term:
    name: str
    devices: tuple
    sigma: float        # σ of δ ln Iref from these devices
    sigma_ratio: float  # σ of δ ln(I(125)/I(-40)) from them (delvto part)


@dataclass(frozen=True)
class Estimate:
    terms: tuple
    total: float        # σ/μ of Iref (first order)
    ratio_total: float  # σ/μ of the PTAT ratio (first order)
    per_device: dict    # {X: (a_X, σ(e_X), σ of its Vth part)}


def device_sigmas(kind: str, w_um: float, l_um: float, m: int, c: MismatchCoeffs):
    """(σ of δVth in V, σ of δ ln f) of one device."""
    k = "nmos" if kind == kit.NMOS else "pmos"
    a = w_um * l_um * m
    s_vt = c.vt[k] / math.sqrt(a)
    s_f = math.sqrt((c.u[k] / math.sqrt(a)) ** 2 + (c.dw[k] / (w_um * 1e-6)) ** 2
                    + (c.dl[k] / (l_um * 1e-6)) ** 2)
    return s_vt, s_f


def ratio_vt_factor(t_nom=T_NOM, t_hot=T_HOT, t_cold=T_COLD) -> float:
    """A Vth error's part of δ ln I scales as 1/T (g = 1/(n·k·T/q)), so
    δ ln(I(hot)/I(cold)) = that part at t_nom times
    T_nom·(1/T_hot - 1/T_cold) (negative: a Vth error is larger at cold)."""
    k = 273.15
    return (t_nom + k) * (1 / (t_hot + k) - 1 / (t_cold + k))


def estimate(prm: ptat_ref.PtatRefParams, c: MismatchCoeffs, g: Mapping[str, float],
             g_hot: Mapping[str, float] | None = None,
             g_cold: Mapping[str, float] | None = None) -> Estimate:
    """First-order σ/μ of Iref from the kit's coefficients, the devices'
    sizes (ptat_ref.devices) and their gm/Id `g` (1/V) at 27 °C.

    The PTAT ratio: δ ln(I_hot/I_cold) = Σ (a_X,hot·e_X,hot - a_X,cold·
    e_X,cold) with the same draws, e_X,T = δ ln f_X - g_X,T·δVth_X. With
    g_hot and g_cold (gm/Id at 125 and -40 °C) each device's Vth part
    weighs a_hot·g_hot - a_cold·g_cold and its f part a_hot - a_cold;
    without them g is scaled as 1/T (ratio_vt_factor) and a held, which
    leaves the Vth parts alone."""
    table = {name: (kind, sz) for name, kind, _, sz in ptat_ref.devices(prm)}
    a = sensitivities(prm.core.p, g)
    if (g_hot is None) != (g_cold is None):
        raise McError("the ratio needs gm/Id at both temperatures, or neither")
    a_h = sensitivities(prm.core.p, g_hot) if g_hot else None
    a_c = sensitivities(prm.core.p, g_cold) if g_cold else None
    fr = abs(ratio_vt_factor())
    per, rvar = {}, {}
    for X, aX in a.items():
        kind, sz = table[X]
        s_vt, s_f = device_sigmas(kind, sz["w"], sz["l"], sz["m"], c)
        per[X] = (aX, math.hypot(s_f, g[X] * s_vt), g[X] * s_vt)
        if a_h:
            b = a_h[X] * g_hot[X] - a_c[X] * g_cold[X]
            rvar[X] = (b * s_vt) ** 2 + ((a_h[X] - a_c[X]) * s_f) ** 2
        else:
            rvar[X] = (aX * g[X] * s_vt * fr) ** 2
    kind, sz = table["C1"]
    if kind != kit.CMIM:
        raise McError("C1 is not a cap_cmim")
    s_c = c.cap / math.sqrt(sz["w"] * sz["l"])
    per["C1"] = (1.0, s_c, 0.0)
    rvar["C1"] = 0.0                  # the same factor at both temperatures
    terms = []
    for name, devs in GROUPS:
        s = math.sqrt(sum((per[d][0] * per[d][1]) ** 2 for d in devs))
        sr = math.sqrt(sum(rvar[d] for d in devs))
        terms.append(Term(name, devs, s, sr))
    total = math.sqrt(sum(t.sigma ** 2 for t in terms))
    rtot = math.sqrt(sum(t.sigma_ratio ** 2 for t in terms))
    return Estimate(tuple(terms), total, rtot, per)


@dataclass(frozen=True)
class PlanRow:
    name: str
    devices: tuple
    area_um2: float       # gate (or plate) area of the group now, W·L·m summed
    sigma: float          # its term now
    area_new_um2: float   # the least-total-area plan
    sigma_new: float

    @property
    def scale(self) -> float:
        return self.area_new_um2 / self.area_um2


def group_area(prm: ptat_ref.PtatRefParams, devices) -> float:
    table = {name: sz for name, _, _, sz in ptat_ref.devices(prm)}
    return sum(table[d]["w"] * table[d]["l"] * table[d].get("m", 1) for d in devices)


def area_plan(prm: ptat_ref.PtatRefParams, est: Estimate, target: float) -> list:
    """The sizes (as areas per group) that bring the first-order σ/μ to
    `target` with the least total area of the MOS groups, each group's W
    and L scaled by one factor (W/L, and so gm/Id, kept): every term goes
    as 1/area, σ_i² = c_i/A_i, and the least ΣA_i under Σ c_i/A_i = S²
    (S² the target² less C1's term, which is held) is A_i = sqrt(c_i)·
    Σ_j sqrt(c_j)/S². Raises when C1's term alone exceeds the target."""
    rows = []
    fixed = sum(t.sigma ** 2 for t in est.terms if t.devices == ("C1",))
    s2 = target ** 2 - fixed
    if not s2 > 0:
        raise McError(f"C1's term alone is above {target:.2%}")
    mos = [t for t in est.terms if t.devices != ("C1",)]
    c = {t.name: t.sigma ** 2 * group_area(prm, t.devices) for t in mos}
    root = sum(math.sqrt(v) for v in c.values())
    for t in est.terms:
        a = group_area(prm, t.devices)
        if t.devices == ("C1",) or c[t.name] == 0:     # held (a term of zero: kept as it is)
            rows.append(PlanRow(t.name, t.devices, a, t.sigma, a, t.sigma))
            continue
        a_new = math.sqrt(c[t.name]) * root / s2
        rows.append(PlanRow(t.name, t.devices, a, t.sigma, a_new, math.sqrt(c[t.name] / a_new)))
    return rows


def predict(prm: ptat_ref.PtatRefParams, g: Mapping[str, float], draws: Mapping,
            c1: float, c1_nom: float) -> float:
    """The first-order δ ln Iref of one sample from its own draws (delvto,
    factuo, w, l as ngspice printed them) and its C1 over the nominal C1."""
    table = {name: sz for name, _, _, sz in ptat_ref.devices(prm)}
    total = math.log(c1 / c1_nom)
    for X, aX in sensitivities(prm.core.p, g).items():
        d, sz = draws[X], table[X]
        lnf = math.log(d["factuo"] * (d["w"] / (sz["w"] * 1e-6)) / (d["l"] / (sz["l"] * 1e-6)))
        total += aX * (lnf - g[X] * d["delvto"])
    return total


def agree_factor(sim: float, est: float, factor: float = EST_FACTOR) -> bool:
    """Simulation and estimate within `factor` of each other, either way."""
    if not (sim > 0 and est > 0 and math.isfinite(sim) and math.isfinite(est)):
        return False
    return 1 / factor <= sim / est <= factor


# --------------------------------------------------------------- PNG
def png_bytes(rgb: np.ndarray) -> bytes:
    """An 8-bit RGB PNG of an (h, w, 3) uint8 array (zlib, no filter)."""
    rgb = np.asarray(rgb)
    if rgb.ndim != 3 or rgb.shape[2] != 3 or rgb.dtype != np.uint8:
        raise ValueError("need an (h, w, 3) uint8 array")
    h, w, _ = rgb.shape
    raw = b"".join(b"\x00" + rgb[y].tobytes() for y in range(h))

    def chunk(kind: bytes, data: bytes) -> bytes:
        return (struct.pack(">I", len(data)) + kind + data
                + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF))

    return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", w, h, 8, 2, 0, 0, 0))
            + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


# A 3x5 pixel font for the axis labels (digits, '.', '-', and a few letters).
_FONT = {
    "0": "111101101101111", "1": "010110010010111", "2": "111001111100111",
    "3": "111001111001111", "4": "101101111001001", "5": "111100111001111",
    "6": "111100111101111", "7": "111001001001001", "8": "111101111101111",
    "9": "111101111001111", ".": "000000000000010", "-": "000000111000000",
    " ": "000000000000000", "n": "000110101101101", "A": "010101111101101",
    "N": "101111111111101", "=": "000111000111000", "%": "101001010100101",
    "s": "011100010001110", "u": "000101101101111", "m": "000111111101101",
    "I": "111010010010111", "r": "000110101100100", "e": "010101111100011",
    "f": "011100110100100", "c": "000011100100011", "o": "000010101101010",
    "t": "010111010010011", ":": "000010000010000", "/": "001001010100100",
}


def _text(img: np.ndarray, x: int, y: int, s: str, scale: int = 2, color=(0, 0, 0)) -> None:
    for k, ch in enumerate(s):
        bits = _FONT.get(ch, _FONT[" "])
        for i, b in enumerate(bits):
            if b == "1":
                r, c = divmod(i, 3)
                y0, x0 = y + r * scale, x + (k * 4 + c) * scale
                if 0 <= y0 and y0 + scale <= img.shape[0] and 0 <= x0 and x0 + scale <= img.shape[1]:
                    img[y0:y0 + scale, x0:x0 + scale] = color


def histogram_image(values: Sequence[float], bins: int = 12, width: int = 640,
                    height: int = 400, scale: float = 1e9, unit: str = "nA") -> np.ndarray:
    """Bars of the counts of `values` (times `scale`) in `bins` equal bins
    from their least to their greatest value, with axes, the ends of the
    range and the greatest count written on them."""
    v = np.asarray(values, float) * scale
    if v.size < 1 or not np.all(np.isfinite(v)):
        raise ValueError("no finite values to draw")
    lo, hi = float(v.min()), float(v.max())
    if hi == lo:
        lo, hi = lo - 0.5, hi + 0.5
    counts, edges = np.histogram(v, bins=bins, range=(lo, hi))
    img = np.full((height, width, 3), 255, np.uint8)
    ml, mr, mt, mb = 60, 20, 30, 50
    x0, x1, y0, y1 = ml, width - mr, height - mb, mt      # y0 is the axis (bottom)
    img[y1:y0 + 1, x0 - 1:x0 + 1] = 0                      # y axis
    img[y0:y0 + 2, x0:x1] = 0                              # x axis
    top = max(1, int(counts.max()))
    bw = (x1 - x0) / bins
    for i, cnt in enumerate(counts):
        if cnt:
            xa, xb = int(x0 + i * bw) + 1, int(x0 + (i + 1) * bw) - 1
            ya = int(round(y0 - (y0 - y1) * cnt / top))
            img[ya:y0, xa:xb] = (60, 110, 190)
    for i in range(bins + 1):                              # ticks at the bin edges
        x = int(x0 + i * bw)
        img[y0 + 2:y0 + 7, max(0, x - 1):x + 1] = 0
    _text(img, x0 - 10, y0 + 12, f"{lo:.3f}")
    txt = f"{hi:.3f} {unit}"
    _text(img, x1 - len(txt) * 8 + 10, y0 + 12, txt)
    _text(img, 6, y1 - 2, f"N={top}")
    img[y1:y1 + 1, x0 - 6:x0] = 0
    _text(img, x0, 8, f"Iref n={v.size}")
    return img


def write_histogram(values: Sequence[float], path: Path, **kw) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(png_bytes(histogram_image(values, **kw)))
    return path


# ------------------------------------------------------------- top level
@dataclass
class McResult:
    out_dir: Path
    summary: Summary
    estimate: Estimate | None
    per_sample: dict              # seed -> (simulated δ ln Iref, predicted)
    checks: dict                  # name -> {"pass": bool, ...}
    wall_s: float
    histogram: Path | None
    coeffs: MismatchCoeffs | None = None
    prm: ptat_ref.PtatRefParams = field(default_factory=ptat_ref.PtatRefParams)
    temps: tuple = TEMPS          # the temperatures every sample ran at

    @property
    def ok(self) -> bool:
        """Decided, and every cross-check passed (the stretch row gates
        nothing: it is printed)."""
        return self.summary.decided and bool(self.checks) and all(c["pass"] for c in self.checks.values())


def _as_view(design, prm, out_dir: Path):
    if isinstance(design, ptat_ref.PtatRefParams):
        prm = design
        net = Path(out_dir) / "ptat_ref.sp"
        net.parent.mkdir(parents=True, exist_ok=True)
        with open(net, "w") as f:
            ptat_ref.write_sim_netlist(prm, f)
        return bench.schematic_view(net, prm), prm
    prm = prm or ptat_ref.PtatRefParams()
    if isinstance(design, bench.View):
        return design, prm
    return bench.schematic_view(Path(design), prm), prm


def seeds_from(n_samples: int, seed_base: int = 0) -> tuple:
    """The fixed seeds seed_base+1 .. seed_base+n_samples."""
    if n_samples < 2:
        raise ValueError("a Monte Carlo needs at least two samples")
    return tuple(range(seed_base + 1, seed_base + n_samples + 1))


def make_mc_recipe(root: Path, timeout_s: float = 120.0) -> tuple:
    """(shown, what was read) of the statement's next-release item "300-run
    Monte Carlo by make mc", read from the Makefile in the folder root:
    make's recipe of the target `mc` as a dry run (make -n: nothing is run)
    must hold exactly one ifnano.bench_mc command, with --n 300 and no other
    seed base, so that its seeds are 1..300, the fixed seeds whose first 30
    are CI's. Anything else (no make, no Makefile, no such target, a
    time-out, another number of runs or other seeds, a number that does not
    parse) is not shown, with the reason. The 300 runs themselves are not
    run here."""
    import os
    import subprocess
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    try:
        p = subprocess.run(["make", "-n", "--no-print-directory", "mc"], cwd=root, env=env,
                           capture_output=True, text=True, timeout=timeout_s)
    except (OSError, subprocess.SubprocessError) as e:
        return False, f"make -n mc in {root} could not run: {type(e).__name__}: {e}"
    lines = [ln.split() for ln in p.stdout.splitlines() if "-m ifnano.bench_mc" in ln]
    detail = f"make -n mc: exit {p.returncode}, {len(lines)} bench_mc command(s)"
    if p.returncode != 0 or len(lines) != 1:
        return False, detail + f" ({p.stderr.strip()[-200:]})"
    tok = lines[0]
    try:
        n = int(tok[tok.index("--n") + 1])
        base = int(tok[tok.index("--seed-base") + 1]) if "--seed-base" in tok else 0
        seeds = seeds_from(n, base)
    except (ValueError, IndexError):
        return False, detail + f": {' '.join(tok)} (no number of runs read)"
    ok = n == FULL_RUNS and seeds == tuple(range(1, FULL_RUNS + 1)) \
        and seeds[:spec.MC_RUNS] == CI_SEEDS
    return ok, (detail + f": {' '.join(tok[tok.index('-m'):])}; seeds {seeds[0]}..{seeds[-1]} "
                f"({len(seeds)}), CI's {len(CI_SEEDS)} fixed seeds "
                f"{'the first of them' if seeds[:spec.MC_RUNS] == CI_SEEDS else 'not among them'}")


def crosscheck(prm, samples: Mapping, summary: Summary, c: MismatchCoeffs):
    """The estimate, the per-sample predictions and the gates comparing
    them with the simulation. Returns (Estimate, per_sample, checks)."""
    nom = samples[None].runs[T_NOM]
    g = nom.op
    missing = [d for d in SENS_DEVICES if not (g.get(d, math.nan) > 0)]
    if missing:
        raise McError(f"no gm/Id of {missing} from the nominal run")
    g_hot = g_cold = None
    if summary.ratio is not None:
        g_hot, g_cold = samples[None].runs[T_HOT].op, samples[None].runs[T_COLD].op
        for name, gg in (("125 C", g_hot), ("-40 C", g_cold)):
            bad = [d for d in SENS_DEVICES if not (gg.get(d, math.nan) > 0)]
            if bad:
                raise McError(f"no gm/Id of {bad} at {name} from the nominal run")
    est = estimate(prm, c, g, g_hot, g_cold)
    per = {}
    for sd in summary.seeds:
        smp = samples[sd]
        sim = math.log(smp.iref / nom.iref)
        per[sd] = (sim, predict(prm, g, smp.runs[T_NOM].draws, smp.runs[T_NOM].c1, nom.c1))
    sim = np.array([v[0] for v in per.values()])
    pre = np.array([v[1] for v in per.values()])
    s_sim = summary.iref.rel
    checks = {
        "mc_sigma_vs_estimate": {
            "pass": agree_factor(s_sim, est.total), "sim": s_sim, "estimate": est.total,
            "factor": EST_FACTOR},
        "mc_per_sample_prediction": per_sample_check(sim, pre),
    }
    # the ratio's spread, where the samples ran at 125 and -40 C (make mc)
    if summary.ratio is not None:
        checks["mc_ratio_sigma_vs_estimate"] = {
            "pass": agree_factor(summary.ratio.rel, est.ratio_total), "sim": summary.ratio.rel,
            "estimate": est.ratio_total, "factor": EST_FACTOR}
    return est, per, checks


def per_sample_check(sim, pre) -> dict:
    """Simulated against predicted δ ln Iref, sample by sample: their σ
    within EST_FACTOR and their correlation at least MIN_CORRELATION."""
    sim, pre = np.asarray(sim, float), np.asarray(pre, float)
    if len(sim) != len(pre) or len(sim) < 3 or not (np.all(np.isfinite(sim)) and np.all(np.isfinite(pre))):
        return {"pass": False, "why": "fewer than three finite pairs"}
    s_sim, s_pre = float(np.std(sim, ddof=1)), float(np.std(pre, ddof=1))
    if not (s_sim > 0 and s_pre > 0):
        return {"pass": False, "why": "no spread", "sim": s_sim, "prediction": s_pre}
    corr = float(np.corrcoef(sim, pre)[0, 1])
    ok = agree_factor(s_sim, s_pre) and corr >= MIN_CORRELATION
    return {"pass": bool(ok), "sim": s_sim, "prediction": s_pre, "correlation": corr,
            "factor": EST_FACTOR, "min_correlation": MIN_CORRELATION}


def run(design, n_samples: int, seeds: Sequence[int], out_dir: Path, jobs: int = 2,
        prm: ptat_ref.PtatRefParams | None = None, s: McSettings = McSettings(),
        rerun: bool = True, temps=TEMPS) -> McResult:
    """The Monte Carlo: n_samples samples at the fixed `seeds` (one each),
    plus one run without mismatch, each at `temps` (default 27, 125 and
    -40 °C; make check: CI_TEMPS) and 3.3 V.
    `design` is a PtatRefParams (its netlist is written to out_dir), a
    bench.View or the path of a schematic netlist (prm its parameters).
    Writes out_dir/mc.json and out_dir/iref_hist.png."""
    seeds = tuple(int(x) for x in seeds)
    if len(seeds) != n_samples:
        raise ValueError(f"{n_samples} samples need {n_samples} seeds, got {len(seeds)}")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    t_start = time.monotonic()
    if rerun or not isinstance(design, ptat_ref.PtatRefParams):
        view, prm = _as_view(design, prm, out_dir)
    else:                                  # the netlist the earlier run wrote
        prm = design
        view = bench.schematic_view(out_dir / "ptat_ref.sp", prm)
        if not view.netlist.is_file():
            raise McError(f"no netlist {view.netlist} to judge again")
    temps = tuple(float(t) for t in temps)
    samples = simulate_samples(view, (None,) + seeds, out_dir, s, jobs, temps=temps, rerun=rerun)
    summary = summarize(samples, seeds, temps)
    est, per, checks, hist, coeffs = None, {}, {}, None, None
    if summary.decided:
        try:
            coeffs = kit_coeffs()
            est, per, checks = crosscheck(prm, samples, summary, coeffs)
        except (measure.MeasureError, kit.KitMissing, KeyError) as e:
            summary.decided = False
            summary.problems.append(f"estimate: {e}")
        hist = write_histogram([samples[sd].iref for sd in seeds], out_dir / "iref_hist.png")
    res = McResult(out_dir, summary, est, per, checks, time.monotonic() - t_start, hist, coeffs, prm,
                   temps)
    write_json(res, samples)
    return res


def write_json(res: McResult, samples: Mapping) -> Path:
    sm = res.summary
    d = {
        "seeds": list(sm.seeds), "temps_c": list(res.temps), "decided": sm.decided,
        "problems": sm.problems,
        "failed": [[sd, why] for sd, why in sm.failed],
        "iref": asdict(sm.iref) if sm.iref else None,
        "ratio": asdict(sm.ratio) if sm.ratio else None,
        "nominal_iref": sm.nominal_iref, "nominal_ratio": sm.nominal_ratio,
        "row": {"key": ROW.key, "text": ROW.text, "hi": ROW.hi,
                "value": sm.iref.rel if sm.iref else None,
                "met": spec.judge(ROW, sm.iref.rel) if sm.iref else None},
        "target": {"hi": TARGET_SIGMA_REL, "text": TARGET_TEXT,
                   "met": (sm.iref.rel <= TARGET_SIGMA_REL) if sm.iref else None},
        "estimate": None if res.estimate is None else {
            "total": res.estimate.total, "ratio_total": res.estimate.ratio_total,
            "terms": [asdict(t) for t in res.estimate.terms]},
        "coeffs": asdict(res.coeffs) if res.coeffs else None,
        "checks": res.checks,
        "per_sample": {str(k): v for k, v in res.per_sample.items()},
        "samples": {("nominal" if sd is None else str(sd)): {
            "runs": {f"{t:g}": {"iref": r.iref, "periods": r.periods, "drift": r.drift,
                                "tries": r.tries, "run_dir": r.run_dir}
                     for t, r in smp.runs.items()},
            "errors": {f"{t:g}": e for t, e in smp.errors.items()}}
            for sd, smp in samples.items()},
        "wall_s": res.wall_s,
        "histogram": str(res.histogram) if res.histogram else None,
    }
    path = res.out_dir / "mc.json"
    path.write_text(json.dumps(d, indent=1) + "\n")
    return path


def report(res: McResult) -> str:
    sm = res.summary
    out = [f"Monte Carlo of local mismatch ({CORNER.name}), {len(sm.seeds)} samples, "
           f"seeds {sm.seeds[0]}..{sm.seeds[-1]}, {'/'.join(f'{t:g}' for t in res.temps)} C "
           f"at {VDD} V"]
    if not sm.decided:
        out.append("UNDECIDED: " + "; ".join(sm.problems))
        for sd, why in sm.failed:
            out.append(f"  seed {sd}: FAILED: {why}")
        return "\n".join(out)
    ir, ra = sm.iref, sm.ratio
    out += [
        f"Iref at 27 C: mean {ir.mean * 1e9:.4f} nA (no mismatch: {sm.nominal_iref * 1e9:.4f} nA), "
        f"sigma {ir.std * 1e9:.4f} nA",
        f"  sigma/mu {ir.rel:.2%}   stretch row \"{ROW.text}\": "
        f"{'met' if spec.judge(ROW, ir.rel) else 'NOT met'}   |   our target {TARGET_TEXT}: "
        f"{'met' if ir.rel <= TARGET_SIGMA_REL else 'not met'}",
        f"  min {ir.lo * 1e9:.4f} nA (seed {ir.lo_seed}), max {ir.hi * 1e9:.4f} nA (seed {ir.hi_seed})",
        (f"I(125 C)/I(-40 C): mean {ra.mean:.4f} (no mismatch: {sm.nominal_ratio:.4f}), "
         f"sigma {ra.std:.4f} ({ra.rel:.2%}), min {ra.lo:.4f} (seed {ra.lo_seed}), "
         f"max {ra.hi:.4f} (seed {ra.hi_seed})") if ra is not None else
        "I(125 C)/I(-40 C): not measured (the samples ran at 27 C only; make mc runs "
        "125 and -40 C too)",
    ]
    if res.estimate:
        e = res.estimate
        out.append("First-order estimate of sigma/mu (kit coefficients, device areas, gm/Id "
                   "of the run without mismatch):")
        for t in e.terms:
            out.append(f"  {t.name:<36s} {t.sigma:7.2%}   (ratio: {t.sigma_ratio:6.2%})")
        out.append(f"  {'total':<36s} {e.total:7.2%}   (ratio: {e.ratio_total:6.2%})")
        for target, what in ((ROW.hi, "the stretch row"), (TARGET_SIGMA_REL, "our target")):
            try:
                plan = area_plan(res.prm, e, target)
            except McError as err:
                out.append(f"  sizes for {target:.1%} ({what}): {err}")
                continue
            now = sum(r.area_um2 for r in plan if r.devices != ("C1",))
            new = sum(r.area_new_um2 for r in plan if r.devices != ("C1",))
            out.append(f"  sizes for sigma/mu {target:.1%} ({what}), least total gate area "
                       f"(W and L of each group scaled together): {now:.0f} -> {new:.0f} um2")
            for r in plan:
                if r.devices != ("C1",):
                    out.append(f"    {r.name:<36s} {r.area_um2:7.0f} -> {r.area_new_um2:8.0f} um2 "
                               f"(x{r.scale:6.1f}), term {r.sigma:6.2%} -> {r.sigma_new:6.2%}")
    for name, c in res.checks.items():
        vals = ", ".join(f"{k} {v:.4g}" if isinstance(v, float) else f"{k} {v}"
                         for k, v in c.items() if k != "pass")
        out.append(f"  {name}: {'pass' if c['pass'] else 'FAIL'} ({vals})")
    if res.histogram:
        out.append(f"histogram: {res.histogram}")
    out.append(f"wall time {res.wall_s:.0f} s")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, required=True, help="run folder (build/...)")
    ap.add_argument("--n", type=int, default=spec.MC_RUNS, help="samples (30: CI; 300: make mc)")
    ap.add_argument("--seed-base", type=int, default=0,
                    help="seeds are base+1..base+n (0: the fixed seeds; another base: a review check)")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    ap.add_argument("--params", type=Path, help="JSON parameter file (default design if absent)")
    ap.add_argument("--rejudge", action="store_true",
                    help="judge the run folders already in --out again, simulating nothing")
    a = ap.parse_args(argv)
    prm = (ptat_ref.params_from_dict(json.loads(a.params.read_text())) if a.params
           else ptat_ref.PtatRefParams())
    res = run(prm, a.n, seeds_from(a.n, a.seed_base), a.out, a.jobs, rerun=not a.rejudge)
    print(report(res))
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
