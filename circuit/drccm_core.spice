* DRCCM core, gain of ten by unit count
* Junctions are estimated as 0.6 um of diffusion beyond the gate on each strip.

.subckt drccm_core nin g2 out reg g4 vdd vss

* input diode, unit at the centre of the array
xn1 nin nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=22.8 as=34.2 pd=79.2 ps=118.8 ; W/L 5.4 keeps V_GS1 near 1.26 V at 50 uA at ss_cold, 1064 um2 for 0.32% gain sigma

* output mirror, ten separate units so each draws its own mismatch
xn2a x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=22.8 as=34.2 pd=79.2 ps=118.8 ; unit copy of N1
xn2b x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=22.8 as=34.2 pd=79.2 ps=118.8 ; unit copy of N1
xn2c x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=22.8 as=34.2 pd=79.2 ps=118.8 ; unit copy of N1
xn2d x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=22.8 as=34.2 pd=79.2 ps=118.8 ; unit copy of N1
xn2e x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=22.8 as=34.2 pd=79.2 ps=118.8 ; unit copy of N1
xn2f x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=22.8 as=34.2 pd=79.2 ps=118.8 ; unit copy of N1
xn2g x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=22.8 as=34.2 pd=79.2 ps=118.8 ; unit copy of N1
xn2h x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=22.8 as=34.2 pd=79.2 ps=118.8 ; unit copy of N1
xn2i x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=22.8 as=34.2 pd=79.2 ps=118.8 ; unit copy of N1
xn2j x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=76 l=14 nf=4 ad=22.8 as=34.2 pd=79.2 ps=118.8 ; unit copy of N1

* bias branch, Iin/4 mirrored from g2
xn5 bias g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19 l=14 nf=1 ad=11.4 as=11.4 pd=39.2 ps=39.2 ; quarter unit, same density as N1
xp1 bias bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=2 ad=18 as=36 pd=61.2 ps=122.4 ; W/L 30, diode of the 1:1 bias mirror
xp2 reg bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=2 ad=18 as=36 pd=61.2 ps=122.4 ; W/L 30, under 0.2 V across it at ss_cold

* drain detector and cascode
xn3 reg x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19 l=14 nf=1 ad=11.4 as=11.4 pd=39.2 ps=39.2 ; quarter unit at N1 density, so x sits at V_GS1
xn4 out g4 x vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=8 ad=120 as=150 pd=409.6 ps=512 ; W/L 400, about 0.1 V overdrive at 500 uA

* estimated wires
cwire_nin nin vss 40f
cwire_g2 g2 vss 120f
cwire_x x vss 60f
cwire_reg reg vss 20f
cwire_bias bias vss 20f

.ends drccm_core
