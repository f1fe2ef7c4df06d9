"""Sign-off gates of a layout: DRC, LVS (+ port order and fingers), guard
ring, ports.

    python -m ifnano.signoff drc   --gds F [--cell ptat_ref] [--netlist N] [--run-dir D]
    python -m ifnano.signoff lvs   --gds F --netlist N [--cell ptat_ref] [--run-dir D]
    python -m ifnano.signoff ring  --gds F [--cell ptat_ref] [--netlist N]
    python -m ifnano.signoff ports --netlist N [--cell ptat_ref]

The cell defaults to the one that is laid out (ptat_ref); every gate takes
the cell it is handed, with that cell's device table and ports
(ifnano.designs: ptat_ref or ptat_core, or the parameters given).

Each exits 0 only on a clean pass and non-zero on any miss, including a
missing, empty, truncated or garbled report. Without --run-dir each run
gets a fresh folder of its own under build/signoff_cli/ (printed), so two
runs at once never read each other's reports; a folder that another run
holds is refused (a lock), and every report read must be newer than the run.

Every verdict is a gate.Result: `complete` says the check ran to its end,
`failed` names the terms that failed. A fault is caught only by a complete
result that failed on the fault's term (Result.caught_by).

The design check comes first in every gate (drc, lvs, ring): the file must
hold exactly one top cell (term "second_top_cell" otherwise), that cell
must be the one named (compared exactly as given: "top_cell"), and it must
hold devices ("no_devices") in the numbers of the netlist's devices
("device_count": MOS gates counted as ng*m fingers per device type, MIM
shapes as m per cap_cmim). Without a netlist (drc, ring) the device table of
the given parameters, else the default design's of the cell
(designs.devices: ptat_ref.devices for ptat_ref), is the reference. A file that
fails the first three terms is refused without running the kit's deck: the
deck looks at the named cell only, so its verdict would not be about the
file; a file whose devices differ in number from the netlist's is refused
the same way ("device_count"). A refusal is a decided failure (complete
True); `lvs` still runs its own netlist, port-order and finger checks.

DRC: the kit's full deck (main + the extra "maximal" rules; density off on
a cell: --no_density; never --disable_extra_rules). Decided only if the
runner gave an exit code of 0 or 1, its output holds exactly one verdict
(`DRC Check Passed` or the violated-rules list), the merged
`<gds>_<cell>_full.lyrdb` of this run parses, and the three agree (exit 0,
pass banner and zero items; or exit 1, failed banner and items). A decided
failure names each rule with markers as "drc_rule:<rule>".

LVS: the kit's run_lvs.py in deep mode with strict top ports (never
--ignore_top_ports_mismatch). It exits 0 on a mismatch, so its log is
judged: decided only with exit code 0 and a log that says exactly one of
`Congratulations! Netlists match.` and `Netlists don't match` (a mismatch
is "deck_mismatch"). What the kit deck does not check, `lvs` adds:
  - the netlist is read by the project's own strict reader (every line a
    comment, blank, .subckt/.ends/.end/.param/.global, an M/C/R/X/D/Q device
    line of its shape or a '+' continuation; every .subckt closed by .ends;
    no continuation after a comment or blank line, no parameters on a
    .subckt line, no device outside a .subckt, no instance name twice in a
    .subckt, no parameter twice on a line: see read_netlist):
    "netlist_syntax", "netlist_unclosed"; a warning of KLayout's netlist
    reader in the run's output (it skips a line it cannot read and still
    says match) is "netlist_warning";
  - the port order of the .subckt line against the cell's declared ports
    (designs.ports: ptat_ref.PORTS for ptat_ref), names and
    cell compared case-insensitively as SPICE does: "ports_order";
  - the fingers, layout against netlist (the deck ignores ng): the multiset
    of (device type, finger width, L) of the layout's gates (GatPoly over
    Activ; pmos in NWell under pSD, nmos outside both; hv under
    ThickGateOx) and of its MIM rectangles (cap_cmim, sides) against the
    netlist's devices expanded to ng*m fingers of w/ng (m MIMs per
    cap_cmim), all rounded to the layout's database unit: "fingers".

Ring: the design check, then the ring's geometry: ifnano.ring.check (the
switched node found by connectivity, the innermost closed p+ tap ring
around C1 and the switches, tied to vss, of the kit's minimum width all
round; its terms are in that module).
"""
from __future__ import annotations

import argparse
import ast
import fcntl
import os
import re
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ET
from collections import Counter
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from . import designs, kit
from .gate import Result

__all__ = ["Result", "run_drc", "run_lvs", "check_ring", "check_ports", "check_design",
           "check_fingers", "read_netlist", "judge_drc", "judge_lvs"]

# Markers in the kit runners' output.
DRC_PASS = "DRC Check Passed"
DRC_FAIL = "DRC Check Failed"
DRC_VIOLATED = re.compile(r"Violated rules are\s*:\s*(\{.*?\}|set\(\))")
LVS_MATCH = "Congratulations! Netlists match."
LVS_MISMATCH = "Netlists don't match"
# KLayout's warnings ("Warning: Line ignored in X, line N") and the runners'
# logging level column ("| WARNING |").
WARNING_LINE = re.compile(r"^\s*Warning:|\|\s*WARNING\s*\|", re.MULTILINE)

