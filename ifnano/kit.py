"""Everything this project knows about the process kit, in one place.

Generators, benches, layout scripts and sign-off runners import from here;
no other module names the kit, its paths, its .lib sections or its decks.
The kit root always comes from $PDK_ROOT (never a literal path).
"""
from __future__ import annotations

import os
import shutil
from dataclasses import dataclass
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
LAYOUT_TECH = "sg13g2"          # KLayout technology name of the layout
PCELL_LIB = "SG13_dev"          # IHP's KLayout PCell library

# Device names (sg13_hv: the 3.3 V thick-oxide devices) and their PCells.
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
CMIM = "cap_cmim"
PCELL_NMOS = "nmosHV"
PCELL_PMOS = "pmosHV"
PCELL_CMIM = "cmim"
PCELL_PTAP = "ptap1"
PCELL_NTAP = "ntap1"

# Parameter names on the kit's .subckt lines (ngspice silently drops unknown
# instance parameters, so every name written is one of these).
MOS_PARAMS = ("w", "l", "ng", "m")
CMIM_PARAMS = ("w", "l", "m")

# cap_cmim model (capacitors_mod.lib, cmim_core): area and fringe terms at
# cap_typ. The cap corners scale both; cap_corner_factor() reads the factor
# of each section from the kit's cornerCAP library.
CMIM_F_PER_UM2 = 1.5e-15
CMIM_F_PER_UM = 40e-18

# .lib sections of the kit's corner libraries (not ihp-hdl21's tt/ss/ff).
MOS_LIB = "cornerMOShv.lib"
CAP_LIB = "cornerCAP.lib"
RES_LIB = "cornerRES.lib"
HBT_LIB = "cornerHBT.lib"
MOS_SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
CAP_SECTIONS = ("cap_typ", "cap_bcs", "cap_wcs")


@dataclass(frozen=True)
class Corner:
    """A process corner: one section of each corner library."""
    mos: str
    cap: str

    def __post_init__(self):
        if self.mos.removesuffix("_mismatch") not in MOS_SECTIONS:
            raise ValueError(f"unknown MOS corner {self.mos!r}")
        if self.cap.removesuffix("_mismatch") not in CAP_SECTIONS:
            raise ValueError(f"unknown cap corner {self.cap!r}")

    @property
    def name(self) -> str:
        return f"{self.mos}/{self.cap}"

    @property
    def tag(self) -> str:
        return f"{self.mos}_{self.cap}"


# The typical corner and the two extremes named in the issue: slow MOS with
# the high cap corner (cap_wcs: area term x1.1), fast MOS with the low one.
TYPICAL = Corner("mos_tt", "cap_typ")
SLOW_HIGH_C = Corner("mos_ss", "cap_wcs")
FAST_LOW_C = Corner("mos_ff", "cap_bcs")
CORNERS = (TYPICAL, SLOW_HIGH_C, FAST_LOW_C)
# Every MOS/cap pair of the kit's corner libraries: five MOS corners x three
# cap corners (the binding rows' "all corners"), the CI corners first.
ALL_PAIRS = CORNERS + tuple(Corner(m, c) for m in MOS_SECTIONS for c in CAP_SECTIONS
                            if Corner(m, c) not in CORNERS)


class KitMissing(RuntimeError):
    """The kit or one of its files is not where $PDK_ROOT says."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitMissing("PDK_ROOT is not set")
    path = Path(root) / KIT_NAME
    if not path.is_dir():
        raise KitMissing(f"{KIT_NAME} not found under $PDK_ROOT ({root})")
    return path


def _must(path: Path) -> Path:
    if not path.exists():
        raise KitMissing(f"kit file missing: {path}")
    return path


def ngspice_models() -> Path:
    return _must(pdk_root() / "libs.tech" / "ngspice" / "models")


def spiceinit() -> Path:
    return _must(pdk_root() / "libs.tech" / "ngspice" / ".spiceinit")


def klayout_path() -> Path:
    """Value for KLAYOUT_PATH so that klayout finds the SG13_dev PCells."""
    return _must(pdk_root() / "libs.tech" / "klayout")


def drc_runner() -> Path:
    return _must(klayout_path() / "tech" / "drc" / "run_drc.py")


def lvs_runner() -> Path:
    return _must(klayout_path() / "tech" / "lvs" / "run_lvs.py")


def sim_env(threads: int = 1) -> dict:
    """Environment for an ngspice run: the kit's .spiceinit reads $PDK."""
    env = dict(os.environ)
    env["PDK"] = KIT_NAME
    env["OMP_NUM_THREADS"] = str(threads)
    pdk_root()
    return env


def prepare_run_dir(run_dir: Path) -> Path:
    """Make a run folder with the kit's .spiceinit beside the deck."""
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit(), run_dir / ".spiceinit")
    return run_dir


def lib_lines(corner: Corner) -> str:
    """The .lib lines of a bench for one process corner."""
    models = ngspice_models()
    return (f".lib '{models / MOS_LIB}' {corner.mos}\n"
            f".lib '{models / CAP_LIB}' {corner.cap}\n")


def lib_sections(lib: str) -> tuple[str, ...]:
    """The .LIB section names of one of the kit's corner libraries, read
    from the file (in file order)."""
    import re
    text = _must(ngspice_models() / lib).read_text(errors="replace")
    return tuple(m.group(1) for m in re.finditer(r"^\s*\.lib\s+(\S+)\s*$", text, re.M | re.I))


