"""ifnano.fingerprint: one hash per view of what makes that view's figures.

A recorded make-pvt run counts in CI only for the design it ran: the hash of
a view must change with anything that changes the view's figures (its
netlists, the code of the modules that run its benches or turn their
output into row figures, the flow functions that make row figures, the
kit's corner libraries) and must not change with what cannot (a layout
module for the schematic view; a comment or a docstring, since code is
hashed as its syntax tree). Every case here edits one input of a copy and
looks at all three views."""
import re
import shutil
from pathlib import Path

import pytest

from ifnano import fingerprint, flow, kit, ptat_ref

PKG = Path(fingerprint.__file__).resolve().parent
VIEWS = {"schematic", "extracted", "layout"}
CODE_EDIT = "\n_FINGERPRINT_TEST = 1\n"        # one more statement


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


@pytest.fixture
def models(tmp_path, monkeypatch):
    """A copy of the kit's model files, which fingerprint is pointed at
    (kit.ngspice_models)."""
    dst = tmp_path / "models"
    dst.mkdir()
    for f in kit.ngspice_models().iterdir():
        if f.is_file() and f.suffix == ".lib":
            shutil.copy(f, dst / f.name)
    monkeypatch.setattr(kit, "ngspice_models", lambda: dst)
    return dst


def changed(a: dict, b: dict) -> set:
    assert set(a) == set(b) == VIEWS
    return {v for v in VIEWS if a[v] != b[v]}


def edited(path: Path, text: str = CODE_EDIT) -> Path:
    path.write_text(path.read_text() + text)
    return path


def test_stable_for_the_same_inputs(tmp_path, netlists):
    """Two calls, and a second writing of the netlists from the same
    parameters, give the same hashes; each a sha256 hex string, one per
    view, all three different."""
    fp = fingerprint.fingerprints(*netlists)
    assert set(fp) == VIEWS and len(set(fp.values())) == 3
    assert all(re.fullmatch(r"[0-9a-f]{64}", h) for h in fp.values())
    assert fingerprint.fingerprints(*netlists) == fp
    again = flow.write_views(ptat_ref.PtatRefParams(), tmp_path / "again")
    assert fingerprint.fingerprints(again["sim"], again["lvs"]) == fp


def test_same_sources_elsewhere_give_the_same_hashes(netlists, pkg, monkeypatch):
    """The copy of ifnano/ the other cases edit, and the same texts handed
    in as `source`, hash as the package does."""
    fp = fingerprint.fingerprints(*netlists)
    assert fingerprint.fingerprints(*netlists, source=lambda n: (PKG / n).read_text()) == fp
    monkeypatch.setattr(fingerprint, "PKG", PKG)
    assert fingerprint.fingerprints(*netlists) == fp


def test_sim_netlist_changes_schematic_and_extracted(tmp_path, netlists):
    sim, lvs = netlists
    fp = fingerprint.fingerprints(sim, lvs)
    m2 = next(v for n, _, _, v in ptat_ref.devices(ptat_ref.PtatRefParams()) if n == "M2")
    other = tmp_path / "sim2.sp"
    text = sim.read_text()
    old = f"w='{m2['w']:g}u'"
    assert old in text
    other.write_text(text.replace(old, f"w='{m2['w'] * 1.01:g}u'", 1))
    assert changed(fp, fingerprint.fingerprints(other, lvs)) == {"schematic", "extracted"}


def test_sizes_change_every_view(tmp_path):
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
def test_bench_module_code_changes_schematic_and_extracted(netlists, pkg, module):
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


@pytest.mark.parametrize("module", ["bench.py", "klayout_ptat_ref.py"])
def test_comment_and_docstring_change_nothing(netlists, pkg, module):
    """Code is hashed as its syntax tree, docstrings removed."""
    fp = fingerprint.fingerprints(*netlists)
    p = pkg / module
    text = p.read_text()
    first = text.index('"""') + 3
    p.write_text(text[:first] + "Reworded. " + text[first:] + "\n# one more comment\n")
    assert changed(fp, fingerprint.fingerprints(*netlists)) == set()


