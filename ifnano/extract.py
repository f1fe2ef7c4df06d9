"""Parasitic extraction with klayout-pex (kpex) and an ngspice-ready netlist.

What is run:

    kpex extract --pdk ihp-sg13g2 --gds X.gds --cell T --2.5D --mode RC \
        --reduce ticer --reduce-tau 0.1p --blackbox true --threads 2 \
        --out-dir <run_dir>/kpex

an R/C extraction: kpex's own default mode (CC) writes capacitors only, and
a netlist without parasitic resistors is refused here.

kpex (klayout-pex 0.6.12) lives in its own Python 3.12 venv, which `make
venv` builds: it is taken only from build/venv-pex/bin/kpex beside this
package (KPEX_DEFAULT). A kpex elsewhere on PATH is not used (it could be
another version), and no environment variable points elsewhere. Absent or
not executable: ExtractError, never a fall-back. Tests that need a broken
or missing extractor patch KPEX_DEFAULT in their own process, or run a copy
of the package that has no build/venv-pex.

kpex's 2.5D engine writes <run_dir>/kpex/<gds stem>__<cell>/
<cell>_k25d_pex_netlist.spice (and, reduced by TICER,
<cell>_k25d_pex_netlist_reduced.spice, which the wrapper holds): one
`.SUBCKT <cell> <ports> sub!` holding the devices as X lines with the kit's
model names (MOS: w l as ad ps pd; cap_cmim: w l m; tie cells: `X$n tie
sub ptap1`), the wiring resistors as `Rext_<n> a b <ohms>` lines and the
parasitic capacitors as `Cext_<n> a b <value>f` lines. In R/C mode a net
is a resistor network: its nodes are named <net>.P<k>.<layer> (a device
terminal) and <net>.$<k>.<layer> (the wiring), the net's own name is the
node its label sits on (node_net maps a node to its net). Unlabelled nets are named
`\\$I<n>`, the substrate is the port `sub!` (absent when a tap drawn
without the ptap1 PCell joins the substrate to a labelled net). Each gate
finger and each multiplier copy is its own X line (an ng=8 MOS is 8 lines
of w/8, no ng; a cap_cmim m=5 is 5 lines): expected_from_lvs_netlist()
counts an LVS netlist that way. A MIM whose bottom plate has a second
Metal5 shape over it (a plate drawn in the parent cell) is not taken as a
cap_cmim by kpex 0.6.12's deck, which then writes a plain Cext between the
plates and exits 0: only the expected device count catches that.

This module checks that netlist (check_netlist: one .SUBCKT per name, all
closed, every line understood, devices by known models with parameter
names the kit's .subckt accepts, parasitic capacitors present, expected
device count) and writes <run_dir>/<cell>_ext.sp, self-contained:

    .subckt <cell>_kpex <kpex ports>       the extracted body, with
        ptap1/ntap1 X lines rewritten to R lines (their model is only in
        the kit's cornerRES.lib, which benches do not load; the R value
        is the kit subcircuit's own default)
    .subckt <cell> <ports in the given order>
        Xext <kpex ports mapped by name, case-insensitive; sub! -> vss>

kpex makes every labelled net a port: a port of the extraction that is not
in the given port list fails, unless it is named as a labelled internal net
(`internal`, CLI --internal); a given port the extraction lacks fails.

net_capacitance() / phase_capacitance() read a kpex netlist and give the
total parasitic capacitance on named nets (the clock phase lines of
ptat_ref by default, PHASE_NETS): every C element of the cell with one
terminal on the net (any node of its resistor network) and the other on
another net counts, to ground (sub!, vss, ...) or coupling, each once.

op_check() runs that wrapper in ngspice (an .op with the kit's .lib lines,
every port on a DC source) and fails on an error, a missing value, or an
.op that met a singular matrix or needed the transient-op fall-back (a
floating node). CLI (extraction, checks, wrapper, then the .op):

    python -m ifnano.extract --gds F --cell C --ports "vdd vss ..." \
        --run-dir D [--expect "sg13_hv_nmos=2,cap_cmim=1" | --expect-from C.cdl] \
        [--dc "vdd=3.3"] [--internal "vc"] [--net-caps "phi1 phi1b phi2 phi2b"]
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping, Sequence

from . import kit

REPO = Path(__file__).resolve().parents[1]
KPEX_DEFAULT = REPO / "build" / "venv-pex" / "bin" / "kpex"
KPEX_THREADS = 2
KPEX_SUBSTRATE = "sub!"          # kpex's substrate port on the .SUBCKT line
KPEX_NETLIST_SUFFIX = "_k25d_pex_netlist.spice"
KPEX_REDUCED_SUFFIX = "_k25d_pex_netlist_reduced.spice"
# R/C extraction (work item 6: "R/C extraction"): kpex's 2.5D engine in
# --mode RC writes every net as a network of wiring resistors with the
# capacitances on its nodes (kpex's default mode, CC, writes capacitors
# only). The network is reduced by kpex's TICER pass, which eliminates only
# the nodes whose time constant is at most KPEX_REDUCE_TAU (0.1 ps, kpex's
# default; the cell's fastest edges take ns) and keeps every device
# terminal: on ptat_ref 3,525 resistors, 8,104 capacitors and 2,506 nodes
# became 336, 4,676 and 193. The benches run the reduced netlist; the flow
# runs the steady bench on the unreduced one at one point
# (flow.unreduced_run) and tests/test_flow.py holds the two together.
KPEX_MODE = "RC"
KPEX_REDUCE = "ticer"
KPEX_REDUCE_TAU = "0.1p"
# The wrapper leaves out the parasitic capacitors below CAP_THRESHOLD (1 aF,
# a tenth of Magic's ext2spice default cthresh of 10 aF). TICER's
# eliminations join the kept nodes pairwise by many tiny capacitors: on
# ptat_ref 1,942 of the reduced netlist's 4,676 lie below 1 aF and add up
# to 0.42 fF (0.15 % of the 272.8 fF between nets), while they make the
# circuit matrix dense: the start-up bench's first 20 µs took 6.3 s with
# them and 3.8 s without (ngspice 45, one thread; the C-only extraction
# 1.8 s). The count and total left out are written to <cell>_ext.json and
# the wrapper's head; tests/test_flow.py holds the wrapper's figures
# against kpex's unreduced R/C netlist with every capacitor (the flow's
# run of it, flow.unreduced_run).
CAP_THRESHOLD = 1e-18
INNER_SUFFIX = "_kpex"           # the extracted body's name in the wrapper
# ngspice's own subcircuit multiplier: accepted on every X line (not on the
# kit's .subckt cap_cmim line; m=2 was seen to double a cap_cmim).
SUBCKT_MULTIPLIER = "m"
# Models an extracted device may name, and the ones rewritten to R lines.
DEVICE_MODELS = (kit.NMOS, kit.PMOS, kit.CMIM) + kit.TAP_MODELS
REQUIRED_PARAMS = {kit.NMOS: ("w", "l"), kit.PMOS: ("w", "l"), kit.CMIM: ("w", "l")}
# The clock phase lines of ptat_ref (the switch gates of its core, driven
# by the clock driver; labelled nets, so kpex keeps their names).
PHASE_NETS = ("phi1", "phi1b", "phi2", "phi2b")


class ExtractError(RuntimeError):
    """Extraction could not run, or its output failed a check."""


# --------------------------------------------------------------------------
# SPICE numbers and lines

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
           "u": 1e-6, "µ": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zµ]*)$", re.I)


def spice_number(text: str) -> float:
    """'0.0322614f' -> 3.22614e-17. Raises ValueError on anything else."""
    m = _NUM.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    value, unit = float(m.group(1)), m.group(2).lower()
    if unit:
        for suf in ("meg", "mil", "t", "g", "k", "m", "u", "µ", "n", "p", "f", "a"):
            if unit.startswith(suf):
                value *= _SUFFIX[suf]
                break
        else:
            raise ValueError(f"unknown SPICE scale in {text!r}")
    if not math.isfinite(value):
        raise ValueError(f"not finite: {text!r}")
    return value


def _logical_lines(text: str):
    """(line number, joined line) with '+' continuations folded in."""
    out: list[list] = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not out:
                raise ExtractError(f"line {no}: continuation with nothing before it")
            out[-1][1] += " " + line[1:].strip()
        else:
            out.append([no, line])
    return out


# --------------------------------------------------------------------------
# The extracted netlist

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict
    line: int


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)     # X lines
    caps: list = field(default_factory=list)        # (name, a, b, farads)
    resistors: list = field(default_factory=list)   # (name, a, b, ohms)


@dataclass
class Summary:
    cell: str
    ports: list
    devices: dict
    n_caps: int
    c_total: float
    c_max: float
    n_resistors: int
    rewrites: list
    c_same_net: float = 0.0   # of c_total: capacitors between two nodes of one
                              # net's resistor network (R/C extraction only)
    r_total: float = 0.0      # sum of the parasitic resistors' values
    n_dropped: int = 0        # capacitors the wrapper leaves out (CAP_THRESHOLD)
    c_dropped: float = 0.0    # their total

    def text(self) -> str:
        devs = ", ".join(f"{n} x{c}" for n, c in sorted(self.devices.items()))
        lines = [f"cell {self.cell}: ports {' '.join(self.ports)}",
                 f"  devices: {devs or 'none'}",
                 f"  parasitic caps: {self.n_caps}, total {self.c_total * 1e15:.3f} fF"
                 f" ({(self.c_total - self.c_same_net) * 1e15:.3f} fF between nets),"
                 f" largest {self.c_max * 1e15:.3f} fF",
                 f"  parasitic resistors: {self.n_resistors}"]
        if self.rewrites:
            lines.append("  rewritten: " + "; ".join(self.rewrites))
        return "\n".join(lines)


# A node of a net's resistor network in an R/C extraction is named
# <net>.P<k>.<layer> (a device terminal) or <net>.$<k>.<layer> (a node of the
# wiring); in a C-only extraction every node is a net.
_SUBNODE = re.compile(r"^(.+?)\.(?:p\d+|\$\d+)\.[a-z0-9_]+$", re.I)


def node_net(node: str) -> str:
    """The net an extracted node belongs to: the name without kpex's
    resistor-network suffix (vdd.P2.pSD -> vdd, \\$8.$3.Metal1 -> \\$8),
    the name itself otherwise."""
    m = _SUBNODE.match(node)
    return m.group(1) if m else node


def parse_netlist(text: str) -> dict:
    """All .SUBCKT blocks of a kpex SPICE netlist; anything not understood raises."""
    subckts: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for no, line in _logical_lines(text):
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise ExtractError(f"line {no}: .SUBCKT inside .SUBCKT {cur.name}")
            if len(tok) < 2:
                raise ExtractError(f"line {no}: .SUBCKT without a name")
            if tok[1].lower() in subckts:
                raise ExtractError(f"line {no}: .SUBCKT {tok[1]} defined twice")
            if any("=" in t for t in tok[2:]):
                raise ExtractError(f"line {no}: parameters on .SUBCKT {tok[1]} not expected")
            cur = Subckt(tok[1], tok[2:])
        elif key == ".ends":
            if cur is None:
                raise ExtractError(f"line {no}: .ENDS outside a .SUBCKT")
            if len(tok) > 1 and tok[1].lower() != cur.name.lower():
                raise ExtractError(f"line {no}: .ENDS {tok[1]} closes .SUBCKT {cur.name}")
            subckts[cur.name.lower()] = cur
            cur = None
        elif key == ".end" and cur is None:
            break
        elif cur is None:
            raise ExtractError(f"line {no}: not understood outside a .SUBCKT: {line[:80]!r}")
        elif key.startswith("x"):
            pos = [t for t in tok[1:] if "=" not in t]
            asg = [t for t in tok[1:] if "=" in t]
            if len(pos) < 2:
                raise ExtractError(f"line {no}: X line without nodes and model: {line[:80]!r}")
            first = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
            if any("=" not in t for t in tok[first:]):
                raise ExtractError(f"line {no}: parameter before the model name: {line[:80]!r}")
            params = {}
            for a in asg:
                k, _, v = a.partition("=")
                if not k or not v:
                    raise ExtractError(f"line {no}: bad parameter {a!r}")
                try:
                    params[k.lower()] = spice_number(v)
                except ValueError as exc:
                    raise ExtractError(f"line {no}: {exc}") from None
            cur.devices.append(Device(tok[0], pos[:-1], pos[-1], params, no))
        elif key.startswith("c") or key.startswith("r"):
            if len(tok) != 4:
                raise ExtractError(f"line {no}: expected '<name> a b value': {line[:80]!r}")
            try:
                value = spice_number(tok[3])
            except ValueError as exc:
                raise ExtractError(f"line {no}: {exc}") from None
            if value <= 0:
                raise ExtractError(f"line {no}: non-positive value {tok[3]}")
            (cur.caps if key.startswith("c") else cur.resistors).append(
                (tok[0], tok[1], tok[2], value))
        else:
            raise ExtractError(f"line {no}: not understood: {line[:80]!r}")
    if cur is not None:
        raise ExtractError(f".SUBCKT {cur.name} is not closed by .ENDS (truncated?)")
    return subckts


def _device_counts(sub: Subckt, subckts: dict, path: tuple = ()) -> Counter:
    """Device count by model, flattened through any local subcircuits."""
    if sub.name.lower() in path:
        raise ExtractError(f".SUBCKT {sub.name} instantiates itself ({' -> '.join(path)})")
    path = path + (sub.name.lower(),)
    counts: Counter = Counter()
    for dev in sub.devices:
        child = subckts.get(dev.model.lower())
        if child is not None:
            mult = int(dev.params.get(SUBCKT_MULTIPLIER, 1))
            for k, v in _device_counts(child, subckts, path).items():
                counts[k] += v * mult
        else:
            counts[dev.model] += 1
    return counts


def check_netlist(text: str, cell: str, expect_devices: Mapping[str, int] | int | None = None,
                  resistors: bool = False) -> tuple[dict, Summary]:
    """Check a kpex netlist; returns (subckts, summary) or raises
    ExtractError. resistors=True: an R/C extraction, which must hold
    parasitic resistors (a C-only netlist is refused)."""
    if not text.strip():
        raise ExtractError("extracted netlist is empty")
    subckts = parse_netlist(text)
    top = subckts.get(cell.lower())
    if top is None:
        raise ExtractError(f"no .SUBCKT {cell} in the extracted netlist "
                           f"(found: {', '.join(s.name for s in subckts.values()) or 'none'})")
    if not top.ports:
        raise ExtractError(f".SUBCKT {cell} has no ports")
    lowered = [p.lower() for p in top.ports]
    if len(set(lowered)) != len(lowered):
        raise ExtractError(f".SUBCKT {cell} repeats a port: {top.ports}")
    # Devices: known models, pin counts and parameter names the kit accepts.
    known = {m.lower(): m for m in DEVICE_MODELS}
    for sub in subckts.values():
        for dev in sub.devices:
            if dev.model.lower() in subckts:
                continue
            model = known.get(dev.model.lower())
            if model is None:
                raise ExtractError(f"line {dev.line}: {dev.name} uses model {dev.model!r}, "
                                   f"which neither the kit's ngspice models nor the "
                                   f"netlist define")
            ref = kit.model_subckt(model)
            if len(dev.nodes) != len(ref.pins):
                raise ExtractError(f"line {dev.line}: {dev.name} has {len(dev.nodes)} nodes, "
                                   f"{model} has {len(ref.pins)} pins")
            accepted = set(ref.params) | {SUBCKT_MULTIPLIER}
            unknown = sorted(set(dev.params) - accepted)
            if unknown:
                raise ExtractError(f"line {dev.line}: {dev.name} ({model}) has parameters "
                                   f"{unknown} that the kit's .subckt {model} does not "
                                   f"take (ngspice would drop them silently)")
            for p in REQUIRED_PARAMS.get(model, ()):
                if not dev.params.get(p, 0) > 0:
                    raise ExtractError(f"line {dev.line}: {dev.name} ({model}) lacks a "
                                       f"positive {p} (ngspice would use the kit default)")
    counts = _device_counts(top, subckts)
    if not counts:
        raise ExtractError(f".SUBCKT {cell} holds no devices")
    caps = [c for s in subckts.values() for c in s.caps]
    if not caps:
        raise ExtractError(f".SUBCKT {cell} holds no parasitic capacitors")
    if expect_devices is not None:
        if isinstance(expect_devices, int):
            if sum(counts.values()) != expect_devices:
                raise ExtractError(f"expected {expect_devices} devices, extracted "
                                   f"{sum(counts.values())}: {dict(counts)}")
        else:
            want = {k.lower(): v for k, v in expect_devices.items() if v}
            got = {k.lower(): v for k, v in counts.items()}
            if want != got:
                raise ExtractError(f"expected devices {want}, extracted {got}")
    res = [r for s in subckts.values() for r in s.resistors]
    if resistors and not res:
        raise ExtractError(f".SUBCKT {cell} holds no parasitic resistors: not an R/C "
                           "extraction (capacitance only)")
    summary = Summary(cell=top.name, ports=list(top.ports), devices=dict(counts),
                      n_caps=len(caps), c_total=sum(c[3] for c in caps),
                      c_max=max(c[3] for c in caps),
                      n_resistors=len(res), rewrites=[],
                      c_same_net=sum(c[3] for c in caps
                                     if node_net(c[1]).lower() == node_net(c[2]).lower()),
                      r_total=sum(r[3] for r in res))
    return subckts, summary


def resistance_between(text: str, cell: str, a: str, b: str) -> float:
    """The resistance (ohm) between nodes a and b of .SUBCKT `cell` of an
    R/C netlist: the network of every R line joined to a, solved by
    Kirchhoff's laws (a at 0 V, 1 A into b). Not any one element's value:
    TICER's fill-in resistors lie in parallel with the rest of the net.
    Raises when a node is missing or no resistor path joins the two."""
    import numpy as np
    subckts = parse_netlist(text)
    top = subckts.get(cell.lower())
    if top is None:
        raise ExtractError(f"no .SUBCKT {cell} in the netlist")
    key = lambda n: n.lstrip("\\").lower()
    adj: dict[str, list] = {}
    for _, x, y, r in top.resistors:
        adj.setdefault(key(x), []).append((key(y), r))
        adj.setdefault(key(y), []).append((key(x), r))
    a, b = key(a), key(b)
    for n in (a, b):
        if n not in adj:
            raise ExtractError(f"node {n} is on no resistor of .SUBCKT {cell}")
    if a == b:
        return 0.0
    comp, todo = {a}, [a]
    while todo:
        for m, _ in adj[todo.pop()]:
            if m not in comp:
                comp.add(m)
                todo.append(m)
    if b not in comp:
        raise ExtractError(f"no resistor path joins {a} and {b}")
    nodes = sorted(comp - {a})
    ix = {n: i for i, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for n in comp:
        for m, r in adj[n]:
            if n != a:
                g[ix[n], ix[n]] += 1.0 / r
                if m != a:
                    g[ix[n], ix[m]] -= 1.0 / r
    rhs = np.zeros(len(nodes))
    rhs[ix[b]] = 1.0
    return float(np.linalg.solve(g, rhs)[ix[b]])


# --------------------------------------------------------------------------
# Ports at their pins. klayout-pex 0.6.12 puts a port's node of the R/C
# network where the port's label lies on a pin shape of the same layer;
# without a pin it joins the port to the net's own node, and the bench's
# source then drives the net from there (for vdd: the n-well taps' diffusion
# behind their contacts, through which the whole supply current, the clock
# driver's included, then flowed). The layout draws a pin under each port's
# label (ifnano/klayout_ptat_ref.py, label()); these two functions show that
# the extraction put each port there.

def node_layer(node: str) -> str | None:
    """The layer of a node of a net's resistor network (vdd.$106.Metal3 ->
    Metal3); None for a node without kpex's suffix (a net's own node)."""
    m = _SUBNODE.match(node)
    return node.rsplit(".", 1)[1] if m else None


def pin_layers(gds: Path, cell: str, ports: Sequence[str]) -> dict:
    """{port: layer} for each port whose label (text on a datatype-25 label
    layer, kit.LABEL_LAYERS) lies in a pin shape of the same layer
    (kit.PIN_LAYERS) in cell `cell` of the GDS. A port of several such
    labels on different layers raises; a port without one is left out."""
    import klayout.db as kdb
    gds = Path(gds)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise ExtractError(f"GDS missing or empty: {gds}")
    ly = kdb.Layout()
    ly.read(str(gds))
    if not ly.has_cell(cell):
        raise ExtractError(f"no cell {cell} in {gds}")
    top = ly.cell(cell)
    want = {p.lower(): p for p in ports}
    out: dict[str, str] = {}
    for name, (ln, dt) in kit.LABEL_LAYERS.items():
        li = ly.find_layer(ln, dt)
        pi = ly.find_layer(*kit.PIN_LAYERS[name])
        if li is None or pi is None:
            continue
        pins = list(kdb.Region(top.begin_shapes_rec(pi)).each())
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                port = want.get(t.string.lower())
                at = kdb.Point(t.trans.disp.x, t.trans.disp.y)
                if port and any(poly.inside(at) for poly in pins):
                    if out.get(port, name) != name:
                        raise ExtractError(f"port {port} has pins on {out[port]} and {name}")
                    out[port] = name
            it.next()
    return out


# The metal stack, bottom up: a pin's junction joins its own metal and,
# where a via lies under the pin, the metal next to it (iref's pin on
# Metal3 sits on a via to Metal2). A port's node on a contact to poly or
# diffusion is not at a metal pin.
METAL_STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def pin_neighbour_layers(layer: str) -> set:
    """The layers a port's node at a pin on `layer` may join."""
    i = METAL_STACK.index(layer)
    return set(METAL_STACK[max(0, i - 1):i + 2])


