"""Block 1 sizing script, first form (statement of work, work item 1).

1. Rebuilds the published design point of "Low Power Fast Settling Switched
   Capacitor PTAT Current Reference Circuit for Low Frequency Applications"
   (section 2: fclk = 100 kHz, C1 = 0.8 pF, p = 1.5) from its equation (13),
   Iref = VT * fclk * C1 * ln p, and prints that beside the 1 nA the paper
   claims for it.
2. Sizes the sg13_hv version for 5 nA at 27 °C: p in whole units of M1 and
   C1 as one square cap_cmim, from the same equation and the kit's cap_cmim
   area and fringe terms.
3. Block 2 (start-up) from its RC time constant: the paper's section 2,
   equation (14) (M11's on resistance in the linear region) and (15)
   (tau = CS * R_on), the time the paper reads from it (CS charged to 30 %
   of its final value: about 0.4 tau), and, because here the error
   amplifier's loop and not the start-up sets the settling, the loop's
   unity-gain frequency and the settling to 1 % it predicts. `--figures F`
   prints the start-up bench's simulated settling beside them.

Run: build/venv/bin/python -m ifnano.sizing
"""
from __future__ import annotations

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit, ptat_ref
from .measure import vt

PAPER_FCLK = 100e3
PAPER_C1 = 0.8e-12
PAPER_P = 1.5
PAPER_CLAIM = 1e-9          # the paper's stated Iref at 27 °C
TARGET_IREF = 5e-9          # the middle of the specification's 4.0..6.0 nA row
TARGET_TEMP_C = 27.0
FCLK = 100e3                # the statement of work's external clock
GRID_UM = 0.005             # layout drawing grid


def iref_equation(temp_c: float, fclk: float, c1: float, p: float) -> float:
    """The paper's equation (13): Iref = VT * fclk * C1 * ln p."""
    if p <= 1 or c1 <= 0 or fclk <= 0:
        raise ValueError("need p > 1, C1 > 0, fclk > 0")
    return vt(temp_c) * fclk * c1 * math.log(p)


def cmim_side_for(c: float) -> float:
    """Side (µm) of the square cap_cmim with capacitance c at cap_typ,
    rounded to the drawing grid: a*s^2 + 4*f*s = c."""
    a, f = kit.CMIM_F_PER_UM2, kit.CMIM_F_PER_UM
    s = (-4 * f + math.sqrt((4 * f) ** 2 + 4 * a * c)) / (2 * a)
    return round(s / GRID_UM) * GRID_UM


@dataclass(frozen=True)
class Sizing:
    p: int
    c1_ideal: float       # F, from the equation
    c1_side: float        # µm, square cap_cmim on the drawing grid
    c1_drawn: float       # F, that cmim at cap_typ
    iref_drawn: float     # A, the equation with the drawn C1
    vr: float             # V, VT ln p across the switched capacitor


def size(target: float = TARGET_IREF, temp_c: float = TARGET_TEMP_C,
         fclk: float = FCLK, p: int = 8) -> Sizing:
    """p = 8: M2 is eight units of M1 (one device of eight gate fingers of
    M1's width). The layout draws M1 and M2 side by side; the common-centroid
    M1/M2 array with dummies of work item 6 is not drawn yet (the unmet list
    holds it). p = 8 gives VR = VT ln 8 = 54 mV at 27 °C, against which
    switch charge injection and the M1/M2 offset are meant to be small;
    neither is measured here. C1 then follows from equation (13)."""
    c1 = target / (vt(temp_c) * fclk * math.log(p))
    side = cmim_side_for(c1)
    drawn = kit.cmim_capacitance(side, side)
    return Sizing(p, c1, side, drawn, iref_equation(temp_c, fclk, drawn, p),
                  vt(temp_c) * math.log(p))


# sg13_hv_nmos in its linear region at 27 °C, mos_tt (for equation 14):
# Id = KP * W/L * (VGS - VTH) * VDS, fitted to a DC sweep of a 4/4 µm device
# at VDS = 50 mV over VGS 1.5..2.5 V (tests/test_sizing.py runs the sweep
# again on the kit's model and compares).
KP_HV_N = 131.5e-6          # A/V²
VTH_HV_N = 0.512            # V
# Weak-inversion slope factors (kit-and-tool facts: hv nmos 1.29-1.44, pmos
# 1.48-1.66 over -40..125 °C), for the loop estimate only.
N_NMOS, N_PMOS = 1.35, 1.5


@dataclass(frozen=True)
class Startup:
    vdd: float
    vgs11: float          # M11's gate drive while M10 pulls the gates up
    r_on: float           # equation (14)
    tau: float            # equation (15)
    t_release: float      # CS to 30 % of its final value: tau * ln(1/0.7)
    i_tail: float         # error amplifier tail current at Iref
    f_unity: float        # loop unity-gain frequency estimate
    t_settle: float       # ln(100) / (2 pi f_unity)