# A report written more than this many seconds before its run started is
# another run's (file times are coarser than the clock).
STALE_SLACK_S = 1.0
# Fresh run folders of the CLI (relative to the working folder).
CLI_RUNS = Path("build") / "signoff_cli"

# Terms after which the kit's deck is not run: the deck would look at the
# named cell only, not at the file.
REFUSED = ("no_layout", "top_cell", "second_top_cell", "no_devices", "device_count", "no_subckt",
           "no_netlist")


def _python_exe() -> str:
    exe = os.environ.get(kit.PYTHON_EXE_ENV, "")
    if not exe:
        raise RuntimeError(f"${kit.PYTHON_EXE_ENV} is not set (the Python that runs the kit decks)")
    return exe


def _merge(name: str, parts: list[Result], details: dict | None = None) -> Result:
    """One verdict from several: complete only if each part ran to its end."""
    reasons = [r for p in parts for r in p.reasons]
    failed: list[str] = []
    for p in parts:
        failed += [t for t in p.failed if t not in failed]
    complete = all(p.complete for p in parts)
    ok = complete and not failed and all(p.ok for p in parts)
    if not ok and complete and not failed:      # a part failed without naming a term
        failed = [p.name for p in parts if not p.ok]
    return Result(name, ok, reasons, details or {}, failed, complete)


# ---------------------------------------------------------------- run folders
class RunFolderBusy(RuntimeError):
    """Another run holds the run folder."""


