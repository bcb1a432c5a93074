JURA-PROBE voltage-sense channel: current mode to voltage mode and back with the pad still forced
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 ref1 ref2 ref3 en_in pre_in sel0_in 0 0 0 0 vsense_in vsen probe_bench
xtester pad force pad_tester
vforce force 0 1.8
iref0 ref0 0 50u

* channels 1 to 3 busy, as in use, where the chip's other bias currents keep running
iref1 ref1 0 50u
iref2 ref2 0 50u
iref3 ref3 0 50u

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
save i(vref) i(vforce) v(xbench.xdut.switch_on) v(xbench.xdut.xsense.gate_n) i(v.xbench.vpin0)

* The pad is forced at each end of its window in turn, and each run's figures are carried in shell
* variables, since every transient opens a plot of its own.
set runs = 0
set peak_worst = -1
set steady_worst = -1
set overlap_worst = -1
set iin_worst = 50
foreach level 1.8 2.8
  alter vforce dc = $level
  tran 20n 50u

  * A failed measure keeps the value it had, so every result starts from a value that cannot pass.
  let into = abs(i(vref))
  let overlap = v(xbench.xdut.switch_on) * (v(xbench.xdut.switch_on) lt v(xbench.xdut.xsense.gate_n)) + v(xbench.xdut.xsense.gate_n) * (v(xbench.xdut.xsense.gate_n) le v(xbench.xdut.switch_on))
  let peak = -1
  let steady = -1
  let overlap_v = -1
  let iin = -1
  meas tran peak max into from=0 to=50u
  meas tran steady avg into from=25u to=29u
  meas tran overlap_v max overlap from=0 to=50u
  meas tran iin avg i(v.xbench.vpin0) from=5u to=10u

  if peak > -1 & steady > -1 & overlap_v > -1 & iin > -1
    set end = low
    if $level > 2.3
      set end = high
    end
    let peak_ma = peak * 1e3
    echo "peak_{$end}_ma = $&peak_ma"
    let worst = max($peak_worst, peak_ma)
    set peak_worst = "$&worst"
    let worst = max($steady_worst, steady * 1e6)
    set steady_worst = "$&worst"
    let worst = max($overlap_worst, overlap_v)
    set overlap_worst = "$&worst"

    * pin current furthest from its 50 uA, in current mode before the voltage frame
    let iin_ua = iin * 1e6
    if abs(iin_ua - 50) > abs($iin_worst - 50)
      set iin_worst = "$&iin_ua"
    end
    let runs = $runs + 1
    set runs = "$&runs"
  end
end

if $runs = 2
  echo "peak_ma = $peak_worst"
  echo "steady_ua = $steady_worst"
  echo "overlap_v = $overlap_worst"
  echo "iin_ua = $iin_worst"
else
  echo "vsense_mode: a measure failed"
end
.endc

.end
