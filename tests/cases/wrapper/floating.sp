* Test input: a wrapper whose cell has a node with no DC path (a cap_cmim
* from port a to an internal node, nothing else there).
.subckt flt a b
X1 a mid cap_cmim w=1e-05 l=1e-05
X2 b a 0 0 sg13_hv_nmos w=4e-06 l=4e-06
.ends flt
