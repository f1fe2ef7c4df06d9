"""Design fingerprints: one hash per view of what makes that view's figures.

A figure of a recorded run (make pvt, every MOS/cap pair on both views)
counts in CI only for the design it ran (ifnano.unmet --recorded): the flow
writes these hashes into figures.json (run.fingerprint) and the unmet list
compares the recorded run's with this run's, view by view.

    schematic  the simulation netlist (Hdl21, every block's sizes and
               connections), the kit's corner libraries the benches read,
               and the source text of every module that runs a bench or
               turns its output into a row figure
    extracted  the schematic's, plus the LVS netlist and the source text of
               the layout, sign-off and extraction modules
    layout     the LVS netlist and the layout and sign-off sources (the
               core area)

A change to any of these makes a recorded run count for nothing until make
pvt runs again; a change elsewhere (the unmet list, the README) does not.
"""
from __future__ import annotations

import hashlib
import inspect
from pathlib import Path

from . import kit

PKG = Path(__file__).resolve().parent

# Modules whose text decides the figures of a view. flow.py is represented
# by the functions that make figures (FLOW_FUNCS), not its tables.
BENCH_MODULES = ("bench.py", "bench_startup.py", "bench_steps.py", "measure.py",
                 "kit.py", "clocks.py", "sizing.py")
LAYOUT_MODULES = ("klayout_ptat_ref.py", "layout_ptat_ref.py", "signoff.py", "ring.py",
                  "extract.py", "gate.py")
FLOW_FUNCS = ("figures_from_results", "startup_figures", "grid", "ci_points",
              "schematic_points")


def _h(*parts: bytes) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(len(p).to_bytes(8, "big"))
        h.update(p)
    return h.hexdigest()


def _sources(names) -> list[bytes]:
    out = []
    for n in names:
        p = PKG / n
        if not p.is_file():
            raise FileNotFoundError(f"fingerprint: no module {p}")
        out.append(n.encode() + b"\0" + p.read_bytes())
    return out


def _flow_funcs() -> list[bytes]:
    from . import flow
    return [inspect.getsource(getattr(flow, f)).encode() for f in FLOW_FUNCS]


def _kit_libs() -> list[bytes]:
    models = kit.ngspice_models()
    return [(models / lib).read_bytes() for lib in (kit.MOS_LIB, kit.CAP_LIB)]


def fingerprints(sim_netlist: Path, lvs_netlist: Path) -> dict:
    """{view: sha256 hex} for the netlists written by the flow."""
    sim = Path(sim_netlist).read_bytes()
    lvs = Path(lvs_netlist).read_bytes()
    bench = _sources(BENCH_MODULES) + _flow_funcs() + _kit_libs()
    lay = _sources(LAYOUT_MODULES)
    return {
        "schematic": _h(b"schematic", sim, *bench),
        "extracted": _h(b"extracted", sim, lvs, *bench, *lay),
        "layout": _h(b"layout", lvs, *lay),
    }
