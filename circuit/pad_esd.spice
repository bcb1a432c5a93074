* pad ESD path, primary diodes, series resistor, secondary diodes
* The kit's _esd diode cards are used because the plain cards put about 1e-9 ohm of series
* resistance inside, which left KCL residuals near 0.1 mA at the pad in the operating point.

.subckt pad_esd pad inner vdd vss

* primary pair, 1.3 A of a 2 kV human-body strike
xup_a pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=160 perim=330 ; long strip, two in parallel halve the card's 1.1 ohm
xup_b pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=160 perim=330 ; second strip of the upper diode
xdown_a vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=160 perim=330 ; NSD leaks about 2 nA a strip at ff_hot
xdown_b vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=160 perim=330 ; second strip of the lower diode

* series resistor, about 210 ohm
xseries pad inner vss sky130_fd_pr__res_high_po w=5.73 l=2.4 ; 0.1 V at 500 uA, wide for the secondary diodes' current

* secondary pair at the inner node
xup2 inner vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=25 perim=60 ; carries only what the resistor lets past
xdown2 vss inner sky130_fd_pr__diode_pw2nd_05v5_esd area=25 perim=60 ; as the upper secondary

cwire_pad pad vss 80f
.ends pad_esd
