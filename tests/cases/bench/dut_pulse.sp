* Self-written stand-in for the cell: a test input, not a block (ideal
* sources and kit MOS whose currents ideal sources force), so that the
* independent run's figures are known in closed form. Ports: the cell's
* four (a flat view); the nets the bench's .ic names exist.
.subckt ptat_ref vdd vss iref clk
* "M5": 5 nA from vdd with a sine of 0.1 nA peak-to-peak at the 100 kHz
* clock frequency, forced through a PMOS into iref: M5's ids is 0.1 nA p-p
* over every period
i5 vdd s5 SIN(5n 0.05n 100k)
xm5 iref vss s5 s5 sg13_hv_pmos w=1u l=1u ng=1 m=1
* a +0.5 nA pulse every other period (the even ones: 0-10 us, 20-30 us,
* ...), 2.2 us wide at half height, straight into iref: an even period
* averages 5.11 nA, an odd one 5 nA, so that a window off by one period
* moves the figure; M5's ids does not see it
i2 vss iref PULSE(0 0.5n 3u 0.2u 0.2u 2u 20u)
* the rest of the 15 nA drawn from the supply
i4 vdd vss DC 10n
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
