* 4:1 steering mux with park dummies

.subckt steering_mux iin0 iin1 iin2 iin3 nin sel_h0 sel_h1 sel_h2 sel_h3 selb_h0 selb_h1 selb_h2 selb_h3 vss

* channel switches to N1
xpass0 iin0 sel_h0 nin vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 ad=18 as=18 pd=61.2 ps=61.2 ; W/L 30, under 50 mV at 50 uA at ss_cold
xpass1 iin1 sel_h1 nin vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 ad=18 as=18 pd=61.2 ps=61.2 ; W/L 30
xpass2 iin2 sel_h2 nin vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 ad=18 as=18 pd=61.2 ps=61.2 ; W/L 30
xpass3 iin3 sel_h3 nin vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 ad=18 as=18 pd=61.2 ps=61.2 ; W/L 30

* park switches, the same drop as the pass path
xpark0 iin0 selb_h0 park0 vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 ad=18 as=18 pd=61.2 ps=61.2 ; matches the pass switch
xpark1 iin1 selb_h1 park1 vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 ad=18 as=18 pd=61.2 ps=61.2 ; matches the pass switch
xpark2 iin2 selb_h2 park2 vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 ad=18 as=18 pd=61.2 ps=61.2 ; matches the pass switch
xpark3 iin3 selb_h3 park3 vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 ad=18 as=18 pd=61.2 ps=61.2 ; matches the pass switch

* park dummies
xdummy0 park0 park0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=38 l=7 nf=2 ad=11.4 as=22.8 pd=39.2 ps=78.4 ; N1's W/L at a quarter of its area, so the pin barely moves
xdummy1 park1 park1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=38 l=7 nf=2 ad=11.4 as=22.8 pd=39.2 ps=78.4 ; as dummy 0
xdummy2 park2 park2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=38 l=7 nf=2 ad=11.4 as=22.8 pd=39.2 ps=78.4 ; as dummy 0
xdummy3 park3 park3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=38 l=7 nf=2 ad=11.4 as=22.8 pd=39.2 ps=78.4 ; as dummy 0

cwire_nin nin vss 50f
.ends steering_mux
