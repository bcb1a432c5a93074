* precharge: gate-line join, PMOS voltage copier with its output switch, g2 hold, line lift, N4 gate
* boost and pad hold

.subckt precharge nin g2 x g4 out cout follow pre_h preb_h en_h en_hb vdd vss

* join control, high while en_h is high and pre_h and phold are low
* The pull-up is slow on purpose. The join must close only after the output switch has opened,
* and the shifter drops pre_h in 10 to 20 ns while preb_h rises in 2 ns.
xjoin_pa join_mid pre_h vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; about 0.3 us rise into the join gate
xjoin_pc join_mid2 phold join_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; as xjoin_pa
xjoin_pb join en_hb join_mid2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; as xjoin_pa
xjoin_na join pre_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; opens the join within nanoseconds of pre_h
xjoin_nb join en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; and of en_h falling
xjoin_nc join phold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; and of phold rising

* gate-line switch
xjoin nin join g2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; its channel charge takes back what the output switch leaves on g2

* g2 hold while the port is off
* With g2 at vss, N2 is off and the pad switch is stacked on it, which cuts the off-state leakage.
xhold g2 en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; long, so its leakage off stays far below 200 nA of line current

* copier output, its tail and the N4 gate while the port is off
* Left floating, they rest where the junctions take them (cout 3.97 V and g4 4.52 V at tt, extracted),
* and an enable from there took 58 us. cout is parked on nin rather than on vss, because a copier
* slewing the line up from vss was still moving late in the window at ss_cold. A floating tail fell
* as the copier started and pulled nin down through the pair's gate.
xcout_park cout en_hb nin vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; starts the copier's output at the line's level
xg4_off g4 en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; N4 off with the port, which also stacks it under the pad switch
xtail_off tail en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; the pair starts off, and turns on as the tail current lifts its source

* reference, on while en_h or pre_h is high
* The copier stays biased for as long as the port is on. Its input gate sits on nin, and turning
* the tail off moves that gate's channel charge onto the line.
* A beta multiplier on res_high_po sets the current, so it does not follow vdd. It rises with
* temperature, which suits the copier: it is slowest hot and at 3.0 V.
xoff_a off_mid pre_h vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; pulls the reference off only while both controls are low
xoff_b biasp en_h off_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; as xoff_a
xoff_c ref_gate en_hb off_low vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; as xoff_a, on the NMOS side
xoff_d off_low preb_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; as xoff_c
xref_pa biasp biasp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=1 ad=6 as=6 pd=21.2 ps=21.2 ; the unit that every copy repeats
xref_pb ref_gate biasp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=1 ad=6 as=6 pd=21.2 ps=21.2 ; same as xref_pa
xref_na ref_gate ref_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=4 ad=12 as=18 pd=42.4 ps=63.6 ; W/L 40, near weak inversion, so the current goes about as T/R
xref_nb1 biasp ref_gate ref_source vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=4 ad=12 as=18 pd=42.4 ps=63.6 ; four times xref_na
xref_nb2 biasp ref_gate ref_source vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=4 ad=12 as=18 pd=42.4 ps=63.6 ; as xref_nb1
xref_nb3 biasp ref_gate ref_source vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=4 ad=12 as=18 pd=42.4 ps=63.6 ; as xref_nb1
xref_nb4 biasp ref_gate ref_source vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=4 ad=12 as=18 pd=42.4 ps=63.6 ; as xref_nb1
xrref ref_source vss vss sky130_fd_pr__res_high_po w=0.69 l=54.865 ; about 26.4 kohm on one of the kit's drawable widths, 2.3 uA a unit at tt, 1.6 to 3.9 uA over the corners

* start-up
* While the port is off, start_gate is held at vss. At an enable the injector lifts ref_gate
* until the reference's own copy pulls start_gate to vdd, and then nothing flows in it.
* With start_gate held only by the pull-up, the DC operating point failed at fs_cold_hv. A small
* copy of the reference on ref_gate gives start_gate a path to vss once the reference runs, for
* about 15 nA at tt.
xstart_en start_source en_hb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; injector supply while en_h is high
xstart_pre start_source preb_h vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; or pre_h
xstart_inject ref_gate start_gate start_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; a brief pull, over within a microsecond
xstart_pull start_gate biasp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; a tenth of the reference current
xstart_sink start_gate ref_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; about a 160th of the reference current, a sixteenth of the pull-up
xstart_reset_a start_gate en_hb start_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; resets the start-up while the port is off
xstart_reset_b start_mid preb_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; as xstart_reset_a

* copier tail
xtail_a tail biasp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=4 ad=12 as=18 pd=42.4 ps=63.6 ; four reference units
xtail_b tail biasp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=4 ad=12 as=18 pd=42.4 ps=63.6 ; as xtail_a, eight units in all, two of which feed the cascode bias

