JURA-PROBE recovery after the pad is forced to 0 V with the port on
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 ref1 ref2 ref3 en_in pre_in sel0_in sel1_in 0 0 0 0 vsen probe_bench
vvsen vsen 0 1.2
xtester pad force pad_tester
vforce force 0 pwl(0 0 20u 0 20.1u 2.3)

iref0 ref0 0 50u
iref1 ref1 0 200n

* channels 2 and 3 busy, as in use, where the chip's other bias currents keep running
iref2 ref2 0 50u
iref3 ref3 0 50u

ven en_in 0 {vddl}
vsel0 sel0_in 0 0
vsel1 sel1_in 0 {vddl}
vpre pre_in 0 0

* pin current of the channel read, for the print at the end
.save i(v.xbench.vpin1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vforce) vdd xbench.xdut.xprecharge.phold
tran 20n 150u
let ipad = -i(vforce)
wrdata settle.txt ipad

* pad hold: from the pad step until phold falls for the last time
let phold_level = v(xbench.xdut.xprecharge.phold) / v(vdd)
meas tran phold_fall when phold_level=0.5 fall=last
let hold_us = 1e6 * (phold_fall - 20e-6)
print hold_us

* pin current the channel ran at
meas tran iin avg i(v.xbench.vpin1) from=140u to=150u
let iin_na = 1e9 * iin
echo "iin_na = $&iin_na"
.endc
.end