@pytest.mark.parametrize("module", ["unmet.py", "targets.py", "spec.py", "crosscheck.py"])
def test_module_outside_the_figures_changes_nothing(netlists, pkg, module):
    """The unmet list, the printed targets, the specification's table and
    the independent runs (gates, no row figure) make no figure of a
    recorded run: it stays valid across them."""
    fp = fingerprint.fingerprints(*netlists)
    edited(pkg / module)
    assert changed(fp, fingerprint.fingerprints(*netlists)) == set()


def edit_function(path: Path, func: str) -> None:
    """One more statement at the top of flow.py's function `func`."""
    text = path.read_text()
    m = re.search(rf"^def {func}\(.*?\).*?:\n", text, re.M | re.S)
    assert m, func
    path.write_text(text[:m.end()] + "    _fingerprint_test = 1\n" + text[m.end():])


@pytest.mark.parametrize("func", fingerprint.FLOW_FUNCS)
def test_flow_function_changes_schematic_and_extracted(netlists, pkg, func):
    fp = fingerprint.fingerprints(*netlists)
    edit_function(pkg / "flow.py", func)
    compile((pkg / "flow.py").read_text(), "flow.py", "exec")
    assert changed(fp, fingerprint.fingerprints(*netlists)) == {"schematic", "extracted"}


@pytest.mark.parametrize("func", ["table", "reported_lines", "main"])
def test_flow_function_outside_the_figures_changes_nothing(netlists, pkg, func):
    fp = fingerprint.fingerprints(*netlists)
    edit_function(pkg / "flow.py", func)
    assert changed(fp, fingerprint.fingerprints(*netlists)) == set()


def test_flow_funcs_are_the_row_figure_makers():
    """The functions that turn bench results into row figures, and the
    grids they run at, are hashed (flow.py's tables and printing are not)."""
    assert {"figures_from_results", "startup_figures", "grid", "ci_points",
            "schematic_points"} <= set(fingerprint.FLOW_FUNCS)
    for f in fingerprint.FLOW_FUNCS:
        assert callable(getattr(flow, f))


@pytest.mark.parametrize("lib", ["cornerMOShv.lib", "cornerCAP.lib"])
def test_kit_corner_library_changes_schematic_and_extracted(netlists, models, lib):
    fp = fingerprint.fingerprints(*netlists)
    edited(models / lib, "\n* one more comment\n")
    assert changed(fp, fingerprint.fingerprints(*netlists)) == {"schematic", "extracted"}


@pytest.mark.parametrize("lib", ["sg13g2_moshv_mod.lib", "capacitors_mod.lib"])
def test_kit_model_file_changes_schematic_and_extracted(netlists, models, lib):
    fp = fingerprint.fingerprints(*netlists)
    edited(models / lib, "\n.param fingerprint_test = 1\n")
    assert changed(fp, fingerprint.fingerprints(*netlists)) == {"schematic", "extracted"}


@pytest.mark.parametrize("module", fingerprint.BENCH_MODULES[:2] + fingerprint.LAYOUT_MODULES[:1]
                         + ("flow.py",))
def test_missing_module_raises(netlists, pkg, module):
    (pkg / module).unlink()
    with pytest.raises(fingerprint.FingerprintError, match=re.escape(module)):
        fingerprint.fingerprints(*netlists)


@pytest.mark.parametrize("module", ["bench.py", "gate.py", "flow.py"])
def test_module_that_does_not_parse_raises(netlists, pkg, module):
    edited(pkg / module, "\ndef (:\n")
    with pytest.raises((fingerprint.FingerprintError, SyntaxError)):
        fingerprint.fingerprints(*netlists)


def test_flow_without_a_figure_function_raises(netlists, pkg):
    p = pkg / "flow.py"
    p.write_text(p.read_text().replace("def startup_figures(", "def startup_figures_gone("))
    with pytest.raises(fingerprint.FingerprintError, match="startup_figures"):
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
