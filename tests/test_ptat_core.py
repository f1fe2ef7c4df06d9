"""The block generators (core, CA, error amplifier, ripple filter,
start-up) and the cell that joins them (ptat_ref): the two netlist forms
agree with each other and with the kit, and every parameter is refused
outside its bounds."""
import io
import math
import re

import pytest

from ifnano import (block, cap_array, clock_driver, error_amp, kit, ptat_core, ptat_ref, ripple_filter,
                    startup)

PRM = ptat_ref.PtatRefParams()
BLOCKS = {"core": ptat_core, "ca": cap_array, "amp": error_amp, "filter": ripple_filter,
          "startup": startup}


def sim_subckts(text):
    """Parse the Hdl21 SPICE netlist: {subckt: {instance: (model, nodes, params)}}."""
    body = re.sub(r"\n\+", " ", text)
    out, cur = {}, None
    for line in body.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].upper() == ".SUBCKT":
            cur = tok[1]
            out[cur] = {"__ports__": tok[2:]}
        elif tok[0].upper() == ".ENDS":
            cur = None
        elif cur and line.lower().startswith("x"):
            params = dict(re.findall(r"(\w+)='([^']*)'", line))
            toks = [t for t in tok[1:] if "=" not in t]
            out[cur][tok[0][1:].upper()] = (toks[-1], toks[:-1], params)
    return out


def lvs_devices(text):
    out = {}
    for line in text.splitlines():
        if line[:1] in "MC" and not line.startswith("*"):
            parts = line.split()
            params = dict(p.split("=") for p in parts if "=" in p)
            toks = [p for p in parts[1:] if "=" not in p]
            out[parts[0].upper()] = (toks[-1], toks[:-1], params)
    return out


def to_um(v: str) -> float:
    m = re.fullmatch(r"([0-9.e+-]+)u", v)
    assert m, f"{v!r} has no micrometre unit"
    return float(m.group(1))


@pytest.fixture(scope="module")
def netlists():
    a, b = io.StringIO(), io.StringIO()
    ptat_ref.write_sim_netlist(PRM, a)
    ptat_ref.write_lvs_netlist(PRM, b)
    return a.getvalue(), b.getvalue()


def test_both_forms_have_declared_ports(netlists):
    sim, lvs = netlists
    subs = sim_subckts(sim)
    assert subs["ptat_ref"]["__ports__"] == list(ptat_ref.PORTS)
    for key, mod in BLOCKS.items():
        assert subs[mod.CELL]["__ports__"] == list(mod.PORTS), key
    assert f".SUBCKT ptat_ref {' '.join(ptat_ref.PORTS)}\n" in lvs


def flat_from_sim(subs):
    """The hierarchical netlist flattened here: each block instance of
    ptat_ref with its nodes put in place of the block's ports."""
    out = {}
    for inst, (cell, nodes, _) in ((k, v) for k, v in subs["ptat_ref"].items() if k != "__ports__"):
        ports = subs[cell]["__ports__"]
        conn = dict(zip(ports, nodes))
        for name, (model, n, p) in ((k, v) for k, v in subs[cell].items() if k != "__ports__"):
            out[name] = (model, [conn.get(x, x) for x in n], p)
    return out


def test_forms_agree_device_by_device(netlists):
    sim, lvs = flat_from_sim(sim_subckts(netlists[0])), lvs_devices(netlists[1])
    # 10 core + 1 CA + 10 amplifier + 2 filter + 3 start-up + 23 clock driver
    assert set(sim) == set(lvs) and len(sim) == len(ptat_ref.devices(PRM)) == 49
    for name, (model, nodes, p) in sim.items():
        lmodel, lnodes, lp = lvs[name]
        assert model == lmodel and nodes == lnodes, name
        for k in ("w", "l"):
            assert to_um(p[k]) == pytest.approx(to_um(lp[k])), (name, k)
        assert int(p["m"]) == int(lp["m"])


