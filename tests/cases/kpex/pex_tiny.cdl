* Test input: LVS netlist of the tiny extraction test cell pex_tiny
* (tests/cases/pex_tiny_layout.py, default options): one nmosHV 4u/4u and
* one cmim 10u x 10u. Without a tap the NMOS bulk is the substrate, an
* unlabelled net (sub here).
.SUBCKT pex_tiny vss d g top bot
M1 d g vss sub sg13_hv_nmos w=4u l=4u ng=1 m=1
C1 top bot cap_cmim w=10u l=10u m=1
.ENDS