def port_pin_problems(gds: Path, cell: str, ports: Sequence[str], netlist: Path) -> list:
    """Why the R/C netlist (kpex's unreduced one) does not drive a port at
    its pin: a port without a pin under its label in the GDS, a port that is
    not a node of the netlist's .SUBCKT, a port whose node joins no resistor,
    or one whose node joins a resistor on a layer other than its pin's metal
    and the metals next to it (pin_neighbour_layers). An empty list: every
    port is at its pin."""
    layers = pin_layers(gds, cell, ports)
    subckts = parse_netlist(Path(netlist).read_text(errors="replace"))
    top = subckts.get(cell.lower())
    if top is None:
        raise ExtractError(f"no .SUBCKT {cell} in {netlist}")
    sub_ports = {p.lower() for p in top.ports}
    neigh: dict[str, set] = {}
    for _, a, b, _ in top.resistors:
        for x, y in ((a, b), (b, a)):
            neigh.setdefault(x.lower(), set()).add(y)
    probs = []
    for p in ports:
        if p not in layers:
            probs.append(f"{p}: no pin shape under its label in {Path(gds).name}")
            continue
        if p.lower() not in sub_ports:
            probs.append(f"{p}: not a port of .SUBCKT {cell} in the netlist")
            continue
        got = sorted({node_layer(n) or "its net's own node" for n in neigh.get(p.lower(), ())})
        if not got:
            probs.append(f"{p}: no parasitic resistor on its node (pin on {layers[p]})")
        elif not set(got) <= pin_neighbour_layers(layers[p]):
            probs.append(f"{p}: its node joins {', '.join(got)}, its pin is on {layers[p]}")
    return probs


