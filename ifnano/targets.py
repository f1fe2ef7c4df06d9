"""Design targets of this project: ours, beyond the specification.

They are printed beside the specification's limits, never in their place,
and gate nothing: a target missed is printed as missed. The specification's
limits live in ifnano/spec.py only. Each target names the specification's
row it sharpens (or None for a figure no row holds), and its side.
"""
from __future__ import annotations

from dataclasses import dataclass

from . import measure


@dataclass(frozen=True)
class Target:
    key: str              # row key of ifnano.spec, or a reported figure's name
    lo: float | None      # SI units, as the row's figures
    hi: float | None
    text: str             # as printed
    why: str              # what it sharpens, and why


IDEAL_RATIO = measure.ideal_ptat_ratio()       # 398.15/233.15

TARGETS = (
    Target("settling", None, 0.25e-3, "at most 0.25 ms at every point",
           "the specification's row allows 2 ms; a probe deck of this loop settled in 0.21-0.32 ms"),
    Target("ripple", None, 0.1e-2, "at most 0.1 % p-p",
           "the specification's row allows 2 %"),
    Target("line_sensitivity", None, 0.3e-2, "at most 0.3 %/V",
           "the specification's row allows 3 %/V"),
    Target("ptat_ratio", IDEAL_RATIO * 0.995, IDEAL_RATIO * 1.005,
           "within ±0.5 % of 398.15/233.15",
           "the specification's row allows 1.55 to 1.85"),
    Target("clock_driver_current", None, 3e-9,
           "clock driver at most 3 nA at mos_tt/cap_typ, 27 °C, 3.3 V (10 ns input edges)",
           "no row holds it alone; the specification's supply row allows 80 nA for blocks 1 to 3"),
    Target("clock_nonoverlap", 50e-9, None, "non-overlap at least 50 ns at every point",
           "the statement asks for non-overlapping phases (any positive gap)"),
    Target("supply_current_total", None, 20e-9,
           "blocks 1 to 3 at most 20 nA at 3.3 V and 27 °C",
           "the specification's row allows 80 nA"),
    Target("iref_mismatch", None, 1.5e-2, "σ/μ of Iref at most 1.5 %",
           "the specification's stretch row allows 3 %"),
    Target("startup_branch_current", None, 50e-12,
           "start-up branch at most 50 pA in steady state",
           "the statement asks for zero static current (leakage only)"),
)
TARGETS_BY_KEY = {t.key: t for t in TARGETS}


def meets(t: Target, value: float) -> bool:
    """The target holds for one value (NaN never does)."""
    if value != value:
        return False
    return (t.lo is None or value >= t.lo) and (t.hi is None or value <= t.hi)