def startup_estimate(prm: ptat_ref.PtatRefParams | None = None, vdd: float = 3.3,
                     iref: float = TARGET_IREF, temp_c: float = TARGET_TEMP_C) -> Startup:
    """Equations (14) and (15) for M11 and CS, with M11's gate pulled to
    VDD - VTH by M10 (the paper: M10 "pulls up the gates of M1,2 to VDD");
    and the loop: the error amplifier's output current charges CG, so the
    loop is an integrator with gain gm(MI1) * k / (s CG), k = ln p / (1 + ln p)
    * nP/nN (the core's drain-current difference per volt of ng over M3's
    diode), gm(MI1) = (I_tail / 2) / (nN VT), I_tail = Iref * (Wt/Lt)/(Wn/Ln)."""
    prm = prm or ptat_ref.PtatRefParams()
    st, core, amp = prm.startup, prm.core, prm.amp
    vgs11 = vdd - VTH_HV_N
    r_on = 1.0 / (KP_HV_N * st.w11 / st.l11 * (vgs11 - VTH_HV_N))
    tau = st.cs * r_on
    t_rel = tau * math.log(1 / 0.7)
    i_tail = iref * (amp.wt / amp.lt) / (core.wn / core.ln)
    gm = (i_tail / 2) / (N_NMOS * vt(temp_c))
    k = math.log(core.p) / (1 + math.log(core.p)) * N_PMOS / N_NMOS
    fu = k * gm / (2 * math.pi * amp.cg)
    return Startup(vdd, vgs11, r_on, tau, t_rel, i_tail, fu, math.log(100) / (2 * math.pi * fu))


def simulated_settling(figures_json: Path) -> float | None:
    """The start-up bench's settling time at the typical corner, 27 °C and
    3.3 V on the schematic view, from a flow's figures.json."""
    doc = json.loads(Path(figures_json).read_text())
    for f in doc.get("figures", []):
        if (f.get("row"), f.get("view"), f.get("corner"), f.get("temp_c"), f.get("vdd")) == \
                ("settling", "schematic", kit.TYPICAL.name, 27.0, 3.3):
            return float(f["value"])
    return None


def report(figures_json: Path | None = None) -> str:
    paper = iref_equation(27.0, PAPER_FCLK, PAPER_C1, PAPER_P)
    s = size()
    out = [
        "Published point (fclk 100 kHz, C1 0.8 pF, p 1.5, 27 C):",
        f"  VT*fclk*C1*ln p = {paper * 1e9:.3f} nA   paper claims {PAPER_CLAIM * 1e9:.3f} nA"
        f"   ({(paper / PAPER_CLAIM - 1) * 100:+.1f} %)",
        f"sg13_hv sizing for {TARGET_IREF * 1e9:.1f} nA at {TARGET_TEMP_C:g} C, fclk {FCLK / 1e3:g} kHz:",
        f"  p = {s.p} (M2 = {s.p} units of M1), VR = VT ln p = {s.vr * 1e3:.1f} mV",
        f"  C1 = {s.c1_ideal * 1e12:.4f} pF -> cap_cmim {s.c1_side:.3f} um square"
        f" = {s.c1_drawn * 1e12:.4f} pF at cap_typ",
        f"  Iref by equation (13) with the drawn C1: {s.iref_drawn * 1e9:.3f} nA",
    ]
    u = startup_estimate()
    st = ptat_ref.PtatRefParams().startup
    out += [
        f"Start-up (block 2) at {u.vdd:g} V, 27 C: CS {st.cs * 1e12:.3f} pF, M11 {st.w11:g}/{st.l11:g} um,"
        f" KP {KP_HV_N * 1e6:.1f} uA/V2, VTH {VTH_HV_N:.3f} V",
        f"  equation (14): R_on(M11) at VGS {u.vgs11:.2f} V = {u.r_on / 1e3:.2f} kOhm",
        f"  equation (15): tau = CS * R_on = {u.tau * 1e9:.3f} ns;"
        f" CS to 30 % (M10 released) after {u.t_release * 1e9:.3f} ns",
        f"  by equation (15) the start-up releases long before the 10 us ramp ends; the settling"
        f" is then set by the loop:",
        f"  error amplifier tail {u.i_tail * 1e9:.3f} nA, loop unity gain about {u.f_unity:.0f} Hz,"
        f" predicted settling to 1 % ln(100)/(2 pi fu) = {u.t_settle * 1e3:.3f} ms",
    ]
    if figures_json is not None:
        sim = simulated_settling(figures_json)
        out.append(f"  simulated settling (start-up bench, {kit.TYPICAL.name}, 27 C, 3.3 V, schematic): "
                   + (f"{sim * 1e3:.3f} ms" if sim is not None else f"not in {figures_json}"))
    return "\n".join(out)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--figures", type=Path, help="a flow's figures.json: print its simulated settling")
    a = ap.parse_args(argv)
    print(report(a.figures))
    # asked for the simulated figure and it is not there: not a pass
    return 1 if a.figures is not None and simulated_settling(a.figures) is None else 0


if __name__ == "__main__":
    sys.exit(main())