def net_capacitance(text: str, cell: str, nets: Sequence[str] = PHASE_NETS) -> dict:
    """Total parasitic capacitance in farads on each of `nets` in a kpex
    netlist (text) of `cell`: the sum of every C element of the cell's
    .SUBCKT with one terminal on the net and the other on another net, to
    ground or coupling (names compared case-insensitively, as SPICE does; a
    node of an R/C extraction's resistor network counts as its net,
    node_net). A capacitor between two nodes of the net's own resistor
    network does not load the net and does not count. Capacitors inside
    other subcircuits are not the cell's nets and do not count.

    Raises ExtractError when the netlist does not parse (parse_netlist: a
    line not understood, a non-positive or unparsable value, an unclosed
    .SUBCKT), the cell is missing, a net is no node of the cell, a net has
    no capacitor to another net, or a capacitor has one node on both
    terminals."""
    subckts = parse_netlist(text)
    top = subckts.get(cell.lower())
    if top is None:
        raise ExtractError(f"no .SUBCKT {cell} in the netlist "
                           f"(found: {', '.join(s.name for s in subckts.values()) or 'none'})")
    nodes = {p.lower() for p in top.ports}
    for dev in top.devices:
        nodes |= {n.lower() for n in dev.nodes}
    for _, a, b, _ in top.caps + top.resistors:
        nodes |= {a.lower(), b.lower()}
    nets_of = {node_net(n) for n in nodes}
    out = {}
    for net in nets:
        key = net.lower()
        if key not in nets_of:
            raise ExtractError(f"net {net!r} is no node of .SUBCKT {cell}")
        on = [(name, a, b, v) for name, a, b, v in top.caps
              if key in (node_net(a).lower(), node_net(b).lower())]
        both = [name for name, a, b, _ in on if a.lower() == b.lower()]
        if both:
            raise ExtractError(f"{both[0]} has both terminals on node {net!r}")
        on = [c for c in on if node_net(c[1]).lower() != node_net(c[2]).lower()]
        if not on:
            raise ExtractError(f"no parasitic capacitor on net {net!r} of .SUBCKT {cell}")
        out[net] = sum(v for *_, v in on)
    return out


