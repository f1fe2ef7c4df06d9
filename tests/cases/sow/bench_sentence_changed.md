Statement of work: Ifnano, a nanoamp bias and reference subsystem on IHP SG13G2 3.3 V devices.

The client is a start-up building an industrial sensor tag. It must run from 2.0 to 3.6 V and from -40 to 125 °C. The Contractor delivers the subsystem in Python. Each block is an Hdl21 generator, using ihp-hdl21 in its own venv; where ihp-hdl21 lacks an sg13_hv device, a plain ExternalModule wraps the kit's model. All simulation is ngspice 45 with the kit's .spiceinit and the cornerMOShv, cornerCAP, cornerRES and cornerHBT libraries. Layout uses IHP's SG13_dev PCells under klayout -zz -r and klayout.db. DRC and LVS use the kit's KLayout decks. Measurement uses numpy, scipy and pytest. Each block lives in its own file.

Work, in build order:
1. Sizing script for the switched-capacitor PTAT current reference. It is a weak-inversion beta multiplier with M2:M1 = p and a cap_cmim C1, switched by transmission gates, in place of the resistor. An error amplifier equalises the two drains. CA sits at the source of M2, and an RC filter removes ripple. The script first rebuilds the published design point (100 kHz, C1 = 0.8 pF, p = 1.5) from Iref = VT·fclk·C1·ln p. It prints what that equation gives beside the 1 nA claimed for it. Then it sizes an sg13_hv_nmos/pmos version for 5 nA at 27 °C.
2. Start-up with zero static current (pull-up device, sensing device and CS), sized from its RC time constant.
3. Two-phase non-overlapping clock driver on hv devices, fed by an external 100 kHz input.
4. Sub-1 V voltage reference: a mirrored copy of the PTAT current, summed with a CTAT current from a diode-connected npn13G2 across rppd.
5. Four-transistor translinear log-domain low-pass filter biased by the reference, as the load. A top-level bench runs all five blocks from a supply ramp.
6. Layout of blocks 1 to 3 as one cell: common-centroid M1/M2 with dummies, unit cap_cmim arrays for C1 and CA, and a guard ring around the switched node. Then R/C extraction (klayout-pex if it installs, else Magic on the kit's tech file) and re-simulation.
7. Hand-over: symbol, LEF, a Verilog-A model compiled by OpenVAF and checked against the transistor level, and a datasheet.

ngspice has no periodic steady-state analysis. Average current and ripple therefore come from .tran over whole clock periods after settling, computed in Python and cross-checked against .meas integrals.

Binding rows for blocks 1 to 3. They hold over all corners, 2.0 to 3.6 V and -40 to 125 °C unless a row states otherwise:
- Iref at 27 °C and 3.3 V: 4.0 to 6.0 nA.
- I(125 °C)/I(-40 °C): 1.55 to 1.85.
- Line sensitivity from 2.0 to 3.6 V: at most 3 %/V.
- Output ripple: at most 2 % peak-to-peak.
- Settling to within 1 % after a 10 µs supply ramp: at most 2 ms.
- Total supply current at 3.3 V and 27 °C, start-up and clock driver included: at most 80 nA.

Stretch rows:
- Iref mismatch σ/μ at most 3 %.
- Vref below 1 V, with TC at most 100 ppm/°C and line regulation at most 5 mV/V.
- Filter cutoff within ±3 % over temperature.
- Core area at most 0.03 mm².

Next release: a 4-bit cap_cmim trim on C1, an on-chip relaxation clock biased from the reference, a 1.2 V sg13_lv variant, and 300-run Monte Carlo by make mc.

Proof: make check runs every bench at the typical corner and the extreme corners, plus a 30-run fixed-seed Monte Carlo. Faults are applied as patches to copies, and each must be caught:
- M2:M1 set to 1: Iref must fall below 4 nA.
- Start-up pull-up removed, run from zero state: the settling row must fail.
- Ripple capacitor removed: ripple must exceed 2 %.
- C1 plates shorted in layout: LVS must fail.
- A cap_cmim spacing cut: DRC must fail.
- Guard ring broken: a layout check must fail, since R/C extraction cannot see it.
The PTAT ratio is also checked against an ideal-VT computation. A missing extractor fails the run.

Keep test inputs that the project writes itself in tests/cases/, and files taken from elsewhere in tests/fixtures/.

CI must run this check on every landing: ngspice runs the short form of the main test bench and a script holds each measured figure against the specification table at typical and at least two extreme corners, plus a short fixed-seed Monte Carlo where matching matters; every row of this brief's table stays. A binding row not yet met stands in one list that CI prints, no release is cut while it holds a row, and a row once met fails CI when missed; a row marked stretch is measured and printed, and gates nothing. No limit is ever revised. A row that analysis and three recorded attempts show out of reach stays printed as unmet, with the best figure reached; only such a row may stand at a release, named in its notes. The central block is laid out whole; each layout has zero errors on the kit's full DRC deck (density and fill only on a finished tile), matches its schematic in LVS with pins and device sizes (no property errors, no black box of own cells), and meets its figures after parasitic extraction; memories also pass a transistor-level write-and-read pattern test on an array of at most 16x16 or a trimmed one. CI also plants faults (a key device mis-sized, a net shorted or opened in the layout, a spacing cut), fails unless the specification, LVS and DRC checks catch them, and ends within 60 minutes. Every gate has a case just past its limit, for each side and kind, that must fail, and a test compares SDC, derates, limits and corner-RC pairs with the spec's values. Each reported figure and Liberty entry type is compared with an independent simulation tightly enough to catch a factor of 2, a swapped edge or sense, and min for max. Name no process or kit that isn't on this machine, in tests either: a test of a wrong kit name passes the made-up name nokit. For each check over several corners, ports, clocks or layers, plant one case in which a single item fails while the rest pass, once for each side of the limit and each term of the verdict, just past the limit. A bug planted in the project's code is a patch that the test applies to a copy, never a switch in the product. Each such patch says in its first lines that it is a deliberate test bug, and its comments claim nothing false. A design is never made weaker so that a fault gets caught. CI also damages a copy in two more ways, and LVS alone must fail each: one device's W or L just past the setup's tolerance, and two ports swapped in the subcircuit line. Each worst, least or greatest value that is judged, reported or written to Liberty has a test on unequal inputs, in both orders, that fails when min and max change places. A test case that fails stays in, as a listed miss that doesn't fail CI, and is never swapped for one that passes. No file says that a person did what was done here. Nothing that gates CI is chosen by the commit's hash or count. A check that can't run fails: a missing tool, file or report section, an unparsed line, a crash, a time-out or an undecided proof is never a pass, a zero or a silent skip. Each gate has a test that removes or garbles its input and must fail. Reports, comments and docs say what was run or read and what wasn't.

Out of scope: copies of the kits' own macros or bitcells; other foundries' processes; commercial EDA tools; board-level or discrete circuits; a circuit simulator as the product; committed GDS, waveforms or extraction files; web pages and servers.

Only what lands in the project serves us. Project files cite a document by title and section, never by file name or number, and name a limit as the specification's; a check that is skipped, waived or unmet is always written down plainly. Copy the reference documents into shared/ by command, under readable names, with a one-page index; retype or summarise none of them. Where a package named here is not served, use the nearest one that is, and say so in the README.

Preferred language: Python.
