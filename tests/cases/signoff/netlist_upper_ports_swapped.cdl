* Deliberate test bug, the gates must fail it: a damaged copy of the LVS netlist: upper-cased, and ports PHI1 and PHI1B swapped on the .SUBCKT line.
* PTAT_CORE: LVS NETLIST WRITTEN BY IFNANO.PTAT_CORE
.SUBCKT PTAT_CORE VDD VSS IREF PHI1B PHI1 PHI2 PHI2B
M1 NG NG VSS VSS SG13_HV_NMOS W=4U L=4U NG=1 M=1
M2 PG NG VR VSS SG13_HV_NMOS W=32U L=4U NG=8 M=1
M3 NG PG VDD VDD SG13_HV_PMOS W=5U L=10U NG=1 M=1
M4 PG PG VDD VDD SG13_HV_PMOS W=5U L=10U NG=1 M=1
M5 IREF PG VDD VDD SG13_HV_PMOS W=5U L=10U NG=1 M=1
M6 VR PHI1 VC VSS SG13_HV_NMOS W=0.5U L=0.5U NG=1 M=1
M7 VR PHI1B VC VDD SG13_HV_PMOS W=1U L=0.5U NG=1 M=1
M8 VC PHI2 VSS VSS SG13_HV_NMOS W=0.5U L=0.5U NG=1 M=1
M9 VC PHI2B VSS VDD SG13_HV_PMOS W=1U L=0.5U NG=1 M=1
C1 VC VSS CAP_CMIM W=24.84U L=24.84U M=1
CA VR VSS CAP_CMIM W=24.84U L=24.84U M=5
.ENDS
