* Test input in the form klayout-pex 0.6.12 (--2.5D --mode RC) writes
* its extracted netlist: one .SUBCKT with the substrate port sub!, devices
* as X lines with the kit's model names on the nodes of each net's
* resistor network (<net>.P<k>.<layer> at a device terminal,
* <net>.$<k>.<layer> in the wiring), wiring as Rext lines, parasitics as
* Cext lines, one of them between two nodes of one net.
* (Values made up; not extraction output.)

.SUBCKT pex_tiny g vss d bot top sub!
X$1 vss sub! ptap1
X$2 top.P0.MIM bot.P0.MIM cap_cmim w=1e-05 l=1e-05 m=1
X$3 d.P0.nSD g.P0.GatPoly vss.P0.nSD sub! sg13_hv_nmos w=4e-06 l=4e-06
+ as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
Rext_1 d d.P0.nSD 12.5
Rext_2 g g.$1.Metal1 3.25
Rext_3 g.$1.Metal1 g.P0.GatPoly 41
Rext_4 vss vss.P0.nSD 8
Rext_5 top top.P0.MIM 0.4
Rext_6 bot bot.P0.MIM 0.7
Cext_1 bot d.P0.nSD 0.03f
Cext_2 bot.P0.MIM top 0.9f
Cext_3 d g.P0.GatPoly 0.18f
Cext_4 sub! bot 2.06f
Cext_5 sub! g.$1.Metal1 0.68f
Cext_6 \$I1 g 0.01f
Cext_7 \$I1 sub! 0.02f
Cext_8 g g.P0.GatPoly 0.05f
.ENDS pex_tiny
