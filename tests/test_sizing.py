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


def test_linear_region_constants_against_the_kit_model(tmp_path):
    """KP and VTH of equation (14) fitted again from a DC sweep of the kit's
    sg13_hv_nmos (4/4 µm, VDS 50 mV, mos_tt, 27 °C) in ngspice: a factor of
    two, or a VTH off by 50 mV, fails."""
    import subprocess
    import numpy as np
    kit.prepare_run_dir(tmp_path)
    (tmp_path / "kp.sp").write_text(
        "* linear-region fit\n" + kit.lib_lines(kit.TYPICAL).split("\n")[0] + "\n"
        ".temp 27\nvd d 0 0.05\nvg g 0 0\n"
        f"X1 d g 0 0 {kit.NMOS} w=4u l=4u ng=1 m=1\n"
        ".control\nset num_threads=1\ndc vg 0 3.3 0.01\nset wr_singlescale\n"
        "wrdata id.txt i(vd)\nquit\n.endc\n.end\n")
    r = subprocess.run(["ngspice", "-b", "kp.sp"], cwd=tmp_path, env=kit.sim_env(1),
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    d = np.loadtxt(tmp_path / "id.txt")
    vg, i = d[:, 0], -d[:, 1]
    assert len(vg) > 300 and i[-1] > 0
    m = (vg >= 1.5) & (vg <= 2.5)
    k, b = np.polyfit(vg[m], i[m] / 0.05, 1)
    assert k == pytest.approx(sizing.KP_HV_N, rel=0.03)
    assert -b / k == pytest.approx(sizing.VTH_HV_N, abs=0.01)


def test_startup_estimate_by_hand():
    """Equations (14), (15) and the loop estimate, recomputed here."""
    from ifnano import ptat_ref
    prm = ptat_ref.PtatRefParams()
    u = sizing.startup_estimate(prm, vdd=3.3)
    cs = kit.cmim_capacitance(prm.startup.cs_side, prm.startup.cs_side)
    r_on = 1 / (131.5e-6 * (4 / 4) * (3.3 - 2 * 0.512))
    assert u.r_on == pytest.approx(r_on, rel=1e-9)
    assert u.tau == pytest.approx(cs * r_on, rel=1e-9)
    assert u.t_release == pytest.approx(cs * r_on * math.log(1 / 0.7), rel=1e-9)
    vt = 1.380649e-23 * 300.15 / 1.602176634e-19
    gm = 5e-9 * (1 / 4) / (4 / 4) / 2 / (1.35 * vt)
    fu = math.log(8) / (1 + math.log(8)) * 1.5 / 1.35 * gm / (2 * math.pi * prm.amp.cg)
    assert u.f_unity == pytest.approx(fu, rel=1e-9)
    assert u.t_settle == pytest.approx(math.log(100) / (2 * math.pi * fu), rel=1e-9)
    # a larger CG gives a lower unity-gain frequency and a longer settling
    import dataclasses
    big = dataclasses.replace(prm, amp=dataclasses.replace(prm.amp, cg_side=50.0))
    assert sizing.startup_estimate(big).f_unity < u.f_unity


def test_simulated_settling_printed_beside_the_prediction(tmp_path):
    """sizing --figures reads the start-up bench's settling at the typical
    corner, 27 °C, 3.3 V on the schematic view, not another point's."""
    import json
    doc = {"figures": [
        {"row": "settling", "view": "extracted", "corner": "mos_tt/cap_typ", "temp_c": 27.0,
         "vdd": 3.3, "value": 0.5e-3},
        {"row": "settling", "view": "schematic", "corner": "mos_ss/cap_wcs", "temp_c": 27.0,
         "vdd": 3.3, "value": 0.6e-3},
        {"row": "settling", "view": "schematic", "corner": "mos_tt/cap_typ", "temp_c": 27.0,
         "vdd": 3.3, "value": 0.29e-3}]}
    f = tmp_path / "figures.json"
    f.write_text(json.dumps(doc))
    assert sizing.simulated_settling(f) == 0.29e-3
    rep = sizing.report(f)
    assert "simulated settling (start-up bench, mos_tt/cap_typ, 27 C, 3.3 V, schematic): 0.290 ms" in rep
    f.write_text(json.dumps({"figures": doc["figures"][:2]}))
    assert "not in" in sizing.report(f)


def test_cli_fails_without_the_simulated_figure(tmp_path):
    import json
    f = tmp_path / "figures.json"
    f.write_text(json.dumps({"figures": []}))
    assert sizing.main(["--figures", str(f)]) == 1
    assert sizing.main([]) == 0
    with pytest.raises(FileNotFoundError):
        sizing.main(["--figures", str(tmp_path / "none.json")])
