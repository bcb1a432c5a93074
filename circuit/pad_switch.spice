* series pad switch

.subckt pad_switch out inner en_h vss
xswitch inner en_h out vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=60 as=72 pd=212 ps=254.4 ; W/L 400, a second cascode with under 0.15 V drop at 500 uA at ss_cold
cwire_inner inner vss 30f
.ends pad_switch
