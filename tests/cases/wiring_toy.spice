* two cells, each with wiring; an "rc" style net in pieces
.subckt other a b
C0 a b 9p
.ends other
.subckt toy g2 nin x vss
X0 x g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
C0 g2 vss 100f
C1 g2__n4 x 0.05p
Cw2 g2__n1 g2__n2 7f
C3 nin vss 2.5e-13
C4 nin g2__n3 20f
R0 g2 g2__n1 10
.ends toy
