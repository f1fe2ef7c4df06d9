* Self-written stand-in for the cell: a test input, not a block (ideal
* sources and two kit MOS whose currents ideal sources force), so that the
* bench's figures are known in closed form. Ports: the cell's four (flat
* view, tests/test_bench.py standin()); the nets the bench's .ic names and
* the phases exist.
.subckt ptat_ref vdd vss iref clk
* "M5": 5 nA from vdd with a sine of 0.1 nA peak-to-peak at the 100 kHz
* clock frequency, forced through a PMOS into iref: its ids (the bench's
* ripple cross-check) and the output both carry it, ripple 2 % p-p in
* every period
i5 vdd s5 SIN(5n 0.05n 100k)
xm5 iref vss s5 s5 sg13_hv_pmos w=1u l=1u ng=1 m=1
* a +0.5 nA pulse then a -0.5 nA pulse of the same area, every other
* period (the even ones: 0-10 us, 20-30 us, ...), straight into iref:
* every period's average stays 5 nA, but a peak-to-peak taken over two
* periods sees them
i2 vss iref PULSE(0 0.5n 3u 0.2u 0.2u 2u 20u)
i3 iref vss PULSE(0 0.5n 5.4u 0.2u 0.2u 2u 20u)
* "MK3P", a clock-driver device on the supply: 10 nA from vdd forced
* through a PMOS to vss. IDD = 5 + 10 = 15 nA, all of it in the two paths
i6 vdd s6 DC 10n
xmk3p vss vss s6 s6 sg13_hv_pmos w=1u l=1u ng=1 m=1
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
