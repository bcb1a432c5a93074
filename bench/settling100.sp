JURA-PROBE low range: settling from a 5 uA channel to a 50 nA channel
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 ref1 ref2 ref3 en_in pre_in sel0_in sel1_in 0 0 range_in 0 vsen probe_bench
vvsen vsen 0 1.2
xtester pad force pad_tester
vforce force 0 2.3

* pre window of 30 us, as the procedure asks for in the low range
iref0 ref0 0 5u
iref1 ref1 0 50n

* channels 2 and 3 busy, as in use, where the chip's other bias currents keep running
iref2 ref2 0 50u
iref3 ref3 0 50u

ven en_in 0 {vddl}
vrange range_in 0 {vddl}
vsel0 sel0_in 0 pwl(0 {vddl} 20u {vddl} 20.002u 0)
vsel1 sel1_in 0 pwl(0 0 20u 0 20.002u {vddl})
vpre pre_in 0 pwl(0 0 20u 0 20.002u {vddl} 50u {vddl} 50.002u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vforce) xbench.xdut.nin xbench.xdut.g2 i(v.xbench.vpin1)
tran 50n 170u
let ipad = -i(vforce)
wrdata settle.txt ipad

* join error: g2 against nin as pre falls, and the line's move over the next microsecond
meas tran nin_before find v(xbench.xdut.nin) at=49.99u
meas tran g2_before find v(xbench.xdut.g2) at=49.99u
meas tran nin_after find v(xbench.xdut.nin) at=51u
let join_error_mv = 1000 * (g2_before - nin_before)
let join_step_mv = 1000 * (nin_after - nin_before)
print join_error_mv join_step_mv

* pin current the channel ran at
meas tran iin avg i(v.xbench.vpin1) from=160u to=170u
let iin_na = 1e9 * iin
echo "iin_na = $&iin_na"
.endc
.end
