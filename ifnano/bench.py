"""Transient bench of the PTAT reference: one ngspice run per (corner, T, VDD).

Ideal sources (supply, clocks, the output's voltage) live here only, never
in a block. A bench runs the cell it is handed, as a View: the netlist
file, the cell's name and ports, and where the cell's internal nets and
devices sit below the bench's instance (the hierarchical Hdl21 schematic
netlist puts a block's net at x<block>.<net>, a flat or extracted netlist
at the top or below its wrapper's instance). schematic_view() and
extracted_view() build the two; every bench (this one, bench_startup,
bench_steps, bench_ac) and ifnano.crosscheck take a View.

This bench is the steady state: it starts the reference near its operating
point from .ic values on the internal nets (ng, vp, nd2, pf, vr, vc, su;
su at 0 V holds the start-up off) and measures whole clock periods at the
end of the run.

Iref is the period average of the current the cell pushes into its iref
port, held at VIREF by an ideal source: computed in Python from `wrdata`
output and cross-checked with an ngspice `.meas ... integ` over the same
whole-period window; a disagreement fails the run.
"""
from __future__ import annotations

import os
import re
import signal
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping

from . import kit, measure

MAX_JOBS = 8      # ngspice processes at once, one thread each (callers pass their share)


# ------------------------------------------------------------------ views
@dataclass(frozen=True)
class View:
    """The cell a bench runs. `nets` maps an internal net's name (as the
    blocks name it: "ng", "vc", "su") to its path below the bench's
    instance ("ng", "xcore.vc", "xstartup.su"); None means the identity (a
    flat netlist). `devices` maps a device name of the cell's device table
    ("M10") to (instance path below the bench's instance, kit model, sign:
    +1, or -1 where the netlist names drain and source the other way), for
    reading a device's current; a device absent from it cannot be read.
    `ties` connects a port to another bench net (an extracted netlist's
    substrate port to vss); every other port meets the bench net of its
    own name."""
    netlist: Path
    cell: str
    ports: tuple
    name: str = "schematic"
    nets: Mapping | None = None
    devices: Mapping = field(default_factory=dict)
    ties: Mapping = field(default_factory=dict)

    def path(self, net: str) -> str:
        if self.nets is None:
            return net
        try:
            return self.nets[net]
        except KeyError:
            raise measure.MeasureError(f"view {self.name}: no net {net!r}") from None

    def node(self, net: str, dut: str = "xdut") -> str:
        """The node's full name in a bench deck: xdut.xcore.vc for an
        internal net, the bench's own net for a port."""
        if net in self.ports:
            return self.ties.get(net, net)
        return f"{dut}.{self.path(net)}"

    def instance(self, dut: str = "xdut") -> str:
        return f"{dut} {' '.join(self.ties.get(p, p) for p in self.ports)} {self.cell}"

    def device_current(self, name: str, dut: str = "xdut") -> tuple[str, int]:
        """(vector, sign): the ngspice vector of a kit MOS's drain current
        (the PSP model's `ids`, drain to source as the device table names
        them once multiplied by sign) inside the kit's subcircuit, which
        holds one OSDI instance named N<model>: M10 of the schematic is
        @n.xdut.xstartup.xm10.nsg13_hv_nmos[ids] (tried in ngspice 45)."""
        if name not in self.devices:
            raise measure.MeasureError(f"view {self.name}: device {name} is not mapped "
                                       f"(its current cannot be read)")
        inst, model, sign = self.devices[name]
        if not re.fullmatch(r"[\w.]+", inst):
            raise measure.MeasureError(f"view {self.name}: device {name} at {inst!r}: "
                                       f"a name ngspice's control language cannot quote")
        return f"@n.{dut}.{inst}.n{model}[ids]".lower(), sign