def test_sizes_match_parameters(netlists):
    sim = flat_from_sim(sim_subckts(netlists[0]))
    assert to_um(sim["M2"][2]["w"]) == pytest.approx(PRM.core.p * to_um(sim["M1"][2]["w"]))
    assert to_um(sim["C1"][2]["w"]) == PRM.core.c1_side
    assert int(sim["CA"][2]["m"]) == PRM.ca.units
    assert to_um(sim["CG"][2]["w"]) == PRM.amp.cg_side
    assert to_um(sim["CS"][2]["w"]) == PRM.startup.cs_side
    assert to_um(sim["MR"][2]["l"]) == PRM.filter.lr


def test_connections_of_the_loop(netlists):
    """The arrangement the cell's docstring describes, read from the flat
    table: M3 and M4 diodes on the two drains, the amplifier's inputs on
    them and its output on the NMOS gates, M5 on the filtered node, the
    start-up's pull-up from vdd to ng, its sensing device on ng."""
    d = {n: c for n, _, c, _ in ptat_ref.devices(PRM)}
    assert d["M3"] == {"d": "vp", "g": "vp", "s": "vdd", "b": "vdd"}
    assert d["M4"] == {"d": "nd2", "g": "nd2", "s": "vdd", "b": "vdd"}
    assert d["M1"]["d"] == "vp" and d["M2"]["d"] == "nd2" and d["M2"]["s"] == "vr"
    assert d["MI1"]["g"] == "vp" and d["MI2"]["g"] == "nd2"
    assert d["ML3"]["d"] == d["MN2"]["d"] == "ng" and d["CG"] == {"p": "ng", "n": "vss"}
    assert d["M5"]["g"] == "pf" and d["MR"]["s"] == "vp" and d["MR"]["d"] == "pf"
    assert d["M10"] == {"d": "vdd", "g": "su", "s": "ng", "b": "vss"}
    assert d["M11"]["g"] == "ng" and d["M11"]["d"] == "su" and d["CS"] == {"p": "su", "n": "vdd"}
    assert d["CA"] == {"p": "vr", "n": "vss"}


def test_sim_paths():
    assert ptat_ref.sim_path("ng") == "ng" and ptat_ref.sim_path("vr") == "vr"
    assert ptat_ref.sim_path("vc") == "xcore.vc" and ptat_ref.sim_path("su") == "xstartup.su"
    assert ptat_ref.sim_path("tail") == "xamp.tail"
    with pytest.raises(KeyError):
        ptat_ref.sim_path("nokit_net")


def test_flatten_refuses_a_clash():
    """Two blocks that both use an internal net 'x' would be joined
    silently: refused; so is a device name used twice."""
    a = (("p",), [("MA", kit.NMOS, block.mos("x", "p", "p", "p"), {})], {"p": "n1"})
    b = (("p",), [("MB", kit.NMOS, block.mos("x", "p", "p", "p"), {})], {"p": "n2"})
    with pytest.raises(ValueError, match="clashes"):
        block.flatten([a, b])
    c = (("p",), [("MA", kit.NMOS, block.mos("y", "p", "p", "p"), {})], {"p": "n2"})
    with pytest.raises(ValueError, match="twice"):
        block.flatten([a, c])
    d = (("p",), [("MD", kit.NMOS, block.mos("n2", "p", "p", "p"), {})], {"p": "n1"})
    with pytest.raises(ValueError, match="clashes"):
        block.flatten([d, b])


def test_params_dict_round_trip_and_unknown_keys():
    d = ptat_ref.params_dict(PRM)
    assert ptat_ref.params_from_dict(d) == PRM
    with pytest.raises(ValueError, match="unknown"):
        ptat_ref.params_from_dict({"nokit": {}})
    with pytest.raises(ValueError, match="unknown"):
        ptat_ref.params_from_dict({"amp": {"wt": 1.0, "nokit": 2}})
    with pytest.raises(ValueError, match="cell"):
        ptat_ref.params_from_dict({"cell": "ptat_core"})


