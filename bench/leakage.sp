JURA-PROBE pad leakage with the port off
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 ref1 ref2 ref3 en_in pre_in sel0_in 0 0 0 0 0 vsen probe_bench
vvsen vsen 0 1.2
vpad pad 0 0

iref0 ref0 0 50u

* channels 1 to 3 busy, the most current the parked paths could pass toward the pad
iref1 ref1 0 50u
iref2 ref2 0 50u
iref3 ref3 0 50u

ven en_in 0 0
vpre pre_in 0 0
vsel0 sel0_in 0 0

.control
set num_threads=1
save v(vdd) v(vddl) v(pad) i(vpad) i(v.xbench.vpin0)
op
let supply = v(vdd)
let logic = v(vddl)
set supply_v = $&supply
set logic_v = $&logic

* no channel selected
dc vpad 0 $supply_v 0.05
let none_na = 1e9 * vecmax(abs(i(vpad)))
set none_v = $&none_na
let none_end = v(pad)[length(v(pad)) - 1]
set none_end_v = $&none_end

* channel 0 selected at 50 uA, port still off
alter vsel0 dc = $logic_v
dc vpad 0 $supply_v 0.05
let one_na = 1e9 * vecmax(abs(i(vpad)))
let one_end = v(pad)[length(v(pad)) - 1]
set one_end_v = $&one_end

* pad voltage and pin current at the largest leakage with the channel selected
let worst = abs(i(vpad)) ge vecmax(abs(i(vpad)))
let worst_v = mean(worst * v(pad)) / mean(worst)
let iin_ua = 1e6 * mean(worst * i(v.xbench.vpin0)) / mean(worst)

* A sweep that stopped short of vdd prints no figure, so the row fails.
if $none_end_v < $supply_v - 1e-6
  echo "leakage: sweep with no channel stopped at $none_end_v V"
else
  if $one_end_v < $supply_v - 1e-6
    echo "leakage: sweep with channel 0 stopped at $one_end_v V"
  else
    echo "none_na = $none_v"
    echo "one_na = $&one_na"
    compose both values $none_v $&one_na
    let pad_na = vecmax(both)
    echo "pad_na = $&pad_na"
    echo "worst_pad_v = $&worst_v"
    echo "iin_ua = $&iin_ua"
  end
end
.endc
.end
