"""Sign-off gates of a layout: DRC, LVS (+ port order), guard ring, ports.

    python -m ifnano.signoff drc   --gds F [--cell ptat_core] --run-dir D
    python -m ifnano.signoff lvs   --gds F --netlist N [--cell ptat_core] --run-dir D
    python -m ifnano.signoff ring  --gds F [--cell ptat_core]
    python -m ifnano.signoff ports --netlist N [--cell ptat_core]

Each exits 0 only on a clean pass and non-zero on any miss, including a
missing, empty, truncated or garbled report.

DRC: the kit's full deck (main + the extra "maximal" rules; density off on
a cell: --no_density; never --disable_extra_rules). Passed only if the
runner's output says `DRC Check Passed` (and names no violated rule) AND the
merged `*_full.lyrdb` parses with zero items.

LVS: the kit's run_lvs.py in deep mode with strict top ports (never
--ignore_top_ports_mismatch). It exits 0 on a mismatch, so the log is
judged: it must say `Congratulations! Netlists match.` and not `Netlists
don't match`. The kit's deck does not check the order of the .subckt
ports, so `lvs` also runs the port-order check: the .subckt line of the
cell in the netlist must list exactly ptat_core.PORTS in order.

Ring: the p+ substrate-tap guard ring (Activ & pSD, with Cont and Metal1)
must contain ONE closed ring -- a merged polygon with a hole -- whose hole
holds the switched node: the `vc` label, the C1 MIM shape under it, and the
switch transistors' gates. A broken ring (a C shape) fails: neither DRC nor
LVS sees that.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, ptat_core

# Markers in the kit runners' output.
DRC_PASS = "DRC Check Passed"
DRC_FAIL = "DRC Check Failed"
DRC_VIOLATED = re.compile(r"Violated rules are\s*:\s*(\{.*?\}|set\(\))")
LVS_MATCH = "Congratulations! Netlists match."
LVS_MISMATCH = "Netlists don't match"

# Guard-ring check inputs.
SWITCHES = ("M6", "M7", "M8", "M9")
SWITCHED_NET = "vc"


@dataclass
class Result:
    """The outcome of one gate: ok only if every part of it passed."""
    name: str
    ok: bool
    reasons: list[str] = field(default_factory=list)
    details: dict = field(default_factory=dict)

    def __str__(self) -> str:
        head = f"{self.name}: {'PASS' if self.ok else 'FAIL'}"
        return "\n  ".join([head] + self.reasons)


def _python_exe() -> str:
    exe = os.environ.get(kit.PYTHON_EXE_ENV, "")
    if not exe:
        raise RuntimeError(f"${kit.PYTHON_EXE_ENV} is not set (the Python that runs the kit decks)")
    return exe


# ---------------------------------------------------------------- DRC
def parse_drc_output(text: str | None) -> tuple[bool, list[str]]:
    """Judge the DRC runner's console output: (passed, reasons)."""
    if not text or not text.strip():
        return False, ["DRC output is missing or empty"]
    reasons = []
    m = DRC_VIOLATED.search(text)
    if m:
        reasons.append(f"runner lists violated rules: {m.group(1)}")
    if DRC_FAIL in text:
        reasons.append("runner says DRC Check Failed")
    if DRC_PASS not in text:
        reasons.append("runner never said DRC Check Passed (truncated or failed run)")
    return not reasons, reasons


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


def find_full_report(run_dir: Path) -> Path | None:
    found = sorted(Path(run_dir).glob("*_full.lyrdb"))
    return found[0] if found else None


def judge_drc(output: str | None, report: Path | None, returncode: int | None = 0) -> Result:
    ok_out, reasons = parse_drc_output(output)
    n, rreasons, per_rule = parse_lyrdb(report)
    reasons = list(reasons) + rreasons
    if returncode not in (0, None):
        reasons.append(f"runner exit code {returncode}")
    ok = ok_out and n == 0 and returncode in (0, None)
    return Result("drc", ok, reasons, {"markers": n, "per_rule": per_rule, "report": str(report)})


def drc_command(gds: Path, cell: str, run_dir: Path) -> list[str]:
    return [_python_exe(), str(kit.drc_runner()), f"--path={Path(gds).resolve()}",
            f"--topcell={cell}", f"--run_dir={Path(run_dir).resolve()}", "--no_density"]


