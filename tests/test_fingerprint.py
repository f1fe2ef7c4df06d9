"""ifnano.fingerprint: one hash per view of what makes that view's figures.

A recorded make-pvt run counts in CI only for the design it ran: the hash of
a view must change with anything that changes the view's figures (its
netlists, the sources of the modules that run its benches or turn their
output into row figures, the flow functions that make row figures) and
must not change with what cannot (a layout module for the schematic view).
Every case here edits one input and looks at all three views."""
import shutil
from pathlib import Path

import pytest

from ifnano import fingerprint, flow, ptat_ref

PKG = Path(fingerprint.__file__).resolve().parent
VIEWS = {"schematic", "extracted", "layout"}


@pytest.fixture
def netlists(tmp_path):
    """The flow's own two netlists of the default design."""
    paths = flow.write_views(ptat_ref.PtatRefParams(), tmp_path / "views")
    return paths["sim"], paths["lvs"]


@pytest.fixture
def pkg(tmp_path, monkeypatch):
    """A copy of ifnano/ that fingerprint reads its module sources from."""
    copy = tmp_path / "pkg"
    shutil.copytree(PKG, copy, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(fingerprint, "PKG", copy)
    return copy


def changed(a: dict, b: dict) -> set:
    assert set(a) == set(b) == VIEWS
    return {v for v in VIEWS if a[v] != b[v]}


def test_stable_for_the_same_inputs(tmp_path, netlists):
    """Two calls, and a second writing of the netlists from the same
    parameters, give the same hashes; each a sha256 hex string, one per
    view, all three different."""
    fp = fingerprint.fingerprints(*netlists)
    assert set(fp) == VIEWS and len(set(fp.values())) == 3
    assert all(len(h) == 64 and int(h, 16) >= 0 for h in fp.values())
    assert fingerprint.fingerprints(*netlists) == fp
    again = flow.write_views(ptat_ref.PtatRefParams(), tmp_path / "again")
    assert fingerprint.fingerprints(again["sim"], again["lvs"]) == fp


def test_same_sources_in_a_copy_give_the_same_hashes(netlists, pkg, monkeypatch):
    """The copy of ifnano/ the other cases edit hashes as the package does."""
    fp = fingerprint.fingerprints(*netlists)
    monkeypatch.setattr(fingerprint, "PKG", PKG)
    assert fingerprint.fingerprints(*netlists) == fp


def edited(path: Path, text: str = "\n# one more line\n") -> Path:
    path.write_text(path.read_text() + text)
    return path


def test_sim_netlist_changes_schematic_and_extracted(tmp_path, netlists):
    sim, lvs = netlists
    fp = fingerprint.fingerprints(sim, lvs)
    other = tmp_path / "sim2.sp"
    other.write_text(sim.read_text().replace("w='32u'", "w='32.5u'", 1))
    assert other.read_text() != sim.read_text()
    assert changed(fp, fingerprint.fingerprints(other, lvs)) == {"schematic", "extracted"}


def test_sizes_change_schematic_and_extracted(tmp_path):
    """A device size in the parameters: both netlists change, every view."""
    from dataclasses import replace
    prm = ptat_ref.PtatRefParams()
    a = flow.write_views(prm, tmp_path / "a")
    b = flow.write_views(replace(prm, core=replace(prm.core, wp=prm.core.wp * 1.1)), tmp_path / "b")
    assert changed(fingerprint.fingerprints(a["sim"], a["lvs"]),
                   fingerprint.fingerprints(b["sim"], b["lvs"])) == VIEWS


def test_lvs_netlist_changes_extracted_and_layout(tmp_path, netlists):
    sim, lvs = netlists
    fp = fingerprint.fingerprints(sim, lvs)
    other = tmp_path / "lvs2.cdl"
    other.write_text(lvs.read_text() + "* one more comment\n")
    assert changed(fp, fingerprint.fingerprints(sim, other)) == {"extracted", "layout"}


@pytest.mark.parametrize("module", fingerprint.BENCH_MODULES)
def test_bench_module_text_changes_schematic_and_extracted(netlists, pkg, module):
    fp = fingerprint.fingerprints(*netlists)
    edited(pkg / module)
    assert changed(fp, fingerprint.fingerprints(*netlists)) == {"schematic", "extracted"}


@pytest.mark.parametrize("module", fingerprint.LAYOUT_MODULES)
def test_layout_module_leaves_the_schematic(netlists, pkg, module):
    """A layout, sign-off or extraction module: the extracted view and the
    layout change, the schematic's hash does not."""
    fp = fingerprint.fingerprints(*netlists)
    edited(pkg / module)
    assert changed(fp, fingerprint.fingerprints(*netlists)) == {"extracted", "layout"}


@pytest.mark.parametrize("module", ["unmet.py", "targets.py", "spec.py"])
def test_module_outside_the_figures_changes_nothing(netlists, pkg, module):
    """The unmet list, the printed targets and the specification's table
    make no figure: a recorded run stays valid across them."""
    fp = fingerprint.fingerprints(*netlists)
    edited(pkg / module)
    assert changed(fp, fingerprint.fingerprints(*netlists)) == set()


def grid_elsewhere(corners) -> list:
    """A flow.grid that lists the points in another order."""
    return [flow.bench.Point(c, t, v) for c in corners for v in flow.SUPPLIES for t in flow.TEMPS]


def figures_elsewhere(res, prm, view, fr) -> None:
    """A figures_from_results that makes no figure."""


@pytest.mark.parametrize("func,repl", [(f, grid_elsewhere if f == "grid" else figures_elsewhere)
                                       for f in fingerprint.FLOW_FUNCS])
def test_flow_function_changes_schematic_and_extracted(netlists, monkeypatch, func, repl):
    fp = fingerprint.fingerprints(*netlists)
    monkeypatch.setattr(flow, func, repl)
    assert changed(fp, fingerprint.fingerprints(*netlists)) == {"schematic", "extracted"}


def test_flow_funcs_are_the_row_figure_makers():
    """The functions that turn bench results into row figures, and the
    grids they run at, are hashed (flow.py's tables and printing are not)."""
    assert {"figures_from_results", "startup_figures", "grid", "ci_points",
            "schematic_points"} <= set(fingerprint.FLOW_FUNCS)
    for f in fingerprint.FLOW_FUNCS:
        assert callable(getattr(flow, f))


@pytest.mark.parametrize("module", fingerprint.BENCH_MODULES[:2] + fingerprint.LAYOUT_MODULES[:1])
def test_missing_module_raises(netlists, pkg, module):
    (pkg / module).unlink()
    with pytest.raises(FileNotFoundError, match=module):
        fingerprint.fingerprints(*netlists)


def test_missing_netlist_raises(tmp_path, netlists):
    sim, lvs = netlists
    with pytest.raises(FileNotFoundError):
        fingerprint.fingerprints(tmp_path / "none.sp", lvs)
    with pytest.raises(FileNotFoundError):
        fingerprint.fingerprints(sim, tmp_path / "none.cdl")


def test_hash_parts_are_delimited():
    """Moving bytes from one part to the next is another hash (each part's
    length is hashed before it)."""
    assert fingerprint._h(b"ab", b"c") != fingerprint._h(b"a", b"bc")
    assert fingerprint._h(b"abc") != fingerprint._h(b"ab", b"c")


@pytest.fixture
def models(tmp_path, monkeypatch):
    """A copy of the kit's model files the benches read, which fingerprint
    is pointed at (kit.ngspice_models)."""
    from ifnano import kit
    src = kit.ngspice_models()
    dst = tmp_path / "models"
    dst.mkdir()
    for f in src.iterdir():
        if f.is_file() and f.suffix == ".lib":
            shutil.copy(f, dst / f.name)
    monkeypatch.setattr(kit, "ngspice_models", lambda: dst)
    return dst


@pytest.mark.parametrize("lib", ["cornerMOShv.lib", "cornerCAP.lib"])
def test_kit_corner_library_changes_schematic_and_extracted(netlists, models, lib):
    fp = fingerprint.fingerprints(*netlists)
    edited(models / lib, "\n* one more comment\n")
    assert changed(fp, fingerprint.fingerprints(*netlists)) == {"schematic", "extracted"}


@pytest.mark.xfail(strict=True, reason="listed miss: fingerprint hashes the kit's corner "
                   "libraries (cornerMOShv.lib, cornerCAP.lib) but not the model files they "
                   ".include (sg13g2_moshv_mod.lib, capacitors_mod.lib), which hold the "
                   "models' parameters")
@pytest.mark.parametrize("lib", ["sg13g2_moshv_mod.lib", "capacitors_mod.lib"])
def test_kit_model_file_changes_schematic_and_extracted(netlists, models, lib):
    fp = fingerprint.fingerprints(*netlists)
    edited(models / lib, "\n* one more comment\n")
    assert changed(fp, fingerprint.fingerprints(*netlists)) == {"schematic", "extracted"}
