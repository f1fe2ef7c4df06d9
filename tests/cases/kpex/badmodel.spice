* Test input: a device whose model the kit's ngspice models lack.
.SUBCKT pex_tiny g vss d bot top sub!
X$2 top bot cap_cmim w=1e-05 l=1e-05 m=1
X$3 d g vss sub! nmosHV w=4e-06 l=4e-06
Cext_1 bot d 0.03f
.ENDS pex_tiny
