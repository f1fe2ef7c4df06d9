* Self-written stand-in for the cell: a test input, not a block (ideal
* sources and a kit MOS whose current an ideal source forces), so that the
* independent run's figures are known in closed form. Ports: the cell's
* four (a flat view); the nets the bench's .ic names exist.
.subckt ptat_ref vdd vss iref clk
* "M5": 5 nA from vdd plus a ramp from 0 at t = 0 to 0.02 nA at 0.4 ms,
* forced through a PMOS into iref: the average over a window is 5 nA +
* 0.02 nA x (its middle / 0.4 ms), so that each window of the run has its
* own value
i5 vdd s5 PWL(0 5n 0.4m 5.02n)
xm5 iref vss s5 s5 sg13_hv_pmos w=1u l=1u ng=1 m=1
* the rest of the 15 nA drawn from the supply at the end of the run
i4 vdd vss DC 9.98n
* the nets the bench's .ic names, each held by 1 GOhm to vss, and the four
* phases as copies of the input clock (phi1 = phi2b = clk, phi1b = phi2 =
* VDD - clk): the bench writes them to its wave file
rng ng vss 1g
rvr vr vss 1g
rvc vc vss 1g
rvp vp vss 1g
rnd2 nd2 vss 1g
rpf pf vss 1g
rsu su vss 1g
ephi1 phi1 vss clk vss 1
ephi2b phi2b vss clk vss 1
ephi1b phi1b vss vdd clk 1
ephi2 phi2 vss vdd clk 1
.ends