def phase_capacitance(netlist: Path, cell: str, nets: Sequence[str] = PHASE_NETS) -> dict:
    """net_capacitance() of a kpex netlist file (a missing or empty file
    raises ExtractError)."""
    path = Path(netlist)
    if not path.is_file() or path.stat().st_size == 0:
        raise ExtractError(f"extracted netlist missing or empty: {path}")
    return net_capacitance(path.read_text(errors="replace"), cell, nets)


def expected_from_lvs_netlist(text: str, cell: str) -> dict:
    """Devices kpex should write for a cell, from its LVS netlist (M/C lines).

    kpex writes one X line per gate finger and per multiplier copy (an ng=8
    MOS is 8 lines of w/8; a cap_cmim with m=5 is 5 lines), so each M line
    counts ng*m and each C line m. Any other element line raises.
    """
    counts: Counter = Counter()
    inside = False
    found = False
    for no, line in _logical_lines(text):
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == cell.lower()
            found = found or inside
            continue
        if key == ".ends":
            inside = False
            continue
        if not inside:
            continue
        params = {}
        for t in tok:
            if "=" in t:
                k, _, v = t.partition("=")
                try:
                    params[k.lower()] = spice_number(v)
                except ValueError as exc:
                    raise ExtractError(f"LVS netlist line {no}: {exc}") from None
        pos = [t for t in tok if "=" not in t]
        mult = params.get("m", 1)
        if key.startswith("m") and len(pos) == 6:
            n = params.get("ng", 1) * mult
        elif key.startswith("c") and len(pos) == 4:
            n = mult
        else:
            raise ExtractError(f"LVS netlist line {no}: not an M or C line: {line[:80]!r}")
        if n != int(n) or n < 1:
            raise ExtractError(f"LVS netlist line {no}: count {n} is not a whole number")
        counts[pos[-1]] += int(n)
    if not found:
        raise ExtractError(f"no .SUBCKT {cell} in the LVS netlist")
    if not counts:
        raise ExtractError(f".SUBCKT {cell} of the LVS netlist holds no devices")
    return dict(counts)


