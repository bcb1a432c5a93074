* a block with two diode cards, a MOS and a capacitor
.subckt toy pad inner vdd vss
X0 pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=25 pj=52
X1 vss pad sky130_fd_pr__diode_pw2nd_05v5 area=25 pj=52
X2 inner vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
C0 pad vss 1e-14
.ends toy
