* Deliberate test bug, the gates must fail it: a damaged copy of the LVS netlist: M2 ng=9 (one finger more than the layout's 8), w kept.
* ptat_ref: LVS netlist written by ifnano.ptat_ref
.SUBCKT ptat_ref vdd vss iref clk
M1 vp ng vss vss sg13_hv_nmos w=4u l=4u ng=1 m=1
M2 nd2 ng vr vss sg13_hv_nmos w=32u l=4u ng=9 m=1
M3 vp vp vdd vdd sg13_hv_pmos w=5u l=10u ng=1 m=1
M4 nd2 nd2 vdd vdd sg13_hv_pmos w=5u l=10u ng=1 m=1
M5 iref pf vdd vdd sg13_hv_pmos w=5u l=10u ng=1 m=1
M6 vr phi1 vc vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
M7 vr phi1b vc vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
M8 vc phi2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
M9 vc phi2b vss vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
C1 vc vss cap_cmim w=24.84u l=24.84u m=1
CA vr vss cap_cmim w=24.84u l=24.84u m=5
MT tail ng vss vss sg13_hv_nmos w=1u l=4u ng=1 m=1
MI1 a1 vp tail vss sg13_hv_nmos w=2u l=4u ng=1 m=1
MI2 a2 nd2 tail vss sg13_hv_nmos w=2u l=4u ng=1 m=1
ML1 a1 a1 vdd vdd sg13_hv_pmos w=1u l=8u ng=1 m=1
ML2 a2 a2 vdd vdd sg13_hv_pmos w=1u l=8u ng=1 m=1
ML3 ng a1 vdd vdd sg13_hv_pmos w=1u l=8u ng=1 m=1
ML4 b a2 vdd vdd sg13_hv_pmos w=1u l=8u ng=1 m=1
MN1 b b vss vss sg13_hv_nmos w=1u l=8u ng=1 m=1
MN2 ng b vss vss sg13_hv_nmos w=1u l=8u ng=1 m=1
CG ng vss cap_cmim w=25u l=25u m=1
MR pf vss vp vdd sg13_hv_pmos w=0.3u l=50u ng=1 m=1
CF pf vdd cap_cmim w=28u l=28u m=1
M10 vdd su ng vss sg13_hv_nmos w=1u l=1u ng=1 m=1
M11 su ng vss vss sg13_hv_nmos w=4u l=4u ng=1 m=1
CS su vdd cap_cmim w=20u l=20u m=1
MKBN kbp ng vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
MKBP kbp kbp vdd vdd sg13_hv_pmos w=0.3u l=4u ng=1 m=1
MK0S k0a kbp vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 m=1
MK0P ckb clk k0a vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MK0N ckb clk vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MK1S k1a kbp vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 m=1
MK1PA k1b clk k1a vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MK1PB phi1 phi2 k1b vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MK1D k1b phi2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MK1NA phi1 clk vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MK1NB phi1 phi2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MK2S k2a kbp vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 m=1
MK2PA k2b ckb k2a vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MK2PB phi2 phi1 k2b vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MK2D k2b phi1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MK2NA phi2 ckb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MK2NB phi2 phi1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MK3P phi1b phi1 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MK3N phi1b phi1 k3a vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MK3S k3a ng vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
MK4P phi2b phi2 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MK4N phi2b phi2 k4a vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MK4S k4a ng vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
.ENDS