def schematic_view(netlist: Path, prm=None) -> View:
    """The hierarchical simulation netlist of ptat_ref (python -m
    ifnano.ptat_ref --sim): nets by ptat_ref.sim_path, devices at
    x<block>.x<name>."""
    from . import ptat_ref
    prm = prm or ptat_ref.PtatRefParams()
    nets = {n: ptat_ref.sim_path(n, prm) for n in set(ptat_ref.LABELLED_NETS) | set(ptat_ref.PORTS)}
    for key, mod, _, conn in ptat_ref.BLOCKS:
        for _, _, c, _ in mod.devices(getattr(prm, key)):
            for n in c.values():
                if n not in conn and n not in nets:
                    nets[n] = ptat_ref.sim_path(n, prm)
    devs = {}
    for key, mod, _, _ in ptat_ref.BLOCKS:
        for name, kind, _, _ in mod.devices(getattr(prm, key)):
            devs[name] = (f"x{key}.x{name.lower()}", kind, 1)
    return View(Path(netlist), ptat_ref.CELL, tuple(ptat_ref.PORTS), "schematic", nets, devs)


def _logical_lines(text: str) -> list[str]:
    out = []
    for raw in text.splitlines():
        ln = raw.strip()
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        elif ln and not ln.startswith("*"):
            out.append(ln)
    return out


def _subckt_bodies(text: str) -> dict:
    """{subckt name (lower case): [X line tokens]}."""
    body, cur = {}, None
    for ln in _logical_lines(text):
        tok = ln.split()
        if tok[0].lower() == ".subckt":
            cur = tok[1].lower()
            body[cur] = []
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur is not None and tok[0][0].lower() == "x":
            body[cur].append(tok)
    return body


def _subckt_ports(text: str) -> dict:
    """{subckt name (lower case): [port names as written]}."""
    out = {}
    for ln in _logical_lines(text):
        tok = ln.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1:
            out[tok[1].lower()] = [t for t in tok[2:] if "=" not in t and t.lower() != "params:"]
    return out


def _inner_instance(body: dict, cell: str, inner: str | None) -> str | None:
    if not inner:
        return None
    hits = [t[0].lower() for t in body.get(cell.lower(), []) if t[-1].lower() == inner.lower()]
    return hits[0] if len(hits) == 1 else None


def extracted_devices(text: str, cell: str, table, inner: str | None = None) -> dict:
    """Map the cell's MOS devices (a device table such as ptat_ref.devices)
    onto an extracted netlist's X lines by model and terminals (drain,
    gate, source by net name: the layout labels the nets a bench reads).
    A device that matches no line, or several (a device split into
    fingers), is left out: its current is then not readable, and a bench
    that needs it is undecided. Returns {name: (path, model)}."""
    body = _subckt_bodies(text)
    where = (inner or cell).lower()
    inst = _inner_instance(body, cell, inner)
    pre = f"{inst}." if inst else ""
    out = {}
    for name, kind, conns, _ in table:
        if kind not in (kit.NMOS, kit.PMOS):
            continue
        want = [conns["d"].lower(), conns["g"].lower(), conns["s"].lower()]
        hits = []
        for t in body.get(where, []):
            if len(t) < 6 or t[5].lower() != kind:
                continue
            got = [x.lower() for x in t[1:4]]
            if got == want:
                hits.append((t[0], 1))
            elif got == want[::-1]:          # drain and source read the other way
                hits.append((t[0], -1))
        if len(hits) == 1:
            out[name] = (pre + hits[0][0].lower(), kind, hits[0][1])
    return out


def _dollar_free(text: str) -> tuple[str, dict]:
    """The netlist with every instance name that holds '$' (klayout-pex
    writes X$1, X$2, ...) renamed ('$' -> '_S_'): ngspice's control
    language reads '$' as a variable, so @n.xdut.xext.x$3... cannot be
    named. Nets keep their names. Returns (text, {old: new})."""
    out, renamed, seen = [], {}, set()
    for raw in text.splitlines():
        tok = raw.split(maxsplit=1)
        if tok:
            seen.add(tok[0].lower())
    for raw in text.splitlines():
        tok = raw.split(maxsplit=1)
        if tok and tok[0][0] in "xXmMcCrR" and "$" in tok[0]:
            new = tok[0].replace("$", "_S_")
            if new.lower() in seen:
                raise measure.MeasureError(f"renaming {tok[0]} to {new} would clash")
            renamed[tok[0]] = new
            raw = raw.replace(tok[0], new, 1)
        out.append(raw)
    return "\n".join(out) + "\n", renamed


