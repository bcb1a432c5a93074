JURA-PROBE gain against input current and pad voltage
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 0 0 0 en_in pre_in sel0_in 0 0 0 probe_bench
vpad pad 0 2.3

iref0 ref0 0 1u
ven en_in 0 {vddl}
vpre pre_in 0 0
vsel0 sel0_in 0 {vddl}

.control
set num_threads=1

* 1 uA to 50 uA in 1 uA steps, pad 1.8 V to 2.8 V
dc vpad 1.8 2.8 0.1 iref0 1u 50u 1u
let gain = -i(vpad) / i(v.xbench.vpin0)
let gain_min = vecmin(gain)
let gain_max = vecmax(gain)
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"

dc vpad 1.8 2.8 0.05 iref0 200n 200n 1n
let gain = -i(vpad) / i(v.xbench.vpin0)
let low = vecmin(gain)
let high = vecmax(gain)
echo "gain_200n_min = $&low"
echo "gain_200n_max = $&high"

dc vpad 1.8 2.8 0.05 iref0 50u 50u 1n
let ipad = -i(vpad)
meas dc icentre find ipad at=2.3
let flat = 100 * (vecmax(ipad) - vecmin(ipad)) / icentre
echo "flat_pct = $&flat"
.endc
.end
