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
* 0.5 mA/um at a 5 V gate would need 2600 um, the stronger drive near 7 V lets 2400 um do: 48 fingers of 50 um
* One instance a drawn finger, as Magic extracts them: the kit's card gives each instance one fixed body
* network (rbodymod=1, 50 ohm a branch), so a 16-finger instance sent a negative strike's junction current
* through one finger's body resistance and read 5.69 V where the drawn fingers read 1.70 V at tt.
* Junctions as drawn, 0.29 um strips: 348 um2 of drain and 391.5 um2 of source over the 48 fingers.
xclamp_00 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; one finger of the 2400 um clamp
xclamp_01 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_02 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_03 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_04 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_05 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_06 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_07 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_08 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_09 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_10 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_11 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_12 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_13 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_14 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_15 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_16 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_17 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_18 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_19 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_20 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_21 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_22 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_23 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_24 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_25 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_26 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_27 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_28 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_29 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_30 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_31 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_32 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_33 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_34 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_35 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_36 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_37 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_38 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_39 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_40 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_41 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_42 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_43 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_44 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_45 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_46 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00
xclamp_47 vdd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=7.25 as=8.16 pd=50.29 ps=56.58 ; as xclamp_00

.ends supply_clamp
