* Deliberate test bug, the gates must fail it: a damaged copy of the LVS netlist: upper-cased, and ports IREF and CLK swapped on the .SUBCKT line.
* PTAT_REF: LVS NETLIST WRITTEN BY IFNANO.PTAT_REF
.SUBCKT PTAT_REF VDD VSS CLK IREF
M1 VP NG VSS VSS SG13_HV_NMOS W=4U L=4U NG=1 M=1
M2 ND2 NG VR VSS SG13_HV_NMOS W=32U L=4U NG=8 M=1
M3 VP VP VDD VDD SG13_HV_PMOS W=5U L=10U NG=1 M=1
M4 ND2 ND2 VDD VDD SG13_HV_PMOS W=5U L=10U NG=1 M=1
M5 IREF PF VDD VDD SG13_HV_PMOS W=5U L=10U NG=1 M=1
M6 VR PHI1 VC VSS SG13_HV_NMOS W=0.3U L=0.45U NG=1 M=1
M7 VR PHI1B VC VDD SG13_HV_PMOS W=0.3U L=0.4U NG=1 M=1
M8 VC PHI2 VSS VSS SG13_HV_NMOS W=0.3U L=0.45U NG=1 M=1
M9 VC PHI2B VSS VDD SG13_HV_PMOS W=0.3U L=0.4U NG=1 M=1
C1 VC VSS CAP_CMIM W=24.84U L=24.84U M=1
CA VR VSS CAP_CMIM W=24.84U L=24.84U M=5
MT TAIL NG VSS VSS SG13_HV_NMOS W=1U L=4U NG=1 M=1
MI1 A1 VP TAIL VSS SG13_HV_NMOS W=2U L=4U NG=1 M=1
MI2 A2 ND2 TAIL VSS SG13_HV_NMOS W=2U L=4U NG=1 M=1
ML1 A1 A1 VDD VDD SG13_HV_PMOS W=1U L=8U NG=1 M=1
ML2 A2 A2 VDD VDD SG13_HV_PMOS W=1U L=8U NG=1 M=1
ML3 NG A1 VDD VDD SG13_HV_PMOS W=1U L=8U NG=1 M=1
ML4 B A2 VDD VDD SG13_HV_PMOS W=1U L=8U NG=1 M=1
MN1 B B VSS VSS SG13_HV_NMOS W=1U L=8U NG=1 M=1
MN2 NG B VSS VSS SG13_HV_NMOS W=1U L=8U NG=1 M=1
CG NG VSS CAP_CMIM W=25U L=25U M=1
MR PF VSS VP VDD SG13_HV_PMOS W=0.3U L=50U NG=1 M=1
CF PF VDD CAP_CMIM W=28U L=28U M=1
M10 VDD SU NG VSS SG13_HV_NMOS W=1U L=1U NG=1 M=1
M11 SU NG VSS VSS SG13_HV_NMOS W=4U L=4U NG=1 M=1
CS SU VDD CAP_CMIM W=20U L=20U M=1
MKBN KBP NG VSS VSS SG13_HV_NMOS W=1U L=1U NG=1 M=1
MKBP KBP KBP VDD VDD SG13_HV_PMOS W=0.3U L=4U NG=1 M=1
MK0S K0A KBP VDD VDD SG13_HV_PMOS W=0.3U L=1U NG=1 M=1
MK0P CKB CLK K0A VDD SG13_HV_PMOS W=0.3U L=0.4U NG=1 M=1
MK0N CKB CLK VSS VSS SG13_HV_NMOS W=0.3U L=0.45U NG=1 M=1
MK1S K1A KBP VDD VDD SG13_HV_PMOS W=0.3U L=1U NG=1 M=1
MK1PA K1B CLK K1A VDD SG13_HV_PMOS W=0.3U L=0.4U NG=1 M=1
MK1PB PHI1 PHI2 K1B VDD SG13_HV_PMOS W=0.3U L=0.4U NG=1 M=1
MK1D K1B PHI2 VSS VSS SG13_HV_NMOS W=0.3U L=0.45U NG=1 M=1
MK1NA PHI1 CLK VSS VSS SG13_HV_NMOS W=0.3U L=0.45U NG=1 M=1
MK1NB PHI1 PHI2 VSS VSS SG13_HV_NMOS W=0.3U L=0.45U NG=1 M=1
MK2S K2A KBP VDD VDD SG13_HV_PMOS W=0.3U L=1U NG=1 M=1
MK2PA K2B CKB K2A VDD SG13_HV_PMOS W=0.3U L=0.4U NG=1 M=1
MK2PB PHI2 PHI1 K2B VDD SG13_HV_PMOS W=0.3U L=0.4U NG=1 M=1
MK2D K2B PHI1 VSS VSS SG13_HV_NMOS W=0.3U L=0.45U NG=1 M=1
MK2NA PHI2 CKB VSS VSS SG13_HV_NMOS W=0.3U L=0.45U NG=1 M=1
MK2NB PHI2 PHI1 VSS VSS SG13_HV_NMOS W=0.3U L=0.45U NG=1 M=1
MK3P PHI1B PHI1 VDD VDD SG13_HV_PMOS W=0.3U L=0.4U NG=1 M=1
MK3N PHI1B PHI1 K3A VSS SG13_HV_NMOS W=0.3U L=0.45U NG=1 M=1
MK3S K3A NG VSS VSS SG13_HV_NMOS W=2U L=1U NG=1 M=1
MK4P PHI2B PHI2 VDD VDD SG13_HV_PMOS W=0.3U L=0.4U NG=1 M=1
MK4N PHI2B PHI2 K4A VSS SG13_HV_NMOS W=0.3U L=0.45U NG=1 M=1
MK4S K4A NG VSS VSS SG13_HV_NMOS W=2U L=1U NG=1 M=1
.ENDS
