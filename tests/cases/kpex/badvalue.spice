* Test input: a parasitic capacitor value that is not a number.
.SUBCKT pex_tiny g vss d bot top sub!
X$2 top bot cap_cmim w=1e-05 l=1e-05 m=1
X$3 d g vss sub! sg13_hv_nmos w=4e-06 l=4e-06
Cext_1 bot d 0.0x3f
.ENDS pex_tiny
