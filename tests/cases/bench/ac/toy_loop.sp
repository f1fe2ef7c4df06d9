* Self-written test input: a one-pole loop whose gain is known in closed
* form, broken the way ifnano.bench_ac breaks ptat_ref's (vi from ngo to
* ng, ii into ngo). gf draws gm*v(ng) out of ngo; the loads sit on both
* sides of the break: R1 and C1 on ng, C2 on ngo. Closed, the node sees
* gm*v + (1/R1 + s(C1 + C2))*v = 0, so
*     T(s) = gm*R1 / (1 + s*R1*(C1 + C2)),  gm = 1 mS, R1 = 1 MOhm,
*     C1 = 1 nF, C2 = 2 nF:  T(0) = 1000 (60 dB), pole 53.05 Hz.
* A break that lost C2's or C1's share, or a current read with the wrong
* sign, gives another T.
gf ngo 0 ng 0 1m
r1 ng 0 1meg
c1 ng 0 1n
c2 ngo 0 2n
vi ng ngo dc 0 ac 1
ii 0 ngo dc 0 ac 0