def kit_subckt_params(name):
    for f in kit.ngspice_models().glob("*.lib"):
        text = f.read_text(errors="replace")
        m = re.search(rf"^\.subckt {name}\b[^\n]*((?:\n\+[^\n]*)*)((?:\n\.param[^\n]*)*)",
                      text, re.M | re.I)
        if m:
            return set(re.findall(r"(\w+)\s*=", m.group(0)))
    raise AssertionError(f"{name} not found in the kit's models")


def test_parameter_names_exist_on_kit_subckts(netlists):
    """ngspice drops unknown subcircuit parameters silently: check each."""
    for name, (model, _, p) in flat_from_sim(sim_subckts(netlists[0])).items():
        allowed = kit_subckt_params(model) | {"m"}
        assert set(p) <= allowed, (name, set(p) - allowed)


# ------------------------------------------------------ parameter validation
# Every bound of every parameter of every block: the bound itself (just
# inside) passes, the next double past it fails. Bounds written out here
# from the kit's PCell parameters and the project's ranges, not taken from
# the block files.
NMIN, PMIN, WMIN, BIG, CM = 0.45, 0.40, 0.30, 1000.0, (5.0, 75.0)
BOUNDS = {
    ptat_core.PtatCoreParams: {"wn": (WMIN, BIG), "wp": (WMIN, BIG), "wsn": (WMIN, BIG),
                               "wsp": (WMIN, BIG), "ln": (NMIN, BIG), "lsn": (NMIN, BIG),
                               "lp": (PMIN, BIG), "lsp": (PMIN, BIG), "c1_side": CM},
    cap_array.CapArrayParams: {"side": CM},
    error_amp.ErrorAmpParams: {"wt": (WMIN, BIG), "lt": (NMIN, BIG), "wi": (WMIN, BIG),
                               "li": (NMIN, BIG), "wl": (WMIN, BIG), "ll": (PMIN, BIG),
                               "wm": (WMIN, BIG), "lm": (NMIN, BIG), "cg_side": CM},
    ripple_filter.RippleFilterParams: {"wr": (WMIN, BIG), "lr": (PMIN, BIG), "cf_side": CM},
    startup.StartupParams: {"w10": (WMIN, BIG), "l10": (NMIN, BIG), "w11": (WMIN, BIG),
                            "l11": (NMIN, BIG), "cs_side": CM},
    clock_driver.ClockDriverParams: {"wn": (WMIN, BIG), "ln": (NMIN, BIG), "wp": (WMIN, BIG),
                                     "lp": (PMIN, BIG), "wsp": (WMIN, BIG), "lsp": (PMIN, BIG),
                                     "wsn": (WMIN, BIG), "lsn": (NMIN, BIG), "wsi": (WMIN, BIG),
                                     "lsi": (PMIN, BIG), "wbn": (WMIN, BIG), "lbn": (NMIN, BIG),
                                     "wbp": (WMIN, BIG), "lbp": (PMIN, BIG)},
}
COUNTS = {ptat_core.PtatCoreParams: {"p": (2, 100)}, cap_array.CapArrayParams: {"units": (1, None)}}
EDGES = [(cls, f, side) for cls, b in BOUNDS.items() for f in b for side in ("lo", "hi")]
IDS = [f"{c.__name__}.{f}-{s}" for c, f, s in EDGES]


def test_bounds_cover_every_parameter():
    from dataclasses import fields
    for cls, b in BOUNDS.items():
        names = {f.name for f in fields(cls)}
        assert set(b) | set(COUNTS.get(cls, {})) == names, cls.__name__
    assert ptat_core.BOUNDS == BOUNDS[ptat_core.PtatCoreParams]
    assert error_amp.BOUNDS == BOUNDS[error_amp.ErrorAmpParams]
    assert ripple_filter.BOUNDS == BOUNDS[ripple_filter.RippleFilterParams]
    assert startup.BOUNDS == BOUNDS[startup.StartupParams]
    assert cap_array.BOUNDS == BOUNDS[cap_array.CapArrayParams]
    assert clock_driver.BOUNDS == BOUNDS[clock_driver.ClockDriverParams]


