* DRCCM core, gain of ten by unit count
* Junctions are those of the drawn core: 0.29 um strips, shared strips split between fingers.

.subckt drccm_core nin g2 x out reg g4 vdd vss

* input diode, unit at the centre of the array
xn1 nin nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=11.02 as=16.53 pd=77.16 ps=115.74 ; W/L 5.4 keeps V_GS1 near 1.26 V at 50 uA at ss_cold, 1064 um2 for 0.32% gain sigma

* output mirror, ten separate units so each draws its own mismatch
xn2a x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=11.02 as=16.53 pd=77.16 ps=115.74 ; unit copy of N1
xn2b x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=11.02 as=16.53 pd=77.16 ps=115.74 ; unit copy of N1
xn2c x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=11.02 as=16.53 pd=77.16 ps=115.74 ; unit copy of N1
xn2d x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=11.02 as=16.53 pd=77.16 ps=115.74 ; unit copy of N1
xn2e x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=11.02 as=16.53 pd=77.16 ps=115.74 ; unit copy of N1
xn2f x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=11.02 as=16.53 pd=77.16 ps=115.74 ; unit copy of N1
xn2g x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=11.02 as=16.53 pd=77.16 ps=115.74 ; unit copy of N1
xn2h x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=11.02 as=16.53 pd=77.16 ps=115.74 ; unit copy of N1
xn2i x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=11.02 as=16.53 pd=77.16 ps=115.74 ; unit copy of N1
xn2j x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=11.02 as=16.53 pd=77.16 ps=115.74 ; unit copy of N1

* bias branch, Iin/4 mirrored from g2
xn5 bias g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19 l=14 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58 ; quarter unit, same density as N1
xp1 bias bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 ; W/L 30, diode of the 1:1 bias mirror
xp2 reg bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=4 ad=8.7 as=8.7 pd=61.16 ps=61.16 ; W/L 30, under 0.2 V across it at ss_cold

* drain detector and cascode
xn3 reg x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19 l=14 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58 ; quarter unit at N1 density, so x sits at V_GS1
xn4 out g4 x vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=16 ad=58 as=65.25 pd=404.64 ps=455.22 ; W/L 400, about 0.1 V overdrive at 500 uA

.ends drccm_core