def plain_sections(lib: str) -> tuple[str, ...]:
    """The corner sections of a library without the _mismatch/_stat forms."""
    return tuple(s for s in lib_sections(lib) if not s.endswith(("_mismatch", "_stat")))


def cap_corner_factor(section: str) -> float:
    """The factor a cap section applies to cap_cmim's area term, read from
    the kit's cornerCAP library (`.param cap_carea = 0.9*1.5E-15` in
    cap_bcs): the section's cap_carea over cap_typ's. Its fringe factor
    (cap_cpara) must be the same, or this raises."""
    import re
    text = _must(ngspice_models() / CAP_LIB).read_text(errors="replace")

    def params(name):
        m = re.search(rf"^\s*\.lib\s+{re.escape(name)}\s*$(.*?)^\s*\.endl", text, re.M | re.I | re.S)
        if not m:
            raise KitMissing(f"section {name} not in {CAP_LIB}")
        out = {}
        for k, v in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", m.group(1), re.M | re.I):
            prod = 1.0
            for f in v.split("*"):
                prod *= float(f)
            out[k.lower()] = prod
        return out

    sec, typ = params(section), params("cap_typ")
    area = sec["cap_carea"] / typ["cap_carea"]
    para = sec["cap_cpara"] / typ["cap_cpara"]
    if abs(area - para) > 1e-12:
        raise KitMissing(f"{section}: area factor {area} differs from fringe factor {para}")
    return area


def cmim_capacitance(w_um: float, l_um: float, scale: float = 1.0) -> float:
    """cap_cmim capacitance in farads from the kit's area and fringe terms."""
    return scale * (CMIM_F_PER_UM2 * w_um * l_um + CMIM_F_PER_UM * 2 * (w_um + l_um))


# Layout: GDS layer/datatype pairs that this project draws or reads itself.
# LVS takes net names only from text on the datatype-25 label layers.
LABEL_LAYERS = {
    "Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
    "Metal4": (50, 25), "Metal5": (67, 25), "TopMetal1": (126, 25),
}
# The kit's pin datatype (2) of each metal: a pin shape under a port's
# label. klayout-pex 0.6.12 puts a port's node of the R/C network at a label
# that lies on a pin shape of its layer (its lvsdb_extractor takes the labels
# that touch pins); without one it joins the port to the net's own node,
# which for vdd is the n-well taps' diffusion behind their contacts, so that
# the bench's supply entered the cell there and not at its pin.
PIN_LAYERS = {
    "Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2),
    "Metal4": (50, 2), "Metal5": (67, 2), "TopMetal1": (126, 2),
}


# ngspice model files and their .subckt definitions. An extracted netlist
# names devices by these subcircuits; ngspice drops an unknown instance
# parameter without a word, so a checker reads the accepted names from here.
# ptap1/ntap1 (tie cells) are defined only in resistors_mod.lib, which is
# loaded by cornerRES.lib, not by lib_lines().
TAP_MODELS = (PCELL_PTAP, PCELL_NTAP)
MODEL_FILES = {
    NMOS: "sg13g2_moshv_mod.lib",
    PMOS: "sg13g2_moshv_mod.lib",
    CMIM: "capacitors_mod.lib",
    PCELL_PTAP: "resistors_mod.lib",
    PCELL_NTAP: "resistors_mod.lib",
}


@dataclass(frozen=True)
class ModelSubckt:
    """A kit model subcircuit: its pins and its parameters with defaults."""
    name: str
    pins: tuple
    params: dict


def _spice_logical_lines(text: str):
    """Join '+' continuation lines; drop comment lines and inline comments."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def _assignments(tokens) -> dict:
    params = {}
    for tok in tokens:
        if "=" in tok:
            key, _, val = tok.partition("=")
            params[key.strip().lower()] = val.strip()
    return params


def model_subckt(name: str) -> ModelSubckt:
    """Parse the kit's `.subckt <name>` (pins, header and body .param names)."""
    if name not in MODEL_FILES:
        raise KitMissing(f"no model file known for {name!r}")
    path = _must(ngspice_models() / MODEL_FILES[name])
    lines = _spice_logical_lines(path.read_text(errors="replace"))
    for i, line in enumerate(lines):
        tok = line.replace("=", " = ").split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == name.lower():
            head = line.split()[2:]
            pins = tuple(t for t in head if "=" not in t
                         and t.lower() != "params:")
            params = _assignments(t for t in head if "=" in t)
            for body in lines[i + 1:]:
                btok = body.split()
                if btok[0].lower() == ".ends":
                    return ModelSubckt(name, pins, params)
                if btok[0].lower() == ".param":
                    params.update(_assignments(btok[1:]))
            raise KitMissing(f".subckt {name} in {path} has no .ends")
    raise KitMissing(f".subckt {name} not found in {path}")


# Layout and sign-off (ifnano.layout_ptat_ref, ifnano.signoff).
PCELL_VIA_STACK = "via_stack"
KLAYOUT_EXE = "klayout"
PYTHON_EXE_ENV = "PYTHON_EXE"   # the Python that runs the kit's DRC/LVS runners
# GDS layer/datatype of the drawing layers the layout script draws itself.
DRAW_LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "MIM": (36, 0), "Vmim": (129, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}


def tech_rules_json() -> Path:
    """The kit's rule values (the DRC runner reads the same file)."""
    return _must(klayout_path() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json")