* input pair, well on vdd
* The well sits on vdd, not on the tail. On the tail, the pair's whole gate capacitance coupled nin
* to the tail, which follows the lower input, so a kick on cout late in the pre window pulled nin
* 30 mV down and enabling onto 200 nA took 18.9 us at ss_cold. Both devices see the same body bias,
* so the offset does not move, but the gate now loads nin, which sets the pair's area.
* The follower's feedback gate is its own port, joined to cout at the top, so that the copier
* bench can open the loop there with a Tian probe.
* PMOS cascodes hold both pair drains a fixed step below the tail. Without them the pair's drains
* differ by the gap between the line and the load's gate voltage, which alone gave 1 mV of offset.
xplus plus_drain nin tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=340 l=10 nf=34 ad=102 as=108 pd=360.4 ps=381.6 ; 3400 um2 near weak inversion, about 0.21 mV of threshold sigma, nin under 4 pF at ss_cold
xminus minus_drain follow tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=340 l=10 nf=34 ad=102 as=108 pd=360.4 ps=381.6 ; same as xplus
xpcas_a top pcas plus_drain vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=4 ad=12 as=18 pd=42.4 ps=63.6 ; W/L 20, near weak inversion
xpcas_b cout pcas minus_drain vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=4 ad=12 as=18 pd=42.4 ps=63.6 ; same as xpcas_a
xpcas_diode pcas pcas tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; W/L 1 at the bias current, about 0.3 V of drain room for the pair
xpcas_sink pcas vcas vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=10 nf=1 ad=7.2 as=7.2 pd=25.2 ps=25.2 ; copy of the cascode bias diode, two units

* cascoded load mirror
* Both lower loads sit at the same drain voltage whatever the line level, so their output
* conductance adds no systematic offset. They sit close to triode, though, so the cascodes'
* threshold spread moves their currents, and the cascodes are given four times the area of W 40 L 2.
* The loads stay at L 20, the longest length the kit's model is binned for. Wider loads at that
* length gain in gm what they lose in threshold spread, so the wider pair's gm shrinks their share
* of the offset instead.
xcas_a top vcas load_a vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 nf=8 ad=24 as=30 pd=84.8 ps=106 ; W/L 20 at 320 um2, about 0.1 V of saturation at the lowest line
xcas_b cout vcas load_b vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 nf=8 ad=24 as=30 pd=84.8 ps=106 ; same as xcas_a
xload_a load_a top vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=20 nf=8 ad=24 as=30 pd=84.8 ps=106 ; 1600 um2 at about 0.2 V of overdrive, so its share of the random offset stays small
xload_b load_b top vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=20 nf=8 ad=24 as=30 pd=84.8 ps=106 ; same as xload_a
xclear_a top preb_h clear_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; holds the loads off while the copier is off
xclear_b clear_mid en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; as xclear_a

* cascode bias
xcas_src_a vcas biasp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=1 ad=6 as=6 pd=21.2 ps=21.2 ; two reference units, a quarter of the tail
xcas_src_b vcas biasp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=1 ad=6 as=6 pd=21.2 ps=21.2 ; as xcas_src_a
xcas_diode vcas vcas vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=10 nf=1 ad=7.2 as=7.2 pd=25.2 ps=25.2 ; sets vcas about 0.3 V above the cascodes' own gate-source voltage

* output node compensation
* Scaled up with the pair's gm, which rises with its width, so that the idle loop's
* crossover stays about where it was.
xcomp cout vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 ; about 12.5 pF, holds the crossover below the load mirror pole while the output switch is open

* output switch, closed while pre_h and en_h are high
xout_en cout en_h out_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=6.2 ps=6.2 ; stays on through the handover
xout_pre out_mid pre_h g2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=6.2 ps=6.2 ; opens first at the end of pre
xout_hold out_mid phold g2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=6.2 ps=6.2 ; closed while phold is high, as xout_pre in the pre window

