* Deliberate test bug, the gates must fail it: a damaged copy of the LVS netlist: M1 given w twice (w=8u, then its own w): which one counts is the reader's choice.
* ptat_core: LVS netlist written by ifnano.ptat_core
.SUBCKT ptat_core vdd vss iref phi1 phi1b phi2 phi2b
M1 ng ng vss vss sg13_hv_nmos w=8u w=4u l=4u ng=1 m=1
M2 pg ng vr vss sg13_hv_nmos w=32u l=4u ng=8 m=1
M3 ng pg vdd vdd sg13_hv_pmos w=5u l=10u ng=1 m=1
M4 pg pg vdd vdd sg13_hv_pmos w=5u l=10u ng=1 m=1
M5 iref pg vdd vdd sg13_hv_pmos w=5u l=10u ng=1 m=1
M6 vr phi1 vc vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
M7 vr phi1b vc vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
M8 vc phi2 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
M9 vc phi2b vss vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
C1 vc vss cap_cmim w=24.84u l=24.84u m=1
CA vr vss cap_cmim w=24.84u l=24.84u m=5
.ENDS
