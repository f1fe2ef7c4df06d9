"""Block 1 sizing script: the published point and the default design."""
import math

import pytest

from ifnano import kit, ptat_core, sizing


def test_published_point_rebuilt():
    # Independent arithmetic: VT = kT/q at 300.15 K.
    vt = 1.380649e-23 * 300.15 / 1.602176634e-19
    expect = vt * 100e3 * 0.8e-12 * math.log(1.5)
    got = sizing.iref_equation(27.0, 100e3, 0.8e-12, 1.5)
    assert got == pytest.approx(expect, rel=1e-12)
    assert 0.835e-9 < got < 0.845e-9          # 16 % below the paper's 1 nA
    rep = sizing.report()
    assert f"{expect * 1e9:.3f} nA" in rep and "paper claims 1.000 nA" in rep


def test_sizing_hits_target_and_matches_default_design():
    s = sizing.size()
    prm = ptat_core.PtatCoreParams()
    assert s.p == prm.p
    assert s.c1_side == pytest.approx(prm.c1_side, abs=sizing.GRID_UM / 2)
    assert s.iref_drawn == pytest.approx(5e-9, rel=1e-3)
    # The drawn cmim's capacitance from the kit's area and fringe terms.
    a = prm.c1_side ** 2 * 1.5e-15 + 4 * prm.c1_side * 40e-18
    assert kit.cmim_capacitance(prm.c1_side, prm.c1_side) == pytest.approx(a, rel=1e-12)
    assert s.c1_drawn == pytest.approx(s.c1_ideal, rel=2e-3)


def test_equation_rejects_nonsense():
    for args in [(27, 1e5, 1e-12, 1.0), (27, 1e5, -1e-12, 2), (27, 0, 1e-12, 2)]:
        with pytest.raises(ValueError):
            sizing.iref_equation(*args)


def test_params_validate_units():
    with pytest.raises(ValueError):
        ptat_core.PtatCoreParams(wn=4e-6)      # metres given where µm expected
    with pytest.raises(ValueError):
        ptat_core.PtatCoreParams(p=1)
    with pytest.raises(ValueError):
        ptat_core.PtatCoreParams(c1_side=24.84e-6)
