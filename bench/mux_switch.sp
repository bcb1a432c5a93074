mux_switch: pin excursion and switch drop of the steering_mux behind four level shifters
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/bench/lib/tester.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vsrc vsrc 0 5.5

* sourced inputs
xsrc0 source0 ref0 vsrc input_source
xsrc1 source1 ref1 vsrc input_source
xsrc2 source2 ref2 vsrc input_source
xsrc3 source3 ref3 vsrc input_source
vpin0 source0 iin0 0
vpin1 source1 iin1 0
vpin2 source2 iin2 0
vpin3 source3 iin3 0
iref0 ref0 0 dc 50u
iref1 ref1 0 dc 200n
iref2 ref2 0 dc 5u
iref3 ref3 0 dc 1u

* channel 0, channel 1 from 5 us, channel 0 again from 25 us
vsel0 sel0 0 pwl(0 {vddl} 5u {vddl} 5.001u 0 25u 0 25.001u {vddl})
vsel1 sel1 0 pwl(0 0 5u 0 5.001u {vddl} 25u {vddl} 25.001u 0)
xbuf0 sel0 0 0 vddl vddl in0 sky130_fd_sc_hd__buf_2
xbuf1 sel1 0 0 vddl vddl in1 sky130_fd_sc_hd__buf_2
xbuf2 0 0 0 vddl vddl in2 sky130_fd_sc_hd__buf_2
xbuf3 0 0 0 vddl vddl in3 sky130_fd_sc_hd__buf_2
xls0 in0 sel_h0 selb_h0 vdd vddl 0 level_shifter
xls1 in1 sel_h1 selb_h1 vdd vddl 0 level_shifter
xls2 in2 sel_h2 selb_h2 vdd vddl 0 level_shifter
xls3 in3 sel_h3 selb_h3 vdd vddl 0 level_shifter

xmux iin0 iin1 iin2 iin3 nin cout sel_h0 sel_h1 sel_h2 sel_h3 selb_h0 selb_h1 selb_h2 selb_h3 vdd vdd 0 steering_mux

* next stage: precharge with its window open, as at a channel switch, and the core into a held pad node
xprecharge nin g2 x g4 out cout cout vdd 0 vdd 0 vdd 0 precharge
xcore nin g2 x out g4 g4 range_h rangeb_h vdd 0 drccm_core
vrange range_h 0 0
vrangeb rangeb_h 0 {vdd}
vout out 0 2.3

.control
set num_threads=1
save iin0 iin1 iin2 iin3 nin vdd i(vpin0) i(vpin1)

* high range with channels at 50 uA and 200 nA, then the low range with 5 uA and 50 nA
foreach range 0 1
  if $range = 1
    let vsup = v(vdd)[0]
    alter vrange dc = $&vsup
    alter vrangeb dc = 0
    alter iref0 dc = 5u
    alter iref1 dc = 50n
  end
  tran 2n 45u 0 10n

  * Each pin is judged against the band between its settled values before and after a switch. The pin that
  * joins nin may also follow nin while it settles, so nin's range is added to that pin's band.
  let worst = 0
  let failed = 0
  let drop_v = -1
  let drop = v(iin0) - v(nin)
  meas tran drop_v avg drop from=4u to=4.9u

  * pin currents of the two channels read, each settled before its switch
  let current0 = -1
  let current1 = -1
  meas tran current0 avg i(vpin0) from=4u to=4.9u
  meas tran current1 avg i(vpin1) from=24u to=24.9u
  if current0 = -1 | current1 = -1
    let failed = 1
  end
  foreach event 1 2
    if $event = 1
      let t_on = 5u
      let t_end = 24.9u
      set joining = 1
    else
      let t_on = 25u
      let t_end = 44.9u
      set joining = 0
    end
    let t_before = t_on - 0.1u
    let window = (time >= t_on) & (time <= t_end)
    let nin_max = vecmax(v(nin) * window - 10 * (1 - window))
    let nin_min = vecmin(v(nin) * window + 10 * (1 - window))
    foreach pin 0 1 2 3
      let before = -100
      let after = -100
      meas tran before find v(iin$pin) at=$&t_before
      meas tran after find v(iin$pin) at=$&t_end
      if before = -100 | after = -100
        let failed = 1
      end
      let high = (before + after + abs(before - after)) / 2
      let low = (before + after - abs(before - after)) / 2
      if $pin = $joining
        let high = (high + nin_max + abs(high - nin_max)) / 2
        let low = (low + nin_min - abs(low - nin_min)) / 2
      end
      let pin_max = vecmax(v(iin$pin) * window - 10 * (1 - window))
      let pin_min = vecmin(v(iin$pin) * window + 10 * (1 - window))
      let above = pin_max - high
      let below = low - pin_min
      let step = (above + below + abs(above - below)) / 2
      let worst = (worst + step + abs(worst - step)) / 2
    end
  end

  if failed = 0 & drop_v > -1
    let pin_step_mv = worst * 1000
    let drop_mv = drop_v * 1000
    if $range = 0
      let iin0_ua = 1e6 * current0
      let iin1_na = 1e9 * current1
      echo "pin_step_mv = $&pin_step_mv"
      echo "drop_mv = $&drop_mv"
      echo "iin0_ua = $&iin0_ua"
      echo "iin1_na = $&iin1_na"
    else
      let iin0_ua = 1e6 * current0
      let iin1_na = 1e9 * current1
      echo "pin_step100_mv = $&pin_step_mv"
      echo "iin0_100_ua = $&iin0_ua"
      echo "iin1_100_na = $&iin1_na"
    end
  else
    echo "mux_switch: a measure failed in range $range"
  end
end
.endc

.end
