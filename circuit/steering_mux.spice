* Four-channel current steering into nin through guarded switches, each deselected input parked in its own dummy

.subckt steering_mux iin0 iin1 iin2 iin3 nin copy sel_h0 sel_h1 sel_h2 sel_h3 selb_h0 selb_h1 selb_h2 selb_h3 en_h vdd vss

* channel 0
* Junctions assume one row of diffusion a channel (park, park middle, pin, select middle, nin), the nin
* strip shared by two channels, so every node of the selected path has a single strip. Its junction
* leakage comes straight out of the input current. The block is not drawn yet.
xsel_a0 iin0 sel_h0 sel_mid0 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; W/L 40, the pair drops 40 mV at 50 uA at ss_hot_lv (mux_switch bench)
xsel_b0 sel_mid0 sel_h0 nin vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; as xsel_a0
xguard_sel0 sel_mid0 selb_h0 guard vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak on purpose, holds nanoamperes within microvolts and keeps the switching kick off the copier
xpark_a0 iin0 selb_h0 park_mid0 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; same drop as the select path, so the pin keeps its level when parked
xpark_b0 park_mid0 selb_h0 park0 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=2.9 as=5.8 pd=20.29 ps=40.58 ; as xpark_a0
xguard_park0 park_mid0 sel_h0 guard vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xguard_sel0
xdummy0 park0 park0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=38 l=7 nf=2 ad=11.4 as=22.8 pd=39.2 ps=78.4 ; N1's W/L at a quarter of its area, same V_GS as N1

* channel 1
xsel_a1 iin1 sel_h1 sel_mid1 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; as channel 0
xsel_b1 sel_mid1 sel_h1 nin vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; as channel 0
xguard_sel1 sel_mid1 selb_h1 guard vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as channel 0
xpark_a1 iin1 selb_h1 park_mid1 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; as channel 0
xpark_b1 park_mid1 selb_h1 park1 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=2.9 as=5.8 pd=20.29 ps=40.58 ; as channel 0
xguard_park1 park_mid1 sel_h1 guard vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as channel 0
xdummy1 park1 park1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=38 l=7 nf=2 ad=11.4 as=22.8 pd=39.2 ps=78.4 ; as channel 0

* channel 2
xsel_a2 iin2 sel_h2 sel_mid2 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; as channel 0
xsel_b2 sel_mid2 sel_h2 nin vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; as channel 0
xguard_sel2 sel_mid2 selb_h2 guard vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as channel 0
xpark_a2 iin2 selb_h2 park_mid2 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; as channel 0
xpark_b2 park_mid2 selb_h2 park2 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=2.9 as=5.8 pd=20.29 ps=40.58 ; as channel 0
xguard_park2 park_mid2 sel_h2 guard vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as channel 0
xdummy2 park2 park2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=38 l=7 nf=2 ad=11.4 as=22.8 pd=39.2 ps=78.4 ; as channel 0

* channel 3
xsel_a3 iin3 sel_h3 sel_mid3 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; as channel 0
xsel_b3 sel_mid3 sel_h3 nin vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; as channel 0
xguard_sel3 sel_mid3 selb_h3 guard vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as channel 0
xpark_a3 iin3 selb_h3 park_mid3 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; as channel 0
xpark_b3 park_mid3 selb_h3 park3 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=2.9 as=5.8 pd=20.29 ps=40.58 ; as channel 0
xguard_park3 park_mid3 sel_h3 guard vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as channel 0
xdummy3 park3 park3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=38 l=7 nf=2 ad=11.4 as=22.8 pd=39.2 ps=78.4 ; as channel 0

* guard line from the copier
* The middle node of each open path is held at the copier's copy of nin, so the inner switch has almost
* nothing across it and cannot leak by barrier lowering. The copier follows nin only while it is
* biased, so the line is let go when the port is off.
xguard_en copy en_h guard vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; carries the guards' few nanoamperes

* junction balance
* The n+ junctions on nin and on the selected path take a few tenths of a nanoampere out of the input
* at 125 C, and the junctions on x (N2 drains, N4 sources) add about 0.2 nA at the input over the
* gain. The reverse current of this p+ junction to vdd cancels most of it. It hardly depends on the
* voltage across it, so it holds from 3.0 V to 5.5 V. Its edge follows the switches' width, since
* most of what it cancels is theirs: with W 20 um switches and 6.6 um of edge the input loss reads
* 0.141 nA and 0.294 nA in the two ranges at ff_hot on the plain card, with the pad path drawn
* (gain and gain100 benches).
* The card's own 600 pohm series resistance is below what double precision resolves across its
* junction, so it left nanoamperes of false current in nin. rs_int=0 takes it out, as the kit's
* _esd cards do for the same diode.
xbalance nin vdd sky130_fd_pr__diode_pd2nw_05v5 area=2.3625 perim=6.6 rs_int=0 ; 1.05 x 2.25 um, about 49 pA per um of edge at 125 C

* estimated wire
cw_park0 park0 vss 5f
cw_park1 park1 vss 5f
cw_park2 park2 vss 5f
cw_park3 park3 vss 5f
cw_guard guard vss 10f

.ends steering_mux
