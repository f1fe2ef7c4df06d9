"""The cells this package lays out and signs off, by name: each one's
device table, ports, internal nets to label and LVS netlist.

    module_of(cell, params)  the generator module of the cell (ptat_ref or
                             ptat_core); `params`, when given, decides
    devices(cell, params)    its flat device table (default parameters when
                             `params` is None)
    lvs_text(cell, params)   its LVS netlist, as `python -m ifnano.<cell>
                             --lvs` writes it

The sign-off gates (ifnano.signoff, ifnano.ring) take the cell they are
handed and the matching parameters or device table; without either they
take the default design of the cell that is laid out (ptat_ref.CELL).
"""
from __future__ import annotations

import io

from . import ptat_core, ptat_ref

DEFAULT_CELL = ptat_ref.CELL
MODULES = {ptat_ref.CELL: ptat_ref, ptat_core.CELL: ptat_core}
PARAMS = {ptat_ref.CELL: ptat_ref.PtatRefParams, ptat_core.CELL: ptat_core.PtatCoreParams}


def module_of(cell: str | None = None, params=None):
    """The generator module: the one whose parameter class `params` is,
    else the one named `cell`, else ptat_ref's (a cell of another name,
    e.g. a renamed copy, is checked against the default design)."""
    if params is not None:
        for name, cls in PARAMS.items():
            if isinstance(params, cls):
                return MODULES[name]
        raise TypeError(f"parameters of unknown type {type(params).__name__}")
    return MODULES.get(cell or DEFAULT_CELL, MODULES[DEFAULT_CELL])


def default_params(cell: str | None = None, params=None):
    mod = module_of(cell, params)
    return params if params is not None else PARAMS[mod.CELL]()


def devices(cell: str | None = None, params=None) -> list:
    """The flat device table: (name, kind, nets, vals) per device."""
    return module_of(cell, params).devices(default_params(cell, params))


def ports(cell: str | None = None, params=None) -> tuple:
    return tuple(module_of(cell, params).PORTS)


def lvs_text(cell: str | None = None, params=None) -> str:
    buf = io.StringIO()
    module_of(cell, params).write_lvs_netlist(default_params(cell, params), buf)
    return buf.getvalue()
