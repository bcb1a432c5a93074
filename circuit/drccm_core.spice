* DRCCM core, gain of ten or a hundred by a count of identical instances
* Every mirror device is the same instance, W 7.6 um, L 14 um, two fingers of 3.8 um on one drain strip,
* because the kit's models shift a device at a corner by its instance width: a ratio of unequal
* instances moves by percents at the corners. Junctions are one drain strip and two half source
* strips of 0.29 um per instance, as drawn.

.subckt drccm_core nin g2 x out reg g4 range_h rangeb_h vdd vss

* input diode: N1a alone in the low range (gain 100), N1a and N1b together in the high range (gain 10)
xn1a nin nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; N1a, centre pair of N1's unit; with N1b, W/L 5.4 keeps V_GS1 near 1.26 V at 50 uA at ss_cold
xn1b0 nin g1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; N1b, drain on nin, gate switched by range
xn1b1 nin g1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; N1b, drain on nin, gate switched by range
xn1b2 nin g1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; N1b, drain on nin, gate switched by range
xn1b3 nin g1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; N1b, drain on nin, gate switched by range
xn1b4 nin g1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; N1b, drain on nin, gate switched by range
xn1b5 nin g1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; N1b, drain on nin, gate switched by range
xn1b6 nin g1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; N1b, drain on nin, gate switched by range
xn1b7 nin g1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; N1b, drain on nin, gate switched by range
xn1b8 nin g1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; N1b, drain on nin, gate switched by range

* N1b gate switch
* The gate is switched, not the drain, because a drain switch wide enough for 50 uA leaks from nin.
* At W 0.42 um, L 4 um the gate lagged nin at a channel switch at ss_cold, N1a alone took 50 uA,
* and the joining pin rose to 5 V.
xg1b_on nin rangeb_h g1b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; W/L 0.5, so N1b's gate follows nin within a channel switch at ss_cold and 3.0 V; leaks about 20 pA from nin when off at ff_hot
xg1b_off g1b range_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xg1b_on, on the same diffusion, holds N1b off in the low range

* output mirror, a hundred instances in ten units of ten, each drawing its own mismatch
xn2a0 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2a1 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2a2 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2a3 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2a4 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2a5 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2a6 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2a7 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2a8 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2a9 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2b0 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2b1 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2b2 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2b3 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2b4 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2b5 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2b6 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2b7 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2b8 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2b9 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2c0 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2c1 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2c2 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2c3 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2c4 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2c5 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2c6 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2c7 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2c8 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2c9 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2d0 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2d1 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2d2 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2d3 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2d4 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2d5 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2d6 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2d7 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2d8 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2d9 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2e0 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2e1 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2e2 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2e3 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2e4 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2e5 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2e6 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2e7 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2e8 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2e9 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2f0 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2f1 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2f2 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2f3 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2f4 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2f5 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2f6 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2f7 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2f8 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2f9 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2g0 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2g1 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2g2 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2g3 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2g4 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2g5 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2g6 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2g7 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2g8 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2g9 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2h0 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2h1 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2h2 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2h3 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2h4 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2h5 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2h6 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2h7 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2h8 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2h9 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2i0 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2i1 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2i2 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2i3 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2i4 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2i5 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2i6 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2i7 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2i8 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2i9 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2j0 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2j1 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2j2 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2j3 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2j4 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2j5 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2j6 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2j7 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2j8 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance
xn2j9 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; copy of an N1 instance

* bias branch, 0.3 Iin in the high range and 3 Iin in the low range, mirrored from g2
xn5_0 bias g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; three instances, so N3 below runs at N1's density in either range
xn5_1 bias g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; three instances, so N3 below runs at N1's density in either range
xn5_2 bias g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; three instances, so N3 below runs at N1's density in either range
xp1 bias bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 ; W/L 30, diode of the 1:1 bias mirror
xp2 reg bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=4 ad=8.7 as=8.7 pd=61.16 ps=61.16 ; W/L 30, under 0.2 V across it at ss_cold

* drain detector and cascode
xn3_0 reg x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; as N5, so x sits at V_GS1 at every input level
xn3_1 reg x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; as N5, so x sits at V_GS1 at every input level
xn3_2 reg x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; as N5, so x sits at V_GS1 at every input level
xn4 out g4 x vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=16 ad=58 as=65.25 pd=404.64 ps=455.22 ; W/L 400, about 0.1 V overdrive at 500 uA

.ends drccm_core
