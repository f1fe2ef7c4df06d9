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
klayout, each pinned in the Makefile; their own dependencies are not
pinned) and a Python 3.12 venv (`build/venv-pex`: klayout-pex).
ngspice 45, KLayout, the IHP kit under `$PDK_ROOT` and `$PYTHON_EXE` (the
Python with the klayout module that runs the kit's DRC and LVS scripts) come
with the machine. `.ci/run` checks for them, checks that `python3` is a
Python 3.11 with its venv module and finds a Python 3.12 with its venv
module (pyenv's, else one on PATH, else Debian's if apt offers it), failing
with a message that names what is missing; it installs `make`, `patch` and
`git` if absent, records its start time and calls `make check`. The unmet
list prints the minutes since that start against the statement's bound of
60 minutes (over 60 is a listed miss).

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
exits non-zero on a miss or on a run that did not reach its end, and each
runs in a fresh folder under `build/signoff_cli/` (printed), so that two
runs at once never read each other's reports:

    make drc  GDS=<file> [NETLIST=<file>] [CELL=<cell>]   # the kit's full DRC deck, density off on a cell
    make lvs  GDS=<file> NETLIST=<file> [CELL=<cell>]     # the kit's LVS deck + the project's netlist checks
    make ring GDS=<file> [NETLIST=<file>] [CELL=<cell>]   # the guard ring around the switched node

What each gate judges (`ifnano/signoff.py`, `ifnano/ring.py`):

- Every gate first checks that the file is the design: exactly one top
  cell, named as the design's cell, holding the devices of its netlist
  (transistor fingers and MIMs counted; without NETLIST, the default
  design's device table). A wrapper cell, a second top cell or an emptied
  cell is refused before the kit's deck runs.
- DRC: decided only when the runner exited 0 or 1, its output holds one
  verdict, and this run's `*_full.lyrdb` report parses; a pass needs all
  three to say so. A missing exit code (a time-out) is never a pass.
- LVS: the kit's deck in deep mode with strict ports (it exits 0 on a
  mismatch, so its log is read); the project's strict netlist reader
  (every line understood, every `.subckt` closed by `.ends`) and any reader
  warning in the runner's output; the `.subckt` port order against the
  declared pins, names compared case-insensitively as SPICE does; and a
  finger check, layout against netlist, because the kit's deck drops `ng`.
- Ring: the switched node is found by connectivity (the one net that holds
  C1's top plate and the switches' source/drain terminals, as counted from
  the device table), never by its label; the innermost closed p+ tap ring
  whose hole holds C1 and every switch is judged: it must be tied to vss,
  contacted, and at least the kit's Act_a (Activ) and M1_a (Metal1) wide
  all round. An outer ring beside it is allowed.

A fault counts as caught only when its named check ran to its end and
failed for the named reason (for example LVS's deck finished and said the
netlists do not match; DRC's report holds MIM.b markers); a crash, a
truncated report or an unsettled simulation is never a catch.

## The small core

`ifnano/ptat_core.py`: a weak-inversion beta multiplier (M1, and M2 = p
units of M1 with a common gate), a PMOS mirror (M3/M4), C1 (one cap_cmim)
switched by two transmission gates on the clock ports in place of the
resistor, CA (five cap_cmim units) at M2's source, and a PMOS output mirror
M5 giving Iref. Iref = VT fclk C1 ln p ("Low Power Fast Settling Switched
Capacitor PTAT Current Reference Circuit for Low Frequency Applications",
section 2, equation 13). `python -m ifnano.sizing` rebuilds the paper's
published point and sizes p = 8 and C1 for 5 nA at 27 °C.

The layout generator of the cell ptat_ref (`ifnano/klayout_ptat_ref.py`, run by
`ifnano/layout_ptat_ref.py`) places and routes from the geometry of the
PCells it has placed and from the kit's rule values, not from the default
sizes. `tests/test_layout_params.py` builds the cell at the default and at
four other parameter sets (`tests/cases/params/`: the set of the gate-repairs
issue, p = 4 with M1 3/6 µm, PMOS 4/12 µm, C1 30 µm, CA 3 x 20 µm; the kit's
minimum lengths with p = 2; a large set with p = 12; C1 smaller than CA with
75 µm CA units) and requires DRC 0, LVS match and the ring check on each, and
kpex extraction without a non-positive capacitance on two of them; two more
sets must be refused with the rule named (a cmim one grid past MIM.g, by the
parameter validator; a PMOS past LU.a, by the generator).

Not built yet (the unmet list names each): error amplifier, ripple filter,
start-up, clock driver, the sub-1 V reference, the log-domain filter, the
layout of blocks 1 to 3 as one cell, the hand-over views, the skewed
corners and the Monte Carlo. The bench starts the core from `.ic` values
near its operating point, because the start-up block is not built.

## Figures

Made by `make check` on a fresh clone of commit 6852221
(`git clone` into a new folder, then `HOME=$(mktemp -d) CI=true bash .ci/run`;
1319 tests passed, in 6.18 minutes as the unmet list printed). The
per-corner table below is the one `python -m ifnano.flow --table
build/check/figures.json` printed at the end of that run (least-greatest
over the grid).

Sizing (`python -m ifnano.sizing`): the paper's published point gives
VT fclk C1 ln p = 0.839 nA at 27 °C, 16.1 % below the 1 nA the paper
claims; for 5 nA: p = 8, C1 = 0.9296 pF, drawn as one 24.84 µm square
cap_cmim (0.9295 pF at cap_typ).

Per corner (Iref at 27 °C, 3.3 V; the ratio I(125 °C)/I(-40 °C) at 2.0,
3.3 and 3.6 V; line sensitivity over 2.0..3.6 V at -40, 27 and 125 °C;
ripple p-p of Iref over the last clock period at all nine
temperature/supply points; the core's supply current at 27 °C, 3.3 V):

| corner | view | Iref (nA) | ratio | line (%/V) | ripple (% p-p) | core IDD (nA) |
|---|---|---|---|---|---|---|
| mos_tt/cap_typ | schematic | 5.238 | 1.703-1.708 | 2.011-2.185 | 13.84-15.03 | 15.68 |
| mos_tt/cap_typ | extracted | 5.289 | 1.704-1.708 | 1.999-2.178 | 13.1-14.55 | 15.83 |
| mos_ss/cap_wcs | schematic | 5.755 | 1.701-1.707 | 1.919-2.118 | 14.82-16.34 | 17.22 |
| mos_ss/cap_wcs | extracted | 5.805 | 1.701-1.707 | 1.905-2.107 | 13.88-15.56 | 17.37 |
| mos_ff/cap_bcs | schematic | 4.722 | 1.712-1.721 | 2.126-2.586 | 12.79-13.8 | 14.13 |
| mos_ff/cap_bcs | extracted | 4.773 | 1.712-1.721 | 2.117-2.568 | 12.27-13.51 | 14.29 |

Limits (the specification's): Iref 4.0 to 6.0 nA; ratio 1.55 to 1.85; line
at most 3 %/V; ripple at most 2 % p-p; supply current at most 80 nA with
start-up and clock driver included. Ripple misses (no ripple filter yet);
the supply current is the core's alone. No binding row counts as met yet:
each needs the blocks not built (error amplifier, ripple filter, start-up,
clock driver) and the layout of blocks 1 to 3; the unmet list prints them.

Sign-off of `ptat_core` in that run: the design check (one top cell,
`ptat_core`, holding the netlist's devices); kit DRC 0 errors (full deck
with its extra rules, density off on a cell); kit LVS "Netlists match"
(deep mode, strict ports) with the netlist reader, port-order and finger
checks passing; the guard ring closed around C1 and the four switches,
tied to vss, at least the minimum width all round; klayout-pex 2.5D kept
all 22 devices (6 cap_cmim, 11 nmos fingers, 5 pmos) and added 48
parasitic capacitors, 65.5 fF in all. Bounding box 79.42 x 70.085 µm =
0.00557 mm² (the same box from every shape, the independent area check).

Cross-checks in that run (each a gate): Iref from Python's period average
against the `.meas` integral (within 0.5 %), ripple against ngspice's own
peak-to-peak (0.5 %), supply current against its `.meas` integral (1 %),
Iref against equation 13 with the corner's C1 (within 10 %), the PTAT
ratio against the ideal-VT ratio 398.15/233.15 = 1.7077 (within 2 %), and
the core's supply current against three branches of Iref (2.7 to 3.3 times
Iref).

Independent runs (`ifnano/crosscheck.py`): each of the 27 schematic points
run again with its own deck (gear integration, maxstep T/100, reltol 1e-4,
1.5 ms), each figure computed only from ngspice's own `.meas` values (avg
and pp) with its formula written again, and compared point by point and
worst by worst with the reported figures at the typical corner and both
extremes. Largest differences in that run against the tolerances used:
Iref 0.040 % (1 %), PTAT ratio 0.118 % (0.5 %), line sensitivity
0.047 %/V, 2.2 % of the figure (0.1 %/V absolute), ripple 0.32 % (2 %),
supply current 0.11 % (1 %). Written down in the code as out of reach of
these comparisons: a hi/lo supply swap of the ratio or ripple at one
temperature (their values differ by less than 0.3 %), min for max on the
ratio (its spread is 0.25-0.5 %), and a line figure taken relative to
I(2.0 V) instead of I(3.3 V) (about 2.6 %, inside the tolerance). The
extracted view has no independent run.

Faults caught in that run, each a patch in `tests/faults/` applied to a
copy, each by its named check run to its end:
- M2:M1 set to 1: on 10 ms runs from the bench's `.ic`, Iref settled (the
  bench's settling rule and its `.meas` agreement) at 0.172 nA (mos_tt/
  cap_typ), 0.179 nA (mos_ss/cap_wcs) and 0.198 nA (mos_ff/cap_bcs), and
  every sample of the last 1 ms below 4 nA: the Iref row fails at all
  three corners. At the flow's 3 ms it is still rising, so 10 ms is run.
- C1's plates shorted in layout: the LVS deck finished and said the
  netlists do not match.
- A cap_cmim spacing cut one grid under the minimum: DRC's report holds
  MIM.b markers (1) and TM1.b markers (2).
- Guard ring broken: the ring check fails on ring_open; DRC (0 markers)
  and LVS (match) were run on the same copy and do not see it.
- A net opened in layout: the LVS deck says the netlists do not match.
- One device's W just past the LVS tolerance, in the netlist (fails) and
  one drawing grid wider in the layout (fails); just inside passes.
- Two ports swapped on the `.subckt` line: the port-order check fails
  while the kit deck alone still says match (both asserted).

Not run, because their blocks are not built: start-up pull-up removed,
ripple capacitor removed (the unmet list says which block each needs).

## Where the repository goes from here

- `ifnano/kit.py` is the only module that knows the kit: paths from
  `$PDK_ROOT`, `.lib` section names, device and PCell names, deck locations.
- `ifnano/spec.py` holds the rows; `tests/test_spec.py` reads the statement
  of work and fails when a limit, range or row differs.
- `ifnano/unmet.py` prints the unmet list; `met_rows.json` is the registry
  of binding rows once met (a registered row that is missed fails CI).
- `ifnano/gate.py` is the verdict every gate returns: a pass, a decided
  failure naming the terms that failed, or a run that did not reach its end
  (never a pass, never a catch).
- `ifnano/signoff.py` runs the design check, DRC and LVS; `ifnano/ring.py`
  the guard-ring check; `ifnano/crosscheck.py` the independent runs.
- Faults are patches in `tests/faults/`, applied by the tests to a copy;
  the tests record each fault's outcome in `build/check/faults.json` and
  evidence that needs a planted condition (a missing extractor fails the
  extraction run) in `build/check/evidence.json`; the unmet list reads both.
- Damaged inputs are kept as cases: `tests/cases/signoff_gds/` and
  `tests/cases/ring/` (scripts that write a damaged copy of the clean GDS),
  `tests/cases/signoff/` (netlists), `tests/cases/params/` (parameter
  sets); files the kit's tools wrote are in `tests/fixtures/`.
