"""Writes the damaged copies of the default design's LVS netlist kept in this
folder (netlist_*.cdl), each from the netlist that `python -m ifnano.ptat_ref
--lvs` writes (the cell that is laid out). Each copy says in its first line whether it is a deliberate
test bug (the gates must fail it) or a change they must pass.
tests/test_layout_faults.py checks that every file here equals what this
script writes today, so a change of the design shows up as a stale case.

    build/venv/bin/python tests/cases/signoff/make_netlists.py   # rewrite them
"""
from __future__ import annotations

import io
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from ifnano import ptat_ref  # noqa: E402

W0 = ptat_ref.PtatRefParams().core.wn       # M1's w in um


def clean() -> str:
    buf = io.StringIO()
    ptat_ref.write_lvs_netlist(ptat_ref.PtatRefParams(), buf)
    return buf.getvalue()


def _device(text: str, name: str, edit) -> str:
    out = []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].upper() == name:
            line = " ".join(edit(t) for t in tok)
        out.append(line)
    return "\n".join(out) + "\n"


def _param(key: str, value: str):
    return lambda t: f"{t.split('=')[0]}={value}" if t.lower().startswith(key + "=") else t


def _swap_ports(text: str, a: str, b: str) -> str:
    out = []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            low = [t.lower() for t in tok]
            i, j = low.index(a), low.index(b)
            tok[i], tok[j] = tok[j], tok[i]
            line = " ".join(tok)
        out.append(line)
    return "\n".join(out) + "\n"


# name: (what the damage is, the edit of the clean netlist's text)
CASES = {
    "no_ends": ("the .ENDS line removed",
                lambda t: "".join(ln for ln in t.splitlines(True) if ln.strip().lower() != ".ends")),
    "trailing_line": ("a last line that is not SPICE (KLayout's reader skips it with a warning)",
                      lambda t: t + "@@@ not a SPICE line\n"),
    "upper": ("the whole netlist upper-cased (equivalent SPICE)", lambda t: t.upper()),
    "ports_swapped": ("ports iref and clk swapped on the .subckt line",
                      lambda t: _swap_ports(t, "iref", "clk")),
    "upper_ports_swapped": ("upper-cased, and ports IREF and CLK swapped on the .SUBCKT line",
                            lambda t: _swap_ports(t.upper(), "iref", "clk")),
    "m2_ng7": ("M2 ng=7 (one finger less than the layout's 8), w kept",
               lambda t: _device(t, "M2", _param("ng", "7"))),
    "m2_ng9": ("M2 ng=9 (one finger more than the layout's 8), w kept",
               lambda t: _device(t, "M2", _param("ng", "9"))),
    "m2_ng4_m2": ("M2 as ng=4 m=2 of w=16u: the same eight 4 um fingers",
                  lambda t: _device(_device(_device(t, "M2", _param("ng", "4")), "M2", _param("m", "2")),
                                    "M2", _param("w", "16u"))),
    "m2_finger_w_past": ("M2 w=32.008u: each of its 8 fingers 1 nm (one database unit) wider",
                         lambda t: _device(t, "M2", _param("w", "32.008u"))),
    "m2_finger_w_inside": ("M2 w=32.0032u: each finger 0.4 nm wider, under half a database unit",
                           lambda t: _device(t, "M2", _param("w", "32.0032u"))),
    "w_past": ("M1 w 3e-6 relative wider: past KLayout's default LVS tolerance (1e-6)",
               lambda t: _device(t, "M1", _param("w", f"{W0 * (1 + 3e-6):.10g}u"))),
    "w_inside": ("M1 w 0.3e-6 relative wider: inside KLayout's default LVS tolerance (1e-6)",
                 lambda t: _device(t, "M1", _param("w", f"{W0 * (1 + 0.3e-6):.10g}u"))),
    "comment_in_continuation": (
        "M1's l=, ng= and m= on a '+' line after a comment line (the kit's LVS run read M1 "
        "with L = 100 um, its default: it does not join the line across the comment)",
        lambda t: _split_after(t, "M1", "w=", "* a comment line between a line and its continuation")),
    "device_after_ends": ("one more MOS device (MX) written after .ENDS, outside the cell",
                          lambda t: t + "MX vdd vss vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1\n"),
    "dup_instance": ("M2 renamed M1: two devices of one name in the cell",
                     lambda t: _rename(t, "M2", "M1")),
    "dup_param": ("M1 given w twice (w=8u, then its own w): which one counts is the reader's choice",
                  lambda t: _device(t, "M1", lambda x: "w=8u " + x if x.lower().startswith("w=") else x)),
    "subckt_params": ("a parameter on the .SUBCKT line (params: x=1)",
                      lambda t: _subckt_line(t, lambda ln: ln + " params: x=1")),
    "extra_device_no_w": ("one more MOS device (MX) in the cell with no w= (a reader that skips it "
                          "sees the layout's devices)",
                          lambda t: t.replace(".ENDS", "MX vdd vss vss vss sg13_hv_nmos l=1u ng=1 m=1\n.ENDS")),
}


def _split_after(text: str, name: str, key: str, between: str) -> str:
    """Split device `name`'s line after its `key` parameter, with the line
    `between` before the '+' continuation."""
    out = []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].upper() == name:
            i = next(k for k, t in enumerate(tok) if t.lower().startswith(key)) + 1
            line = " ".join(tok[:i]) + "\n" + between + "\n+ " + " ".join(tok[i:])
        out.append(line)
    return "\n".join(out) + "\n"


def _rename(text: str, old: str, new: str) -> str:
    out = []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].upper() == old:
            line = " ".join([new] + tok[1:])
        out.append(line)
    return "\n".join(out) + "\n"


def _subckt_line(text: str, edit) -> str:
    return "\n".join(edit(ln) if ln.lower().startswith(".subckt") else ln
                     for ln in text.splitlines()) + "\n"


# the copies that the gates must pass (the same circuit, or a change inside
# the limit); every other copy is a deliberate test bug that they must fail
PASSING = ("upper", "m2_ng4_m2", "m2_finger_w_inside", "w_inside")


def make(name: str) -> str:
    what, edit = CASES[name]
    text = edit(clean())
    assert text != clean(), name
    head = ("Test case, the gates must pass it: a changed copy of the LVS netlist"
            if name in PASSING else
            "Deliberate test bug, the gates must fail it: a damaged copy of the LVS netlist")
    return f"* {head}: {what}.\n" + text


def path(name: str) -> Path:
    return HERE / f"netlist_{name}.cdl"


if __name__ == "__main__":
    for name in CASES:
        path(name).write_text(make(name))
        print(path(name))
