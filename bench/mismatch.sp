JURA-PROBE gain at 5 uA for the mismatch run
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 ref1 ref2 ref3 en_in pre_in sel0_in 0 0 0 0 0 vsen probe_bench
vvsen vsen 0 1.2
vpad pad 0 2.3

iref0 ref0 0 5u

* channels 1 to 3 busy, as in use, where the chip's other bias currents keep running
iref1 ref1 0 50u
iref2 ref2 0 50u
iref3 ref3 0 50u

ven en_in 0 {vddl}
vpre pre_in 0 0
vsel0 sel0_in 0 {vddl}

.control
set num_threads=1
op
let gain = -i(vpad) / i(v.xbench.vpin0)
echo "gain = $&gain"
let iin_ua = 1e6 * i(v.xbench.vpin0)
echo "iin_ua = $&iin_ua"
.endc
.end
