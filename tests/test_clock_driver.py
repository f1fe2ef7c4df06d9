"""Block 3's structure (ifnano/clock_driver.py): every channel path from vdd
to vss through the block holds a starved device (gate on a bias net), the
block is hv devices only (no ideal element), and its ports and nets are
those ptat_ref joins. The path check is a gate on the device table: a
planted copy with one starved device bypassed must fail, naming the path.
"""
from __future__ import annotations

import dataclasses

import pytest

from ifnano import clock_driver, kit, ptat_ref

PRM = clock_driver.ClockDriverParams()
# bn is a port (M1's gate ng in the cell); kbp the block's own PMOS bias
BIAS_NETS = ("bn", clock_driver.LOCAL_PBIAS)


def starved(dev) -> bool:
    """A device gated by a bias net that is not that net's diode (MKBP, the
    diode of kbp, is limited by MKBN under it)."""
    return dev[2]["g"] in BIAS_NETS and dev[2]["d"] != dev[2]["g"]


def vdd_vss_paths(table):
    """Every simple path of channels (drain-source edges) from vdd to vss,
    as lists of device names; a path does not pass through vdd or vss on
    its way."""
    edges = {}
    for name, kind, c, _ in table:
        if kind not in (kit.NMOS, kit.PMOS):
            continue
        a, b = c["d"], c["s"]
        edges.setdefault(a, []).append((b, name))
        edges.setdefault(b, []).append((a, name))
    out = []

    def walk(node, seen, path):
        for nxt, dev in edges.get(node, []):
            if nxt == "vss":
                out.append(path + [dev])
            elif nxt != "vdd" and nxt not in seen:
                walk(nxt, seen | {nxt}, path + [dev])
    walk("vdd", {"vdd"}, [])
    return out


def unlimited(table):
    by = {d[0]: d for d in table}
    return [p for p in vdd_vss_paths(table) if not any(starved(by[n]) for n in p)]


def test_every_vdd_to_vss_path_is_starved():
    table = clock_driver.devices(PRM)
    paths = vdd_vss_paths(table)
    assert len(paths) >= 5          # each gate of the block has at least one
    assert unlimited(table) == []


@pytest.mark.parametrize("victim", [d[0] for d in clock_driver.devices(PRM) if starved(d)])
def test_a_bypassed_starved_device_fails(victim):
    """Planted: one starved device's gate moved off its bias onto the input
    clk (a logic net), so that it no longer limits; the check must fail and
    name only paths through it."""
    table = []
    for name, kind, c, v in clock_driver.devices(PRM):
        if name == victim:
            c = dict(c, g="clk")
        table.append((name, kind, c, v))
    bad = unlimited(table)
    assert bad and all(victim in p for p in bad), bad


def test_hv_devices_only():
    kinds = {d[1] for d in clock_driver.devices(PRM)}
    assert kinds <= {kit.NMOS, kit.PMOS}


def test_ports_as_the_cell_joins_them():
    conn = next(c for k, _, _, c in ptat_ref.BLOCKS if k == "clock")
    assert set(conn) == set(clock_driver.PORTS)
    assert conn["clk"] == "clk" and conn["bn"] == "ng"
    assert all(conn[p] == p for p in ("phi1", "phi1b", "phi2", "phi2b", "vdd", "vss"))
    assert "clk" in ptat_ref.PORTS
    assert not set(ptat_ref.PORTS) & {"phi1", "phi1b", "phi2", "phi2b"}


def test_starved_devices_are_the_turn_on_edges():
    """The starved PMOS sit in the pull-ups of phi1, phi2 and ckb; the
    starved NMOS in the pull-downs of phi1b and phi2b (the module's
    docstring): each starved device's channel path reaches its output."""
    table = clock_driver.devices(PRM)
    by_out = {}
    for p in vdd_vss_paths(table):
        for name in p:
            d = next(x for x in table if x[0] == name)
            for t in ("d", "s"):
                if d[2][t] in ("phi1", "phi2", "ckb", "phi1b", "phi2b"):
                    by_out.setdefault(d[2][t], set()).update(n for n in p)
    sp = {d[0] for d in table if starved(d) and d[1] == kit.PMOS}
    sn = {d[0] for d in table if starved(d) and d[1] == kit.NMOS}
    for out in ("phi1", "phi2", "ckb"):
        assert by_out[out] & sp, out
    for out in ("phi1b", "phi2b"):
        assert by_out[out] & sn, out


def test_local_pmos_bias_branch():
    """kbp is made in the block: MKBN (gate bn) under the diode MKBP, on no
    port; every starved PMOS is gated by kbp and no device by vp."""
    t = {d[0]: d for d in clock_driver.devices(PRM)}
    assert t["MKBN"][1] == kit.NMOS and t["MKBN"][2]["g"] == "bn"
    assert t["MKBN"][2]["d"] == clock_driver.LOCAL_PBIAS
    assert t["MKBP"][1] == kit.PMOS
    assert t["MKBP"][2]["g"] == t["MKBP"][2]["d"] == clock_driver.LOCAL_PBIAS
    assert clock_driver.LOCAL_PBIAS not in clock_driver.PORTS
    sp = [d for d in t.values() if starved(d) and d[1] == kit.PMOS]
    assert len(sp) == 3 and all(d[2]["g"] == clock_driver.LOCAL_PBIAS for d in sp)


def test_sizes_come_from_the_parameters():
    big = dataclasses.replace(PRM, wsp=2.0, lsn=3.0)
    t = {d[0]: d[3] for d in clock_driver.devices(big)}
    assert t["MK1S"]["w"] == 2.0 and t["MK3S"]["l"] == 3.0
