JURA-PROBE gain at 5 uA for the mismatch run
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 0 0 0 en_in pre_in sel0_in 0 0 0 0 0 vsen probe_bench
vvsen vsen 0 1.2
vpad pad 0 2.3

iref0 ref0 0 5u
ven en_in 0 {vddl}
vpre pre_in 0 0
vsel0 sel0_in 0 {vddl}

.control
set num_threads=1
op
let gain = -i(vpad) / i(v.xbench.vpin0)
echo "gain = $&gain"
.endc
.end
