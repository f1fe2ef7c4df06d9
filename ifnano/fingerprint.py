"""Design fingerprints: one hash per view of what makes that view's figures.

A figure of a recorded run (make pvt, every MOS/cap pair on both views)
counts in CI only for the design it ran (ifnano.unmet --recorded): the flow
writes these hashes into figures.json (run.fingerprint) and the unmet list
compares the recorded run's with this run's, view by view.

    schematic  the simulation netlist (Hdl21, every block's sizes and
               connections), the kit's corner libraries the benches read,
               and the code of every module that runs a bench or turns its
               output into a row figure
    extracted  the schematic's, plus the LVS netlist and the code of the
               layout, sign-off and extraction modules
    layout     the LVS netlist and the layout and sign-off code (the core
               area)

Code is hashed as Python's syntax tree with docstrings removed (ast.dump),
so a comment or docstring edit leaves a fingerprint as it was and any other
change moves it. flow.py counts by the functions that make figures
(FLOW_FUNCS), not its tables. A change to any of these makes a recorded run
count for nothing until make pvt runs again.

The sources can be read from the package (the default) or from elsewhere
(`source`: name -> text), e.g. from git at the commit a recorded run ran at
(ifnano.flow.record), so that the record carries the fingerprint of the
code that made its figures, not of the code that wrote the record.
"""
from __future__ import annotations

import ast
import hashlib
from pathlib import Path
from typing import Callable

from . import kit

PKG = Path(__file__).resolve().parent
METHOD = "ast-v1"

BENCH_MODULES = ("bench.py", "bench_startup.py", "bench_steps.py", "measure.py",
                 "kit.py", "clocks.py", "sizing.py")
LAYOUT_MODULES = ("klayout_ptat_ref.py", "layout_ptat_ref.py", "signoff.py", "ring.py",
                  "extract.py", "gate.py")
FLOW_FUNCS = ("figures_from_results", "startup_figures", "grid", "ci_points",
              "schematic_points", "startup_points", "extracted_points")


class FingerprintError(ValueError):
    """A module is missing or does not parse."""


def _h(*parts: bytes) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(len(p).to_bytes(8, "big"))
        h.update(p)
    return h.hexdigest()


def _strip_docstrings(tree: ast.AST) -> ast.AST:
    for node in ast.walk(tree):
        if isinstance(node, (ast.Module, ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            body = node.body
            if (body and isinstance(body[0], ast.Expr) and isinstance(body[0].value, ast.Constant)
                    and isinstance(body[0].value.value, str)):
                node.body = body[1:] or [ast.Pass()]
    return tree


def code_hash_text(text: str, what: str = "module") -> bytes:
    """The syntax tree of Python source, docstrings removed, as bytes."""
    try:
        tree = ast.parse(text)
    except SyntaxError as e:
        raise FingerprintError(f"{what}: does not parse: {e}") from None
    return ast.dump(_strip_docstrings(tree), include_attributes=False).encode()


def _package_source(name: str) -> str:
    p = PKG / name
    if not p.is_file():
        raise FingerprintError(f"fingerprint: no module {p}")
    return p.read_text()


def _flow_funcs(flow_text: str) -> list[bytes]:
    tree = ast.parse(flow_text)
    funcs = {n.name: n for n in tree.body if isinstance(n, ast.FunctionDef)}
    out = []
    for f in FLOW_FUNCS:
        if f not in funcs:
            raise FingerprintError(f"fingerprint: flow.py has no function {f}")
        node = _strip_docstrings(funcs[f])
        out.append(ast.dump(node, include_attributes=False).encode())
    return out


def _kit_libs() -> list[bytes]:
    """The kit's corner libraries the benches read and every file they
    include (the model parameters), followed through .include/.lib lines."""
    import re
    models = kit.ngspice_models()
    todo, seen, out = [models / kit.MOS_LIB, models / kit.CAP_LIB], set(), []
    while todo:
        p = todo.pop(0).resolve()
        if p in seen:
            continue
        seen.add(p)
        if not p.is_file():
            raise FingerprintError(f"fingerprint: the kit's library {p} is missing")
        text = p.read_bytes()
        out.append(p.name.encode() + b"\0" + text)
        for m in re.finditer(rb"^\s*\.(?:include|inc|lib)\s+['\"]?([^'\"\s]+)['\"]?\s*\S*\s*$",
                             text, re.M | re.I):
            name = m.group(1).decode(errors="replace")
            if name.lower().endswith((".lib", ".inc", ".sp", ".spice", ".mod")):
                todo.append((p.parent / name))
    return out


def fingerprints(sim_netlist: Path, lvs_netlist: Path,
                 source: Callable[[str], str] | None = None) -> dict:
    """{view: sha256 hex} for the netlists written by the flow, with the
    code read by `source` (default: this package's files)."""
    src = source or _package_source
    sim = Path(sim_netlist).read_bytes()
    lvs = Path(lvs_netlist).read_bytes()
    bench = ([n.encode() + b"\0" + code_hash_text(src(n), n) for n in BENCH_MODULES]
             + _flow_funcs(src("flow.py")) + _kit_libs())
    lay = [n.encode() + b"\0" + code_hash_text(src(n), n) for n in LAYOUT_MODULES]
    return {
        "schematic": _h(METHOD.encode(), b"schematic", sim, *bench),
        "extracted": _h(METHOD.encode(), b"extracted", sim, lvs, *bench, *lay),
        "layout": _h(METHOD.encode(), b"layout", lvs, *lay),
    }