def extracted_view(netlist: Path, cell: str, ports, prm=None, inner_suffix: str | None = "_kpex",
                   ties: Mapping | None = None) -> View:
    """An extracted netlist: flat, every net named at the top of its body.
    With the wrapper ifnano.extract writes (.subckt <cell> <ports> holding
    one instance of <cell><inner_suffix>), the body's nets sit below that
    instance (xext.ng); inner_suffix=None for a plain flat .subckt <cell>.
    Devices are found by terminals (extracted_devices). Instance names
    holding '$' (klayout-pex's X$n) cannot be named in ngspice's control
    language: the view then points at a copy written beside the netlist
    (<stem>_bench.sp) with those instances renamed ('$' -> '_S_'), the
    circuit unchanged."""
    from . import ptat_ref
    prm = prm or ptat_ref.PtatRefParams()
    netlist = Path(netlist)
    if not netlist.is_file():
        raise measure.MeasureError(f"no extracted netlist {netlist}")
    text, renamed = _dollar_free(netlist.read_text())
    if renamed:
        copy = netlist.with_name(netlist.stem + "_bench.sp")
        copy.write_text(text)
        netlist = copy
    inner = f"{cell}{inner_suffix}" if inner_suffix else None
    inst = _inner_instance(_subckt_bodies(text), cell, inner)
    if inner and not inst:
        raise measure.MeasureError(f"{netlist}: no single instance of {inner} in .subckt {cell}")
    # A net inside the inner subcircuit sits below its instance (xext.ng);
    # a net the inner subcircuit has as a port (klayout-pex makes every
    # labelled net a port) is the wrapper's own node at that position.
    at_wrapper = {}
    if inst:
        iports = [x.lower() for x in _subckt_ports(text).get(inner.lower(), [])]
        line = next(t for t in _subckt_bodies(text)[cell.lower()] if t[0].lower() == inst)
        nodes = line[1:-1]
        if len(nodes) != len(iports):
            raise measure.MeasureError(f"{netlist}: {inst} has {len(nodes)} nodes for "
                                       f"{len(iports)} ports of {inner}")
        at_wrapper = dict(zip(iports, nodes))
    nets = {}
    for n in set(ptat_ref.LABELLED_NETS) | set(ports):
        if n in ports or not inst:
            nets[n] = n
        elif n.lower() in at_wrapper:
            nets[n] = at_wrapper[n.lower()]
        else:
            nets[n] = f"{inst}.{n}"
    devs = extracted_devices(text, cell, ptat_ref.devices(prm), inner)
    return View(netlist, cell, tuple(ports), "extracted", nets, devs, dict(ties or {}))


def flat_view(netlist: Path, cell: str, ports, devices: Mapping | None = None,
              name: str = "flat", ties: Mapping | None = None) -> View:
    """A flat netlist whose nets are named at the top of .subckt <cell>
    (identity map); devices by name -> (instance, model)."""
    return View(Path(netlist), cell, tuple(ports), name, None, dict(devices or {}), dict(ties or {}))


@dataclass(frozen=True)
class Point:
    corner: kit.Corner
    temp_c: float
    vdd: float

    @property
    def tag(self) -> str:
        t = f"{self.temp_c:g}".replace("-", "m")
        v = f"{self.vdd:.1f}".replace(".", "v")
        return f"tran_{self.corner.tag}_{t}C_{v}"