# --------------------------------------------------------------------------
# The wrapper

def port_map(extracted: Sequence[str], ports: Sequence[str], substrate_to: str = "vss",
             internal: Sequence[str] = ()) -> list[str]:
    """For each extracted port, the wrapper node it connects to (by name).

    kpex makes every labelled net a port; a labelled internal net is only
    accepted when it is named in `internal` (it stays a local node of the
    wrapper). Any other extra port, or a given port not extracted, raises.
    """
    inside = {}
    for p in internal:
        if p.lower() in inside or p.lower() in {q.lower() for q in ports}:
            raise ExtractError(f"internal net {p!r} given twice or also as a port")
        inside[p.lower()] = p
    given = {}
    for p in ports:
        if p.lower() in given:
            raise ExtractError(f"port {p!r} given twice")
        if p.lower() == KPEX_SUBSTRATE:
            raise ExtractError(f"{KPEX_SUBSTRATE} is tied inside the wrapper, not a port")
        given[p.lower()] = p
    mapped, seen = [], set()
    for e in extracted:
        if e.lower() == KPEX_SUBSTRATE:
            if substrate_to.lower() not in given:
                raise ExtractError(f"substrate {KPEX_SUBSTRATE} is to be tied to "
                                   f"{substrate_to!r}, which is not among the ports {list(ports)}")
            mapped.append(given[substrate_to.lower()])
            continue
        if e.lower() in inside:
            mapped.append(inside.pop(e.lower()))
            continue
        if e.lower() not in given:
            raise ExtractError(f"extracted port {e!r} is not among the given ports "
                               f"{list(ports)} (extra port; a labelled internal net "
                               f"may be named as internal)")
        mapped.append(given[e.lower()])
        seen.add(e.lower())
    missing = [p for p in ports if p.lower() not in seen]
    if missing:
        raise ExtractError(f"ports {missing} are not ports of the extracted cell "
                           f"(extracted: {list(extracted)})")
    if inside:
        raise ExtractError(f"internal nets {list(inside.values())} are not labelled "
                           f"nets of the extracted cell (extracted: {list(extracted)})")
    return mapped


