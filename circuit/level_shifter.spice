* Level shifter from the 1.8 V logic domain to vdd, held off while vddl is absent

.subckt level_shifter in out outb vdd vddl vss

* input inverter on vddl
xmpi inb in vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; twice the NMOS for a weak thick-oxide PMOS at 1.62 V
xmni inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; small gate load on the buffer

* pull-downs
xmn1 nout in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.4 as=4.8 pd=9.2 ps=18.4 ; 38 times the load's W/L, still flips at 1.05 V of vddl at fs_cold_hv
xmn2 noutb inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.4 as=4.8 pd=9.2 ps=18.4 ; matches xmn1

* cross-coupled loads
xmp1 nout noutb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; weak so the pull-down wins, still charges its node in a few ns
xmp2 noutb nout vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; matches xmp1

* skewed output inverters
* The pull-ups stay at W 2 rather than wider because a sharper edge on a mux gate only pushes more channel
* charge into the current pin.
xmpo out nout vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; about 2 ns rise into the pad switch gate
xmno out nout vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; fall of 10 to 20 ns, so the other switch is on first
xmpob outb noutb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; matches xmpo
xmnob outb noutb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; matches xmno

* vddl-absent detector
* The stack gates sit on vddl rather than vss. That halves the detector current at 5.5 V and nearly removes it
* at 3.0 V.
xmd1 vdd vddl stack1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; twelve in series hold the current near 0.26 uA at fs_cold_hv
xmd2 stack1 vddl stack2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; as xmd1
xmd3 stack2 vddl stack3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; as xmd1
xmd4 stack3 vddl stack4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; as xmd1
xmd5 stack4 vddl stack5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; as xmd1
xmd6 stack5 vddl stack6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; as xmd1
xmd7 stack6 vddl stack7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; as xmd1
xmd8 stack7 vddl stack8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; as xmd1
xmd9 stack8 vddl stack9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; as xmd1
xmd10 stack9 vddl stack10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; as xmd1
xmd11 stack10 vddl stack11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; as xmd1
xmd12 stack11 vddl lost vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; as xmd1
xmdn lost vddl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; far stronger than the stack, releases between 0.65 and 1.05 V of vddl

* latch reset while vddl is absent
xmf noutb lost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; full vdd on its gate, overrides xmp2

* power-up bias
* nout is coupled to vdd and noutb to vss, so the latch comes up with out low before the detector has any
* current to work with.
xcn vdd nout vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; about 25 fF gate to vdd
xcnb vss noutb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; about 25 fF gate to vss

* estimated wire
cw_inb inb vss 3f
cw_nout nout vss 5f
cw_noutb noutb vss 5f
cw_lost lost vss 5f

.ends level_shifter
