* series pad switch

.subckt pad_switch out inner en_h vss
xswitch inner en_h out vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 ; W/L 400, a second cascode with under 0.15 V drop at 500 uA at ss_cold
.ends pad_switch