def _format_device(dev: Device, nodes: Sequence[str] | None = None) -> str:
    params = " ".join(f"{k}={v:.6g}" for k, v in dev.params.items())
    return " ".join([dev.name, *(nodes or dev.nodes), dev.model] + ([params] if params else []))


def write_wrapper(subckts: dict, cell: str, ports: Sequence[str] | None, out: Path,
                  source: Path, substrate_to: str = "vss", internal: Sequence[str] = (),
                  cap_threshold: float = 0.0) -> list[str]:
    """Write the self-contained <cell>_ext.sp; returns the rewrites made
    (the tap cells). The parasitic capacitors below cap_threshold are left
    out; the wrapper's head says how many and their total."""
    top = subckts[cell.lower()]
    if ports is None:
        ports = [p for p in top.ports if p.lower() != KPEX_SUBSTRATE]
    mapped = port_map(top.ports, ports, substrate_to, internal)
    inner = f"{cell}{INNER_SUFFIX}"
    if inner.lower() in subckts:
        raise ExtractError(f"name clash: the netlist already defines {inner}")
    rewrites: list[str] = []
    body: list[str] = []
    dropped: list[float] = []
    tap_r = {m: kit.model_subckt(m).params.get("r") for m in kit.TAP_MODELS}
    for name, sub in subckts.items():
        sname = inner if sub is top else sub.name
        body.append(f".subckt {sname} {' '.join(sub.ports)}")
        for dev in sub.devices:
            model = dev.model.lower()
            if model in tap_r:
                r = dev.params.get("r")
                value = f"{r:.6g}" if r is not None else tap_r[model]
                rname = "R" + dev.name[1:] + "_tap"
                body.append(f"{rname} {' '.join(dev.nodes)} {value}")
                rewrites.append(f"{dev.name} ({dev.model}) -> {rname} {value} ohm")
            elif model == cell.lower():
                raise ExtractError(f"{dev.name} instantiates the top cell {cell}")
            else:
                body.append(_format_device(dev))
        for cname, a, b, value in sub.caps:
            if value < cap_threshold:
                dropped.append(value)
                continue
            body.append(f"{cname} {a} {b} {value:.6g}")
        for rname, a, b, value in sub.resistors:
            body.append(f"{rname} {a} {b} {value:.6g}")
        body.append(f".ends {sname}")
    tied = [p for p, m in zip(top.ports, mapped) if p.lower() == KPEX_SUBSTRATE]
    head = [f"* {cell}: parasitic-extracted netlist for ngspice",
            f"* from {source}",
            f"* (kpex --2.5D --mode {KPEX_MODE} --reduce {KPEX_REDUCE} --reduce-tau "
            f"{KPEX_REDUCE_TAU} --blackbox true; ifnano.extract wrapper)",
            f"* ports by name from .SUBCKT {top.name} {' '.join(top.ports)}"]
    if tied:
        head.append(f"* substrate {KPEX_SUBSTRATE} tied to {mapped[top.ports.index(tied[0])]}")
    if internal:
        head.append(f"* labelled internal nets kept local: {' '.join(internal)}")
    head += [f"* rewritten: {r}" for r in rewrites] or ["* rewritten: nothing"]
    head.append(f"* left out: {len(dropped)} parasitic capacitors below {cap_threshold:g} F, "
                f"{sum(dropped) * 1e15:.4g} fF in all")
    wrapper = [f".subckt {cell} {' '.join(ports)}",
               f"Xext {' '.join(mapped)} {inner}",
               f".ends {cell}"]
    out.write_text("\n".join(head + [""] + body + [""] + wrapper) + "\n")
    return rewrites


# --------------------------------------------------------------------------
# Running kpex

def find_kpex() -> Path:
    """The project's kpex: build/venv-pex/bin/kpex beside this package, and
    nothing else (see the module docstring)."""
    path = Path(KPEX_DEFAULT)
    if not path.is_file():
        raise ExtractError(f"kpex not found ({path}): install klayout-pex (make venv)")
    if not os.access(path, os.X_OK):
        raise ExtractError(f"kpex not executable: {path}")
    return path


@dataclass
class Result:
    wrapper: Path
    netlist: Path            # the reduced R/C netlist the wrapper holds
    summary: Summary
    seconds: float
    unreduced: Path | None = None          # kpex's R/C netlist before TICER
    unreduced_summary: Summary | None = None