@dataclass(frozen=True)
class BenchSettings:
    fclk: float = 100e3          # the statement of work's 100 kHz input clock
    t_edge: float = 10e-9        # clock rise/fall time
    t_gap: float = 100e-9        # non-overlap between phi1 and phi2
    n_periods: int = 300         # run length in clock periods (3 ms)
    n_avg: int = 20              # periods averaged at the end
    max_drift: float = 2e-3      # settled: the last window agrees within this
    settle_gap: int = 100        # with the window this many periods earlier
    meas_agree: float = 5e-3     # Python vs .meas integral agreement (Iref)
    meas_agree_idd: float = 1e-2  # the same for IDD, whose clock-edge spikes
                                  # the two integrators sample differently
    viref: float = 0.6           # output held near an nA NMOS diode's VGS
    maxstep_per_period: int = 20  # maxstep T/20 (kit-and-tool facts, ngspice)
    reltol: float = 1e-3
    timeout_s: float = 900.0     # a hung simulator fails; no figure depends on it
    # Start near the operating point: internal net, its .ic at 27 C, the
    # temperature slope (V/K) and whether it is VDD-relative. Values from
    # the averaged circuit's op (ifnano.bench_ac's variant, mos_tt/cap_typ,
    # 3.3 V) at -40/27/125 C, a straight line through them. su at 0 V holds
    # the start-up off (M10's gate at vss). vc (C1's top plate) starts
    # empty: with both switches open at t = 0 it would float, and the
    # initial operating point does not converge.
    # (op at -40/27/125 C: ng 0.523/0.442/0.302 V, vp = nd2 = pf VDD -
    # 0.672/0.584/0.432 V, vr 42.2/54.3/72.0 mV.)
    ic: tuple = (("ng", 0.442, -1.34e-3, False), ("vp", -0.584, 1.45e-3, True),
                 ("nd2", -0.584, 1.45e-3, True), ("pf", -0.584, 1.45e-3, True),
                 ("vr", 0.0543, 0.0543 / 300.15, False), ("su", 0.0, 0.0, False),
                 ("vc", 0.0, 0.0, False))
    dut_prefix: str = "xdut"

    @property
    def period(self) -> float:
        return 1.0 / self.fclk

    @property
    def tstop(self) -> float:
        return self.n_periods * self.period

    def ic_value(self, net: str, point: "Point") -> float:
        """The starting value of one internal net at the point's
        temperature and supply."""
        for n, val, slope, rel in self.ic:
            if n == net:
                return (point.vdd if rel else 0.0) + val + slope * (point.temp_c - 27.0)
        raise KeyError(net)


