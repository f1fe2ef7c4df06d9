# Ifnano: nanoamp bias and reference subsystem on IHP SG13G2 (3.3 V devices)

The specification is the client's statement of work ("Statement of work:
Ifnano, a nanoamp bias and reference subsystem on IHP SG13G2 3.3 V
devices."), whose binding and stretch rows live as data in
`ifnano/spec.py`. This repository holds blocks 1 to 3 of that statement
whole: the switched-capacitor PTAT current reference with its error
amplifier, CA and ripple filter, the start-up with zero static current, and
the two-phase non-overlapping clock driver fed by one external 100 kHz
input, joined in one cell, `ptat_ref`, from the Hdl21 generators to the
re-simulation of the extracted layout. Every bench drives the cell's own
clock driver; the only ideal sources are the benches' supply, input clock
and output load.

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

`make` runs `python -m ifnano.flow --out build/flow`, the short form of
every bench that CI runs (the statement's paragraph on CI: "ngspice runs
the short form of every test bench ... at typical and at least two extreme
corners"): sizing, Hdl21 netlists, the ngspice benches on the schematic at
the typical corner and both extremes (mos_tt/cap_typ, mos_ss/cap_wcs,
mos_ff/cap_bcs) x -40/27/125 °C x 2.0/3.3/3.6 V (27 points: steady state
with the phases' non-overlap inside the cell; supply steps at 27 °C at
each corner), the start-up bench from zero state in its short form at 9
points (each corner at 27 °C/3.3 V, -40 °C/3.6 V and 125 °C/2.0 V, see
"Benches"), the loop's AC bench at the 27 points, the independent runs at
18 of them (`flow.indep_points`, see "Benches"), the stand-alone
clock-driver bench (27 points, 10 ns and 1 µs input edges), the 30-run
fixed-seed Monte Carlo at 27 °C, KLayout
layout, the kit's DRC, the kit's LVS plus the port-order and finger
checks, the guard-ring check, klayout-pex R/C extraction (wiring resistors
and capacitors, see "Extraction" below; with the phase lines'
capacitance), and on the extracted netlist the steady-state bench at 15
of the 27 points (each corner at 27 °C at 2.0, 3.3 and 3.6 V, -40 °C/3.6 V
and 125 °C/3.6 V: Iref, the supply current, the PTAT ratio at 3.6 V, the
line sensitivity at 27 °C and the ripple; `spec.CI_EXTRACTED_TV`) and the
start-up bench's short form at 27 °C/3.3 V at each corner. The run ends with
tables of figures against the specification's limits, with this project's design targets beside them, and exits non-zero
when a sign-off gate fails or a figure cannot be decided. A row that is
measured and missed is printed, not a failure: the unmet list holds it.

Two more commands:

    make pvt      # every bench in full, both views at every MOS/cap pair (135 points each), then the record
    make mc       # the Monte Carlo at 300 fixed seeds at 27, 125 and -40 °C (CI runs 30 at 27 °C)

`make pvt` ends by writing its figures as a recorded run,
`reports/pvt_figures.json`, carrying a fingerprint of each view (a hash of
the netlists, the kit's model files and the syntax tree of the code that
makes the figures, `ifnano/fingerprint.py`); `python -m ifnano.unmet
--recorded` counts a recorded run's figures at the points a fresh run did
not cover, view by view, only for the same design. `make check` passes the
record when one is committed; without it the unmet list says that the
other twelve MOS/cap pairs are not measured, and no binding row is met. A
change to the design or to the code that makes the figures makes a record
count for nothing (the list says so) until `make pvt` runs again and its
record is committed.

The registry of met rows, `met_rows.json`, is judged at the points CI runs
(the typical corner and both extremes, both views: the whole grid on the
schematic, the 15 points on the extracted view, for the settling row the
start-up bench's 9 on the schematic and 3 on the extracted view; the
corners the statement's section "Proof" and its paragraph on CI name;
`unmet.ci_coverage`; on the extracted view the line sensitivity at 27 °C
and the PTAT ratio at 3.6 V only). A
binding row enters it once it is met at every CI point with no figure past
its limit anywhere (a recorded run's figures at the other pairs count
too); from then on a figure past the limit, or a CI point without a
figure, fails `make check` (the unmet list exits 1), and a binding row met
at every CI point but not registered fails it too (record it). All six
binding rows are registered: the CI run named under "Figures" met each at
every CI point. The registry only grows: `tests/test_unmet.py` fails when
a registered row leaves `met_rows.json` (a row dropped from it together
with the figures that miss it would pass the registry check alone). A row leaves the unmet list only when it is also met at
the other twelve pairs, which only a `make pvt` record shows; no record
is committed (see "Still unmet").

## The cell and where the outputs go

Cell `ptat_ref`, pins in this order: `vdd vss iref clk`.

| what | `make` writes it to |
|---|---|
| layout (GDS) | `build/flow/ptat_ref.gds` |
| LVS netlist (M/C lines, flat) | `build/flow/ptat_ref.cdl` |
| simulation netlist (Hdl21, one subcircuit per block) | `build/flow/ptat_ref.sp` |
| parameter object shared by all views | `build/flow/params.json` |
| extracted netlist (wrapper, ports by name) | `build/flow/pex/ptat_ref_ext.sp` |
| every figure, gate and what was built | `build/flow/figures.json` |
| bench runs, one folder per point | `build/flow/sch/tran_<corner>_<T>C_<V>/`, `sch_startup/`, `sch_steps/`, `sch_ac/`, `indep/`, `clock/`, `ext/`, `ext_startup/` |
| Monte Carlo (one folder per seed and temperature, `mc.json`, `iref_hist.png`) | `build/flow/mc/` |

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
netlists do not match; DRC's report holds MIM.b markers; the overlap gate
measured both phases active at once); a crash, a truncated report or an
unsettled simulation is never a catch.

## Blocks 1 to 3

Each block is an Hdl21 generator in its own file, with its parameter class
(sizes in µm, refused outside their bounds) and its device table; the
simulation netlist of the cell is hierarchical (one `.subckt` per block),
the LVS netlist and the layout flat, written from the same tables.

