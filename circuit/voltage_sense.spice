* Voltage-sense path from vsen to the pad's inner node, with its interlock against the pad switch

.subckt voltage_sense inner vsen en_hb vsense_h vsense_hb switch_on vdd vss

* series resistor and gate
* The resistor moved from w 1, l 73 to the drawable width 0.69 um at the same resistance: 24,092 ohm
* before and 24,093 ohm after (one operating point at 1 V on the kit's tt models, ngspice -b).
xseries inner mid vss sky130_fd_pr__res_high_po w=0.69 l=50.04 ; about 24 kohm, still 20 kohm at the low sheet corner, so a tester forcing 5.5 V pushes under 0.3 mA into vsen
xgate_n mid gate_n vsen vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; L 1 holds the off leakage across 5.5 V near 0.1 nA at ff_hot
xgate_p mid gate_p vsen vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; carries vsen near vdd, where the NMOS has no overdrive

* interlock
* Each side waits for the other's gate to fall before it turns on. The shifters' slow falling
* edge (10 to 20 ns) would otherwise close the gate while the pad switch is still on.
xon_p1 on_a en_hb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=3.6 as=3.6 pd=13.2 ps=13.2 ; three in series drive the pad switch's gate
xon_p2 on_b vsense_h on_a vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=3.6 as=3.6 pd=13.2 ps=13.2 ; as xon_p1
xon_p3 switch_on gate_n on_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=3.6 as=3.6 pd=13.2 ps=13.2 ; as xon_p1
xon_n1 switch_on en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; opens the pad switch within a few ns
xon_n2 switch_on vsense_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; as xon_n1, on vsense_h's fast rising edge
xon_n3 switch_on gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; as xon_n1

xgn_p1 gn_a vsense_hb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; small gate load
xgn_p2 gate_n switch_on gn_a vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; turns the gate on only once the pad switch's gate is low
xgn_n1 gate_n vsense_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; opens the gate on vsense_hb's fast rising edge
xgn_n2 gate_n switch_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; as xgn_n1

xgp_p gate_p gate_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; inverter for the PMOS of the gate
xgp_n gate_p gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; as xgp_p

.ends voltage_sense
