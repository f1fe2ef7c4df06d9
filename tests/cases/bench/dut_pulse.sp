* Self-written stand-in for the core: a test input, not a block (ideal
* sources only), so that the bench's figures are known in closed form.
* Ports: the cell's seven (flat view, tests/test_bench.py standin()); the
* nets the bench's .ic names exist.
.subckt ptat_core vdd vss iref phi1 phi1b phi2 phi2b
* 5 nA pushed into iref, with a sine of 0.1 nA peak-to-peak at the 100 kHz
* clock frequency: ripple 2 % p-p in every period
i0 vss iref DC 5n
i1 vss iref SIN(0 0.05n 100k)
* a +0.5 nA pulse every other period (the even ones: 0-10 us, 20-30 us,
* ...), 2.2 us wide at half height: an even period averages 5.11 nA, an
* odd one 5 nA, so that a window off by one period moves the figure
i2 vss iref PULSE(0 0.5n 3u 0.2u 0.2u 2u 20u)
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
