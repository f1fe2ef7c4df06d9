"""The generator's two netlist forms agree with each other and with the kit,
and its parameters are refused outside their bounds."""
import io
import math
import re

import pytest

from ifnano import kit, ptat_core

PRM = ptat_core.PtatCoreParams()


def sim_devices(text):
    """Parse the Hdl21 SPICE netlist: x<name> + nodes + model + params."""
    body = re.sub(r"\n\+", " ", text)
    out = {}
    for line in body.splitlines():
        if line.lower().startswith("x"):
            parts = line.split()
            params = dict(re.findall(r"(\w+)='([^']*)'", line))
            toks = [p for p in parts[1:] if "=" not in p]
            out[parts[0][1:].upper()] = (toks[-1], toks[:-1], params)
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
    ptat_core.write_sim_netlist(PRM, a)
    ptat_core.write_lvs_netlist(PRM, b)
    return a.getvalue(), b.getvalue()


def test_both_forms_have_declared_ports(netlists):
    sim, lvs = netlists
    assert re.search(r"\.SUBCKT ptat_core\s*\n\+ " + " ".join(ptat_core.PORTS), sim)
    assert f".SUBCKT ptat_core {' '.join(ptat_core.PORTS)}\n" in lvs


def test_forms_agree_device_by_device(netlists):
    sim, lvs = sim_devices(netlists[0]), lvs_devices(netlists[1])
    assert set(sim) == set(lvs) and len(sim) == 11
    for name, (model, nodes, p) in sim.items():
        lmodel, lnodes, lp = lvs[name]
        assert model == lmodel and nodes == lnodes, name
        for k in ("w", "l"):
            assert to_um(p[k]) == pytest.approx(to_um(lp[k])), (name, k)
        assert int(p["m"]) == int(lp["m"])


def test_sizes_match_parameters(netlists):
    sim = sim_devices(netlists[0])
    assert to_um(sim["M2"][2]["w"]) == pytest.approx(PRM.p * to_um(sim["M1"][2]["w"]))
    assert to_um(sim["C1"][2]["w"]) == PRM.c1_side
    assert int(sim["CA"][2]["m"]) == PRM.ca_units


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
    for name, (model, _, p) in sim_devices(netlists[0]).items():
        allowed = kit_subckt_params(model) | {"m"}
        assert set(p) <= allowed, (name, set(p) - allowed)


# ------------------------------------------------------ parameter validation
# Every bound of every parameter: the bound itself (just inside) passes, the
# next double past it fails. Bounds written out here from the kit's PCell
# parameters and the project's ranges, not taken from ptat_core.
MOS_W = ("wn", "wp", "wsn", "wsp")
BOUNDS = {"wn": (0.30, 1000.0), "wp": (0.30, 1000.0), "wsn": (0.30, 1000.0),
          "wsp": (0.30, 1000.0), "ln": (0.45, 1000.0), "lsn": (0.45, 1000.0),
          "lp": (0.40, 1000.0), "lsp": (0.40, 1000.0),
          "c1_side": (5.0, 75.0), "ca_side": (5.0, 75.0)}
EDGES = [(f, side) for f in BOUNDS for side in ("lo", "hi")]


def test_bounds_cover_every_parameter():
    from dataclasses import fields
    names = {f.name for f in fields(ptat_core.PtatCoreParams)}
    assert set(BOUNDS) | {"p", "ca_units"} == names
    assert ptat_core.BOUNDS == BOUNDS


@pytest.mark.parametrize("name,side", EDGES, ids=[f"{f}-{s}" for f, s in EDGES])
def test_each_bound_inside_passes_past_fails(name, side):
    lo, hi = BOUNDS[name]
    edge = lo if side == "lo" else hi
    past = math.nextafter(edge, -math.inf if side == "lo" else math.inf)
    assert getattr(ptat_core.PtatCoreParams(**{name: edge}), name) == edge
    with pytest.raises(ValueError, match=name):
        ptat_core.PtatCoreParams(**{name: past})


def test_cmim_side_bound_is_the_kits_mim_area_rule():
    """One square cmim of the greatest side has the kit's MIM.g area."""
    import json
    from ifnano import kit
    rules = json.loads(kit.tech_rules_json().read_text())["drc_rules"]
    assert BOUNDS["c1_side"][1] ** 2 == rules["Mim_g"]


@pytest.mark.parametrize("name", ["ln", "lsn", "lp", "lsp"])
def test_just_under_each_minimum_length(name):
    lmin = BOUNDS[name][0]
    for v in (lmin - 0.005, lmin - 1e-9):        # one drawing grid, and less
        with pytest.raises(ValueError, match=name):
            ptat_core.PtatCoreParams(**{name: v})
    ptat_core.PtatCoreParams(**{name: lmin})


@pytest.mark.parametrize("name,lo,hi", [("p", 2, 100), ("ca_units", 1, None)])
def test_whole_number_bounds(name, lo, hi):
    assert getattr(ptat_core.PtatCoreParams(**{name: lo}), name) == lo
    with pytest.raises(ValueError, match=name):
        ptat_core.PtatCoreParams(**{name: lo - 1})
    if hi is not None:
        ptat_core.PtatCoreParams(**{name: hi})
        with pytest.raises(ValueError, match=name):
            ptat_core.PtatCoreParams(**{name: hi + 1})
    else:
        assert ptat_core.COUNT_BOUNDS[name] == (lo, None)


@pytest.mark.parametrize("name", sorted(BOUNDS) + ["p", "ca_units"])
@pytest.mark.parametrize("bad", [True, "4", None, float("nan"), float("inf")])
def test_non_numbers_fail(name, bad):
    with pytest.raises(ValueError, match=name):
        ptat_core.PtatCoreParams(**{name: bad})


@pytest.mark.parametrize("name", ["p", "ca_units"])
def test_whole_numbers_refuse_floats(name):
    with pytest.raises(ValueError, match=name):
        ptat_core.PtatCoreParams(**{name: 5.0})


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
    assert _kit_pcell_param("nmosHV_minW") == BOUNDS["wn"][0] == BOUNDS["wsn"][0]
    assert _kit_pcell_param("pmosHV_minW") == BOUNDS["wp"][0] == BOUNDS["wsp"][0]
    assert _kit_pcell_param("nmosHV_minL") == BOUNDS["ln"][0] == BOUNDS["lsn"][0]
    assert _kit_pcell_param("pmosHV_minL") == BOUNDS["lp"][0] == BOUNDS["lsp"][0]
    assert _kit_pcell_param("nmosHV_maxNG") == 100
    assert _kit_pcell_param("cmim_minLW") <= BOUNDS["c1_side"][0]
