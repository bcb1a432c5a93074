JURA-PROBE voltage-sense channel: current mode to voltage mode and back with the pad still forced
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 0 0 0 en_in pre_in sel0_in 0 0 0 0 vsense_in vsen probe_bench
xtester pad force pad_tester
vforce force 0 2.3
iref0 ref0 0 50u

* vsen stiff at the bottom of its range, the most voltage across the path
vref vsen 0 0.2

* The tester sends a voltage frame at 10 us (en low, vsense high) and a current frame at 30 us,
* each bit changing on the same edge, as the controller's registers do.
ven en_in 0 pwl(0 {vddl} 10u {vddl} 10.002u 0 30u 0 30.002u {vddl})
vvsense vsense_in 0 pwl(0 0 10u 0 10.002u {vddl} 30u {vddl} 30.002u 0)
vpre pre_in 0 0

* The gate's closing dumps its inner node into vsen through about 5 kohm in well under a nanosecond.
* These isolated sources put a time point every 0.1 ns through the first 60 ns after each frame's
* edges, so the spike is resolved without a short step over the whole run.
vtick_voltage tick_voltage 0 pulse(0 1m 10u 0.1n 0.1n 0.1n 0.4n 150)
rtick_voltage tick_voltage 0 1meg
vtick_current tick_current 0 pulse(0 1m 30u 0.1n 0.1n 0.1n 0.4n 150)
rtick_current tick_current 0 1meg
vsel0 sel0_in 0 {vddl}

.control
set num_threads=1
save i(vref) i(vforce) v(xbench.xdut.switch_on) v(xbench.xdut.xsense.gate_n)
tran 20n 50u

* A failed measure keeps the value it had, so every result starts from a value that cannot pass.
let into = abs(i(vref))
let overlap = v(xbench.xdut.switch_on) * (v(xbench.xdut.switch_on) lt v(xbench.xdut.xsense.gate_n)) + v(xbench.xdut.xsense.gate_n) * (v(xbench.xdut.xsense.gate_n) le v(xbench.xdut.switch_on))
let peak = -1
let steady = -1
let overlap_v = -1
meas tran peak max into from=0 to=50u
meas tran steady avg into from=25u to=29u
meas tran overlap_v max overlap from=0 to=50u

if peak > -1 & steady > -1 & overlap_v > -1
  let peak_ma = peak * 1e3
  let steady_ua = steady * 1e6
  echo "peak_ma = $&peak_ma"
  echo "steady_ua = $&steady_ua"
  echo "overlap_v = $&overlap_v"
else
  echo "vsense_mode: a measure failed"
end
.endc

.end
