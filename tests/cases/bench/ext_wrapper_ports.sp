* Self-written test input in the form of an extracted view (see
* tests/cases/bench/make_ext_case.py): not extraction output.
.SUBCKT ptat_ref_kpex vdd vss iref clk vc ng vp nd2 pf vr su phi1 phi1b phi2 phi2b sub!
X$1 vp ng vss sub! sg13_hv_nmos w=4e-06 l=4e-06
X$2 nd2 ng vr sub! sg13_hv_nmos w=4e-06 l=4e-06
X$3 nd2 ng vr sub! sg13_hv_nmos w=4e-06 l=4e-06
X$4 nd2 ng vr sub! sg13_hv_nmos w=4e-06 l=4e-06
X$5 nd2 ng vr sub! sg13_hv_nmos w=4e-06 l=4e-06
X$6 nd2 ng vr sub! sg13_hv_nmos w=4e-06 l=4e-06
X$7 nd2 ng vr sub! sg13_hv_nmos w=4e-06 l=4e-06
X$8 nd2 ng vr sub! sg13_hv_nmos w=4e-06 l=4e-06
X$9 nd2 ng vr sub! sg13_hv_nmos w=4e-06 l=4e-06
X$10 vp vp vdd vdd sg13_hv_pmos w=5e-06 l=1e-05
X$11 nd2 nd2 vdd vdd sg13_hv_pmos w=5e-06 l=1e-05
X$12 iref pf vdd vdd sg13_hv_pmos w=5e-06 l=1e-05
X$13 vr phi1 vc sub! sg13_hv_nmos w=3e-07 l=4.5e-07
X$14 vr phi1b vc vdd sg13_hv_pmos w=3e-07 l=4e-07
X$15 vc phi2 vss sub! sg13_hv_nmos w=3e-07 l=4.5e-07
X$16 vc phi2b vss vdd sg13_hv_pmos w=3e-07 l=4e-07
X$17 vc vss cap_cmim w=2.484e-05 l=2.484e-05 m=1
X$18 vr vss cap_cmim w=2.484e-05 l=2.484e-05 m=1
X$19 vr vss cap_cmim w=2.484e-05 l=2.484e-05 m=1
X$20 vr vss cap_cmim w=2.484e-05 l=2.484e-05 m=1
X$21 vr vss cap_cmim w=2.484e-05 l=2.484e-05 m=1
X$22 vr vss cap_cmim w=2.484e-05 l=2.484e-05 m=1
X$23 \$100 ng vss sub! sg13_hv_nmos w=1e-06 l=4e-06
X$24 \$101 vp \$100 sub! sg13_hv_nmos w=2e-06 l=4e-06
X$25 \$102 nd2 \$100 sub! sg13_hv_nmos w=2e-06 l=4e-06
X$26 \$101 \$101 vdd vdd sg13_hv_pmos w=1e-06 l=8e-06
X$27 \$102 \$102 vdd vdd sg13_hv_pmos w=1e-06 l=8e-06
X$28 ng \$101 vdd vdd sg13_hv_pmos w=1e-06 l=8e-06
X$29 \$103 \$102 vdd vdd sg13_hv_pmos w=1e-06 l=8e-06
X$30 \$103 \$103 vss sub! sg13_hv_nmos w=1e-06 l=8e-06
X$31 ng \$103 vss sub! sg13_hv_nmos w=1e-06 l=8e-06
X$32 ng vss cap_cmim w=2.5e-05 l=2.5e-05 m=1
X$33 pf vss vp vdd sg13_hv_pmos w=3e-07 l=5e-05
X$34 pf vdd cap_cmim w=2.8e-05 l=2.8e-05 m=1
X$35 vdd su ng sub! sg13_hv_nmos w=1e-06 l=1e-06
X$36 su ng vss sub! sg13_hv_nmos w=4e-06 l=4e-06
X$37 su vdd cap_cmim w=2e-05 l=2e-05 m=1
X$38 \$104 ng vss sub! sg13_hv_nmos w=1e-06 l=1e-06
X$39 \$104 \$104 vdd vdd sg13_hv_pmos w=3e-07 l=4e-06
X$40 \$105 \$104 vdd vdd sg13_hv_pmos w=3e-07 l=1e-06
X$41 \$106 clk \$105 vdd sg13_hv_pmos w=3e-07 l=4e-07
X$42 \$106 clk vss sub! sg13_hv_nmos w=3e-07 l=4.5e-07
X$43 \$107 \$104 vdd vdd sg13_hv_pmos w=3e-07 l=1e-06
X$44 \$108 clk \$107 vdd sg13_hv_pmos w=3e-07 l=4e-07
X$45 phi1 phi2 \$108 vdd sg13_hv_pmos w=3e-07 l=4e-07
X$46 \$108 phi2 vss sub! sg13_hv_nmos w=3e-07 l=4.5e-07
X$47 phi1 clk vss sub! sg13_hv_nmos w=3e-07 l=4.5e-07
X$48 phi1 phi2 vss sub! sg13_hv_nmos w=3e-07 l=4.5e-07
X$49 \$109 \$104 vdd vdd sg13_hv_pmos w=3e-07 l=1e-06
X$50 \$110 \$106 \$109 vdd sg13_hv_pmos w=3e-07 l=4e-07
X$51 phi2 phi1 \$110 vdd sg13_hv_pmos w=3e-07 l=4e-07
X$52 \$110 phi1 vss sub! sg13_hv_nmos w=3e-07 l=4.5e-07
X$53 phi2 \$106 vss sub! sg13_hv_nmos w=3e-07 l=4.5e-07
X$54 phi2 phi1 vss sub! sg13_hv_nmos w=3e-07 l=4.5e-07
X$55 phi1b phi1 vdd vdd sg13_hv_pmos w=3e-07 l=4e-07
X$56 phi1b phi1 \$111 sub! sg13_hv_nmos w=3e-07 l=4.5e-07
X$57 \$111 ng vss sub! sg13_hv_nmos w=2e-06 l=1e-06
X$58 phi2b phi2 vdd vdd sg13_hv_pmos w=3e-07 l=4e-07
X$59 phi2b phi2 \$112 sub! sg13_hv_nmos w=3e-07 l=4.5e-07
X$60 \$112 ng vss sub! sg13_hv_nmos w=2e-06 l=1e-06
.ENDS ptat_ref_kpex

.subckt ptat_ref vdd vss iref clk
Xext vdd vss iref clk vc ng vp nd2 pf vr su phi1 phi1b phi2 phi2b vss ptat_ref_kpex
.ends ptat_ref
