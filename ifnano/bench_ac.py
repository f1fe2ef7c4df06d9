"""Loop stability of the PTAT reference: small-signal (.ac) bench.

ngspice's .ac linearises at a DC operating point, which a switched
capacitor does not have. This bench therefore writes its own netlist
variant of ptat_ref from the cell's flat device table (ptat_ref.devices):
the switches M6..M9 and C1 are dropped and an ideal resistor
Req = 1/(fclk * C1) joins vr to vss (the switched capacitor's average
resistance). C1 is taken at the corner's value: the kit's cornerCAP.lib
scales both terms of cap_cmim by cap_cpara (0.9 at cap_bcs, 1.1 at
cap_wcs), read from the library by cap_corner_factor(). The resistor is an
ideal element of this bench only; no block holds it.

The clock driver (block 3) is static here: the bench holds the cell's
clk port at 0 V (an ideal source of this bench). With clk low the driver's
logic has one state only (phi2b = NAND(0, .) = 1, phi2 = 0, phi1 =
NOR(0, 0) = 1, phi1b = 0), so the op cannot land on a latched state of
it, and the phases it drives go nowhere: the switches M6..M9 are dropped
with C1. What stays of the driver is what the averaged loop sees of it:
the gates of its starved devices on ng (MK3S, MK2S) and vp (MK1S, MK4S),
which load the loop and count in the estimate below, and its leakage.

The loop is broken at ng, between the error amplifier's output (ML3 and
MN2's drains and CG, node ngo in the variant) and the core's gates (M1, M2,
MT, M11 and M10's source, node ng), by Middlebrook's double injection as
Tian et al. arranged it: a 0 V source vi from ngo to ng (DC: the loop is
closed, so the .op is the circuit's own) and a current source ii into ngo.
Two .ac runs, one with vi at 1 (ii 0), one with ii at 1 (vi 0), give

    1 / (1 + T) = v(ng)|run 1  +  i(into ng through vi)|run 2

exactly for a single loop, whatever the loading on either side (CG is on
the amplifier's side, the gates' capacitance on the core's). T is the loop
gain with its inversion, so T is large and positive at DC and the phase
margin is 180 deg + arg T at |T| = 1.

The operating point: the switched circuit's DC state at zero current is a
solution of this variant too, so the deck gives .nodeset values (the
steady-state bench's .ic values with their temperature slopes) and the op
is CHECKED: Iref at the op must lie in OP_BAND (1-20 nA); an op outside it
(the zero-current state) is undecided, never a pass.

Figures (Python, from the T written by wrdata): unity-gain frequency,
phase margin, DC loop gain (|T| at the lowest frequency, which must be
flat there). Cross-checks: ngspice's own .meas on the same T (the two must
agree closely), and an independent single-pole estimate of the unity-gain
frequency from the op's small-signal parameters (estimate_ugf: the
beta multiplier's transconductance through the diode loads and the
amplifier's input pair, into CG plus the gates on ng), which must agree
within EST_FACTOR: that catches a factor of 2.
"""
from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench, kit, measure

CELL_AC = "ptat_ref_ac"
PORTS_AC = ("vdd", "vss", "iref", "clk", "ng", "ngo")
CLK_LEVEL = 0.0                  # V on clk: the driver static, in its only clk-low state
# The driver's nets in that state, as a fraction of VDD, given to the op as
# .nodeset (without them ngspice's dynamic gmin stepping failed at 26 of 57
# points on the first form of the driver before true gmin stepping found
# the op): ckb = NOT(0) high through MK0S-MK0P (k0a with it); phi2 =
# NOR(ckb, .) low; phi1 = NOR(0, 0) high through MK1S-MK1PA-MK1PB (k1a,
# k1b with it); k2a high through MK2S, k2b emptied by MK2D (gate phi1);
# phi1b = NOT(phi1) low through MK3N-MK3S (k3a with it); phi2b = NOT(phi2)
# high through MK4P, k4a low through MK4S. A net here that the cell does
# not have is an error (the table is stale).
CLK_LOW_STATE = {"ckb": 1.0, "k0a": 1.0, "phi1": 1.0, "k1a": 1.0, "k1b": 1.0, "phi2": 0.0,
                 "k2a": 1.0, "k2b": 0.0, "phi1b": 0.0, "k3a": 0.0, "phi2b": 1.0, "k4a": 0.0}
