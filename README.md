# Ifnano: nanoamp bias and reference subsystem on IHP SG13G2 (3.3 V devices)

The specification is the client's statement of work ("Statement of work:
Ifnano, a nanoamp bias and reference subsystem on IHP SG13G2 3.3 V
devices."), whose binding and stretch rows live as data in
`ifnano/spec.py`. This repository holds blocks 1 and 2 of that statement
whole (the switched-capacitor PTAT current reference with its error
amplifier, CA and ripple filter, and the start-up with zero static
current), joined in one cell, `ptat_ref`, from the Hdl21 generators to the
re-simulation of the extracted layout. The clock driver (block 3) is not
built yet: the benches drive the clock pins with ideal sources.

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
netlists, the ngspice benches on the schematic at every MOS/cap pair of the
kit (five MOS corners x three cap corners) x -40/27/125 °C x 2.0/3.3/3.6 V
(135 points: steady state, start-up from zero state, supply steps), the
loop's AC bench and the independent runs at the typical corner and both
extremes, KLayout layout, the kit's DRC, the kit's LVS plus the port-order
and finger checks, the guard-ring check, klayout-pex extraction and the
steady-state and start-up benches on the extracted netlist at the typical
corner and both extremes. `make pvt` runs the extracted netlist at all 135
points too. The run ends with tables of figures against the specification's
limits, with this project's design targets beside them, and exits non-zero
when a sign-off gate fails or a figure cannot be decided. A row that is
measured and missed is printed, not a failure: the unmet list holds it.

## The cell and where the outputs go

Cell `ptat_ref`, pins in this order: `vdd vss iref phi1 phi1b phi2 phi2b`.

| what | `make` writes it to |
|---|---|
| layout (GDS) | `build/flow/ptat_ref.gds` |
| LVS netlist (M/C lines, flat) | `build/flow/ptat_ref.cdl` |
| simulation netlist (Hdl21, one subcircuit per block) | `build/flow/ptat_ref.sp` |
| parameter object shared by all views | `build/flow/params.json` |
| extracted netlist (wrapper, ports by name) | `build/flow/pex/ptat_ref_ext.sp` |
| every figure, gate and what was built | `build/flow/figures.json` |
| bench runs, one folder per point | `build/flow/sch/tran_<corner>_<T>C_<V>/`, `sch_startup/su_...`, `sch_steps/step_...`, `sch_ac/ac_...`, `ext/...`, `ext_startup/...` |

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

## Blocks 1 and 2

Each block is an Hdl21 generator in its own file, with its parameter class
(sizes in µm, refused outside their bounds) and its device table; the
simulation netlist of the cell is hierarchical (one `.subckt` per block),
the LVS netlist and the layout flat, written from the same tables.

