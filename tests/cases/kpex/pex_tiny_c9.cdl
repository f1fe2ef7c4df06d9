* Test input: the LVS netlist of pex_tiny (pex_tiny.cdl) with the cmim
* written 9u x 9u instead of the drawn 10u x 10u: LVS must not match.
.SUBCKT pex_tiny vss d g top bot
M1 d g vss sub sg13_hv_nmos w=4u l=4u ng=1 m=1
C1 top bot cap_cmim w=9u l=9u m=1
.ENDS
