* precharge: gate-line switch and PMOS voltage copier

.subckt precharge nin g2 pre_h preb_h vdd vss

* gate-line switch
xjoin nin preb_h g2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; minimum size, so its charge and leakage stay far below one 200 nA step of nin

* copier bias
xoff biasp pre_h vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; holds the mirror off while pre_h is low
xbias biasp biasp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=1 ad=6 as=6 pd=21.2 ps=21.2 ; W/L 2.5 keeps the tail out of triode at 3.0 V
rbias biasp rtop vss sky130_fd_pr__res_xhigh_po w=0.35 l=90 ; about 600 kohm, 2 uA at 3.0 V and 6 uA at 5.5 V
xenable rtop pre_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; drops a few mV at the bias current
xtail tail biasp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=2 ad=6 as=12 pd=21.2 ps=42.4 ; twice the bias branch, for slew into 20 pF

* input pair in one well tied to the tail
xplus mirror nin tail tail sky130_fd_pr__pfet_g5v0d10v5 w=120 l=10 nf=12 ad=36 as=42 pd=127.2 ps=148.4 ; 1200 um2 for about 0.35 mV of threshold sigma
xminus g2 g2 tail tail sky130_fd_pr__pfet_g5v0d10v5 w=120 l=10 nf=12 ad=36 as=42 pd=127.2 ps=148.4 ; same as xplus

* load mirror
xdiode mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=2 ad=6 as=12 pd=21.2 ps=42.4 ; 400 um2 at low gm/Id, so its mismatch adds little to the offset
xsink g2 mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=2 ad=6 as=12 pd=21.2 ps=42.4 ; same as xdiode
xclear mirror preb_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; holds xsink off while pre_h is low

* estimated wires
cwire_tail tail vss 40f
cwire_mirror mirror vss 30f
cwire_biasp biasp vss 30f
cwire_rtop rtop vss 10f

.ends precharge
