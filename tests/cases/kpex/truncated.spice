* Test input: good.spice cut after its first Cext lines (a truncated write).
* Test input in the form klayout-pex 0.6.12 (--2.5D) writes
* its extracted netlist: one .SUBCKT with the substrate port sub!, devices
* as X lines with the kit's model names, parasitics as Cext lines.
* (Values made up; not extraction output.)

.SUBCKT pex_tiny g vss d bot top sub!
X$1 vss sub! ptap1
X$2 top bot cap_cmim w=1e-05 l=1e-05 m=1
X$3 d g vss sub! sg13_hv_nmos w=4e-06 l=4e-06 as=1.36e-12 ad=1.36e-12
+ ps=8.68e-06 pd=8.68e-06
Cext_1 bot d 0.03f
Cext_2 bot top 0.9f
Cext_3 d g 0.18f
Cext_4 sub! bot 2.06f
