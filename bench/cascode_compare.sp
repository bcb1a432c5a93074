DRCCM core against a plain cascode mirror of the same units
* The core runs at a gain of 10 with g2 joined to nin and reg to g4, as in the core bench.

vvdd vdd 0 {vdd}
vout out 0 2.3
vrange range_h 0 0
vrangeb rangeb_h 0 {vdd}

* DRCCM core
iin_drccm 0 feed_drccm 1u
vin_drccm feed_drccm in_drccm 0
xcore in_drccm in_drccm x out_drccm g4 g4 range_h rangeb_h vdd 0 drccm_core
vout_drccm out out_drccm 0

* plain cascode
iin_plain 0 feed_plain 1u
vin_plain feed_plain in_plain 0
xplain in_plain out_plain 0 plain_cascode
vout_plain out out_plain 0

* Self-biased cascode, with the bias diode N4b stacked on N1 so that the input current runs
* through both. N4b is a tenth of N4, so both run at the same density and x sits at nin.
* Every N1 and N2 device is the core's unit instance, so the ratio is a count as in the core.
.subckt plain_cascode in out vss

* cascode bias diode
xn4b in in nin vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 ; W/L 40, a tenth of N4 at a tenth of its current

* input diode, as the core's N1
xn1_0 nin nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn1_1 nin nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn1_2 nin nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn1_3 nin nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn1_4 nin nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn1_5 nin nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn1_6 nin nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn1_7 nin nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn1_8 nin nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn1_9 nin nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18

* output mirror, as the core's N2
xn2_00 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_01 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_02 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_03 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_04 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_05 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_06 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_07 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_08 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_09 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_10 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_11 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_12 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_13 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_14 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_15 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_16 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_17 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_18 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_19 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_20 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_21 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_22 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_23 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_24 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_25 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_26 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_27 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_28 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_29 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_30 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_31 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_32 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_33 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_34 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_35 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_36 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_37 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_38 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_39 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_40 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_41 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_42 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_43 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_44 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_45 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_46 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_47 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_48 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_49 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_50 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_51 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_52 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_53 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_54 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_55 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_56 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_57 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_58 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_59 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_60 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_61 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_62 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_63 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_64 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_65 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_66 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_67 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_68 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_69 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_70 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_71 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_72 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_73 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_74 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_75 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_76 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_77 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_78 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_79 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_80 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_81 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_82 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_83 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_84 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_85 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_86 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_87 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_88 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_89 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_90 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_91 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_92 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_93 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_94 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_95 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_96 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_97 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_98 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
xn2_99 x nin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18

* output cascode
xn4 out in x vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=16 ad=58 as=65.25 pd=404.64 ps=455.22 ; the core's N4, W/L 400

.ends plain_cascode

.control
set num_threads=1

let unset = 1e30
set failures = 0

foreach current 200n 50u
  alter iin_drccm dc = $current
  alter iin_plain dc = $current

  * solver tolerance and agreement
  * At the default reltol the extracted core took DC points up to 3.3% off its neighbours (ss_cold
  * at 50 uA, ff_hot at 200 nA), and at 1e-6 its 50 uA sweep still wandered by 3e-5, because nin is
  * then held only to about a microvolt. The 50 uA sweeps are solved to 1e-8. At 200 nA the cold
  * operating point does not converge that tight, and 1e-6 is enough there.
  let amps = $current
  if amps > 1e-6
    option reltol=1e-8 vntol=1e-11
    let resolution = 1e-7
  else
    option reltol=1e-6 vntol=1e-6
    let resolution = 2e-6
  end

  * Each current is swept down and then up. A false point moves an extreme or the 2.3 V value of
  * one of the two. A failed analysis leaves the last plot current, so the plots are cleared first.
  destroy all
  dc vout 2.8 1.7 -0.1
  set down = $curplot
  dc vout 1.7 2.8 0.1

  * The 2.3 V point is read by index, because meas keeps about six digits, which is the size of
  * the plain cascode's gain error.
  foreach mirror drccm plain
    let volts = unset
    let sweep = unset
    let fall = unset
    let back = unset
    let volts = v(out)
    let sweep = i(vout_{$mirror})
    let fall = {$down}.out
    let back = {$down}.vout_{$mirror}#branch
    let iin = i(vin_{$mirror})
    let vin = v(in_{$mirror})

    * checks
    * A vector that cannot be read keeps its one-point preset and fails on its length. The first
    * voltage of each sweep tells the two plots apart, in case one analysis left the other current.
    let passed = 0
    if length(volts) = 12 & length(sweep) = 12 & length(fall) = 12 & length(back) = 12
      if abs(volts[0] - 1.7) < 1e-6 & abs(volts[6] - 2.3) < 1e-6 & abs(fall[5] - 2.3) < 1e-6
        let passed = 1
      end
    end
    if passed = 1
      let spread = max(abs(vecmax(sweep) - vecmax(back)), abs(vecmin(sweep) - vecmin(back)))
      let spread = max(spread, abs(back[5] - sweep[6]))
      if spread > resolution * sweep[6]
        let passed = 0
      end
    end

    if passed = 1
      let flat = 100 * (vecmax(sweep) - vecmin(sweep)) / sweep[6]
      let error = 100 * abs(sweep[6] / (10 * iin[6]) - 1)
      let vin = vin[6]
      echo "{$mirror}_flat_{$current}_pct = $&flat"
      echo "{$mirror}_gain_err_{$current}_pct = $&error"
      if amps > 1e-6
        echo "{$mirror}_vin_{$current}_v = $&vin"
      end
    else
      echo "compare bench: the $mirror sweeps at $current are short or disagree"
      let failures = $failures + 1
      set failures = "$&failures"
    end
  end
end

if $failures > 0
  echo "compare bench: $failures of 4 sweep pairs failed"
end
.endc
.end
