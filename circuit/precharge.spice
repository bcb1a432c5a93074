* split gate line, switch and PMOS voltage copier

.subckt precharge nin g2 pre_h preb_h vdd vss

* gate-line switch, closed while pre_h is low
xjoin nin preb_h g2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; small, little charge to inject at the join, and a few kohm against 20 pF

* bias, only while pre_h is high
xbias_r tailg bias_r vss sky130_fd_pr__res_xhigh_po w=0.69 l=104 ; about 300 kohm, 6 uA at 3.0 V to 14 uA at 5.5 V
xbias_on bias_r pre_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; cuts the bias while pre_h is low
xbias_p tailg tailg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 ; mirror diode for the tail
xbias_off tailg pre_h vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; pulls the tail gate to vdd while pre_h is low

* copier, PMOS pair in a shared well with an NMOS mirror load
xtail tail tailg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 ; 1:1 with the bias diode
xin_p mirror nin tail tail sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 nf=2 ad=15 as=30 pd=51.2 ps=102.4 ; 1000 um2 for about 0.3 mV offset sigma
xin_n g2 g2 tail tail sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 nf=2 ad=15 as=30 pd=51.2 ps=102.4 ; matched to the other input, output fed back
xload_a mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=6 as=6 pd=21.2 ps=21.2 ; long, low gm to keep its offset share small
xload_b g2 mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=6 as=6 pd=21.2 ps=21.2 ; matched to the load diode
xrelease mirror preb_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; holds the load off while pre_h is low, so g2 is released

cwire_tail tail vss 20f
cwire_mirror mirror vss 20f
.ends precharge