def run_drc(gds: Path, run_dir: Path, cell: str = ptat_core.CELL, timeout: float = 1800) -> Result:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    if not Path(gds).is_file():
        return Result("drc", False, [f"layout missing: {gds}"])
    cmd = drc_command(gds, cell, run_dir)
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    out = proc.stdout + proc.stderr
    (run_dir / "signoff_drc.out").write_text(f"$ {' '.join(cmd)}\n{out}")
    res = judge_drc(out, find_full_report(run_dir), proc.returncode)
    res.details["command"] = cmd
    return res


# ---------------------------------------------------------------- ports
def subckt_ports(text: str, cell: str) -> list[str] | None:
    """Ports of `.subckt <cell>` in a SPICE/CDL text (continuations joined),
    or None if the cell is not defined."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            return [t for t in tok[2:] if "=" not in t and t.lower() != "params:"]
    return None


def check_ports(netlist: Path, cell: str = ptat_core.CELL,
                expected: tuple[str, ...] = ptat_core.PORTS) -> Result:
    path = Path(netlist)
    if not path.is_file():
        return Result("ports", False, [f"netlist missing: {path}"])
    text = path.read_text(errors="replace")
    if not text.strip():
        return Result("ports", False, [f"netlist empty: {path}"])
    got = subckt_ports(text, cell)
    if got is None:
        return Result("ports", False, [f"no .subckt {cell} in {path}"])
    if tuple(got) != tuple(expected):
        return Result("ports", False, [f".subckt {cell} ports {' '.join(got)} != declared "
                                       f"{' '.join(expected)}"], {"ports": got})
    return Result("ports", True, [], {"ports": got})


# ---------------------------------------------------------------- LVS
def parse_lvs_log(text: str | None) -> tuple[bool, list[str]]:
    if not text or not text.strip():
        return False, ["LVS log is missing or empty"]
    reasons = []
    if LVS_MISMATCH in text:
        reasons.append("deck says: Netlists don't match")
    if LVS_MATCH not in text:
        reasons.append("deck never said 'Congratulations! Netlists match.' (mismatch, error or truncated log)")
    return not reasons, reasons


def lvs_command(gds: Path, netlist: Path, cell: str, run_dir: Path) -> list[str]:
    return [_python_exe(), str(kit.lvs_runner()), f"--layout={Path(gds).resolve()}",
            f"--netlist={Path(netlist).resolve()}", f"--topcell={cell}",
            f"--run_dir={Path(run_dir).resolve()}", "--run_mode=deep"]


def _lvs_logs(run_dir: Path) -> str:
    return "\n".join(p.read_text(errors="replace") for p in sorted(Path(run_dir).glob("*.log")))


def run_lvs(gds: Path, netlist: Path, run_dir: Path, cell: str = ptat_core.CELL,
            timeout: float = 1800) -> Result:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.log"):
        old.unlink()
    ports = check_ports(netlist, cell)
    if not Path(gds).is_file():
        return Result("lvs", False, [f"layout missing: {gds}"] + ports.reasons)
    if not Path(netlist).is_file():
        return Result("lvs", False, [f"netlist missing: {netlist}"])
    cmd = lvs_command(gds, netlist, cell, run_dir)
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    out = proc.stdout + proc.stderr
    (run_dir / "signoff_lvs.out").write_text(f"$ {' '.join(cmd)}\n{out}")
    # the deck's own log file is the record; the console copy is the fallback
    log = _lvs_logs(run_dir) or out
    ok_log, reasons = parse_lvs_log(log)
    reasons = list(reasons)
    if proc.returncode != 0:
        reasons.append(f"runner exit code {proc.returncode}")
    reasons += ports.reasons
    ok = ok_log and proc.returncode == 0 and ports.ok
    return Result("lvs", ok, reasons, {"command": cmd, "deck_match": ok_log, "ports_ok": ports.ok})


# ---------------------------------------------------------------- ring
def check_ring(gds: Path, cell: str = ptat_core.CELL, vc: str = SWITCHED_NET) -> Result:
    """The guard ring check (klayout.db): one closed p+ tap ring around the
    switched node and the switch gates."""
    import klayout.db as db

    L = kit.DRAW_LAYERS
    path = Path(gds)
    if not path.is_file() or path.stat().st_size == 0:
        return Result("ring", False, [f"layout missing or empty: {path}"])
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        return Result("ring", False, [f"layout unreadable: {e}"])
    top = ly.cell(cell) if ly.has_cell(cell) else None
    if top is None:
        return Result("ring", False, [f"no cell {cell} in {path}"])

    def region(name):
        li = ly.find_layer(*L[name])
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()

    activ, psd, nwell = region("Activ"), region("pSD"), region("NWell")
    cont, m1 = region("Cont"), region("Metal1")
    gatpoly, mim = region("GatPoly"), region("MIM")
    # p+ substrate tap: Activ in pSD, outside NWell, not under poly
    ptap = ((activ & psd) - nwell - gatpoly).merged()
    reasons: list[str] = []

    # the vc label on the TopMetal1 label layer, and the C1 MIM under it
    lab = kit.LABEL_LAYERS["TopMetal1"]
    li = ly.find_layer(*lab)
    vc_pts = []
    if li is not None:
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text() and sh.text_string == vc:
                vc_pts.append(it.trans() * sh.text_pos)
            it.next()
    if len(vc_pts) != 1:
        return Result("ring", False, [f"expected one '{vc}' label on TopMetal1 {lab}, found {len(vc_pts)}"])
    vc_pt = vc_pts[0]
    vc_box = db.Box(vc_pt, vc_pt).enlarged(1, 1)
    c1 = [p for p in mim.each() if p.inside(vc_pt)]
    if not c1:
        return Result("ring", False, [f"no MIM shape under the '{vc}' label"])
    c1 = c1[0]
    # transistor gates: gate poly over Activ
    gates = (gatpoly & activ).merged()

    # candidate rings: merged p+ tap polygons that have a hole
    rings = []
    for poly in ptap.each():
        if poly.holes() == 0:
            continue
        hull = db.Region(db.Polygon(list(poly.each_point_hull())))
        hole_reg = hull - db.Region(poly)
        rings.append((poly, hole_reg))
    if not rings:
        return Result("ring", False, ["no closed p+ tap ring (no tap polygon with a hole): "
                                      "the ring is broken or missing"])
    # the ring that holds the vc label
    holding = [(p, h) for p, h in rings if not (h & db.Region(vc_box)).is_empty()]
    if len(holding) != 1:
        return Result("ring", False, [f"{len(holding)} closed tap ring(s) hold the '{vc}' label "
                                      f"(need exactly one); rings found: {len(rings)}"])
    poly, hole = holding[0]
    if not (db.Region(c1) - hole).is_empty():
        reasons.append("the C1 MIM shape under the vc label is not inside the ring's hole")
    # the switch gates: every gate inside the hole, and their count
    n_in = gates.inside(hole).count()
    if n_in < len(SWITCHES):
        reasons.append(f"only {n_in} transistor gate(s) inside the ring (need the {len(SWITCHES)} switches)")
    # the ring is a tap: contacted and covered by Metal1 all round
    ring_reg = db.Region(poly)
    if (ring_reg & cont).is_empty():
        reasons.append("the ring has no contacts")
    if not (ring_reg - m1).is_empty():
        reasons.append("the ring Activ is not fully covered by Metal1")
    m1_ring = [q for q in (m1 & ring_reg).merged().each() if q.holes() > 0]
    if not m1_ring:
        reasons.append("the ring's Metal1 is not a closed loop")
    det = {"rings": len(rings), "gates_inside": n_in, "ring_bbox_um": str(poly.bbox().to_dtype(ly.dbu))}
    return Result("ring", not reasons, reasons, det)


# ---------------------------------------------------------------- CLI
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ifnano.signoff", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    d = sub.add_parser("drc", help="the kit's full DRC deck")
    d.add_argument("--gds", type=Path, required=True)
    d.add_argument("--cell", default=ptat_core.CELL)
    d.add_argument("--run-dir", type=Path, required=True)
    v = sub.add_parser("lvs", help="the kit's LVS deck + the port-order check")
    v.add_argument("--gds", type=Path, required=True)
    v.add_argument("--netlist", type=Path, required=True)
    v.add_argument("--cell", default=ptat_core.CELL)
    v.add_argument("--run-dir", type=Path, required=True)
    r = sub.add_parser("ring", help="the guard-ring check")
    r.add_argument("--gds", type=Path, required=True)
    r.add_argument("--cell", default=ptat_core.CELL)
    p = sub.add_parser("ports", help="the port-order check alone")
    p.add_argument("--netlist", type=Path, required=True)
    p.add_argument("--cell", default=ptat_core.CELL)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "drc":
            res = run_drc(a.gds, a.run_dir, a.cell)
        elif a.cmd == "lvs":
            res = run_lvs(a.gds, a.netlist, a.run_dir, a.cell)
        elif a.cmd == "ring":
            res = check_ring(a.gds, a.cell)
        else:
            res = check_ports(a.netlist, a.cell)
    except (RuntimeError, kit.KitMissing, subprocess.TimeoutExpired) as e:
        print(f"{a.cmd}: FAIL\n  {e}")
        return 1
    print(res)
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
