* Test input in the form klayout-pex 0.6.12 (--2.5D) writes its extracted
* netlist, for the per-net capacitance sum (ifnano.extract.net_capacitance).
* Values made up; not extraction output. The totals per phase line, counted
* by hand, are in tests/test_extract.py (PHASE_CASE_FF).

.SUBCKT ptat_ref vdd vss iref clk phi1 phi1b phi2 phi2b sub!
X$1 phi1 clk vss sub! sg13_hv_nmos w=3e-07 l=4.5e-07 as=1.02e-13 ad=1.02e-13
+ ps=1.28e-06 pd=1.28e-06
X$2 phi1b phi1 vdd vdd sg13_hv_pmos w=3e-07 l=4e-07
Cext_1 phi1 sub! 0.5f
Cext_2 phi1 phi2 0.25f
Cext_3 phi2 sub! 0.75f
Cext_4 phi1b vss 2e-16
Cext_5 phi1 \$I3 125a
Cext_6 phi2b sub! 1.5f
Cext_7 phi2b phi1b 0.0625f
Cext_8 PHI1 vdd 1f
Cext_9 vdd sub! 3f
Cext_10 \$I3 sub! 0.3f
.ENDS ptat_ref
