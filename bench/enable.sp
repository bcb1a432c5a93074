JURA-PROBE enable onto a 200 nA channel from a disabled port
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 ref1 ref2 ref3 en_in pre_in sel0_in sel1_in 0 0 0 0 vsen probe_bench
vvsen vsen 0 1.2
xtester pad force pad_tester
vforce force 0 2.3

iref0 ref0 0 50u
iref1 ref1 0 200n

* channels 2 and 3 busy, as in use, where the chip's other bias currents keep running
iref2 ref2 0 50u
iref3 ref3 0 50u

ven en_in 0 pwl(0 0 20u 0 20.002u {vddl})
vsel0 sel0_in 0 pwl(0 {vddl} 20u {vddl} 20.002u 0)
vsel1 sel1_in 0 pwl(0 0 20u 0 20.002u {vddl})
vpre pre_in 0 pwl(0 0 20u 0 20.002u {vddl} 28u {vddl} 28.002u 0)

* pin current of the channel read, for the print at the end
.save i(v.xbench.vpin1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vforce) xbench.xdut.xprecharge.ref_source
tran 20n 150u
let ipad = -i(vforce)
wrdata settle.txt ipad

* reference start-up: the last time before pre falls that the reference's resistor voltage
* (its current) lies more than 2% from its value at the end of the window
meas tran ref_final find v(xbench.xdut.xprecharge.ref_source) at=27.9u
let ref_outside = abs(v(xbench.xdut.xprecharge.ref_source) - ref_final) gt 0.02 * ref_final
let ref_last = vecmax(ref_outside * (time lt 27.9e-6) * time)
let reference_startup_us = 1e6 * (ref_last - 20e-6)
print reference_startup_us

* pin current the channel ran at
meas tran iin avg i(v.xbench.vpin1) from=140u to=150u
let iin_na = 1e9 * iin
echo "iin_na = $&iin_na"
.endc
.end
