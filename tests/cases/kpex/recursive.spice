* Test input: a .SUBCKT that instantiates itself.
.SUBCKT pex_tiny g vss d bot top sub!
X$2 top bot cap_cmim w=1e-05 l=1e-05 m=1
X$3 g vss d bot top sub! pex_tiny
Cext_1 bot d 0.03f
.ENDS pex_tiny