def deck_text(view: View, point: Point, s: BenchSettings) -> str:
    if not isinstance(view, View):
        raise TypeError("a bench takes a bench.View (schematic_view(), extracted_view()), "
                        f"not {type(view).__name__}")
    T = s.period
    pw = T / 2 - s.t_gap - s.t_edge   # each phase's flat top
    v = point.vdd
    clocks = {
        "phi1": f"PULSE(0 {v} {s.t_gap} {s.t_edge} {s.t_edge} {pw} {T})",
        "phi1b": f"PULSE({v} 0 {s.t_gap} {s.t_edge} {s.t_edge} {pw} {T})",
        "phi2": f"PULSE(0 {v} {T / 2 + s.t_gap} {s.t_edge} {s.t_edge} {pw} {T})",
        "phi2b": f"PULSE({v} 0 {T / 2 + s.t_gap} {s.t_edge} {s.t_edge} {pw} {T})",
    }
    t1 = s.tstop
    t0 = t1 - s.n_avg * T
    ics = " ".join(f"v({view.node(net, s.dut_prefix)})={s.ic_value(net, point):.4g}"
                   for net, *_ in s.ic)
    lines = [
        *deck_head(view, point, s.reltol, f"{v}", f"{s.viref}",
                   f"{view.cell} ({view.name}) bench {point.tag}: corner {point.corner.name}, "
                   f"{point.temp_c} C, VDD {point.vdd} V"),
        *[f"v{n} {n} 0 {src}" for n, src in clocks.items()],
        view.instance(s.dut_prefix),
        f".ic {ics}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {T / s.maxstep_per_period:.6g} {s.tstop:.9g} 0 {T / s.maxstep_per_period:.6g}",
        f"meas tran q_iref integ i(viref) from={t0:.9g} to={t1:.9g}",
        f"meas tran q_vdd integ i(vdd) from={t0:.9g} to={t1:.9g}",
        f"meas tran i_pp pp i(viref) from={t1 - T:.9g} to={t1:.9g}",
        "print q_iref q_vdd i_pp",
        "wrdata wave.txt i(viref) i(vdd)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass
class Result:
    point: Point
    run_dir: Path
    iref: float          # A, period average (Python)
    iref_meas: float     # A, from the .meas integral
    idd: float           # A, average supply current of the core
    ripple: float        # fraction p-p over the last period
    drift: float         # relative change between the last two windows
    extra: dict = field(default_factory=dict)


# What ngspice 45 prints for a run that gave no usable result (matched
# case-insensitively). It exits 0 after most of these, so the log is read:
#   "Warning: singular matrix:  check node x", "Warning: source stepping
#   failed" (a failed initial operating point leaves the run on an
#   arbitrary state), "doAnalyses: TRAN:  Timestep too small; time = ...",
#   "tran simulation(s) aborted" (or "run simulation(s) aborted"),
#   "Error: unknown subckt: ...", "Simulation interrupted due to error!",
#   "no simulations run!".
FAILURE_PATTERNS = (
    ("stepping failed", r"stepping failed"),
    ("timestep too small", r"timestep too small"),
    ("singular matrix", r"singular matrix"),
    ("simulation(s) aborted", r"simulation\(s\) aborted"),
    ("simulation interrupted", r"simulation interrupted"),
    ("no simulations run", r"no simulations run"),
    ("error", r"\berror\b"),
)


def failure_in(log: str) -> str | None:
    """The first failure string of FAILURE_PATTERNS found in an ngspice log."""
    low = log.lower()
    for name, pat in FAILURE_PATTERNS:
        if re.search(pat, low):
            return name
    return None


def simulate(deck: str, run_dir: Path, what: str, timeout_s: float) -> str:
    """Run one ngspice deck in run_dir (beside the kit's .spiceinit) and
    return its log. Raises MeasureError on a missing simulator, a time-out,
    a non-zero exit or any failure string in the log."""
    run_dir = kit.prepare_run_dir(Path(run_dir))
    for stale in ("wave.txt", "ngspice.log"):
        (run_dir / stale).unlink(missing_ok=True)
    (run_dir / "deck.sp").write_text(deck)
    try:
        # Its own process group, so that a time-out ends the simulator and
        # anything it started, and no child holds the output pipes open.
        proc = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=kit.sim_env(1),
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                start_new_session=True)
    except FileNotFoundError:
        raise measure.MeasureError("ngspice is not on PATH") from None
    try:
        out, err = proc.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        proc.communicate()
        (run_dir / "ngspice.log").write_text(f"timed out after {timeout_s:g} s\n")
        raise measure.MeasureError(f"{what}: ngspice timed out after {timeout_s:g} s") from None
    log = out + err
    (run_dir / "ngspice.log").write_text(log)
    if proc.returncode != 0:
        raise measure.MeasureError(f"{what}: ngspice exit {proc.returncode}")
    bad = failure_in(log)
    if bad:
        raise measure.MeasureError(f"{what}: ngspice reported '{bad}'")
    return log


def run_point(view: View, point: Point, run_dir: Path,
              s: BenchSettings = BenchSettings()) -> Result:
    """Run one transient and measure it. Raises on any undecided result."""
    log = simulate(deck_text(view, point, s), run_dir, point.tag, s.timeout_s)
    return measure_run(Path(run_dir), point, log, s)


def run_iref(view: View, point: Point, run_dir: Path,
             s: BenchSettings = BenchSettings()) -> measure.Settled:
    """Run one transient and decide its Iref alone (settled, and agreeing
    with the .meas integral); the other figures are not measured."""
    log = simulate(deck_text(view, point, s), run_dir, point.tag, s.timeout_s)
    return measure_iref(Path(run_dir), point, log, s)[0]


def read_wave(run_dir: Path, point: Point, s: BenchSettings):
    w = measure.read_wrdata(run_dir / "wave.txt", ["i(viref)", "i(vdd)"])
    if w["time"][-1] < s.tstop * (1 - 1e-9):
        raise measure.MeasureError(
            f"{point.tag}: run stopped at {w['time'][-1]:.4e} s before {s.tstop:.4e} s")
    return w


def measure_iref(run_dir: Path, point: Point, log: str, s: BenchSettings):
    """Iref: the settled average over the last n_avg periods, cross-checked
    with the .meas integral over the same window. Returns (Settled, the
    .meas value, the waveform)."""
    w = read_wave(run_dir, point, s)
    t, iref = w["time"], w["i(viref)"]
    st = measure.settled_average(t, iref, s.period, s.n_avg, s.max_drift, s.settle_gap)
    t0, t1 = measure.period_window(t, s.period, s.n_avg, end=s.tstop)
    iref_meas = measure.read_meas(log, "q_iref") / (t1 - t0)
    measure.agree(st.value, iref_meas, s.meas_agree, f"{point.tag} Iref (python vs .meas)")
    return st, iref_meas, w


