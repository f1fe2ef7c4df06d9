"""The generator's two netlist forms agree with each other and with the kit."""
import io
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
