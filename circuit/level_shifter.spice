* cross-coupled level shifter, vddl to vdd

.subckt level_shifter in out outb vdd vddl vss

* input inverter on vddl
xinput_n inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; drives one pull-down gate
xinput_p inb in vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 ; wide, the 5 V PMOS is weak on 1.62 V

* latch
xpull_q qb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=6 as=12 pd=21.2 ps=42.4 ; overpowers the load at fs_cold_hv with only 1.62 V of gate drive
xpull_qb q inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=6 as=12 pd=21.2 ps=42.4 ; as the other side
xload_qb qb q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; weak, so a pull-down wins at every corner
xload_q q qb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; as the other side

* vddl-absent detector forces q low, so out stays low without vddl
xdetect_r vdd absent vss sky130_fd_pr__res_xhigh_po w=0.35 l=1750 ; about 10 Mohm, 0.5 uA at 5.5 V while vddl is present
xdetect_n absent vddl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; holds absent near 0 V once vddl passes about 1 V
xforce q absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; beats the weak load on q

* skewed outputs, fast rise and slow fall, for make-before-break steering
xout_p out qb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=6 as=12 pd=21.2 ps=42.4 ; fast rise into the pad switch gate
xout_n out qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; weak, the falling edge lags the rising one
xoutb_p outb q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=6 as=12 pd=21.2 ps=42.4 ; as out
xoutb_n outb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; as out

cwire_q q vss 10f
cwire_qb qb vss 10f
.ends level_shifter