@contextmanager
def _run_folder(run_dir: Path, stale: tuple[str, ...]):
    """Hold run_dir for one run (an flock, released when the run ends or its
    process dies) and clear the reports an earlier run left there."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    fd = os.open(run_dir / ".signoff.lock", os.O_CREAT | os.O_RDWR, 0o644)
    try:
        try:
            fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise RunFolderBusy(f"run folder {run_dir} is in use by another run") from None
        for pattern in stale:
            for old in run_dir.glob(pattern):
                old.unlink()
        yield run_dir
    finally:
        os.close(fd)


def _fresh(path: Path, not_before: float | None) -> str | None:
    """None if path was written during this run, else the reason."""
    if not_before is None:
        return None
    age = not_before - path.stat().st_mtime
    if age > STALE_SLACK_S:
        return f"{path} is older than this run ({age:.1f} s before it started): another run's"
    return None


def new_run_dir(kind: str, root: Path = CLI_RUNS) -> Path:
    """A fresh run folder of its own (for the CLI and the Makefile)."""
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{kind}_", dir=root))


# ---------------------------------------------------------------- netlist reader
SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$",
                          re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}
NAME = re.compile(r"^[^=\s]+$")
ASSIGN = re.compile(r"^[A-Za-z_][\w.]*=[^=\s]+$")
# device letter: (least, most) positional tokens after the instance name
DEVICE_SHAPE = {"M": (5, 5), "C": (3, 4), "R": (3, 4), "D": (3, 4), "Q": (4, 6), "X": (2, 10_000)}


def spice_number(tok: str) -> float | None:
    """A SPICE number with its scale factor (case-insensitive), or None."""
    m = SPICE_NUMBER.match(tok.strip())
    if not m:
        return None
    return float(m.group(1)) * SCALE[m.group(2).lower() if m.group(2) else None]


@dataclass
class Device:
    name: str
    nodes: list[str]
    model: str                 # lower case ('' when the line gives a value only)
    params: dict[str, str]     # lower-case keys
    line: int


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    line: int = 0
    closed: bool = False


@dataclass
class NetlistRead:
    subckts: dict[str, Subckt]            # lower-case name -> definition
    problems: list[tuple[str, str]]       # (term, reason)

    def cell(self, name: str) -> Subckt | None:
        return self.subckts.get(name.lower())


def read_netlist(text: str) -> NetlistRead:
    """The project's strict reader of an LVS netlist (CDL/SPICE subset).

    Every line is a comment ('*'), blank, a '+' continuation, one of
    .subckt/.ends/.end/.param/.global, or an M/C/R/X/D/Q device line of its
    shape (instance name, its nodes, model/value, key=value parameters).
    Every .subckt is closed by .ends; nothing follows .end. Problems are
    ("netlist_syntax" | "netlist_unclosed", reason).

    Also refused, because readers differ on them or drop them: a '+'
    continuation after a comment or blank line (in the kit's LVS run here
    KLayout's reader did not join a device line across a comment line: it
    read M1 with L = 100 um, its default, while this reader would join it); parameters on a .subckt
    line (on `params: x=1` and on `x=1` there, the kit's LVS run here
    stopped with exit code 1: "Can't find a schematic counterpart for the
    top cell"); a device line outside any .subckt (it belongs to no
    cell, and no check would look at it); an instance name used twice in a
    .subckt, and a parameter given twice on one line (names compared
    case-insensitively)."""
    problems: list[tuple[str, str]] = []
    logical: list[tuple[int, str]] = []
    gap = 0                        # line number of a comment/blank line since the last logical line
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            gap = gap or no
            continue
        if line.lstrip().startswith("+"):
            if not logical:
                problems.append(("netlist_syntax", f"line {no}: continuation with nothing to continue"))
                continue
            if gap:
                problems.append(("netlist_syntax", f"line {no}: '+' continuation after the comment or "
                                                   f"blank line {gap}: readers differ on what it continues"))
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + line.lstrip()[1:])
            continue
        gap = 0
        logical.append((no, line.strip()))

    subckts: dict[str, Subckt] = {}
    cur: Subckt | None = None
    ended = False
    for no, line in logical:
        tok = line.split()
        head = tok[0].lower()
        if ended:
            problems.append(("netlist_syntax", f"line {no}: text after .end: {line[:60]!r}"))
            continue
        if head == ".subckt":
            if cur is not None:
                problems.append(("netlist_unclosed", f"line {no}: .subckt inside .subckt {cur.name} "
                                                     f"(line {cur.line}) that has no .ends"))
            if len(tok) < 2 or "=" in tok[1]:
                problems.append(("netlist_syntax", f"line {no}: .subckt without a name"))
                cur = None
                continue
            ports, rest = [], tok[2:]
            for i, t in enumerate(rest):
                if t.lower() == "params:" or "=" in t:
                    problems.append(("netlist_syntax", f"line {no}: parameters on the .subckt line "
                                                       f"({' '.join(rest[i:])[:60]!r}): the kit's LVS "
                                                       f"run finds no schematic cell for them"))
                    break
                ports.append(t)
            cur = Subckt(tok[1], ports, line=no)
            if tok[1].lower() in subckts:
                problems.append(("netlist_syntax", f"line {no}: .subckt {tok[1]} defined twice"))
            subckts[tok[1].lower()] = cur
        elif head == ".ends":
            if cur is None:
                problems.append(("netlist_syntax", f"line {no}: .ends without .subckt"))
            elif len(tok) > 2 or (len(tok) == 2 and tok[1].lower() != cur.name.lower()):
                problems.append(("netlist_syntax", f"line {no}: {line!r} does not close .subckt {cur.name}"))
            else:
                cur.closed = True
            cur = None
        elif head == ".end":
            if len(tok) != 1:
                problems.append(("netlist_syntax", f"line {no}: {line!r}"))
            ended = True
        elif head == ".param":
            if len(tok) < 2 or not all(ASSIGN.match(t) for t in tok[1:]):
                problems.append(("netlist_syntax", f"line {no}: .param needs name=value: {line!r}"))
        elif head == ".global":
            if len(tok) < 2 or not all(NAME.match(t) for t in tok[1:]):
                problems.append(("netlist_syntax", f"line {no}: .global needs node names: {line!r}"))
        elif head[0].upper() in DEVICE_SHAPE and NAME.match(tok[0]):
            dev = _device(tok, no, problems)
            if cur is None:
                problems.append(("netlist_syntax", f"line {no}: device {tok[0]} outside any .subckt"))
            elif dev is not None:
                if any(d.name.lower() == dev.name.lower() for d in cur.devices):
                    problems.append(("netlist_syntax", f"line {no}: device name {dev.name} used twice "
                                                       f"in .subckt {cur.name}"))
                cur.devices.append(dev)
        else:
            problems.append(("netlist_syntax", f"line {no}: not a SPICE line of this netlist's form: "
                                               f"{line[:60]!r}"))
    if cur is not None:
        problems.append(("netlist_unclosed", f".subckt {cur.name} (line {cur.line}) has no .ends"))
    return NetlistRead(subckts, problems)


def _device(tok: list[str], no: int, problems: list) -> Device | None:
    letter = tok[0][0].upper()
    pos, params = [], {}
    for i, t in enumerate(tok[1:]):
        if "=" in t:
            rest = tok[1 + i:]
            bad = [x for x in rest if not ASSIGN.match(x)]
            if bad:
                problems.append(("netlist_syntax", f"line {no}: {tok[0]}: bad parameter {bad[0]!r}"))
                return None
            keys = [x.partition("=")[0].lower() for x in rest]
            twice = sorted({k for k in keys if keys.count(k) > 1})
            if twice:      # refused; the device is kept with the last value (as KLayout reads it)
                problems.append(("netlist_syntax", f"line {no}: {tok[0]}: parameter "
                                                   f"{', '.join(twice)} given twice"))
            params = {k.lower(): v for k, _, v in (x.partition("=") for x in rest)}
            break
        pos.append(t)
    least, most = DEVICE_SHAPE[letter]
    if not least <= len(pos) <= most:
        problems.append(("netlist_syntax", f"line {no}: {tok[0]}: {len(pos)} nodes/model/value "
                                           f"fields, a {letter} line has {least}..{most}"))
        return None
    if letter == "M":
        nodes, model = pos[:4], pos[4]
    elif letter in "CRD":
        nodes, more = pos[:2], pos[2:]
        # n1 n2 value | n1 n2 model | n1 n2 model value (C/R); D: n1 n2 model [area]
        model = ""
        if letter == "D" or spice_number(more[0]) is None:
            model = more[0]
            more = more[1:]
        if len(more) > 1 or (more and spice_number(more[0]) is None):
            problems.append(("netlist_syntax", f"line {no}: {tok[0]}: {' '.join(more)!r} is not one value"))
            return None
    elif letter == "Q":
        # c b e [s] model [area]
        if spice_number(pos[-1]) is not None and len(pos) >= 5:
            pos = pos[:-1]
        nodes, model = pos[:-1], pos[-1]
        if not 3 <= len(nodes) <= 4:
            problems.append(("netlist_syntax", f"line {no}: {tok[0]}: a Q line has 3 or 4 nodes"))
            return None
    else:  # X
        nodes, model = pos[:-1], pos[-1]
    return Device(tok[0], nodes, model.lower(), params, no)


def default_netlist_text(params=None, cell: str = designs.DEFAULT_CELL) -> str:
    """The LVS netlist (the device table) of the design with `params`
    (default: the default design of `cell`), as `python -m ifnano.<cell>
    --lvs` writes it."""
    return designs.lvs_text(cell, params)


# ---------------------------------------------------------------- devices
def netlist_fingers(sub: Subckt, dbu: float) -> tuple[Counter, list[str]]:
    """The netlist's devices as fingers: (type, finger width, L) per MOS
    finger (ng*m per device, width w/ng) and (cap_cmim, side, side) per MIM
    (m per device), lengths in database units. Returns (multiset, problems)."""
    out: Counter = Counter()
    problems: list[str] = []

    def num(dev, key, default=None, whole=False):
        raw = dev.params.get(key)
        if raw is None:
            if default is None:
                problems.append(f"{dev.name}: no {key}=")
            return default
        v = spice_number(raw)
        if v is None or v <= 0 or (whole and abs(v - round(v)) > 1e-9):
            problems.append(f"{dev.name}: {key}={raw} is not a {'whole ' if whole else ''}positive number")
            return None
        return v

    to_db = lambda metres: int(round(metres * 1e6 / dbu))
    for dev in sub.devices:
        letter = dev.name[0].upper()
        if letter == "M" and dev.model in (kit.NMOS, kit.PMOS):
            w, l = num(dev, "w"), num(dev, "l")
            ng, m = num(dev, "ng", 1, True), num(dev, "m", 1, True)
            if None in (w, l, ng, m):
                continue
            out[(dev.model, to_db(w / ng), to_db(l))] += int(round(ng)) * int(round(m))
        elif letter == "C" and dev.model == kit.CMIM:
            w, l, m = num(dev, "w"), num(dev, "l"), num(dev, "m", 1, True)
            if None in (w, l, m):
                continue
            a, b = sorted((to_db(w), to_db(l)))
            out[(kit.CMIM, a, b)] += int(round(m))
        else:
            # a device this check cannot draw from layout (or an X call):
            # it stays in the multiset, so that it can never match
            out[(f"{letter} {dev.model or 'value'}", 0, 0)] += 1
    return out, problems


def layout_fingers(ly, top) -> Counter:
    """The layout's gates and MIMs (recursively under top), as in
    netlist_fingers: (type, finger width, L) per gate, where a gate is
    GatPoly over Activ, its width half the length of its edges on the
    source/drain Activ and L its area over that width; pmos lies in NWell
    under pSD, nmos outside both, hv under ThickGateOx. (cap_cmim, a, b)
    per MIM rectangle."""
    import klayout.db as db

    def region(name):
        li = ly.find_layer(*kit.DRAW_LAYERS[name])
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()

    activ, poly, psd, nwell = region("Activ"), region("GatPoly"), region("pSD"), region("NWell")
    tgo, mim = region("ThickGateOx"), region("MIM")
    sd_edges = (activ - poly).edges()
    out: Counter = Counter()
    for g in (activ & poly).merged().each():
        gr = db.Region(g)
        w = (gr.edges() & sd_edges).length() / 2
        if w <= 0:
            out[("gate without source/drain", 0, 0)] += 1
            continue
        l = int(round(g.area() / w))
        in_nw, in_psd = not (gr & nwell).is_empty(), not (gr & psd).is_empty()
        full_nw, full_psd = (gr - nwell).is_empty(), (gr - psd).is_empty()
        hv = (gr - tgo).is_empty()
        if full_nw and full_psd:
            kind = kit.PMOS if hv else "pmos without ThickGateOx"
        elif not in_nw and not in_psd:
            kind = kit.NMOS if hv else "nmos without ThickGateOx"
        else:
            kind = "gate partly in NWell/pSD"
        out[(kind, int(round(w)), l)] += 1
    for p in mim.each():
        if p.is_box():
            a, b = sorted((p.bbox().width(), p.bbox().height()))
            out[(kit.CMIM, a, b)] += 1
        else:
            out[("MIM not a rectangle", int(p.area()), 0)] += 1
    return out


def _kinds(fingers: Counter) -> Counter:
    """Counts per device type (MOS fingers, MIMs), from a finger multiset."""
    out: Counter = Counter()
    for (kind, _, _), n in fingers.items():
        out[kind] += n
    return out


def _read_layout(gds: Path):
    """(layout, None) or (None, reason)."""
    import klayout.db as db

    path = Path(gds)
    if not path.is_file():
        return None, f"layout missing: {path}"
    if path.stat().st_size == 0:
        return None, f"layout empty: {path}"
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        return None, f"layout unreadable: {e}"
    return ly, None


def _reference(netlist: Path | None, cell: str, params=None) -> tuple[Subckt | None, str, Result | None]:
    """The netlist's cell (else the device table of `params`, else the
    default design's), its source, or a failed Result when the netlist
    cannot give it."""
    if netlist is None:
        mod = designs.module_of(cell, params)
        text = default_netlist_text(params, mod.CELL)
        src = (f"the device table ({mod.__name__.split('.')[-1]}.devices) of the "
               + ("default design" if params is None else f"parameters {params}"))
        if mod.CELL != cell:
            # the table of another cell name (a renamed copy): its subckt
            text = text.replace(f".SUBCKT {mod.CELL} ", f".SUBCKT {cell} ", 1)
    else:
        path = Path(netlist)
        if not path.is_file() or path.stat().st_size == 0:
            return None, str(path), Result("design", False, [f"netlist missing or empty: {path}"],
                                           failed=["no_netlist"], complete=False)
        text, src = path.read_text(errors="replace"), str(path)
    sub = read_netlist(text).cell(cell)
    if sub is None:
        return None, src, Result("design", False, [f"no .subckt {cell} in {src}"], failed=["no_subckt"])
    return sub, src, None


def check_design(gds: Path, cell: str = designs.DEFAULT_CELL, netlist: Path | None = None,
                 params=None) -> Result:
    """The file is the design: exactly one top cell, named `cell` (exact),
    holding the netlist's devices in number (see the module doc). Without a
    netlist, the device table of `params` (default: the default design)."""
    ly, why = _read_layout(gds)
    if ly is None:
        return Result("design", False, [why], {"top_cells": None}, ["no_layout"], complete=False)
    tops = sorted(c.name for c in ly.top_cells())
    det: dict = {"top_cells": tops}
    failed, reasons = [], []
    if len(tops) > 1:
        failed.append("second_top_cell")
        reasons.append(f"the file holds {len(tops)} top cells ({', '.join(tops)}); "
                       f"the design {cell} must be the only one")
    if cell not in tops:
        failed.append("top_cell")
        where = "a cell under another top cell" if ly.has_cell(cell) else "absent"
        reasons.append(f"top cell {', '.join(tops) or '(none)'} is not the design {cell} ({cell} is {where})")
    if not ly.has_cell(cell):
        return Result("design", False, reasons, det, failed)
    got = layout_fingers(ly, ly.cell(cell))
    det["layout_devices"] = dict(_kinds(got))
    if not got:
        failed.append("no_devices")
        reasons.append(f"cell {cell} holds no transistor gate and no MIM")
        return Result("design", False, reasons, det, failed)
    sub, src, bad = _reference(netlist, cell, params)
    det["device_source"] = src
    if bad is not None:
        return _merge("design", [Result("design", False, reasons, det, failed), bad], det)
    want, problems = netlist_fingers(sub, ly.dbu)
    det["netlist_devices"] = dict(_kinds(want))
    if _kinds(got) != _kinds(want):
        failed.append("device_count")
        reasons.append(f"layout devices {_fmt(_kinds(got))} != {_fmt(_kinds(want))} in {src}")
    return Result("design", not failed, reasons, det, failed)


def _fmt(c: Counter) -> str:
    return "{" + ", ".join(f"{k} x{v}" for k, v in sorted(c.items(), key=str)) + "}"


def check_fingers(gds: Path, netlist: Path, cell: str = designs.DEFAULT_CELL) -> Result:
    """Fingers, layout against netlist (the kit's deck ignores ng)."""
    ly, why = _read_layout(gds)
    if ly is None:
        return Result("fingers", False, [why], failed=["no_layout"], complete=False)
    if not ly.has_cell(cell):
        return Result("fingers", False, [f"no cell {cell} in {gds}"], failed=["top_cell"])
    sub, src, bad = _reference(Path(netlist), cell)
    if bad is not None:
        return Result("fingers", False, bad.reasons, failed=bad.failed, complete=bad.complete)
    want, problems = netlist_fingers(sub, ly.dbu)
    got = layout_fingers(ly, ly.cell(cell))
    det = {"layout": {str(k): v for k, v in got.items()}, "netlist": {str(k): v for k, v in want.items()}}
    reasons = [f"netlist {p}" for p in problems]
    if got != want or problems:
        um = lambda k: f"{k[0]} {k[1] * ly.dbu:g}/{k[2] * ly.dbu:g} um"
        for k in sorted(set(got) | set(want), key=str):
            if got[k] != want[k]:
                reasons.append(f"{um(k)}: layout x{got[k]}, netlist x{want[k]}")
        return Result("fingers", False, reasons, det, ["fingers"])
    return Result("fingers", True, [], det)


# ---------------------------------------------------------------- DRC
def parse_drc_output(text: str | None) -> tuple[bool, list[str]]:
    """Judge the DRC runner's console output alone: (passed, reasons)."""
    v = _drc_verdict(text)
    return v["verdict"] == "pass", v["reasons"]


def _drc_verdict(text: str | None) -> dict:
    """{"verdict": "pass" | "fail" | None, "rules": set | None, "reasons"}."""
    if not text or not text.strip():
        return {"verdict": None, "rules": None, "reasons": ["DRC output is missing or empty"]}
    m = DRC_VIOLATED.search(text)
    rules = None
    reasons = []
    if m:
        try:
            rules = set(ast.literal_eval(m.group(1)))
        except (ValueError, SyntaxError):
            reasons.append(f"runner's violated-rules list unreadable: {m.group(1)[:80]}")
        reasons.append(f"runner lists violated rules: {m.group(1)}")
    says_fail = bool(m) or DRC_FAIL in text
    says_pass = DRC_PASS in text
    if says_fail and says_pass:
        return {"verdict": None, "rules": rules,
                "reasons": reasons + ["runner says both DRC Check Passed and failed"]}
    if not says_fail and not says_pass:
        return {"verdict": None, "rules": None,
                "reasons": ["runner never said DRC Check Passed or Failed (truncated or failed run)"]}
    if says_fail and DRC_FAIL not in text:
        reasons.append("runner never said DRC Check Failed")
    return {"verdict": "fail" if says_fail else "pass", "rules": rules, "reasons": reasons}


def parse_lyrdb(path: Path | None) -> tuple[int | None, list[str], dict]:
    """Count the items of a KLayout report database.

    Returns (count or None when the report is unusable, reasons, per-rule
    counts)."""
    if path is None:
        return None, ["no *_full.lyrdb report found"], {}
    path = Path(path)
    if not path.is_file():
        return None, [f"report missing: {path}"], {}
    if path.stat().st_size == 0:
        return None, [f"report empty: {path}"], {}
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        return None, [f"report garbled ({e}): {path}"], {}
    if root.tag != "report-database":
        return None, [f"not a KLayout report database (root <{root.tag}>): {path}"], {}
    cats, items = root.find("categories"), root.find("items")
    if cats is None or items is None:
        return None, [f"report has no <categories>/<items> (truncated?): {path}"], {}
    per_rule: dict[str, int] = {}
    n = 0
    for item in items.findall("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        per_rule[cat] = per_rule.get(cat, 0) + 1
        n += 1
    reasons = [f"{n} DRC marker(s): " + ", ".join(f"{k} x{v}" for k, v in sorted(per_rule.items()))] if n else []
    return n, reasons, per_rule


def find_full_report(run_dir: Path, gds: Path | None = None, cell: str | None = None) -> Path | None:
    """The merged report: `<gds stem>_<cell>_full.lyrdb` when both are given,
    else the only *_full.lyrdb of the folder (None if none or several)."""
    if gds is not None and cell is not None:
        path = Path(run_dir) / f"{Path(gds).stem}_{cell}_full.lyrdb"
        return path if path.is_file() else None
    found = sorted(Path(run_dir).glob("*_full.lyrdb"))
    return found[0] if len(found) == 1 else None


def judge_drc(output: str | None, report: Path | None, returncode: int | None,
              not_before: float | None = None) -> Result:
    """The DRC verdict from the runner's output, its exit code and its
    merged report (see the module doc). A missing exit code, report or
    verdict, or parts that disagree, leave the run undecided."""
    v = _drc_verdict(output)
    n, rreasons, per_rule = parse_lyrdb(report)
    reasons = list(v["reasons"]) + rreasons
    details = {"markers": n, "per_rule": per_rule, "report": str(report)}
    complete = True
    if returncode is None:
        reasons.append("runner gave no exit code")
        complete = False
    elif returncode not in (0, 1):
        reasons.append(f"runner exit code {returncode} (0 pass, 1 violations)")
        complete = False
    if v["verdict"] is None or n is None:
        complete = False
    if n is not None and report is not None:
        stale = _fresh(Path(report), not_before)
        if stale:
            reasons.append(stale)
            complete = False
    if complete:
        views = {"exit code": returncode == 0, "runner output": v["verdict"] == "pass", "report": n == 0}
        if len(set(views.values())) != 1:
            reasons.append("runner output, exit code and report disagree: "
                           + ", ".join(f"{k} {'pass' if p else 'fail'}" for k, p in views.items()))
            complete = False
        elif v["rules"] is not None and v["rules"] != set(per_rule):
            reasons.append(f"runner's violated rules {sorted(v['rules'])} != report's {sorted(per_rule)}")
            complete = False
    failed = [f"drc_rule:{r}" for r in sorted(per_rule)] if complete else []
    return Result("drc", complete and not failed, reasons, details, failed, complete)


def drc_command(gds: Path, cell: str, run_dir: Path) -> list[str]:
    return [_python_exe(), str(kit.drc_runner()), f"--path={Path(gds).resolve()}",
            f"--topcell={cell}", f"--run_dir={Path(run_dir).resolve()}", "--no_density"]


def _refused(name: str, design: Result, details: dict) -> Result:
    return Result(name, False, ["refused before the kit's deck ran:"] + design.reasons,
                  {**details, "design": design.details}, design.failed, design.complete)


def _run_runner(cmd: list[str], timeout: float) -> tuple[str, int | None]:
    """Run a kit runner: (console output, exit code); a time-out gives no
    exit code (rc None), which is never a pass."""
    try:
        proc = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
        return proc.stdout + proc.stderr, proc.returncode
    except subprocess.TimeoutExpired as e:
        out = e.stdout or ""
        err = e.stderr or ""
        if isinstance(out, bytes):
            out = out.decode(errors="replace")
        if isinstance(err, bytes):
            err = err.decode(errors="replace")
        return f"{out}{err}\n(time-out after {timeout} s)", None


def run_drc(gds: Path, run_dir: Path, cell: str = designs.DEFAULT_CELL, timeout: float = 1800,
            netlist: Path | None = None, params=None) -> Result:
    """The design check (against `netlist`, else the device table of
    `params`, else the default design's), then the kit's full DRC deck in
    run_dir (a folder that no other run holds)."""
    base = {"markers": None, "per_rule": {}}
    design = check_design(gds, cell, netlist, params)
    if any(t in REFUSED for t in design.failed) or not design.complete:
        return _refused("drc", design, base)
    run_dir = Path(run_dir)
    try:
        with _run_folder(run_dir, ("*.lyrdb", "*.log", "signoff_drc.out")):
            cmd = drc_command(gds, cell, run_dir)
            start = time.time()
            out, rc = _run_runner(cmd, timeout)
            (run_dir / "signoff_drc.out").write_text(f"$ {' '.join(cmd)}\n{out}")
            deck = judge_drc(out, find_full_report(run_dir, gds, cell), rc, not_before=start)
    except RunFolderBusy as e:
        return Result("drc", False, [str(e)], base, complete=False)
    deck.details["command"] = cmd
    res = _merge("drc", [design, deck], {**deck.details, "design": design.details})
    return res


# ---------------------------------------------------------------- ports
def subckt_ports(text: str, cell: str) -> list[str] | None:
    """Ports of `.subckt <cell>` in a SPICE/CDL text (continuations joined;
    the cell name compared case-insensitively), or None if the cell is not
    defined."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            out = []
            for t in tok[2:]:
                if "=" in t or t.lower() == "params:":
                    break
                out.append(t)
            return out
    return None


def check_ports(netlist: Path, cell: str = designs.DEFAULT_CELL,
                expected: tuple[str, ...] | None = None) -> Result:
    """The .subckt line of `cell` lists exactly `expected` (default: the
    cell's declared ports, designs.ports), in order. SPICE names are
    case-insensitive: so is this check (cell and port names)."""
    if expected is None:
        expected = designs.ports(cell)
    path = Path(netlist)
    if not path.is_file():
        return Result("ports", False, [f"netlist missing: {path}"], failed=["no_netlist"], complete=False)
    text = path.read_text(errors="replace")
    if not text.strip():
        return Result("ports", False, [f"netlist empty: {path}"], failed=["no_netlist"], complete=False)
    got = subckt_ports(text, cell)
    if got is None:
        return Result("ports", False, [f"no .subckt {cell} in {path}"], failed=["no_subckt"])
    if [p.lower() for p in got] != [p.lower() for p in expected]:
        return Result("ports", False, [f".subckt {cell} ports {' '.join(got)} != declared "
                                       f"{' '.join(expected)}"], {"ports": got}, ["ports_order"])
    return Result("ports", True, [], {"ports": got})


# ---------------------------------------------------------------- LVS
def parse_lvs_log(text: str | None) -> tuple[bool, list[str]]:
    """Judge the deck's log alone: (says match and only match, reasons)."""
    res = judge_lvs(text, "", 0)
    return res.ok, res.reasons


def judge_lvs(log: str | None, console: str | None, returncode: int | None,
              logs_fresh: list[str] | None = None) -> Result:
    """The kit deck's verdict: decided only with exit code 0 and a log that
    says exactly one of match / don't match. A mismatch is "deck_mismatch";
    a reader warning (in the log or the console) is "netlist_warning".
    details["deck_match"] is True / False when decided, else None."""
    reasons = list(logs_fresh or [])
    complete = not reasons
    if returncode is None:
        reasons.append("runner gave no exit code")
        complete = False
    elif returncode != 0:
        reasons.append(f"runner exit code {returncode}")
        complete = False
    match = None
    if not log or not log.strip():
        reasons.append("LVS log is missing or empty")
        complete = False
    else:
        says_match, says_mismatch = LVS_MATCH in log, LVS_MISMATCH in log
        if says_match and says_mismatch:
            reasons.append("LVS log says both 'Netlists match' and 'Netlists don't match'")
            complete = False
        elif not says_match and not says_mismatch:
            reasons.append("LVS log never gave a verdict (truncated, garbled or failed run)")
            complete = False
        else:
            match = says_match
    failed = []
    if complete and match is False:
        failed.append("deck_mismatch")
        reasons.append("deck says: Netlists don't match")
    warnings = [ln.strip() for text in (log or "", console or "") for ln in text.splitlines()
                if WARNING_LINE.search(ln)]
    if warnings:
        failed.append("netlist_warning")
        reasons += [f"reader warning: {w[:160]}" for w in dict.fromkeys(warnings)]
    details = {"deck_match": match if complete else None}
    return Result("lvs_deck", complete and not failed, reasons, details, failed, complete)


def lvs_command(gds: Path, netlist: Path, cell: str, run_dir: Path) -> list[str]:
    return [_python_exe(), str(kit.lvs_runner()), f"--layout={Path(gds).resolve()}",
            f"--netlist={Path(netlist).resolve()}", f"--topcell={cell}",
            f"--run_dir={Path(run_dir).resolve()}", "--run_mode=deep"]


def _lvs_logs(run_dir: Path, not_before: float | None = None) -> tuple[str, list[str]]:
    """The deck's and the runner's logs of this run, and reasons for stale ones."""
    texts, stale = [], []
    for p in sorted(Path(run_dir).glob("*.log")):
        why = _fresh(p, not_before)
        if why:
            stale.append(why)
        texts.append(p.read_text(errors="replace"))
    return "\n".join(texts), stale


def check_netlist(netlist: Path) -> Result:
    """The project's strict reader on an LVS netlist file."""
    path = Path(netlist)
    if not path.is_file() or path.stat().st_size == 0:
        return Result("netlist", False, [f"netlist missing or empty: {path}"], failed=["no_netlist"],
                      complete=False)
    read = read_netlist(path.read_text(errors="replace"))
    failed = list(dict.fromkeys(t for t, _ in read.problems))
    return Result("netlist", not failed, [r for _, r in read.problems], {}, failed)


def run_lvs(gds: Path, netlist: Path, run_dir: Path, cell: str = designs.DEFAULT_CELL,
            timeout: float = 1800, expected_ports: tuple[str, ...] | None = None) -> Result:
    """The design check, the strict netlist reader, the port order (against
    expected_ports, default: the cell's declared ports), the fingers and the
    kit's LVS deck in run_dir (a folder no other run holds)."""
    base = {"deck_match": None, "ports_ok": None}
    nl = check_netlist(netlist)
    if not nl.complete:
        return Result("lvs", False, nl.reasons, base, nl.failed, complete=False)
    ports = check_ports(netlist, cell, expected_ports)
    base["ports_ok"] = ports.ok
    design = check_design(gds, cell, netlist)
    fingers = check_fingers(gds, netlist, cell)
    base["fingers_ok"] = fingers.ok
    if any(t in REFUSED for t in design.failed) or not design.complete:
        return _merge("lvs", [_refused("lvs", design, {}), nl, ports, fingers],
                      {**base, "design": design.details})
    run_dir = Path(run_dir)
    try:
        with _run_folder(run_dir, ("*.log", "*.lvsdb", "*.cir", "signoff_lvs.out")):
            cmd = lvs_command(gds, netlist, cell, run_dir)
            start = time.time()
            out, rc = _run_runner(cmd, timeout)
            (run_dir / "signoff_lvs.out").write_text(f"$ {' '.join(cmd)}\n{out}")
            log, stale = _lvs_logs(run_dir, start)
            deck = judge_lvs(log, out, rc, stale)
    except RunFolderBusy as e:
        return Result("lvs", False, [str(e)], base, complete=False)
    details = {**base, "deck_match": deck.details["deck_match"], "command": cmd,
               "design": design.details}
    return _merge("lvs", [design, nl, ports, fingers, deck], details)


# ---------------------------------------------------------------- ring
def _ring_geometry(gds: Path, cell: str, params=None) -> Result:
    """The ring's geometry: ifnano.ring.check (by connectivity)."""
    from . import ring
    return ring.check(Path(gds), cell) if params is None else ring.check(Path(gds), cell, params=params)


def check_ring(gds: Path, cell: str = designs.DEFAULT_CELL,
               netlist: Path | None = None, params=None) -> Result:
    """The design check (against `netlist`, else the device table of
    `params`, else the default design's), then the guard ring's geometry
    (ifnano.ring.check, given `params` when they are given)."""
    design = check_design(gds, cell, netlist, params)
    if any(t in REFUSED for t in design.failed) or not design.complete:
        return _refused("ring", design, {"gates_inside": None})
    geo = _ring_geometry(gds, cell, params)
    return _merge("ring", [design, geo], {**geo.details, "design": design.details})


# ---------------------------------------------------------------- CLI
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ifnano.signoff", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    d = sub.add_parser("drc", help="the design check and the kit's full DRC deck")
    d.add_argument("--gds", type=Path, required=True)
    d.add_argument("--cell", default=designs.DEFAULT_CELL)
    d.add_argument("--netlist", type=Path, default=None,
                   help="LVS netlist whose devices the layout must hold (default: the default design's)")
    d.add_argument("--run-dir", type=Path, default=None, help=f"default: a fresh folder under {CLI_RUNS}")
    v = sub.add_parser("lvs", help="the kit's LVS deck + netlist reader, port order and fingers")
    v.add_argument("--gds", type=Path, required=True)
    v.add_argument("--netlist", type=Path, required=True)
    v.add_argument("--cell", default=designs.DEFAULT_CELL)
    v.add_argument("--run-dir", type=Path, default=None, help=f"default: a fresh folder under {CLI_RUNS}")
    r = sub.add_parser("ring", help="the design check and the guard-ring check")
    r.add_argument("--gds", type=Path, required=True)
    r.add_argument("--cell", default=designs.DEFAULT_CELL)
    r.add_argument("--netlist", type=Path, default=None)
    p = sub.add_parser("ports", help="the port-order check alone")
    p.add_argument("--netlist", type=Path, required=True)
    p.add_argument("--cell", default=designs.DEFAULT_CELL)
    a = ap.parse_args(argv)
    try:
        if a.cmd in ("drc", "lvs") and a.run_dir is None:
            a.run_dir = new_run_dir(a.cmd)
        if a.cmd in ("drc", "lvs"):
            print(f"run folder: {a.run_dir}")
        if a.cmd == "drc":
            res = run_drc(a.gds, a.run_dir, a.cell, netlist=a.netlist)
        elif a.cmd == "lvs":
            res = run_lvs(a.gds, a.netlist, a.run_dir, a.cell)
        elif a.cmd == "ring":
            res = check_ring(a.gds, a.cell, netlist=a.netlist)
        else:
            res = check_ports(a.netlist, a.cell)
    except (RuntimeError, kit.KitMissing, OSError) as e:
        print(f"{a.cmd}: FAIL (did not run to its end)\n  {type(e).__name__}: {e}")
        return 1
    print(res)
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
