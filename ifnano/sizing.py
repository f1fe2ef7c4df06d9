"""Block 1 sizing script, first form (statement of work, work item 1).

1. Rebuilds the published design point of "Low Power Fast Settling Switched
   Capacitor PTAT Current Reference Circuit for Low Frequency Applications"
   (section 2: fclk = 100 kHz, C1 = 0.8 pF, p = 1.5) from its equation (13),
   Iref = VT * fclk * C1 * ln p, and prints that beside the 1 nA the paper
   claims for it.
2. Sizes the sg13_hv version for 5 nA at 27 °C: p in whole units of M1 and
   C1 as one square cap_cmim, from the same equation and the kit's cap_cmim
   area and fringe terms.

Run: build/venv/bin/python -m ifnano.sizing
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass

from . import kit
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


def report() -> str:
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
    return "\n".join(out)


def main() -> int:
    print(report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