@pytest.mark.parametrize("cls,name,side", EDGES, ids=IDS)
def test_each_bound_inside_passes_past_fails(cls, name, side):
    lo, hi = BOUNDS[cls][name]
    edge = lo if side == "lo" else hi
    past = math.nextafter(edge, -math.inf if side == "lo" else math.inf)
    assert getattr(cls(**{name: edge}), name) == edge
    with pytest.raises(ValueError, match=name):
        cls(**{name: past})


def test_cmim_side_bound_is_the_kits_mim_area_rule():
    """One square cmim of the greatest side has the kit's MIM.g area."""
    import json
    rules = json.loads(kit.tech_rules_json().read_text())["drc_rules"]
    assert CM[1] ** 2 == rules["Mim_g"]


@pytest.mark.parametrize("cls,name", [(c, f) for c, b in BOUNDS.items() for f in b
                                      if f.startswith("l") and not f.endswith("side")])
def test_just_under_each_minimum_length(cls, name):
    lmin = BOUNDS[cls][name][0]
    for v in (lmin - 0.005, lmin - 1e-9):        # one drawing grid, and less
        with pytest.raises(ValueError, match=name):
            cls(**{name: v})
    cls(**{name: lmin})


@pytest.mark.parametrize("cls,name,lo,hi", [(c, f, lo, hi) for c, b in COUNTS.items()
                                            for f, (lo, hi) in b.items()])
def test_whole_number_bounds(cls, name, lo, hi):
    assert getattr(cls(**{name: lo}), name) == lo
    with pytest.raises(ValueError, match=name):
        cls(**{name: lo - 1})
    if hi is not None:
        cls(**{name: hi})
        with pytest.raises(ValueError, match=name):
            cls(**{name: hi + 1})
    with pytest.raises(ValueError, match=name):
        cls(**{name: float(lo)})


@pytest.mark.parametrize("cls,name", [(c, f) for c, b in BOUNDS.items() for f in b]
                         + [(c, f) for c, b in COUNTS.items() for f in b])
@pytest.mark.parametrize("bad", [True, "4", None, float("nan"), float("inf")])
def test_non_numbers_fail(cls, name, bad):
    with pytest.raises(ValueError, match=name):
        cls(**{name: bad})


def _kit_pcell_param(name):
    """A parameter of the kit's KLayout PCell library (its technology
    parameter file), in µm or as a count."""
    path = kit.klayout_path() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"
    hits = re.findall(rf'"{name}"\s*:\s*"([^"]*)"', path.read_text())
    assert len(hits) == 1, (name, hits)
    m = re.fullmatch(r"([0-9.]+)(u?)", hits[0])
    assert m, hits[0]
    return float(m.group(1))


def test_bounds_are_the_kits_pcell_minimums():
    assert _kit_pcell_param("nmosHV_minW") == WMIN
    assert _kit_pcell_param("pmosHV_minW") == WMIN
    assert _kit_pcell_param("nmosHV_minL") == NMIN
    assert _kit_pcell_param("pmosHV_minL") == PMIN
    assert _kit_pcell_param("nmosHV_maxNG") == 100 == COUNTS[ptat_core.PtatCoreParams]["p"][1]
    assert _kit_pcell_param("cmim_minLW") <= CM[0]
    # each block's NMOS lengths take the NMOS minimum, its PMOS the PMOS one
    for name, kind, _, v in ptat_ref.devices(PRM):
        if kind in (kit.NMOS, kit.PMOS):
            assert v["w"] >= WMIN and v["l"] >= (NMIN if kind == kit.NMOS else PMIN), name
