"""The outcome of one gate (a sign-off step or a layout check).

A verdict is decided only when the check ran to its end: `complete` says
so. A decided failure names the terms of the verdict that failed in
`failed` (for example "deck_mismatch", "ports_order", "drc_rule:MIM.b",
"ring_open"), so that a fault test can require the named check to have
failed for the named reason. A check that could not run to its end (a
crash, a missing or truncated report, no exit code) has complete False and
is never a pass, nor a catch.
"""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass
class Result:
    """ok only if the check ran to its end and every term of it passed."""
    name: str
    ok: bool
    reasons: list[str] = field(default_factory=list)
    details: dict = field(default_factory=dict)
    failed: list[str] = field(default_factory=list)
    complete: bool = True

    def __post_init__(self):
        if self.ok and (self.failed or not self.complete):
            raise ValueError(f"{self.name}: a pass cannot carry failed terms "
                             "or an incomplete run")

    def caught_by(self, term: str) -> bool:
        """True when the check ran to its end and failed on `term`."""
        return self.complete and not self.ok and term in self.failed

    def __str__(self) -> str:
        state = "PASS" if self.ok else ("FAIL" if self.complete else "FAIL (did not run to its end)")
        head = f"{self.name}: {state}"
        if self.failed:
            head += f" [{', '.join(self.failed)}]"
        return "\n  ".join([head] + list(self.reasons))
