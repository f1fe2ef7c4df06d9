* Test input: good.spice with a garbled line in the middle (a corrupted write).
.SUBCKT pex_tiny g vss d bot top sub!
X$2 top bot cap_cmim w=1e-05 l=1e-05 m=1
X$3 d g vss sub! sg13_hv_nmos w=4e-06 l=4e-06 as=1.36e-12 ad=1.36e-12
+ ps=8.68e-06 pd=8.68e-06
Cext_1 bot d 0.03f
?@#&%x0 ÿÿ 0.9f 17
Cext_3 d g 0.18f
.ENDS pex_tiny
