* Four-channel current steering into nin, with each deselected input parked in its own dummy

.subckt steering_mux iin0 iin1 iin2 iin3 nin sel_h0 sel_h1 sel_h2 sel_h3 selb_h0 selb_h1 selb_h2 selb_h3 vss

* channel 0
xsel0 iin0 sel_h0 nin vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=2 ad=4.5 as=9 pd=16.2 ps=32.4 ; W/L 30, under 50 mV at 50 uA with 0.4 V overdrive at ss_cold
xpark0 iin0 selb_h0 park0 vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=2 ad=4.5 as=9 pd=16.2 ps=32.4 ; same drop as the nin path
xdummy0 park0 park0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=38 l=7 nf=2 ad=11.4 as=22.8 pd=39.2 ps=78.4 ; N1's W/L at a quarter of its area, same V_GS as N1

* channel 1
xsel1 iin1 sel_h1 nin vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=2 ad=4.5 as=9 pd=16.2 ps=32.4 ; as channel 0
xpark1 iin1 selb_h1 park1 vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=2 ad=4.5 as=9 pd=16.2 ps=32.4 ; as channel 0
xdummy1 park1 park1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=38 l=7 nf=2 ad=11.4 as=22.8 pd=39.2 ps=78.4 ; as channel 0

* channel 2
xsel2 iin2 sel_h2 nin vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=2 ad=4.5 as=9 pd=16.2 ps=32.4 ; as channel 0
xpark2 iin2 selb_h2 park2 vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=2 ad=4.5 as=9 pd=16.2 ps=32.4 ; as channel 0
xdummy2 park2 park2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=38 l=7 nf=2 ad=11.4 as=22.8 pd=39.2 ps=78.4 ; as channel 0

* channel 3
xsel3 iin3 sel_h3 nin vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=2 ad=4.5 as=9 pd=16.2 ps=32.4 ; as channel 0
xpark3 iin3 selb_h3 park3 vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=2 ad=4.5 as=9 pd=16.2 ps=32.4 ; as channel 0
xdummy3 park3 park3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=38 l=7 nf=2 ad=11.4 as=22.8 pd=39.2 ps=78.4 ; as channel 0

* estimated wire
cw_park0 park0 vss 5f
cw_park1 park1 vss 5f
cw_park2 park2 vss 5f
cw_park3 park3 vss 5f

.ends steering_mux
