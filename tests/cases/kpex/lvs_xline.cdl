* Test input: an LVS netlist with an X line (the simulation form), which
* holds no countable device.
.SUBCKT small vdd vss out
M1 out in vss vss sg13_hv_nmos w=4u l=4u ng=1 m=1
X2 x in vss vss sg13_hv_nmos w=32u l=4u ng=8 m=1
.ENDS
