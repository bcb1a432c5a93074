JURA-PROBE start-up on supply ramps, port pins held on at 1 uA
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 pwl(0 0 20u {vdd})
vvddl vddl 0 pwl(0 0 10u 0 20u {vddl})
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 ref1 ref2 ref3 en_in pre_in sel0_in sel1_in 0 0 0 0 vsen probe_bench
vvsen vsen 0 1.2
xtester pad force pad_tester
vforce force 0 2.3

iref0 ref0 0 1u
iref1 ref1 0 200n

* channels 2 and 3 busy, the most current to steer while the shifters come up
iref2 ref2 0 50u
iref3 ref3 0 50u

ven en_in vddl 0
vsel0 sel0_in vddl 0
vsel1 sel1_in 0 0
vpre pre_in 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vforce) i(v.xbench.vpin0)
tran 20n 200u
let ipad = -i(vforce)
wrdata settle.txt ipad

* pin current the channel ran at
meas tran iin avg i(v.xbench.vpin0) from=190u to=200u
let iin_ua = 1e6 * iin
echo "iin_ua = $&iin_ua"
.endc
.end
