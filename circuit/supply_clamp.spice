* RC-triggered supply clamp

.subckt supply_clamp vdd vss

* trigger, RC near 1 us
xtrigger_r vdd rc vss sky130_fd_pr__res_xhigh_po w=0.69 l=172 ; about 500 kohm, so a 20 us ramp lags under 0.3 V
xtrigger_c rc vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; about 2 pF

* three inverters
xinv1_p d1 rc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; small, the trigger node sees little load
xinv1_n d1 rc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; strong enough to hold d1 low at rest
xinv2_p d2 d1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2 ; taper toward the last stage
xinv2_n d2 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 ; taper toward the last stage
xinv3_p gate d2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=60 as=72 pd=212 ps=254.4 ; turns about 1.2 nF-um of clamp gate on within nanoseconds
xinv3_n gate d2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=12 as=24 pd=41.2 ps=82.4 ; holds the clamp off at rest

* clamp, 1.3 A near 7 V
* 0.5 mA/um at a 5 V gate would need 2600 um, the stronger drive near 7 V lets 2400 um do
xclamp_a vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=16 ad=116 as=130.5 pd=804.6 ps=905.2 ; 2400 um in three parts, the kit's cards stop at 1010 um; junctions as drawn, 0.29 um strips
xclamp_b vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=16 ad=116 as=130.5 pd=804.6 ps=905.2 ; see part a
xclamp_c vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=16 ad=116 as=130.5 pd=804.6 ps=905.2 ; see part a

.ends supply_clamp
