JURA-PROBE enable onto a 200 nA channel from the reset state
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

iref1 ref1 0 200n

* channels 0, 2 and 3 busy, as in use, where the chip's other bias currents keep running
iref0 ref0 0 50u
iref2 ref2 0 50u
iref3 ref3 0 50u

* reset state until the commit: en, pre and every select low since the operating point, as after
* power-on reset or a wrong key, so no current enters nin and it rests at its leakage level
ven en_in 0 pwl(0 0 20u 0 20.002u {vddl})
vsel0 sel0_in 0 0
vsel1 sel1_in 0 pwl(0 0 20u 0 20.002u {vddl})
vpre pre_in 0 pwl(0 0 20u 0 20.002u {vddl} 28u {vddl} 28.002u 0)

* pin current of the channel read, for the print at the end
.save i(v.xbench.vpin1)

* At the default tolerance the settling time moves by microseconds; at 1e-4 it agrees with 1e-5
* within 0.01 us.
.options reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vforce) xbench.xdut.nin xbench.xdut.g2
tran 20n 150u
let ipad = -i(vforce)
wrdata settle.txt ipad

* nin at rest before the commit, and the join error as pre falls
meas tran nin_rest find v(xbench.xdut.nin) at=19.99u
meas tran nin_before find v(xbench.xdut.nin) at=27.99u
meas tran g2_before find v(xbench.xdut.g2) at=27.99u
let join_error_mv = 1000 * (g2_before - nin_before)
print join_error_mv

* pin current the channel ran at
meas tran iin avg i(v.xbench.vpin1) from=140u to=150u
let iin_na = 1e9 * iin
echo "iin_na = $&iin_na"
.endc
.end