def measure_run(run_dir: Path, point: Point, log: str, s: BenchSettings) -> Result:
    st, iref_meas, w = measure_iref(run_dir, point, log, s)
    t, iref = w["time"], w["i(viref)"]
    T = s.period
    t0, t1 = measure.period_window(t, T, s.n_avg, end=s.tstop)
    idd = -measure.average(t, w["i(vdd)"], t0, t1)
    idd_meas = -measure.read_meas(log, "q_vdd") / (t1 - t0)
    measure.agree(idd, idd_meas, s.meas_agree_idd, f"{point.tag} IDD (python vs .meas)")
    ripple = measure.ripple_pp(t, iref, t1 - T, t1)
    # ngspice's own peak-to-peak over the same period, over the Python mean.
    ripple_meas = measure.read_meas(log, "i_pp") / st.value
    measure.agree(ripple, ripple_meas, s.meas_agree, f"{point.tag} ripple (python vs .meas)")
    return Result(point, run_dir, st.value, iref_meas, idd, ripple, st.drift)


def run_each(run, view, points, root: Path, s, jobs: int = 1, prefix: str = "tran_") -> dict:
    """Run `run(view, point, folder, s)` at several points, each in its own
    folder (the point's tag, its "tran_" replaced by prefix), at most
    MAX_JOBS at once. Returns {point: result or the MeasureError it
    raised}: a failure stays visible."""
    def one(pt):
        try:
            return pt, run(view, pt, Path(root) / pt.tag.replace("tran_", prefix, 1), s)
        except measure.MeasureError as e:
            return pt, e
    with ThreadPoolExecutor(max_workers=max(1, min(MAX_JOBS, jobs))) as ex:
        return dict(ex.map(one, points))


def run_points(view: View, points, root: Path, s: BenchSettings = BenchSettings(),
               jobs: int = 1, run=None) -> dict:
    """Run several points, each in its own folder named after it. Returns
    {point: Result or the exception it raised}: a failure stays visible.
    `run` (default run_point) is the function that runs one point."""
    return run_each(run or run_point, view, points, root, s, jobs)


def deck_head(view: View, point: Point, reltol: float, vdd_src: str, viref_src: str,
              title: str) -> list[str]:
    """The lines every bench deck starts with: title, the corner's .lib
    lines, the cell's netlist, temperature, tolerance, the supply, vss and
    the source that holds the output."""
    return [
        f"* {title}",
        kit.lib_lines(point.corner).rstrip(),
        f".include '{Path(view.netlist).resolve()}'",
        f".temp {point.temp_c}",
        f".options reltol={reltol}",
        f"vdd vdd 0 {vdd_src}",
        "vss vss 0 0",
        f"viref iref 0 {viref_src}",
    ]



def scaled_clock_lines(fclk: float, t_gap: float, t_edge: float) -> list[str]:
    """Clocks that follow the supply (the start-up and supply-step benches):
    unit pulses scaled by v(vdd) in B sources, ideal sources of the bench
    only. phi1 and phi2 never overlap (t_gap each side); phi1b, phi2b are
    their complements to VDD."""
    T = 1.0 / fclk
    pw = T / 2 - t_gap - t_edge
    return [
        f"vphi1u phi1u 0 PULSE(0 1 {t_gap:.6g} {t_edge:.6g} {t_edge:.6g} {pw:.6g} {T:.6g})",
        f"vphi2u phi2u 0 PULSE(0 1 {T / 2 + t_gap:.6g} {t_edge:.6g} {t_edge:.6g} {pw:.6g} {T:.6g})",
        "bphi1 phi1 0 v=v(vdd)*v(phi1u)",
        "bphi1b phi1b 0 v=v(vdd)*(1-v(phi1u))",
        "bphi2 phi2 0 v=v(vdd)*v(phi2u)",
        "bphi2b phi2b 0 v=v(vdd)*(1-v(phi2u))",
    ]
