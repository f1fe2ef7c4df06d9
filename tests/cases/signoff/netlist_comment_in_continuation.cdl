* Deliberate test bug, the gates must fail it: a damaged copy of the LVS netlist: M1's l=, ng= and m= on a '+' line after a comment line (the kit's LVS run read M1 with L = 100 um, its default: it does not join the line across the comment).
* ptat_core: LVS netlist written by ifnano.ptat_core
.SUBCKT ptat_core vdd vss iref phi1 phi1b phi2 phi2b
M1 ng ng vss vss sg13_hv_nmos w=4u
* a comment line between a line and its continuation
+ l=4u ng=1 m=1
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