| file | block | devices |
|---|---|---|
| `ifnano/ptat_core.py` | block 1's core: weak-inversion beta multiplier | M1 (4/4 µm), M2 (8 units of M1, p = 8), M3 and M4 diode-connected PMOS over M1 and M2 (5/10 µm), M5 the output PMOS, C1 (one 24.84 µm cap_cmim, 0.93 pF) switched by two transmission gates M6..M9 at the kit's least sizes (NMOS 0.3/0.45 µm, PMOS 0.3/0.4 µm) |
| `ifnano/cap_array.py` | CA at M2's source | five 24.84 µm cap_cmim units |
| `ifnano/error_amp.py` | the error amplifier equalising the two drains | symmetric OTA (NMOS pair on vp and nd2, tail MT a quarter of M1's current, PMOS loads and mirrors, NMOS output mirror) driving the NMOS gates ng; CG (25 µm cap_cmim, ng to vss) its dominant pole |
| `ifnano/ripple_filter.py` | the RC ripple filter | MR, a 0.3/50 µm PMOS with its gate on vss (a resistor of a few MΩ, no DC current), from vp to M5's gate pf; CF (28 µm cap_cmim) from pf to vdd |
| `ifnano/startup.py` | block 2, start-up with zero static current | CS (20 µm cap_cmim, su to vdd), M10 the pull-up (NMOS follower from vdd onto ng, gate su), M11 the sensing device (M1's size, gate on ng, discharges su) |
| `ifnano/clock_driver.py` | block 3, the two-phase non-overlapping clock driver | an input inverter (ckb), phi1 = NOR(clk, phi2), phi2 = NOR(ckb, phi1), phi1b and phi2b their complements, and its own PMOS bias kbp (MKBN, a mirror of M1, under the diode MKBP): 23 hv devices |
| `ifnano/ptat_ref.py` | the cell: the six blocks joined | 49 devices |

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

The clock driver. Every edge that turns a switch on is current-starved and
every edge that turns one off is a plain minimum device: phi1 and phi2 rise
through their NOR's series PMOS under a PMOS whose gate is on kbp, the
block's own PMOS bias, and fall through its parallel NMOS; phi1b and phi2b fall
through an NMOS over an NMOS whose gate is on ng (a copy of M1's) and rise
through a plain PMOS; the input inverter's pull-up is starved too. A phase
is therefore off within a few ns of its cause while the other phase's
turn-on edge takes tens to hundreds of ns to reach 10 % of VDD: that
difference is the non-overlap, and each NOR waits for the other phase's
NMOS line, the last of that phase to turn off. Each NOR holds an NMOS that
empties the node inside its series PMOS while the other phase is on, so
that node shares no charge with the phase line when the NOR turns on.
Every path from vdd to vss through the block holds one starved device
(`tests/test_clock_driver.py` walks every channel path of the device table
and fails when one starved device is bypassed), so no path carries more
than a few nA while an input edge is slow; in each logic state every path
holds an off device, so apart from its bias branch (MKBN, gate on ng, a
mirror of M1, pulling a few nA out of the diode-connected PMOS MKBP, whose
gate kbp the starved PMOS mirror) the block draws no static current. The
starved PMOS used to sit on vp, M3's gate and the error amplifier's input:
their gate-drain capacitance kicked vp at every edge, and that showed as
output ripple, worse as the starved PMOS were made larger to speed up the
phase lines' rise on the extracted view, whose wiring the old sizes could
not charge within a half period (phi1b never left its high level at
mos_tt/cap_typ, 27 °C, 3.3 V on the extracted view). On kbp the kicks
return through MKBP. Probe runs of this issue (both views, 6 of the CI
points) read ripple 0.075-0.83 % with the starved PMOS on vp at 0.3/1 µm,
1.3-2.7 % with them on vp at 1.2/0.5 or 1.5/1 µm, and 0.04-0.30 % with
kbp (starved PMOS 0.3/1 µm, MKBN 1/1 µm, MKBP 0.3/4 µm, the phiXb
pull-downs' starved NMOS 2/1 µm). While the reference is in its
zero-current state the starved edges cannot happen: the start-up lifts ng
and the clock starts with the reference.

`python -m ifnano.sizing` rebuilds the paper's published point, sizes p and
C1 for 5 nA, and prints block 2 from the paper's equations (14) and (15)
(M11's on resistance and tau = CS R_on, with the time CS takes to 30 %), and
the loop's unity-gain frequency and settling it predicts; `make check`
prints it with the simulated settling beside it.

## Benches

Each bench is a file of its own and takes the cell it is handed as a
`bench.View` (netlist, cell, ports, where its internal nets and devices sit),
so that the same bench runs on the hierarchical schematic netlist and on the
flat extracted one. Ideal sources (supply, the input clock on `clk`, the
output held at 0.6 V) live in the benches only.

Integration. The clock driver's fF nodes and nA currents need gear
integration, reltol 1e-4, abstol 1e-14, maxstep T/200 (50 ns); at some
points ngspice still stops on "timestep too small" at a clock edge (always
at node vp), and the bench then runs again at maxstep T/1000, then at
reltol 1e-5, then with backward Euler, recording which run gave the figure.
Every run must reach its stop time (the wave file's last sample and
ngspice's own last time point). T/200 against T/1000 at the 27 CI points
(the cell of 58d58d0): Iref within 0.020 %, the supply current within
0.033 %; a test runs both at mos_tt/cap_typ, 27 °C, 3.3 V, and in CI the
independent runs (below) hold it at their 18 points.

- Steady state (`ifnano/bench.py`): from `.ic` values near the operating
  point (a table per MOS corner from the averaged circuit's operating
  point; the start-up held off), 40 periods; Iref and the supply current
  averaged over the last 5 periods, which must agree within 0.2 % with the
  5 periods before, each cross-checked with an ngspice `.meas` integral.
  Ripple: the peak-to-peak over the last period of i(viref) after a moving
  average over T/200 (gear leaves single-sample spikes at the clock edges
  in the raw current), evaluated at every time point and every time point
  + T/200 (where the average of the piecewise-linear current can turn),
  cross-checked with ngspice's own moving average of i(viref) in the same
  run (its `integ`, read T/200 apart by its `interpolate`; 25 %). M5's
  channel-current peak-to-peak is reported beside it: on the R/C-extracted
  cell of the layout before its pins the output current carried
  displacement currents at the clock edges that M5's channel current did
  not (they lay 30 to 40 % apart at 10 of the 27 CI points; see
  "Extraction" for their cause), so it no longer serves as the
  cross-check. The supply current against the sum of the
  channel currents of every device with a terminal on vdd (4 %); the clock
  driver's own current is the sum over its supply devices. The phases of
  the cell are written to the wave file and judged by the overlap gate
  (`ifnano/clocks.py`, below) at every steady-state point of both views.
- Start-up (`ifnano/bench_startup.py`): every node at 0 V, supply and the
  input clock ramped 0 -> VDD in 10 µs, 205 periods (`make pvt`; CI runs
  the short form below); the settling time is
  the last instant the T/200-averaged Iref is outside ±1 % of the final
  average (which must itself be settled), cross-checked within 2 periods
  with the same figure from ngspice's own moving average of i(viref) (M5's
  channel-current crossing, the earlier cross-check, is reported: on the
  R/C-extracted cell of the layout before its pins it read 0.32 ms
  against 0.42 ms at mos_tt/cap_typ, 27 °C, 3.3 V in a probe run); M10's and M11's
  steady-state currents read from the kit devices' `ids`. A reference that
  never starts (every period after 2 ms below 40 pA) is a decided failure.
  The short form (CI and `make`): the same deck stopped after 80 periods
  (0.8 ms); its figure stands only when the reference started, the final
  window settled and the last band exit lies at least 20 periods before
  the end; anything else (not started within 0.8 ms, unsettled, a late
  exit, a cross-check that fails) runs the full 205-period bench at that
  point, whose figure then stands, and the figure says which run gave it
  (`form` in figures.json). A test runs both at mos_tt/cap_typ, 27 °C,
  3.3 V and holds the short form's settling within 2 periods and its Iref
  and supply current within 0.2 % of the full run's. The start-up runs
  are the longest of all (205 periods from zero state: about 80 s of a
  core on the schematic, 330 s on the R/C-extracted cell, each alone on a
  core), which is why CI runs them in this form, at 9 points on the
  schematic and on the R/C-extracted view at 27 °C/3.3 V at each corner
  (`spec.CI_STARTUP_TV`; of the 9 points the CI run of 675ed44 ran there,
  on the layout before its pins, the greatest extracted settling, 0.42 ms,
  lay at mos_ss/cap_wcs, 27 °C, 3.3 V).
- Supply steps (`ifnano/bench_steps.py`): 3.3 -> 2.0 -> 3.6 V with 10 µs
  edges, 50 periods each; the recovery to within 1 % after each step
  (reported; no row of the specification holds it). CI runs it at 27 °C
  at each corner (150 periods a run: its 9 runs at the three temperatures
  took more of a 2-core CI run than the schematic steady bench's 27);
  `make pvt` at every temperature.
- Loop stability (`ifnano/bench_ac.py`): `.ac` on the cell with the
  switched capacitor replaced by its averaged resistance 1/(fclk C1) (C1 at
  the corner's value) and the input clock held low (the driver then sits
  in one logic state), in the bench only; the loop broken at ng by double
  injection; unity-gain frequency, phase margin and DC loop gain, the
  operating point checked to be the reference's (not the zero-current
  state), the unity-gain frequency cross-checked with gm/CG from the
  operating point.
- Independent runs (`ifnano/crosscheck.py`): the steady-state points again
  at maxstep T/1000 with the figures from ngspice's own `.meas` (the ripple
  from ngspice's own moving average). CI runs them at 18 points
  (`flow.indep_points`, `spec.CI_INDEP_TV`: each corner at 27 °C at the three
  supplies, -40 °C/3.6 V, 125 °C/3.6 V and 125 °C/2.0 V), which give
  every row at each corner (the PTAT ratio at 3.6 V, the line sensitivity
  at 27 °C); the flow's figures are compared at the keys those points
  give, each of which must be there on both sides, and the worst per row
  and corner is taken over them. A schematic figure at one of the other 9
  points (the ratio at 2.0 and 3.3 V, the line sensitivity at -40 and
  125 °C, the ripple there) is not compared with an independent run in CI
  (a test shows that scope); at five times the bench's steps, the 27 runs
  took more of a 2-core CI run than the schematic bench itself.
- Clock driver alone (`ifnano/bench_clock.py`): the block with its own
  supply source, its biases made as in the cell (an ideal current into
  diodes of M1's and M3's sizes, in the bench), the four switches' gates as
  its load, 10 ns and 1 µs input edges; the driver's current (against the
  `.meas` integral and against a first-order sum of its nodes' charge,
  leakage and shoot-through, within 0.7 to 1.3) and the non-overlap of
  every edge pair.
- The overlap gate (`ifnano/clocks.py`): a phase is active while its NMOS
  line is above 10 % of VDD or its PMOS line below 90 % of VDD (each
  switch's conducting side); for both edge pairs (phase 1 off -> phase 2
  on, and back), every period of the window and every pair of signals, the
  non-overlap is the incoming signal's first entry less the outgoing
  signal's last exit. Any value at or below zero fails the gate naming the
  edge; a signal that never switches, a missing crossing, NaN or a window
  that is not whole periods is undecided, never a pass.
- Monte Carlo (`ifnano/bench_mc.py`): `mos_tt_mismatch` and
  `cap_typ_mismatch`, one ngspice process per sample and temperature (a
  driver deck runs `setseed N` then `source dut.sp`, so the draws differ by
  seed and are equal across the temperatures, which each run prints and
  the bench compares); each sample from the steady bench's .ic for 40
  periods, settled when the last 5 periods agree with the 5 before within
  0.2 % (the steady bench's test), else run again at 100, then 200
  periods (on the 30 samples of the CI run of 675ed44, then judged on
  windows of 10 periods within 0.1 %, the last 5 of the first 40 periods
  settled so in 29 and lay within 0.12 % of the longest run's final
  average); Iref at 27 °C, 3.3 V and, where the samples also
  ran at 125 and -40 °C (`make mc`), the PTAT ratio; σ against a
  first-order estimate from the kit's coefficients and the devices' areas
  (a factor of 1.5 either way; the ratio's σ too where it is measured) and
  each sample against its own predicted shift (correlation at least
  0.95); a histogram (`iref_hist.png`). CI's 30 samples run at 27 °C only
  (the stretch row's temperature): the ratio's spread under mismatch is
  `make mc`'s figure, not CI's. A random draw is a score, not a gate: the fixed seeds
  1..30 decide; `--seed-base` runs another set at review.

Corners. The binding rows hold "over all corners": every pair of the kit's
five MOS corners and three cap corners, their section names read from the
kit's `cornerMOShv.lib` and `cornerCAP.lib` by the test that compares them
with the project's (the cap-corner factors too), on the schematic and on
the extracted view. CI runs both views at the typical corner and the two
extremes (the extracted view's steady-state bench at 15 of their 27
points; the start-up bench in its short form at 9 on the schematic and 3
on the extracted view); `make pvt` runs every
bench in full on both views at all 15 pairs.

Design targets of this project (`ifnano/targets.py`), printed beside the
specification's limits and gating nothing: settling at most 0.25 ms, ripple
at most 0.1 % p-p, line sensitivity at most 0.3 %/V, the PTAT ratio within
±0.5 % of 398.15/233.15, blocks 1 to 3 at most 20 nA at 3.3 V and 27 °C,
the clock driver at most 3 nA at the typical corner, 27 °C, 3.3 V, the
non-overlap at least 50 ns at every point, σ/μ of Iref at most 1.5 %, the
start-up branch at most 50 pA in steady state.

## Layout

The layout generator (`ifnano/klayout_ptat_ref.py`, run by
`ifnano/layout_ptat_ref.py`) draws every device of `ptat_ref` in one flat
cell from the geometry of the PCells it has placed and from the kit's rule
values, not from the default sizes: the cap array (C1 and the CA units) with
the closed p+ guard ring around C1 and the four switches, CG, CF and CS
beside it (CF's and CS's bottom plates on vdd, apart from the vss straps);
the clock driver as a group of its own just below the ring (its NMOS line
tied to the ring, a channel of Metal3 tracks, its PMOS line over an n+
strip), so that the phase lines come straight down on Metal2 from the
switch gates; and the other transistors in a device line below a Metal3
channel, one track per net. Each port's label (vdd, iref and clk on
Metal3, vss on the ring's Metal1) lies on a pin square of the same metal
(the kit's datatype 2), where kpex puts the port of the R/C view (see
"Extraction"). The common-centroid M1/M2 and the unit-cap
arrangement of work item 6 are not drawn yet (a plain placement).
`tests/test_layout_params.py` builds the cell at the default and at other
parameter sets (`tests/cases/params/`) and requires DRC 0, LVS match and
the ring check on each; others must be refused with the rule named.

## Extraction

Work item 6 asks for R/C extraction, "klayout-pex if it installs, else
Magic on the kit's tech file". klayout-pex installs here (`make` puts it in
`build/venv-pex`), so the Magic path is not written: on a machine where
klayout-pex does not install, `make` and `make check` fail at that step,
and a missing extractor fails the flow's run (a test removes it).
`ifnano/extract.py` runs klayout-pex
0.6.12 (`kpex extract --2.5D --mode RC --reduce ticer --reduce-tau 0.1p
--blackbox true`): every net becomes a network of wiring resistors with the
capacitances on its nodes, and the MIMs stay kit devices. kpex's own
default mode (CC) writes capacitors only: until this issue the flow ran it
so, and the extracted view was capacitance-only although the inventory
counted it as R/C extraction. A netlist without parasitic resistors is now
refused (a test plants one). Two steps keep the view simulable, each
stated with what it leaves out:

- TICER (kpex's own reduction) eliminates the nodes whose time constant
  is at most 0.1 ps and keeps every device terminal: on ptat_ref (the
  extraction gate's line in the CI run of 68c8b11 under "Figures") 3,528
  resistors and 8,120 capacitors become 342 and 4,582, with each net's
  capacitance to the other nets unchanged (the phase lines
  8.477/3.363/7.132/2.884 fF either way).
- The wrapper leaves out the capacitors below 1 aF (a tenth of Magic's
  default `cthresh`): 1,900 of them in that run, 0.42 fF in all (0.15 % of
  the 272.8 fF between nets). The elimination joins the kept nodes
  pairwise by many such capacitors, which make the circuit matrix dense:
  with them the start-up bench's first 20 µs took 6.3 s, without them
  3.8 s, the C-only extraction 1.8 s (probe runs on the layout before its
  pins).

The benches find the extracted devices through their nets' resistor
networks (a terminal on `vdd.P2.pSD` is on `vdd`). The flow (in CI)
runs the steady bench once more on kpex's unreduced netlist with every
capacitor at mos_tt/cap_typ, 27 °C, 3.3 V, beside the other extracted runs
(`flow.unreduced_run`, its figures reported as `unreduced_rc_*`), and
`tests/test_flow.py` holds the extracted view's figures to it (Iref and
IDD within 0.5 %, the ripple within 10 %). Each run of the R/C view costs
more than the C-only one did: alone on one core, 80 s against 16 s for the
steady bench, 382 s against 112 s for the start-up bench (probe runs at
mos_tt/cap_typ, 27 °C, 3.3 V). ngspice's KLU solver ran the steady bench
in 47 s but did not finish the start-up bench's first 20 µs in 10
minutes, so the benches keep ngspice's default solver, with one exception:
the unreduced run uses KLU (`bench.BenchSettings.solver`, `.options klu`
in its deck; a test checks the deck). With the default solver that one
run took over 15 minutes of a core and, on two cores shared with four
other extracted runs, hit the bench's 1800 s time-out (the two-core run
of 72421eb, under "Figures"); with KLU, alone on one core, 192 s and
274 s in two probe runs. In the CI run under "Figures" its Iref, IDD and
ripple (5.023 nA, 38.88 nA, 0.2661 %) lay within 0.05 %, 0.16 % and 1.3 %
of the reduced view's (5.025 nA, 38.82 nA, 0.2629 %). Before the layout
had pins, the default solver on the unreduced netlist read 5.033 nA,
38.92 nA and 1.155 % in the six-core CI run of 675ed44.

The extracted netlist is not the same text from run to run. On the same
GDS (the same shapes: the files differ only in their time stamps), kpex
numbers the devices and the unnamed nets in one of two orders: seven
runs of `kpex extract` as `ifnano/extract.py` calls it on the GDS of the
run of 58c9380, with `--threads 1` or `2` and with PYTHONHASHSEED fixed
or not, gave two texts, each more than once; the counts and sums of the
resistors and capacitors are the same. ngspice's results move with that
order: between two CI runs of the layout before its pins (58c9380 and
27e22c3, the same design, one of each order) the extracted ripple
differed by up to 2.3 % of its value (1.047 % against 1.071 % at
mos_ss/cap_wcs, 27 °C, 3.3 V; the greatest, 1.681 % against 1.665 %),
the non-overlap inside the cell by up to 0.8 %, the line sensitivity by
0.06 %, Iref, the supply current and the PTAT ratio by at most 0.015 %,
the unreduced run's ripple by 1.3 %. On the layout with pins the spread
is smaller: between the eight-core clean-clone CI runs of 68c8b11 (under
"Figures") and 22884ac (the same design; exit 0, 2679 passed, "CI
elapsed: 24.37 min (1462.0 s)"), whose extracted figures differ, the
extracted ripple differed by at most 0.19 % of its value, the
non-overlap inside the cell by 0.31 %, the line sensitivity by 0.10 %,
Iref, the supply current, the PTAT ratio and the settling by at most
0.007 %, the unreduced run's ripple by 1.2 % (0.2661 % against
0.2629 %). Not
mended: the order comes from kpex, and no renaming was written that
makes the two texts equal (the device numbers differ too). No gate lies
within such a spread of its limit (the greatest extracted ripple,
0.498 %, against the statement's 2 %).

Ports at their pins (issues 21 and 23). kpex puts a port's node of the
R/C network where the port's label lies on a pin shape of the same layer;
without one it joins the port to the net's own node. Before commit
68c8b11 the layout had labels and no pins, so the bench's sources drove each port
there: vdd at the n-well taps' diffusion, behind their contacts. The whole
supply current, the clock driver's with it (i(vdd) peaks at about 15 µA
at a phase edge), then flowed through wiring that the output branch
shared. On the reduced netlist of a clean-clone CI run of 1cbb81c
(`extract.resistance_between`, which solves the net's resistor network):
53.2 Ω from the vdd port to the output PMOS's source, 102.2 Ω to a phase
buffer's source, 95.8 Ω between the two, so 29.8 Ω shared
((53.2 + 102.2 - 95.8)/2). At each phase edge the output current i(viref)
carried a pulse of about +2.5 and -3.3 nA within about 3 ns, while the
output PMOS's channel current moved by less than 0.04 nA, and the T/200
average turned it into a step of up to 60 pA. Probe runs of the steady
bench (`bench.run_point` on `bench.extracted_view`, default settings;
scripts not kept in the repository) on copies of that run's netlist at
mos_tt/cap_typ, 27 °C, 3.3 V, ripple p-p: as extracted 1.147 %; every
parasitic resistor divided by 1000: 0.263 %; those of vdd alone divided by
1000: 0.263 %; those of vss alone: 1.143 %; those of every net but vdd and
vss: 1.141 %; the capacitors between the phase lines and the analog nets
left out: 1.150 %. So the vdd wiring shared with the clock driver, seen
from a port at the taps, made the pulses. The layout now draws a pin
square under each port's label (`ifnano/klayout_ptat_ref.py`, `label()`),
and the extraction fails unless each port's node joins only its pin's
metal or, through a via, the metal next to it
(`extract.port_pin_problems` on kpex's unreduced netlist;
`tests/test_extract.py` plants one port off its pin at a time, and
`tests/test_layout_faults.py` extracts the clean layout with its pins
deleted and requires every port to be named). The vdd pin lies where the
driver's and the analog branch's wiring part: on the reduced netlist of
the CI run of 68c8b11 (under "Figures"), 31.6 Ω from the vdd port to the
output PMOS's source, 64.2 Ω to the same phase buffer's source, 95.8 Ω
between the two, so none shared; that run's extracted ripple is 0.091 to
0.498 % p-p (0.263 % at mos_tt/cap_typ, 27 °C, 3.3 V). A probe
extraction of the GDS of the 1cbb81c run with a pin under every label
read, in the steady bench, 0.264 % at mos_tt/cap_typ, 27 °C, 3.3 V,
0.378 % at mos_ff/cap_wcs, -40 °C, 3.6 V (2.005 % without pins) and
0.499 % at mos_ff/cap_bcs, -40 °C, 3.6 V (1.681 % in that CI run of
1cbb81c). A cell's pin is where its supply reaches it, so the pinned view is
the one the benches now run; the view without pins drove the cell from a
node that no strap from outside reaches.

Until this change the paragraph here gave "64 kΩ along the switch gates
of phi1, 21 kΩ along the gates of M1/M2" as the largest wiring
resistances and as the setting of those pulses. Each was one fill-in
element of the reduced netlist (TICER's elimination of a node joins each
pair of its neighbours by a new resistor, in parallel with the rest of the
net): on the netlists of the same 1cbb81c run, `extract.resistance_between`
gives 102.6 Ω between the two phi1 nodes of that 63.8 kΩ element, on the
reduced and on the unreduced netlist alike, and 14.0 Ω between the two ng
nodes of the 21.5 kΩ one. Neither set the pulses: with the capacitances of
these nets, such resistances give time constants of a fraction of a
picosecond, and dividing every resistor but those of vdd and vss by 1000
left the ripple where it was (above).

## Figures

The figures below come from the clean-clone CI run of commit 68c8b11 on
all eight of this machine's cores, nothing else running but one probe
run of the start-up bench (`git clone`, then
`HOME=$(mktemp -d) CI=true bash .ci/run`, which runs `make check`; its
flow is `python -m ifnano.flow --out build/check --jobs 8` at the points
of "Two commands for a fresh machine"): exit 0, 2671 passed (pytest
1462 s); the unmet list printed "CI elapsed: 25.57 min (1534.0 s)". It is
the first run with a pin under each port's label (see "Extraction"): the
schematic figures are the same to the digits shown as before it, the
extracted ones changed where the old view's supply current pulses
reached them (the ripple, the settling, the start-up branch's current,
the non-overlap inside the cell). Limits are the specification's.

Binding rows (the table `make check` prints; schematic: 27 steady points,
9 start-up points; R/C-extracted: 15 steady points, 3 start-up points):

| row | schematic | extracted (R/C) | limit |
|---|---|---|---|
| Iref at 27 °C, 3.3 V | 4.514 (ff) / 5.013 (tt) / 5.510 (ss) nA | 4.543 / 5.025 / 5.494 nA | 4.0 to 6.0 nA |
| I(125 °C)/I(-40 °C) | 1.716 to 1.741 | 1.736 to 1.745 (3.6 V) | 1.55 to 1.85 |
| line sensitivity | 0.300 to 0.951 %/V | 0.756 to 0.950 %/V (27 °C) | at most 3 %/V |
| ripple (T/200 average) | 0.044 to 0.374 % p-p | 0.091 to 0.498 % p-p | at most 2 % |
| settling from zero state | 0.287 to 0.361 ms | 0.309 to 0.319 ms | at most 2 ms |
| supply current, 27 °C, 3.3 V | 26.11 / 27.71 / 29.29 nA | 37.19 / 38.82 / 40.19 nA | at most 80 nA |

Before the pins (a clean clone of 1cbb81c run the same way on all eight
cores on 2026-12-20: exit 0, 2456 passed, "CI elapsed: 23.65 min
(1419.0 s)") the extracted ripple read 0.914 to 1.681 % p-p and the
extracted settling 0.41 to 0.42 ms; the line sensitivity 0.755 to
0.949 %/V; the other rows were the same to the digits shown.

Every gate of that run passed: the cross-checks (.meas integrals, the
ripple and the settling against ngspice's own moving average, IDD against
the supply paths' channel currents, Iref against the paper's equation
within 10 %, the PTAT ratio against 398.15/233.15 within 3 %), the
independent runs at their 18 points (largest differences: Iref 0.032 %,
IDD 0.045 %, the PTAT ratio 0.002 %, the ripple 0.34 %, the line
sensitivity 3.2 %), the phases inside the cell at every point of both
views, the stand-alone clock bench, the Monte Carlo's cross-checks,
layout, DRC 0, LVS match, ring, R/C extraction with every port at its
pin, and the steady bench on kpex's unreduced R/C netlist (with KLU)
against the reduced view: Iref 5.023 nA, IDD 38.88 nA, ripple 0.266 %
against 5.025 nA, 38.82 nA and 0.263 %.

The clock driver alone (`ifnano/bench_clock.py`, 27 points x 2 input
edges): every run decided and passing the overlap gate; least
non-overlap 35.2 ns (10 ns edges, phase 2 off -> phase 1 on) and 28.6 ns
(1 µs edges, phase 1 off -> phase 2 on), both at mos_ff/cap_bcs, -40 °C,
3.6 V (this project's target 50 ns: missed); its current 5.53 to 14.66 nA
(10 ns edges), 6.93 to 24.61 nA (1 µs edges). Inside the cell: the
driver's current 5.92 to 14.08 nA on the schematic and 14.42 to 27.11 nA
extracted (22.75 nA at mos_tt/cap_typ, 27 °C, 3.3 V; target 3 nA:
missed); least non-overlap 57.7 ns on the schematic (phase 2 off ->
phase 1 on at mos_ff/cap_bcs, 125 °C, 2.0 V) and 7.86 ns extracted
(phase 1 off -> phase 2 on at mos_ff/cap_bcs, -40 °C, 3.6 V; target
50 ns: missed); the overlap gate passes at every point of both views.

Monte Carlo (30 fixed seeds, mos_tt_mismatch and cap_typ_mismatch,
27 °C, 3.3 V, each sample 40 periods): Iref mean 4.953 nA (5.013 nA
without mismatch), σ 1.020 nA, σ/μ 20.59 % (the stretch row allows 3 %;
our target 1.5 %: both missed), least 3.291 nA (seed 19), greatest
7.147 nA (seed 3); first-order estimate from the kit's coefficients
18.59 %, inside the bench's factor of 1.5. The amplifier's offset
dominates (the 30-seed run of the mc branch at commit ead7b82 split the
estimate: the error amplifier's input pair 12.1 %, its NMOS mirror
10.6 %, its PMOS loads 8.4 %, M1/M2 2.5 %, M3/M4 2.3 %, M5 1.5 %, C1
0.04 %). The PTAT ratio's spread under mismatch is not measured in CI:
`make mc` (300 fixed seeds at 27, 125 and -40 °C; a clean clone of
commit 7ef81bf, `make mc JOBS=8`, 7371 s) read Iref σ/μ 19.16 % (mean
5.132 nA, least 2.931 nA at seed 222, greatest 8.386 nA at seed 170) and
the ratio's σ/μ 12.04 % (mean 1.737), estimate 18.59 % (ratio 11.49 %),
correlation 0.9993; its sizing plan for 3 %: 358 -> 4571 µm² of gate
area, the amplifier's three groups scaled 34 to 68 times.

Layout (same run): 220.66 x 89.125 µm = 0.0197 mm² (stretch row
0.03 mm²; target 0.02); klayout-pex (R/C) kept 9 cap_cmim, 30 NMOS
fingers, 21 PMOS, each port at its pin (vdd, iref and clk on Metal3, vss
on Metal1); 342 wiring resistors and 4,582 capacitors after the
TICER reduction (3,528 and 8,120 before it), 272.8 fF between nets;
phase-line capacitance phi1 8.48 fF, phi1b 3.36 fF, phi2 7.13 fF, phi2b
2.88 fF.

Faults (same run, `tests/test_faults_circuit.py`,
`tests/test_faults_clock.py`, `tests/test_layout_faults.py`): M2:M1 set to
1: caught (at 1.2 ms at mos_tt/cap_typ, 27 °C, 3.3 V the last five
10-period windows each falling). Start-up pull-up removed: caught (not
started: 0.202 pA at 2.05 ms at the typical corner). The two phases made
to overlap: caught by the overlap gate (-48.2 ns with 10 ns edges). C1
short and net open: caught by LVS; the cap_cmim spacing cut: caught by
DRC (MIM.b, M5.b, TM1.b); ring broken: caught by the ring check; W just
past the LVS tolerance and two ports swapped: caught by LVS alone.
Ripple capacitor removed: NOT caught: at the three corners at
-40 °C/3.6 V the greatest ripple without CF is 1.900 % p-p at
mos_ff/cap_bcs (the good design 0.374 % there), under the
specification's 2 %. The design is not made worse to show the fault; the
unmet list prints it as not caught.

CI time. The project's CI (two cores) passed the tree of commit 7c944f9
in 2110 s (35.2 minutes; stop 16 of the project's record; its output is
not kept, so its figures are not quoted here), the tree of d6be04d
in 1843 s (30.7 minutes; stop 18, its output not kept either) and the
tree of 1cbb81c in 1380 s (23.0 minutes; stop 19, the same). The flow
of 7c944f9 was the one of 72421eb: the extracted steady bench at 9 points and the unreduced
R/C run with ngspice's default solver. On this machine the same work is
slower: the clean-clone two-core run of 72421eb (`taskset -c 0,1`,
nothing else running) reached its unmet list after 114.30 minutes and
failed on the unreduced run's time-out (see "Extraction"). Since then the
extracted view runs 15 steady points (6 more runs, about 80 s of a core
each alone) and the unreduced run uses KLU (192 s of a core alone,
against over 15 minutes). Runs of the layout before its pins, each a
clean clone with `HOME=$(mktemp -d) CI=true bash .ci/run`: 58c9380 on six
cores (`taskset -c 2-7`), exit 0, 2452 passed (pytest 2569 s), "CI
elapsed: 44.28 min (2657.0 s)", beside the two-core run of 27e22c3 (the
code of 58c9380 but the table's line on the independent runs and its
test; `taskset -c 0,1`) for its first 45 minutes: exit 0, 2452 passed
(pytest 5602 s), "CI elapsed: 94.77 min (5686.0 s)", over the
statement's 60 minutes, a listed miss; the two read different kpex
numberings (see "Extraction"): the extracted ripple up to 1.681 % and
1.665 %. a81f826 (a comment changed since 58c9380) on all eight cores,
nothing else running: exit 0, 2452 passed (pytest 1881 s), "CI elapsed:
32.58 min (1955.0 s)". cd102e2 (the unmet list reads make mc's recipe
itself) the same way: exit 0, 2456 passed (pytest 1643 s), "CI elapsed:
28.50 min (1710.0 s)" (the unreduced run: 5.022 nA, 38.88 nA,
1.169 %). 1cbb81c the same way on 2026-12-20: 23.65 minutes (above).
The pinned layout's run of 68c8b11 (above): 25.57 minutes.

Still unmet, and why (the unmet list prints each):
- No binding row is met: each must hold at every MOS/cap pair on both
  views, CI runs the three CI corners, and no `make pvt` record is
  committed. `make pvt` cannot end within one working session on this
  machine: a clean clone of commit 3c2b621, `nice -n 10 make pvt JOBS=8`
  (8 cores), took 20 minutes for the schematic steady-state runs (135) and
  2 to 8 minutes per schematic start-up run (29 of 135 done after 25
  minutes); it runs the R/C-extracted benches only after all the
  schematic ones, and those are slower (about 5 minutes per steady-state
  point alone on a core; an earlier session's run of commit 102531d,
  sharing the cores with a CI run, had 46 of its 135 extracted start-up
  runs done when that session ended). It was stopped so that CI could run. The
  registry is judged at the CI points instead (above), so the six binding
  rows gate CI all the same; they stay on the unmet list, each "coverage
  missing" at the twelve other pairs, until a record is committed.
- Known misses at a pair CI does not run, and what became of them. Before
  the layout had pins, the R/C view missed two binding rows at
  mos_ff/cap_wcs, -40 °C, 3.6 V: the ripple, 2.005 % p-p against the
  statement's 2 % (1.923 % at 3.3 V; 1.842 % at mos_ff/cap_typ, -40 °C,
  3.6 V; run: the extracted steady-state bench as `flow.run` calls it,
  code of commit 3c2b621, on the netlist of a stopped `make pvt` run; the
  same point read 2.005 % in a run of commit 102531d, and 2.005 % again in
  a probe run on the netlist of the clean-clone CI run of 1cbb81c of
  2026-12-20, under "Figures"), and the settling, 2.04 ms against 2 ms
  (issue 21's run of 1cbb81c, `bench_startup.run_point` at that point: the
  T/200-averaged
  output swung more than 2 % p-p in every period and so never stayed
  inside the ±1 % band; the last exit from it was the end of the run).
  Earlier text here named the ripple alone. The cause was the port
  placement of the R/C view (see "Extraction"), mended in 68c8b11. Probe
  runs on the pinned view (`bench.run_point` and
  `bench_startup.run_point` with default settings on the R/C netlist of
  the CI run of 68c8b11; scripts not kept in the repository), at
  -40 °C, 3.6 V (the point of the greatest extracted ripple in CI) at
  each of the twelve pairs CI does not run: the ripple 0.288 to 0.429 %
  p-p (0.377 % at mos_ff/cap_wcs; greatest at mos_ff/cap_typ), the
  settling 0.340 to 0.361 ms (0.349 ms at mos_ff/cap_wcs; greatest at
  mos_sf/cap_bcs), every run started, ngspice's own moving average within
  0.1 % of each figure. No binding row is known to be missed at any point
  measured; the rest of the twelve pairs is not measured (no `make pvt`
  record).
- Iref mismatch (stretch): 20.6 % against 3 %. Two attempts are recorded
  (strong-inversion M3/M4/M5: the loop became unstable; M5 copying M2's
  branch: ripple 2.77 %); the least-area plan for 3 % needs about
  4,600 µm² of gate area, mostly in the amplifier.
- The ripple-capacitor fault is not caught (above).
- CI elapsed time on this machine's two cores: 94.77 minutes in the two-core
  clean-clone run of 27e22c3 here (above), over the statement's 60
  minutes; 44.28 minutes in the six-core run of 58c9380. The project's CI
  (two cores, faster than two of this machine's) passed the tree of
  7c944f9 in 2110 s, 35.2 minutes, with more work than this commit's
  (the unreduced run with the default solver), and the tree of d6be04d
  (this flow: 15 extracted points, the unreduced run on KLU) in 1843 s,
  30.7 minutes (stop 18 of the project's record; its output is not
  kept), and the tree of 1cbb81c in 1380 s, 23.0 minutes (stop 19). The
  60-minute bound is met there and missed on two of this machine's cores;
  on all eight, 25.57 minutes (68c8b11, above).
- Design targets missed: the clock driver (10.8 nA schematic, 22.8 nA
  extracted, against 3 nA), blocks 1 to 3 (27.7 nA schematic, 38.8 nA
  extracted at the typical corner, up to 40.2 nA, against 20 nA),
  non-overlap (7.86 ns extracted against 50 ns), ripple (up to 0.498 %
  extracted against 0.1 %), settling (up to 0.361 ms against 0.25 ms),
  line sensitivity (0.30 to 0.95 %/V against 0.3 %/V), the PTAT ratio
  within ±0.5 % of 398.15/233.15, σ/μ.
- Not built: the sub-1 V reference, the log-domain filter, the hand-over
  views, the common-centroid and unit-cap layout, the every-other-pair
  corner set (no record), the next-release items but `make mc` (a
  4-bit trim on C1, a relaxation clock, a 1.2 V variant).

## Where the repository goes from here

- `ifnano/kit.py` is the only module that knows the kit: paths from
  `$PDK_ROOT`, `.lib` section names, device and PCell names, deck locations.
- `ifnano/spec.py` holds the rows; `tests/test_spec.py` reads the statement
  of work and fails when a limit, range or row differs.
- `ifnano/unmet.py` prints the unmet list; `met_rows.json` is the registry
  of binding rows once met at every CI point (a registered row that is
  missed at any point the figures hold, or not measured at a CI point,
  fails CI; see "Two commands for a fresh machine"). The
  layout of blocks 1 to 3 as one cell, DRC, LVS, the ring and the
  extraction are also shown by the run's own gate records (`checks` of
  figures.json, `spec.Item.gates`): a gate recorded failing outweighs a
  `built` claim, and an item that is not built says why (its missing
  needs, or its failed gate), not a fixed sentence. The next-release item
  "300-run Monte Carlo by make mc" is shown by the Makefile itself: the
  list reads the target's recipe (`make -n mc`, nothing run: one
  `ifnano.bench_mc` command asking for the fixed seeds 1..300;
  `bench_mc.make_mc_recipe`), so a run's records, whatever they hold,
  neither show it nor hide it (until this change it took it from the
  evidence file alone, and the records of a run whose tests did not
  record it listed it as not built).
- Each least, greatest or worst that the code takes was swapped, one at
  a time, in a copy of the sources on 2026-12-20, with the tests that do
  not simulate run on each copy: 7 swaps in the table's code
  (`flow.reported_lines`, `flow.ranges`), of which 4 failed none of the
  tests run on them, and 31 elsewhere, from the decks' `vecmax`/`vecmin`
  lines to the unmet list, of which 12 failed none of the tests run on
  them (every test file that does not simulate and imports the module).
  Each of those 16 now fails a test on
  unequal inputs in both orders (`tests/test_reported_minmax.py`, and
  `either_order` in the name elsewhere). The ngspice lines
  are read back in Python by `ngspice_lets` in `tests/test_bench.py`. One
  swap, the Monte Carlo histogram's range (a plot), is caught only by a
  crash; it judges nothing.
- `tests/conftest.py` makes `pytest.approx` compare relatively unless a
  test gives `abs=`: pytest's default absolute tolerance of 1e-12 passed a
  fF or pA value whatever it was.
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
  sets); files the kit's tools wrote are in `tests/fixtures/`, and so are
  the issues' cases (`tests/fixtures/c-unmet-built/`,
  `tests/fixtures/c-rows-gate/`: the records of the CI run of 37a9d26, the
  second with two figures changed), which `tests/test_unmet.py` runs
  through the unmet list as `make check` does, and
  `tests/fixtures/c-reported-minmax/` (the figures of a CI run of 1cbb81c,
  as run and with its reported list reversed), which
  `tests/test_reported_minmax.py` prints with `python -m ifnano.flow
  --table` and holds line by line to the least and greatest worked out
  from the file's values. The same module gives every reported name three
  unequal values at three points in all six orders, and the start-up
  branch target values whose greatest magnitude, greatest value and least
  magnitude differ: a least and a greatest that change places fail it.
