JURA-PROBE supply current, port on at 50 uA
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 ref1 ref2 ref3 en_in pre_in sel0_in 0 0 0 0 0 vsen probe_bench
vvsen vsen 0 1.2
xtester pad force pad_tester
vforce force 0 2.3

iref0 ref0 0 50u

* channels 1 to 3 busy, as in use, where the chip's other bias currents keep running
iref1 ref1 0 50u
iref2 ref2 0 50u
iref3 ref3 0 50u

ven en_in 0 pwl(0 0 5u 0 5.002u {vddl})
vsel0 sel0_in 0 pwl(0 0 5u 0 5.002u {vddl})
vpre pre_in 0 pwl(0 0 5u 0 5.002u {vddl} 13u {vddl} 13.002u 0)

* pin current of the channel read, for the print at the end
.save i(v.xbench.vpin0)

.control
set num_threads=1
save i(vvdd) i(vvddl)
tran 20n 60u
let idd = -i(vvdd) - i(vvddl)
meas tran idle avg idd from=50u to=60u
let idd_ua = 1e6 * idle
echo "idd_ua = $&idd_ua"

* pin current the channel ran at
meas tran iin avg i(v.xbench.vpin0) from=50u to=60u
let iin_ua = 1e6 * iin
echo "iin_ua = $&iin_ua"
.endc
.end
