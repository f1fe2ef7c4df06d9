"""Layout of the cell `ptat_ref` (blocks 1 to 3, one flat cell) in KLayout.

    build_layout(params_json, out_gds) -> out_gds

runs `klayout -zz -r ifnano/klayout_ptat_ref.py` with KLAYOUT_PATH from
kit.klayout_path() (so the SG13_dev PCells load). KLayout runs that script
with its own Python, which cannot import this package, so this wrapper
writes everything it needs into one JSON beside the GDS: the parameter object
(params.json of ptat_ref, the one shared by all views), the flat device
table that the LVS netlist is written from (ptat_ref.devices), the internal
nets to label (ptat_ref.LABELLED_NETS), the device names of each block
(ptat_ref.BLOCKS), the kit's rule values, layer numbers and PCell names
(from ifnano.kit).

CLI:  python -m ifnano.layout_ptat_ref --params-json P --gds OUT.gds
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import kit, ptat_ref

SCRIPT = Path(__file__).with_name("klayout_ptat_ref.py")


class LayoutError(RuntimeError):
    """The KLayout run failed or wrote no layout."""


def layout_config(params_json: Path, out_gds: Path) -> dict:
    params = json.loads(Path(params_json).read_text())
    prm = ptat_ref.params_from_dict(params)        # validates the sizes
    rules = json.loads(kit.tech_rules_json().read_text())["drc_rules"]
    rules = {k: v for k, v in rules.items() if isinstance(v, (int, float))}
    devices = [{"name": n, "kind": k, "nets": nets, "vals": vals}
               for n, k, nets, vals in ptat_ref.devices(prm)]
    return {
        "cell": params.get("cell", ptat_ref.CELL),
        "ports": list(params.get("ports", ptat_ref.PORTS)),
        "labelled_nets": list(ptat_ref.LABELLED_NETS),
        "params": params,
        "devices": devices,
        # which block each device comes from (the clock driver is drawn as
        # a group of its own, next to the switches it drives)
        "blocks": {key: [d[0] for d in mod.devices(getattr(prm, key))]
                   for key, mod, _, _ in ptat_ref.BLOCKS},
        "out_gds": str(Path(out_gds).resolve()),
        "tech": kit.LAYOUT_TECH,
        "pcell_lib": kit.PCELL_LIB,
        "pcells": {"nmos": kit.PCELL_NMOS, "pmos": kit.PCELL_PMOS, "cmim": kit.PCELL_CMIM,
                   "ptap": kit.PCELL_PTAP, "ntap": kit.PCELL_NTAP,
                   "via_stack": kit.PCELL_VIA_STACK},
        "nmos": kit.NMOS, "pmos": kit.PMOS, "cmim": kit.CMIM,
        "layers": {k: list(v) for k, v in kit.DRAW_LAYERS.items()},
        "label_layers": {k: list(v) for k, v in kit.LABEL_LAYERS.items()},
        "pin_layers": {k: list(v) for k, v in kit.PIN_LAYERS.items()},
        "rules": rules,
    }


def _text(out) -> str:
    """Captured output of a timed-out run (bytes, text or None)."""
    if out is None:
        return ""
    return out.decode(errors="replace") if isinstance(out, bytes) else out


def build_layout(params_json: Path, out_gds: Path, script: Path = SCRIPT,
                 timeout: float = 300) -> Path:
    """Write the GDS of ptat_ref from the parameter object; returns out_gds."""
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    cfg_path = out_gds.with_suffix(".layout.json")
    cfg_path.write_text(json.dumps(layout_config(Path(params_json), out_gds), indent=1))
    exe = shutil.which(kit.KLAYOUT_EXE)
    if not exe:
        raise LayoutError(f"{kit.KLAYOUT_EXE} not on PATH")
    if out_gds.exists():
        out_gds.unlink()
    cmd = [exe, "-zz", "-rd", f"cfg={cfg_path}", "-r", str(script)]
    # The kit's PCell library writes preprocessed modules to the temp folder
    # under fixed names: a private TMPDIR keeps parallel runs apart.
    log = out_gds.with_suffix(".layout.log")
    with tempfile.TemporaryDirectory(prefix="klayout_") as tmp:
        env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()), TMPDIR=tmp)
        try:
            proc = subprocess.run(cmd, env=env, capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired as exc:
            log.write_text(f"$ {' '.join(cmd)}\n--- timed out after {timeout:g} s\n"
                           f"--- stdout\n{_text(exc.stdout)}\n--- stderr\n{_text(exc.stderr)}")
            raise LayoutError(f"layout timed out after {timeout:g} s, see {log}") from None
        except OSError as exc:
            raise LayoutError(f"{exe} could not start: {exc}") from None
    log.write_text(f"$ {' '.join(cmd)}\n--- stdout\n{proc.stdout}\n--- stderr\n{proc.stderr}")
    reasons = judge_run(proc.returncode, proc.stdout, proc.stderr, out_gds)
    if reasons:
        raise LayoutError(f"layout failed: {'; '.join(reasons)}; see {log}:\n"
                          f"{proc.stdout[-2000:]}\n{proc.stderr[-2000:]}")
    return out_gds


def judge_run(returncode, stdout: str, stderr: str, out_gds: Path) -> list[str]:
    """Why a KLayout run did not write the layout ([] when it did).

    Judged by the output as well as the exit code: the script ends by
    printing the line "wrote <gds> ...", KLayout reports a script exception
    as ERROR, and the GDS must exist and not be empty."""
    reasons = []
    if returncode != 0:
        reasons.append(f"exit code {returncode}")
    if "ERROR:" in (stderr or ""):
        reasons.append("ERROR: in stderr")
    done = f"wrote {Path(out_gds).resolve()}"
    if not any(line == done or line.startswith(done + " ") for line in (stdout or "").splitlines()):
        reasons.append(f"no line '{done}' in stdout")
    if not Path(out_gds).is_file():
        reasons.append(f"no GDS at {out_gds}")
    elif Path(out_gds).stat().st_size == 0:
        reasons.append(f"empty GDS at {out_gds}")
    return reasons


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params-json", type=Path, required=True)
    ap.add_argument("--gds", type=Path, required=True)
    a = ap.parse_args(argv)
    try:
        out = build_layout(a.params_json, a.gds)
    except LayoutError as e:
        print(e, file=sys.stderr)
        return 1
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
