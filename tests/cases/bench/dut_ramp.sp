* Self-written stand-in for the core: a test input, not a block (ideal
* sources only), so that the independent run's figures are known in closed
* form. Ports: the cell's seven (a flat view); the nets the bench's .ic names exist.
.subckt ptat_core vdd vss iref phi1 phi1b phi2 phi2b
* 5 nA pushed into iref plus a ramp from 0 at t = 0 to 0.02 nA at 1.5 ms:
* the average over a window is 5 nA + 0.02 nA x (its middle / 1.5 ms), so
* that each window of the run has its own value
i0 vss iref DC 5n
i1 vss iref PWL(0 0 1.5m 0.02n)
* 15 nA drawn from the supply
i4 vdd vss DC 15n
rng ng vss 1g
rpg pg vss 1g
rvr vr vss 1g
rvc vc vss 1g
rvp vp vss 1g
rnd2 nd2 vss 1g
rpf pf vss 1g
rsu su vss 1g
r1 phi1 vss 1g
r2 phi1b vss 1g
r3 phi2 vss 1g
r4 phi2b vss 1g
.ends