DROPPED = ("M6", "M7", "M8", "M9", "C1")
OP_BAND = (1e-9, 20e-9)          # Iref at the op: below 1 nA is the zero-current state
# ... and within this ratio of the paper's equation 13, VT*fclk*C1*ln p at
# the corner's C1 (the 27 op points: 1.00-1.01): an op that converged
# somewhere else (ngspice's fall-backs once gave 18.9 nA) is not the one.
OP_RATIO = (0.8, 1.25)
EST_FACTOR = 1.2                 # .ac UGF vs the estimate: within x/÷ 1.2 (27 points: 0.3-3.7 % apart)
MEAS_AGREE = 0.02                # Python vs .meas: 2 % on UGF, 0.5 deg on PM, 0.1 dB on DC gain
MEAS_AGREE_DEG = 0.5
MEAS_AGREE_DB = 0.1
FLAT_DB = 0.1                    # DC gain: |T| at the two lowest decades within 0.1 dB

# The amplifier's output devices (its side of the break), by name in
# ptat_ref's table; the devices whose op the estimate reads; every MOS
# whose gate is on ng (the core's side: M1, M2, MT, M11 and the clock
# driver's MK3S, MK2S) adds its cgg to the estimate's capacitance
# (gates_on_ng, from the table).
AMP_OUT = ("ML3", "MN2", "CG")
OP_DEVICES = ("M1", "M2", "M3", "M4", "MI1", "MI2", "MT", "M11", "M10")
OP_NETS = ("ng", "vp", "nd2", "pf", "vr", "su")


def gates_on_ng(prm=None) -> tuple:
    """The MOS of the variant whose gate is on ng (the switches dropped)."""
    from . import ptat_ref
    prm = prm or ptat_ref.PtatRefParams()
    return tuple(name for name, kind, c, _ in ptat_ref.devices(prm)
                 if kind in (kit.NMOS, kit.PMOS) and c["g"] == "ng" and name not in DROPPED)


def cap_corner_factor(section: str) -> float:
    """The cap corner's factor, read from the kit's cornerCAP library by
    kit.cap_corner_factor (one reading of the kit file in the project)."""
    return kit.cap_corner_factor(section)


@dataclass(frozen=True)
class AcSettings:
    fclk: float = 100e3
    viref: float = 0.6
    f_start: float = 1e-2
    f_stop: float = 1e7
    per_decade: int = 40
    timeout_s: float = 300.0


def c1_at(prm, corner: kit.Corner) -> float:
    return prm.core.c1 * cap_corner_factor(corner.cap.removesuffix("_mismatch"))


def r_eq(prm, corner: kit.Corner, fclk: float) -> float:
    """The switched capacitor's average resistance at the corner's C1."""
    return 1.0 / (fclk * c1_at(prm, corner))


def _x_line(name, kind, conns, v) -> str:
    if kind in (kit.NMOS, kit.PMOS):
        nodes = " ".join(conns[t] for t in ("d", "g", "s", "b"))
        return (f"X{name} {nodes} {kind} w={v['w']:.6g}u l={v['l']:.6g}u "
                f"ng={v['ng']} m={v['m']}")
    if kind == kit.CMIM:
        return f"X{name} {conns['p']} {conns['n']} {kind} w={v['w']:.6g}u l={v['l']:.6g}u m={v['m']}"
    raise ValueError(f"{name}: no simulation form for {kind!r}")


def netlist_text(prm, corner: kit.Corner, s: AcSettings = AcSettings()) -> str:
    """The bench's own variant of ptat_ref (see the module's docstring)."""
    from . import ptat_ref
    table = ptat_ref.devices(prm)
    names = {d[0] for d in table}
    for need in DROPPED + AMP_OUT:
        if need not in names:
            raise ValueError(f"ptat_ref has no device {need}")
    lines = [f"* {CELL_AC}: ptat_ref with the switched capacitor averaged (bench only)",
             f".subckt {CELL_AC} {' '.join(PORTS_AC)}"]
    for name, kind, conns, v in table:
        if name in DROPPED:
            continue
        c = dict(conns)
        if name in AMP_OUT:
            key = "p" if kind == kit.CMIM else "d"
            if c[key] != "ng":
                raise ValueError(f"{name}: expected its {key} on ng, found {c[key]}")
            c[key] = "ngo"
        lines.append(_x_line(name, kind, c, v))
    if "clk" not in {n for name, _, c, _ in table if name not in DROPPED for n in c.values()}:
        raise ValueError("ptat_ref has no device on clk: the clock driver is not in the cell")
    lines.append(f"Req vr vss {r_eq(prm, corner, s.fclk):.9g}")
    lines.append(f".ends {CELL_AC}")
    return "\n".join(lines) + "\n"


