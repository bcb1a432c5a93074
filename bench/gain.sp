JURA-PROBE gain against input current and pad voltage, with busy and quiet neighbours
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 ref1 ref2 ref3 en_in pre_in sel0_in 0 0 0 0 0 vsen probe_bench
vvsen vsen 0 1.2
vpad pad 0 2.3

iref0 ref0 0 1u
iref1 ref1 0 50u
iref2 ref2 0 50u
iref3 ref3 0 50u
ven en_in 0 {vddl}
vpre pre_in 0 0
vsel0 sel0_in 0 {vddl}

.control
set num_threads=1

* Each analysis opens a plot of its own, so running figures are carried in shell variables.
set runs = 0

* Channel 0 is read with the other three sources at 50 uA (busy), then at 0 A (quiet), where a
* deselected switch sees the most voltage across it.
foreach quiet 0 1
  if $quiet = 1
    alter iref1 dc = 0
    alter iref2 dc = 0
    alter iref3 dc = 0
  end

  * 1 uA to 50 uA, about 1.43 times apart, pad at the window's two ends and its centre. Each DC
  * point here is a cold operating point (about a second), and the gain rises monotonically with the
  * pad voltage at every current and corner (a 0.1 V grid read at the four corners), so the ends
  * hold each sweep's extremes.
  set low = 1e9
  set high = -1e9
  foreach current 1u 1.43u 2.04u 2.92u 4.17u 5.96u 8.52u 12.2u 17.4u 24.9u 35.5u 50u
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

  alter iref0 dc = 200n
  dc vpad 1.8 2.8 0.25
  let gain = -i(vpad) / i(v.xbench.vpin0)
  let low_200n = vecmin(gain)
  let high_200n = vecmax(gain)
  if length(gain) = 5
    let runs = $runs + 1
  end
  set low_200n = "$&low_200n"
  set high_200n = "$&high_200n"
  set runs = "$&runs"

  * input loss: the input current that does not reach N1, against the gain at 5 uA
  alter iref0 dc = 5u
  dc vpad 2.3 2.3 0.1
  let gain_5u = -i(vpad) / i(v.xbench.vpin0)
  set gain_5u = "$&gain_5u"
  alter iref0 dc = 200n
  dc vpad 2.3 2.3 0.1
  let loss_200n = 1e9 * (i(v.xbench.vpin0) + i(vpad) / $gain_5u)
  set loss_200n = "$&loss_200n"
  let iin_200n = 1e9 * i(v.xbench.vpin0)
  set iin_200n = "$&iin_200n"
  alter iref0 dc = 50n
  dc vpad 2.3 2.3 0.1
  let loss_50n = 1e9 * (i(v.xbench.vpin0) + i(vpad) / $gain_5u)
  set loss_50n = "$&loss_50n"
  let iin_50n = 1e9 * i(v.xbench.vpin0)
  set iin_50n = "$&iin_50n"
  let runs = $runs + 3
  set runs = "$&runs"

  if $quiet = 0
    echo "gain_min = $low"
    echo "gain_max = $high"
    echo "gain_200n_min = $low_200n"
    echo "gain_200n_max = $high_200n"
    echo "input_loss_200n_busy_na = $loss_200n"
    echo "input_loss_50n_busy_na = $loss_50n"
    echo "iin_200n_na = $iin_200n"
    echo "iin_50n_na = $iin_50n"
    let loss_busy = max(abs($loss_200n), abs($loss_50n))
    set loss_busy = "$&loss_busy"

    alter iref0 dc = 50u
    dc vpad 1.8 2.8 0.25
    let ipad = -i(vpad)
    meas dc icentre find ipad at=2.3
    let flat = 100 * (vecmax(ipad) - vecmin(ipad)) / icentre
    echo "flat_pct = $&flat"
    if length(ipad) = 5
      let runs = $runs + 1
    end
    set runs = "$&runs"
  else
    echo "gain_quiet_min = $low"
    echo "gain_quiet_max = $high"
    echo "gain_quiet_200n_min = $low_200n"
    echo "gain_quiet_200n_max = $high_200n"
    echo "input_loss_200n_quiet_na = $loss_200n"
    echo "input_loss_50n_quiet_na = $loss_50n"
    let loss_quiet = max(abs($loss_200n), abs($loss_50n))
    set loss_quiet = "$&loss_quiet"
  end
end

* every sweep above must have run, or a figure is stale
if $runs = 33
  let loss = max($loss_busy, $loss_quiet)
  echo "input_loss_na = $&loss"
else
  echo "gain bench: only $runs of 33 sweeps ran"
end
.endc
.end