def run_extraction(gds: Path, cell: str, run_dir: Path, ports: Sequence[str] | None = None,
                   expect_devices: Mapping[str, int] | int | None = None,
                   substrate_to: str = "vss", timeout: float = 900.0,
                   internal: Sequence[str] = ()) -> Result:
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file() or gds.stat().st_size == 0:
        raise ExtractError(f"GDS missing or empty: {gds}")
    kpex = find_kpex()
    run_dir.mkdir(parents=True, exist_ok=True)
    out_dir = run_dir / "kpex"
    if out_dir.exists():
        shutil.rmtree(out_dir)       # no stale netlist can be picked up
    for stale in (run_dir / f"{cell}_ext.sp", run_dir / f"{cell}_ext.json"):
        stale.unlink(missing_ok=True)
    cmd = [str(kpex), "extract", "--pdk", kit.KIT_NAME, "--gds", str(gds), "--cell", cell,
           "--2.5D", "--mode", KPEX_MODE, "--reduce", KPEX_REDUCE,
           "--reduce-tau", KPEX_REDUCE_TAU, "--blackbox", "true",
           "--threads", str(KPEX_THREADS), "--out-dir", str(out_dir)]
    log = run_dir / "kpex.out"
    env = dict(os.environ, OMP_NUM_THREADS=str(KPEX_THREADS))
    t0 = time.monotonic()
    try:
        with open(log, "w") as fh:
            fh.write("$ " + " ".join(cmd) + "\n")
            fh.flush()
            proc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env,
                                  cwd=run_dir, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"kpex timed out after {timeout:.0f} s (log {log})") from None
    except OSError as exc:
        raise ExtractError(f"kpex could not start: {exc}") from None
    seconds = time.monotonic() - t0
    if proc.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise ExtractError(f"kpex exited {proc.returncode} (log {log}):\n{tail}")
    found = {}
    for suffix in (KPEX_NETLIST_SUFFIX, KPEX_REDUCED_SUFFIX):
        hits = sorted(out_dir.glob(f"*/{cell}{suffix}"))
        if len(hits) != 1:
            raise ExtractError(f"expected one {cell}{suffix} under {out_dir}, "
                               f"found {len(hits)} (log {log})")
        found[suffix] = hits[0]
    # The unreduced R/C netlist and the reduced one the benches run: both
    # hold every device and resistors (a C-only netlist is refused).
    full = found[KPEX_NETLIST_SUFFIX]
    _, full_summary = check_netlist(full.read_text(errors="replace"), cell, expect_devices,
                                    resistors=True)
    netlist = found[KPEX_REDUCED_SUFFIX]
    subckts, summary = check_netlist(netlist.read_text(errors="replace"), cell, expect_devices,
                                     resistors=True)
    wrapper = run_dir / f"{cell}_ext.sp"
    summary.rewrites = write_wrapper(subckts, cell, ports, wrapper, netlist, substrate_to,
                                     internal, CAP_THRESHOLD)
    caps = [c[3] for sub in subckts.values() for c in sub.caps]
    summary.n_dropped = sum(1 for v in caps if v < CAP_THRESHOLD)
    summary.c_dropped = sum(v for v in caps if v < CAP_THRESHOLD)
    summary.ports = list(ports) if ports is not None else \
        [p for p in summary.ports if p.lower() != KPEX_SUBSTRATE]
    (run_dir / f"{cell}_ext.json").write_text(json.dumps(
        {"wrapper": str(wrapper), "netlist": str(netlist), "kpex_seconds": round(seconds, 2),
         "mode": KPEX_MODE, "reduce": f"{KPEX_REDUCE} tau {KPEX_REDUCE_TAU}",
         "ports": summary.ports, "devices": summary.devices, "n_caps": summary.n_caps,
         "c_total_F": summary.c_total, "c_same_net_F": summary.c_same_net,
         "c_max_F": summary.c_max, "n_resistors": summary.n_resistors,
         "r_total_ohm": summary.r_total, "rewrites": summary.rewrites,
         "cap_threshold_F": CAP_THRESHOLD, "n_caps_left_out": summary.n_dropped,
         "c_left_out_F": summary.c_dropped,
         "unreduced": {"netlist": str(full), "n_caps": full_summary.n_caps,
                       "c_total_F": full_summary.c_total,
                       "c_same_net_F": full_summary.c_same_net,
                       "n_resistors": full_summary.n_resistors}}, indent=1))
    return Result(wrapper, netlist, summary, seconds, full, full_summary)


def extract(gds: Path, cell: str, run_dir: Path, ports: Sequence[str] | None = None,
            expect_devices: Mapping[str, int] | int | None = None,
            substrate_to: str = "vss", timeout: float = 900.0,
            internal: Sequence[str] = ()) -> Path:
    """Run kpex, check its netlist, write and return <run_dir>/<cell>_ext.sp."""
    res = run_extraction(gds, cell, run_dir, ports, expect_devices, substrate_to, timeout,
                         internal)
    print(res.summary.text())
    print(f"  kpex {res.seconds:.1f} s; wrapper {res.wrapper}")
    return res.wrapper


# --------------------------------------------------------------------------
# ngspice .op on the wrapper

_NG_BAD = re.compile(r"error|unknown subckt|could not find|can't find|not found|"
                     r"no such|fatal|aborted|simulation interrupted", re.I)
# An .op that needed these has a floating or ill-defined node: fail unless
# the caller allows it (then they are returned as warnings).
_NG_SHAKY = re.compile(r"singular matrix|stepping failed|transient op", re.I)