def view_for(netlist: Path) -> bench.View:
    """The variant is flat: nets by their own names, devices at x<name>."""
    from . import ptat_ref
    devs = {n: (f"x{n.lower()}", k, 1) for n, k, _, _ in ptat_ref.devices(ptat_ref.PtatRefParams())
            if k in (kit.NMOS, kit.PMOS)}
    return bench.flat_view(netlist, CELL_AC, PORTS_AC, devs, name="ac")


def nodesets(view: bench.View, pt: bench.Point, b: bench.BenchSettings = bench.BenchSettings()) -> str:
    """.nodeset from the steady-state bench's .ic values (vc is not in the
    variant)."""
    vals = [f"v({view.node(net)})={b.ic_value(net, pt):.4g}" for net in b.ic_nets if net != "vc"]
    vals.append(f"v({view.node('ngo')})={b.ic_value('ng', pt):.4g}")
    from . import ptat_ref
    have = {n for _, _, c, _ in ptat_ref.devices(ptat_ref.PtatRefParams()) for n in c.values()}
    stale = sorted(set(CLK_LOW_STATE) - have)
    if stale:
        raise ValueError(f"CLK_LOW_STATE names nets the cell does not have: {stale}")
    for net, frac in CLK_LOW_STATE.items():
        vals.append(f"v({view.node(net)})={frac * pt.vdd:.4g}")
    return ".nodeset " + " ".join(vals)


def op_vectors(view: bench.View, prm=None) -> list[tuple[str, str, str]]:
    """(key, ngspice expression, what) of the op quantities printed."""
    out = []
    for d in dict.fromkeys(OP_DEVICES + gates_on_ng(prm)):
        vec, _ = view.device_current(d)
        base = vec[:-len("[ids]")]
        for p in ("ids", "gm", "gmb", "gds", "cgg"):
            out.append((f"{d.lower()}_{p}", f"{base}[{p}]", f"{d} {p}"))
    for n in OP_NETS:
        out.append((f"v_{n}", f"v({view.node(n)})", f"v({n})"))
    return out


def tian_lines(s: AcSettings, node: str, vsrc: str, isrc: str) -> list[str]:
    """The two .ac runs of the double injection and the loop gain tl (with
    tdb, tph, tre, tim) in the second run's plot. `vsrc` is the 0 V source
    from the driving side (-) to `node` (+), set to ac 1 in the deck;
    `isrc` the current source into the driving side, ac 0 in the deck."""
    ac = f"ac dec {s.per_decade} {s.f_start:g} {s.f_stop:g}"
    return [
        ac,
        f"let vb1 = v({node})",
        f"alter {vsrc} acmag=0",
        f"alter {isrc} acmag=1",
        ac,
        # the current out of the source into `node`: i(vsrc) is the current
        # flowing into its + terminal from the circuit
        f"let iv2 = -i({vsrc})",
        "let tl = 1/(ac1.vb1 + iv2) - 1",
        "let tdb = db(tl)",
        "let tph = 180/pi*cph(tl)",
        "let tre = real(tl)",
        "let tim = imag(tl)",
    ]


