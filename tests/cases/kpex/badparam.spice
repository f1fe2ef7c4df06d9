* Test input: a MOS parameter the kit's .subckt sg13_hv_nmos does not take
* (nf; the kit calls it ng), which ngspice would drop without a word.
.SUBCKT pex_tiny g vss d bot top sub!
X$2 top bot cap_cmim w=1e-05 l=1e-05 m=1
X$3 d g vss sub! sg13_hv_nmos w=4e-06 l=4e-06 nf=2
Cext_1 bot d 0.03f
.ENDS pex_tiny
