* Test input: a wrapper with every node on a DC path.
.subckt flt a b
X1 a b cap_cmim w=1e-05 l=1e-05
X2 b a 0 0 sg13_hv_nmos w=4e-06 l=4e-06
R1 b 0 1meg
.ends flt