def deck_text(view: bench.View, prm, pt: bench.Point, s: AcSettings = AcSettings()) -> str:
    ops = op_vectors(view, prm)
    lines = [
        f"* loop gain of ptat_ref {pt.tag}: corner {pt.corner.name}, {pt.temp_c} C, VDD {pt.vdd} V",
        kit.lib_lines(pt.corner).rstrip(),
        f".include '{Path(view.netlist).resolve()}'",
        f".temp {pt.temp_c}",
        ".options reltol=1e-6",
        f"vdd vdd 0 {pt.vdd}",
        "vss vss 0 0",
        f"viref iref 0 {s.viref}",
        f"vclk clk 0 {CLK_LEVEL:g}",
        view.instance(),
        # the break: vi from ngo (-) to ng (+), ii into ngo
        "vi ng ngo dc 0 ac 1",
        "ii 0 ngo dc 0 ac 0",
        nodesets(view, pt),
        ".control",
        "set num_threads=1",
        "option numdgt=12",
        "op",
        "let op_iref = i(viref)",
        *[f"let op_{k} = {e}" for k, e, _ in ops],
        "print op_iref " + " ".join(f"op_{k}" for k, _, _ in ops),
        *tian_lines(s, "ng", "vi", "ii"),
        "meas ac m_ugf when tdb=0 fall=1",
        "meas ac m_ph find tph when tdb=0 fall=1",
        f"meas ac m_dcg find tdb at={s.f_start:g}",
        # printed under their own names (meas ac echoes m_* lines itself)
        "let p_ugf = m_ugf",
        "let p_ph = m_ph",
        "let p_dcg = m_dcg",
        "print p_ugf p_ph p_dcg",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop.txt tre tim",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass
class AcResult:
    point: bench.Point
    run_dir: Path
    ugf: float            # Hz
    phase_margin: float   # deg
    dc_gain_db: float
    iref_op: float        # A
    ugf_est: float        # Hz, the independent estimate
    extra: dict = field(default_factory=dict)


def read_loop(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """(f, T) from wrdata of tre, tim (frequency written once, as its real
    part: wrdata writes a complex scale as two columns, kept as written)."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no loop-gain file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 10:
        raise measure.MeasureError(f"loop-gain file {path} is empty or truncated")
    head = lines[0].split()
    if [h.lower() for h in head] not in (["frequency", "tre", "tim"],):
        raise measure.MeasureError(f"{path}: header {head} is not frequency tre tim")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != 3:
            raise measure.MeasureError(f"{path}:{k}: unparsed line {ln!r}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            raise measure.MeasureError(f"{path}:{k}: unparsed line {ln!r}") from None
    a = np.array(rows)
    if not np.all(np.isfinite(a)) or np.any(np.diff(a[:, 0]) <= 0) or a[0, 0] <= 0:
        raise measure.MeasureError(f"{path}: non-finite values or frequency not increasing")
    return a[:, 0], a[:, 1] + 1j * a[:, 2]


@dataclass(frozen=True)
class Loop:
    ugf: float
    phase_margin: float
    dc_gain_db: float


def loop_figures(f: np.ndarray, T: np.ndarray, flat_db: float = FLAT_DB) -> Loop:
    """Unity-gain frequency (the first fall of |T| through 1, log-log
    interpolated), phase margin (180 + arg T there, the phase unwrapped
    from the lowest frequency, where T must be positive: negative feedback)
    and DC gain (|T| at the lowest frequency, within flat_db of the next
    decade's). Raises when any cannot be decided."""
    mag = np.abs(T)
    if np.any(mag == 0):
        raise measure.MeasureError("loop gain is zero somewhere")
    db = 20 * np.log10(mag)
    ph = np.degrees(np.unwrap(np.angle(T)))
    if not (T[0].real > 0 and abs(ph[0]) < 45):
        raise measure.MeasureError(f"loop gain at {f[0]:g} Hz is not positive real-ish "
                                   f"(phase {ph[0]:.1f} deg): not a negative-feedback loop here")
    if db[0] <= 0:
        raise measure.MeasureError(f"DC loop gain {db[0]:.2f} dB is not above 0 dB")
    k10 = int(np.searchsorted(f, f[0] * 10))
    if k10 >= len(f) or abs(db[k10] - db[0]) > flat_db:
        raise measure.MeasureError(f"|T| is not flat over the lowest decade "
                                   f"({db[0]:.2f} vs {db[min(k10, len(f) - 1)]:.2f} dB): "
                                   f"DC gain undecided")
    below = np.nonzero(db <= 0)[0]
    if len(below) == 0:
        raise measure.MeasureError("|T| never falls to 1 in the swept range")
    k = int(below[0])
    x0, x1 = math.log10(f[k - 1]), math.log10(f[k])
    frac = db[k - 1] / (db[k - 1] - db[k])
    lf = x0 + frac * (x1 - x0)
    ugf = 10 ** lf
    phase = ph[k - 1] + frac * (ph[k] - ph[k - 1])
    return Loop(float(ugf), float(180.0 + phase), float(db[0]))


def read_op(log: str, view: bench.View, prm=None) -> dict:
    vals = {"iref": measure.read_meas(log, "op_iref")}
    for k, _, _ in op_vectors(view, prm):
        vals[k] = measure.read_meas(log, f"op_{k}")
    return vals


def check_op(iref: float, ideal: float, band=OP_BAND, ratio=OP_RATIO) -> None:
    """The op is the reference's operating point: Iref inside `band` and
    within `ratio` of the ideal VT*fclk*C1*ln p (`ideal`)."""
    lo, hi = band
    if not (lo <= iref <= hi):
        raise measure.MeasureError(f"op Iref {iref:.3e} A is outside {lo:.0e}..{hi:.0e} A: "
                                   f"the op is not the reference's operating point "
                                   f"(the zero-current state?)")
    r = iref / ideal if ideal > 0 else math.nan
    if not (ratio[0] <= r <= ratio[1]):
        raise measure.MeasureError(f"op Iref {iref:.3e} A is {r:.3f} x VT*fclk*C1*ln p "
                                   f"({ideal:.3e} A), outside {ratio[0]:g}..{ratio[1]:g}: "
                                   f"not the reference's operating point")


def ideal_iref(prm, pt: bench.Point, fclk: float) -> float:
    """The paper's equation 13 at the point's temperature and C1's corner."""
    return measure.vt(pt.temp_c) * fclk * c1_at(prm, pt.corner) * math.log(prm.core.p)


def estimate_ugf(op: dict, r_eq_ohm: float, c_a: float, c_g: float,
                 gates=("m1", "m2", "mt", "m11")) -> float:
    """Independent unity-gain frequency: a single-pole model at ng written
    from the op's small-signal parameters (not from the .ac):

      i1 = gm1 v,  i2 = gm2 v / (1 + (gm2 + gmb2) Z),  Z = Req || CA
      vp = -i1 / (gm3 + gds3),  nd2 = -i2 / (gm4 + gds4)   (diode loads)
      i_out = gmi (vp - nd2)   (gmi the input pair's mean gm)
      |T| = |i_out / v| / (2 pi f C),  C = CG + the gates on ng (cgg of
      `gates`: measure_point passes every gate on ng, gates_on_ng)

    solved for |T| = 1 by bisection in log f."""
    gm1, gm2, gmb2 = op["m1_gm"], op["m2_gm"], op["m2_gmb"]
    g3 = op["m3_gm"] + op["m3_gds"]
    g4 = op["m4_gm"] + op["m4_gds"]
    gmi = 0.5 * (op["mi1_gm"] + op["mi2_gm"])
    c = c_g + sum(abs(op[f"{d.lower()}_cgg"]) for d in gates)
    if min(gm1, gm2, g3, g4, gmi) <= 0 or c <= 0:
        raise measure.MeasureError("op small-signal parameters are not positive")

    def mag(f):
        w = 2 * math.pi * f
        z = 1.0 / (1.0 / r_eq_ohm + 1j * w * c_a)
        i2 = gm2 / (1 + (gm2 + gmb2) * z)
        return abs(gmi * (gm1 / g3 - i2 / g4)) / (w * c)

    lo, hi = 1e-3, 1e9
    if not (mag(lo) > 1 > mag(hi)):
        raise measure.MeasureError("estimate: |T| does not cross 1")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if mag(mid) > 1:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def check_estimate(ugf: float, est: float, factor: float = EST_FACTOR, what: str = "") -> None:
    if not (ugf > 0 and est > 0) or not (1 / factor <= ugf / est <= factor):
        raise measure.MeasureError(f"{what} UGF {ugf:.4g} Hz vs the estimate {est:.4g} Hz: "
                                   f"ratio outside 1/{factor:g}..{factor:g}")


def measure_point(run_dir: Path, view: bench.View, prm, pt: bench.Point, log: str,
                  s: AcSettings = AcSettings()) -> AcResult:
    op = read_op(log, view, prm)
    check_op(op["iref"], ideal_iref(prm, pt, s.fclk))
    f, T = read_loop(Path(run_dir) / "loop.txt")
    lp = loop_figures(f, T)
    m_ugf, m_ph, m_dcg = (measure.read_meas(log, n) for n in ("p_ugf", "p_ph", "p_dcg"))
    measure.agree(lp.ugf, m_ugf, MEAS_AGREE, f"{pt.tag} UGF (python vs .meas)")
    if abs((180 + m_ph) - lp.phase_margin) > MEAS_AGREE_DEG:
        raise measure.MeasureError(f"{pt.tag} phase margin: python {lp.phase_margin:.2f} vs "
                                   f".meas {180 + m_ph:.2f} deg")
    if abs(m_dcg - lp.dc_gain_db) > MEAS_AGREE_DB:
        raise measure.MeasureError(f"{pt.tag} DC gain: python {lp.dc_gain_db:.3f} vs "
                                   f".meas {m_dcg:.3f} dB")
    f_cap = cap_corner_factor(pt.corner.cap.removesuffix("_mismatch"))
    est = estimate_ugf(op, r_eq(prm, pt.corner, s.fclk), prm.ca.c * f_cap, prm.amp.cg * f_cap,
                       gates_on_ng(prm))
    check_estimate(lp.ugf, est, what=pt.tag)
    return AcResult(pt, Path(run_dir), lp.ugf, lp.phase_margin, lp.dc_gain_db, op["iref"], est,
                    {"op": op, "r_eq": r_eq(prm, pt.corner, s.fclk)})


def run_point(prm, pt: bench.Point, run_dir: Path, s: AcSettings = AcSettings()) -> AcResult:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "loop.txt").unlink(missing_ok=True)
    net = run_dir / f"{CELL_AC}.sp"
    net.write_text(netlist_text(prm, pt.corner, s))
    view = view_for(net)
    log = bench.simulate(deck_text(view, prm, pt, s), run_dir, pt.tag, s.timeout_s)
    return measure_point(run_dir, view, prm, pt, log, s)


def grid(corners=kit.CORNERS, temps=(-40.0, 27.0, 125.0), supplies=(2.0, 3.3, 3.6)):
    return [bench.Point(c, t, v) for c in corners for t in temps for v in supplies]


def run_points(prm, points, root: Path, s: AcSettings = AcSettings(), jobs: int = 1) -> dict:
    """{point: AcResult or the MeasureError it raised}."""
    def one(pt):
        try:
            return pt, run_point(prm, pt, Path(root) / pt.tag.replace("tran_", "ac_"), s)
        except measure.MeasureError as e:
            return pt, e
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        return dict(ex.map(one, points))


def worst(results: dict) -> dict:
    """The least UGF, least phase margin and least DC gain over the points
    that gave a figure, with the point of each."""
    ok = [(p, r) for p, r in results.items() if isinstance(r, AcResult)]
    if not ok:
        raise measure.MeasureError("no AC point gave a figure")
    out = {}
    for key in ("ugf", "phase_margin", "dc_gain_db"):
        p, r = min(ok, key=lambda pr: getattr(pr[1], key))
        out[key] = (getattr(r, key), p)
    return out


def main(argv=None) -> int:
    import argparse
    from . import ptat_ref
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=Path("build/bench_ac"))
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--quick", action="store_true", help="27 C, 3.3 V at the three corners only")
    a = ap.parse_args(argv)
    pts = grid(temps=(27.0,), supplies=(3.3,)) if a.quick else grid()
    res = run_points(ptat_ref.PtatRefParams(), pts, a.out, jobs=min(4, a.jobs))
    bad = 0
    for p, r in res.items():
        if isinstance(r, AcResult):
            print(f"{p.corner.name:16s} {p.temp_c:6g} C {p.vdd:4.1f} V  Iref(op) {r.iref_op * 1e9:6.3f} nA  "
                  f"UGF {r.ugf:8.1f} Hz (est {r.ugf_est:8.1f})  PM {r.phase_margin:5.1f} deg  "
                  f"DC {r.dc_gain_db:5.1f} dB")
        else:
            bad += 1
            print(f"{p.corner.name:16s} {p.temp_c:6g} C {p.vdd:4.1f} V  UNDECIDED: {r}")
    return 1 if bad else 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