* pad hold (phold)
* While the pad is forced below the window, as to 0 V, out falls with it, x follows and N2 falls
* into triode. phold then holds the line as in the pre window: join open and the copier driving
* g2, so that the charge that N2's gate gives back as x recovers lands on the copier and not on
* N1's 200 nA. When out comes back, det falls through its resistor, which holds phold for a further
* 9 to 14 us while the boost refills the N4 gate and x recovers, and the line is then handed over
* as at the end of pre.
* out, not x, is sensed: in regulation x sits within some 70 mV of the line level, which a
* trial comparator on x crossed at fs_cold_hv above 14 uA and latched the join open there,
* while out stays above 1.7 V inside the pad window.
* det is charged to a clamp of three NMOS diodes, not to vdd, and falls through a resistor to the
* trip of a current-loaded NMOS. Clamp and trip both follow the NMOS threshold, so the hold does
* not move with vdd or with the reference. Keep the timer free of feedback from phold: a latch
* there left DC operating points and sweeps unconverged.
xsense_n sensed out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; trips with out near the NMOS threshold, 0.7 V or more below the window
xsense_src sensed biasp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; a tenth of the reference current
xsense_off sensed en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; sensed low while the port is off
xsinv_p sensedb sensed vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; inverter
xsinv_n sensedb sensed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; inverter
xdet_up det sensedb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; 4 to 17 uA, charges det within about 1 us of out falling and feeds the clamp while the pad is out of the window
xclamp_a det det clamp_a vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=6 as=6 pd=21.2 ps=21.2 ; three diodes near threshold, about three NMOS thresholds on det
xclamp_b clamp_a clamp_a clamp_b vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=6 as=6 pd=21.2 ps=21.2 ; as xclamp_a
xclamp_c clamp_b clamp_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=6 as=6 pd=21.2 ps=21.2 ; as xclamp_a
rdet det vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=230 ; about 1.5 Mohm, with xdet_cap a hold of about RC ln(3)
xdet_reset det en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; no hold while the port is off
xdet_cap det vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; about 4 pF, so rdet stays under 250 um of res_xhigh_po
xphinv_src pholdb biasp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; a tenth of the reference current, so det trips near the NMOS threshold
xphinv_off pholdb en_h vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; holds pholdb high while the port is off and the reference with it
xphinv_n pholdb det vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; input of the current-loaded inverter
xphbuf_p phold pholdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=6.2 ps=6.2 ; drives the join control and xout_hold
xphbuf_n phold pholdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; as xphbuf_p

* line lift at the start of every pre window
* With no current in nin (after reset or a wrong key, or with a quiet channel selected) the line
* rests at its leakage level, as low as 0.05 V, and 200 nA alone lifts nin by about 57 mV/us, too
* slowly for the window. While lift is high, nin, the copier's output and g2 are joined and a
* follower pulls them up toward the level of one N1 instance at 0.4 uA (tt), where ten N1 instances
* carry more than 200 nA. nin then falls to its own level as after a switch from a larger current,
* and the copier starts from there. The lift switches meet cout rather than g2, so that the joined
* line gains one small junction, whose leakage comes out of the input.
xlift_rep_src lift_gate biasp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; 0.40 uA at tt, a sixth of the reference unit at this narrow width
xlift_rep_f lift_gate lift_gate lift_rep vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=6 as=6 pd=21.2 ps=21.2 ; the follower's copy
xlift_rep_n lift_rep lift_rep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; one N1 instance
xlift_f vdd lift_gate lift_source vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=6 as=6 pd=21.2 ps=21.2 ; same device as its copy, so the line stops near the copy's level
xlift_on lift_source lift cout vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; follower onto cout, and through the output switch onto g2
xlift_join nin lift cout vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; small, since its junction on nin takes from the input

* lift timer
* lift rises with pre_h while the port is on, and falls once the timer, discharged from vdd by a
* copy of the reference, has dropped by one PMOS threshold, 0.3 to 1.8 us later. The follower stops
* by itself near its copy's level, so the timer only has to outlast its pull. The timer's switching
* nodes hang on lift_bias and not on biasp. A small PMOS on biasp whose drain swung by the
* supply at the end of pre moved the copier's tail and kicked nin by 0.45 mV at the handover.
xlift_bias_p lift_bias biasp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; as xlift_rep_src
xlift_bias_n lift_bias lift_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; diode for the timer's sinks
xlift_set lift_time pre_h vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; timer at vdd while pre_h is low
xlift_sink lift_time lift_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; copy of xlift_bias_n
xlift_cap lift_time vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; about 0.3 pF
xlift_trip lift_done lift_time vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; trips one PMOS threshold below vdd
xlift_load lift_done lift_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; copy of xlift_bias_n
xlift_clear lift_done preb_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; lift_done low while pre_h is low, when the reference may be off
xlift_nor_pa lift_pmid preb_h vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=6.2 ps=6.2 ; lift high while en_h and pre_h are high and lift_done is low
xlift_nor_pb lift_pmid2 en_hb lift_pmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=6.2 ps=6.2 ; as xlift_nor_pa
xlift_nor_pc lift lift_done lift_pmid2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=6.2 ps=6.2 ; as xlift_nor_pa
xlift_nor_na lift preb_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; as xlift_nor_pa
xlift_nor_nb lift en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; no lift while g2 is held at vss
xlift_nor_nc lift lift_done vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; as xlift_nor_pa

* N4 gate boost
* A pair compares x with the copier's output. While x sits below the line level, N4 is short of
* gate drive and the pair pours its tail current into g4, which P2's Iin/4 alone would take tens of
* microseconds to do at 200 nA. In regulation the pair is nearly balanced and stays on, so nothing
* switches at the end of pre.
xboost_tail boost_tail biasp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=1 ad=6 as=6 pd=21.2 ps=21.2 ; one reference unit
xboost_x g4 x boost_tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; W/L 0.125, 160 times weaker than xboost_ref
xboost_ref vss cout boost_tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=6 as=12 pd=21.2 ps=42.4 ; takes the tail until x is about 0.2 V below the line level

.ends precharge
