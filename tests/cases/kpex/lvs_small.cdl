* Test input: an LVS netlist in the form the project writes (M and C lines).
.SUBCKT other a b
M1 a b a a sg13_hv_nmos w=1u l=1u ng=1 m=1
.ENDS
.SUBCKT small vdd vss out
M1 out in vss vss sg13_hv_nmos w=4u l=4u ng=1 m=1
M2 x in vss vss sg13_hv_nmos w=32u l=4u ng=8 m=1
M3 out x vdd vdd sg13_hv_pmos w=5u l=10u ng=2
+ m=3
C1 x vss cap_cmim w=24.84u l=24.84u m=5
C2 out vss cap_cmim w=10u l=10u
.ENDS
