"""Writes ext_wrapper.sp in this folder (run from the repository root:
build/venv/bin/python tests/cases/bench/make_ext_case.py). A self-written
input in the form of an extracted view, NOT extraction output: ptat_ref's
device table (default parameters) written as klayout-pex 0.6.12 writes a
netlist (devices X$<n>, widths in metres, one line per gate finger and per
cap_cmim multiplier copy, the NMOS bulk on the substrate port sub!, no
parasitics), wrapped the way ifnano.extract's wrapper does (.subckt
ptat_ref <ports> holding Xext ... ptat_ref_kpex, sub! tied to vss). The
circuit is the schematic's: M2's eight fingers are eight parallel lines,
CA's five units five lines. A net the layout does not label (neither a
port nor one of ptat_ref.LABELLED_NETS: the amplifier's a1, a2, b, tail,
the clock driver's k1a, k1b, k2a, k2b, k3a, k4a) gets an anonymous name
as klayout-pex writes it (\$<n>).

It also writes ext_wrapper_ports.sp: the same circuit with the labelled
internal nets (ptat_ref.LABELLED_NETS) as ports of ptat_ref_kpex, joined
to nets of the same name in the wrapper, the form klayout-pex writes for a
layout that labels them (every label becomes a port).
"""
from pathlib import Path

from ifnano import kit, ptat_ref

HERE = Path(__file__).resolve().parent


def main(labels_as_ports=False, out="ext_wrapper.sp"):
    ports = list(ptat_ref.PORTS)
    inner = ports + (list(ptat_ref.LABELLED_NETS) if labels_as_ports else [])
    lines = ["* Self-written test input in the form of an extracted view (see",
             "* tests/cases/bench/make_ext_case.py): not extraction output.",
             f".SUBCKT ptat_ref_kpex {' '.join(inner)} sub!"]
    k = 0
    anon = {}
    named = set(ptat_ref.PORTS) | set(ptat_ref.LABELLED_NETS)

    def net(n):
        if n in named:
            return n
        return anon.setdefault(n, f"\\${100 + len(anon)}")

    for name, kind, c0, v in ptat_ref.devices(ptat_ref.PtatRefParams()):
        c = {t: net(n) for t, n in c0.items()}
        if kind in (kit.NMOS, kit.PMOS):
            b = "sub!" if kind == kit.NMOS else c["b"]
            for _ in range(v["ng"]):
                k += 1
                lines.append(f"X${k} {c['d']} {c['g']} {c['s']} {b} {kind} "
                             f"w={v['w'] / v['ng'] * 1e-6:.6g} l={v['l'] * 1e-6:.6g}")
        else:
            for _ in range(v["m"]):
                k += 1
                lines.append(f"X${k} {c['p']} {c['n']} {kind} w={v['w'] * 1e-6:.6g} "
                             f"l={v['l'] * 1e-6:.6g} m=1")
    lines += [".ENDS ptat_ref_kpex", "",
              f".subckt ptat_ref {' '.join(ports)}",
              f"Xext {' '.join(inner)} vss ptat_ref_kpex",
              ".ends ptat_ref"]
    (HERE / out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
    main(True, "ext_wrapper_ports.sp")
