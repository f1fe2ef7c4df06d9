# Ifnano: nanoamp bias and reference subsystem on IHP SG13G2 (3.3 V devices)

The specification is the client's statement of work ("Statement of work:
Ifnano, a nanoamp bias and reference subsystem on IHP SG13G2 3.3 V
devices."), whose binding and stretch rows live as data in
`ifnano/spec.py`. This repository now holds the spine of the flow on a
small form of block 1, the switched-capacitor PTAT core, from the Hdl21
generator to the re-simulation of the extracted layout.

## Two commands for a fresh machine

    make          # the main job on the default design
    make check    # the tests; ends with the figures table and the unmet list

Both install what they need on first use: a Python 3.11 venv
(`build/venv`: hdl21, ihp-hdl21, vlsirtools, vlsir, numpy, scipy, pytest,
klayout) and a Python 3.12 venv (`build/venv-pex`: klayout-pex).
ngspice 45, KLayout, the IHP kit under `$PDK_ROOT` and `$PYTHON_EXE` (the
Python with the klayout module that runs the kit's DRC and LVS scripts) come
with the machine. `.ci/run` checks for them, installs `make`, `patch` and
`git` if absent, and calls `make check`.

`make` runs `python -m ifnano.flow --out build/flow`: sizing, Hdl21
netlists, ngspice benches at three corners x three temperatures x three
supplies, KLayout layout, the kit's DRC, the kit's LVS plus a port-order
check, the guard-ring check, klayout-pex extraction and the same benches on
the extracted netlist. It ends with a table of figures against the
specification's limits and exits non-zero when a sign-off gate fails or a
figure cannot be decided. A row that is measured and missed is printed, not
a failure: the unmet list holds it.

## The cell and where the outputs go

Cell `ptat_core`, pins in this order: `vdd vss iref phi1 phi1b phi2 phi2b`.

| what | `make` writes it to |
|---|---|
| layout (GDS) | `build/flow/ptat_core.gds` |
| LVS netlist (M/C lines) | `build/flow/ptat_core.cdl` |
| simulation netlist (Hdl21) | `build/flow/ptat_core.sp` |
| parameter object shared by all views | `build/flow/params.json` |
| extracted netlist (wrapper, ports by name) | `build/flow/pex/ptat_core_ext.sp` |
| every figure, gate and what was built | `build/flow/figures.json` |
| bench runs, one folder per point | `build/flow/sch/tran_<corner>_<T>C_<V>/`, `build/flow/ext/...` |

`make check` writes the same under `build/check/`. Nothing under `build/`
is committed.

Sign-off steps on a layout given from outside (a damaged copy, say); each
exits non-zero on a miss:

    make drc  GDS=<file>                  # the kit's full DRC deck, density off on a cell
    make lvs  GDS=<file> NETLIST=<file>   # the kit's LVS deck (deep, strict ports) + .subckt port order
    make ring GDS=<file>                  # the guard ring is one closed ring around the switched node

## The small core

`ifnano/ptat_core.py`: a weak-inversion beta multiplier (M1, and M2 = p
units of M1 with a common gate), a PMOS mirror (M3/M4), C1 (one cap_cmim)
switched by two transmission gates on the clock ports in place of the
resistor, CA (five cap_cmim units) at M2's source, and a PMOS output mirror
M5 giving Iref. Iref = VT fclk C1 ln p ("Low Power Fast Settling Switched
Capacitor PTAT Current Reference Circuit for Low Frequency Applications",
section 2, equation 13). `python -m ifnano.sizing` rebuilds the paper's
published point and sizes p = 8 and C1 for 5 nA at 27 °C.

Not built yet (the unmet list names each): error amplifier, ripple filter,
start-up, clock driver, the sub-1 V reference, the log-domain filter, the
layout of blocks 1 to 3 as one cell, the hand-over views, the skewed
corners and the Monte Carlo. The bench starts the core from `.ic` values
near its operating point, because the start-up block is not built.

## Figures

FIGURES_PLACEHOLDER

## Where the repository goes from here

- `ifnano/kit.py` is the only module that knows the kit: paths from
  `$PDK_ROOT`, `.lib` section names, device and PCell names, deck locations.
- `ifnano/spec.py` holds the rows; `tests/test_spec.py` reads the statement
  of work and fails when a limit, range or row differs.
- `ifnano/unmet.py` prints the unmet list; `met_rows.json` is the registry
  of binding rows once met (a registered row that is missed fails CI).
- Faults are patches in `tests/faults/`, applied by the tests to a copy.
