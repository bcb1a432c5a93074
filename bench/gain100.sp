JURA-PROBE low range: gain against input current and pad voltage, with busy and quiet neighbours
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 ref1 ref2 ref3 en_in pre_in sel0_in 0 0 0 range_in 0 vsen probe_bench
vvsen vsen 0 1.2
vpad pad 0 2.3

iref0 ref0 0 50n
iref1 ref1 0 50u
iref2 ref2 0 50u
iref3 ref3 0 50u
ven en_in 0 {vddl}
vpre pre_in 0 0
vsel0 sel0_in 0 {vddl}
vrange range_in 0 {vddl}

.control
set num_threads=1

* Each analysis opens a plot of its own, so running figures are carried in shell variables.
set runs = 0

* channel 0 with the other sources at 50 uA (busy), then at 0 A (quiet)
foreach quiet 0 1
  if $quiet = 1
    alter iref1 dc = 0
    alter iref2 dc = 0
    alter iref3 dc = 0
  end

  * 50 nA to 5 uA, about 1.67 times apart, pad at the window's two ends and its centre, as in the
  * gain bench: the low range's gain also rises monotonically with the pad voltage at every current
  * and corner (a 0.1 V grid read at the four corners)
  set low = 1e9
  set high = -1e9
  foreach current 50n 83.4n 139n 232n 387n 646n 1.08u 1.8u 3u 5u
    alter iref0 dc = $current
    dc vpad 1.8 2.8 0.5
    let gain = -i(vpad) / i(v.xbench.vpin0)
    let low = min($low, vecmin(gain))
    let high = max($high, vecmax(gain))
    if length(gain) = 3
      let runs = $runs + 1
    end
    set low = "$&low"
    set high = "$&high"
    set runs = "$&runs"
  end

  * input loss at 50 nA against the gain at 5 uA, pad 2.3 V
  alter iref0 dc = 5u
  dc vpad 2.3 2.3 0.1
  let gain_5u = -i(vpad) / i(v.xbench.vpin0)
  set gain_5u = "$&gain_5u"
  alter iref0 dc = 50n
  dc vpad 2.3 2.3 0.1
  let loss_50n = 1e9 * (i(v.xbench.vpin0) + i(vpad) / $gain_5u)
  set loss_50n = "$&loss_50n"
  let iin_50n = 1e9 * i(v.xbench.vpin0)
  set iin_50n = "$&iin_50n"
  let runs = $runs + 2
  set runs = "$&runs"

  if $quiet = 0
    echo "gain100_busy_min = $low"
    echo "gain100_busy_max = $high"
    echo "input_loss100_busy_na = $loss_50n"
    echo "iin_50n_na = $iin_50n"
    set low_busy = "$low"
    set high_busy = "$high"
    set loss_busy = "$loss_50n"
  else
    echo "gain100_quiet_min = $low"
    echo "gain100_quiet_max = $high"
    echo "input_loss100_quiet_na = $loss_50n"
  end
end

* every sweep above must have run, or a figure is stale
if $runs = 24
  let low_all = min($low_busy, $low)
  let high_all = max($high_busy, $high)
  let loss = max(abs($loss_busy), abs($loss_50n))
  echo "gain100_min = $&low_all"
  echo "gain100_max = $&high_all"
  echo "input_loss100_na = $&loss"
else
  echo "gain100 bench: only $runs of 24 sweeps ran"
end
.endc
.end