| file | block | devices |
|---|---|---|
| `ifnano/ptat_core.py` | block 1's core: weak-inversion beta multiplier | M1 (4/4 µm), M2 (8 units of M1, p = 8), M3 and M4 diode-connected PMOS over M1 and M2 (5/10 µm), M5 the output PMOS, C1 (one 24.84 µm cap_cmim, 0.93 pF) switched by two transmission gates M6..M9 |
| `ifnano/cap_array.py` | CA at M2's source | five 24.84 µm cap_cmim units |
| `ifnano/error_amp.py` | the error amplifier equalising the two drains | symmetric OTA (NMOS pair on vp and nd2, tail MT a quarter of M1's current, PMOS loads and mirrors, NMOS output mirror) driving the NMOS gates ng; CG (25 µm cap_cmim, ng to vss) its dominant pole |
| `ifnano/ripple_filter.py` | the RC ripple filter | MR, a 0.3/50 µm PMOS with its gate on vss (a resistor of a few MΩ, no DC current), from vp to M5's gate pf; CF (28 µm cap_cmim) from pf to vdd |
| `ifnano/startup.py` | block 2, start-up with zero static current | CS (20 µm cap_cmim, su to vdd), M10 the pull-up (NMOS follower from vdd onto ng, gate su), M11 the sensing device (M1's size, gate on ng, discharges su) |
| `ifnano/ptat_ref.py` | the cell: the five blocks joined | 26 devices |

Why this loop. The kit-and-tool facts note records probe decks: with the
error amplifier on the PMOS gates and a Miller capacitor between a node that
follows VDD and one that follows ground, a deck parked at -12 % or collapsed
after a cold start or a supply step. Here both PMOS over M1 and M2 are
diodes, so vp and nd2 are low-impedance nodes that carry the two branch
currents; the amplifier drives the NMOS gates until the two drain voltages,
and so the two currents, are equal, and its output current on CG is the
loop's one integrator. Every capacitor of the loop sits across a voltage
that does not move with VDD (CG ng-vss, CF pf-vdd, CA vr-vss), so a supply
step does not have to recharge it. The start-up kicks ng up through M10
while CS is uncharged; M11, a copy of M1's current, then pulls su to vss,
where M10 is off (its VGS is -VGS(M1)) and M11 has no drain-source voltage:
in steady state the start-up branch carries leakage only.

`python -m ifnano.sizing` rebuilds the paper's published point, sizes p and
C1 for 5 nA, and prints block 2 from the paper's equations (14) and (15)
(M11's on resistance and tau = CS R_on, with the time CS takes to 30 %), and
the loop's unity-gain frequency and settling it predicts; `make check`
prints it with the simulated settling beside it.

## Benches

Each bench is a file of its own and takes the cell it is handed as a
`bench.View` (netlist, cell, ports, where its internal nets and devices sit),
so that the same bench runs on the hierarchical schematic netlist and on the
flat extracted one. Ideal sources (supply, clocks, the output held at
0.6 V) live in the benches only.

- Steady state (`ifnano/bench.py`): from `.ic` values near the operating
  point (the start-up held off), 3 ms; Iref and the supply current averaged
  over the last 20 clock periods, which must agree within 0.2 % with the 20
  periods 100 earlier, each cross-checked with an ngspice `.meas` integral;
  ripple p-p over the last period against ngspice's own `pp`.
- Start-up (`ifnano/bench_startup.py`): every node at 0 V, supply and
  clocks ramped 0 -> VDD in 10 µs, 3 ms; the settling time is the last
  instant the instantaneous Iref is outside ±1 % of the final 20-period
  average (which must itself be settled), cross-checked with ngspice's
  `.meas ... when ... cross=LAST` within 0.1 period; M10's and M11's
  steady-state currents read from the kit devices' `ids`. A reference that
  never starts (every period after 2 ms below 40 pA) is a decided failure.
- Supply steps (`ifnano/bench_steps.py`): 3.3 -> 2.0 -> 3.6 V with 10 µs
  edges, 1 ms each; the recovery to within 1 % after each step, the same
  way (reported; no row of the specification holds it).
- Loop stability (`ifnano/bench_ac.py`): `.ac` on the cell with the
  switched capacitor replaced by its averaged resistance 1/(fclk C1) (C1 at
  the corner's value), in the bench only; the loop broken at ng by double
  injection; unity-gain frequency, phase margin and DC loop gain, the
  operating point checked to be the reference's (not the zero-current
  state), the unity-gain frequency cross-checked with gm/CG from the
  operating point.
- Independent runs (`ifnano/crosscheck.py`): the steady-state points of the
  typical corner and both extremes again, gear integration, maxstep T/100,
  reltol 1e-4, figures only from ngspice's `.meas`.

Corners. The binding rows hold "over all corners": every pair of the kit's
five MOS corners and three cap corners, their section names read from the
kit's `cornerMOShv.lib` and `cornerCAP.lib` by the test that compares them
with the project's (the cap-corner factors too). The schematic runs all 15
pairs in CI; the extracted netlist the typical corner (mos_tt/cap_typ) and
the extremes (mos_ss/cap_wcs, mos_ff/cap_bcs) in CI and all pairs by
`make pvt`.

Design targets of this project (`ifnano/targets.py`), printed beside the
specification's limits and gating nothing: settling at most 0.25 ms, ripple
at most 0.1 % p-p, line sensitivity at most 0.3 %/V, the PTAT ratio within
±0.5 % of 398.15/233.15, blocks 1 and 2 at most 18 nA at 3.3 V and 27 °C,
the start-up branch at most 50 pA in steady state.

## Layout

The layout generator (`ifnano/klayout_ptat_ref.py`, run by
`ifnano/layout_ptat_ref.py`) draws every device of `ptat_ref` in one flat
cell from the geometry of the PCells it has placed and from the kit's rule
values, not from the default sizes: the cap array (C1 and the CA units) with
the closed p+ guard ring around C1 and the four switches, CG, CF and CS
beside it (CF's and CS's bottom plates on vdd, apart from the vss straps),
and the other transistors in a device line below a Metal3 channel, one
track per net. The common-centroid M1/M2 and the unit-cap arrangement of
work item 6 are not drawn yet (a plain placement). `tests/test_layout_params.py`
builds the cell at the default and at four other parameter sets
(`tests/cases/params/`) and requires DRC 0, LVS match and the ring check on
each; two more sets must be refused with the rule named.

@@FIGURES@@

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
- `ifnano/block.py` holds what every block file shares (parameter checks,
  the device table's netlist forms, flattening); `ifnano/designs.py` maps a
  cell to its device table, ports and LVS netlist for the sign-off gates.
- `ifnano/signoff.py` runs the design check, DRC and LVS; `ifnano/ring.py`
  the guard-ring check; `ifnano/crosscheck.py` the independent runs;
  `ifnano/targets.py` this project's design targets.
- Faults are patches in `tests/faults/`, applied by the tests to a copy;
  the tests record each fault's outcome in `build/check/faults.json` and
  evidence that needs a planted condition (a missing extractor fails the
  extraction run) in `build/check/evidence.json`; the unmet list reads both.
- Damaged inputs are kept as cases: `tests/cases/signoff_gds/` and
  `tests/cases/ring/` (scripts that write a damaged copy of the clean GDS),
  `tests/cases/signoff/` (netlists), `tests/cases/params/` (parameter
  sets); files the kit's tools wrote are in `tests/fixtures/`.
