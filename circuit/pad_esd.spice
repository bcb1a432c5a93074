* pad ESD path, primary diodes, series resistor, secondary diodes
* The kit's _esd diode cards are used because the plain cards put about 1e-9 ohm of series
* resistance inside, which left KCL residuals near 0.1 mA at the pad in the operating point.
* Their high-current drop is nearly independent of junction size (a fixed 1.1 ohm per instance),
* so the strike bench cannot size a diode. The edge lengths below are set by the leakage budget.

.subckt pad_esd pad inner vdd vss

* primary pair, 1.3 A of a 2 kV human-body strike
xup_a pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=25 perim=52 ; 1 x 25 um finger, 104 um of edge for both leaks about 5 nA at ff_hot
xup_b pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=25 perim=52 ; second finger of the upper diode
xdown_a vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=25 perim=52 ; same edge as the upper diode for the negative strike, about 1 nA a finger at ff_hot
xdown_b vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=25 perim=52 ; second finger of the lower diode

* series resistor, about 210 ohm
xseries pad inner vss sky130_fd_pr__res_high_po w=5.73 l=2.4 ; 0.1 V at 500 uA, wide for the secondary diodes' current

* secondary pair at the inner node
xup2 inner vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=8 perim=18 ; 1 x 8 um, the resistor lets under 10 mA past in a strike
xdown2 vss inner sky130_fd_pr__diode_pw2nd_05v5_esd area=8 perim=18 ; as the upper secondary

cwire_pad pad vss 80f
.ends pad_esd
