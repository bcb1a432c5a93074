JURA-PROBE start-up on supply ramps, port pins held on at 1 uA
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 pwl(0 0 20u {vdd})
vvddl vddl 0 pwl(0 0 10u 0 20u {vddl})
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 ref1 0 0 en_in pre_in sel0_in sel1_in 0 0 0 0 vsen probe_bench
vvsen vsen 0 1.2
xtester pad force pad_tester
vforce force 0 2.3

iref0 ref0 0 1u
iref1 ref1 0 200n
ven en_in vddl 0
vsel0 sel0_in vddl 0
vsel1 sel1_in 0 0
vpre pre_in 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vforce)
tran 20n 200u
let ipad = -i(vforce)
wrdata settle.txt ipad
.endc
.end