def op_check(wrapper: Path, cell: str, ports: Sequence[str], run_dir: Path,
             dc: Mapping[str, float] | None = None, corner: kit.Corner = kit.TYPICAL,
             timeout: float = 300.0, allow_shaky: bool = False) -> dict:
    """Drive every port with a DC source (0 V unless given), run .op in ngspice.

    Returns {port: current into the cell in A}; raises ExtractError when ngspice
    fails, prints an error, a value is missing or not finite, or (unless
    allow_shaky) the .op met a singular matrix or fell back from gmin/source
    stepping to a transient op (a floating node).
    """
    wrapper = Path(wrapper).resolve()
    if not wrapper.is_file():
        raise ExtractError(f"wrapper missing: {wrapper}")
    dc = {k.lower(): float(v) for k, v in (dc or {}).items()}
    unknown = set(dc) - {p.lower() for p in ports}
    if unknown:
        raise ExtractError(f"DC values for unknown ports {sorted(unknown)}")
    run_dir = kit.prepare_run_dir(Path(run_dir).resolve())
    names = [f"vp_{i}" for i in range(len(ports))]
    lines = [f"* .op check of the extracted {cell}", kit.lib_lines(corner).rstrip(),
             f".include '{wrapper}'",
             f"Xdut {' '.join(ports)} {cell}"]
    lines += [f"{n} {p} 0 dc {dc.get(p.lower(), 0.0):g}" for n, p in zip(names, ports)]
    lines += [".control", "op", "echo OPCHECK_BEGIN"]
    lines += [f"print i({n})" for n in names]   # one print per value
    lines += ["echo OPCHECK_END", "quit", ".endc", ".end"]
    deck = run_dir / f"{cell}_op.sp"
    deck.write_text("\n".join(lines) + "\n")
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=kit.sim_env(1),
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"ngspice timed out after {timeout:.0f} s on {deck}") from None
    except OSError as exc:
        raise ExtractError(f"ngspice could not start: {exc}") from None
    out = proc.stdout + proc.stderr
    (run_dir / f"{cell}_op.log").write_text(out)
    if proc.returncode != 0:
        raise ExtractError(f"ngspice exited {proc.returncode} on {deck}:\n{out[-1500:]}")
    bad = [l for l in out.splitlines() if _NG_BAD.search(l)]
    if bad:
        raise ExtractError(f"ngspice reported problems on {deck}:\n" + "\n".join(bad[:10]))
    shaky = sorted(set(l.strip() for l in out.splitlines() if _NG_SHAKY.search(l)))
    if shaky and not allow_shaky:
        raise ExtractError(f"ngspice .op on {deck} met a floating or ill-defined node:\n"
                           + "\n".join(shaky[:10]))
    if "OPCHECK_END" not in out:
        raise ExtractError(f"ngspice did not finish the .op on {deck}")
    block = out.split("OPCHECK_BEGIN", 1)[1].split("OPCHECK_END", 1)[0]
    values = re.findall(r"^\s*i\((vp_\d+)\)\s*=\s*(\S+)", block, re.M | re.I)
    got = {}
    for n, v in values:
        try:
            got[n.lower()] = float(v)
        except ValueError:
            raise ExtractError(f"ngspice printed {v!r} for i({n})") from None
    result = {}
    for n, p in zip(names, ports):
        if n not in got or not math.isfinite(got[n]):
            raise ExtractError(f"no finite current for port {p} in {deck}")
        result[p] = 0.0 - got[n]     # the source current flows out of the cell
    return result


# --------------------------------------------------------------------------

def _parse_counts(text: str):
    if not text:
        return None
    if text.strip().isdigit():
        return int(text)
    out = {}
    for item in re.split(r"[,\s]+", text.strip()):
        k, sep, v = item.partition("=")
        if not sep:
            raise argparse.ArgumentTypeError(f"bad --expect item {item!r}")
        out[k] = int(v)
    return out


def _parse_dc(text: str) -> dict:
    out = {}
    for item in re.split(r"[,\s]+", text.strip()) if text.strip() else []:
        k, sep, v = item.partition("=")
        if not sep:
            raise argparse.ArgumentTypeError(f"bad --dc item {item!r}")
        out[k] = spice_number(v)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ifnano.extract", description=__doc__.split("\n")[0])
    ap.add_argument("--gds", required=True, type=Path)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--ports", required=True, help='wrapper ports in order, e.g. "vdd vss iref"')
    ap.add_argument("--run-dir", required=True, type=Path)
    ap.add_argument("--expect", default="", help='device count: N or "sg13_hv_nmos=2,cap_cmim=1"')
    ap.add_argument("--expect-from", type=Path, default=None,
                    help="LVS netlist (M/C lines) to take the expected device count from")
    ap.add_argument("--internal", default="", help="labelled internal nets that kpex makes "
                    'ports, kept local in the wrapper, e.g. "vc vr"')
    ap.add_argument("--substrate-to", default="vss", help="port the substrate sub! is tied to")
    ap.add_argument("--dc", default="", help='DC port voltages for the .op check, e.g. "vdd=3.3"'
                    " (others 0 V)")
    ap.add_argument("--timeout", type=float, default=900.0)
    ap.add_argument("--net-caps", default="", help="nets whose total parasitic capacitance "
                    'is printed, e.g. "phi1 phi1b phi2 phi2b"')
    args = ap.parse_args(argv)
    ports = args.ports.split()
    try:
        expect = _parse_counts(args.expect)
        if args.expect_from is not None:
            if expect is not None:
                raise ExtractError("give --expect or --expect-from, not both")
            if not args.expect_from.is_file():
                raise ExtractError(f"LVS netlist missing: {args.expect_from}")
            expect = expected_from_lvs_netlist(args.expect_from.read_text(), args.cell)
            print(f"expected devices (from {args.expect_from}): {expect}")
        res = run_extraction(args.gds, args.cell, args.run_dir, ports, expect,
                             args.substrate_to, args.timeout, args.internal.split())
        print(res.summary.text())
        print(f"  kpex {res.seconds:.1f} s; wrapper {res.wrapper}")
        if expect is None:
            print("  device count NOT checked (no --expect/--expect-from): a device "
                  "kpex's deck does not recognise would go unnoticed")
        if args.net_caps.split():
            caps = phase_capacitance(res.netlist, args.cell, args.net_caps.split())
            print("  parasitic capacitance per net: "
                  + ", ".join(f"{n} {c * 1e15:.3f} fF" for n, c in caps.items())
                  + f"; {sum(caps.values()) * 1e15:.3f} fF in all")
        t0 = time.monotonic()
        cur = op_check(res.wrapper, args.cell, ports, args.run_dir / "op", _parse_dc(args.dc))
        print(f"  ngspice .op ran ({time.monotonic() - t0:.1f} s): "
              + ", ".join(f"I({p})={i:.4g}" for p, i in cur.items()))
    except (ExtractError, kit.KitMissing) as exc:
        print(f"extract: FAILED: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
