* pad ESD path, primary diodes, series resistor, secondary diodes
* The diodes are the plain cards that Magic extracts from the drawing. The card's own 600 pohm
* series resistance is below what double precision resolves across its junction, so it left tens
* of microamperes of false current at the pad. rs_int=0 takes it out, as the kit's _esd cards do
* for the same diode.

.subckt pad_esd pad inner vdd vss

* primary pair, 1.33 A of a 2 kV human-body strike
xup_a pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=10 perim=26.6 rs_int=0 ; 0.8 x 12.5 um finger, four give 106 um of edge, 12.5 mA/um at the peak
xup_b pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=10 perim=26.6 rs_int=0 ; as xup_a
xup_c pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=10 perim=26.6 rs_int=0 ; as xup_a
xup_d pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=10 perim=26.6 rs_int=0 ; as xup_a
xdown_a vss pad sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=26.6 rs_int=0 ; same edge as the upper diode for the negative strike
xdown_b vss pad sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=26.6 rs_int=0 ; as xdown_a
xdown_c vss pad sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=26.6 rs_int=0 ; as xdown_a
xdown_d vss pad sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=26.6 rs_int=0 ; as xdown_a

* series resistor, about 210 ohm
xseries pad inner vss sky130_fd_pr__res_high_po w=5.73 l=2.4 ; 0.1 V at 500 uA, wide for the secondary diodes' current

* secondary pair at the inner node
xup2 inner vdd sky130_fd_pr__diode_pd2nw_05v5 area=6.56 perim=18 rs_int=0 ; 0.8 x 8.2 um, the resistor lets under 10 mA past in a strike
xdown2 vss inner sky130_fd_pr__diode_pw2nd_05v5 area=6.56 perim=18 rs_int=0 ; as xup2
.ends pad_esd
